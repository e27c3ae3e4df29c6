# Tests of the convert bench's pass reading

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts convert_post.tcl]
source [file join [file dirname [file normalize [info script]]] synthetic.tcl]

set reference_slope [expr {50e3 / 0.63}]

# Synthetic convert run: one ratio and one supply for each pass. A supply
# given as {rotate V} ramps to V in the ROTATE before that pass, and one
# given as {move V} in the middle of that pass. Droops of 100 mV sit on
# every clock edge up to 2 us and over the passes listed in drooped, each
# from 10 ns after the strobe before it to 10 ns after its own, unless the
# edge is listed in skip (its number from the first).
proc convert_run {ratios supplies drooped {skip {}}} {
    global reference_slope
    set passes {}
    foreach ratio $ratios {
        lappend passes [list [expr {-$ratio * $reference_slope}] $reference_slope 0.0]
    }
    lassign [synthetic_run $passes] table codes
    set times [dict get $table time]
    set strobes [dualslope::edges $times [dict get $table valid] 0.6 rise]
    set windows [list {0.0 2.02e-6}]
    foreach number $drooped {
        set from [expr {$number > 1 ? [lindex $strobes [expr {$number - 2}]] + 10e-9 : 0.0}]
        lappend windows [list $from [expr {[lindex $strobes [expr {$number - 1}]] + 10e-9}]]
    }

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
        if {[llength $entry] == 2 && $index > 0} {
            set from [lindex $strobes [expr {$index - 1}]]
            set to [lindex $strobes $index]
            if {[lindex $entry 0] eq "move"} {
                set share [expr {3.0 * ($time - $from) / ($to - $from) - 1.0}]
            } else {
                set share [expr {($time - $from - 0.2e-6) / 1e-6}]
            }
            set share [expr {min(max($share, 0.0), 1.0)}]
            set level [expr {$previous + $share * ($level - $previous)}]
        }
        set on_edge [expr {abs($time / 50e-9 - round($time / 50e-9)) < 1e-6 && $time > 0}]
        if {$on_edge} {
            foreach window $windows {
                lassign $window from to
                if {$time > $from && $time <= $to} {
                    incr edge
                    if {$edge ni $skip} {
                        set level [expr {$level - 0.1}]
                    }
                    break
                }
            }
        }
        lappend vdd $level
    }
    dict set table vdd $vdd
    return $table
}

proc roles {figures} {
    set result {}
    foreach role {first second spiked low high} {
        lappend result $role [dict get $figures $role number]
    }
    return $result
}

proc shifts {figures} {
    set result {}
    foreach {name figure reference} {
        spike spiked second
        supply high low
        rotate second first
    } {
        set shift [dualslope::shift [dict get $figures $figure] [dict get $figures $reference]]
        lappend result $name [format %.3f [dict get $shift fractional]]
    }
    return $result
}

test slow-layout {at 3.0 V the second pass is the low end and the high end follows a move in ROTATE} -body {
    set table [convert_run {0.477 0.478 0.4765 0.4775} {3.0 3.0 3.0 {rotate 3.6}} {3}]
    set figures [convert::assign_passes $table 3.0]
    list [roles $figures] [shifts $figures] [dict get $figures power_up_droops]
} -result {{first 1 second 2 spiked 3 low 2 high 4} {spike -0.192 supply -0.064 rotate 0.128} 20}

test typical-layout {at 3.3 V each supply end follows its own move in ROTATE} -body {
    set table [convert_run {0.62 0.621 0.6205 0.6198 0.6212} \
        {3.3 3.3 3.3 {rotate 3.0} {rotate 3.6}} {3}]
    set figures [convert::assign_passes $table 3.3]
    list [roles $figures] [shifts $figures]
} -result {{first 1 second 2 spiked 3 low 4 high 5} {spike -0.064 supply 0.179 rotate 0.128}}

test fast-layout {at 3.6 V the second pass is the high end, so the supply shift turns} -body {
    set table [convert_run {0.85 0.851 0.8512 0.8498} {3.6 3.6 3.6 {rotate 3.0}} {3}]
    set figures [convert::assign_passes $table 3.6]
    list [roles $figures] [shifts $figures]
} -result {{first 1 second 2 spiked 3 low 4 high 2} {spike 0.026 supply 0.154 rotate 0.128}}

test discarded-passes {two drooped passes and moves inside passes: the second drooped pass and the passes after the moves are read} -body {
    set table [convert_run {0.62 0.621 0.6205 0.6207 0.61 0.6198 0.63 0.6212} \
        {3.3 3.3 3.3 3.3 {move 3.0} 3.0 {move 3.6} 3.6} {3 4}]
    set figures [convert::assign_passes $table 3.3]
    list [roles $figures] [shifts $figures]
} -result {{first 1 second 2 spiked 4 low 6 high 8} {spike -0.038 supply 0.179 rotate 0.128}}

test droop-missed {a drooped pass with droops missing on some edges fails} -body {
    set table [convert_run {0.477 0.478 0.4765 0.4775} {3.0 3.0 3.0 {rotate 3.6}} {3} {60 61 62}]
    convert::assign_passes $table 3.0
} -returnCodes error -result {pass 3 does not carry a droop on every clock edge}

test power-up-quiet {a run without droops through power-up fails} -body {
    set table [convert_run {0.477 0.478 0.4765 0.4775} {3.0 3.0 3.0 {rotate 3.6}} {3} \
        {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40}]
    convert::assign_passes $table 3.0
} -returnCodes error -match glob -result {20 clock edges in the power-up, but * droops}

test droops-early {droops already in the second pass fail} -body {
    set table [convert_run {0.477 0.478 0.4765 0.4775} {3.0 3.0 3.0 {rotate 3.6}} {2 3}]
    convert::assign_passes $table 3.0
} -returnCodes error -result {pass 2 is not quiet at the corner's 3.0 V}

test droops-left-on {droops running on into the pass at the other supply end fail} -body {
    set table [convert_run {0.477 0.478 0.4765 0.4775} {3.0 3.0 3.0 {rotate 3.6}} {3 4}]
    convert::assign_passes $table 3.0
} -returnCodes error -result {no quiet pass at 3.6 V}

test droops-off-corner {a drooped pass away from the corner's supply fails} -body {
    set table [convert_run {0.477 0.478 0.4765 0.4775} {3.0 3.0 {rotate 3.04} {rotate 3.6}} {3}]
    convert::assign_passes $table 3.0
} -returnCodes error -result {the drooped pass 3 runs at 3.0400 V, not at the corner's 3.0 V}

test droops-after-quiet {droops after a quiet pass fail} -body {
    set table [convert_run {0.477 0.478 0.4765 0.4775 0.4772} {3.0 3.0 3.0 {rotate 3.6} 3.6} {3 5}]
    convert::assign_passes $table 3.0
} -returnCodes error -result {pass 5 carries droops after a quiet pass}

test quiet-off-corner {a first pass away from the corner's supply fails} -body {
    set table [convert_run {0.62 0.621 0.6205 0.6198} {3.3 3.3 3.3 {rotate 3.6}} {3}]
    convert::assign_passes $table 3.0
} -returnCodes error -result {pass 1 is not quiet at the corner's 3.0 V}

test end-missing {a run that never reaches 3.6 V fails} -body {
    set table [convert_run {0.62 0.621 0.6205 0.6198} {3.3 3.3 3.3 {rotate 3.0}} {3}]
    convert::assign_passes $table 3.3
} -returnCodes error -result {no quiet pass at 3.6 V}

test end-moving {a pass whose supply moves inside it is read by no figure} -body {
    set table [convert_run {0.62 0.621 0.6205 0.6198 0.6212} \
        {3.3 3.3 3.3 {rotate 3.0} {move 3.6}} {3}]
    convert::assign_passes $table 3.3
} -returnCodes error -result {no quiet pass at 3.6 V}

test run-short {a run with fewer than four passes fails} -body {
    set table [convert_run {0.477 0.478 0.4765} {3.0 3.0 3.0} {3}]
    convert::assign_passes $table 3.0
} -returnCodes error -result {the run completed 3 passes, not at least 4}

set folder [makeDirectory convert_cases]

test counts-known {run counts are read from the rusage report} -body {
    set path [file join $folder counts.log]
    set channel [open $path w]
    puts $channel "Transient iterations = 47716\nTransient timepoints = 13050"
    puts $channel "Accepted timepoints = 11871\nRejected timepoints = 1171"
    close $channel
    convert::run_counts $path
} -result {accepted 11871 rejected 1171 iterations 47716}

test counts-missing {a log without the rusage report fails} -body {
    set path [file join $folder empty.log]
    close [open $path w]
    convert::run_counts $path
} -returnCodes error -match glob -result {* has no count 'Accepted timepoints'}

cleanupTests
