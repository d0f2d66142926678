# Switching time and break-before-make of the DPDT over the twelve moves of MODE and SEL
lappend auto_path [file dirname [file normalize [info script]]]
package require meas

# states by pin levels, and the enables high in each
set ::state_enables {tx1 {t1 srx s2} tx2 {t2 srx s1} rx1 {r1 stx s2} rx2 {r2 stx s1}}
set ::all_enables {t1 t2 r1 r2 stx srx s1 s2}

# Through port and source of the new path
# A move into a TX state is timed at its antenna with the TX tone, one into an RX state at RX
# with a tone behind its antenna.
set ::state_paths {tx1 {ant1 src_tx} tx2 {ant2 src_tx} rx1 {rx src_ant1} rx2 {rx src_ant2}}

# Pin moves
# A MODE edge and a SEL edge closer than the tolerance are one move of both pins, at the earlier.
# Edges closer than 5 ns but further apart than that are neither one move nor two.
# result: {time from to} ...
proc pin_moves {table tolerance} {
    set levels [dict create]
    set edges {}
    foreach pin {mode sel} {
        dict set levels $pin [meas::middle_level $table $pin]
        foreach crossing [meas::crossings $table $pin [dict get $levels $pin]] {
            lappend edges [lindex $crossing 0]
        }
    }
    if {[llength $edges] == 0} {
        error "[dict get $table path]: mode and sel never move"
    }
    set times {}
    foreach time [lsort -real $edges] {
        if {[llength $times] == 0 || $time - [lindex $times end] > 5e-9} {
            lappend times $time
        } elseif {$time - [lindex $times end] > $tolerance} {
            error "pin edges at [format %.4f [expr {[lindex $times end] * 1e9}]] and\
                    [format %.4f [expr {$time * 1e9}]] ns are neither one move nor two"
        }
    }

    # each state read half-way between edges
    set bounds [concat [dict get $table start] $times [meas::end_time $table]]
    set moves {}
    for {set index 1} {$index <= [llength $times]} {incr index} {
        set time [lindex $bounds $index]
        set before [expr {0.5 * ([lindex $bounds [expr {$index - 1}]] + $time)}]
        set after [expr {0.5 * ($time + [lindex $bounds [expr {$index + 1}]])}]
        lappend moves [list $time [meas::dpdt_state $table $levels $before] [meas::dpdt_state $table $levels $after]]
    }
    return $moves
}

# Arms that break and make in a move
proc move_arms {from to} {
    set before [dict get $::state_enables $from]
    set after [dict get $::state_enables $to]
    set breaks [lmap enable $before { expr {$enable in $after ? [continue] : $enable} }]
    set makes [lmap enable $after { expr {$enable in $before ? [continue] : $enable} }]
    return [list $breaks $makes]
}

# Every directed move once
proc check_moves {moves} {
    set found {}
    foreach move $moves {
        lassign $move time from to
        set name ${from}_$to
        if {$name in $found} {
            error "move $from to $to appears twice"
        }
        lappend found $name
    }
    set missing {}
    foreach from [dict keys $meas::dpdt_pins] {
        foreach to [dict keys $meas::dpdt_pins] {
            if {$from ne $to && "${from}_$to" ni $found} { lappend missing "$from to $to" }
        }
    }
    if {[llength $missing] > 0} {
        error "[llength $moves] moves, missing [join $missing {, }]"
    }
}

# Gate columns of each enable
proc enable_gates {table} {
    set gates [dict create]
    foreach enable $::all_enables {
        set columns [meas::columns_with_prefix $table gate_${enable}_]
        if {[llength $columns] == 0} {
            error "[dict get $table path] line 1: no gate_${enable}_* column"
        }
        dict set gates $enable $columns
    }
    return $gates
}

# Gates' crossing of the threshold in a window, the latest fall or the earliest rise
# As meas::gate_time, on the columns as they stand: a toned run has its gates replaced by their
# one-period means first, once for all moves.
proc gates_cross {table gates threshold direction from to label} {
    set found {}
    foreach gate $gates {
        set times {}
        foreach crossing [meas::crossings $table $gate $threshold $from $to] {
            if {[lindex $crossing 1] eq $direction} { lappend times [lindex $crossing 0] }
        }
        if {[llength $times] == 0} {
            error "$label: gate $gate never goes $direction through $threshold V"
        }
        lappend found [expr {$direction eq "falling" ? [lindex $times end] : [lindex $times 0]}]
    }
    set pick [expr {$direction eq "falling" ? "max" : "min"}]
    return [tcl::mathfunc::$pick {*}$found]
}

# Only the move's own tone in its window, on from its first period
# The window starts a period ahead of the 1 ns before the edge, where the through port must still
# be low, so that a tone that starts late cannot pass for an isolated port.
proc check_tone {table source frequency from to label} {
    set own [meas::peak $table $source $from $to]
    if {$own <= 0} {
        error "$label: $source carries no tone in the move's window"
    }
    if {[meas::peak $table $source $from [expr {$from + 1.0 / $frequency}]] < 0.5 * $own} {
        error "$label: $source is off in the move's first period"
    }
    foreach other {src_tx src_ant1 src_ant2} {
        if {$other ne $source && [meas::peak $table $other $from $to] > 1e-3 * $own} {
            error "$label: $other is on beside $source in the move's window"
        }
    }
}

meas::run_post dpdt_switching_post {
    set options [meas::parse_options $argv {
        {file {} required}
        {measure {} required}
        {freq {} number}
        {lead {} number}
        {vth 0.3 number}
        {dir {} {}}
        {stop {} number}
    }]
    set measure [dict get $options measure]
    if {$measure ni {switching gates}} {
        error "--measure takes switching or gates, not '$measure'"
    }
    set frequency [dict get $options freq]
    set lead [dict get $options lead]
    if {$measure eq "switching" && ($frequency eq "" || $lead eq "")} {
        error "--measure switching needs --freq and --lead"
    }
    set path [meas::run_file $options]
    set require {mode sel}
    if {$measure eq "switching"} {
        lappend require ant1 ant2 rx src_tx src_ant1 src_ant2
    }
    set table [meas::read_table $path -stop [dict get $options stop] -require $require]

    set moves [pin_moves $table 0.1e-9]
    check_moves $moves
    set times [lmap move $moves { lindex $move 0 }]
    set start [dict get $table start]
    set end [meas::end_time $table]
    set figures {}

    if {$measure eq "switching"} {
        # Each tone starts --lead before its move's pin edge and stops as the next one starts.
        set worst {}
        foreach move $moves next [concat [lrange $times 1 end] [list {}]] {
            lassign $move time from to
            lassign [dict get $::state_paths $to] port source
            set label "$from to $to"
            set window_end [expr {$next eq "" ? $end : $next - $lead}]
            check_tone $table $source $frequency [expr {$time - 1e-9 - 1.0 / $frequency}] \
                    $window_end $label
            set switch [meas::switch_time $table $port $frequency $time $window_end $label]
            lappend figures t_${from}_${to}_ns [expr {$switch * 1e9}]
            set worst [expr {$worst eq "" ? $switch : max($worst, $switch)}]
        }
        lappend figures t_switch_ns [expr {$worst * 1e9}]
    } else {
        # a gate that carries a tone: its one-period mean
        set gates [enable_gates $table]
        set threshold [dict get $options vth]
        if {$frequency ne ""} {
            dict for {enable columns} $gates {
                foreach column $columns {
                    dict set table columns $column [meas::period_mean $table $column $frequency]
                }
            }
        }

        # Each move's gates are searched from half-way to the move before (or the start) to
        # half-way to the move after (or the end).
        set bounds [concat $start $times $end]
        set worst {}
        set index 0
        foreach move $moves {
            incr index
            lassign $move time from to
            lassign [move_arms $from $to] breaks makes
            set label "$from to $to"
            set from_time [expr {0.5 * ([lindex $bounds [expr {$index - 1}]] + $time)}]
            set to_time [expr {0.5 * ($time + [lindex $bounds [expr {$index + 1}]])}]
            set breaking [concat {*}[lmap enable $breaks { dict get $gates $enable }]]
            set making [concat {*}[lmap enable $makes { dict get $gates $enable }]]
            set last_break [gates_cross $table $breaking $threshold falling $from_time $to_time $label]
            set first_make [gates_cross $table $making $threshold rising $from_time $to_time $label]
            set gap [expr {$first_make - $last_break}]
            lappend figures bbm_${from}_${to}_ns [expr {$gap * 1e9}]
            set worst [expr {$worst eq "" ? $gap : min($worst, $gap)}]
        }
        lappend figures bbm_gap_ns [expr {$worst * 1e9}]
    }
    meas::print_figures $figures
}
