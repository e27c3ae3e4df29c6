# Agreement bench: the first 128-cycle code of the transistor converter against the model's,
# both from power-up, with the model's data from this corner's block runs

set here [file dirname [file normalize [info script]]]
source [file join $here converter_bench.tcl]
source [file join $here dualslope.tcl]
source [file join $here model_blocks.tcl]
source [file join $here model_bench.tcl]
source [file join $here switching.tcl]

namespace eval agreement {}

proc agreement::transistor_pass {folder} {
    converter::write_deck agreement $folder ""
    set stall [converter::run $folder]
    if {$stall eq "error"} {
        error "the sequencer raised error before the first code"
    }
    if {$stall ne ""} {
        file rename -force [file join $folder run.log] [file join $folder run.stalled.log]
        puts "stalled: the run stopped with timestep too small at $stall s;\
            second run at reltol $converter::retry_reltol"
        converter::write_deck agreement $folder $converter::retry_reltol
        set stall [converter::run $folder]
        if {$stall ne ""} {
            error "the second run stalled too, at $stall s"
        }
    }
    set table [dualslope::read_table [file join $folder agreement.dat]]
    return [dualslope::pass_figures [dualslope::read_pass $table]]
}

proc agreement::main {} {
    set folder [decks::setting SIGNOFF_DIR]
    set celsius [decks::setting SIGNOFF_TEMP]
    set supply [decks::setting SIGNOFF_VDD]

    set blocks [file join $folder blocks]
    file mkdir $blocks
    set table [model::block_table [model_blocks::run $blocks]]
    set ip [model::current $table ip 0 $celsius $supply]
    set ir [model::current $table ir 0 $celsius $supply]

    # ARM and ZERO: the integrator's steps and the comparator's trip level,
    # and the capacitor that turns I_P into the slope of the same run
    set switching [switching::run $folder]
    set arguments [model::plusargs $table $celsius $supply 0]
    lappend arguments +capacitor=[expr {$ip / abs([dict get $switching slope_ip])}] \
        +cmp_offset=[dict get $switching threshold] +cmp_delay=0 \
        +reset_level=[dict get $switching reset_level] \
        +step_int_on=[dict get $switching step_int_on] \
        +step_ref_off=[dict get $switching step_ref_off] \
        +step_int_to_ref=[dict get $switching step_int_to_ref]
    foreach name {threshold step_int_on step_ref_off step_int_to_ref} {
        puts [format "switching_%s_mv = %.4f" $name [expr {1e3 * [dict get $switching $name]}]]
    }
    puts [format "switching_ratio = %.6f" [expr {-[dict get $switching slope_ip] / [dict get $switching slope_ir]}]]

    set image [model::compile $folder]
    set model_code [model::code $image $arguments 0]
    set model_ratio [expr {$ip / $ir}]

    set transistors [transistor_pass $folder]
    set code [dict get $transistors code]
    set ratio [dict get $transistors current_ratio]

    puts "transistor_code = $code"
    puts [format "transistor_fractional_code = %.4f" [dict get $transistors fractional_code]]
    puts "model_code = $model_code"
    puts [format "model_ratio = %.6f" $model_ratio]
    puts [format "transistor_ratio = %.6f" $ratio]
    puts [format "ratio_difference_pct = %.4f" [expr {100.0 * ($model_ratio / $ratio - 1.0)}]]
    puts "code_difference_lsb = [expr {$model_code - $code}]"
}

if {[catch {agreement::main} message]} {
    puts stderr "agreement bench: $message"
    exit 1
}
