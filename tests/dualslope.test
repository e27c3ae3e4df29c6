# Tests of the dual-slope measurements

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts dualslope.tcl]

# Ideal pass on a 100 ns clock: ARM 16 cycles, ZERO and DEINTEGRATE until
# the comparator is seen high two cycles after vint crosses zero,
# INTEGRATE 128 cycles. Slopes in V/s; vint starts at the threshold.
proc synthetic_pass {integrate_slope deintegrate_slope {swap 0}} {
    set period 100e-9
    set logic 1.2
    set phases {}
    set level 0.0
    set cycle 0

    foreach phase {arm zero integrate deintegrate} {
        set start $cycle
        switch $phase {
            arm - integrate {
                set count [expr {$phase eq "arm" ? 16 : 128}]
                set level [expr {$level + $integrate_slope * $count * $period}]
                incr cycle $count
            }
            zero - deintegrate {
                set seen -1
                set count 0
                while {$seen != 0} {
                    set level [expr {$level + $deintegrate_slope * $period}]
                    incr cycle
                    incr count
                    if {$seen < 0 && $level > 0} {
                        set seen 2
                    } elseif {$seen > 0} {
                        incr seen -1
                    }
                }
            }
        }
        lappend phases [list $phase $start $cycle $count]
    }
    set code [lindex $phases end end]

    # samples every 10 ns, with the logic edges 1 ns long
    set end_cycle [expr {$cycle + 4}]
    set table [dict create]
    foreach name {time vcap int_en ref_en valid idd} {
        dict set table $name {}
    }
    for {set bit 0} {$bit < 13} {incr bit} {
        dict set table code$bit {}
    }
    for {set step 0} {$step <= $end_cycle * 10} {incr step} {
        set time [expr {$step * 10e-9}]
        set position [expr {$time / $period}]
        set vint 0.0
        set integrate 0.0
        set reference 0.0
        foreach phase $phases {
            lassign $phase name first last
            set inside [expr {min(max($position - $first, 0.0), $last - $first)}]
            set slope [expr {$name in {arm integrate} ? $integrate_slope : $deintegrate_slope}]
            set vint [expr {$vint + $slope * $inside * $period}]
            set ramp [expr {min(max(($position - $first) * 100.0, 0.0), 1.0) \
                - min(max(($position - $last) * 100.0, 0.0), 1.0)}]
            if {$name in {arm integrate}} {
                set integrate [expr {$integrate + $logic * $ramp}]
            } else {
                set reference [expr {$reference + $logic * $ramp}]
            }
        }
        set valid_ramp [expr {min(max(($position - $cycle) * 100.0, 0.0), 1.0) \
            - min(max(($position - $cycle - 1) * 100.0, 0.0), 1.0)}]
        if {$swap} {
            lassign [list $reference $integrate] integrate reference
        }
        dict lappend table time $time
        dict lappend table vcap $vint
        dict lappend table int_en $integrate
        dict lappend table ref_en $reference
        dict lappend table valid [expr {$logic * $valid_ramp}]
        dict lappend table idd [expr {$position < 200 ? 40e-6 : 60e-6}]
        for {set bit 0} {$bit < 13} {incr bit} {
            set high [expr {($code >> $bit) & 1}]
            dict lappend table code$bit [expr {$high && $position >= $cycle ? $logic : 0.0}]
        }
    }
    return [list $table $code]
}

proc write_table {table path} {
    set channel [open $path w]
    puts $channel [join [dict keys $table] " "]
    set length [llength [dict get $table time]]
    for {set row 0} {$row < $length} {incr row} {
        set fields {}
        foreach name [dict keys $table] {
            lappend fields [format %.10e [lindex [dict get $table $name] $row]]
        }
        puts $channel [join $fields " "]
    }
    close $channel
}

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

cleanupTests
