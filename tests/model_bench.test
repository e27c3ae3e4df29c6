# Tests of the model bench's use of the block data

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts model_bench.tcl]

# Block data as the reader returns it: I_P 1 uA and I_R 1.6 uA at 3.3 V, both
# 1 % higher at 3.6 V and 1 % lower at 3.0 V at 27 C, droops at 27 C only
proc blocks {} {
    set data [dict create]
    foreach quantity {ip ir} base {1.0e-6 1.6e-6} {
        for {set unit 0} {$unit < 9} {incr unit} {
            foreach celsius $model_blocks::temperatures {
                dict set data [list current $quantity $unit $celsius 3.3] [expr {$base * (1 + 0.001 * $celsius)}]
            }
            dict set data [list current $quantity $unit 27 3.0] [expr {0.99 * $base * 1.027}]
            dict set data [list current $quantity $unit 27 3.6] [expr {1.01 * $base * 1.027}]
        }
    }
    dict set data {droop ip 27} {1.0e-6 1.0004e-6}
    dict set data {droop ir 27} {1.6e-6 1.6e-6}
    return $data
}

test nominal-current {a current at 3.3 V is the block run's own} -body {
    format %.6e [model::current [model::block_table [blocks]] ip 4 125 3.3]
} -result 1.125000e-06

test supply-end {a current at 3.6 V takes the change at 27 C} -body {
    format %.6e [model::current [model::block_table [blocks]] ir 2 -40 3.6]
} -result 1.551360e-06

test droop-shift {the droop shift is a fraction, held at every temperature} -body {
    set table [model::block_table [blocks]]
    list [format %.6f [model::between $table {droop ip} -40]] [format %.6f [model::between $table {droop ir} 125]]
} -result {0.000400 0.000000}

test droop-plusargs {droops add the shifts of pointer 0 as currents} -body {
    set arguments [model::plusargs [model::block_table [blocks]] 27 3.3 1]
    set shifts {}
    foreach argument [lsearch -inline -all -glob $arguments +droop*] {
        lassign [split $argument =] name value
        lappend shifts $name [format %.4e $value]
    }
    set shifts
} -result {+droops 1.0000e+00 +droop_ip_shift 4.1080e-10 +droop_ir_shift 0.0000e+00}

test missing-supply {a supply that the block runs did not reach fails} -body {
    model::current [model::block_table [blocks]] ip 0 27 3.45
} -returnCodes error -result {the block runs gave no ip 0 27 3.45}

test no-droops {droops asked for without droop data fail} -body {
    set data [blocks]
    dict unset data {droop ip 27}
    dict unset data {droop ir 27}
    model::plusargs [model::block_table $data] 27 3.3 1
} -returnCodes error -result {the block runs gave no droop shifts}

cleanupTests
