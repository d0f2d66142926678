# Whole switch: the core with the control driver above its west rails

set out build/layout
gds read $out/sw_core.gds
gds read $out/ctrl_driver.gds

load spdt

proc box_um {x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc via {kind x y half} {
    box_um [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Instances, placed by the lower left corner of their bounding boxes
proc place {cell x y} {
    load $cell
    select top cell
    set bbox [box values]
    load spdt
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    return [lmap value $bbox {expr {$value * 0.005}}]
}

set core_bbox [place sw_core -51.45 -105.32]
lassign $core_bbox - - - core_top

# driver origin in the top cell
set dx -46.0
set dy 29.0
set driver_bbox [place ctrl_driver [expr {$dx - 0.5}] [expr {$dy - 16.95}]]
puts "spdt: core $core_bbox, driver $driver_bbox"
proc at {x y} { list [expr {$x + $::dx}] [expr {$y + $::dy}] }

# Driver pins to metal3
# Each pin gets a vertical metal3 drop to its own metal4 level in the channel between the
# cells. The drops stay west of the driver's own metal3 and metal4 (x under 7.7 in the cell).
lassign [at 0.3 17.23] vdd_x vdd_y
via via2 $vdd_x $vdd_y 0.14
lassign [at 2.15 8.57] vc_x vc_y
via via2 $vc_x $vc_y 0.14
lassign [at 5.6 0.0] vss_x vss_y
via via2 $vss_x $vss_y 0.14

# vcb comes west on metal4 over the driver, then drops
lassign [at 23.03 8.57] vcb_pin_x vcb_y
lassign [at 6.8 8.57] vcb_x -
via via2 $vcb_pin_x $vcb_y 0.14
via via3 $vcb_pin_x $vcb_y 0.16
rect m3 [expr {$vcb_pin_x - 0.3}] [expr {$vcb_y - 0.3}] [expr {$vcb_pin_x + 0.3}] [expr {$vcb_y + 0.3}]
via via3 $vcb_x $vcb_y 0.16
rect m4 $vcb_x [expr {$vcb_y - 0.3}] $vcb_pin_x [expr {$vcb_y + 0.3}]

# Channel levels and the core's rail centres
set rail_half 0.4
set rails {
    vss -51.05 7.0
    vdd -49.75 8.2
    vcb -48.45 9.4
    vc  -47.15 10.6
}
foreach {net rail_x level} $rails {
    set drop_x [set ${net}_x]
    set drop_y [set ${net}_y]

    # rail up to its level
    rect m3 [expr {$rail_x - $rail_half}] [expr {$core_top - 0.5}] [expr {$rail_x + $rail_half}] [expr {$level + 0.4}]
    via via3 $rail_x $level 0.16

    # across on metal4
    rect m4 [expr {$rail_x - 0.4}] [expr {$level - 0.4}] [expr {$drop_x + 0.4}] [expr {$level + 0.4}]

    # drop from the driver pin
    via via3 $drop_x $level 0.16
    rect m3 [expr {$drop_x - 0.2}] [expr {$level - 0.4}] [expr {$drop_x + 0.2}] $drop_y
}

# MODE up out of the driver's top
lassign [at 9.94 8.57] mode_x mode_y
via via1 $mode_x $mode_y 0.13
via via2 $mode_x $mode_y 0.14
lassign $driver_bbox - - - driver_top
set mode_top [expr {$driver_top + 2.0}]
rect m3 [expr {$mode_x - 0.2}] $mode_y [expr {$mode_x + 0.2}] $mode_top

# Ports
# The RF labels sit on the core's own plates, where the core has its labels.
set port_index 1
foreach {name layer x1 y1 x2 y2} [list \
    tx m4 -11.035 -24.26 -10.635 -23.86 \
    ant m4 -0.2 -0.2 0.2 0.2 \
    rx m4 15.435 -72.38 15.835 -71.98 \
    mode m3 [expr {$mode_x - 0.4}] [expr {$mode_top - 1.0}] [expr {$mode_x + 0.4}] $mode_top \
    vdd m3 -50.15 -48.62 -49.35 -47.62 \
    vss m3 4.3 -104.32 5.3 -103.32] {
    port_label $name $layer $x1 $y1 $x2 $y2 $port_index
    incr port_index
}

select top cell
puts "spdt: [lmap value [box values] {format %.2f [expr {$value * 0.005}]}]"
gds write $out/spdt.gds
quit -noprompt
