# Tests of the supply bench's pass reading

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts supply_post.tcl]
source [file join [file dirname [file normalize [info script]]] synthetic.tcl]

set reference_slope [expr {50e3 / 0.63}]

# Synthetic supply run: one ratio and one supply for each pass. A supply
# given as {move V} ramps to V in the middle of that pass. Droops of 100 mV
# sit on every clock edge until 10 ns after the second strobe, unless the
# edge is listed in skip (its number from the first) or extra_until moves
# their end.
proc supply_run {ratios supplies {skip {}} {extra_until 0}} {
    global reference_slope
    set passes {}
    foreach ratio $ratios {
        lappend passes [list [expr {-$ratio * $reference_slope}] $reference_slope 0.0]
    }
    lassign [synthetic_run $passes] table codes
    set times [dict get $table time]
    set strobes [dualslope::edges $times [dict get $table valid] 0.6 rise]
    set droop_end [expr {[lindex $strobes 1] + 10e-9 + $extra_until}]

    set vdd {}
    set edge 0
    foreach time $times {
        set index 0
        while {$index < [llength $strobes] - 1 && $time > [lindex $strobes $index]} {
            incr index
        }
        set previous [lindex $supplies 0]
        for {set number 0} {$number < $index} {incr number} {
            set previous [lindex [lindex $supplies $number] end]
        }
        set entry [lindex $supplies $index]
        set level [lindex $entry end]
        if {[lindex $entry 0] eq "move" && $index > 0} {
            set from [lindex $strobes [expr {$index - 1}]]
            set to [lindex $strobes $index]
            set share [expr {($time - $from) / ($to - $from)}]
            set share [expr {min(max(3.0 * $share - 1.0, 0.0), 1.0)}]
            set level [expr {$previous + $share * ($level - $previous)}]
        }
        set on_edge [expr {abs($time / 50e-9 - round($time / 50e-9)) < 1e-6 && $time > 0}]
        if {$on_edge && $time <= $droop_end} {
            incr edge
            if {$edge ni $skip} {
                set level [expr {$level - 0.1}]
            }
        }
        lappend vdd $level
    }
    dict set table vdd $vdd
    return $table
}

proc roles {figures} {
    set result {}
    foreach role {spiked_first spiked_second quiet low high} {
        lappend result $role [dict get $figures $role number]
    }
    return $result
}

proc shifts {figures} {
    set result {}
    foreach {name figure reference} {
        spike spiked_second quiet
        supply high low
        rotate spiked_second spiked_first
    } {
        set shift [dualslope::shift [dict get $figures $figure] [dict get $figures $reference]]
        lappend result $name [format %.3f [dict get $shift fractional]]
    }
    return $result
}

test slow-layout {at 3.0 V the quiet pass is the low end and the high end follows a move} -body {
    set table [supply_run {0.477 0.478 0.4765 0.47 0.4762} {3.0 3.0 3.0 {move 3.6} 3.6}]
    set figures [supply::assign_passes $table 3.0]
    list [roles $figures] [shifts $figures]
} -result {{spiked_first 1 spiked_second 2 quiet 3 low 3 high 5} {spike 0.192 supply -0.038 rotate 0.128}}

test typical-layout {at 3.3 V both ends follow their own discarded pass} -body {
    set table [supply_run {0.62 0.621 0.6205 0.61 0.6198 0.63 0.6212} \
        {3.3 3.3 3.3 {move 3.0} 3.0 {move 3.6} 3.6}]
    set figures [supply::assign_passes $table 3.3]
    list [roles $figures] [shifts $figures]
} -result {{spiked_first 1 spiked_second 2 quiet 3 low 5 high 7} {spike 0.064 supply 0.179 rotate 0.128}}

test fast-layout {at 3.6 V the quiet pass is the high end, so the sign of the supply shift turns} -body {
    set table [supply_run {0.85 0.851 0.8512 0.84 0.8498} {3.6 3.6 3.6 {move 3.0} 3.0}]
    set figures [supply::assign_passes $table 3.6]
    list [roles $figures] [shifts $figures]
} -result {{spiked_first 1 spiked_second 2 quiet 3 low 5 high 3} {spike -0.026 supply 0.179 rotate 0.128}}

test droop-missed {a droop that the run stepped over fails} -body {
    set table [supply_run {0.477 0.478 0.4765 0.47 0.4762} {3.0 3.0 3.0 {move 3.6} 3.6} {300 301 302}]
    supply::assign_passes $table 3.0
} -returnCodes error -match glob -result {* clock edges in the first two passes, but * droops}

test droops-left-on {droops running on into the quiet pass fail} -body {
    set table [supply_run {0.477 0.478 0.4765 0.47 0.4762} {3.0 3.0 3.0 {move 3.6} 3.6} {} 5e-6]
    supply::assign_passes $table 3.0
} -returnCodes error -result {pass 3 is not quiet at a constant supply}

test quiet-off-corner {a quiet pass away from the corner's supply fails} -body {
    set table [supply_run {0.62 0.621 0.6205 0.61 0.6198} {3.3 3.3 3.3 {move 3.6} 3.6}]
    supply::assign_passes $table 3.0
} -returnCodes error -match glob -result {supply between droops at 3.3000 V, not 3.0 V}

test end-missing {a run that never reaches 3.6 V fails} -body {
    set table [supply_run {0.62 0.621 0.6205 0.61 0.6198} {3.3 3.3 3.3 {move 3.0} 3.0}]
    supply::assign_passes $table 3.3
} -returnCodes error -result {no quiet pass at 3.6 V}

test run-short {a run with fewer than four passes fails} -body {
    set table [supply_run {0.477 0.478 0.4765} {3.0 3.0 3.0}]
    supply::assign_passes $table 3.0
} -returnCodes error -result {the run completed 3 passes, not at least 4}

set folder [makeDirectory supply_cases]

test counts-known {run counts are read from the rusage report} -body {
    set path [file join $folder counts.log]
    set channel [open $path w]
    puts $channel "Transient iterations = 47716\nTransient timepoints = 13050"
    puts $channel "Accepted timepoints = 11871\nRejected timepoints = 1171"
    close $channel
    supply::run_counts $path
} -result {accepted 11871 rejected 1171 iterations 47716}

test counts-missing {a log without the rusage report fails} -body {
    set path [file join $folder empty.log]
    close [open $path w]
    supply::run_counts $path
} -returnCodes error -match glob -result {* has no count 'Accepted timepoints'}

cleanupTests
