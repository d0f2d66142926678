# Whole DPDT: the core with the decoder above it

source layout/draw.tcl
set out build/layout
set top dpdt
gds read $out/dpdt_core.gds
gds read $out/dpdt_driver.gds

set enables {stx s1 r1 t1 t2 r2 s2 srx}

# The core keeps its own coordinates, so its labels hold in the top cell too
foreach name [concat {tx ant1 ant2 rx vdd vss} $enables] {
    set core_label($name) [label_of dpdt_core $name]
}
set core_bbox [place_corner dpdt_core {*}[lrange [bbox_of dpdt_core] 0 1]]
lassign $core_bbox - - - core_top

# The decoder sits centred over the axis, its south pads a channel above the core's north edge
foreach name [concat {mode sel vdd vss} $enables] {
    set driver_label($name) [label_of dpdt_driver $name]
}
lassign [bbox_of dpdt_driver] driver_x1 driver_y1 driver_x2
set channel 12.5
set dx [expr {-($driver_x1 + $driver_x2) / 2.0}]
set dy [expr {$core_top + $channel - $driver_y1}]
set driver_bbox [place_corner dpdt_driver [expr {$dx + $driver_x1}] [expr {$dy + $driver_y1}]]
puts "dpdt: driver placed at [format %.2f $dx] [format %.2f $dy]"
proc at {x y} { list [expr {$x + $::dx}] [expr {$y + $::dy}] }
proc driver_pin {name} { at {*}[centre_of $::driver_label($name)] }

# Enables across the channel
# Each enable leaves its pad on metal3, crosses on its own metal4 level and meets its core rail,
# carried up on metal3. The pads and rails lie in the same order west to east, so no two
# enables cross. The stx rail lies under the s2 pad, so stx takes the lowest level.
set level [expr {$core_top + 1.5}]
foreach net $enables {
    lassign [driver_pin $net] pin_x pin_y
    lassign [centre_of $core_label($net)] rail_x
    rect m3 [expr {$rail_x - $rail_half}] [expr {$core_top - 0.5}] [expr {$rail_x + $rail_half}] [expr {$level + 0.4}]
    via via3 $rail_x $level 0.16
    rect m4 [expr {min($rail_x, $pin_x) - 0.4}] [expr {$level - 0.4}] [expr {max($rail_x, $pin_x) + 0.4}] [expr {$level + 0.4}]
    via via3 $pin_x $level 0.16
    rect m3 [expr {$pin_x - 0.4}] [expr {$level - 0.4}] [expr {$pin_x + 0.4}] $pin_y
    set level [expr {$level + 1.2}]
}

# Supplies
# The decoder's vdd and vss pads drop on metal3 into the core, to its VDD and VSS straps on
# metal4 under its north edge.
set vdd_strap [lindex [centre_of $core_label(vdd)] 1]
lassign [driver_pin vdd] vdd_x vdd_y
rect m3 [expr {$vdd_x - 0.4}] [expr {$vdd_strap - 0.4}] [expr {$vdd_x + 0.4}] $vdd_y
via via3 $vdd_x $vdd_strap 0.16
# the VSS strap lies 2.25 um under the VDD strap (layout/dpdt_core.tcl)
set vss_strap [expr {$vdd_strap - 2.25}]
lassign [driver_pin vss] vss_x vss_y
rect m3 [expr {$vss_x - 0.4}] [expr {$vss_strap - 0.4}] [expr {$vss_x + 0.4}] $vss_y
via via3 $vss_x $vss_strap 0.16

# MODE and SEL up out of the decoder's north edge
set pin_top [expr {$dy + [lindex $driver_bbox 3] + 2.0}]
foreach name {mode sel} {
    lassign [driver_pin $name] x y
    rect m3 [expr {$x - 0.4}] $y [expr {$x + 0.4}] $pin_top
}

# Ports
# The RF labels sit on the core's own plates, where the core has its labels.
set port_index 1
foreach name {tx ant1 ant2 rx} {
    lassign [centre_of $core_label($name)] x y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    port_label $name m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $port_index
    incr port_index
}
foreach name {mode sel} {
    lassign [driver_pin $name] x
    port_label $name m3 [expr {$x - 0.4}] [expr {$pin_top - 1.0}] [expr {$x + 0.4}] $pin_top $port_index
    incr port_index
}
lassign [centre_of $core_label(vdd)] x y
port_label vdd m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] $port_index
incr port_index
lassign [centre_of $core_label(vss)] x y
port_label vss m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] $port_index

# Antenna matches
# Each antenna's area stands on the core's west or east edge, centred on its ANT plate. The ANT
# bar ends at the shunt column's plate, so a metal4 lead from the label carries it on over the
# shunt's bank and rails to the area's edge, where the coil's lead will land. The core has no
# other metal4 at that height.
lassign $core_bbox core_west - core_east
foreach name {ant1 ant2} side {w e} edge [list $core_west $core_east] {
    lassign [centre_of $core_label($name)] x y
    rect m4 $x [expr {$y - 2.0}] $edge [expr {$y + 2.0}]
    lassign [coil_box $side $edge $y] x1 y1 x2 y2
    set inner [expr {$side eq "w" ? $edge - $reserve_clearance : $edge + $reserve_clearance}]
    reserve $name [expr {min($x1, $inner)}] $y1 [expr {max($x2, $inner)}] $y2
}
fix_boundary

select top cell
puts "dpdt: [lmap value [box values] {format %.2f [expr {$value * 0.005}]}]"
gds write $out/dpdt.gds
quit -noprompt
