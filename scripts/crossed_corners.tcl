# Block benches at crossed corners, outside CI: tclsh scripts/crossed_corners.tcl ?folder?
#
# The locked corners tie the passives to the transistors, and neither --at nor -D can
# select another .lib section. So a crossed case takes the deck that signoff wrote at the
# same process, supply and temperature, swaps the res, cap and hbt sections, and runs it
# again with ngspice in a copy of that run's folder.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config signoff/gimslope.toml
set out [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/crossed"}]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set spiceinit [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]
set slots 6
# CPU seconds that one ngspice rerun may take; a run that crawls is stopped and failed
set cpu_limit 2700

# corners as the locked file sets them
set process {slow ss fast ff}
set passives {slow wcs fast bcs}
set logic_supply {slow 1.08 fast 1.32}

# case: signoff corner, vdd, temperature, and the passives it runs with instead
set cases {
    slow_hot     {slow 3.0 125 {}}
    fast_3v0_hot {fast 3.0 125 {}}
    ss_bcs_cold  {slow 3.0 -40 bcs}
    ss_bcs_hot   {slow 3.0 125 bcs}
    ff_wcs_cold  {fast 3.6 -40 wcs}
    ff_wcs_hot   {fast 3.6 125 wcs}
    ss_3v6_cold  {slow 3.6 -40 {}}
}

# bench: its figures, and the cases it runs at
set all_cases {slow_hot fast_3v0_hot ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot}
set benches [list \
    core_loop       [list {phase_margin_deg} $all_cases] \
    startup         [list {ptat_error_pct vce_max_v rotate_error_pct} $all_cases] \
    integrator_loop [list {phase_margin_deg} $all_cases] \
    mismatch        [list {mu_pos0 ip_ua ir_ua} $all_cases] \
    level_up        [list {rise_delay_ns fall_delay_ns out_b_fall_delay_ns out_b_rise_delay_ns
                           out_high_mv out_low_mv out_b_high_mv out_b_low_mv} \
                         [concat $all_cases ss_3v6_cold]]]

# every figure printed as "name = value" in a log, as a dict of lists
proc read_figures {log names} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]
                && $name in $names && [string is double -strict $value]} {
            dict lappend figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$name not printed in $log"
        }
    }
    return $figures
}

# the deck with its res, cap and hbt sections moved from one set to the other
proc swap_passives {deck from to} {
    set channel [open $deck]
    set text [read $channel]
    close $channel
    foreach {library section} {cornerRES.lib res cornerCAP.lib cap cornerHBT.lib hbt} {
        if {[regexp -all -line -- "^\\.lib\\s+\\S*$library\\s+${section}_$from\\s*$" $text] != 1} {
            error "$deck has no single $library ${section}_$from line"
        }
        regsub -line -- "^(\\.lib\\s+\\S*$library\\s+)${section}_$from\\s*$" $text "\\1${section}_$to" text
    }
    set channel [open $deck w]
    puts -nonewline $channel "* crossed: res, cap and hbt $to\n$text"
    close $channel
}

# shell commands, at most $slots at a time; returns each job's exit code
proc run_jobs {jobs} {
    global slots
    set waiting $jobs
    set running {}
    set codes [dict create]
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $running] < $slots && [llength $waiting] > 0} {
            set waiting [lassign $waiting job]
            lassign $job label folder command
            file delete -force [file join $folder job.rc]
            exec sh -c "($command) > [file join $folder job.log] 2>&1; echo \$? > [file join $folder job.rc]" &
            lappend running [list $label $folder]
            puts "started $label"
        }
        after 2000
        set still {}
        foreach job $running {
            lassign $job label folder
            set rc [file join $folder job.rc]
            if {[file exists $rc] && [file size $rc] > 0} {
                set channel [open $rc]
                dict set codes $label [string trim [read $channel]]
                close $channel
                puts "finished $label"
            } else {
                lappend still $job
            }
        }
        set running $still
    }
    return $codes
}

file delete -force $out
file mkdir $out

# signoff runs, one for each bench at each process, supply and temperature
set base_jobs {}
set base_folders [dict create]
dict for {bench spec} $benches {
    lassign $spec names bench_cases
    foreach case $bench_cases {
        lassign [dict get $cases $case] corner vdd temp
        set base "$bench.$corner.vdd$vdd.temp$temp"
        if {[dict exists $base_folders $base]} continue
        set folder [file join $out signoff $base]
        file mkdir $folder
        dict set base_folders $base $folder
        lappend base_jobs [list $base $folder \
            "cd $root && signoff sim $config $bench --corner $corner --at vdd=$vdd --at temp=$temp --out [file join $folder run] -j 2"]
    }
}
run_jobs $base_jobs

# ngspice reruns with the passives swapped
set env(PDK) ihp-sg13g2
set rerun_jobs {}
set problems [dict create]
dict for {bench spec} $benches {
    lassign $spec names bench_cases
    foreach case $bench_cases {
        lassign [dict get $cases $case] corner vdd temp crossed
        if {$crossed eq ""} continue
        set base [dict get $base_folders "$bench.$corner.vdd$vdd.temp$temp"]
        set decks [glob -nocomplain [file join $base run spec $bench * run.sp]]
        if {[llength $decks] != 1} {
            dict set problems "$bench $case" "signoff wrote [llength $decks] decks for the base run, see $base/job.log"
            continue
        }
        set folder [file join $out crossed $bench.$case]
        file mkdir [file dirname $folder]
        if {[catch {
            file copy [file dirname [lindex $decks 0]] $folder
            file delete [file join $folder run.log]
            file copy -force $spiceinit [file join $folder .spiceinit]
            swap_passives [file join $folder run.sp] [dict get $passives $corner] $crossed
        } message]} {
            dict set problems "$bench $case" $message
            continue
        }
        lappend rerun_jobs [list "$bench.$case" $folder \
            "ulimit -t $cpu_limit; cd $folder && ngspice -b run.sp > run.log 2>&1"]
    }
}
set rerun_codes [run_jobs $rerun_jobs]

# table
set lines {}
set failures 0
dict for {bench spec} $benches {
    lassign $spec names bench_cases
    foreach case $bench_cases {
        lassign [dict get $cases $case] corner vdd temp crossed
        set passive [expr {$crossed eq "" ? [dict get $passives $corner] : $crossed}]
        set head [format "%-16s %-13s %-3s %-4s %4s %5s %5s" $bench $case \
            [dict get $process $corner] $passive $vdd [dict get $logic_supply $corner] $temp]
        set result ""
        if {[dict exists $problems "$bench $case"]} {
            set result "FAIL [dict get $problems "$bench $case"]"
        } elseif {$crossed eq ""} {
            set base [dict get $base_folders "$bench.$corner.vdd$vdd.temp$temp"]
            set logs [glob -nocomplain [file join $base run spec $bench * run.log]]
            if {[llength $logs] != 1} {
                set result "FAIL no single run log, see $base/job.log"
            } elseif {[catch {read_figures [lindex $logs 0] $names} figures]} {
                set result "FAIL $figures"
            }
        } else {
            set folder [file join $out crossed $bench.$case]
            set code [dict get $rerun_codes "$bench.$case"]
            if {$code == 152 || $code == 137} {
                set result "FAIL stopped at its limit of $cpu_limit CPU seconds, see $folder/run.log"
            } elseif {$code != 0} {
                set result "FAIL ngspice exit code $code, see $folder/run.log"
            } elseif {[catch {read_figures [file join $folder run.log] $names} figures]} {
                set result "FAIL $figures"
            }
        }
        if {$result eq ""} {
            set parts {}
            foreach name $names {
                lappend parts "$name=[join [dict get $figures $name] ,]"
            }
            set result [join $parts " "]
        } else {
            incr failures
        }
        lappend lines "$head  $result"
    }
}
set table [file join $out table.txt]
set channel [open $table w]
puts $channel [format "%-16s %-13s %-3s %-4s %4s %5s %5s  %s" bench case mos rcb vdd logic temp figures]
puts $channel [join $lines \n]
close $channel
set channel [open $table]
puts [read -nonewline $channel]
close $channel
if {$failures > 0} {
    puts "$failures of [llength $lines] lines failed"
    exit 1
}
