# Datasheet: doc/datasheet.rst and its plots from one signoff run of signoff/gimslope.toml
#
# tclsh scripts/datasheet.tcl SPEC_FOLDER RUN
#
# SPEC_FOLDER is the run's spec folder (build/signoff/gimslope/spec after
# make check), RUN the words that name that run in the datasheet. Every
# figure is read from the run's own files, and a missing one stops the script.

source [file join [file dirname [file normalize [info script]]] dualslope.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {typical slow fast}
}

proc datasheet::read_file {path} {
    return [dualslope::read_text $path "file"]
}

# Every "name = number" line that a run printed
proc datasheet::figures {path} {
    set figures [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc datasheet::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path prints no $name"
    }
    return [lindex [dict get $figures $name] 0]
}

# Model tables: run folder name -> rows of model.csv
proc datasheet::model_runs {spec} {
    set runs [dict create]
    foreach path [lsort [glob -nocomplain [file join $spec model * model.csv]]] {
        set rows {}
        foreach line [lrange [split [string trim [read_file $path]] \n] 1 end] {
            lappend rows [split $line ,]
        }
        dict set runs [file tail [file dirname $path]] $rows
    }
    foreach corner $datasheet::corners {
        if {![dict exists $runs $corner]} {
            error "no model run at the $corner corner in $spec"
        }
    }
    return $runs
}

proc datasheet::worst_error {rows {condition ""}} {
    set worst 0.0
    foreach row $rows {
        lassign $row name supply droops celsius code reading error_c
        if {$condition ne "" && $name ne $condition} continue
        if {abs($error_c) > abs($worst)} {
            set worst $error_c
        }
    }
    return $worst
}

proc datasheet::gnuplot {script} {
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $script
    close $channel
}

proc datasheet::write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Trimmed error against temperature: quiet at 3.3 V for each corner and
# each mismatch sample, and the worst of droops and supply ends at each corner
proc datasheet::plot_error {runs folder png} {
    set plots {}
    set index 0
    dict for {run rows} $runs {
        set data {}
        foreach row $rows {
            lassign $row name supply droops celsius code reading error_c
            if {$name eq "quiet"} {
                lappend data [list $celsius $error_c]
            }
        }
        set path [file join $folder error_$run.dat]
        write_data $path $data
        if {[string match *sample* $run]} {
            lappend plots "'$path' using 1:2 with lines lc rgb '#b0b0b0' notitle"
        } else {
            lappend plots "'$path' using 1:2 with linespoints lw 2 title '$run'"
        }
    }
    gnuplot "set terminal pngcairo size 720,420 font ',10' noenhanced
set output '$png'
set xlabel 'temperature (C)'
set ylabel 'trimmed error (C)'
set grid
set key top left
set xrange \[-40:125\]
set yrange \[-3.5:3.5\]
set arrow from -40,3 to 125,3 nohead dt 2 lc rgb 'red'
set arrow from -40,-3 to 125,-3 nohead dt 2 lc rgb 'red'
plot [join $plots ", \\\n    "]"
}

proc datasheet::plot_code {runs folder png} {
    set plots {}
    foreach corner $datasheet::corners {
        set data {}
        foreach row [dict get $runs $corner] {
            lassign $row name supply droops celsius code
            if {$name eq "quiet"} {
                lappend data [list $celsius $code]
            }
        }
        set path [file join $folder code_$corner.dat]
        write_data $path $data
        lappend plots "'$path' using 1:2 with linespoints lw 2 title '$corner'"
    }
    gnuplot "set terminal pngcairo size 720,420 font ',10' noenhanced
set output '$png'
set xlabel 'temperature (C)'
set ylabel '4096-cycle code'
set grid
set key top left
plot [join $plots ", \\\n    "]"
}

# Convert bench runs: corner_temp_T folder -> figures
proc datasheet::convert_runs {spec} {
    set runs [dict create]
    foreach corner $datasheet::corners {
        foreach celsius {-40 27 125} {
            set path [file join $spec convert ${corner}_temp_$celsius command.log]
            dict set runs $corner $celsius [figures $path]
        }
    }
    return $runs
}

proc datasheet::plot_shifts {runs folder png} {
    set data {}
    set index 0
    foreach corner $datasheet::corners {
        foreach celsius {-40 27 125} {
            set figures [dict get $runs $corner $celsius]
            set path "$corner, $celsius C"
            lappend data [list $index "\"$corner $celsius\"" \
                [figure $figures spike_shift_lsb $path] [figure $figures supply_shift_lsb $path]]
            incr index
        }
    }
    set path [file join $folder shifts.dat]
    write_data $path $data
    gnuplot "set terminal pngcairo size 720,420 font ',10' noenhanced
set output '$png'
set ylabel 'code shift, LSB of a 128-cycle code (limit 1 LSB)'
set grid y
set key top right
set style data histograms
set style fill solid 0.8
set xtics rotate by -30
plot '$path' using 3:xtic(2) title 'droops at every edge', '' using 4 title '3.6 V minus 3.0 V'"
}

# The converter's first pass from the agreement bench at typical
proc datasheet::plot_transient {spec folder png} {
    set table [dualslope::read_table [file join $spec agreement typical agreement.dat]]
    set times [dualslope::column $table time]
    set data {}
    foreach time $times vcap [dualslope::column $table vcap] \
        int_en [dualslope::column $table int_en] ref_en [dualslope::column $table ref_en] {
        if {$time < 25e-6} continue
        lappend data [list [expr {1e6 * $time}] $vcap $int_en $ref_en]
    }
    set path [file join $folder transient.dat]
    write_data $path $data
    gnuplot "set terminal pngcairo size 720,420 font ',10' noenhanced
set output '$png'
set xlabel 'time (us)'
set ylabel 'vcap (V)'
set y2label 'control (V)'
set ytics nomirror
set y2tics
set y2range \[-0.1:3.2\]
set grid
set key bottom right
plot '$path' using 1:2 with lines lw 2 title 'vcap', \\
    '' using 1:3 axes x1y2 with lines title 'int_en', \\
    '' using 1:(\$4 + 1.5) axes x1y2 with lines title 'ref_en (drawn 1.5 V up)'"
}

# signoff's table of rows, as reStructuredText
proc datasheet::row_table {spec} {
    set lines {}
    foreach line [split [read_file [file join $spec table.md]] \n] {
        if {![string match |* $line] || [string match {|---*} $line]} continue
        set cells {}
        foreach cell [lrange [split $line |] 1 end-1] {
            lappend cells [string trim $cell]
        }
        lappend lines $cells
    }
    if {[llength $lines] < 2} {
        error "[file join $spec table.md] holds no rows"
    }
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach cells $lines {
        set first 1
        foreach cell $cells {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

proc datasheet::main {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        error "usage: datasheet.tcl SPEC_FOLDER RUN"
    }
    lassign $arguments spec run
    set folder [file join $root build datasheet]
    file mkdir $folder
    set doc [file join $root doc]

    set models [model_runs $spec]
    set converts [convert_runs $spec]
    plot_error $models $folder [file join $doc datasheet_error.png]
    plot_code $models $folder [file join $doc datasheet_code.png]
    plot_shifts $converts $folder [file join $doc datasheet_shifts.png]
    plot_transient $spec $folder [file join $doc datasheet_transient.png]

    set error_lines {}
    foreach corner $datasheet::corners {
        set rows [dict get $models $corner]
        lappend error_lines [format "   * - %s\n     - %.2f\n     - %.2f\n     - %.2f\n     - %.2f" \
            $corner [worst_error $rows quiet] [worst_error $rows droops] \
            [worst_error $rows low] [worst_error $rows high]]
    }
    set samples 0
    set sample_worst 0.0
    dict for {name rows} $models {
        if {[string match *sample* $name]} {
            incr samples
            set worst [worst_error $rows]
            if {abs($worst) > abs($sample_worst)} {
                set sample_worst $worst
            }
        }
    }

    set shift_lines {}
    foreach corner $datasheet::corners {
        foreach celsius {-40 27 125} {
            set figures [dict get $converts $corner $celsius]
            set path "$corner, $celsius C"
            lappend shift_lines [format "   * - %s\n     - %d\n     - %s\n     - %.3f\n     - %.4f\n     - %.4f" \
                $corner $celsius [figure $figures code $path] [figure $figures code_error_lsb $path] \
                [figure $figures spike_shift_lsb $path] [figure $figures supply_shift_lsb $path]]
        }
    }

    set agreement_lines {}
    foreach corner $datasheet::corners {
        set path [file join $spec agreement $corner command.log]
        set figures [figures $path]
        lappend agreement_lines [format "   * - %s\n     - %s\n     - %s\n     - %s\n     - %s" \
            $corner [figure $figures transistor_code $path] [figure $figures model_code $path] \
            [figure $figures code_difference_lsb $path] [figure $figures ratio_difference_pct $path]]
    }

    set template [read_file [file join $root doc datasheet.rst.in]]
    set text [string map [list \
        @RUN@ $run \
        @ROWS@ [row_table $spec] \
        @ERRORS@ [join $error_lines \n] \
        @SAMPLES@ $samples \
        @SAMPLE_WORST@ [format %.2f $sample_worst] \
        @SHIFTS@ [join $shift_lines \n] \
        @AGREEMENT@ [join $agreement_lines \n]] $template]
    set channel [open [file join $doc datasheet.rst] w]
    puts -nonewline $channel $text
    close $channel
}

if {[catch {datasheet::main $argv} message]} {
    puts stderr "datasheet: $message"
    exit 1
}
