# Supply bench: converter codes with droops on vdd and at both ends of the supply range

source [file join [file dirname [file normalize [info script]]] dualslope.tcl]

namespace eval supply {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches supply.sp]
    variable droop_depth 0.1
    variable low_supply 3.0
    variable high_supply 3.6
    # A case that ngspice stops with "timestep too small" is run once more at
    # this tighter tolerance (design notes, stalls in the Q0 unit).
    variable retry_reltol 1e-4
}

proc supply::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# The sequencer model names its image as $ROOT/..., and ngspice lowercases
# the whole path, so each case folder holds a copy under the lowercased name.
proc supply::image_path {} {
    variable root
    set channel [open [file join $root benches sequencer.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp {sim_args=\["\$ROOT/([^"]+)"\]} $text -> path]} {
        error "benches/sequencer.spice names no image under \$ROOT"
    }
    return $path
}

proc supply::write_case {folder title supply depth start passes {retry 0}} {
    variable root
    variable deck
    variable retry_reltol

    file mkdir $folder
    set image [image_path]
    set copy [file join $folder {$root} [string tolower $image]]
    file mkdir [file dirname $copy]
    file copy -force [file join $root $image] $copy

    # The netlist holds only the listed leaf cells, so the kit's buffers come
    # from the kit's own library.
    set stdcells [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice \
        sg13g2_stdcell.spice]
    set channel [open [file join $folder case.sp] w]
    puts $channel "Gimslope supply bench, $title"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include $stdcells"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel ".control"
    puts $channel "set supply_passes=$passes"
    puts $channel ".endc"
    puts $channel ".include $deck"
    if {$retry} {
        puts $channel "* second attempt after a solver stall: tighter tolerance"
        puts $channel ".options reltol=$retry_reltol"
    }
    puts $channel ".param supply_run=$supply spike_depth=$depth spike_start=$start"
    puts $channel ".end"
    close $channel
}

# Every case is its own ngspice process, because the co-simulated sequencer
# runs only once per process. All of them run at once, and when one stops
# early the others are ended, since the point has failed anyway. A case that
# stalls in the solver on its first attempt is written again with the
# tighter tolerance and started at once, and the others run on.
proc supply::run_cases {cases} {
    variable running
    variable failed
    variable plan_cases
    variable retried
    set running [dict create]
    set failed {}
    set retried {}
    set plan_cases $cases
    dict for {name case} $cases {
        launch $name [dict get $case folder]
    }

    while {[dict size $running] > 0} {
        vwait ::supply::running
    }
    if {[llength $failed] > 0} {
        error "ngspice failed in [join $failed {, }]"
    }
}

proc supply::launch {name folder} {
    variable running
    set here [pwd]
    cd $folder
    set channel [open [list | sh -c {ngspice -b case.sp > run.log 2>&1 &
        echo $! > ngspice.pid
        wait $!
        status=$?
        times > cpu.log
        exit $status}] r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list supply::finished $name $channel]
    dict set running $name $folder
}

proc supply::finished {name channel} {
    variable running
    variable failed
    variable plan_cases
    variable retried
    variable retry_reltol
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set folder [dict get $running $name]
    set status [catch {close $channel} message]
    if {!$status && [catch {read_log $folder} problem]} {
        set status 1
        set message $problem
    }
    set text ""
    if {$status && [file readable [file join $folder run.log]]} {
        set log [open [file join $folder run.log] r]
        set text [read $log]
        close $log
    }
    if {$status && $name ni $retried && [llength $failed] == 0
            && [regexp -nocase {timestep too small} $text]} {
        file rename -force [file join $folder run.log] [file join $folder run.stalled.log]
        if {![regexp -nocase {too small; time = ([-+0-9.eE]+)} $text -> stop_time]} {
            set stop_time "an unread time"
        }
        puts "stalled: case $name stopped with timestep too small at $stop_time s;\
            second attempt at reltol $retry_reltol"
        set case [dict get $plan_cases $name]
        write_case $folder "[dict get $case title], second attempt" [dict get $case supply] \
            [dict get $case depth] [dict get $case start] [dict get $case passes] 1
        lappend retried $name
        launch $name $folder
        return
    }
    dict unset running $name
    if {!$status} {
        return
    }

    lappend failed "$name ($message)"
    dict for {other other_folder} $running {
        set path [file join $other_folder ngspice.pid]
        if {[file readable $path]} {
            set channel [open $path r]
            set process [string trim [read $channel]]
            close $channel
            set command [file join /proc $process cmdline]
            if {[string is integer -strict $process] && [file readable $command]} {
                set channel [open $command r]
                set text [read $channel]
                close $channel
                if {[string match *ngspice* $text]} {
                    catch {exec kill $process}
                }
            }
        }
    }
}

# Log of one case: it must have run to its end, and its counts are kept
proc supply::read_log {folder} {
    set path [file join $folder cpu.log]
    if {![file readable $path]} {
        error "no CPU time in $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    # second line of the shell's times: user and system time of its children
    if {[scan [lindex $lines 1] "%dm%fs %dm%fs" user_minutes user_seconds \
            system_minutes system_seconds] != 4} {
        error "$path holds no times"
    }
    set cpu_seconds [expr {60 * ($user_minutes + $system_minutes) + $user_seconds + $system_seconds}]

    set path [file join $folder run.log]
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach pattern {{timestep too small} {simulation\(s\) aborted} {^Error} {error:}} {
        if {[regexp -line -nocase -- $pattern $text line]} {
            error "$path: $line"
        }
    }
    if {![regexp -line {^supply case finished} $text]} {
        error "$path: the run did not reach its end"
    }
    set counts [dict create cpu_seconds [format %.0f $cpu_seconds]]
    foreach {name label} {
        accepted {Accepted timepoints}
        rejected {Rejected timepoints}
        iterations {Transient iterations}
    } {
        if {![regexp -line "^$label = +(\\S+)" $text -> value]} {
            error "$path has no count '$label'"
        }
        dict set counts $name $value
    }
    return $counts
}

# Droops must sit on every clock edge of the first pass and on none after
# the first strobe.
proc supply::check_droops {table first supply spiked} {
    variable droop_depth
    set times [dualslope::column $table time]
    set vdd [dualslope::column $table vdd]
    set level [expr {$supply - 0.5 * $droop_depth}]
    set from [dict get $first integrate_start]
    set to [dict get $first deintegrate_end]
    set count 0
    foreach time [dualslope::edges $times $vdd $level fall] {
        if {$time >= $from && $time <= $to} {
            incr count
        }
    }
    set edges [expr {2.0 * ($to - $from) / [dict get $first period]}]
    if {$spiked && abs($count - $edges) > 2} {
        error "[format %.0f $edges] clock edges in the first pass, but $count droops"
    }
    if {!$spiked && $count > 0} {
        error "$count droops in a quiet pass"
    }

    set quiet_from [expr {[dict get $first strobe] + 20e-9}]
    foreach time $times value $vdd {
        if {$time > $quiet_from && abs($value - $supply) > 1e-3} {
            error "vdd at [format %.4f $value] V at [format %.3f [expr {1e6 * $time}]] us,\
                after the droops should have stopped"
        }
    }
}

# Counts and pass figures of one finished case
proc supply::read_case {case} {
    set folder [dict get $case folder]
    set supply [dict get $case supply]
    set counts [read_log $folder]
    puts [format "case %s: %.2f V, pass count %d, %s s CPU, %s time points accepted,\
        %s rejected, %s iterations" [file tail $folder] $supply [dict get $case passes] \
        [dict get $counts cpu_seconds] [dict get $counts accepted] \
        [dict get $counts rejected] [dict get $counts iterations]]

    set table [dualslope::read_table [file join $folder supply.dat]]
    set first [dualslope::read_pass $table 128 1]
    check_droops $table $first $supply [dict get $case spiked]
    set figures [dict create 1 [dualslope::pass_figures $first]]
    if {[dict get $case passes] > 1} {
        dict set figures 2 [dualslope::pass_figures [dualslope::read_pass $table 128 2]]
    }
    return $figures
}

proc supply::print_pass {figures suffix} {
    puts "code_$suffix = [dict get $figures code]"
    puts [format "fractional_code_%s = %.4f" $suffix [dict get $figures fractional_code]]
    puts [format "current_ratio_%s = %.6f" $suffix [dict get $figures current_ratio]]
}

proc supply::main {arguments} {
    variable droop_depth
    variable low_supply
    variable high_supply

    set spike_start 0
    set pairing 0
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --spike-start { set arguments [lassign $arguments spike_start] }
            --pairing { set pairing 1 }
            default { error "unknown option $option" }
        }
    }
    if {![regexp {^[0-9.]+(e-?[0-9]+|[munp])?$} $spike_start]} {
        error "droop start '$spike_start' is no time"
    }

    set folder [setting SIGNOFF_DIR]
    set supply [setting SIGNOFF_VDD]
    if {![string is double -strict $supply]} {
        error "SIGNOFF_VDD is '$supply', no voltage"
    }
    set place "[setting SIGNOFF_CORNER], [setting SIGNOFF_TEMP] C"

    # cases: name supply droop_depth droop_start passes
    set quiet_start 1
    if {$pairing} {
        set plan [list pairing $supply 0 $quiet_start 2]
    } else {
        # Every figure compares first passes, which start from ZERO. A pass
        # after ROTATE carries the settling of the pointer step (0.04 to
        # 0.17 % on the current ratio), which would bias a comparison with a
        # first pass by up to 0.15 LSB.
        set plan [list spiked $supply $droop_depth $spike_start 1 \
            low $low_supply 0 $quiet_start 1 high $high_supply 0 $quiet_start 1]
        if {abs($supply - $low_supply) > 1e-6 && abs($supply - $high_supply) > 1e-6} {
            lappend plan quiet $supply 0 $quiet_start 1
        }
    }
    set cases [dict create]
    foreach {name case_supply depth start passes} $plan {
        set case_folder [file join $folder $name]
        write_case $case_folder "$name case at $place" $case_supply $depth $start $passes
        dict set cases $name [dict create folder $case_folder supply $case_supply \
            spiked [expr {$depth > 0}] passes $passes title "$name case at $place" \
            depth $depth start $start]
    }

    run_cases $cases

    # passes of every case
    set passes [dict create]
    dict for {name case} $cases {
        if {[catch {read_case $case} figures]} {
            error "case $name: $figures"
        }
        dict set passes $name $figures
    }

    if {$pairing} {
        set first [dict get $passes pairing 1]
        set second [dict get $passes pairing 2]
        print_pass $first pass1
        print_pass $second pass2
        set shift [dualslope::shift $second $first]
        puts [format "pairing_shift_lsb = %.4f" [dict get $shift fractional]]
        puts "pairing_code_shift = [dict get $shift code]"
        return
    }

    # The quiet run at the corner's own supply is the reference of the droops
    set spiked [dict get $passes spiked 1]
    set low [dict get $passes low 1]
    set high [dict get $passes high 1]
    if {[dict exists $passes quiet]} {
        set quiet [dict get $passes quiet 1]
    } elseif {abs($supply - $low_supply) <= 1e-6} {
        set quiet $low
    } else {
        set quiet $high
    }

    set spike_shift [dualslope::shift $spiked $quiet]
    set supply_shift [dualslope::shift $high $low]
    puts [format "spike_shift_lsb = %.4f" [dict get $spike_shift fractional]]
    puts "spike_code_shift = [dict get $spike_shift code]"
    puts [format "supply_shift_lsb = %.4f" [dict get $supply_shift fractional]]
    puts "supply_code_shift = [dict get $supply_shift code]"
    print_pass $spiked spiked
    print_pass $quiet quiet
    print_pass $low 3v0
    print_pass $high 3v6
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {supply::main $argv} message]} {
        puts stderr "supply bench: $message"
        exit 1
    }
}
