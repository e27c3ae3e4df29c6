# Switching bench: the integrator's voltage steps at each switch event and the comparator's trip level

source [file join [file dirname [file normalize [info script]]] dualslope.tcl]
source [file join [file dirname [file normalize [info script]]] decks.tcl]

namespace eval switching {
    # edges of benches/switching.sp: ARM, ZERO, INTEGRATE, DEINTEGRATE, ROTATE, INTEGRATE, end
    variable edges {27.2e-6 28.8e-6 31.8e-6 34.8e-6 37.8e-6 41.0e-6 44.0e-6}
    # fit windows start this long after an edge, or after the comparator trips,
    # and end this long before the next edge
    variable after_edge 0.3e-6
    variable before_edge 0.05e-6
}

proc switching::write_deck {folder} {
    decks::write switching [file join $folder switching.sp] \
        "Gimslope switching bench at [decks::setting SIGNOFF_CORNER], [decks::setting SIGNOFF_TEMP] C" 1
}

# Line through vcap in a window, as {slope offset}
proc switching::line {table from to} {
    return [dualslope::line_fit [dualslope::column $table time] \
        [dualslope::column $table vcap] $from $to]
}

proc switching::at {line time} {
    lassign $line slope offset
    return [expr {$slope * $time + $offset}]
}

# Figures from the run's waveform
proc switching::figures {table} {
    variable edges
    variable after_edge
    variable before_edge
    lassign $edges arm zero integrate deintegrate rotate integrate_again end

    set times [dualslope::column $table time]
    set high [lindex [lsort -real [dualslope::column $table cmp_v]] end]
    set trips {}
    foreach time [dualslope::edges $times [dualslope::column $table cmp_v] [expr {0.5 * $high}] rise] {
        if {$time > $zero && $time < $integrate} {
            lappend trips $time
        }
    }
    if {[llength $trips] != 1} {
        error "the comparator trips [llength $trips] times in ZERO, not once"
    }
    set trip [lindex $trips 0]
    if {$trip - $zero < 2 * $after_edge || $integrate - $trip < 2 * $after_edge} {
        error "the comparator trips too close to the edges of ZERO to fit its lines"
    }

    set arm_line [line $table [expr {$arm + $after_edge}] [expr {$zero - $before_edge}]]
    set zero_line [line $table [expr {$zero + $after_edge}] [expr {$trip - $before_edge}]]
    set tripped_line [line $table [expr {$trip + $after_edge}] [expr {$integrate - $before_edge}]]
    set integrate_line [line $table [expr {$integrate + $after_edge}] [expr {$deintegrate - $before_edge}]]
    set deintegrate_line [line $table [expr {$deintegrate + $after_edge}] [expr {$rotate - $before_edge}]]
    set rotate_line [line $table [expr {$rotate + $after_edge}] [expr {$integrate_again - $before_edge}]]
    set again_line [line $table [expr {$integrate_again + $after_edge}] [expr {$end - $before_edge}]]

    # each step at the middle of its 1 ns control edge
    set step_int_on [expr {[at $again_line $integrate_again] - [at $rotate_line $integrate_again]}]
    set step_ref_off [expr {[at $rotate_line $rotate] - [at $deintegrate_line $rotate]}]
    set step_int_to_ref [expr {[at $deintegrate_line $deintegrate] - [at $integrate_line $deintegrate]}]
    set step_arm_to_zero [expr {[at $zero_line $zero] - [at $arm_line $zero]}]
    set step_zero_to_int [expr {[at $integrate_line $integrate] - [at $tripped_line $integrate]}]

    return [dict create \
        threshold [at $zero_line $trip] \
        reset_level [expr {[at $arm_line $arm] - $step_int_on}] \
        step_int_on $step_int_on \
        step_ref_off $step_ref_off \
        step_int_to_ref $step_int_to_ref \
        step_arm_to_zero $step_arm_to_zero \
        step_zero_to_int $step_zero_to_int \
        slope_ip [lindex $integrate_line 0] \
        slope_ir [lindex $deintegrate_line 0]]
}

proc switching::run {folder} {
    write_deck $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b switching.sp > switching.log 2>@1}]
    cd $here
    set channel [open [file join $folder switching.log] r]
    set text [read $channel]
    close $channel
    if {$status || ![regexp -line {^switching run finished} $text]} {
        error "the switching run did not finish, see [file join $folder switching.log]"
    }
    return [figures [dualslope::read_table [file join $folder switching.dat]]]
}
