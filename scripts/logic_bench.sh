#!/bin/bash
# Logic bench: the sequencer's self-checking bench and its reset test in Icarus
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/logic_bench}
iverilog=${IVERILOG:-iverilog}
mkdir -p "$folder"

# Compiles and runs one top; the log stays in the folder
simulate() {
    local top=$1
    shift
    local sources=("$@")
    if ! "$iverilog" -g2012 -s "$top" -o "$folder/$top.vvp" "${sources[@]/#/$root/}" \
        > "$folder/$top.compile.log" 2>&1; then
        cat "$folder/$top.compile.log"
        echo "logic bench: $top did not compile"
        return 1
    fi
    local status=0
    vvp -n "$folder/$top.vvp" > "$folder/$top.log" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        tail -20 "$folder/$top.log"
        echo "logic bench: $top stopped with status $status"
        return 1
    fi
    if ! grep -q '\$finish called' "$folder/$top.log"; then
        tail -20 "$folder/$top.log"
        echo "logic bench: $top ended without \$finish"
        return 1
    fi
}

# Prints the one line 'name = count' of a log, or fails
figure() {
    local log=$1 name=$2
    local lines
    lines=$(grep -E "^$name = [0-9]+\$" "$log")
    if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
        echo "logic bench: no single line '$name = count' in $log"
        return 1
    fi
    echo "$lines"
}

status=0

if simulate logic_bench benches/logic_bench.sv rtl/gimslope_seq.sv rtl/gimslope_model.sv; then
    grep -E '^(fail at|note:) ' "$folder/logic_bench.log"
    figure "$folder/logic_bench.log" failures || status=1
    figure "$folder/logic_bench.log" checks || status=1
    if grep -qE '^checks = 0$' "$folder/logic_bench.log"; then
        echo "logic bench: no check ran"
        status=1
    fi
else
    status=1
fi

if simulate logic_reset benches/logic_reset.sv rtl/gimslope_seq.sv; then
    figure "$folder/logic_reset.log" unknown_outputs || status=1
else
    status=1
fi

exit $status
