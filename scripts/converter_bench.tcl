# Convert bench: one whole-converter ngspice run from benches/convert.sp, then its figures

source [file join [file dirname [file normalize [info script]]] decks.tcl]

namespace eval converter {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # A run that ngspice stops with "timestep too small" is run once more at
    # this tighter tolerance, and the bench prints a "stalled:" line. At
    # reltol 1e-4 no run of the nine points stalled (design notes), so this is
    # a fallback.
    variable retry_reltol 5e-5
}

# The run deck (decks::write) with the kit's buffers. ngspice lowercases
# d_cosim's image path, so the folder holds a copy of the image under the
# lowercased name.
proc converter::write_deck {bench folder reltol} {
    variable root

    set channel [open [file join $root benches sequencer.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp {sim_args=\["\$ROOT/([^"]+)"\]} $text -> image]} {
        error "benches/sequencer.spice names no image under \$ROOT"
    }
    set copy [file join $folder {$root} [string tolower $image]]
    file mkdir [file dirname $copy]
    file copy -force [file join $root $image] $copy

    set extra {}
    if {$reltol ne ""} {
        set extra [list "* second run after a solver stall" ".options reltol=$reltol"]
    }
    decks::write $bench [file join $folder run.sp] \
        "Gimslope $bench bench at [decks::setting SIGNOFF_CORNER], [decks::setting SIGNOFF_TEMP] C" 1 $extra
}

# One ngspice run in the folder. Returns the time of a solver stall, "error"
# for a run that the sequencer's error stopped, or "" for a run that reached
# its end.
proc converter::run {folder} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1}]
    cd $here
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^converter raised error} $text]} {
        return error
    }
    if {[regexp {Timestep too small; time = ([-+0-9.eE]+)} $text -> time]} {
        return $time
    }
    if {$status || ![regexp -line {^converter run finished} $text]} {
        error "ngspice did not finish, see [file join $folder run.log]"
    }
    return ""
}

proc converter::main {arguments} {
    variable root
    variable retry_reltol
    if {[llength $arguments] != 0} {
        error "usage: converter_bench.tcl"
    }
    set bench convert
    set folder [decks::setting SIGNOFF_DIR]

    write_deck $bench $folder ""
    set stall [run $folder]
    # A phase that reached its limit before the first code leaves no pass to
    # read, and the count of errors is the one figure of the run.
    if {$stall eq "error"} {
        puts "error rose before the first code, see [file join $folder run.log]"
        puts "sequencer_errors = 1"
        return
    }
    if {$stall ne ""} {
        file rename -force [file join $folder run.log] [file join $folder run.stalled.log]
        puts "stalled: the run stopped with timestep too small at $stall s;\
            second run at reltol $retry_reltol"
        write_deck $bench $folder $retry_reltol
        set stall [run $folder]
        if {$stall ne ""} {
            error "the second run stalled too, at $stall s"
        }
    }
    # the figures that the post script printed stand even where it then fails
    set failed [catch {exec tclsh [file join $root scripts ${bench}_post.tcl] $folder} output]
    puts $output
    if {$failed} {
        error "the figures are incomplete"
    }
}

# the agreement bench sources this file for its deck and run procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {converter::main $argv} message]} {
        puts stderr "$argv bench: $message"
        exit 1
    }
}
