# Drawing procedures of the control drivers: kit transistors and poly resistors in rows

# Every coordinate is in Magic's internal unit of 5 nm, so 200 make a micron. The drawing script
# sets top (its cell), out (the build folder) and sizes (from read_devices) before it calls these.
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

# Devices of one subcircuit by instance name: parameters (nf 1 unless given), nodes and model
proc read_devices {path subckt} {
    set devices [dict create]
    set fh [open $path]
    set inside 0
    while {[gets $fh line] >= 0} {
        if {[string match -nocase ".subckt $subckt *" $line]} { set inside 1; continue }
        if {[string match -nocase ".ends*" $line]} { set inside 0 }
        if {!$inside || ![string match -nocase "X*" $line]} continue
        set params [dict create nf 1]
        set nodes {}
        foreach word [lrange $line 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        dict set params model [lindex $nodes end]
        dict set params nodes [lrange $nodes 0 end-1]
        dict set devices [string toupper [lindex $line 0]] $params
    }
    close $fh
    return $devices
}

proc require_devices {path names} {
    foreach name $names {
        if {![dict exists $::sizes $name]} { puts stderr "$path has no $name"; exit 1 }
    }
}

# Magic keeps no list of a generated cell's shapes, so each one is saved and its file read back.
proc cell_rects {cell} {
    global out top
    if {![file exists $out/cells/$top/$cell.mag]} {
        file mkdir $out/cells/$top
        cellname filepath $cell $out/cells/$top
        load $cell
        save
        load $top
    }
    set rects [dict create]
    set layer ""
    set fh [open $out/cells/$top/$cell.mag]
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
    if {[string match *pfet* [dict get $s model]]} {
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

# resistors
# A resistor longer than the longest segment is split into equal series segments. Each extra
# segment adds the kit's end resistance (590 ohm, 2 to 3 % of each delay resistor of the
# drivers), which the extraction carries. The segments are not shortened to make up for it,
# because LVS compares the summed length within 1 % and four end lengths (2.1 um) are more than
# that. ring overrides the generator's guard-ring parameters.
proc make_resistor {name longest {ring {}}} {
    global sizes
    set l [dict get $sizes $name l]
    set count [expr {int(ceil($l / $longest))}]
    set segment [expr {round(100.0 * $l / $count) / 100.0}]
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list l $segment guard 1 viagt 100 viagb 100] $ring]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$params]
    set rects [cell_rects $cell]
    set head [lindex [lsort -index 1 -integer -decreasing [dict get $rects xpolycontact]] 0]
    return [dict create cell $cell count $count bbox [dict get $rects bbox] \
        head_middle [expr {([lindex $head 1] + [lindex $head 3]) / 2}]]
}

proc place {device cx cy} {
    lassign [dict get $device bbox] x1 y1 x2 y2
    box values [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x1}] [expr {$cy + $y1}]
    getcell [dict get $device cell]
    dict set device cx $cx
    dict set device cy $cy
    return $device
}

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
# A single finger can be flipped to put its drain on the west.
proc columns {device toward_rail {flip 0}} {
    set cx [dict get $device cx]
    set cy [dict get $device cy]
    set offset [expr {[dict get $device half] - 36}]
    set sources {}
    set drains {}
    set k 0
    set order [dict get $device columns]
    if {$flip} { set order [lreverse $order] }
    foreach column $order {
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

proc port_label {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
