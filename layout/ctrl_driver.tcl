# Control driver layout, drawn from the sizes in circuits/ctrl_driver.spice

source layout/cmos.tcl

set netlist circuits/ctrl_driver.spice
set top ctrl_driver
set out build/layout
file delete -force $out/cells/$top

set sizes [read_devices $netlist $top]
require_devices $netlist {XP0 XN0 XP1 XN1 XR1 XP2 XN2 XP3 XN3 XR3 XP4 XN4}

snap internal
load $top

set mos [dict create]
foreach name {XP0 XN0 XP1 XN1 XP2 XN2 XP3 XN3 XP4 XN4} {
    dict set mos $name [make_mos $name]
}

# resistors
# Segments of up to 22 um fold under the transistor rows.
set resistors [dict create]
foreach name {XR3 XR1} {
    dict set resistors $name [make_resistor $name 22.0]
}

# floorplan
# Each stage is a PMOS over an NMOS, with its gate spine on one side and its drain spine on the
# other. The two stages left of MODE are mirrored, so every output faces the stage it drives.
set stages {
    {XP2 XN2 1} {XP1 XN1 1} {XP0 XN0 0} {XP3 XN3 0} {XP4 XN4 0}
}
set spine_gap 60
set spine_width 60
set stage_gap 120
set row_gap 400
set rail_half 80
set well_margin 53

# NMOS bottom-aligned on the VSS rail, PMOS top-aligned under the VDD rail
set y_vss 0
set n_height 0
set p_height 0
foreach stage $stages {
    lassign $stage p n
    lassign [dict get $mos $n bbox] x1 y1 x2 y2
    set n_height [expr {max($n_height, $y2 - $y1)}]
    lassign [dict get $mos $p bbox] x1 y1 x2 y2
    set p_height [expr {max($p_height, $y2 - $y1)}]
}
set y_vdd [expr {$y_vss + $n_height + $row_gap + $p_height}]
set y_channel [expr {$y_vss + $n_height + $row_gap / 2}]

set x 400
set placed {}
foreach stage $stages {
    lassign $stage p n mirror
    lassign [dict get $mos $p bbox] px1 py1 px2 py2
    lassign [dict get $mos $n bbox] nx1 ny1 nx2 ny2
    set half [expr {max($px2, $nx2)}]
    set outer [expr {$half + $spine_gap + $spine_width}]
    set cx [expr {$x + $outer}]
    dict set mos $p [place [dict get $mos $p] $cx [expr {$y_vdd - $py2}]]
    dict set mos $n [place [dict get $mos $n] $cx [expr {$y_vss - $ny1}]]
    set left [expr {$cx - $half - $spine_gap - $spine_width / 2}]
    set right [expr {$cx + $half + $spine_gap + $spine_width / 2}]
    if {$mirror} {
        lappend placed [list $p $n $right $left]
    } else {
        lappend placed [list $p $n $left $right]
    }
    set x [expr {$cx + $outer + $stage_gap}]
}
set x_right $x

# stages
set tails [dict create]
set x_gates {}
set x_drains {}
foreach stage $placed {
    lassign $stage p n x_gate x_drain
    set pdev [dict get $mos $p]
    set ndev [dict get $mos $n]

    # gate spine
    set ys [lsort -integer [concat [gate_bars $pdev $x_gate] [gate_bars $ndev $x_gate]]]
    rect m1 [expr {$x_gate - $spine_width / 2}] [lindex $ys 0] [expr {$x_gate + $spine_width / 2}] [lindex $ys end]

    # PMOS sources up to VDD
    lassign [columns $pdev 1] sources drains
    foreach point $sources {
        lassign $point sx sy
        via1 $sx $sy
        rect m2 [expr {$sx - 26}] $sy [expr {$sx + 26}] $y_vdd
    }
    ring_ties $pdev $y_vdd
    set y_pdrain [bar $drains $x_drain]

    # NMOS sources down to VSS, or to a delay resistor
    lassign [columns $ndev -1] sources drains
    if {$n in {XN1 XN3}} {
        set y_source [bar $sources [lindex $sources 0 0]]
        dict set tails $n [list [lindex $sources 0 0] $y_source]
    } else {
        foreach point $sources {
            lassign $point sx sy
            via1 $sx $sy
            rect m2 [expr {$sx - 26}] $y_vss [expr {$sx + 26}] $sy
        }
    }
    ring_ties $ndev $y_vss
    set y_ndrain [bar $drains $x_drain]

    # drain spine
    rect m2 [expr {$x_drain - $spine_width / 2}] [expr {$y_ndrain - 36}] \
        [expr {$x_drain + $spine_width / 2}] [expr {$y_pdrain + 36}]
    lappend x_gates $x_gate
    lappend x_drains $x_drain
}

# rails
set x_left -100
rect m2 $x_left [expr {$y_vdd - $rail_half}] $x_right [expr {$y_vdd + $rail_half}]
rect m2 $x_left [expr {$y_vss - $rail_half}] $x_right [expr {$y_vss + $rail_half}]

# one n-well over the PMOS row
set well_bottom $y_vdd
foreach stage $stages {
    set device [dict get $mos [lindex $stage 0]]
    set well_bottom [expr {min($well_bottom, [dict get $device cy] + [lindex [dict get $device bbox] 1] - $well_margin)}]
}
set first [dict get $mos [lindex $stages 0 0]]
set last [dict get $mos [lindex $stages end 0]]
rect nwell [expr {[dict get $first cx] + [lindex [dict get $first bbox] 0] - $well_margin}] $well_bottom \
    [expr {[dict get $last cx] + [lindex [dict get $last bbox] 2] + $well_margin}] [expr {$y_vdd + $well_margin}]

# stage to stage across the channel, in the order of the stages above
proc jog {x_from x_to y} {
    rect m2 $x_from [expr {$y - 36}] $x_to [expr {$y + 36}]
    via1 $x_to $y
}
jog [lindex $x_drains 1] [lindex $x_gates 0] $y_channel
jog [lindex $x_drains 2] [lindex $x_gates 3] $y_channel
jog [lindex $x_drains 3] [lindex $x_gates 4] $y_channel
rect m1 [lindex $x_gates 1] [expr {$y_channel - 30}] [lindex $x_gates 2] [expr {$y_channel + 30}]

# resistor rows under the VSS rail, turned to lie along it
set row_pitch 400
set y_row [expr {$y_vss - $rail_half - 320}]
set x_ring 0
set rows [dict create]
foreach name {XR3 XR1} {
    set r [dict get $resistors $name]
    lassign [dict get $r bbox] x1 y1 x2 y2
    set cx [expr {$x_ring + $y2}]
    set ys {}
    for {set k 0} {$k < [dict get $r count]} {incr k} {
        box values [expr {$cx - $y2}] [expr {$y_row - $x2}] [expr {$cx - $y2}] [expr {$y_row - $x2}]
        getcell [dict get $r cell] 90
        lappend ys $y_row
        set y_row [expr {$y_row - $row_pitch}]
    }
    dict set rows $name [list $cx $ys]
}

# VSS strap over the rings' left ends
set y_lowest [expr {$y_row + $row_pitch}]
rect m1 [expr {$x_ring - 23}] [expr {$y_lowest - 143}] [expr {$x_ring + 23}] $y_vss
via1 $x_ring $y_vss

# Segments join alternately at the right and left ends. The chain starts on the side that
# leaves its last end on the left, next to the strap. The two tails run on metal3 and metal4,
# so neither crosses the other whatever the segment counts.
foreach {name tail layer} {XR3 XN3 m3 XR1 XN1 m4} {
    set r [dict get $resistors $name]
    lassign [dict get $rows $name] cx ys
    set middle [dict get $r head_middle]
    set count [dict get $r count]
    set side [expr {$count % 2 == 0 ? -1 : 1}]

    # tail from the NMOS source
    lassign [dict get $tails $tail] tx ty
    set y_first [lindex $ys 0]
    set x_head [expr {$cx + $side * $middle}]
    stack $tx $ty $layer
    rect $layer [expr {$tx - 30}] [expr {$y_first - 30}] [expr {$tx + 30}] $ty
    rect $layer $tx [expr {$y_first - 30}] $x_head [expr {$y_first + 30}]
    stack $x_head $y_first $layer

    # series joins
    for {set k 1} {$k < $count} {incr k} {
        set side [expr {-$side}]
        set x_head [expr {$cx + $side * $middle}]
        rect m1 [expr {$x_head - 25}] [lindex $ys $k] [expr {$x_head + 25}] [lindex $ys [expr {$k - 1}]]
    }

    # last end to the strap
    set y_last [lindex $ys end]
    rect m1 [expr {$cx - $middle}] [expr {$y_last - 25}] $x_ring [expr {$y_last + 25}]
}

# ports, in the schematic's order
set x_vc [lindex $x_drains 0]
set x_vcb [lindex $x_drains end]
port_label mode m1 [expr {[lindex $x_gates 1] + 40}] [expr {$y_channel - 30}] \
    [expr {[lindex $x_gates 2] - 40}] [expr {$y_channel + 30}] 1
port_label vc m2 [expr {$x_vc - 30}] [expr {$y_channel - 30}] [expr {$x_vc + 30}] [expr {$y_channel + 30}] 2
port_label vcb m2 [expr {$x_vcb - 30}] [expr {$y_channel - 30}] [expr {$x_vcb + 30}] [expr {$y_channel + 30}] 3
port_label vdd m2 $x_left [expr {$y_vdd - $rail_half}] [expr {$x_left + 200}] [expr {$y_vdd + $rail_half}] 4
port_label vss m2 $x_left [expr {$y_vss - $rail_half}] [expr {$x_left + 200}] [expr {$y_vss + $rail_half}] 5

select top cell
puts "ctrl_driver: [magic::i2u [box width]] x [magic::i2u [box height]] um"
gds write $out/ctrl_driver.gds
quit -noprompt
