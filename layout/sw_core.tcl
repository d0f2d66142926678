# Switch core layout, drawn from the sizes in circuits/

source layout/draw.tcl
set out build/layout

set core [read_sizes circuits/sw_core.spice]
set hold_tx [size_of $core RHTX l]
set hold_ant [size_of $core RHANT l]
set hold_rx [size_of $core RHRX l]

set top sw_core
load $top

# Floorplan
# Two columns mirrored about ANT, ANT plates on top. West: TX series, then the TX shunt
# under the TX plate. East: the RX series stack, then the RX shunt under the RX plate.
# Each column's resistor bank and rails lie on its outer side.
set tx_tiles [concat [arm_tiles circuits/tx_series.spice 1 vc] [arm_tiles circuits/tx_shunt.spice 3 vcb]]
set rx_tiles [concat [arm_tiles circuits/rx_series.spice 3 vcb] [arm_tiles circuits/rx_shunt.spice 1 vc]]
set tx_gaps [list [dict create name ant hold $hold_ant] [dict create name tx hold $hold_tx] \
    [dict create name t1] [dict create name t2] [dict create name vss]]
set rx_gaps [list [dict create name ant] [dict create name r1] [dict create name r2] \
    [dict create name rx hold $hold_rx] [dict create name vss]]

# DNW spacing (dnwell.3) between the two columns, with a little margin
set middle 6.5
set tx_x [expr {-$middle / 2.0 - [half_width $tx_tiles]}]
set rx_x [expr {$middle / 2.0 + [half_width $rx_tiles]}]

set west [column $tx_x -1 0 $tx_tiles $tx_gaps {vc vcb}]
set east [column $rx_x 1 0 $rx_tiles $rx_gaps {vc vcb}]

set west_plates [dict get $west plates]
set east_plates [dict get $east plates]
set west_rails [dict get $west rails]
set east_rails [dict get $east rails]

# RF plates on metal3 and metal4
foreach {plates name} [list $west_plates ant $west_plates tx $east_plates ant $east_plates rx] {
    lassign [dict get $plates $name] x1 low x2 high
    stack_vias $x1 $low $x2 $high 4
}

# ANT bar between the two top plates
lassign [dict get $west_plates ant] west_x1 west_low west_x2 west_high
lassign [dict get $east_plates ant] east_x1 east_low east_x2 east_high
set ant_low [expr {max($west_low, $east_low)}]
set ant_high [expr {min($west_high, $east_high)}]
rect m3 $west_x2 $ant_low $east_x1 $ant_high
rect m4 $west_x2 $ant_low $east_x1 $ant_high

# VSS bar under both columns, joining the bottom plates and the two vss rails
set bottom [expr {min([dict get $west bottom], [dict get $east bottom])}]
set bar_high [expr {$bottom - 0.5}]
set bar_low [expr {$bar_high - 3.0}]
set west_vss [dict get $west_rails vss]
set east_vss [dict get $east_rails vss]
rect m3 [expr {$west_vss - $rail_half}] $bar_low [expr {$east_vss + $rail_half}] $bar_high
foreach plates [list $west_plates $east_plates] {
    lassign [dict get $plates vss] x1 low x2 high
    rect m3 $x1 $bar_low $x2 $low
}
foreach x [list $west_vss $east_vss] {
    rect m3 [expr {$x - $rail_half}] $bar_low [expr {$x + $rail_half}] $bottom
}

# Control and supply straps on metal4 across the bottom plates
set strap_y [expr {max([dict get $west bottom], [dict get $east bottom]) + 1.25}]
foreach rail {vc vcb vdd} {
    set xw [dict get $west_rails $rail]
    set xe [dict get $east_rails $rail]
    rect m4 [expr {$xw - $rail_half}] [expr {$strap_y - 0.75}] [expr {$xe + $rail_half}] [expr {$strap_y + 0.75}]
    foreach x [list $xw $xe] {
        rect via3 [expr {$x - $rail_half + 0.1}] [expr {$strap_y - 0.45}] [expr {$x + $rail_half - 0.1}] [expr {$strap_y + 0.45}]
    }
    set strap_y [expr {$strap_y + 2.25}]
}

# Ports
set y1 [dict get $west bottom]
set y2 [dict get $west top]
port_label tx m4 {*}[lrange [dict get $west_plates tx] 0 3] 1
port_label ant m4 $west_x2 $ant_low $east_x1 $ant_high 2
port_label rx m4 {*}[lrange [dict get $east_plates rx] 0 3] 3
rail_label vc [dict get $west_rails vc] $y1 $y2 4
rail_label vcb [dict get $west_rails vcb] $y1 $y2 5
rail_label vdd [dict get $west_rails vdd] $y1 $y2 6
port_label vss m3 [expr {$west_vss - $rail_half}] $bar_low [expr {$east_vss + $rail_half}] $bar_high 7

select top cell
set bbox [lmap value [box values] {format %.2f [expr {$value * 0.005}]}]
puts "sw_core: $bbox"
gds write $out/sw_core.gds
quit -noprompt
