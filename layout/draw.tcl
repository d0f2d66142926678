# Drawing procedures for the switch core: devices in their own DNW, resistor banks, plates, rails

# Finger pitch of the kit's nfet_01v8 generator at minimum contact spacing. For the pitch, the
# generator stretches a gate shorter than 0.185 um to 0.19 um on the grid, so l = 0.15 gives 0.48.
proc finger_pitch {l} { expr {max($l, 0.19) + 0.29} }

# Pitch of resistors side by side, and the clearance from a DNW's n-well ring to a resistor
set res_pitch 1.6
set res_clearance 1.0

# Half width and pitch of the metal3 rails
set rail_half 0.4
set rail_pitch 1.3

# Sizes
proc read_sizes {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set sizes {}
    foreach line [split $text \n] {
        if {![regexp {^\s*X(\S+)\s} $line -> name]} continue
        set params {}
        foreach {-> key value} [regexp -all -inline {(\w+)=([-+0-9.eE]+)} $line] {
            dict set params $key $value
        }
        dict set sizes $name $params
    }
    return $sizes
}

proc size_of {sizes name key} {
    if {![dict exists $sizes $name $key]} {
        error "no $key for X$name in the circuits"
    }
    return [dict get $sizes $name $key]
}

# Tiles of one arm, a (port) end first
proc arm_tiles {path count ctl} {
    set sizes [read_sizes $path]
    set tiles {}
    for {set k 1} {$k <= $count} {incr k} {
        set w [size_of $sizes M$k w]
        set nf [size_of $sizes M$k nf]
        set tile [dict create w [expr {$w / $nf}] nf $nf l [size_of $sizes M$k l] \
            rg [size_of $sizes RG$k l] rb [size_of $sizes RB$k l] rw [size_of $sizes RW$k l] ctl $ctl]
        if {[dict exists $sizes RH$k]} {
            dict set tile rh [size_of $sizes RH$k l]
        }
        lappend tiles $tile
    }
    return $tiles
}

# Half width of a column of tiles, from its widest DNW
proc half_width {tiles} {
    set half 0
    foreach tile $tiles {
        set half [expr {max($half, [dnw_half_x [dict get $tile nf] [dict get $tile l]])}]
    }
    return $half
}

# Shapes
proc grid {value} { format %.3f [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# via1 with its metal1 and metal2 ends stretched along dir (v or h) for the end enclosure
proc via1 {x1 y1 x2 y2 {dir v}} {
    rect via1 $x1 $y1 $x2 $y2
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    if {$dir eq "v"} {
        rect m1 $xa [expr {$ya - 0.05}] $xb [expr {$yb + 0.05}]
        rect m2 $xa [expr {$ya - 0.05}] $xb [expr {$yb + 0.05}]
    } else {
        rect m1 [expr {$xa - 0.05}] $ya [expr {$xb + 0.05}] $yb
        rect m2 [expr {$xa - 0.05}] $ya [expr {$xb + 0.05}] $yb
    }
}

# via2 landing on a rail, for a metal2 line 0.4 um wide
proc via2 {x y} {
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.14}] [expr {$x + 0.3}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.35}] [expr {$y - 0.165}] [expr {$x + 0.35}] [expr {$y + 0.165}]
}

# A metal2 line 0.4 um wide along x, then y, then x
proc line2 {x1 y1 xjog y2 x2} {
    rect m2 $x1 [expr {$y1 - 0.2}] $xjog [expr {$y1 + 0.2}]
    rect m2 [expr {$xjog - 0.2}] $y1 [expr {$xjog + 0.2}] $y2
    rect m2 $xjog [expr {$y2 - 0.2}] $x2 [expr {$y2 + 0.2}]
}

# Stacked vias over a plate: via2 and via3 arrays inside the given area
proc stack_vias {x1 y1 x2 y2 top} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    if {$top >= 4} {
        rect m4 $x1 $y1 $x2 $y2
        rect via3 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }
}

# Generated cells, placed by their centre
proc place {cell cx cy {orient 0}} {
    load $cell
    if {[catch {property FIXED_BBOX} bbox] || $bbox eq ""} {
        select top cell
        set bbox [box values]
    }
    load [set ::top]
    set hw [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.0025}]
    set hh [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.0025}]
    if {$orient == 90} {
        lassign [list $hh $hw] hw hh
    }
    box values [grid [expr {$cx - $hw}]]um [grid [expr {$cy - $hh}]]um \
        [grid [expr {$cx - $hw}]]um [grid [expr {$cy - $hh}]]um
    if {$orient == 0} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
}

proc nfet_cell {w nf l} {
    set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] [list \
        w $w l $l nf $nf guard 1 full_metal 1 \
        viagr 90 viagl 90 viagt 90 viagb 90 \
        set_x_to_guard 1.0 set_y_to_guard 0.5]]
    magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}$params
}

proc res_cell {l} {
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $l guard 0]]
    magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$params
}

# Resistor length over its implant, and the offset of its terminal vias from the centre
proc res_length {l} { expr {$l + 2 * 2.28} }
proc res_via_near {l} { expr {$l / 2.0 + 0.4} }
proc res_via_far {l} { expr {$l / 2.0 + 1.7} }

# A resistor along x; returns the x of its west and east terminal vias (centres)
proc hres {l x0 y side} {
    set c [expr {$x0 + $side * [res_length $l] / 2.0}]
    place [res_cell $l] $c $y 90
    set near [res_via_near $l]
    set far [res_via_far $l]
    foreach end {-1 1} {
        set xa [expr {$c + $end * $near}]
        set xb [expr {$c + $end * $far}]
        rect m1 $xa [expr {$y - 0.18}] $xb [expr {$y + 0.18}]
        via1 $xa [expr {$y - 0.13}] $xb [expr {$y + 0.13}] h
    }
    set mid [expr {($near + $far) / 2.0}]
    return [list [expr {$c - $side * $mid}] [expr {$c + $side * $mid}]]
}

# A resistor along y, terminal vias drawn
proc vres {l x y} {
    place [res_cell $l] $x $y
    foreach end {-1 1} {
        set ya [expr {$y + $end * [res_via_near $l]}]
        set yb [expr {$y + $end * [res_via_far $l]}]
        rect m1 [expr {$x - 0.18}] $ya [expr {$x + 0.18}] $yb
        via1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb v
    }
}

# A DNW tie longer than the bank is split into an odd number of equal segments in series,
# folded downwards from the DNW's row, so that it ends on the rail side. LVS adds the segments'
# lengths back up.
proc tie_count {l span} {
    set count 1
    while {[res_length [expr {$l / $count}]] > $span} {
        incr count 2
    }
    return $count
}

proc tie_segment {l span} {
    expr {round(100.0 * $l / [tie_count $l $span]) / 100.0}
}

# Returns the inner terminal of the first segment and the outer terminal of the last
proc dnw_tie {l span x0 y side} {
    global res_pitch
    set count [tie_count $l $span]
    set segment [tie_segment $l $span]
    for {set k 0} {$k < $count} {incr k} {
        set yk [expr {$y - $k * $res_pitch}]
        lassign [hres $segment $x0 $yk $side] west east
        if {$k == 0} {
            set first $west
        } else {
            set x [expr {$k % 2 ? $east_previous : $west}]
            rect m2 [expr {$x - 0.13}] [expr {$yk - 0.13}] [expr {$x + 0.13}] [expr {$yk + $res_pitch + 0.13}]
        }
        set east_previous $east
    }
    return [list $first $east $yk]
}

# Half height of a device as its plates see it. Plates stay clear of the bank-side taps,
# which sit 1.48 um off the device's centre, however narrow its fingers.
proc strip_half {w} { expr {max($w / 2.0, 1.7)} }

# Half extents of a device's DNW, from its fingers
proc dnw_half_x {nf l} { expr {$nf * [finger_pitch $l] / 2.0 + 2.785} }
proc dnw_half_y {w} { expr {$w / 2.0 + 2.58} }

# One switch device in its own p-well and DNW. Gates are joined by a metal1 ring inside the
# body ring, even source/drain strips rise on metal2 to the plate above and odd ones fall to
# the plate below. Returns the start of the gate, body and DNW lines on the bank side.
proc device {cx cy side w nf l} {
    set pitch [finger_pitch $l]
    set hs [expr {$nf * $pitch / 2.0}]
    set hw [expr {$w / 2.0}]
    place [nfet_cell $w $nf $l] $cx $cy

    # source and drain strips
    set top [expr {$cy + [strip_half $w] + 1.45 + 0.5}]
    set bottom [expr {$cy - [strip_half $w] - 1.45 - 0.5}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx - $hs + $k * $pitch}]
        rect m1 [expr {$x - 0.13}] [expr {$cy - $hw}] [expr {$x + 0.13}] [expr {$cy + $hw}]
        via1 [expr {$x - 0.13}] [expr {$cy - $hw + 0.1}] [expr {$x + 0.13}] [expr {$cy + $hw - 0.1}] v
        if {$k % 2 == 0} {
            rect m2 [expr {$x - 0.13}] [expr {$cy - $hw + 0.05}] [expr {$x + 0.13}] $top
        } else {
            rect m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$cy + $hw - 0.05}]
        }
    }

    # gate ring
    set gx [expr {$hs + 0.63}]
    set gy [expr {$hw + 0.45}]
    rect m1 [expr {$cx - $gx}] [expr {$cy + $hw + 0.16}] [expr {$cx + $gx}] [expr {$cy + $gy}]
    rect m1 [expr {$cx - $gx}] [expr {$cy - $hw - 0.16}] [expr {$cx + $gx}] [expr {$cy - $gy}]
    foreach end {-1 1} {
        rect m1 [expr {$cx + $end * ($hs + 0.33)}] [expr {$cy - $gy}] [expr {$cx + $end * $gx}] [expr {$cy + $gy}]
    }

    # gate, body and DNW taps on the bank side
    set xg [expr {$cx + $side * ($hs + 0.48)}]
    set yg [expr {$cy + min(1.48, $hw + 0.2)}]
    via1 [expr {$xg - 0.13}] [expr {$yg - 0.13}] [expr {$xg + 0.13}] [expr {$yg + 0.13}] v

    set xb [expr {$cx + $side * ($hs + 1.145)}]
    rect m1 [expr {$xb - 0.18}] [expr {$cy - 0.23}] [expr {$xb + 0.18}] [expr {$cy + 0.23}]
    via1 [expr {$xb - 0.13}] [expr {$cy - 0.13}] [expr {$xb + 0.13}] [expr {$cy + 0.13}] v

    set hx [dnw_half_x $nf $l]
    set hy [dnw_half_y $w]
    box values [grid [expr {$cx - $hx}]]um [grid [expr {$cy - $hy}]]um \
        [grid [expr {$cx + $hx}]]um [grid [expr {$cy + $hy}]]um
    sky130::deep_nwell_draw
    set xw [expr {$cx + $side * ($hx + 0.03)}]
    set yw [expr {$cy - 1.48}]
    box values [grid [expr {$xw - 0.085}]]um [grid [expr {$yw - 0.5}]]um \
        [grid [expr {$xw + 0.085}]]um [grid [expr {$yw + 0.5}]]um
    sky130::mcon_draw vert
    rect m1 [expr {$xw - 0.18}] [expr {$yw - 0.56}] [expr {$xw + 0.18}] [expr {$yw + 0.56}]
    via1 [expr {$xw - 0.13}] [expr {$yw - 0.13}] [expr {$xw + 0.13}] [expr {$yw + 0.13}] v

    return [list $xg $yg $xb $cy $xw $yw]
}

# A column of devices joined drain to source by plates, with its resistor bank on one side
# (side 1 east, -1 west). Each tile is a dict of w nf l, the resistors rg rb rw, the control
# rail ctl, and rh where a resistor holds the device's drain and source together; each gap
# is a dict of the plate's name and, where it has one, the hold resistor to vss. Control
# rails are named from the bank outwards; vdd follows past the DNW ties, and vss is the
# outermost, over the bank's substrate tap. Returns the plates, the rails' x and the extent.
proc column {cx side ytop tiles gaps rails} {
    global res_pitch res_clearance rail_half rail_pitch

    # pitch and bank position
    set hxmax 0
    set pitch 0
    set span 0
    set rh 0
    foreach tile $tiles {
        set hxmax [expr {max($hxmax, [dnw_half_x [dict get $tile nf] [dict get $tile l]])}]
        set pitch [expr {max($pitch, 2 * [dnw_half_y [dict get $tile w]] + 6.3)}]
        set span [expr {max($span, [res_length [dict get $tile rg]], [res_length [dict get $tile rb]])}]
        if {[dict exists $tile rh]} {
            set rh [expr {max($rh, [dict get $tile rh])}]
            set pitch [expr {max($pitch, [res_length $rh] + 0.5)}]
        }
    }
    foreach gap $gaps {
        if {[dict exists $gap hold]} {
            set span [expr {max($span, [res_length [dict get $gap hold]] + 0.5)}]
        }
    }
    set xv [expr {$cx + $side * ($hxmax + 0.4 + $res_clearance + 0.635)}]
    set xh [expr {$xv + $side * (0.635 + 0.6)}]
    set xrail [expr {$xh + $side * ($span + 1.5)}]
    set railx {}
    set k 0
    foreach rail $rails {
        dict set railx $rail [expr {$xrail + $side * ($rail_half + $rail_pitch * $k)}]
        incr k
    }
    set rw_span 0
    foreach tile $tiles {
        set rw_span [expr {max($rw_span, [res_length [tie_segment [dict get $tile rw] $span]])}]
    }
    set past_ties [expr {$side * $xh + $rw_span + 1.5 + $rail_half}]
    set past_rails [expr {$side * $xrail + $rail_half + $rail_pitch * $k}]
    dict set railx vdd [expr {$side * max($past_ties, $past_rails)}]
    dict set railx vss [expr {[dict get $railx vdd] + $side * $rail_pitch}]

    # devices and their banks
    set n [llength $tiles]
    for {set k 0} {$k < $n} {incr k} {
        set tile [lindex $tiles $k]
        set cy [expr {$ytop - ($k + 0.5) * $pitch}]
        lassign [device $cx $cy $side [dict get $tile w] [dict get $tile nf] [dict get $tile l]] \
            xg yg xb yb xw yw
        if {[dict exists $tile rh]} {
            vres [dict get $tile rh] $xv $cy
        }
        set ygate [expr {$cy + $res_pitch}]
        set ydnw [expr {$cy - $res_pitch}]
        lassign [hres [dict get $tile rg] $xh $ygate $side] gate_west gate_east
        lassign [hres [dict get $tile rb] $xh $cy $side] body_west body_east
        lassign [dnw_tie [dict get $tile rw] $span $xh $ydnw $side] dnw_west dnw_east dnw_y
        set xjog [expr {$xw + $side * 0.6}]
        line2 $xg $yg $xjog $ygate $gate_west
        line2 $xb $yb $xjog $cy $body_west
        line2 $xw $yw $xjog $ydnw $dnw_west

        to_rail $gate_east $ygate [dict get $railx [dict get $tile ctl]] $side
        to_rail $body_east $cy [dict get $railx vss] $side
        to_rail $dnw_east $dnw_y [dict get $railx vdd] $side
    }

    # plates between the devices, with their hold resistors
    set plates {}
    for {set k 0} {$k <= $n} {incr k} {
        set gap [lindex $gaps $k]
        set yg [expr {$ytop - $k * $pitch}]
        set below [lindex $tiles [expr {min($k, $n - 1)}]]
        set above [lindex $tiles [expr {max($k - 1, 0)}]]
        set low [expr {$yg - $pitch / 2.0 + [strip_half [dict get $below w]] + 1.45}]
        set high [expr {$yg + $pitch / 2.0 - [strip_half [dict get $above w]] - 1.45}]

        # the plate's reach into the bank clears the DNW and the bank's rows on either side
        set rows_above [expr {[tie_count [dict get $above rw] $span] * $res_pitch + 0.7}]
        set rows_below [expr {$res_pitch + 0.7}]
        set low_bank [expr {$yg - $pitch / 2.0 + max([dnw_half_y [dict get $below w]] + 0.6, $rows_below)}]
        set high_bank [expr {$yg + $pitch / 2.0 - max([dnw_half_y [dict get $above w]] + 0.6, $rows_above)}]
        if {$k == 0} {
            set high [expr {2 * $yg - $low}]
            set high_bank [expr {2 * $yg - $low_bank}]
        }
        if {$k == $n} {
            set low [expr {2 * $yg - $high}]
            set low_bank [expr {2 * $yg - $high_bank}]
        }
        set x1 [expr {$cx - $hxmax}]
        set x2 [expr {$cx + $hxmax}]
        stack_vias $x1 $low $x2 $high 3

        set reach ""
        # A plate's hold resistor starts 0.5 um further out than the bank. Its implant would
        # otherwise merge with that of a vertical resistor ending at the plate into a sliver (rpm.1a).
        if {[dict exists $gap hold]} {
            lassign [hres [dict get $gap hold] [expr {$xh + $side * 0.5}] $yg $side] hold_west hold_east
            to_rail $hold_east $yg [dict get $railx vss] $side
            set reach [expr {$hold_west + $side * 0.35}]
        } elseif {$rh > 0} {
            set reach [expr {$xv + $side * 0.35}]
        }
        if {$reach ne ""} {
            rect m2 $cx $low_bank $reach $high_bank
        }
        lappend plates [dict get $gap name] [list $x1 $low $x2 $high $low_bank $high_bank]
    }

    # rails, and the substrate tap under vss
    set y1 [lindex [dict get $plates [dict get [lindex $gaps end] name]] 1]
    set y2 [lindex [dict get $plates [dict get [lindex $gaps 0] name]] 3]
    dict for {rail x} $railx {
        rect m3 [expr {$x - $rail_half}] $y1 [expr {$x + $rail_half}] $y2
    }
    substrate_tap [dict get $railx vss] $y1 $y2
    return [dict create plates $plates rails $railx top $y2 bottom $y1 \
        edge [expr {[dict get $railx vss] + $side * $rail_half}]]
}

# A metal2 line from a resistor's terminal to a rail, and the via onto the rail
proc to_rail {x y xrail side} {
    rect m2 $x [expr {$y - 0.2}] [expr {$xrail + $side * 0.35}] [expr {$y + 0.2}]
    via2 $xrail $y
}

# A p+ tap strip along y, carried up to a metal3 rail above it
proc substrate_tap {x y1 y2} {
    set ya [expr {$y1 + 0.5}]
    set yb [expr {$y2 - 0.5}]
    box values [grid [expr {$x - 0.085}]]um [grid $ya]um [grid [expr {$x + 0.085}]]um [grid $yb]um
    sky130::subconn_draw
    box values [grid [expr {$x - 0.085}]]um [grid [expr {$ya + 0.2}]]um \
        [grid [expr {$x + 0.085}]]um [grid [expr {$yb - 0.2}]]um
    sky130::mcon_draw vert
    rect m1 [expr {$x - 0.18}] [expr {$ya + 0.14}] [expr {$x + 0.18}] [expr {$yb - 0.14}]
    via1 [expr {$x - 0.13}] [expr {$ya + 0.3}] [expr {$x + 0.13}] [expr {$yb - 0.3}] v
    rect m2 [expr {$x - 0.3}] [expr {$ya + 0.25}] [expr {$x + 0.3}] [expr {$yb - 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$ya + 0.35}] [expr {$x + 0.15}] [expr {$yb - 0.35}]
}

# A label on a drawn shape of the top cell, as a port when index is given
proc port_label {name layer x1 y1 x2 y2 {index ""}} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# Labels on the middle of a plate and of a rail
proc plate_label {name plate {index ""}} {
    lassign $plate x1 low x2 high
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($low + $high) / 2.0}]
    port_label $name m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] $index
}

proc rail_label {name x y1 y2 {index ""}} {
    global rail_half
    set y [expr {($y1 + $y2) / 2.0}]
    set half [expr {$rail_half - 0.1}]
    port_label $name m3 [expr {$x - $half}] [expr {$y - 0.5}] [expr {$x + $half}] [expr {$y + 0.5}] $index
}

# Top cells: blocks read from their GDS, placed by the lower left corner of their bounding boxes,
# and found by their labels

proc via {kind x y half} {
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::${kind}_draw
}

proc bbox_of {cell} {
    load $cell
    select top cell
    lmap value [box values] {expr {$value * 0.005}}
}

# A cell's label as x1 y1 x2 y2 in its own um
proc label_of {cell name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    set found [lmap value [box values] {expr {$value * 0.005}}]
    if {$found eq {0.0 0.0 0.0 0.0}} { error "no label $name in $cell" }
    return $found
}

proc centre_of {area} {
    lassign $area x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

proc place_corner {cell x y} {
    set bbox [bbox_of $cell]
    load [set ::top]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell
    return $bbox
}

# Antenna match footprint

# The kit draws ind_05_125 as its test coil 2: an octagon 265 um across, with both terminal tabs
# 5 um out on one side, which faces the switch. The band between the coil and the switch is kept
# clear of the switch's shapes and takes the MIM capacitor and the coil's two leads.
set coil_across 265.0
set coil_depth 270.0
set coil_keepout 30.0

# The coil's box, its tabs towards the switch's edge on side n, e or w, centred at along
proc coil_box {side edge along} {
    global coil_across coil_depth coil_keepout
    set half [expr {$coil_across / 2.0}]
    switch $side {
        n { list [expr {$along - $half}] [expr {$edge + $coil_keepout}] \
                [expr {$along + $half}] [expr {$edge + $coil_keepout + $coil_depth}] }
        e { list [expr {$edge + $coil_keepout}] [expr {$along - $half}] \
                [expr {$edge + $coil_keepout + $coil_depth}] [expr {$along + $half}] }
        w { list [expr {$edge - $coil_keepout - $coil_depth}] [expr {$along - $half}] \
                [expr {$edge - $coil_keepout}] [expr {$along + $half}] }
        default { error "no coil side $side" }
    }
}

# The reserved area is marked with the fill block, a layer that makes no mask and that the chip's
# metal fill must keep out of under the coil anyway. Magic locks that layer, so it is unlocked for
# the paint. Magic leaves it out of the cell's bounding box, so the areas are kept for the boundary.
# Magic's DRC reads the fill block back as metal obstruction and checks metal spacing against it,
# so the mark stops 2 um (over met5's 1.6 um spacing) short of the switch.
set reserved {}
set reserve_clearance 2.0

proc reserve {name x1 y1 x2 y2} {
    tech unlock fillblock
    rect fillblock $x1 $y1 $x2 $y2
    lappend ::reserved [box values]
    puts "[set ::top]: $name area [format {%.2f %.2f %.2f %.2f} $x1 $y1 $x2 $y2],\
        [format {%.2f x %.2f um} [expr {$x2 - $x1}] [expr {$y2 - $y1}]]"
}

# The cell's boundary (prBoundary in the GDS) takes in the drawn cell and the reserved areas
proc fix_boundary {} {
    select top cell
    set bbox [box values]
    foreach area $::reserved {
        set bbox [list {*}[lmap low [lrange $bbox 0 1] new [lrange $area 0 1] {expr {min($low, $new)}}] \
            {*}[lmap high [lrange $bbox 2 3] new [lrange $area 2 3] {expr {max($high, $new)}}]]
    }

    # Once a GDS read has halved Magic's grid, the property stores twice the value it is given and
    # the GDS gets it so, so the value is scaled back by what was stored, rounded outwards.
    property FIXED_BBOX $bbox
    set stored [property FIXED_BBOX]
    set scale [expr {double([lindex $stored 2] - [lindex $stored 0]) / ([lindex $bbox 2] - [lindex $bbox 0])}]
    if {$scale != 1.0} {
        lassign $bbox x1 y1 x2 y2
        property FIXED_BBOX [list [expr {int(floor($x1 / $scale))}] [expr {int(floor($y1 / $scale))}] \
            [expr {int(ceil($x2 / $scale))}] [expr {int(ceil($y2 / $scale))}]]
    }
    lassign [lmap value $bbox {expr {$value * 0.005}}] x1 y1 x2 y2
    puts [format "%s: boundary %.2f %.2f %.2f %.2f, %.2f x %.2f um, %.0f um2" [set ::top] \
        $x1 $y1 $x2 $y2 [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
}
