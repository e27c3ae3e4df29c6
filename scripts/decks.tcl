# Run decks of the command benches: signoff's settings, and a bench deck under signoff's header

namespace eval decks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc decks::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# Writes PATH: our own title, signoff's header, the kit's logic cells where
# the deck needs them (a command bench's netlist has none), signoff's
# netlist, then benches/BENCH.sp without its title line and any extra lines.
proc decks::write {bench path title {stdcells 0} {extra {}}} {
    variable root
    set channel [open [file join $root benches $bench.sp] r]
    set lines [split [read $channel] \n]
    close $channel

    set channel [open $path w]
    puts $channel $title
    puts $channel ".include [setting SIGNOFF_HEADER]"
    if {$stdcells} {
        puts $channel ".include [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell \
            spice sg13g2_stdcell.spice]"
    }
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel [join [lrange $lines 1 end] \n]
    foreach line $extra {
        puts $channel $line
    }
    close $channel
}
