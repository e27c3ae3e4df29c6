# Fixed curvature correction: VG0 and c of scripts/temperature.tcl from one model run's quiet codes
#
# tclsh scripts/curvature.tcl MODEL_CSV [--write]
#
# Trimmed at 27 C, every quiet code at a known temperature T gives one equation
#
#   x ln8 (kT/q) = VG0 (1 - T/T0) + VBE0 T/T0 - c (kT/q) ln(T/T0)
#
# linear in VG0 and c. We solve them in the least-squares sense, each divided
# by the reading's slope in V/K so that every temperature weighs alike. With
# --write the two values replace those in scripts/temperature.tcl.

source [file join [file dirname [file normalize [info script]]] temperature.tcl]

namespace eval curvature {}

proc curvature::read_codes {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "condition,supply_v,droops,temp_c,code,reading_c,temp_error_c"} {
        error "$path is no model bench table"
    }
    set codes {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 7} {
            error "$path: line '$line' does not parse"
        }
        lassign $fields condition supply droops celsius code
        if {$condition eq "quiet"} {
            lappend codes [list $celsius $code]
        }
    }
    if {[llength $codes] < 3} {
        error "$path has fewer than three quiet codes"
    }
    return $codes
}

proc curvature::fit {codes {cycles 4096} {trim_celsius 27}} {
    set k $temperature::boltzmann_over_q
    set ln8 [expr {log($temperature::area_ratio)}]
    set trim_code {}
    foreach pair $codes {
        if {[lindex $pair 0] == $trim_celsius} {
            set trim_code [lindex $pair 1]
        }
    }
    if {$trim_code eq ""} {
        error "no quiet code at the trim temperature $trim_celsius C"
    }
    set trim [temperature::trim $trim_code $cycles $trim_celsius]
    set t0 [dict get $trim t0]
    set vbe0 [dict get $trim vbe0]

    # rows a*VG0 + b*c = y, weighted by 1/(dV/dT) of the reading at 2 mV/K
    # plus the PTAT term, which is nearly the same at every temperature
    lassign {0.0 0.0 0.0 0.0 0.0} saa sab sbb say sby
    foreach pair $codes {
        lassign $pair celsius code
        set t [expr {$celsius + $temperature::kelvin}]
        if {abs($t - $t0) < 1e-6} continue
        set x [temperature::vbe_ratio [temperature::ratio $code $cycles]]
        set weight [expr {1.0 / (2e-3 + $x * $ln8 * $k)}]
        set a [expr {$weight * (1.0 - $t / $t0)}]
        set b [expr {-$weight * $k * $t * log($t / $t0)}]
        set y [expr {$weight * ($x * $ln8 * $k * $t - $vbe0 * $t / $t0)}]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set say [expr {$say + $a * $y}]
        set sby [expr {$sby + $b * $y}]
    }
    set determinant [expr {$saa * $sbb - $sab * $sab}]
    if {abs($determinant) < 1e-30} {
        error "the codes do not fix VG0 and c"
    }
    set vg0 [expr {($say * $sbb - $sby * $sab) / $determinant}]
    set curvature [expr {($saa * $sby - $sab * $say) / $determinant}]
    return [list $vg0 $curvature]
}

proc curvature::write {vg0 curvature} {
    set path [file join [file dirname [file normalize [info script]]] temperature.tcl]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count 0
    incr count [regsub -line {^(\s+variable vg0 ).*$} $text "\\1[format %.5f $vg0]" text]
    incr count [regsub -line {^(\s+variable curvature ).*$} $text "\\1[format %.4f $curvature]" text]
    incr count [regsub -line {^(\s+# fixed curvature correction).*$} $text \
        "\\1, written by scripts/curvature.tcl from the model bench's quiet codes at the typical corner" text]
    if {$count != 3} {
        error "$path does not hold the lines that this script writes"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc curvature::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2 \
        || ([llength $arguments] == 2 && [lindex $arguments 1] ne "--write")} {
        error "usage: curvature.tcl MODEL_CSV ?--write?"
    }
    set path [lindex $arguments 0]
    lassign [fit [read_codes $path]] vg0 curvature
    puts [format "vg0 = %.5f" $vg0]
    puts [format "curvature = %.4f" $curvature]
    if {[lindex $arguments 1] eq "--write"} {
        write $vg0 $curvature
    }
}

if {[catch {curvature::main $argv} message]} {
    puts stderr "curvature.tcl: $message"
    exit 1
}
