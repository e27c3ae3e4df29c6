# Figures of the convert bench, from the run's waveform file

source [file join [file dirname [info script]] dualslope.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[llength $argv] > 0} {
    set folder [lindex $argv 0]
}

set table [dualslope::read_table [file join $folder convert.dat]]
set pass [dualslope::read_pass $table]
dualslope::print_figures [dualslope::pass_figures $pass]
puts [format "analog_supply_ua = %.3f" [dualslope::pass_supply $table $pass]]
foreach {column figure} {r1 settle_r1_pct vcm settle_vcm_pct ibias settle_ibias_pct} {
    puts [format "%s = %.4f" $figure [dualslope::settle_error $table $column]]
}
