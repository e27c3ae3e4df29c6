# core_bjt layout: run by make layout as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core_bjt.tcl
# and writes build/layout/core_bjt.gds. All figures are in um on the 5 nm grid.

set out build/layout

# kit npn13G2 read as is, because Magic's own npn generator draws what the DRC deck refuses
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load core_bjt -silent
snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a square cut at (x, y) with the metal below and above it drawn by the caller
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- floorplan
# npn13G2 pitch: the 6.7 x 7.11 um cell plus the 0.31 um pSD space between rings
set unit_dx 7.1
set unit_dy 7.6
# every M3 port track runs from the bottom edge to just above the top row, so each unit's
# collector and emitter wire has the same length wherever the unit sits
set track_bottom -6.5
set track_top 17.0
set track_w 0.3
# track offsets from the unit centre, one per row: emitters over the unit's emitter plate,
# collectors to its right
set emitter_track {-0.6 0.0 0.6}
set collector_track {1.5 2.1 2.7}

# rppd unit: 0.8 um by 83.7 um, 2 um pitch, head contacts at +-42.13 um from its centre
set res_x0 -3.0
set res_pitch 2.0
set res_yc 64.0
set head 42.13

# substrate ring (centre lines of its 0.5 um strips)
set ring_left -5.2
set ring_right 52.4
set ring_bottom -5.0
set ring_top 107.3

# base buses run 3.55 um under each row, where the rows' rings leave a gap
set bus_offset -3.55
# base line on M2 from the array's spine to the base port's track
set base_line_y -4.3
# the resistor string sits above the array; base and e_q2 come down from its bottom heads
# in the channel between the top row and the string
set base_jog_y 19.3
set eq2_jog_y 20.3

# ---------------------------------------------------------------- npn array
# The 3 x 3 array of the schematic, top row first:
#   q0 q5 q6
#   q7 q4 q1
#   q2 q3 q8
set placement {{2 0 0} {1 2 1} {0 0 2} {0 1 3} {1 1 4} {2 1 5} {2 2 6} {1 0 7} {0 2 8}}

proc place_npn {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell npn13G2 child 0 0
    identify $name
}

# collector: widen the top M1 strip to the right, then M1-M2-M3 at the collector track
proc collector_tap {x y track} {
    rect m1 [expr {$x + 0.8}] [expr {$y + 0.98}] [expr {$x + $track + 0.15}] [expr {$y + 1.28}]
    cut via1 [expr {$x + $track}] [expr {$y + 1.13}]
    rect m2 [expr {$x + $track - 0.15}] [expr {$y + 0.98}] [expr {$x + $track + 0.15}] [expr {$y + 1.78}]
    cut via2 [expr {$x + $track}] [expr {$y + 1.58}]
}

# emitter: M2 plate of the cell straight up to its M3 track
proc emitter_tap {x y track} {
    cut via2 [expr {$x + $track}] $y
}

proc track {x y1 y2} {
    global track_w
    rect m3 [expr {$x - $track_w / 2}] $y1 [expr {$x + $track_w / 2}] $y2
}

foreach unit $placement {
    lassign $unit row column index
    set x [expr {$column * $unit_dx}]
    set y [expr {$row * $unit_dy}]
    place_npn xq$index $x $y

    set xc [expr {$x + [lindex $collector_track $row]}]
    set xe [expr {$x + [lindex $emitter_track $row]}]
    collector_tap $x $y [lindex $collector_track $row]
    emitter_tap $x $y [lindex $emitter_track $row]
    track $xc $track_bottom $track_top
    track $xe $track_bottom $track_top
    pin c$index m3 [expr {$xc - 0.15}] $track_bottom [expr {$xc + 0.15}] [expr {$track_bottom + 0.3}]
    pin e$index m3 [expr {$xe - 0.15}] $track_bottom [expr {$xe + 0.15}] [expr {$track_bottom + 0.3}]

    # base: M1 from the bottom strip down to the row's bus
    rect m1 [expr {$x - 0.3}] [expr {$y + $bus_offset - 0.15}] [expr {$x + 0.3}] [expr {$y - 1.2}]
}

# base buses and the spine that joins them, left of the array
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$row * $unit_dy + $bus_offset}]
    rect m1 -4.1 [expr {$y - 0.15}] [expr {2 * $unit_dx + 0.3}] [expr {$y + 0.15}]
}
rect m1 -4.1 [expr {$base_line_y - 0.15}] -3.7 [expr {$base_jog_y + 0.15}]
cut via1 -3.9 $base_line_y

# ---------------------------------------------------------------- base-current replica
# right of the bottom row, outside the array
set xr [expr {3 * $unit_dx}]
place_npn xqrep $xr 0
collector_tap $xr 0 1.5
track [expr {$xr + 1.5}] $track_bottom 2.0
pin c_rep m3 [expr {$xr + 1.35}] $track_bottom [expr {$xr + 1.65}] [expr {$track_bottom + 0.3}]
# base: M1 down from the bottom strip inside the ring, then to an M3 track
rect m1 [expr {$xr - 0.75}] -2.2 [expr {$xr - 0.45}] -1.2
cut via1 [expr {$xr - 0.6}] -2.05
rect m2 [expr {$xr - 0.75}] -2.6 [expr {$xr - 0.45}] -1.9
cut via2 [expr {$xr - 0.6}] -2.45
track [expr {$xr - 0.6}] $track_bottom -2.3
pin b_rep m3 [expr {$xr - 0.75}] $track_bottom [expr {$xr - 0.45}] [expr {$track_bottom + 0.3}]
# emitter to the substrate ring: M3 down, then M2 and M1 beside it
cut via2 $xr 0
track $xr [expr {$ring_bottom - 0.15}] 0.2
cut via2 $xr $ring_bottom
rect m2 [expr {$xr - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$xr + 0.6}] [expr {$ring_bottom + 0.15}]
cut via1 [expr {$xr + 0.45}] $ring_bottom

# ---------------------------------------------------------------- resistor string
# 28 positions: a dummy at each end, 26 units between. R1 takes units 8 and 17, which share
# the string's centre; R2 takes the other 24 in order.
set r1_units {8 17}
set r2_units {}
for {set unit 0} {$unit < 26} {incr unit} {
    if {$unit ni $r1_units} { lappend r2_units $unit }
}

proc res_x {position} {
    global res_x0 res_pitch
    return [expr {$res_x0 + $position * $res_pitch}]
}
# unit n (0 to 25) sits at position n + 1
proc unit_x {unit} { return [res_x [expr {$unit + 1}]] }
proc head_y {end} {
    global res_yc head
    if {$end eq "top"} { return [expr {$res_yc + $head}] }
    return [expr {$res_yc - $head}]
}

# one rppd cell, placed 28 times; no guard ring of its own, no M2 on its heads, bar 0 for CntB.h1.
# A cell lands with its lower-left poly corner on the box; its origin is the body's centre.
proc res_corner {position} {
    global res_yc
    set x [um [expr {[res_x $position] - 0.4}]]
    set y [um [expr {$res_yc - 42.28}]]
    box values $x $y $x $y
}
res_corner 0
magic::gencell sg13g2::rppd xres0 w 0.8 l 83.7 guard 0 bar 0 vias 0
select cell xres0
set res_cell [lindex [what -list] 2 0 1]
select clear
for {set position 1} {$position < 28} {incr position} {
    res_corner $position
    getcell $res_cell
    identify xres$position
}

# M1 link between neighbouring heads
proc link_m1 {unit_a unit_b end net} {
    set y [head_y $end]
    rect m1 [expr {[unit_x $unit_a] - 0.38}] [expr {$y - 0.145}] [expr {[unit_x $unit_b] + 0.38}] [expr {$y + 0.145}]
    label $net c m1
}
# M2 link over the heads between, with a via on each end's head
proc link_m2 {unit_a unit_b end net} {
    set y [head_y $end]
    set xa [unit_x $unit_a]
    set xb [unit_x $unit_b]
    foreach x [list $xa $xb] {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        cut via1 $x $y
    }
    rect m2 [expr {$xa - 0.15}] [expr {$y - 0.195}] [expr {$xb + 0.15}] [expr {$y + 0.195}]
    label $net c m2
}

# R2 in series, linked at the top after even steps and at the bottom after odd ones;
# a link that passes over an R1 unit goes on M2. Links carry the schematic's net names,
# so that the extracted netlist can be probed as the schematic is.
for {set step 0} {$step < 23} {incr step} {
    set unit_a [lindex $r2_units $step]
    set unit_b [lindex $r2_units [expr {$step + 1}]]
    set end [expr {$step % 2 == 0 ? "top" : "bottom"}]
    if {$unit_b - $unit_a == 1} {
        link_m1 $unit_a $unit_b $end r2m$step
    } else {
        link_m2 $unit_a $unit_b $end r2m$step
    }
}
# R1: both units joined at the top (r1m), over the R2 heads between
link_m2 [lindex $r1_units 0] [lindex $r1_units 1] top r1m

# M1 from a bottom head down to a given level
proc drop {unit y} {
    set x [unit_x $unit]
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {[head_y bottom] + 0.1}]
}

# base: first R2 unit's free end down to a jog over the top row, which meets the spine;
# the spine's foot takes the base line on M2 to the base port's track
set base_unit [lindex $r2_units 0]
set xb [unit_x $base_unit]
drop $base_unit [expr {$base_jog_y - 0.15}]
rect m1 -4.1 [expr {$base_jog_y - 0.15}] [expr {$xb + 0.15}] [expr {$base_jog_y + 0.15}]
set base_track 19.0
rect m2 -4.05 [expr {$base_line_y - 0.15}] [expr {$base_track + 0.15}] [expr {$base_line_y + 0.15}]
cut via2 $base_track $base_line_y
track $base_track $track_bottom [expr {$base_line_y + 0.15}]
pin base m3 [expr {$base_track - 0.15}] $track_bottom [expr {$base_track + 0.15}] [expr {$track_bottom + 0.3}]

# e_q2: first R1 unit's free end, under the R2 link that passes over it, on M2 over the top
# row to a track right of the replica, which clears the array's own tracks
set eq2_unit [lindex $r1_units 0]
set xq [unit_x $eq2_unit]
set eq2_track 25.6
drop $eq2_unit [expr {$eq2_jog_y - 0.2}]
cut via1 $xq $eq2_jog_y
rect m2 [expr {$xq - 0.15}] [expr {$eq2_jog_y - 0.15}] [expr {$eq2_track + 0.15}] [expr {$eq2_jog_y + 0.15}]
cut via2 $eq2_track $eq2_jog_y
track $eq2_track $track_bottom [expr {$eq2_jog_y + 0.15}]
pin e_q2 m3 [expr {$eq2_track - 0.15}] $track_bottom [expr {$eq2_track + 0.15}] [expr {$track_bottom + 0.3}]

# ends at vss: R1's second unit and R2's last unit down to the bottom of the ring, which they
# reach right of the array; both heads of each dummy sideways to the ring
set ring_in_bottom [expr {$ring_bottom + 0.2}]
drop [lindex $r1_units 1] $ring_in_bottom
drop [lindex $r2_units end] $ring_in_bottom
foreach position {0 27} side [list [expr {$ring_left + 0.2}] [expr {$ring_right - 0.2}]] {
    set x [res_x $position]
    foreach end {bottom top} {
        set y [head_y $end]
        rect m1 [expr {min($x, $side)}] [expr {$y - 0.145}] [expr {max($x, $side)}] [expr {$y + 0.145}]
    }
}

# ---------------------------------------------------------------- substrate ring
# p+ tap with a row of contacts, the M1 on it is vss
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
proc ring_contacts {x1 y1 x2 y2} {
    rect psc $x1 $y1 $x2 $y2
}
set half 0.25
ring_side [expr {$ring_left - $half}] [expr {$ring_bottom - $half}] [expr {$ring_right + $half}] [expr {$ring_bottom + $half}]
ring_side [expr {$ring_left - $half}] [expr {$ring_top - $half}] [expr {$ring_right + $half}] [expr {$ring_top + $half}]
ring_side [expr {$ring_left - $half}] [expr {$ring_bottom - $half}] [expr {$ring_left + $half}] [expr {$ring_top + $half}]
ring_side [expr {$ring_right - $half}] [expr {$ring_bottom - $half}] [expr {$ring_right + $half}] [expr {$ring_top + $half}]
set cut_half 0.08
ring_contacts $ring_left [expr {$ring_bottom - $cut_half}] $ring_right [expr {$ring_bottom + $cut_half}]
ring_contacts $ring_left [expr {$ring_top - $cut_half}] $ring_right [expr {$ring_top + $cut_half}]
ring_contacts [expr {$ring_left - $cut_half}] [expr {$ring_bottom + 0.3}] [expr {$ring_left + $cut_half}] [expr {$ring_top - 0.3}]
ring_contacts [expr {$ring_right - $cut_half}] [expr {$ring_bottom + 0.3}] [expr {$ring_right + $cut_half}] [expr {$ring_top - 0.3}]
pin vss m1 [expr {$ring_left - $half}] [expr {$ring_bottom - $half}] [expr {$ring_left + 2.0}] [expr {$ring_bottom + $half}]

# ---------------------------------------------------------------- write
select top cell
file mkdir $out
gds write $out/core_bjt.gds
quit -noprompt
