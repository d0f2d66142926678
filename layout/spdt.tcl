# Whole switch: the core with the control driver above its west rails

source layout/draw.tcl
set out build/layout
set top spdt
gds read $out/sw_core.gds
gds read $out/ctrl_driver.gds

proc port_on {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    port_label $name $layer $x1 $y1 $x2 $y2 $index
}

# The core keeps its own coordinates, so its labels hold in the top cell too
foreach name {tx ant rx vss vdd vcb vc} {
    set core_label($name) [label_of sw_core $name]
}
set core_bbox [place_corner sw_core {*}[lrange [bbox_of sw_core] 0 1]]
lassign $core_bbox - - - core_top

# driver origin in the top cell
foreach name {mode vc vcb vdd vss} {
    set driver_label($name) [label_of ctrl_driver $name]
}
set dx -46.0
set dy 29.0
lassign [bbox_of ctrl_driver] driver_x1 driver_y1
set driver_bbox [place_corner ctrl_driver [expr {$dx + $driver_x1}] [expr {$dy + $driver_y1}]]
puts "spdt: core $core_bbox, driver $driver_bbox"
proc at {x y} { list [expr {$x + $::dx}] [expr {$y + $::dy}] }
proc driver_pin {name} { at {*}[centre_of $::driver_label($name)] }

# Driver pins to metal3
# Each pin gets a vertical metal3 drop to its own metal4 level in the channel between the
# cells. The drops stay west of the driver's own metal3 and metal4 (x under 7.7 in the cell),
# so the supply drops sit on their rails at x 0.3 and 5.6 in the cell.
lassign [driver_pin vdd] - vdd_y
lassign [at 0.3 0] vdd_x -
via via2 $vdd_x $vdd_y 0.14
lassign [driver_pin vc] vc_x vc_y
via via2 $vc_x $vc_y 0.14
lassign [driver_pin vss] - vss_y
lassign [at 5.6 0] vss_x -
via via2 $vss_x $vss_y 0.14

# vcb comes west on metal4 over the driver, then drops
lassign [driver_pin vcb] vcb_pin_x vcb_y
lassign [at 6.8 0] vcb_x -
via via2 $vcb_pin_x $vcb_y 0.14
via via3 $vcb_pin_x $vcb_y 0.16
rect m3 [expr {$vcb_pin_x - 0.3}] [expr {$vcb_y - 0.3}] [expr {$vcb_pin_x + 0.3}] [expr {$vcb_y + 0.3}]
via via3 $vcb_x $vcb_y 0.16
rect m4 $vcb_x [expr {$vcb_y - 0.3}] $vcb_pin_x [expr {$vcb_y + 0.3}]

# Channel levels and the core's west rails
# The vss label spans the core's bottom bar, whose west end is the vss rail's outer edge.
set rails [list \
    vss [expr {[lindex $core_label(vss) 0] + $rail_half}] 7.0 \
    vdd [lindex [centre_of $core_label(vdd)] 0] 8.2 \
    vcb [lindex [centre_of $core_label(vcb)] 0] 9.4 \
    vc [lindex [centre_of $core_label(vc)] 0] 10.6]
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
lassign [driver_pin mode] mode_x mode_y
via via1 $mode_x $mode_y 0.13
via via2 $mode_x $mode_y 0.14
lassign $driver_bbox - - - driver_top
set mode_top [expr {$driver_top + 2.0}]
rect m3 [expr {$mode_x - 0.2}] $mode_y [expr {$mode_x + 0.2}] $mode_top

# Ports
# The RF labels sit on the core's own plates, where the core has its labels.
set port_index 1
foreach name {tx ant rx} {
    lassign [centre_of $core_label($name)] x y
    port_on $name m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $port_index
    incr port_index
}
port_on mode m3 [expr {$mode_x - 0.4}] [expr {$mode_top - 1.0}] [expr {$mode_x + 0.4}] $mode_top $port_index
incr port_index
lassign [centre_of $core_label(vdd)] x -
lassign $core_label(vdd) - y1 - y2
port_on vdd m3 [expr {$x - $rail_half}] $y1 [expr {$x + $rail_half}] $y2 $port_index
incr port_index
lassign [centre_of $core_label(vss)] x y
port_on vss m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] $port_index

# Antenna match
# The ANT bar lies along the core's north edge, so the area stands on that edge with its keep-out
# band against the ANT bar. The coil keeps the same clearance from the driver to its west.
lassign $driver_bbox - - driver_x2
set driver_east [expr {$dx + $driver_x2}]
set along [expr {$driver_east + $coil_keepout + $coil_across / 2.0}]
lassign [coil_box n $core_top $along] - - coil_x2 coil_y2
reserve ant [expr {$driver_east + $reserve_clearance}] [expr {$core_top + $reserve_clearance}] $coil_x2 $coil_y2
fix_boundary

select top cell
puts "spdt: [lmap value [box values] {format %.2f [expr {$value * 0.005}]}]"
gds write $out/spdt.gds
quit -noprompt
