# Tests of the code-to-temperature conversion and the one-point trim

package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. scripts temperature.tcl]
source $script

# A die written out from the physics, apart from the script: VBE with its
# own VBE0 at 27 C, dVBE = kT/q ln 8, and I_P and I_R as the cells make them
proc die_code {celsius cycles {vbe0 0.665}} {
    set t [expr {$celsius + 273.15}]
    set t0 300.15
    set thermal [expr {8.617333262e-5 * $t}]
    set vbe [expr {$temperature::vg0 - ($temperature::vg0 - $vbe0) * $t / $t0 \
        - $temperature::curvature * $thermal * log($t / $t0)}]
    set dvbe [expr {$thermal * log(8.0)}]
    set r1 55e3
    set ip [expr {$dvbe / $r1}]
    set ir [expr {$vbe / (12.0 * $r1) + 0.6 * $dvbe / $r1}]
    return [expr {$cycles * $ip / $ir}]
}

proc reading {celsius trim_code {vbe0 0.665}} {
    set trim [temperature::trim $trim_code 4096]
    return [format %.3f [temperature::celsius [die_code $celsius 4096 $vbe0] $trim]]
}

test known-temperature {a code made at 85 C reads 85 C} -body {
    reading 85 [die_code 27 4096]
} -result 85.000

test known-range {both ends of the range read right} -body {
    list [reading -40 [die_code 27 4096]] [reading 125 [die_code 27 4096]]
} -result {-40.000 125.000}

test short-code {a 128-cycle code reads the same temperature} -body {
    set trim [temperature::trim [die_code 27 128] 128]
    format %.3f [temperature::celsius [die_code 60 128] $trim]
} -result 60.000

test trim-removes-offset {a die whose VBE is 8 mV high reads right once trimmed} -body {
    set high 0.673
    list [reading -40 [die_code 27 4096 $high] $high] [reading 125 [die_code 27 4096 $high] $high]
} -result {-40.000 125.000}

test offset-without-trim {the same die read with a nominal die's trim is off} -body {
    set error [expr {[reading 125 [die_code 27 4096] 0.673] - 125.0}]
    expr {abs($error) > 2.0}
} -result 1

test trim-temperature {a trim taken at 85 C reads 27 C right} -body {
    set trim [temperature::trim [die_code 85 4096] 4096 85]
    format %.3f [temperature::celsius [die_code 27 4096] $trim]
} -result 27.000

# Slips that the tests above must catch: the script is loaded into a child
# interpreter with one expression changed, and the known-temperature reading
# must then fail or be wrong by more than a degree.
proc slip_caught {from to} {
    global script
    set channel [open $script r]
    set text [read $channel]
    close $channel
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "the slip '$from' is not in the script"
    }
    set child [interp create]
    $child eval $changed
    $child eval [list set trim_code [die_code 27 4096]]
    $child eval [list set code [die_code 85 4096]]
    set failed [catch {$child eval {temperature::celsius $code [temperature::trim $trim_code 4096]}} value]
    interp delete $child
    return [expr {$failed || abs($value - 85.0) > 1.0}]
}

test slip-factor-two {a doubled ln 8 in the trim is caught} -body {
    slip_caught {$ratio * log($area_ratio) * [thermal_voltage $t0]} \
        {2.0 * $ratio * log($area_ratio) * [thermal_voltage $t0]}
} -result 1

test slip-cycles {a code divided by half its cycles is caught} -body {
    slip_caught {double($code) / $cycles} {2.0 * double($code) / $cycles}
} -result 1

test slip-sign {a swapped sign of the VBE slope is caught} -body {
    slip_caught {($vg0 - $vbe0) / $t0} {($vbe0 - $vg0) / $t0}
} -result 1

test slip-curvature-sign {a swapped sign of the curvature term is caught} -body {
    slip_caught {+ $curvature * log($t / $t0)} {- $curvature * log($t / $t0)}
} -result 1

# Inputs that no conversion can take
test garbled-code {a code that is no number fails} -body {
    temperature::celsius 25x1 [temperature::trim 2512 4096]
} -returnCodes error -result {code '25x1' is not a number}

test missing-code {an empty code fails} -body {
    temperature::celsius {} [temperature::trim 2512 4096]
} -returnCodes error -result {code '' is not a number}

test zero-code {a code of zero fails} -body {
    temperature::celsius 0 [temperature::trim 2512 4096]
} -returnCodes error -match glob -result {code 0 is outside*}

test code-too-large {a code beyond twice the cycles fails} -body {
    temperature::trim 9000 4096
} -returnCodes error -match glob -result {code 9000 is outside*}

test garbled-cycles {cycles that are no whole number fail} -body {
    temperature::trim 2512 40.96
} -returnCodes error -result {cycles '40.96' is not a positive whole number}

test missing-trim {a trim without its VBE fails} -body {
    temperature::celsius 2512 [dict create t0 300.15 cycles 4096]
} -returnCodes error -result {the trim has no vbe0}

test command-no-codes {the command without codes fails} -body {
    exec tclsh $script 2512
} -returnCodes error -match glob -result {*usage*}

test command-codes {the command reads codes after the trim code} -body {
    exec tclsh $script -cycles 4096 [die_code 27 4096] [die_code 100 4096]
} -match glob -result {* 100.000}

cleanupTests
