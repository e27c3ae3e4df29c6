# Block runs for the model: benches/model_blocks.sp in one ngspice run, and its data lines

source [file join [file dirname [file normalize [info script]]] decks.tcl]

namespace eval model_blocks {
    variable temperatures {-40 -25 -10 5 20 27 35 50 65 80 95 110 125}
    # every temperature at the nominal supply, and the supply ends at this one
    variable nominal_supply 3.3
    variable supplies {3.0 3.3 3.6}
    variable supply_celsius 27
}

proc model_blocks::write_deck {folder} {
    decks::write model_blocks [file join $folder blocks.sp] \
        "Gimslope model block runs at [decks::setting SIGNOFF_CORNER]"
}

proc model_blocks::number {text line} {
    if {![string is double -strict $text]} {
        error "block line '$line' holds '$text', which is no number"
    }
    return $text
}

# The data lines of a run's log, as a dict. Every current of the table must
# be there (each unit at every temperature at 3.3 V, and at 3.0 and 3.6 V at
# 27 C), and the log must end its data with "block done".
proc model_blocks::parse {text} {
    variable temperatures
    variable supplies
    variable nominal_supply
    variable supply_celsius
    set data [dict create]
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "block *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 1] {
            current {
                if {[llength $fields] != 7} {
                    error "block line '$line' does not parse"
                }
                lassign $fields - - quantity unit celsius supply amps
                if {$quantity ni {ip ir} || ![string is integer -strict $unit] || $unit < 0 || $unit > 8} {
                    error "block line '$line' names no current of the table"
                }
                set key [list current $quantity $unit [format %g [number $celsius $line]] \
                    [format %g [number $supply $line]]]
                dict set data $key [number $amps $line]
            }
            droop {
                if {[llength $fields] != 6 || [lindex $fields 2] ni {ip ir}} {
                    error "block line '$line' does not parse"
                }
                lassign $fields - - quantity celsius quiet drooped
                dict set data [list droop $quantity [format %g [number $celsius $line]]] \
                    [list [number $quiet $line] [number $drooped $line]]
            }
            rotate {
                if {[llength $fields] != 4} {
                    error "block line '$line' does not parse"
                }
                lassign $fields - - celsius value
                dict set data [list rotate [format %g [number $celsius $line]]] [number $value $line]
            }
            done {
                set done 1
            }
            default {
                error "block line '$line' does not parse"
            }
        }
    }
    if {!$done} {
        error "the block run did not reach 'block done'"
    }
    foreach quantity {ip ir} {
        for {set unit 0} {$unit < 9} {incr unit} {
            set points {}
            foreach celsius $temperatures {
                lappend points [list $celsius $nominal_supply]
            }
            foreach supply $supplies {
                lappend points [list $supply_celsius $supply]
            }
            foreach point $points {
                lassign $point celsius supply
                set key [list current $quantity $unit [format %g $celsius] [format %g $supply]]
                if {![dict exists $data $key]} {
                    error "the block run gave no $key"
                }
                # a core that did not start leaves currents of nanoamperes
                if {[dict get $data $key] < 0.2e-6} {
                    error "the block run gave $key as [dict get $data $key], so the core did not run"
                }
            }
        }
    }
    return $data
}

# Newton iterations, summed over every rusage print of the log
proc model_blocks::iterations {text} {
    set total 0
    foreach {- value} [regexp -all -inline -line {^Total iterations = (\d+)} $text] {
        incr total $value
    }
    return $total
}

proc model_blocks::run {folder} {
    write_deck $folder
    set here [pwd]
    cd $folder
    # ngspice's notes go to stderr and can land inside a data line, so they
    # go to a file of their own
    set status [catch {exec ngspice -b blocks.sp > blocks.log 2> blocks.err}]
    cd $here
    set channel [open [file join $folder blocks.log] r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice stopped in the block runs, see [file join $folder blocks.log] and blocks.err"
    }
    set data [parse $text]
    puts "blocks_iterations = [iterations $text]"
    return $data
}
