# Figures of the convert bench, from the passes of its one converter run

source [file join [file dirname [file normalize [info script]]] dualslope.tcl]

namespace eval convert {
    variable droop_depth 0.1
    variable low_supply 3.0
    variable high_supply 3.6
    # a quiet pass holds its supply within this from INTEGRATE to its strobe
    variable supply_tolerance 1e-3
    # droops run from time zero to the end of this window, and the supply
    # has finished its ramp at the start of it
    variable power_up_window {1.0e-6 2.0e-6}
}

# Lowest and highest supply between two instants
proc convert::supply_range {table from to} {
    set low Inf
    set high -Inf
    foreach time [dualslope::column $table time] value [dualslope::column $table vdd] {
        if {$time >= $from && $time <= $to} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$low == Inf} {
        error "no supply samples between $from and $to s"
    }
    return [list $low $high]
}

# Droops between two instants: dips through half the droop depth below the
# highest supply there that come back within 20 ns, so that a supply move is
# not taken for one
proc convert::droop_count {table from to} {
    variable droop_depth
    lassign [supply_range $table $from $to] low high
    set level [expr {$high - 0.5 * $droop_depth}]
    set times [dualslope::column $table time]
    set values [dualslope::column $table vdd]
    set rises [dualslope::edges $times $values $level rise]
    set count 0
    foreach time [dualslope::edges $times $values $level fall] {
        if {$time < $from || $time > $to} {
            continue
        }
        foreach rise $rises {
            if {$rise > $time} {
                if {$rise - $time < 20e-9} {
                    incr count
                }
                break
            }
        }
    }
    return $count
}

# Droops on every clock edge between two instants, or a failure
proc convert::check_droops {table from to period what} {
    set count [droop_count $table $from $to]
    set edges [expr {2.0 * ($to - $from) / $period}]
    if {abs($count - $edges) > 2} {
        error "[format %.0f $edges] clock edges in $what, but $count droops"
    }
    return $count
}

# Role of every pass. Passes 1 and 2 are quiet at the corner's supply, the
# passes from 3 on that carry droops on every edge from their ROTATE to
# their DEINTEGRATE are drooped (the last one is read), and after them the
# first quiet pass at each supply end is read. A pass whose supply moves
# after its INTEGRATE starts, or that has some droops but not all, is read
# by no figure.
proc convert::assign_passes {table supply} {
    variable low_supply
    variable high_supply
    variable supply_tolerance
    variable power_up_window

    set strobes [llength [dualslope::edges [dualslope::column $table time] \
        [dualslope::column $table valid] 0.5 rise]]
    if {$strobes < 4} {
        error "the run completed $strobes passes, not at least 4"
    }
    set passes {}
    for {set number 1} {$number <= $strobes} {incr number} {
        lappend passes [dualslope::read_pass $table 128 $number]
    }
    set period [dict get [lindex $passes 0] period]

    lassign $power_up_window ramp_end droops_end
    set power_up [check_droops $table $ramp_end $droops_end $period "the power-up"]

    # each pass from 20 ns after the previous strobe, clear of the last
    # droop's tail; the first from the end of the power-up droops
    set kinds {}
    set levels {}
    set previous_end [expr {$droops_end + 50e-9}]
    foreach pass $passes {
        set from $previous_end
        set to [dict get $pass strobe]
        lassign [supply_range $table [dict get $pass integrate_start] $to] low high
        set droops [droop_count $table $from $to]
        set edges [expr {2.0 * ($to - $from) / $period}]
        # a drooped pass runs at the supply between its droops
        set level [expr {0.5 * ($low + $high)}]
        if {$droops == 0 && $high - $low <= $supply_tolerance} {
            lappend kinds quiet
        } elseif {abs($droops - $edges) <= 2} {
            lappend kinds drooped
            set level $high
        } else {
            lappend kinds other
        }
        lappend levels $level
        set previous_end [expr {$to + 20e-9}]
    }

    foreach index {0 1} {
        if {[lindex $kinds $index] ne "quiet" \
                || abs([lindex $levels $index] - $supply) > $supply_tolerance} {
            error "pass [expr {$index + 1}] is not quiet at the corner's $supply V"
        }
    }
    set roles [dict create first 0 second 1]
    set index 2
    while {$index < $strobes && [lindex $kinds $index] eq "drooped"} {
        incr index
    }
    if {$index == 2} {
        error "pass 3 does not carry a droop on every clock edge"
    }
    set spiked [expr {$index - 1}]
    if {abs([lindex $levels $spiked] - $supply) > 0.01} {
        error "the drooped pass [expr {$spiked + 1}] runs at\
            [format %.4f [lindex $levels $spiked]] V, not at the corner's $supply V"
    }
    dict set roles spiked $spiked

    foreach role {low high} target [list $low_supply $high_supply] {
        if {abs($supply - $target) <= $supply_tolerance} {
            dict set roles $role 1
        }
    }
    for {} {$index < $strobes} {incr index} {
        if {[lindex $kinds $index] eq "drooped"} {
            error "pass [expr {$index + 1}] carries droops after a quiet pass"
        }
        if {[lindex $kinds $index] ne "quiet"} {
            continue
        }
        foreach role {low high} target [list $low_supply $high_supply] {
            if {abs([lindex $levels $index] - $target) <= $supply_tolerance \
                    && ![dict exists $roles $role]} {
                dict set roles $role $index
            }
        }
    }
    foreach role {low high} target [list $low_supply $high_supply] {
        if {![dict exists $roles $role]} {
            error "no quiet pass at $target V"
        }
    }

    set figures [dict create]
    dict for {role index} $roles {
        dict set figures $role [dualslope::pass_figures [lindex $passes $index]]
        dict set figures $role number [expr {$index + 1}]
    }
    dict set figures first_pass [lindex $passes 0]
    dict set figures power_up_droops $power_up
    return $figures
}

# Run counts from ngspice's rusage report in the run log
proc convert::run_counts {path} {
    set text [dualslope::read_text $path "run log"]
    set counts [dict create]
    foreach {name label} {
        accepted {Accepted timepoints}
        rejected {Rejected timepoints}
        iterations {Transient iterations}
    } {
        if {![regexp -line "^$label = +(\\d+)" $text -> value]} {
            error "$path has no count '$label'"
        }
        dict set counts $name $value
    }
    return $counts
}

proc convert::print_pass {figures role} {
    puts "pass_$role = [dict get $figures number]"
    puts "code_$role = [dict get $figures code]"
    puts [format "fractional_code_%s = %.4f" $role [dict get $figures fractional_code]]
    puts [format "current_ratio_%s = %.6f" $role [dict get $figures current_ratio]]
}

proc convert::main {arguments} {
    global env
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[llength $arguments] > 0} {
        set folder [lindex $arguments 0]
    }
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD gives no corner supply"
    }

    set table [dualslope::read_table [file join $folder convert.dat]]

    # error must never rise in a run that makes codes
    set times [dualslope::column $table time]
    set levels [dualslope::column $table error]
    set high [expr {[lindex [lsort -real [dualslope::column $table valid]] end] / 2.0}]
    set rises [llength [dualslope::edges $times $levels $high rise]]
    if {[lindex $levels 0] >= $high} {
        incr rises
    }
    puts "sequencer_errors = $rises"

    # first pass: the code, its error and the settling before it
    set first [dualslope::read_pass $table]
    dualslope::print_figures [dualslope::pass_figures $first]
    puts [format "analog_supply_ua = %.3f" [dualslope::pass_supply $table $first]]
    foreach {column figure} {r1 settle_r1_pct vcm settle_vcm_pct ibias settle_ibias_pct} {
        puts [format "%s = %.4f" $figure [dualslope::settle_error $table $column]]
    }

    # later passes: the shifts
    set figures [assign_passes $table $env(SIGNOFF_VDD)]
    set spike [dualslope::shift [dict get $figures spiked] [dict get $figures second]]
    set supply [dualslope::shift [dict get $figures high] [dict get $figures low]]
    set rotate [dualslope::shift [dict get $figures second] [dict get $figures first]]
    puts [format "spike_shift_lsb = %.4f" [dict get $spike fractional]]
    puts "spike_code_shift = [dict get $spike code]"
    puts [format "supply_shift_lsb = %.4f" [dict get $supply fractional]]
    puts "supply_code_shift = [dict get $supply code]"
    puts [format "rotate_shift_lsb = %.4f" [dict get $rotate fractional]]
    puts "rotate_code_shift = [dict get $rotate code]"
    puts "power_up_droops = [dict get $figures power_up_droops]"
    foreach role {second spiked low high} {
        print_pass [dict get $figures $role] $role
    }

    set counts [run_counts [file join $folder run.log]]
    puts "run_time_points = [expr {[dict get $counts accepted] + [dict get $counts rejected]}]"
    puts "run_rejected_points = [dict get $counts rejected]"
    puts "run_iterations = [dict get $counts iterations]"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {convert::main $argv} message]} {
        puts stderr "convert bench: $message"
        exit 1
    }
}
