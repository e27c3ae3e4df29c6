#!/usr/bin/env bash
# The sequencer through the kit's stock OpenROAD flow (ORFS), slow and fast corners
set -euo pipefail

fail() { echo "flow: $*" >&2; exit 1; }

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)

# Tools
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
for tool in yosys openroad sta klayout; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
case "$run/" in
  "$FLOW_HOME"/*|/opt/*) fail "refusing to run the flow in $run" ;;
esac

design=gimslope_seq
platform=ihp-sg13g2
variant=base
logs=$run/logs/$platform/$design/$variant
results=$run/results/$platform/$design/$variant

# Every figure must come from this run, so nothing of an earlier one is kept.
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/flow.log"

# Flow, one step at a time
export WORK_HOME=$run FLOW_VARIANT=$variant NUM_CORES=2 PYTHONDONTWRITEBYTECODE=1
export OPENROAD_EXE=$(command -v openroad) OPENSTA_EXE=$(command -v sta) YOSYS_EXE=$(command -v yosys)
start=$(date +%s)
if ! (cd "$run" && make -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" finish) > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log"
  fail "ORFS stopped, see $run/flow.log"
fi
wall=$(( $(date +%s) - start ))

# Corners and derate as the final report read them
grep -q 'read_liberty -corner slow ' "$logs/6_report.log" || fail "6_report.log read no slow Liberty"
grep -q 'read_liberty -corner fast ' "$logs/6_report.log" || fail "6_report.log read no fast Liberty"
sdc=$results/6_1_fill.sdc
[ -f "$sdc" ] || fail "no $sdc"
grep -Eq '^set_timing_derate +-early .*0\.95' "$sdc" || fail "no early derate of 0.95 in $sdc"
grep -Eq '^set_timing_derate +-late .*1\.05' "$sdc" || fail "no late derate of 1.05 in $sdc"

# Tool runs and time from the step logs
read -r runs elapsed cpu < <(awk '
  /^Elapsed time: / {
    split($3, clock, "[")
    n = split(clock[1], part, ":")
    seconds = 0
    for (i = 1; i <= n; i++) seconds = seconds * 60 + part[i]
    elapsed += seconds
    for (i = 1; i < NF; i++) {
      if ($i == "user" || $i == "sys") cpu += $(i + 1)
    }
    runs++
  }
  END { printf "%d %.1f %.1f\n", runs, elapsed, cpu }' "$logs"/*.log)
[ "$runs" -gt 0 ] || fail "no timed step in $logs"
echo "flow: $runs tool runs, $elapsed s in the steps and $cpu s of CPU by their logs, $wall s wall time"

# Detailed-route violations at the end of routing
violations=$(sed -nE 's/.*Number of violations = ([0-9]+)\.?$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.log"

# Worst slack over both corners, from the final report's metrics
metrics=$logs/6_report.json
[ -f "$metrics" ] || fail "no $metrics"
slack() {
  sed -nE "s/^[[:space:]]*\"finish__timing__$1__ws\": (-?[0-9.]+([eE][-+]?[0-9]+)?),?\$/\1/p" "$metrics"
}
setup=$(slack setup)
hold=$(slack hold)
[ "$(wc -w <<< "$setup")" -eq 1 ] || fail "no single setup slack in $metrics"
[ "$(wc -w <<< "$hold")" -eq 1 ] || fail "no single hold slack in $metrics"

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
