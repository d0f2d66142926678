# Control driver layout, drawn from the sizes in circuits/ctrl_driver.spice

set netlist circuits/ctrl_driver.spice
set out build/layout
file delete -force $out/cells
file mkdir $out/cells

# Every coordinate below is in Magic's internal unit of 5 nm, so 200 make a micron.
proc to_internal {microns} { expr {int(round($microns * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} {
    box values [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    sky130::via2_draw
}

proc via3 {x y} {
    box values [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    sky130::via3_draw
}

# from metal1 up to metal3 or metal4
proc stack {x y layer} {
    via1 $x $y
    via2 $x $y
    if {$layer eq "m4"} {
        via3 $x $y
        rect m3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    }
}

# sizes from the schematic
set sizes [dict create]
set fh [open $netlist]
set inside 0
while {[gets $fh line] >= 0} {
    if {[string match -nocase ".subckt ctrl_driver *" $line]} { set inside 1; continue }
    if {[string match -nocase ".ends*" $line]} { set inside 0 }
    if {!$inside || ![string match -nocase "X*" $line]} continue
    set params [dict create nf 1]
    foreach word [lrange $line 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set params [string tolower $key] $value }
    }
    dict set sizes [string toupper [lindex $line 0]] $params
}
close $fh
foreach name {XP0 XN0 XP1 XN1 XR1 XP2 XN2 XP3 XN3 XR3 XP4 XN4} {
    if {![dict exists $sizes $name]} { puts stderr "$netlist has no $name"; exit 1 }
}

snap internal
load ctrl_driver

# Magic keeps no list of a generated cell's shapes, so each one is saved and its file read back.
proc cell_rects {cell} {
    global out
    if {![file exists $out/cells/$cell.mag]} {
        cellname filepath $cell $out/cells
        load $cell
        save
        load ctrl_driver
    }
    set rects [dict create]
    set layer ""
    set fh [open $out/cells/$cell.mag]
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\w+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^string FIXED_BBOX (.*)$} $line -> bbox]} { dict set rects bbox $bbox }
    }
    close $fh
    return $rects
}

# transistors
# The generator takes the width of one finger. The ring gets metal on the side under its rail.
proc make_mos {name} {
    global sizes
    set s [dict get $sizes $name]
    set nf [dict get $s nf]
    set finger [expr {[dict get $s w] / $nf}]

    # A finger's source and drain vias sit at its two ends, and need 0.8 um between them.
    if {$finger < 0.8} { puts stderr "$name: fingers of $finger um are too short to wire"; exit 1 }
    if {[string index $name 1] eq "P"} {
        set device sky130_fd_pr__pfet_01v8
        set ring {viagt 100}
        set contact pdiffc
    } else {
        set device sky130_fd_pr__nfet_01v8
        set ring {viagb 100}
        set contact ndiffc
    }
    set params [dict merge [sky130::${device}_defaults] \
        [list w $finger l [dict get $s l] nf $nf guard 1 full_metal 1] $ring]
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    set rects [cell_rects $cell]
    set columns [lsort -integer [lmap r [dict get $rects $contact] {expr {([lindex $r 0] + [lindex $r 2]) / 2}}]]
    return [dict create cell $cell bbox [dict get $rects bbox] columns $columns \
        gates [dict get $rects polycont] half [expr {[to_internal $finger] / 2}]]
}

proc place {device cx cy} {
    lassign [dict get $device bbox] x1 y1 x2 y2
    box values [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x1}] [expr {$cy + $y1}]
    getcell [dict get $device cell]
    dict set device cx $cx
    dict set device cy $cy
    return $device
}

set mos [dict create]
foreach name {XP0 XN0 XP1 XN1 XP2 XN2 XP3 XN3 XP4 XN4} {
    dict set mos $name [make_mos $name]
}

# resistors
# A resistor over 22 um is split into equal series segments, which fold under the transistor
# rows. Each extra segment adds the kit's end resistance (590 ohm, about 2 % over XR1's five),
# which the extraction carries. The segments are not shortened to make up for it, because LVS
# compares the summed length within 1 % and four end lengths (2.1 um) are more than that.
set longest 22.0
set resistors [dict create]
foreach name {XR3 XR1} {
    set l [dict get $sizes $name l]
    set count [expr {int(ceil($l / $longest))}]
    set segment [expr {round(100.0 * $l / $count) / 100.0}]
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list l $segment guard 1 viagt 100 viagb 100]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$params]
    set rects [cell_rects $cell]
    set head [lindex [lsort -index 1 -integer -decreasing [dict get $rects xpolycontact]] 0]
    dict set resistors $name [dict create cell $cell count $count bbox [dict get $rects bbox] \
        head_middle [expr {([lindex $head 1] + [lindex $head 3]) / 2}]]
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

# metal1 bars over the gate contacts above and below the fingers, out to the gate spine
proc gate_bars {device x_gate} {
    set cx [dict get $device cx]
    set cy [dict get $device cy]
    set ys {}
    foreach top {1 0} {
        set xs [list $x_gate]
        foreach pad [dict get $device gates] {
            lassign $pad x1 y1 x2 y2
            if {($y1 > 0) != $top} continue
            lappend xs [expr {$cx + $x1 - 12}] [expr {$cx + $x2 + 12}]
            set low [expr {$cy + $y1 - 6}]
            set high [expr {$cy + $y2 + 6}]
        }
        if {[llength $xs] == 1} continue
        set xs [lsort -integer $xs]
        rect m1 [lindex $xs 0] $low [lindex $xs end] $high
        lappend ys $low $high
    }
    return $ys
}

# Sources sit on the even (outer) columns and drains on the odd ones, as the schematic's
# junction areas assume. Source vias go near the rail end of a finger, drain vias near the other.
proc columns {device toward_rail} {
    set cx [dict get $device cx]
    set cy [dict get $device cy]
    set offset [expr {[dict get $device half] - 36}]
    set sources {}
    set drains {}
    set k 0
    foreach column [dict get $device columns] {
        if {$k % 2 == 0} {
            lappend sources [list [expr {$cx + $column}] [expr {$cy + $toward_rail * $offset}]]
        } else {
            lappend drains [list [expr {$cx + $column}] [expr {$cy - $toward_rail * $offset}]]
        }
        incr k
    }
    return [list $sources $drains]
}

proc bar {points x_end} {
    set xs [list $x_end]
    foreach point $points {
        lassign $point x y
        via1 $x $y
        lappend xs $x
    }
    set xs [lsort -integer $xs]
    rect m2 [lindex $xs 0] [expr {$y - 36}] [lindex $xs end] [expr {$y + 36}]
    return $y
}

proc ring_ties {device y} {
    lassign [dict get $device bbox] x1 y1 x2 y2
    set cx [dict get $device cx]
    set span [expr {$x2 - $x1 - 120}]
    set count [expr {max(1, $span / 120)}]
    set step [expr {$span / max(1, $count - 1)}]
    for {set k 0} {$k < $count} {incr k} {
        via1 [expr {$cx + $x1 + 60 + $k * $step}] $y
    }
}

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
proc port_label {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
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
