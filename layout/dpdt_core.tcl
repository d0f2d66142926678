# DPDT core layout, drawn from the sizes in circuits/

source layout/draw.tcl
set out build/layout

set core [read_sizes circuits/dpdt_core.spice]
set hold_tx [size_of $core RHTX l]
set hold_ant1 [size_of $core RHANT1 l]
set hold_ant2 [size_of $core RHANT2 l]
set hold_rx [size_of $core RHRX l]

set top dpdt_core
load $top

# Floorplan
# The core is mirrored about the TX-RX axis (x = 0). Each antenna has a column of its TX-ANT
# stack over its ANT-RX stack, with TX at the top, the ANT plate in the middle and RX at the
# bottom, its bank and rails on the outer side. Bars join the two TX plates and the two RX
# plates across the axis. Each ANT shunt stands in its own column further out, with its top
# plate level with the ANT plate. The TX shunt stands on the axis above the TX bar and the RX
# shunt under the RX bar, both with their banks to the east. The RF holds sit in the shunts'
# banks, so that the two antenna columns are drawn alike.
set ant1_tiles [concat [arm_tiles circuits/tx_stack.spice 3 t1] [arm_tiles circuits/rx_series.spice 3 r1]]
set ant2_tiles [concat [arm_tiles circuits/tx_stack.spice 3 t2] [arm_tiles circuits/rx_series.spice 3 r2]]
set sh1_tiles [arm_tiles circuits/tx_shunt.spice 3 s1]
set sh2_tiles [arm_tiles circuits/tx_shunt.spice 3 s2]
set shtx_tiles [lreverse [arm_tiles circuits/tx_shunt.spice 3 stx]]
set shrx_tiles [arm_tiles circuits/rx_shunt.spice 1 srx]

proc stack_gaps {ant} {
    list [dict create name tx] [dict create name ${ant}_1] [dict create name ${ant}_2] \
        [dict create name $ant] [dict create name ${ant}_3] [dict create name ${ant}_4] \
        [dict create name rx]
}

# DNW spacing (dnwell.3) across the axis, with a little margin
set middle 6.5
set stack_x [expr {$middle / 2.0 + [half_width $ant1_tiles]}]
set west [column -$stack_x -1 0 $ant1_tiles [stack_gaps ant1] {t1 r1}]
set east [column $stack_x 1 0 $ant2_tiles [stack_gaps ant2] {t2 r2}]
set west_plates [dict get $west plates]
set east_plates [dict get $east plates]

# RF plates on metal3 and metal4
foreach {side name} {west tx west ant1 west rx east tx east ant2 east rx} {
    lassign [dict get [set ${side}_plates] $name] x1 low x2 high
    stack_vias $x1 $low $x2 $high 4
}

# TX and RX bars across the axis
foreach name {tx rx} {
    lassign [dict get $west_plates $name] - low west_x2 high
    lassign [dict get $east_plates $name] east_x1
    rect m3 $west_x2 $low $east_x1 $high
    rect m4 $west_x2 $low $east_x1 $high
}
lassign [dict get $west_plates tx] - tx_low - tx_high
lassign [dict get $west_plates rx] - rx_low - rx_high

# ANT shunt columns, 1 um outside the stacks' vss rails
lassign [dict get $west_plates ant1] - ant_low - ant_high
set ant_y [expr {($ant_low + $ant_high) / 2.0}]
set shunt_half [half_width $sh1_tiles]
set sh1_x [expr {[dict get $west edge] - 1.0 - $shunt_half}]
set sh2_x [expr {[dict get $east edge] + 1.0 + $shunt_half}]
set sh1 [column $sh1_x -1 $ant_y $sh1_tiles [list [dict create name ant1 hold $hold_ant1] \
    [dict create name a1] [dict create name a2] [dict create name vss]] {s1}]
set sh2 [column $sh2_x 1 $ant_y $sh2_tiles [list [dict create name ant2 hold $hold_ant2] \
    [dict create name a1] [dict create name a2] [dict create name vss]] {s2}]

# ANT bars over the stacks' banks and rails, on metal4 alone
foreach {stack shunt name} [list $west $sh1 ant1 $east $sh2 ant2] {
    lassign [dict get [dict get $stack plates] $name] sx1 low sx2 high
    lassign [dict get [dict get $shunt plates] $name] hx1 - hx2
    stack_vias $hx1 $low $hx2 $high 4
    rect m4 [expr {min($sx1, $hx1)}] $low [expr {max($sx2, $hx2)}] $high
}

# TX shunt over the TX bar: its rails start clear of the TX plates, and a strap joins its
# bottom plate to the bar
set shtx_gaps [list [dict create name vss] [dict create name st1] [dict create name st2] \
    [dict create name tx hold $hold_tx]]
set shtx_pitch [expr {max(2 * [dnw_half_y [dict get [lindex $shtx_tiles 0] w]] + 6.3, \
    [res_length [dict get [lindex $shtx_tiles 0] rh]] + 0.5)}]
set plate_half [expr {$shtx_pitch / 2.0 - [strip_half [dict get [lindex $shtx_tiles 0] w]] - 1.45}]
set shtx_bottom [expr {$tx_high + 1.0 + $plate_half}]
set shtx [column 0 1 [expr {$shtx_bottom + 3 * $shtx_pitch}] $shtx_tiles $shtx_gaps {stx}]
set shtx_plates [dict get $shtx plates]
lassign [dict get $shtx_plates tx] x1 low x2 high
stack_vias $x1 $low $x2 $high 4
rect m3 $x1 $tx_low $x2 $low
rect m4 $x1 $tx_low $x2 $low

# RX shunt under the RX bar, the same way
set shrx_tile [lindex $shrx_tiles 0]
set shrx_pitch [expr {2 * [dnw_half_y [dict get $shrx_tile w]] + 6.3}]
set plate_half [expr {$shrx_pitch / 2.0 - [strip_half [dict get $shrx_tile w]] - 1.45}]
set shrx_top [expr {$rx_low - 1.0 - $plate_half}]
set shrx [column 0 1 $shrx_top $shrx_tiles [list [dict create name rx hold $hold_rx] [dict create name vss]] {srx}]
set shrx_plates [dict get $shrx plates]
lassign [dict get $shrx_plates rx] x1 low x2 high
stack_vias $x1 $low $x2 $high 4
rect m3 $x1 $high $x2 $rx_high
rect m4 $x1 $high $x2 $rx_high

# Supplies
# A VSS bar on metal3 under everything joins every vss rail and the shunts' bottom plates; over
# the top a VSS strap and a VDD strap on metal4 join the rails again, and the TX shunt's top
# plate. A VDD strap on metal4 near the bottom joins the vdd rails there. Control rails rise
# past the top straps to the core's north edge.
set columns [list $sh1 $west $shtx $shrx $east $sh2]
set core_bottom [dict get $shrx bottom]
foreach column $columns {
    set core_bottom [expr {min($core_bottom, [dict get $column bottom])}]
}
set bar_high [expr {$core_bottom - 0.5}]
set bar_low [expr {$bar_high - 3.0}]
set west_end [expr {[dict get $sh1 edge] - 0.5}]
set east_end [expr {[dict get $sh2 edge] + 0.5}]
rect m3 $west_end $bar_low $east_end $bar_high
foreach column [list $sh1 $shrx $sh2] {
    lassign [dict get [dict get $column plates] vss] x1 low x2
    rect m3 $x1 $bar_low $x2 $low
}

set vdd_bottom [expr {$bar_high + 2.0}]
set shtx_top [dict get $shtx top]
set vss_strap [expr {$shtx_top + 1.5}]
set vdd_strap [expr {$vss_strap + 2.25}]
set core_top [expr {$vdd_strap + 2.0}]
lassign [dict get $shtx_plates vss] x1 - x2 high
rect m3 $x1 $high $x2 [expr {$vss_strap + 0.75}]
rect m4 $x1 [expr {$vss_strap - 0.75}] $x2 [expr {$vss_strap + 0.75}]
rect via3 [expr {$x1 + 0.3}] [expr {$vss_strap - 0.45}] [expr {$x2 - 0.3}] [expr {$vss_strap + 0.45}]

proc strap_via {x y} {
    global rail_half
    rect via3 [expr {$x - $rail_half + 0.1}] [expr {$y - 0.45}] [expr {$x + $rail_half - 0.1}] [expr {$y + 0.45}]
}

# Rails: the outer columns' vss and vdd rails run the core's height, the shunts' on the axis
# only up or down to their own strap, so that they stay clear of the TX and RX plates
set control {}
foreach column $columns {
    set y1 [dict get $column bottom]
    set y2 [dict get $column top]
    dict for {rail x} [dict get $column rails] {
        switch $rail {
            vss {
                set low [expr {$column eq $shtx ? $y1 : $bar_low}]
                set high [expr {$column eq $shrx ? $y2 : $vss_strap + 0.75}]
                rect m3 [expr {$x - $rail_half}] $low [expr {$x + $rail_half}] $high
                if {$column ne $shrx} { strap_via $x $vss_strap }
            }
            vdd {
                set low [expr {$column eq $shtx ? $y1 : min($y1, $vdd_bottom - 0.75)}]
                set high [expr {$column eq $shrx ? $y2 : $vdd_strap + 0.75}]
                rect m3 [expr {$x - $rail_half}] $low [expr {$x + $rail_half}] $high
                if {$column ne $shrx} { strap_via $x $vdd_strap }
                if {$column ne $shtx} { strap_via $x $vdd_bottom }
            }
            default {
                dict set control $rail [list $x $y2]
            }
        }
    }
}
rect m4 $west_end [expr {$vss_strap - 0.75}] $east_end [expr {$vss_strap + 0.75}]
rect m4 $west_end [expr {$vdd_strap - 0.75}] $east_end [expr {$vdd_strap + 0.75}]
set vdd_west [dict get [dict get $sh1 rails] vdd]
set vdd_east [dict get [dict get $sh2 rails] vdd]
rect m4 [expr {$vdd_west - $rail_half}] [expr {$vdd_bottom - 0.75}] [expr {$vdd_east + $rail_half}] [expr {$vdd_bottom + 0.75}]

# Control rails to the north edge. The RX shunt's rail leaves on metal4 to the east near the
# bottom and rises outside the ANT2 shunt's rails.
dict for {rail place} $control {
    if {$rail eq "srx"} continue
    lassign $place x y2
    rect m3 [expr {$x - $rail_half}] $y2 [expr {$x + $rail_half}] $core_top
}
lassign [dict get $control srx] srx_rail
set srx_y [expr {$vdd_bottom + 3.0}]
set srx_x [expr {$east_end + 1.5}]
rect m4 [expr {$srx_rail - $rail_half}] [expr {$srx_y - 0.4}] [expr {$srx_x + 0.4}] [expr {$srx_y + 0.4}]
rect via3 [expr {$srx_rail - 0.3}] [expr {$srx_y - 0.3}] [expr {$srx_rail + 0.3}] [expr {$srx_y + 0.3}]
rect m3 [expr {$srx_x - 0.4}] [expr {$srx_y - 0.4}] [expr {$srx_x + 0.4}] $core_top
rect via3 [expr {$srx_x - 0.3}] [expr {$srx_y - 0.3}] [expr {$srx_x + 0.3}] [expr {$srx_y + 0.3}]
dict set control srx [list $srx_x $srx_y]

# Ports
lassign [dict get $west_plates tx] - - west_x2
lassign [dict get $east_plates tx] east_x1
port_label tx m4 $west_x2 $tx_low $east_x1 $tx_high 1
port_label ant1 m4 {*}[lrange [dict get $west_plates ant1] 0 3] 2
port_label ant2 m4 {*}[lrange [dict get $east_plates ant2] 0 3] 3
port_label rx m4 $west_x2 $rx_low $east_x1 $rx_high 4
set index 5
foreach rail {t1 t2 r1 r2 stx srx s1 s2} {
    lassign [dict get $control $rail] x
    port_label $rail m3 [expr {$x - 0.3}] [expr {$core_top - 1.0}] [expr {$x + 0.3}] $core_top $index
    incr index
}
port_label vdd m4 $west_end [expr {$vdd_strap - 0.75}] $east_end [expr {$vdd_strap + 0.75}] $index
incr index
port_label vss m3 $west_end $bar_low $east_end $bar_high $index

select top cell
set bbox [lmap value [box values] {format %.2f [expr {$value * 0.005}]}]
puts "dpdt_core: $bbox"
gds write $out/dpdt_core.gds
quit -noprompt
