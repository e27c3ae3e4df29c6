# Gimslope code to temperature, with the one-point trim and the fixed curvature correction
#
# The code counts mu = I_P/I_R in units of 1/cycles. With I_P = dVBE/R1 and
# I_R = VBE/R2 + k_R dVBE/R1, the ratio VBE/dVBE is R2/R1 (1/mu - k_R).
# dVBE is (kT/q) ln 8 and VBE follows
#
#   VBE(T) = VG0 - (VG0 - VBE0) T/T0 - c (kT/q) ln(T/T0)
#
# The trim reads VBE0 at the trim temperature T0 from the die's own code, so
# it removes the spread of VBE. VG0 and c are the same for every die.

namespace eval temperature {
    # design ratios: R2 is 24 rppd units and R1 two, I_R's PTAT part is three
    # of I_P's five mirror units
    variable r2_over_r1 12.0
    variable k_r 0.6
    variable area_ratio 8.0

    # fixed curvature correction, written by scripts/curvature.tcl from the model bench's quiet codes at the typical corner
    variable vg0 1.02493
    variable curvature 1.7417

    variable boltzmann_over_q 8.617333262e-5
    variable kelvin 273.15
}

proc temperature::thermal_voltage {kelvin} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * $kelvin}]
}

# mu from a code, refusing what no conversion can give
proc temperature::ratio {code cycles} {
    if {![string is integer -strict $cycles] || $cycles <= 0} {
        error "cycles '$cycles' is not a positive whole number"
    }
    if {![string is double -strict $code]} {
        error "code '$code' is not a number"
    }
    set mu [expr {double($code) / $cycles}]
    if {$mu <= 0.0 || $mu >= 2.0} {
        error "code $code is outside the range of $cycles-cycle codes"
    }
    return $mu
}

# VBE/dVBE from mu
proc temperature::vbe_ratio {mu} {
    variable r2_over_r1
    variable k_r
    set ratio [expr {$r2_over_r1 * (1.0 / $mu - $k_r)}]
    if {$ratio <= 0.0} {
        error "mu $mu gives no positive VBE"
    }
    return $ratio
}

# One-point trim: the die's VBE at the trim temperature, from its code there
proc temperature::trim {code cycles {celsius 27.0}} {
    variable area_ratio
    variable kelvin
    if {![string is double -strict $celsius]} {
        error "trim temperature '$celsius' is not a number"
    }
    set t0 [expr {$celsius + $kelvin}]
    set ratio [vbe_ratio [ratio $code $cycles]]
    set vbe0 [expr {$ratio * log($area_ratio) * [thermal_voltage $t0]}]
    return [dict create t0 $t0 vbe0 $vbe0 cycles $cycles]
}

# Temperature in C of a code, for a trimmed die. The equation is solved for T
# by fixed-point steps on T = VG0 / (x ln8 k/q + (VG0 - VBE0)/T0 + c k/q ln(T/T0)).
proc temperature::celsius {code trim} {
    variable area_ratio
    variable vg0
    variable curvature
    variable boltzmann_over_q
    variable kelvin
    foreach key {t0 vbe0 cycles} {
        if {![dict exists $trim $key]} {
            error "the trim has no $key"
        }
    }
    dict with trim {}
    set ratio [vbe_ratio [ratio $code $cycles]]
    set slope [expr {($vg0 - $vbe0) / $t0}]
    set t $t0
    for {set step 0} {$step < 100} {incr step} {
        set denominator [expr {$boltzmann_over_q * ($ratio * log($area_ratio) \
            + $curvature * log($t / $t0)) + $slope}]
        if {$denominator <= 0.0} {
            error "code $code has no temperature"
        }
        set next [expr {$vg0 / $denominator}]
        if {abs($next - $t) < 1e-9} {
            return [expr {$next - $kelvin}]
        }
        set t $next
    }
    error "no temperature for code $code after 100 steps"
}

# tclsh scripts/temperature.tcl ?-cycles N? ?-at C? TRIM_CODE CODE ...
proc temperature::main {arguments} {
    set cycles 4096
    set at 27.0
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -cycles { set cycles $value }
            -at { set at $value }
            default { error "unknown option $option" }
        }
    }
    if {[llength $arguments] < 2} {
        error "usage: temperature.tcl ?-cycles N? ?-at C? TRIM_CODE CODE ..."
    }
    set trim [trim [lindex $arguments 0] $cycles $at]
    foreach code [lrange $arguments 1 end] {
        puts [format "%s %.3f" $code [celsius $code $trim]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {temperature::main $argv} message]} {
        puts stderr "temperature.tcl: $message"
        exit 1
    }
}
