# DPDT decoder layout, drawn from the sizes and nets in circuits/dpdt_driver.spice

source layout/cmos.tcl

set netlist circuits/dpdt_driver.spice
set top dpdt_driver
set out build/layout
file delete -force $out/cells/$top

set sizes [read_devices $netlist $top]
set ports {mode sel t1 t2 r1 r2 stx srx s1 s2 vdd vss}
proc drain_of {name} { lindex [dict get $::sizes $name nodes] 0 }
proc gate_of {name} { lindex [dict get $::sizes $name nodes] 1 }
proc source_of {name} { lindex [dict get $::sizes $name nodes] 2 }

# slots
# A slot lists its spines by net and its columns of PMOS over NMOS, west to east. An enable is a
# delay stage and an output inverter, the delay stage a NAND2 for a series arm and an inverter for
# a shunt arm. The NAND2's pull-downs stand side by side under the pull-ups with the same gates,
# with their shared drain spine between them.
proc inverter_slot {p n} {
    require_devices $::netlist [list $p $n]
    list [gate_of $n] [list $p $n] [drain_of $n]
}

proc shunt_slot {name} {
    lassign [list XP${name}1 XN${name}1 XP${name}2 XN${name}2] p1 n1 p2 n2
    require_devices $::netlist [list $p1 $n1 $p2 $n2]
    list [gate_of $n1] [list $p1 $n1] [drain_of $n1] gap [gate_of $n2] [list $p2 $n2] [drain_of $n2]
}

proc series_slot {name} {
    lassign [list XP${name}A XP${name}B XN${name}A XN${name}B XP$name XN$name] pa pb upper lower p n
    require_devices $::netlist [list $pa $pb $upper $lower $p $n]
    if {[gate_of $pa] ne [gate_of $upper]} { lassign [list $pb $pa] pa pb }
    list [gate_of $upper] [list $pa $upper] [drain_of $upper] [list $pb $lower] [gate_of $lower] gap \
        [gate_of $n] [list $p $n] [drain_of $n]
}

set slots [list [inverter_slot XPMB XNMB] [inverter_slot XPSB XNSB]]
foreach {name kind} {S1 shunt R1 series T1 series STX shunt T2 series R2 series S2 shunt SRX shunt} {
    lappend slots [${kind}_slot $name]
}

snap internal
load $top

# devices
# A delay stage's pull-down source that is not on vss is a tail, drawn to the resistor on its net.
set mos [dict create]
set resistors [dict create]
set tails [dict create]
foreach slot $slots {
    foreach token $slot {
        if {[llength $token] != 2} continue
        foreach name $token { dict set mos $name [make_mos $name] }
    }
}
dict for {name device} $sizes {
    if {![string match *res_high_po* [dict get $device model]]} continue
    lassign [dict get $device nodes] tail end
    if {$end ne "vss"} { puts stderr "$netlist: $name does not end on vss"; exit 1 }
    dict set tails $tail $name
    dict set resistors $name [make_resistor $name 22.0 {viagb 0}]
}
dict for {name device} $sizes {
    if {![dict exists $mos $name] && ![dict exists $resistors $name]} {
        puts stderr "$netlist: $name has no place in the floorplan"
        exit 1
    }
}

# floorplan
set spine_gap 60
set spine_width 60
set stage_gap 120
set rail_half 80
set well_margin 53
set pad_width 160
set pad_height 200

# NMOS bottom-aligned on the VSS rail, PMOS top-aligned under the VDD rail
# The channel between the rows holds the stage-to-stage jogs on metal2 and the four input buses
# on metal4 above them.
set buses {sel_bar mode_bar sel mode}
set n_height 0
set p_height 0
dict for {name device} $mos {
    lassign [dict get $device bbox] x1 y1 x2 y2
    if {[string match *pfet* [dict get $sizes $name model]]} {
        set p_height [expr {max($p_height, $y2 - $y1)}]
    } else {
        set n_height [expr {max($n_height, $y2 - $y1)}]
    }
}
set y_vss 0
set y_jog [expr {$n_height + 120}]
proc bus_y {net} { expr {$::y_jog + 160 * (1 + [lsearch -exact $::buses $net])} }
set y_vdd [expr {[bus_y [lindex $buses end]] + 120 + $p_height}]

# Resistors stand upright under the VSS rail, their rings abutted in a row and their top
# ring sides tied to the rail. The south pads take the 1 um under the longest.
set y_res_top [expr {$y_vss - 120}]
set y_pads $y_res_top
dict for {name r} $resistors {
    lassign [dict get $r bbox] x1 y1 x2 y2
    set y_pads [expr {min($y_pads, $y_res_top - ($y2 - $y1) - 200)}]
}
set y_north [expr {$y_vdd + 2 * $pad_height}]

# x of each spine and column in a slot from its west edge, and the slot's east edge
proc slot_plan {slot x} {
    global spine_gap spine_width stage_gap mos
    set spines {}
    set columns {}
    foreach token $slot {
        if {$token eq "gap"} {
            incr x $stage_gap
        } elseif {[llength $token] == 2} {
            set half 0
            foreach name $token { set half [expr {max($half, [lindex [dict get $mos $name bbox] 2])}] }
            lappend columns [list $token [expr {$x + $spine_gap + $half}] [llength $spines]]
            set x [expr {$x + 2 * ($spine_gap + $half)}]
        } else {
            lappend spines [list $token [expr {$x + $spine_width / 2}]]
            incr x $spine_width
        }
    }
    return [list $spines $columns $x]
}

# A column whose gate spine is on its east is flipped, so a single finger's drain faces west.
proc column_flip {spines column} {
    lassign $column names cx index
    expr {[lindex $spines [expr {$index - 1}] 0] ne [gate_of [lindex $names 1]]}
}

# the tail of a slot's delay stage, if it has one
proc tail_x {spines columns} {
    foreach column $columns {
        lassign $column names cx
        set n [lindex $names 1]
        if {![dict exists $::tails [source_of $n]]} continue
        set device [dict merge [dict get $::mos $n] [dict create cx $cx cy 0]]
        lassign [columns $device -1 [column_flip $spines $column]] sources
        return [list [source_of $n] [lindex $sources 0 0]]
    }
    return {}
}

# Slots go east of the supply pads with the stage gap between them, and further where a resistor
# row would come within 0.6 um of the row before it.
set x_vss [expr {$pad_width / 2}]
set x_vdd [expr {$x_vss + $pad_width + 320}]
set x [expr {$x_vdd + 240}]
set x_row 0
set plans {}
foreach slot $slots {
    lassign [slot_plan $slot $x] spines columns x_end
    set tail [tail_x $spines $columns]
    if {$tail ne ""} {
        set r [dict get $resistors [dict get $tails [lindex $tail 0]]]
        lassign [dict get $r bbox] x1 y1 x2 y2
        set pitch [expr {$x2 - $x1}]
        set shift [expr {$x_row + $pitch + 120 - [lindex $tail 1]}]
        if {$shift > 0} {
            lassign [slot_plan $slot [expr {$x + $shift}]] spines columns x_end
            set tail [tail_x $spines $columns]
        }
        set x_row [expr {[lindex $tail 1] + ([dict get $r count] - 1) * $pitch}]
    }
    lappend plans [list $spines $columns $tail]
    set x [expr {$x_end + $stage_gap}]
}
set x_right $x
set reached [lmap plan $plans { lindex $plan 2 0 }]
dict for {net name} $tails {
    if {$net ni $reached} { puts stderr "$netlist: $name hangs from no pull-down"; exit 1 }
}

# stages
set pins [dict create]
set bus_xs [dict create]
set p_wells {}
foreach plan $plans {
    lassign $plan spines columns tail
    set spans [dict create]
    set kinds [dict create]
    set locals [dict create]
    foreach column $columns {
        lassign $column names cx index
        lassign $names p n
        set flip [column_flip $spines $column]
        if {$flip} {
            set x_gate [lindex $spines $index 1]
            set x_drain [lindex $spines [expr {$index - 1}] 1]
        } else {
            set x_gate [lindex $spines [expr {$index - 1}] 1]
            set x_drain [lindex $spines $index 1]
        }
        set drain_net [lindex $spines [expr {$flip ? $index - 1 : $index}] 0]
        lassign [dict get $mos $p bbox] px1 py1 px2 py2
        lassign [dict get $mos $n bbox] - ny1 - ny2
        set pdev [place [dict get $mos $p] $cx [expr {$y_vdd - $py2}]]
        set ndev [place [dict get $mos $n] $cx [expr {$y_vss - $ny1}]]
        lappend p_wells [expr {$cx + $px1}] [expr {$y_vdd - $py2 + $py1}] [expr {$cx + $px2}]
        dict set kinds $x_gate m1
        dict set kinds $x_drain m2
        dict lappend spans $x_gate {*}[gate_bars $pdev $x_gate] {*}[gate_bars $ndev $x_gate]

        # PMOS sources up to VDD
        lassign [columns $pdev 1 $flip] sources drains
        if {[source_of $p] ne "vdd" || [drain_of $p] ne $drain_net} {
            puts stderr "$netlist: $p is not a pull-up of $drain_net"
            exit 1
        }
        foreach point $sources {
            lassign $point sx sy
            via1 $sx $sy
            rect m2 [expr {$sx - 26}] $sy [expr {$sx + 26}] $y_vdd
        }
        ring_ties $pdev $y_vdd
        dict lappend spans $x_drain [bar $drains $x_drain]

        # NMOS sources down to VSS, to a tail, or to the next pull-down in series
        lassign [columns $ndev -1 $flip] sources drains
        foreach {net points} [list [source_of $n] $sources [drain_of $n] $drains] {
            if {$net eq $drain_net} {
                dict lappend spans $x_drain [bar $points $x_drain]
            } elseif {$net eq "vss"} {
                foreach point $points {
                    lassign $point sx sy
                    via1 $sx $sy
                    rect m2 [expr {$sx - 26}] $y_vss [expr {$sx + 26}] $sy
                }
            } elseif {[dict exists $tails $net]} {
                set y_tail [bar $points [lindex $points 0 0]]
            } else {
                foreach point $points {
                    dict lappend locals $net [list [lindex $point 0] [dict get $ndev cy]]
                }
            }
        }
        ring_ties $ndev $y_vss
    }

    # spines: gates on metal1, drains on metal2
    dict for {x_spine ys} $spans {
        set ys [lsort -integer $ys]
        if {[dict get $kinds $x_spine] eq "m1"} {
            rect m1 [expr {$x_spine - $spine_width / 2}] [lindex $ys 0] \
                [expr {$x_spine + $spine_width / 2}] [lindex $ys end]
        } else {
            rect m2 [expr {$x_spine - $spine_width / 2}] [expr {[lindex $ys 0] - 36}] \
                [expr {$x_spine + $spine_width / 2}] [expr {[lindex $ys end] + 36}]
        }
    }

    # delay stage to output across the channel
    foreach spine $spines {
        lassign $spine net x_spine
        if {[dict get $kinds $x_spine] ne "m2"} continue
        foreach other $spines {
            lassign $other other_net x_gate
            if {$other_net ne $net || [dict get $kinds $x_gate] ne "m1"} continue
            rect m2 $x_spine [expr {$y_jog - 36}] $x_gate [expr {$y_jog + 36}]
            via1 $x_gate $y_jog
        }
    }

    # inputs up to their buses
    foreach spine $spines {
        lassign $spine net x_spine
        if {$net ni $buses} continue
        set y [bus_y $net]
        if {[dict get $kinds $x_spine] eq "m1"} { via1 $x_spine $y }
        via2 $x_spine $y
        via3 $x_spine $y
        rect m3 [expr {$x_spine - 50}] [expr {$y - 50}] [expr {$x_spine + 50}] [expr {$y + 50}]
        dict lappend bus_xs $net $x_spine
    }

    # enables down to their pads
    foreach spine $spines {
        lassign $spine net x_spine
        if {[dict get $kinds $x_spine] ne "m2" || $net ni $ports} continue
        set y_top [expr {[lindex [lsort -integer [dict get $spans $x_spine]] 0]}]
        via2 $x_spine $y_top
        rect m3 [expr {$x_spine - 40}] $y_pads [expr {$x_spine + 40}] $y_top
        dict set pins $net $x_spine
    }

    # pull-downs in series
    dict for {net points} $locals {
        if {[llength $points] < 2} { puts stderr "$netlist: $net joins nothing"; exit 1 }
        set y [tcl::mathfunc::min {*}[lmap point $points { lindex $point 1 }]]
        set xs [lsort -integer [lmap point $points { lindex $point 0 }]]
        foreach x_point $xs { via1 $x_point $y }
        rect m2 [lindex $xs 0] [expr {$y - 36}] [lindex $xs end] [expr {$y + 36}]
    }

    # delay resistor
    # Segments join alternately at the bottom and the top, starting from the tail at the top of
    # the first. The last end rises to the rail on metal2 beside its segment's ring.
    if {$tail eq ""} continue
    lassign $tail net x_first
    set r [dict get $resistors [dict get $tails $net]]
    lassign [dict get $r bbox] x1 y1 x2 y2
    set pitch [expr {$x2 - $x1}]
    set count [dict get $r count]
    set middle [dict get $r head_middle]
    set cy [expr {$y_res_top - $y2}]
    set x_last [expr {$x_first + ($count - 1) * $pitch}]
    for {set k 0} {$k < $count} {incr k} {
        set x_segment [expr {$x_first + $k * $pitch}]
        place $r $x_segment $cy
        via1 $x_segment $y_res_top
        if {$k > 0} {
            set y [expr {$cy + ($k % 2 ? -$middle : $middle)}]
            rect m1 [expr {$x_segment - $pitch - 25}] [expr {$y - 25}] [expr {$x_segment + 25}] [expr {$y + 25}]
        }
    }

    # The rings' metal1 top sides come 0.05 um apart where the rings abut, so they are one strip.
    rect m1 [expr {$x_first + $x1 + 5}] [expr {$y_res_top - 23}] \
        [expr {$x_last + $x2 - 5}] [expr {$y_res_top + 23}]

    # tail down over the VSS rail on metal3
    set y_head [expr {$cy + $middle}]
    stack $x_first $y_tail m3
    rect m3 [expr {$x_first - 30}] $y_head [expr {$x_first + 30}] $y_tail
    stack $x_first $y_head m3

    # last end to the rail
    set y_end [expr {$cy + ($count % 2 ? -$middle : $middle)}]
    set x_link [expr {$x_last + $x2}]
    via1 $x_last $y_end
    rect m2 $x_last [expr {$y_end - 36}] [expr {$x_link + 30}] [expr {$y_end + 36}]
    rect m2 [expr {$x_link - 30}] $y_end [expr {$x_link + 30}] $y_res_top
    set x_right [expr {max($x_right, $x_link + 120)}]
}

# rails
# The VSS rail reaches down over the resistor rings' top sides.
rect m2 0 [expr {$y_vdd - $rail_half}] $x_right [expr {$y_vdd + $rail_half}]
rect m2 0 [expr {$y_res_top - 50}] $x_right [expr {$y_vss + $rail_half}]

# one n-well over the PMOS row
set well_bottom [tcl::mathfunc::min {*}[lmap {x1 y x2} $p_wells { set y }]]
rect nwell [expr {[lindex $p_wells 0] - $well_margin}] [expr {$well_bottom - $well_margin}] \
    [expr {[lindex $p_wells end] + $well_margin}] [expr {$y_vdd + $well_margin}]

# buses
foreach net $buses {
    set xs [lsort -integer [dict get $bus_xs $net]]
    set y [bus_y $net]
    rect m4 [lindex $xs 0] [expr {$y - 30}] [lindex $xs end] [expr {$y + 30}]
}

# supplies down to their pads
via2 $x_vss $y_vss
rect m3 [expr {$x_vss - 40}] $y_pads [expr {$x_vss + 40}] $y_vss
via2 $x_vdd $y_vdd
rect m3 [expr {$x_vdd - 40}] $y_pads [expr {$x_vdd + 40}] $y_vdd
dict set pins vss $x_vss
dict set pins vdd $x_vdd

# mode and sel up from their input inverters to the north edge
foreach net {mode sel} {
    set x_pin [lindex [dict get $bus_xs $net] 0]
    rect m3 [expr {$x_pin - 30}] [bus_y $net] [expr {$x_pin + 30}] $y_north
    dict set pins $net $x_pin
}

# ports, in the schematic's order
set index 0
foreach net $ports {
    incr index
    if {![dict exists $pins $net]} { puts stderr "$netlist: no pin for $net"; exit 1 }
    set x_pin [dict get $pins $net]
    if {$net in {mode sel}} {
        set y1 [expr {$y_north - $pad_height}]
    } else {
        set y1 $y_pads
    }
    set pad [list [expr {$x_pin - $pad_width / 2}] $y1 [expr {$x_pin + $pad_width / 2}] [expr {$y1 + $pad_height}]]
    rect m3 {*}$pad
    port_label $net m3 {*}$pad $index
}

# The top cell reaches the south pads from below on metal3, so they keep 1.5 um apart.
set x_pads [lsort -integer [lmap net $ports { expr {$net in {mode sel} ? [continue] : [dict get $pins $net]} }]]
foreach west [lrange $x_pads 0 end-1] east [lrange $x_pads 1 end] {
    if {$east - $west < $pad_width + 300} { puts stderr "$netlist: south pads closer than 1.5 um"; exit 1 }
}

select top cell
lassign [lmap value [box values] { magic::i2u $value }] x1 y1 x2 y2
puts "dpdt_driver: [magic::i2u [box width]] x [magic::i2u [box height]] um, bbox $x1 $y1 $x2 $y2"
gds write $out/dpdt_driver.gds
quit -noprompt
