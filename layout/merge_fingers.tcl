# Merged form of an extracted netlist: one nfet instance per drawn device, wiring kept
#
# Usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED ?SMALLEST_COUPLING? ?substrate=NET? ?ideal=NET,...? ?quiet=NET,...?
#
# The fingers of a device (same gate, body, drain and source nets) become one instance with
# nf. Their terminal pieces are shorted together, and every other wiring node is removed by
# star-mesh elimination, which keeps the resistance between the remaining nodes exact at DC.
# A removed node's capacitance goes to its neighbours in proportion to their conductance.
# A coupling capacitor between two nets under SMALLEST_COUPLING farads (default 0, none) is
# written as the same capacitance from each of its two nodes to vss, which keeps every net's
# total. Capacitors between pieces of one net stay. With substrate=NET (a port) the substrate pin
# of every poly resistor is tied to that port, with ideal=NET,... every piece of those nets is one
# node, without wiring resistance, and with quiet=NET,... every coupling to those nets goes to vss
# as the small ones do.

proc net_of {node} {
    set cut [string first "__" $node]
    expr {$cut < 0 ? $node : [string range $node 0 [expr {$cut - 1}]]}
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED ?SMALLEST_COUPLING? ?substrate=NET? ?ideal=NET,...? ?quiet=NET,...?"
    exit 1
}
lassign $argv input output smallest_coupling
set substrate ""
set ideal {}
set quiet {}
foreach option [lrange $argv 3 end] {
    if {[regexp {^substrate=(\S+)$} $option -> substrate]} continue
    if {[regexp {^(ideal|quiet)=(\S+)$} $option -> kind nets]} {
        set $kind [split $nets ,]
        continue
    }
    puts stderr "option '$option' is none of substrate=NET, ideal=NET,... and quiet=NET,..."
    exit 1
}
if {$smallest_coupling eq ""} {
    set smallest_coupling 0.0
}
if {![string is double -strict $smallest_coupling] || $smallest_coupling < 0} {
    puts stderr "smallest coupling '$smallest_coupling' is not a capacitance in farads"
    exit 1
}

# Symmetric sums in two arrays of dicts: adjacent (siemens) and capacitance (farads)
proc add_to {table a b value} {
    upvar #0 $table sums
    if {$a eq $b} return
    foreach {x y} [list $a $b $b $a] {
        if {![info exists sums($x)]} { set sums($x) {} }
        if {[dict exists $sums($x) $y]} {
            dict set sums($x) $y [expr {[dict get $sums($x) $y] + $value}]
        } else {
            dict set sums($x) $y $value
        }
    }
}
proc add_conductance {a b g} { add_to adjacent $a $b $g }
proc add_capacitance {a b c} { add_to capacitance $a $b $c }

# Read
set file [open $input]
set lines [split [read $file] \n]
close $file

set header ""
set others {}
set fingers {}
set resistors {}
set capacitors {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $ideal] > 0} {
        set words [lmap word $words {
            expr {[net_of $word] in $ideal ? [net_of $word] : $word}
        }]
    }
    if {[llength $words] == 0 || [string index $line 0] eq "*"} continue
    set first [string tolower [lindex $words 0]]
    switch -glob -- $first {
        .subckt { set header $line }
        .ends { }
        r* { lappend resistors $words }
        c* { lappend capacitors $words }
        x* {
            if {[lindex $words 5] eq "sky130_fd_pr__nfet_01v8"} {
                lappend fingers $words
            } elseif {$substrate ne "" && [string match sky130_fd_pr__res_high_po* [lindex $words 4]]} {
                # Magic puts each resistor's substrate pin on a node of its own in the vss
                # wiring, and the elimination then meshes them all densely. The pin carries only
                # the resistor's capacitance to the substrate, whose resistance Magic does not model.
                lappend others [lreplace $words 3 3 $substrate]
            } else {
                lappend others $words
            }
        }
        default {
            puts stderr "$input: line not understood: $line"
            exit 1
        }
    }
}
if {$header eq "" || [llength $fingers] == 0} {
    puts stderr "$input: no subcircuit with nfet_01v8 fingers"
    exit 1
}
set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
if {$substrate ne "" && $substrate ni $ports} {
    puts stderr "$input: no port $substrate for the resistors' substrate pins"
    exit 1
}
foreach net $ideal {
    if {$net ni $ports} {
        puts stderr "$input: no port $net to make ideal"
        exit 1
    }
}
set named {}
foreach words [concat $fingers $others $resistors $capacitors] {
    foreach word [lrange $words 1 end] { dict set named [net_of $word] 1 }
}
foreach net $quiet {
    if {![dict exists $named $net]} {
        puts stderr "$input: no net $net to make quiet"
        exit 1
    }
}

# Terminal groups
# Each device has one group per net for its terminal pieces. A node that is a terminal of two
# devices joins their groups, because Magic gives one name to a tap that serves several devices
# (the driver's nfets share their substrate taps in the top cell).
set parent {}
set member {}
proc root {group} {
    global parent
    while {[dict get $parent $group] ne $group} { set group [dict get $parent $group] }
    return $group
}
proc join_groups {first second} {
    global parent
    set first [root $first]
    set second [root $second]
    if {$first ne $second} { dict set parent $second $first }
}

# Fingers to devices
set devices {}
foreach words $fingers {
    lassign $words name drain gate source body
    set params {}
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        dict set params $key $value
    }
    set nets [lsort [list [net_of $drain] [net_of $source]]]
    set key [list {*}$nets [net_of $gate] [net_of $body] [dict get $params l]]
    if {![dict exists $devices $key]} {
        set index [dict size $devices]
        dict set devices $key [dict create index $index nf 0 w 0 \
            ad 0 pd 0 as 0 ps 0 l [dict get $params l]]
    }
    set device [dict get $devices $key]
    set index [dict get $device index]
    if {[net_of $drain] ne [lindex $nets 0]} {
        lassign [list $source $drain] drain source
        lassign [list [dict get $params as] [dict get $params ps] [dict get $params ad] [dict get $params pd]] \
            ad pd as ps
    } else {
        lassign [list [dict get $params ad] [dict get $params pd] [dict get $params as] [dict get $params ps]] \
            ad pd as ps
    }
    dict incr device nf
    foreach {field value} [list w [dict get $params w] ad $ad pd $pd as $as ps $ps] {
        dict set device $field [expr {[dict get $device $field] + $value}]
    }
    dict set devices $key $device
    foreach node [list $drain $gate $source $body] {
        set group "[net_of $node]__m$index"
        if {![dict exists $parent $group]} { dict set parent $group $group }
        if {[dict exists $member $node]} {
            join_groups [dict get $member $node] $group
        } else {
            dict set member $node $group
        }
    }
}

# A terminal that holds the net's bare name keeps it, so that benches can probe inner nets
set group_name {}
dict for {group -} $parent {
    set top [root $group]
    dict set group_name $top $top
}
dict for {node group} $member {
    if {$node eq [net_of $node]} { dict set group_name [root $group] $node }
}
set shorted {}
dict for {node group} $member {
    dict set shorted $node [dict get $group_name [root $group]]
}
proc terminal {net index} {
    global group_name
    dict get $group_name [root "${net}__m$index"]
}

proc node {name} {
    global shorted
    if {[dict exists $shorted $name]} { return [dict get $shorted $name] }
    return $name
}

# Wiring graph
array set adjacent {}
array set capacitance {}
foreach words $resistors {
    set value [lindex $words 3]
    if {$value <= 0} {
        puts stderr "$input: resistor [lindex $words 0] of $value ohm"
        exit 1
    }
    add_conductance [node [lindex $words 1]] [node [lindex $words 2]] [expr {1.0 / $value}]
}
foreach words $capacitors {
    add_capacitance [node [lindex $words 1]] [node [lindex $words 2]] [lindex $words 3]
}

# Nodes that stay: ports, labelled net names, device terminals
set keep {}
foreach port $ports { dict set keep $port 1 }
foreach node [dict values $shorted] { dict set keep $node 1 }
foreach words $others {
    foreach word [lrange $words 1 end] {
        if {[string match *=* $word]} break
        dict set keep $word 1
    }
}
foreach node [array names adjacent] {
    if {[net_of $node] eq $node} { dict set keep $node 1 }
}

# Star-mesh elimination, fewest neighbours first, one net at a time
set by_net {}
foreach node [array names adjacent] {
    if {![dict exists $keep $node]} { dict lappend by_net [net_of $node] $node }
}
dict for {net nodes} $by_net {
    set left [lsort $nodes]
    while {[llength $left] > 0} {
        set best 0
        set fewest [dict size $adjacent([lindex $left 0])]
        for {set k 1} {$k < [llength $left]} {incr k} {
            set degree [dict size $adjacent([lindex $left $k])]
            if {$degree < $fewest} { set best $k; set fewest $degree }
        }
        set victim [lindex $left $best]
        set left [lreplace $left $best $best]

        set links $adjacent($victim)
        unset adjacent($victim)
        set total 0.0
        dict for {other g} $links {
            set total [expr {$total + $g}]
            dict unset adjacent($other) $victim
        }
        set others_list [dict keys $links]
        set count [llength $others_list]
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $others_list $i]
            set ga [dict get $links $a]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $others_list $j]
                add_conductance $a $b [expr {$ga * [dict get $links $b] / $total}]
            }
        }
        if {[info exists capacitance($victim)]} {
            set charges $capacitance($victim)
            unset capacitance($victim)
            dict for {other c} $charges {
                dict unset capacitance($other) $victim
                if {$count == 0} continue
                dict for {a ga} $links {
                    add_capacitance $a $other [expr {$c * $ga / $total}]
                }
            }
        }
    }
}

# Write
set out [open $output w]
puts $out "* $input with fingers merged, wiring reduced"
puts $out $header

dict for {key device} $devices {
    lassign $key drain source gate body
    set index [dict get $device index]
    set format {XM%d %s %s %s %s sky130_fd_pr__nfet_01v8 l=%s w=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g}
    puts $out [format $format $index [terminal $drain $index] [terminal $gate $index] \
        [terminal $source $index] [terminal $body $index] [dict get $device l] [dict get $device w] [dict get $device nf] \
        [dict get $device ad] [dict get $device as] [dict get $device pd] [dict get $device ps]]
}
foreach words $others {
    puts $out [join $words]
}

set count 0
foreach a [lsort [array names adjacent]] {
    dict for {b g} $adjacent($a) {
        if {[string compare $a $b] < 0} {
            puts $out [format "Rw%d %s %s %.6g" [incr count] $a $b [expr {1.0 / $g}]]
        }
    }
}
# Small couplings to ground
# Magic's coupling capacitors tie the nets densely together, and the matrix factoring is most of
# a transient's time, so the smallest go to vss, and every coupling to a quiet net. A quiet net
# (a supply or a driven enable) is held at AC ground by its source.
set grounded 0
if {$smallest_coupling > 0 || [llength $quiet] > 0} {
    if {"vss" ni $ports} {
        puts stderr "$input: no vss port to take the small couplings"
        exit 1
    }
    set small {}
    foreach a [array names capacitance] {
        dict for {b c} $capacitance($a) {
            set net_a [net_of $a]
            set net_b [net_of $b]
            if {[string compare $a $b] < 0 && $net_a ne "vss" && $net_b ne "vss" && $net_a ne $net_b
                    && ($c < $smallest_coupling || $net_a in $quiet || $net_b in $quiet)} {
                lappend small $a $b $c
            }
        }
    }
    foreach {a b c} $small {
        dict unset capacitance($a) $b
        dict unset capacitance($b) $a
        add_capacitance $a vss $c
        add_capacitance $b vss $c
        incr grounded
    }
}

set count 0
foreach a [lsort [array names capacitance]] {
    dict for {b c} $capacitance($a) {
        if {[string compare $a $b] < 0 && $c > 0} {
            puts $out [format "Cw%d %s %s %.6g" [incr count] $a $b $c]
        }
    }
}
puts $out ".ends"
close $out
puts "merge_fingers: [llength $fingers] fingers in [dict size $devices] devices, $grounded couplings grounded"
