# Tests of the dual-slope measurements

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts dualslope.tcl]
source [file join [file dirname [file normalize [info script]]] synthetic.tcl]

set folder [makeDirectory dualslope_cases]

test ratio-known {current ratio and fractional code of an ideal pass} -body {
    lassign [synthetic_pass -50e3 [expr {50e3 / 0.63}]] table code
    set figures [dualslope::pass_figures [dualslope::read_pass $table]]
    list [format %.5f [dict get $figures current_ratio]] \
        [format %.3f [dict get $figures fractional_code]] \
        [expr {[dict get $figures code] == $code}] \
        [format %.3f [dict get $figures lsb_mv]] \
        [format %.3f [dict get $figures clock_ns]]
} -result {0.63000 80.640 1 7.937 100.000}

test ratio-other {a different ratio gives its own answer} -body {
    lassign [synthetic_pass -30e3 60e3] table code
    set figures [dualslope::pass_figures [dualslope::read_pass $table]]
    list [format %.5f [dict get $figures current_ratio]] \
        [format %.3f [dict get $figures fractional_code]] \
        [expr {abs([dict get $figures code_error_lsb] - ($code - 64.0)) < 1e-6}]
} -result {0.50000 64.000 1}

test code-count {the code is the DEINTEGRATE count and the error follows it} -body {
    lassign [synthetic_pass -50e3 [expr {50e3 / 0.63}]] table code
    set figures [dualslope::pass_figures [dualslope::read_pass $table]]
    list $code [format %.3f [dict get $figures code_error_lsb]]
} -result {80 -0.640}

test swapped-phases {swapped enables are refused} -body {
    lassign [synthetic_pass -50e3 80e3 1] table code
    dualslope::pass_figures [dualslope::read_pass $table]
} -returnCodes error -match glob -result *

test inverted-slope {an integrator that rises during INTEGRATE is refused} -body {
    lassign [synthetic_pass -50e3 80e3] table code
    set inverted {}
    foreach value [dict get $table vcap] { lappend inverted [expr {-$value}] }
    dict set table vcap $inverted
    dualslope::pass_figures [dualslope::read_pass $table]
} -returnCodes error -result {the capacitor voltage does not fall during INTEGRATE}

# Two passes at ratios 0.63 and 0.60 on the same reference slope, one LSB
# being 7.937 mV. ROTATE moves the held capacitor by a quarter LSB, which
# must count in the second pass only.
set reference_slope [expr {50e3 / 0.63}]
set lsb [expr {$reference_slope * 100e-9}]

test second-pass {each pass of a two-pass run gets its own answer} -body {
    lassign [synthetic_run [list \
        [list -50e3 $reference_slope 0.0] \
        [list [expr {-0.60 * $reference_slope}] $reference_slope [expr {0.25 * $lsb}]]]] \
        table codes
    lassign [run_figures $table 2] first second
    list [format %.5f [dict get $first current_ratio]] \
        [format %.3f [dict get $first fractional_code]] \
        [format %.5f [dict get $second current_ratio]] \
        [format %.3f [dict get $second fractional_code]] \
        [expr {[dict get $first code] == [lindex $codes 0]}] \
        [expr {[dict get $second code] == [lindex $codes 1]}]
} -result {0.63000 80.640 0.60000 76.550 1 1}

test second-pass-reversed {the same with the ratios in the other order} -body {
    lassign [synthetic_run [list \
        [list [expr {-0.60 * $reference_slope}] $reference_slope 0.0] \
        [list -50e3 $reference_slope [expr {-0.25 * $lsb}]]]] \
        table codes
    lassign [run_figures $table 2] first second
    list [format %.3f [dict get $first fractional_code]] \
        [format %.3f [dict get $second fractional_code]] \
        [expr {[dict get $second code] == [lindex $codes 1]}]
} -result {76.800 80.890 1}

test first-pass-default {the first strobe is read unless told otherwise} -body {
    lassign [synthetic_run [list \
        [list -50e3 $reference_slope 0.0] \
        [list [expr {-0.60 * $reference_slope}] $reference_slope 0.0]]] \
        table codes
    set figures [dualslope::pass_figures [dualslope::read_pass $table]]
    list [format %.3f [dict get $figures fractional_code]] [dict get $figures code]
} -result {80.640 80}

test shift-both-orders {the shift is the first pass minus the reference, in either order} -body {
    lassign [synthetic_run [list \
        [list -50e3 $reference_slope 0.0] \
        [list [expr {-0.60 * $reference_slope}] $reference_slope [expr {0.25 * $lsb}]]]] \
        table codes
    lassign [run_figures $table 2] first second
    set forward [dualslope::shift $first $second]
    set backward [dualslope::shift $second $first]
    list [format %.3f [dict get $forward fractional]] [dict get $forward code] \
        [format %.3f [dict get $backward fractional]] [dict get $backward code]
} -result {4.090 3 -4.090 -3}

test shift-missing {a shift without a fractional code fails} -body {
    dualslope::shift [dict create code 80] [dict create code 79 fractional_code 79.2]
} -returnCodes error -result {pass figures have no fractional_code}

test second-pass-missing {asking for a pass that never ended fails} -body {
    lassign [synthetic_pass -50e3 80e3] table code
    dualslope::read_pass $table 128 2
} -returnCodes error -result {valid rises 1 times, not 2}

test strobe-number-garbled {a strobe number that is no count fails} -body {
    lassign [synthetic_pass -50e3 80e3] table code
    list [catch {dualslope::read_pass $table 128 0} zero] $zero \
        [catch {dualslope::read_pass $table 128 two} word] $word
} -result {1 {no valid strobe numbered '0'} 1 {no valid strobe numbered 'two'}}

test rotate-garbled {a reference enable left on through ROTATE fails} -body {
    lassign [synthetic_run [list \
        [list -50e3 $reference_slope 0.0] \
        [list [expr {-0.60 * $reference_slope}] $reference_slope 0.0]]] \
        table codes
    set times [dict get $table time]
    set integrate_start [lindex [dualslope::intervals $times [dict get $table int_en] 0.6] end 0]
    set stuck {}
    foreach time $times value [dict get $table ref_en] {
        lappend stuck [expr {$time > $integrate_start - 2e-6 && $time < $integrate_start ? 1.2 : $value}]
    }
    dict set table ref_en $stuck
    dualslope::read_pass $table 128 2
} -returnCodes error -result {pass 2 does not follow the DEINTEGRATE of pass 1}

test supply-mean {mean supply current over the pass} -body {
    lassign [synthetic_pass -50e3 [expr {50e3 / 0.63}]] table code
    set pass [dualslope::read_pass $table]
    # INTEGRATE runs from cycle 29, the current steps from 40 to 60 uA at
    # cycle 200, and DEINTEGRATE ends at cycle 237
    set expected [expr {(171 * 40.0 + 37 * 60.0) / 208}]
    expr {abs([dualslope::pass_supply $table $pass] - $expected) < 0.02}
} -result 1

test edges-direction {rising and falling crossings are told apart} -body {
    list [dualslope::edges {0 1 2 3 4} {0 1 0 1 0} 0.5 rise] \
        [dualslope::edges {0 1 2 3 4} {0 1 0 1 0} 0.5 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test fit-known {least-squares slope and intercept} -body {
    lassign [dualslope::line_fit {0 1 2 3 4} {1 3 5 7 9} 0 4] slope offset
    list $slope $offset
} -result {2.0 1.0}

test file-round-trip {a written table reads back to the same figures} -body {
    lassign [synthetic_pass -50e3 [expr {50e3 / 0.63}]] table code
    set path [file join $folder good.dat]
    write_table $table $path
    set figures [dualslope::pass_figures [dualslope::read_pass [dualslope::read_table $path]]]
    format %.3f [dict get $figures fractional_code]
} -result 80.640

test file-missing {a missing waveform file fails} -body {
    dualslope::read_table [file join $folder absent.dat]
} -returnCodes error -match glob -result {no waveform file *}

test file-garbled {a garbled line fails} -body {
    set path [file join $folder garbled.dat]
    set channel [open $path w]
    puts $channel "time vcap"
    puts $channel "0 1.0"
    puts $channel "1e-9 nan?"
    puts $channel "2e-9 1.0"
    close $channel
    dualslope::read_table $path
} -returnCodes error -match glob -result {line 3 of * which is no number}

test file-short-line {a line with a missing field fails} -body {
    set path [file join $folder short.dat]
    set channel [open $path w]
    puts $channel "time vcap"
    puts $channel "0 1.0"
    puts $channel "1e-9"
    puts $channel "2e-9 1.0"
    close $channel
    dualslope::read_table $path
} -returnCodes error -match glob -result {line 3 of * has 1 fields, not 2}

test column-missing {a missing column fails} -body {
    dualslope::column [dict create time {0 1}] vcap
} -returnCodes error -match glob -result {waveform has no column vcap*}

test no-strobe {a run without a valid strobe fails} -body {
    lassign [synthetic_pass -50e3 80e3] table code
    set quiet {}
    foreach value [dict get $table valid] { lappend quiet 0.0 }
    dict set table valid $quiet
    dualslope::read_pass $table
} -returnCodes error -result {valid never rises}

test code-disagrees {a code that does not match DEINTEGRATE fails} -body {
    lassign [synthetic_pass -50e3 [expr {50e3 / 0.63}]] table code
    set stuck {}
    foreach value [dict get $table code0] { lappend stuck 1.2 }
    dict set table code1 $stuck
    dualslope::read_pass $table
} -returnCodes error -match glob -result {code * disagrees with a DEINTEGRATE of *}

# A bias that approaches its final value exponentially through SETTLE. int_en
# steps between samples at 25.5 and 25.6 us, so ARM starts at 25.55 us and
# SETTLE is read 5 ns before that.
proc settle_table {final share tau} {
    set table [dict create time {} int_en {} valid {} bias {}]
    for {set step 0} {$step <= 300} {incr step} {
        set time [expr {$step * 100e-9}]
        dict lappend table time $time
        dict lappend table int_en [expr {$time >= 25.6e-6 ? 1.2 : 0.0}]
        dict lappend table valid 0.0
        dict lappend table bias [expr {$final * (1.0 - $share * exp(-$time / $tau))}]
    }
    return $table
}

test settle-rising {a bias still rising at the end of SETTLE reads low, by its exponential} -body {
    set expected [expr {-100.0 * 0.5 * exp(-25.545e-6 / 4e-6)}]
    set figure [dualslope::settle_error [settle_table 1.8 0.5 4e-6] bias]
    expr {abs($figure - $expected) < 1e-3 * abs($expected)}
} -result 1

test settle-falling {the same from above reads high} -body {
    set expected [expr {100.0 * 0.5 * exp(-25.545e-6 / 4e-6)}]
    set figure [dualslope::settle_error [settle_table 0.7 -0.5 4e-6] bias]
    expr {abs($figure - $expected) < 1e-3 * abs($expected)}
} -result 1

test settle-done {a settled bias reads zero} -body {
    format %.6f [dualslope::settle_error [settle_table 0.055 0.5 0.5e-6] bias]
} -result 0.000000

test settle-no-arm {a run in which SETTLE never ends fails} -body {
    set table [settle_table 1.8 0.5 4e-6]
    set low {}
    foreach value [dict get $table int_en] { lappend low 0.0 }
    dict set table int_en $low
    dualslope::settle_error $table bias
} -returnCodes error -result {int_en never rises, so SETTLE never ends}

cleanupTests
