# Figures of the supply bench: code shifts under supply spikes and between
# 3.0 V and 3.6 V, each as a count and as a fractional code

source [file join [file dirname [info script]] dualslope.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[llength $argv] > 0} {
    set folder [lindex $argv 0]
}

proc run_figures {folder name} {
    set table [dualslope::read_table [file join $folder supply_$name.dat]]
    return [dualslope::pass_figures [dualslope::read_pass $table]]
}

foreach name {quiet spiked low high} {
    set figures($name) [run_figures $folder $name]
    puts "code_$name = [dict get $figures($name) code]"
    puts [format "fractional_code_%s = %.4f" $name [dict get $figures($name) fractional_code]]
}

proc shift {figures later earlier key} {
    upvar $figures run
    return [expr {[dict get $run($later) $key] - [dict get $run($earlier) $key]}]
}

puts [format "spike_shift_lsb = %d" [shift figures spiked quiet code]]
puts [format "spike_shift_fractional_lsb = %.4f" [shift figures spiked quiet fractional_code]]
puts [format "supply_shift_lsb = %d" [shift figures high low code]]
puts [format "supply_shift_fractional_lsb = %.4f" [shift figures high low fractional_code]]
