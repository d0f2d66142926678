# The DPDT's states from its pins, its twelve moves and their timing

namespace eval meas {
    # MODE and SEL of each state
    variable dpdt_pins {tx1 {1 0} tx2 {1 1} rx1 {0 0} rx2 {0 1}}

    # enables high in each state
    variable dpdt_enables {tx1 {t1 srx s2} tx2 {t2 srx s1} rx1 {r1 stx s2} rx2 {r2 stx s1}}
    variable dpdt_all_enables {t1 t2 r1 r2 stx srx s1 s2}

    # Through port and source of the new path
    # A move into a TX state is timed at its antenna with the TX tone, one into an RX state at RX
    # with a tone behind its antenna.
    variable dpdt_paths {tx1 {ant1 src_tx} tx2 {ant2 src_tx} rx1 {rx src_ant1} rx2 {rx src_ant2}}
}

# State from the pins at a time
# levels: pin -> threshold, MODE's first
proc meas::dpdt_state {table levels time} {
    variable dpdt_pins
    set pins {}
    set index [expr {int(round([meas::position $table $time]))}]
    dict for {pin level} $levels {
        lappend pins [expr {[lindex [meas::column $table $pin] $index] > $level}]
    }
    dict for {state state_pins} $dpdt_pins {
        if {$state_pins eq $pins} { return $state }
    }
    error "no state has mode and sel at $pins"
}

# Pin moves
# A MODE edge and a SEL edge closer than the tolerance are one move of both pins, at the earlier.
# Edges closer than 5 ns but further apart than that are neither one move nor two.
# result: {time from to} ...
proc meas::dpdt_moves {table tolerance} {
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
proc meas::dpdt_move_arms {from to} {
    set before [dict get $meas::dpdt_enables $from]
    set after [dict get $meas::dpdt_enables $to]
    set breaks [lmap enable $before { expr {$enable in $after ? [continue] : $enable} }]
    set makes [lmap enable $after { expr {$enable in $before ? [continue] : $enable} }]
    return [list $breaks $makes]
}

# Every directed move once
proc meas::dpdt_check_moves {moves} {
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
proc meas::dpdt_enable_gates {table} {
    set gates [dict create]
    foreach enable $meas::dpdt_all_enables {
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
proc meas::gates_cross {table gates threshold direction from to label} {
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
proc meas::dpdt_check_tone {table source frequency from to label} {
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

# Switching time of each move, pin 50 % to 90 % of the new path's envelope
# Each tone starts lead before its move's pin edge and stops as the next one starts.
# result: {from to seconds} a move
proc meas::dpdt_switch_times {table moves frequency lead} {
    variable dpdt_paths
    set times [lmap move $moves { lindex $move 0 }]
    set end [meas::end_time $table]
    set result {}
    foreach move $moves next [concat [lrange $times 1 end] [list {}]] {
        lassign $move time from to
        lassign [dict get $dpdt_paths $to] port source
        set label "$from to $to"
        set window_end [expr {$next eq "" ? $end : $next - $lead}]
        meas::dpdt_check_tone $table $source $frequency [expr {$time - 1e-9 - 1.0 / $frequency}] \
                $window_end $label
        lappend result [list $from $to [meas::switch_time $table $port $frequency $time $window_end $label]]
    }
    return $result
}

# Break and make of each move at the arm gates
# The break is the last gate of the arms that the move turns off through the threshold, the
# make the first gate of those that it turns on, each from the pin edge. A gate that carries a
# tone is read on its one-period mean, when a frequency is given. Each move's gates are searched
# from half-way to the move before (or the start) to half-way to the move after (or the end).
# result: {from to break make} a move, in seconds
proc meas::dpdt_gate_times {table moves threshold {frequency {}}} {
    set gates [meas::dpdt_enable_gates $table]
    if {$frequency ne ""} {
        dict for {enable columns} $gates {
            foreach column $columns {
                dict set table columns $column [meas::period_mean $table $column $frequency]
            }
        }
    }
    set times [lmap move $moves { lindex $move 0 }]
    set bounds [concat [dict get $table start] $times [meas::end_time $table]]
    set result {}
    set index 0
    foreach move $moves {
        incr index
        lassign $move time from to
        lassign [meas::dpdt_move_arms $from $to] breaks makes
        set label "$from to $to"
        set from_time [expr {0.5 * ([lindex $bounds [expr {$index - 1}]] + $time)}]
        set to_time [expr {0.5 * ($time + [lindex $bounds [expr {$index + 1}]])}]
        set breaking [concat {*}[lmap enable $breaks { dict get $gates $enable }]]
        set making [concat {*}[lmap enable $makes { dict get $gates $enable }]]
        set last_break [meas::gates_cross $table $breaking $threshold falling $from_time $to_time $label]
        set first_make [meas::gates_cross $table $making $threshold rising $from_time $to_time $label]
        lappend result [list $from $to [expr {$last_break - $time}] [expr {$first_make - $time}]]
    }
    return $result
}

# Timing class of a move in the envelope model
# A move that changes MODE is timed by MODE's direction, whatever SEL does; one of SEL alone by
# the mode it stays in.
proc meas::dpdt_move_class {from to} {
    variable dpdt_pins
    lassign [dict get $dpdt_pins $from] mode_before
    lassign [dict get $dpdt_pins $to] mode_after
    if {$mode_before != $mode_after} {
        return [expr {$mode_after ? "mode_rise" : "mode_fall"}]
    }
    return [expr {$mode_after ? "sel_tx" : "sel_rx"}]
}

# Break, make and tau of each timing class, in ns
# Each class takes the mean break, make and 90 % time of its moves, and tau puts the model's
# 90 % point, make + tau ln 10, on that mean. spread is the largest distance of one of its moves'
# own 90 % times from the class's.
# gate_times, switch_times: as meas::dpdt_gate_times and meas::dpdt_switch_times give them
# result: class -> dict break make tau t90 spread moves
proc meas::dpdt_edge_fit {gate_times switch_times} {
    foreach entry $gate_times {
        lassign $entry from to break make
        if {[info exists gates(${from}_$to)]} {
            error "gate times: move $from to $to appears twice"
        }
        set gates(${from}_$to) [list $break $make]
    }
    foreach entry $switch_times {
        lassign $entry from to reach
        if {![info exists gates(${from}_$to)]} {
            error "move $from to $to has a switching time and no gate times"
        }
        if {[info exists reaches(${from}_$to)]} {
            error "switching times: move $from to $to appears twice"
        }
        set reaches(${from}_$to) $reach
    }
    foreach move [array names gates] {
        if {![info exists reaches($move)]} {
            error "move [string map {_ { to }} $move] has gate times and no switching time"
        }
    }

    # classes
    set members {}
    foreach move [lsort [array names gates]] {
        lassign [split $move _] from to
        dict lappend members [meas::dpdt_move_class $from $to] $move
    }
    set result {}
    foreach class {mode_rise mode_fall sel_tx sel_rx} {
        if {![dict exists $members $class]} {
            error "no move of class $class"
        }
        set moves [dict get $members $class]
        set count [llength $moves]
        set break 0.0
        set make 0.0
        set reach 0.0
        foreach move $moves {
            lassign $gates($move) move_break move_make
            set break [expr {$break + 1e9 * $move_break / $count}]
            set make [expr {$make + 1e9 * $move_make / $count}]
            set reach [expr {$reach + 1e9 * $reaches($move) / $count}]
            if {!($reaches($move) > $move_make)} {
                error "move [string map {_ { to }} $move]: the envelope reaches 90 % at\
                        [format %.3f [expr {1e9 * $reaches($move)}]] ns, before the gates make at\
                        [format %.3f [expr {1e9 * $move_make}]] ns"
            }
        }
        set spread 0.0
        foreach move $moves {
            set spread [expr {max($spread, abs(1e9 * $reaches($move) - $reach))}]
        }
        dict set result $class [dict create break $break make $make \
                tau [expr {($reach - $make) / log(10.0)}] t90 $reach spread $spread moves $moves]
    }
    return $result
}
