# Dual-slope measurements on a converter transient written by ngspice wrdata

namespace eval dualslope {
    namespace export read_table column edges intervals line_fit value_at \
        mean_between read_pass pass_figures shift
}

# Whole text of a file that a bench wrote; what names the file in the error
proc dualslope::read_text {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Table with one time column and a header of vector names, as written by
# wrdata with wr_singlescale and wr_vecnames set.
proc dualslope::read_table {path} {
    set text [read_text $path "waveform file"]

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform file $path has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "line $number of $path has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "line $number of $path holds '$field', which is no number"
            }
        }
        lappend rows $fields
    }

    set table [dict create]
    for {set index 0} {$index < $width} {incr index} {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $index]
        }
        dict set table [lindex $names $index] $values
    }
    return $table
}

proc dualslope::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform has no column $name (it has [dict keys $table])"
    }
    return [dict get $table $name]
}

# Times where a signal crosses a threshold, by linear interpolation
proc dualslope::edges {times values threshold direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous < $threshold && $value >= $threshold}]
        set falling [expr {$previous >= $threshold && $value < $threshold}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set share [expr {($threshold - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Start and end of each high interval of a logic signal
proc dualslope::intervals {times values threshold} {
    set result {}
    set start {}
    if {[lindex $values 0] >= $threshold} {
        set start [lindex $times 0]
    }
    set rises [edges $times $values $threshold rise]
    set falls [edges $times $values $threshold fall]
    set events {}
    foreach time $rises { lappend events [list $time rise] }
    foreach time $falls { lappend events [list $time fall] }
    foreach event [lsort -real -index 0 $events] {
        lassign $event time kind
        if {$kind eq "rise"} {
            set start $time
        } elseif {$start ne ""} {
            lappend result [list $start $time]
            set start {}
        }
    }
    return $result
}

# Least-squares line through the samples inside a window
proc dualslope::line_fit {times values from to} {
    set count 0
    set sum_t 0.0
    set sum_v 0.0
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        incr count
        set sum_t [expr {$sum_t + $time}]
        set sum_v [expr {$sum_v + $value}]
    }
    if {$count < 3} {
        error "only $count samples between $from and $to s"
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_v [expr {$sum_v / $count}]
    set sxx 0.0
    set sxv 0.0
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        set sxx [expr {$sxx + ($time - $mean_t) ** 2}]
        set sxv [expr {$sxv + ($time - $mean_t) * ($value - $mean_v)}]
    }
    if {$sxx <= 0.0} {
        error "no spread of time between $from and $to s"
    }
    set slope [expr {$sxv / $sxx}]
    return [list $slope [expr {$mean_v - $slope * $mean_t}]]
}

proc dualslope::value_at {times values when} {
    if {$when < [lindex $times 0] || $when > [lindex $times end]} {
        error "time $when s lies outside the waveform"
    }
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $when} {
            if {$time == $previous_time} {
                return $value
            }
            set share [expr {($when - $previous_time) / double($time - $previous_time)}]
            return [expr {$previous + $share * ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
}

# Time-weighted mean between two instants, by trapezoids
proc dualslope::mean_between {times values from to} {
    if {$to <= $from} {
        error "empty window from $from to $to s"
    }
    set area 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            if {$right > $left} {
                set mid [expr {0.5 * ($left + $right)}]
                set share [expr {($mid - $previous_time) / double($time - $previous_time)}]
                set level [expr {$previous + $share * ($value - $previous)}]
                set area [expr {$area + $level * ($right - $left)}]
            }
        }
        set previous_time $time
        set previous $value
    }
    return [expr {$area / ($to - $from)}]
}

# One completed pass: the DEINTEGRATE interval that ends just before the
# given valid strobe (the first by default), the INTEGRATE interval that ends
# where it starts, and the deintegrating interval before them, which is ZERO
# for the first pass and the previous pass's DEINTEGRATE after that.
proc dualslope::read_pass {table {cycles 128} {strobe_number 1}} {
    set times [column $table time]
    set capacitor [column $table vcap]
    set integrate_enable [column $table int_en]
    set reference_enable [column $table ref_en]
    set valid [column $table valid]

    if {![string is integer -strict $strobe_number] || $strobe_number < 1} {
        error "no valid strobe numbered '$strobe_number'"
    }
    set high 0.0
    foreach value $valid { set high [expr {max($high, $value)}] }
    if {$high <= 0.0} {
        error "valid never rises"
    }
    set threshold [expr {0.5 * $high}]

    set strobes [edges $times $valid $threshold rise]
    if {[llength $strobes] == 0} {
        error "valid never rises"
    }
    if {[llength $strobes] < $strobe_number} {
        error "valid rises [llength $strobes] times, not $strobe_number"
    }
    set strobe [lindex $strobes [expr {$strobe_number - 1}]]
    set previous_strobe {}
    if {$strobe_number > 1} {
        set previous_strobe [lindex $strobes [expr {$strobe_number - 2}]]
    }

    set deintegrate {}
    set before {}
    foreach interval [intervals $times $reference_enable $threshold] {
        if {[lindex $interval 1] <= $strobe + 2e-9} {
            set before $deintegrate
            set deintegrate $interval
        }
    }
    set integrate {}
    foreach interval [intervals $times $integrate_enable $threshold] {
        if {[lindex $interval 1] <= [lindex $deintegrate 0] + 1e-9} {
            set integrate $interval
        }
    }
    if {$deintegrate eq "" || $integrate eq "" || $before eq ""} {
        error "no complete ZERO, INTEGRATE and DEINTEGRATE before valid strobe $strobe_number"
    }
    lassign $integrate integrate_start integrate_end
    lassign $deintegrate deintegrate_start deintegrate_end
    set start_edge [lindex $before 1]
    if {abs($deintegrate_start - $integrate_end) > 5e-9} {
        error "DEINTEGRATE does not follow INTEGRATE"
    }
    if {$previous_strobe eq ""} {
        if {abs($integrate_start - $start_edge) > 5e-9} {
            error "INTEGRATE does not follow ZERO"
        }
    } elseif {$start_edge > $previous_strobe + 2e-9 || $integrate_start < $previous_strobe} {
        error "pass $strobe_number does not follow the DEINTEGRATE of pass [expr {$strobe_number - 1}]"
    }
    set period [expr {($integrate_end - $integrate_start) / double($cycles)}]

    # code bits, read in the middle of the strobe
    set code 0
    set sample [expr {$strobe + 0.5 * $period}]
    for {set bit 0} {$bit < 13} {incr bit} {
        set level [value_at $times [column $table code$bit] $sample]
        if {$level >= $threshold} {
            set code [expr {$code | (1 << $bit)}]
        }
    }
    set counted [expr {($deintegrate_end - $deintegrate_start) / $period}]
    if {abs($counted - $code) > 0.25} {
        error "code $code disagrees with a DEINTEGRATE of [format %.2f $counted] cycles"
    }

    return [dict create times $times capacitor $capacitor period $period code $code \
        cycles $cycles strobe $strobe start_edge $start_edge \
        integrate_start $integrate_start integrate_end $integrate_end \
        deintegrate_start $deintegrate_start deintegrate_end $deintegrate_end]
}

# Figures of one pass. The current ratio comes from the slopes of the
# capacitor voltage (vint minus sum) inside INTEGRATE and DEINTEGRATE, a
# tenth of each phase away from its edges to stay clear of the switching
# steps. Taking sum out matters because the virtual ground follows vint by
# the OTA's finite gain. The fractional code corrects the count by the start
# and end residues, each read 5 ns before the edge that ends a deintegrating
# phase, so both readings see the same settled state. After the first pass
# the start residue is therefore the previous pass's end residue, read before
# ROTATE, and whatever ROTATE does to the held capacitor counts in the new
# pass, as it does in a long-mode sum.
proc dualslope::pass_figures {pass} {
    dict with pass {}
    set guard_integrate [expr {0.1 * ($integrate_end - $integrate_start)}]
    set guard_deintegrate [expr {0.1 * ($deintegrate_end - $deintegrate_start)}]
    lassign [line_fit $times $capacitor [expr {$integrate_start + $guard_integrate}] \
        [expr {$integrate_end - $guard_integrate}]] slope_integrate
    lassign [line_fit $times $capacitor [expr {$deintegrate_start + $guard_deintegrate}] \
        [expr {$deintegrate_end - $guard_deintegrate}]] slope_deintegrate
    if {$slope_integrate >= 0.0} {
        error "the capacitor voltage does not fall during INTEGRATE"
    }
    if {$slope_deintegrate <= 0.0} {
        error "the capacitor voltage does not rise during DEINTEGRATE"
    }
    set ratio [expr {-$slope_integrate / $slope_deintegrate}]

    set start_level [value_at $times $capacitor [expr {$start_edge - 5e-9}]]
    set end_level [value_at $times $capacitor [expr {$deintegrate_end - 5e-9}]]
    set lsb [expr {$slope_deintegrate * $period}]
    set fractional [expr {$code - ($end_level - $start_level) / $lsb}]

    set ideal [expr {$cycles * $ratio}]
    return [dict create code $code current_ratio $ratio code_ideal $ideal \
        code_error_lsb [expr {$code - $ideal}] fractional_code $fractional \
        fractional_error_lsb [expr {$fractional - $ideal}] \
        lsb_mv [expr {1e3 * $lsb}] clock_ns [expr {1e9 * $period}]]
}

# Shift of one pass against another, in LSB: fractional and whole codes
proc dualslope::shift {figures reference} {
    foreach name {code fractional_code} {
        foreach source [list $figures $reference] {
            if {![dict exists $source $name]} {
                error "pass figures have no $name"
            }
        }
    }
    return [dict create \
        fractional [expr {[dict get $figures fractional_code] - [dict get $reference fractional_code]}] \
        code [expr {[dict get $figures code] - [dict get $reference code]}]]
}

# How far a bias is from its final value at the end of SETTLE, in %. vcm and
# the integrator's bias move with the integrator's swing, so their final
# value is not read later in the run but extrapolated from SETTLE itself:
# three samples a span apart, the last 5 ns before ARM starts (the first rise
# of int_en), give the limit of an exponential approach. A signal that moved
# less than 1 ppm over the last span counts as settled there, and one that
# does not approach a limit is given its whole move over the two spans.
proc dualslope::settle_error {table name {span 1.6e-6}} {
    set times [column $table time]
    set values [column $table $name]
    set high [lindex [lsort -real [column $table int_en]] end]
    set arm [lindex [edges $times [column $table int_en] [expr {0.5 * $high}] rise] 0]
    if {$high <= 0.0 || $arm eq ""} {
        error "int_en never rises, so SETTLE never ends"
    }
    set last [expr {$arm - 5e-9}]
    set first [value_at $times $values [expr {$last - 2 * $span}]]
    set middle [value_at $times $values [expr {$last - $span}]]
    set end [value_at $times $values $last]
    if {$end == 0.0} {
        error "$name is zero at the end of SETTLE"
    }

    set late [expr {$end - $middle}]
    set early [expr {$middle - $first}]
    if {abs($late) <= 1e-6 * abs($end)} {
        set final $end
    } elseif {$early != 0.0 && $late / $early > 0.0 && $late / $early < 1.0} {
        set ratio [expr {$late / $early}]
        set final [expr {$end + $late * $ratio / (1.0 - $ratio)}]
    } else {
        set final [expr {$end + ($end - $first)}]
    }
    return [expr {100.0 * ($end / $final - 1.0)}]
}

# Mean supply current over the pass, in uA
proc dualslope::pass_supply {table pass} {
    set current [column $table idd]
    return [expr {1e6 * [mean_between [dict get $pass times] $current \
        [dict get $pass integrate_start] [dict get $pass deintegrate_end]]}]
}

proc dualslope::print_figures {figures {prefix ""}} {
    dict for {name value} $figures {
        if {$name eq "code"} {
            puts "${prefix}code = $value"
        } else {
            puts [format "%s%s = %.4f" $prefix $name $value]
        }
    }
}
