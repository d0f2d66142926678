# Extracted core with its well junctions as the kit's diodes, sized from the drawn wells

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require meas

# GDS records

proc gds_real {bytes} {
    binary scan $bytes cu8 parts
    set first [lindex $parts 0]
    set mantissa 0
    foreach part [lrange $parts 1 end] {
        set mantissa [expr {$mantissa * 256 + $part}]
    }
    set value [expr {$mantissa / 2.0**56 * 16.0**(($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

# Structures as {name {shapes refs}}: a shape is {layer points}, a ref is {cell transforms}
proc read_gds {path layers} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set position 0
    set cells [dict create]
    set micron {}
    set ended 0
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucucu length type kind
        if {$length < 4 || $position + $length > $size} {
            error "$path: broken record at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length
        switch -- $type {
            3 { set micron [expr {[gds_real [string range $body 8 15]] * 1e6}] }
            5 { set element {} }
            6 {
                set name [string trimright $body \0]
                dict set cells $name {{} {}}
            }
            8 - 9 - 10 - 11 - 45 {
                set element [dict create kind $type layer {} strans 0 mag 1.0 angle 0.0 colrow {1 1}]
            }
            13 { binary scan $body S layer; dict set element layer $layer }
            14 - 46 { binary scan $body S datatype; dict set element layer "[dict get $element layer]/$datatype" }
            16 { binary scan $body I* xy; dict set element xy $xy }
            18 { dict set element cell [string trimright $body \0] }
            19 { binary scan $body S2 colrow; dict set element colrow $colrow }
            26 { binary scan $body Su strans; dict set element strans $strans }
            27 { dict set element mag [gds_real $body] }
            28 { dict set element angle [gds_real $body] }
            17 { add_element cells $name $element $layers $path }
            4 { set ended 1; break }
        }
    }
    if {!$ended || $micron eq ""} {
        error "$path is cut short: no [expr {$ended ? {UNITS} : {ENDLIB}}] record"
    }
    return [list $cells $micron]
}

proc add_element {cellsVar name element layers path} {
    upvar 1 $cellsVar cells
    lassign [dict get $cells $name] shapes refs
    set kind [dict get $element kind]
    set layer [dict get $element layer]
    if {$kind in {8 45}} {
        if {$layer ni $layers} return
        set xy [dict get $element xy]
        if {![manhattan $xy]} {
            error "$path: a shape on $layer in $name is not Manhattan"
        }
        lappend shapes [list $layer [lrange $xy 0 end-2]]
    } elseif {$kind == 9} {
        if {$layer in $layers} {
            error "$path: a path on $layer in $name: only boundaries are read"
        }
        return
    } else {
        lappend refs [list [dict get $element cell] [placements $element $path]]
    }
    dict set cells $name [list $shapes $refs]
}

proc manhattan {xy} {
    foreach {x1 y1} [lrange $xy 0 end-2] {x2 y2} [lrange $xy 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {
            return 0
        }
    }
    return 1
}

# Affine transforms {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty
proc placements {element path} {
    set angle [dict get $element angle]
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        error "$path: a reference to [dict get $element cell] is turned by $angle degrees"
    }
    set cos [lindex {1 0 -1 0} [expr {$quarter % 4}]]
    set sin [lindex {0 1 0 -1} [expr {$quarter % 4}]]
    set mag [dict get $element mag]
    set flip [expr {[dict get $element strans] & 0x8000 ? -1 : 1}]
    set a [expr {$mag * $cos}]
    set b [expr {-$mag * $sin * $flip}]
    set c [expr {$mag * $sin}]
    set d [expr {$mag * $cos * $flip}]
    lassign [dict get $element xy] x0 y0 x1 y1 x2 y2
    if {[dict get $element kind] == 10} {
        return [list [list $a $b $c $d $x0 $y0]]
    }
    lassign [dict get $element colrow] columns rows
    set list {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set tx [expr {$x0 + $i * ($x1 - $x0) / double($columns) + $j * ($x2 - $x0) / double($rows)}]
            set ty [expr {$y0 + $i * ($y1 - $y0) / double($columns) + $j * ($y2 - $y0) / double($rows)}]
            lappend list [list $a $b $c $d $tx $ty]
        }
    }
    return $list
}

proc compose {outer inner} {
    lassign $outer a b c d tx ty
    lassign $inner e f g h ux uy
    list [expr {$a * $e + $b * $g}] [expr {$a * $f + $b * $h}] \
        [expr {$c * $e + $d * $g}] [expr {$c * $f + $d * $h}] \
        [expr {$a * $ux + $b * $uy + $tx}] [expr {$c * $ux + $d * $uy + $ty}]
}

# Every well shape under cell, in the top cell's frame
proc flatten {cells name transform} {
    lassign [dict get $cells $name] shapes refs
    set found {}
    lassign $transform a b c d tx ty
    foreach shape $shapes {
        lassign $shape layer xy
        lappend found [list $layer [lmap {x y} $xy {
            list [expr {round($a * $x + $b * $y + $tx)}] [expr {round($c * $x + $d * $y + $ty)}]
        }]]
    }
    foreach ref $refs {
        lassign $ref child transforms
        if {![dict exists $cells $child]} {
            error "$name refers to $child, which the GDS does not hold"
        }
        foreach inner $transforms {
            lappend found {*}[flatten $cells $child [compose $transform $inner]]
        }
    }
    return $found
}

# Wells

proc bbox {points} {
    set xs [lmap point $points {lindex $point 0}]
    set ys [lmap point $points {lindex $point 1}]
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

proc overlaps {one two} {
    lassign $one x1 y1 x2 y2
    lassign $two u1 v1 u2 v2
    expr {$x1 <= $u2 && $u1 <= $x2 && $y1 <= $v2 && $v1 <= $y2}
}

# Ray to the east: a Manhattan polygon holds a point off its edges when it crosses an odd count
proc inside {points x y} {
    set count 0
    foreach one $points two [concat [lrange $points 1 end] [lrange $points 0 0]] {
        lassign $one x1 y1
        lassign $two x2 y2
        if {$x1 == $x2 && $x1 > $x && ($y1 > $y) != ($y2 > $y)} {
            incr count
        }
    }
    expr {$count % 2}
}

# Area and perimeter of the cells in a set, on a grid of xs and ys
proc measure {grid xs ys} {
    set area 0
    set perimeter 0
    foreach cell [dict keys $grid] {
        lassign $cell i j
        set width [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        set height [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
        set area [expr {$area + $width * $height}]
        foreach {di dj length} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
            if {![dict exists $grid [list [expr {$i + $di}] [expr {$j + $dj}]]]} {
                incr perimeter $length
            }
        }
    }
    list $area $perimeter
}

proc pieces {grid} {
    set left $grid
    set found {}
    while {[dict size $left]} {
        set seed [lindex [dict keys $left] 0]
        set piece [dict create $seed 1]
        dict unset left $seed
        set queue [list $seed]
        while {[llength $queue]} {
            lassign [lindex $queue 0] i j
            set queue [lrange $queue 1 end]
            foreach next [list [list [expr {$i - 1}] $j] [list [expr {$i + 1}] $j] \
                    [list $i [expr {$j - 1}]] [list $i [expr {$j + 1}]]] {
                if {[dict exists $left $next]} {
                    dict unset left $next
                    dict set piece $next 1
                    lappend queue $next
                }
            }
        }
        lappend found $piece
    }
    return $found
}

# The DNW net's name as signoff writes an unlabelled well: Magic's corner, in um
proc dnw_net {x y micron} {
    set words [lmap value [list $x $y] {
        format %.9g [expr {round($value * $micron * 1000.0) / 1000.0}]
    }]
    set name "well@([join $words ,])dw"
    string trim [regsub -all {[^\w!\[\]]+} [string map {- n} $name] _] _
}

# One dict a DNW: net, pw_area, pw_perim, dnw_area, dnw_perim (um)
# The p-well is the part of a DNW that no n-well covers.
proc drawn_wells {path cell} {
    lassign [read_gds $path {64/18 64/20}] cells micron
    if {![dict exists $cells $cell]} {
        error "$path holds no cell $cell"
    }
    set shapes [flatten $cells $cell {1 0 0 1 0 0}]
    set dnws [lmap shape $shapes {if {[lindex $shape 0] ne "64/18"} continue; lindex $shape 1}]
    set nwells [lmap shape $shapes {if {[lindex $shape 0] ne "64/20"} continue; lindex $shape 1}]
    if {![llength $dnws]} {
        error "$path: $cell holds no DNW (64/18)"
    }

    # DNW shapes that touch form one well
    set groups {}
    foreach points $dnws {
        set box [bbox $points]
        set joined [list $points]
        set kept {}
        foreach group $groups {
            lassign $group members extent
            if {[overlaps $box $extent]} {
                lappend joined {*}$members
                set box [bbox [concat {*}$joined]]
            } else {
                lappend kept $group
            }
        }
        set groups [linsert $kept end [list $joined $box]]
    }

    set wells {}
    set area_unit [expr {$micron * $micron}]
    foreach group $groups {
        lassign $group members extent
        lassign $extent x1 y1 x2 y2
        set covers [lmap points $nwells {
            if {![overlaps [bbox $points] $extent]} continue
            set points
        }]
        set xs [list $x1 $x2]
        set ys [list $y1 $y2]
        foreach points [concat $members $covers] {
            foreach point $points {
                lassign $point x y
                if {$x > $x1 && $x < $x2} { lappend xs $x }
                if {$y > $y1 && $y < $y2} { lappend ys $y }
            }
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]

        set dnw [dict create]
        set pwell [dict create]
        for {set i 0} {$i < [llength $xs] - 1} {incr i} {
            for {set j 0} {$j < [llength $ys] - 1} {incr j} {
                set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
                set y [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
                set in_dnw 0
                foreach points $members {
                    if {[inside $points $x $y]} { set in_dnw 1; break }
                }
                if {!$in_dnw} continue
                dict set dnw [list $i $j] 1
                set in_nwell 0
                foreach points $covers {
                    if {[inside $points $x $y]} { set in_nwell 1; break }
                }
                if {!$in_nwell} {
                    dict set pwell [list $i $j] 1
                }
            }
        }
        set where "the DNW at ([expr {$x1 * $micron}], [expr {$y1 * $micron}]) um"
        if {[llength [pieces $dnw]] != 1} {
            error "$where is not one piece"
        }
        set count [llength [pieces $pwell]]
        if {$count != 1} {
            error "$where holds $count p-wells, not one"
        }
        lassign [measure $dnw $xs $ys] dnw_area dnw_perim
        lassign [measure $pwell $xs $ys] pw_area pw_perim
        lappend wells [dict create net [dnw_net $x1 $y1 $micron] \
            pw_area [expr {$pw_area * $area_unit}] pw_perim [expr {$pw_perim * $micron}] \
            dnw_area [expr {$dnw_area * $area_unit}] dnw_perim [expr {$dnw_perim * $micron}]]
    }
    return $wells
}

# Netlist

proc spice_number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])?} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "capacitor value '$text' is not a number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} [string tolower $suffix]]
    expr {$mantissa * $scale}
}

# A net's name without the piece that an RC extraction adds
proc base {node} {
    regsub {__.*$} $node {}
}

proc read_netlist {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set start [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        error "$path holds no .subckt $cell"
    }
    set end [lsearch -start $start -regexp -nocase $lines {^\s*\.ends}]
    if {$end < 0} {
        error "$path: .subckt $cell has no .ends"
    }
    return [list $lines $start $end]
}

# Writing

proc diode_line {name anode cathode model area perim} {
    format "%s %s %s sky130_fd_pr__model__parasitic__diode_%s area=%.6g perim=%.6g" \
        $name $anode $cathode $model $area $perim
}

meas::run_post diode_form {
    set options [meas::parse_options $argv {
        {netlist {} required}
        {gds {} required}
        {out {} required}
        {cell sw_core {}}
        {substrate vss {}}
    }]
    set cell [dict get $options cell]
    set substrate [dict get $options substrate]
    set path [dict get $options netlist]

    set wells [drawn_wells [dict get $options gds] $cell]
    lassign [read_netlist $path $cell] lines start end

    # capacitors, bodies and names
    set capacitors {}
    set bodies {}
    set names {}
    set nets {}
    for {set index $start} {$index < $end} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        set first [string tolower [string index [lindex $words 0] 0]]
        if {$first ni {c x r m d}} continue
        dict set names [string tolower [lindex $words 0]] 1
        set nodes [lmap word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            set word
        }]
        if {$first eq "x"} {
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            if {[string match -nocase *nfet* $model]} {
                dict set bodies [base [lindex $nodes 3]] 1
            }
        } else {
            set nodes [lrange $nodes 0 1]
        }
        if {$first eq "c"} {
            lappend capacitors [list $index [lindex $words 0] {*}$nodes [spice_number [lindex $words 3]]]
        }
        foreach node $nodes {
            dict set nets [base $node] 1
        }
    }
    dict unset bodies $substrate

    # every drawn DNW is a net of the netlist, and every such net is drawn
    set drawn [lmap well $wells {dict get $well net}]
    set missing [lmap net $drawn {if {[dict exists $nets $net]} continue; set net}]
    if {[llength $missing]} {
        error "$path has no net for the drawn DNW: [join $missing {, }]"
    }
    set stray [lmap net [dict keys $nets] {
        if {![regexp {^well_.*_dw$} $net] || $net in $drawn} continue
        set net
    }]
    if {[llength $stray]} {
        error "$path has DNW nets that the GDS does not draw: [join $stray {, }]"
    }

    # the capacitors of each well
    set replaced {}
    set report {}
    foreach well $wells {
        set dnw [dict get $well net]
        set junctions {pw2dn {} ps2dn {}}
        set pwells {}
        foreach capacitor $capacitors {
            lassign $capacitor index name one two farads
            if {[base $one] eq $dnw} {
                lassign [list $two $one] one two
            } elseif {[base $two] ne $dnw} {
                continue
            }
            if {[base $one] eq $substrate} {
                dict lappend junctions ps2dn [list $index $name $one $two $farads]
            } elseif {[dict exists $bodies [base $one]]} {
                dict lappend pwells [base $one] [list $index $name $one $two $farads]
            }
        }

        # Magic also couples a DNW to the body of a device in the next column, by a few aF
        # across the DNW spacing. The body that holds nearly all of the capacitance is the
        # DNW's own p-well, and the coupling to any other stays a capacitor.
        set own ""
        set most 0.0
        set sum 0.0
        dict for {body list} $pwells {
            set farads 0.0
            foreach junction $list {
                set farads [expr {$farads + [lindex $junction 4]}]
            }
            set sum [expr {$sum + $farads}]
            if {$own eq "" || $farads > $most} {
                set own $body
                set most $farads
            }
        }
        if {$own eq "" || $most < 0.99 * $sum} {
            error "$dnw has capacitors to [dict size $pwells] transistor bodies ([join [dict keys $pwells] {, }]), not one"
        }
        dict set junctions pw2dn [dict get $pwells $own]
        set pwells [dict create $own 1]
        if {![llength [dict get $junctions ps2dn]]} {
            error "$dnw has no capacitor to $substrate"
        }

        # An RC extraction splits a junction into several capacitors, so each gets the share
        # of area and perimeter that its capacitance has.
        foreach model {pw2dn ps2dn} prefix {pw dnw} {
            set total 0.0
            foreach junction [dict get $junctions $model] {
                set total [expr {$total + [lindex $junction 4]}]
            }
            if {$total <= 0} {
                error "$dnw: the $model capacitors add up to $total F"
            }
            set area [dict get $well ${prefix}_area]
            set perim [dict get $well ${prefix}_perim]
            set piece 0
            foreach junction [dict get $junctions $model] {
                lassign $junction index name anode cathode farads
                set diode X${own}_$model[incr piece]
                if {[dict exists $names [string tolower $diode]]} {
                    error "$path already has an element named $diode"
                }
                set share [expr {$farads / $total}]
                dict set replaced $index [diode_line $diode $anode $cathode $model \
                    [expr {$area * $share}] [expr {$perim * $share}]]
            }
            lappend report [format "%-28s %-16s %s %3d capacitors %8.2f fF, area %8.2f um2, perim %7.2f um" \
                $dnw [lindex [dict keys $pwells] 0] $model [llength [dict get $junctions $model]] \
                [expr {$total * 1e15}] $area $perim]
        }
    }

    # the copy, written whole or not at all
    set out [dict get $options out]
    set text {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[dict exists $replaced $index]} {
            lappend text [dict get $replaced $index]
        } else {
            lappend text [lindex $lines $index]
        }
    }
    file mkdir [file dirname $out]
    set channel [open $out.part w]
    puts $channel "* $cell with its well junctions as the kit's diodes, from [file tail $path]"
    puts -nonewline $channel [join $text \n]
    close $channel
    file rename -force $out.part $out
    puts [join $report \n]
    puts "$out: [dict size $replaced] capacitors replaced in [llength $wells] wells"
}
