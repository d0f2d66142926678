# DPDT model fit: the moves' timing classes and their break, make and tau
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval dpdt_fit {
    variable moves {tx1_tx2 tx2_rx1 rx1_rx2 rx2_tx1 tx1_rx1 rx1_tx2 tx2_rx2 rx2_rx1 rx1_tx1 tx1_rx2
        rx2_tx2 tx2_tx1}
    # break, make and 90 % time of each class, ns
    variable answers {mode_rise {5 8 11} mode_fall {4 7 9} sel_tx {6 9 13} sel_rx {3 5 8}}
}

# Gate and switching times of the twelve moves, in seconds as the measurements give them
# offsets: move -> ns added to its 90 % time
proc dpdt_fit::times {{offsets {}} {order {}}} {
    variable moves
    variable answers
    if {$order eq ""} { set order $moves }
    set gate_times {}
    set switch_times {}
    foreach move $order {
        lassign [split $move _] from to
        lassign [dict get $answers [meas::dpdt_move_class $from $to]] break make reach
        if {[dict exists $offsets $move]} {
            set reach [expr {$reach + [dict get $offsets $move]}]
        }
        lappend gate_times [list $from $to [expr {$break * 1e-9}] [expr {$make * 1e-9}]]
        lappend switch_times [list $from $to [expr {$reach * 1e-9}]]
    }
    return [list $gate_times $switch_times]
}

proc dpdt_fit::rounded {fit class} {
    lmap quantity {break make tau t90 spread} {
        format %.4f [dict get $fit $class $quantity]
    }
}

test move-classes {every move has the class of its pins: MODE's direction, else the mode} -body {
    lmap move $dpdt_fit::moves {
        lassign [split $move _] from to
        meas::dpdt_move_class $from $to
    }
} -result {sel_tx mode_fall sel_rx mode_rise mode_fall mode_rise mode_fall sel_rx mode_rise mode_fall mode_rise sel_tx}

test edge-fit-known {equal moves in a class: their break and make, tau from make to the 90 % time} -body {
    set fit [meas::dpdt_edge_fit {*}[dpdt_fit::times]]
    lmap class {mode_rise mode_fall sel_tx sel_rx} { dpdt_fit::rounded $fit $class }
} -result [list \
        [list 5.0000 8.0000 [format %.4f [expr {3.0 / log(10.0)}]] 11.0000 0.0000] \
        [list 4.0000 7.0000 [format %.4f [expr {2.0 / log(10.0)}]] 9.0000 0.0000] \
        [list 6.0000 9.0000 [format %.4f [expr {4.0 / log(10.0)}]] 13.0000 0.0000] \
        [list 3.0000 5.0000 [format %.4f [expr {3.0 / log(10.0)}]] 8.0000 0.0000]]

test edge-fit-mean {the four MODE rises 1, 0, 0 and 3 ns slow: the mean, and the largest distance from it} -body {
    set fit [meas::dpdt_edge_fit {*}[dpdt_fit::times {rx1_tx1 1.0 rx2_tx1 3.0}]]
    list [dpdt_fit::rounded $fit mode_rise] [dict get $fit mode_rise moves]
} -result [list [list 5.0000 8.0000 [format %.4f [expr {4.0 / log(10.0)}]] 12.0000 2.0000] \
        {rx1_tx1 rx1_tx2 rx2_tx1 rx2_tx2}]

test edge-fit-order {the same moves in the reverse order give the same fit} -body {
    set forward [meas::dpdt_edge_fit {*}[dpdt_fit::times {tx2_tx1 0.8}]]
    set backward [meas::dpdt_edge_fit {*}[dpdt_fit::times {tx2_tx1 0.8} [lreverse $dpdt_fit::moves]]]
    list [dpdt_fit::rounded $forward sel_tx] [expr {[dpdt_fit::rounded $forward sel_tx] eq [dpdt_fit::rounded $backward sel_tx]}]
} -result [list [list 6.0000 9.0000 [format %.4f [expr {4.4 / log(10.0)}]] 13.4000 0.4000] 1]

test edge-fit-early-envelope {a 90 % time before its make fails} -body {
    meas::dpdt_edge_fit {*}[dpdt_fit::times {rx2_rx1 -3.5}]
} -returnCodes error -result {move rx2 to rx1: the envelope reaches 90 % at 4.500 ns, before the gates make at 5.000 ns}

test edge-fit-missing-class {no SEL edge in RX mode fails} -body {
    lassign [dpdt_fit::times] gate_times switch_times
    set keep_gates {}
    set keep_switches {}
    foreach gate $gate_times switch $switch_times {
        if {[meas::dpdt_move_class {*}[lrange $gate 0 1]] ne "sel_rx"} {
            lappend keep_gates $gate
            lappend keep_switches $switch
        }
    }
    meas::dpdt_edge_fit $keep_gates $keep_switches
} -returnCodes error -result {no move of class sel_rx}

test edge-fit-unpaired {a move with gate times and no switching time fails} -body {
    lassign [dpdt_fit::times] gate_times switch_times
    meas::dpdt_edge_fit $gate_times [lrange $switch_times 0 end-1]
} -returnCodes error -result {move tx2 to tx1 has gate times and no switching time}

test edge-fit-twice {a move timed twice fails} -body {
    lassign [dpdt_fit::times] gate_times switch_times
    meas::dpdt_edge_fit [concat $gate_times [lrange $gate_times 0 0]] $switch_times
} -returnCodes error -result {gate times: move tx1 to tx2 appears twice}

meas_test::finish
