# Tests of the model's block-run reader

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts model_blocks.tcl]

# A log with every current of the table, two transient lines and the end
proc good_log {} {
    set lines {"Note: some ngspice chatter" "Total iterations = 1200"}
    foreach quantity {ip ir} {
        for {set unit 0} {$unit < 9} {incr unit} {
            foreach celsius $model_blocks::temperatures {
                lappend lines [format "block current %s %d %s 3.3 %.7e" $quantity $unit \
                    $celsius [expr {1e-6 * (1.0 + 0.001 * $unit)}]]
            }
            foreach supply {3.0 3.6} {
                lappend lines [format "block current %s %d 27 %s %.7e" $quantity $unit \
                    $supply [expr {1e-6 * (1.0 + 0.001 * $unit)}]]
            }
        }
    }
    lappend lines "block droop ip 27 1.0000000e-06 1.0004000e-06" "block rotate -40 2.5e-05" \
        "Total iterations = 300" "block done"
    return [join $lines \n]
}

test good-log {every current, droop and rotate line is read} -body {
    set data [model_blocks::parse [good_log]]
    list [dict size $data] [dict get $data {current ip 4 27 3.3}] \
        [dict get $data {droop ip 27}] [dict get $data {rotate -40}] \
        [model_blocks::iterations [good_log]]
} -result {272 1.0040000e-06 {1.0000000e-06 1.0004000e-06} 2.5e-05 1500}

test supply-keys {3.0 and 3 name the same supply} -body {
    dict exists [model_blocks::parse [good_log]] {current ir 8 27 3}
} -result 1

test missing-line {a current missing from the table fails} -body {
    model_blocks::parse [string map {"block current ir 8 27 3.6" "block ignored"} [good_log]]
} -returnCodes error -match glob -result {block line 'block ignored*does not parse}

test missing-current {a table without one current fails} -body {
    set lines {}
    foreach line [split [good_log] \n] {
        if {![string match "block current ir 8 125 3.3 *" $line]} {
            lappend lines $line
        }
    }
    model_blocks::parse [join $lines \n]
} -returnCodes error -result {the block run gave no current ir 8 125 3.3}

test garbled-number {a garbled value fails} -body {
    model_blocks::parse [string map {"block current ip 3 50 3.3 1.0030000e-06" "block current ip 3 50 3.3 1.00x0e-06"} [good_log]]
} -returnCodes error -match glob -result {*holds '1.00x0e-06', which is no number}

test no-end {a log without its end line fails} -body {
    model_blocks::parse [string map {"block done" ""} [good_log]]
} -returnCodes error -result {the block run did not reach 'block done'}

test zero-current {a core that did not run fails} -body {
    model_blocks::parse [string map {"block current ip 0 -40 3.3 1.0000000e-06" "block current ip 0 -40 3.3 0"} [good_log]]
} -returnCodes error -result {the block run gave current ip 0 -40 3.3 as 0, so the core did not run}

test wrong-unit {a pointer position outside 0 to 8 fails} -body {
    model_blocks::parse "[good_log]\nblock current ip 9 27 3.3 1e-6"
} -returnCodes error -match glob -result {*names no current of the table}

cleanupTests
