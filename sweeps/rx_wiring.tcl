# Share of each group of the drawn core's wiring in the RX-mode insertion loss
#
# Usage: tclsh sweeps/rx_wiring.tcl MERGED OUTDIR ?CORNER?

if {[llength $argv] ni {2 3}} {
    puts stderr "usage: tclsh sweeps/rx_wiring.tcl MERGED OUTDIR ?CORNER?"
    exit 1
}
lassign $argv merged outdir corner
if {$corner eq ""} {
    set corner ss_hot
}

set tiny 1e-4
set open 1e9
set rf_nets {tx ant rx xrxs_n1 xrxs_n2 xtxsh_n1 xtxsh_n2}

proc net_of {node} {
    set cut [string first "__" $node]
    expr {$cut < 0 ? $node : [string range $node 0 [expr {$cut - 1}]]}
}

proc is_well {node} { string match well_*_dw [net_of $node] }

# Groups
# A group takes one element's kind (r for wiring resistors, c for wiring capacitors, x for
# instances) and its words, and returns the element's line in the copy, or "" to drop it. Each
# copy changes one group, and its share is how far the loss falls against the copy as drawn.
proc both_in {nets words} {
    expr {[net_of [lindex $words 1]] in $nets && [net_of [lindex $words 2]] in $nets}
}

proc short_in {nets kind words} {
    global tiny
    if {$kind eq "r" && [both_in $nets $words]} {
        return [join [lreplace $words 3 3 $tiny]]
    }
    return [join $words]
}

proc group_plates {kind words} { short_in {xrxs_n1 xrxs_n2} $kind $words }
proc group_ant {kind words} { short_in {ant} $kind $words }
proc group_rx {kind words} { short_in {rx} $kind $words }

proc group_wells {kind words} {
    if {$kind eq "c" && ([is_well [lindex $words 1]] || [is_well [lindex $words 2]])} {
        return ""
    }
    return [join $words]
}

# A hold is a poly resistor with an end on an RF net. Opened, it keeps a DC path for the
# operating point but loses its conductance and the poly's capacitance.
proc group_holds {kind words} {
    global rf_nets open
    if {$kind eq "x" && [lindex $words 4] eq "sky130_fd_pr__res_high_po_0p35"
            && ([net_of [lindex $words 1]] in $rf_nets || [net_of [lindex $words 2]] in $rf_nets)} {
        return "R[lindex $words 0] [lindex $words 1] [lindex $words 2] $open"
    }
    return [join $words]
}

# couplings of the RX path's own nets, wells apart
proc group_couplings {kind words} {
    if {$kind eq "c" && ![is_well [lindex $words 1]] && ![is_well [lindex $words 2]]
            && ([net_of [lindex $words 1]] in {ant xrxs_n1 xrxs_n2 rx}
                || [net_of [lindex $words 2]] in {ant xrxs_n1 xrxs_n2 rx})} {
        return ""
    }
    return [join $words]
}

proc group_path {kind words} { combined {plates ant rx couplings} $kind $words }
proc group_all {kind words} { combined {plates ant rx wells holds couplings} $kind $words }

proc combined {groups kind words} {
    foreach group $groups {
        set line [group_$group $kind [regexp -all -inline {\S+} $words]]
        if {$line eq ""} {
            return ""
        }
        set words $line
    }
    return $words
}

proc group_as_drawn {kind words} { join $words }

set groups {
    as_drawn  "as drawn"
    plates    "joining plates n1 and n2 with their finger strips, shorted"
    ant       "ANT bar and plates with the strips of the devices on them, shorted"
    rx        "RX plate with its strips, shorted"
    wells     "Magic's well capacitors (p-well to DNW, DNW to substrate), removed"
    holds     "hold resistors of the RF nodes, opened"
    couplings "capacitors of ant, n1, n2 and rx other than the wells, removed"
    path      "the RX path's own wiring: plates, ANT, RX and couplings together"
    all       "all of the above at once"
}

# Copies
set file [open $merged]
set lines [split [read $file] \n]
close $file

file mkdir $outdir/copies
set changed {}
foreach {group about} $groups {
    set count 0
    set out [open $outdir/copies/$group.spice w]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {[llength $words] < 4 || [string index $line 0] eq "*" || $kind ni {r c x}} {
            puts $out $line
            continue
        }
        set new [group_$group $kind $words]
        if {$new ne [join $words]} {
            incr count
        }
        if {$new ne ""} {
            puts $out $new
        }
    }
    close $out
    if {$group ne "as_drawn" && $count == 0} {
        puts stderr "rx_wiring: group $group changes nothing in $merged"
        exit 1
    }
    dict set changed $group $count
}

# Runs
proc il_rx {values corner} {
    set file [open $values]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        lassign [split $line ,] row where value
        if {$row eq "il_rx" && $where eq $corner && [string is double -strict $value]} {
            return $value
        }
    }
    error "$values: no il_rx at $corner"
}

set results {}
foreach {group about} $groups {
    set run $outdir/runs/$group
    file delete -force $run
    if {[catch {exec signoff sim sweeps/rx_wiring.toml sparam --corner $corner --samples 0 -j 1 \
            -D core=$outdir/copies/$group.spice --out $run 2>@1} log]} {
        puts stderr $log
        puts stderr "rx_wiring: the sparam run on the copy '$group' failed"
        exit 1
    }
    dict set results $group [il_rx $run/spec/values.csv $corner]
}

# Table
set base [dict get $results as_drawn]
set table [open $outdir/table.md w]
puts $table "| Group | Elements changed | il_rx at $corner (dB) | Share (dB) |"
puts $table "|---|---|---|---|"
foreach {group about} $groups {
    set il [dict get $results $group]
    puts $table [format "| %s | %d | %.3f | %.3f |" $about [dict get $changed $group] $il [expr {$base - $il}]]
}
close $table
set file [open $outdir/table.md]
puts -nonewline [read $file]
close $file
