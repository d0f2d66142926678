# Locked figures of two sign-off runs side by side: tclsh datasheet/figure_change.tcl LIMITS BEFORE AFTER
#
# LIMITS is the locked limits file, BEFORE and AFTER the values.csv of signoff's spec folder. A
# row in dB or dBm may move 0.02 dB and a time 0.05 ns; a count must not move at all. Rows of
# other units are printed with their change and no bound.

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh datasheet/figure_change.tcl LIMITS BEFORE AFTER"
    exit 1
}
lassign $argv limits before after

# Locked rows, stretch rows left out
proc locked_rows {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set starts {}
    foreach block [regexp -all -inline -indices {\[\[spec\]\]} $text] {
        lappend starts [lindex $block 0]
    }
    lappend starts [string length $text]
    for {set index 0} {$index < [llength $starts] - 1} {incr index} {
        set body [string range $text [lindex $starts $index] [expr {[lindex $starts [expr {$index + 1}]] - 1}]]
        if {![regexp -line {^name = "([^"]+)"} $body -> name]} {
            error "$path: a \[\[spec\]\] without a name"
        }
        if {[regexp -line {^stretch = true} $body]} continue
        lappend rows $name
    }
    if {[llength $rows] == 0} {
        error "$path: no locked row"
    }
    return $rows
}

# values.csv as a dict of row -> where -> {value unit}
proc read_values {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path line 1: not a values.csv header: [lindex $lines 0]"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path line $number: not understood: $line"
        }
        lassign $fields row where value unit
        dict set values $row $where [list $value $unit]
    }
    return $values
}

set old [read_values $before]
set new [read_values $after]
set failed 0
puts "| Row | Where | Before | After | Change | Bound | |"
puts "|---|---|---|---|---|---|---|"
foreach row [locked_rows $limits] {
    foreach part [list $old $new] label {before after} {
        if {![dict exists $part $row]} {
            error "row $row is not in the $label run"
        }
    }
    foreach where [dict keys [dict get $old $row]] {
        if {![dict exists $new $row $where]} {
            error "row $row at $where is not in the after run"
        }
        lassign [dict get $old $row $where] value_before unit
        lassign [dict get $new $row $where] value_after
        set change [expr {$value_after - $value_before}]
        switch -- $unit {
            dB - dBm { set bound 0.02 }
            ns { set bound 0.05 }
            "" { set bound 0 }
            default { set bound "" }
        }
        set verdict ""
        if {$bound ne ""} {
            set verdict [expr {abs($change) <= $bound + 1e-12 ? "within" : "OUTSIDE"}]
            if {$verdict eq "OUTSIDE"} { incr failed }
        }
        puts [format "| %s | %s | %.6g %s | %.6g | %+.4f | %s | %s |" $row $where $value_before $unit \
                $value_after $change $bound $verdict]
    }
}
if {$failed > 0} {
    puts stderr "$failed figures moved more than their bound"
    exit 1
}
