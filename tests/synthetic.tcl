# Synthetic converter runs for the measurement tests

# Ideal run on a 100 ns clock: ARM 16 cycles, ZERO and DEINTEGRATE until
# the comparator is seen high two cycles after vint crosses zero,
# INTEGRATE 128 cycles, and ROTATE 32 cycles before each further pass. Each
# pass is {integrate_slope deintegrate_slope rotate_drift}, slopes in V/s
# and the drift in V over ROTATE; ARM and ZERO take the first pass's slopes.
# vint starts at the threshold.
proc synthetic_run {passes {swap 0}} {
    set period 100e-9
    set logic 1.2
    set phases {}
    set codes {}
    set ends {}
    set level 0.0
    set cycle 0

    set sequence {}
    lassign [lindex $passes 0] integrate_slope deintegrate_slope
    lappend sequence [list arm 16 $integrate_slope] [list zero 0 $deintegrate_slope]
    set number 0
    foreach pass $passes {
        lassign $pass integrate_slope deintegrate_slope rotate_drift
        if {$number > 0} {
            lappend sequence [list rotate 32 [expr {$rotate_drift / (32 * $period)}]]
        }
        lappend sequence [list integrate 128 $integrate_slope] \
            [list deintegrate 0 $deintegrate_slope]
        incr number
    }

    foreach step $sequence {
        lassign $step phase count slope
        set start $cycle
        if {$phase in {zero deintegrate}} {
            set seen -1
            set count 0
            while {$seen != 0} {
                set level [expr {$level + $slope * $period}]
                incr cycle
                incr count
                if {$seen < 0 && $level > 0} {
                    set seen 2
                } elseif {$seen > 0} {
                    incr seen -1
                }
            }
        } else {
            set level [expr {$level + $slope * $count * $period}]
            incr cycle $count
        }
        lappend phases [list $phase $start $cycle $slope]
        if {$phase eq "deintegrate"} {
            lappend codes $count
            lappend ends $cycle
        }
    }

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
            lassign $phase name first last slope
            set inside [expr {min(max($position - $first, 0.0), $last - $first)}]
            set vint [expr {$vint + $slope * $inside * $period}]
            set ramp [expr {min(max(($position - $first) * 100.0, 0.0), 1.0) \
                - min(max(($position - $last) * 100.0, 0.0), 1.0)}]
            if {$name in {arm integrate}} {
                set integrate [expr {$integrate + $logic * $ramp}]
            } elseif {$name in {zero deintegrate}} {
                set reference [expr {$reference + $logic * $ramp}]
            }
        }
        set valid_ramp 0.0
        set code 0
        foreach end $ends pass_code $codes {
            set valid_ramp [expr {$valid_ramp + min(max(($position - $end) * 100.0, 0.0), 1.0) \
                - min(max(($position - $end - 1) * 100.0, 0.0), 1.0)}]
            if {$position >= $end} {
                set code $pass_code
            }
        }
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
            dict lappend table code$bit [expr {$high ? $logic : 0.0}]
        }
    }
    return [list $table $codes]
}

proc synthetic_pass {integrate_slope deintegrate_slope {swap 0}} {
    lassign [synthetic_run [list [list $integrate_slope $deintegrate_slope 0.0]] $swap] table codes
    return [list $table [lindex $codes 0]]
}

# Figures of every pass of a synthetic run, in order
proc run_figures {table count} {
    set result {}
    for {set number 1} {$number <= $count} {incr number} {
        lappend result [dualslope::pass_figures [dualslope::read_pass $table 128 $number]]
    }
    return $result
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
