# Model bench: block runs at this corner, then 4096-cycle model codes, the trim and the errors

source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]
source [file join [file dirname [file normalize [info script]]] temperature.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable temperatures {-40 -25 -10 5 20 27 35 50 65 80 95 110 125}
    variable trim_celsius 27
    variable nominal_supply 3.3
    # readings: name, supply, droops
    variable conditions {
        {quiet 3.3 0}
        {droops 3.3 1}
        {low 3.0 0}
        {high 3.6 0}
    }
    variable cycles 4096
}

# Block data under numeric keys, so that 3.0 and 3 name the same supply
proc model::block_table {data} {
    set table [dict create]
    dict for {key value} $data {
        switch -- [lindex $key 0] {
            current {
                lassign $key kind quantity unit celsius supply
                dict set table [list $quantity $unit [format %g $celsius] [format %g $supply]] $value
            }
            droop {
                lassign $key kind quantity celsius
                lassign $value quiet drooped
                dict set table [list droop $quantity [format %g $celsius]] \
                    [expr {($drooped - $quiet) / $quiet}]
            }
            rotate {
                dict set table [list rotate [format %g [lindex $key 1]]] $value
            }
        }
    }
    return $table
}

proc model::lookup {table key} {
    if {![dict exists $table $key]} {
        error "the block runs gave no $key"
    }
    return [dict get $table $key]
}

# A figure taken at a few temperatures, linear between them and held beyond
proc model::between {table name celsius} {
    set points {}
    dict for {key value} $table {
        if {[lindex $key 0] eq [lindex $name 0] && [lrange $key 1 end-1] eq [lrange $name 1 end]} {
            lappend points [list [lindex $key end] $value]
        }
    }
    if {[llength $points] == 0} {
        return ""
    }
    set points [lsort -real -index 0 $points]
    if {$celsius <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left t1 v1
        lassign $right t2 v2
        if {$celsius <= $t2} {
            return [expr {$v1 + ($v2 - $v1) * ($celsius - $t1) / double($t2 - $t1)}]
        }
    }
    return [lindex $points end 1]
}

# One current at a temperature and supply. Away from 3.3 V it takes its own
# fractional change between 3.3 V and that supply at 27 C, where the block
# runs sweep the supply.
proc model::current {table quantity unit celsius supply} {
    set celsius [format %g $celsius]
    set supply [format %g $supply]
    set nominal [format %g $model_blocks::nominal_supply]
    set reference [format %g $model_blocks::supply_celsius]
    set value [lookup $table [list $quantity $unit $celsius $nominal]]
    if {$supply ne $nominal} {
        set value [expr {$value * [lookup $table [list $quantity $unit $reference $supply]] \
            / [lookup $table [list $quantity $unit $reference $nominal]]}]
    }
    return $value
}

# Plusargs of the model at one temperature and supply
proc model::plusargs {table celsius supply droops} {
    set arguments {}
    set celsius [format %g $celsius]
    set supply [format %g $supply]
    for {set unit 0} {$unit < 9} {incr unit} {
        set ip($unit) [current $table ip $unit $celsius $supply]
        set ir($unit) [current $table ir $unit $celsius $supply]
        lappend arguments +ip$unit=$ip($unit) +ir$unit=$ir($unit)
    }
    set rotate [between $table {rotate} $celsius]
    if {$rotate ne ""} {
        lappend arguments +rotate_error=$rotate
    }
    if {$droops} {
        set shift_ip [between $table {droop ip} $celsius]
        set shift_ir [between $table {droop ir} $celsius]
        if {$shift_ip eq "" || $shift_ir eq ""} {
            error "the block runs gave no droop shifts"
        }
        # pointer 0 carries the shift for every position, as a fraction
        lappend arguments +droops=1 \
            +droop_ip_shift=[expr {$shift_ip * $ip(0)}] +droop_ir_shift=[expr {$shift_ir * $ir(0)}]
    }
    return $arguments
}

proc model::compile {folder} {
    variable root
    set image [file join $folder model_code.vvp]
    exec iverilog -g2012 -o $image [file join $root rtl gimslope_seq.sv] \
        [file join $root rtl gimslope_model.sv] [file join $root benches model_code.sv]
    return $image
}

# One model code: the first code after enable, long or short
proc model::code {image arguments long} {
    set output [exec vvp -n $image +codes=1 +long_mode=$long {*}$arguments]
    if {![regexp -line {^code = (\d+)$} $output -> code]} {
        error "the model printed no code: $output"
    }
    if {![regexp -line {^model_faults = 0$} $output]} {
        error "the model saw a pointer that was not one-hot: $output"
    }
    if {[regexp -line {^error at} $output]} {
        error "the sequencer raised error in the model run: $output"
    }
    return $code
}

proc model::main {} {
    variable temperatures
    variable trim_celsius
    variable nominal_supply
    variable conditions
    variable cycles

    set folder [decks::setting SIGNOFF_DIR]
    set table [block_table [model_blocks::run $folder]]
    set image [compile $folder]

    set codes [dict create]
    foreach celsius $temperatures {
        foreach condition $conditions {
            lassign $condition name supply droops
            dict set codes $name $celsius \
                [code $image [plusargs $table $celsius $supply $droops] 1]
        }
    }

    set trim [temperature::trim [dict get $codes quiet $trim_celsius] $cycles $trim_celsius]

    set channel [open [file join $folder model.csv] w]
    puts $channel "condition,supply_v,droops,temp_c,code,reading_c,temp_error_c"
    foreach condition $conditions {
        lassign $condition name supply droops
        foreach celsius $temperatures {
            set code [dict get $codes $name $celsius]
            set reading [temperature::celsius $code $trim]
            set error_c [expr {$reading - $celsius}]
            puts $channel [format "%s,%.1f,%d,%d,%d,%.4f,%.4f" $name $supply $droops $celsius \
                $code $reading $error_c]
            puts [format "%-6s %4d C: code %4d, reading %8.3f C" $name $celsius $code $reading]
            puts [format "temp_error_c = %.4f" $error_c]
        }
    }
    close $channel
}

# the agreement bench sources this file for its procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
