# Figures of the supply bench, from the passes of its one converter run

source [file join [file dirname [file normalize [info script]]] dualslope.tcl]

namespace eval supply {
    variable droop_depth 0.1
    variable low_supply 3.0
    variable high_supply 3.6
    # a quiet pass holds its supply within this, ROTATE included
    variable supply_tolerance 1e-3
}

# Lowest and highest supply from the start of a pass's ROTATE (or INTEGRATE
# for the first pass) to its strobe
proc supply::supply_range {table pass {from ""}} {
    if {$from eq ""} {
        set from [dict get $pass integrate_start]
    }
    set to [dict get $pass strobe]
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

# Droops must sit on every clock edge from the first INTEGRATE to the end of
# the second pass, ROTATE included; a droop the solver stepped over is missed.
proc supply::check_droops {table first second supply} {
    variable droop_depth
    lassign [supply_range $table $first] low high
    if {abs($high - $supply) > 0.01} {
        error "supply between droops at [format %.4f $high] V, not $supply V"
    }
    set from [dict get $first integrate_start]
    set to [dict get $second deintegrate_end]
    set level [expr {$supply - 0.5 * $droop_depth}]
    set count 0
    foreach time [dualslope::edges [dualslope::column $table time] \
            [dualslope::column $table vdd] $level fall] {
        if {$time >= $from && $time <= $to} {
            incr count
        }
    }
    set edges [expr {2.0 * ($to - $from) / [dict get $first period]}]
    if {abs($count - $edges) > 2} {
        error "[format %.0f $edges] clock edges in the first two passes, but $count droops"
    }
    return $count
}

# Role of every pass: the two droop passes, the quiet pass at the corner's
# supply and the quiet passes at the supply ends. A pass whose supply moved
# is discarded.
proc supply::assign_passes {table supply} {
    variable low_supply
    variable high_supply
    variable supply_tolerance

    set strobes [llength [dualslope::edges [dualslope::column $table time] \
        [dualslope::column $table valid] 0.5 rise]]
    if {$strobes < 4} {
        error "the run completed $strobes passes, not at least 4"
    }
    set passes {}
    for {set number 1} {$number <= $strobes} {incr number} {
        lappend passes [dualslope::read_pass $table 128 $number]
    }

    set roles [dict create spiked_first 0 spiked_second 1]
    check_droops $table [lindex $passes 0] [lindex $passes 1] $supply
    for {set index 2} {$index < $strobes} {incr index} {
        set pass [lindex $passes $index]
        # from 20 ns after the last strobe, clear of the last droop's tail
        set rotate_start [expr {[dict get [lindex $passes [expr {$index - 1}]] strobe] + 20e-9}]
        lassign [supply_range $table $pass $rotate_start] low high
        if {$high - $low > $supply_tolerance} {
            continue
        }
        set level [expr {0.5 * ($low + $high)}]
        if {$index == 2} {
            if {abs($level - $supply) > $supply_tolerance} {
                error "pass 3 at [format %.4f $level] V, not at the corner's $supply V"
            }
            dict set roles quiet $index
        }
        foreach {role target} [list low $low_supply high $high_supply] {
            if {abs($level - $target) <= $supply_tolerance && ![dict exists $roles $role]} {
                dict set roles $role $index
            }
        }
    }
    if {![dict exists $roles quiet]} {
        error "pass 3 is not quiet at a constant supply"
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
    return $figures
}

# Run counts from ngspice's rusage report in the run log
proc supply::run_counts {path} {
    if {![file readable $path]} {
        error "no run log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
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

proc supply::print_pass {figures role} {
    puts "pass_$role = [dict get $figures number]"
    puts "code_$role = [dict get $figures code]"
    puts [format "fractional_code_%s = %.4f" $role [dict get $figures fractional_code]]
    puts [format "current_ratio_%s = %.6f" $role [dict get $figures current_ratio]]
}

proc supply::main {arguments} {
    global env
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[llength $arguments] > 0} {
        set folder [lindex $arguments 0]
    }
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD gives no corner supply"
    }

    set table [dualslope::read_table [file join $folder supply.dat]]
    set figures [assign_passes $table $env(SIGNOFF_VDD)]
    set spike [dualslope::shift [dict get $figures spiked_second] [dict get $figures quiet]]
    set supply [dualslope::shift [dict get $figures high] [dict get $figures low]]
    set rotate [dualslope::shift [dict get $figures spiked_second] [dict get $figures spiked_first]]

    puts [format "spike_shift_lsb = %.4f" [dict get $spike fractional]]
    puts "spike_code_shift = [dict get $spike code]"
    puts [format "supply_shift_lsb = %.4f" [dict get $supply fractional]]
    puts "supply_code_shift = [dict get $supply code]"
    puts [format "rotate_shift_lsb = %.4f" [dict get $rotate fractional]]
    puts "rotate_code_shift = [dict get $rotate code]"
    foreach role {spiked_first spiked_second quiet low high} {
        print_pass [dict get $figures $role] $role
    }
    set counts [run_counts [file join $folder run.log]]
    puts "run_time_points = [expr {[dict get $counts accepted] + [dict get $counts rejected]}]"
    puts "run_rejected_points = [dict get $counts rejected]"
    puts "run_iterations = [dict get $counts iterations]"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {supply::main $argv} message]} {
        puts stderr "supply bench: $message"
        exit 1
    }
}
