# RX series arm drawn alone, for timing the netlist forms of one stack

source layout/draw.tcl
set out build/layout
set sizes [read_sizes circuits/rx_series.spice]

set top rx_series
load $top

set tiles {}
foreach k {1 2 3} {
    set w [size_of $sizes M$k w]
    set nf [size_of $sizes M$k nf]
    lappend tiles [dict create w [expr {$w / $nf}] nf $nf l [size_of $sizes M$k l] \
        rg [size_of $sizes RG$k l] rb [size_of $sizes RB$k l] rw [size_of $sizes RW$k l] \
        rh [size_of $sizes RH$k l] ctl ctl]
}
set gaps [list [dict create name a] [dict create name n1] [dict create name n2] [dict create name b]]
set stack [column 0 1 0 $tiles $gaps {ctl}]

# ports, and the inner plates for probing
set plates [dict get $stack plates]
set rails [dict get $stack rails]
set y1 [dict get $stack bottom]
set y2 [dict get $stack top]
plate_label a [dict get $plates a] 1
plate_label b [dict get $plates b] 2
rail_label ctl [dict get $rails ctl] $y1 $y2 3
rail_label vdd [dict get $rails vdd] $y1 $y2 4
rail_label vss [dict get $rails vss] $y1 $y2 5
plate_label n1 [dict get $plates n1]
plate_label n2 [dict get $plates n2]

select top cell
set bbox [lmap value [box values] {format %.2f [expr {$value * 0.005}]}]
puts "rx_series: $bbox"
gds write $out/rx_series.gds
quit -noprompt
