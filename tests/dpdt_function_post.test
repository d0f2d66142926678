# DPDT function post script on synthetic runs through the four states
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval dpdt_function_test {
    # pins of each state: mode sel
    variable pins {tx1 {1.8 0.0} tx2 {1.8 1.8} rx1 {0.0 0.0} rx2 {0.0 1.8}}
}

# Function file, four 10 ns windows
# options: -states -gains -leaks (RX in TX windows) -idle (idle antenna in TX windows), dB a
#   window; -silent (windows with no tone); -stray (window and source of an extra tone);
#   -drop (a column left out)
proc dpdt_function_test::file {name args} {
    variable pins
    set options [dict merge {-states {tx1 tx2 rx2 rx1} -gains {-1 -1 -1 -1}
            -leaks {-30 -30 -30 -30} -idle {-30 -30 -30 -30} -silent {} -stray {} -drop {}} $args]
    dict with options {}
    set spacing [expr {1.0 / ($meas_test::frequency * $meas_test::samples)}]
    set count [expr {int(round(40e-9 / $spacing)) + 1}]
    set transmit [meas_test::emf 0.0]
    set antenna [meas_test::emf -20.0]
    set names {time mode sel src_tx src_ant1 src_ant2 tx ant1 ant2 rx}
    set columns [dict create]
    foreach column $names { dict set columns $column {} }
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $spacing}]
        set tone [expr {sin(2.0 * $meas_test::pi * $meas_test::frequency * $time)}]
        set window [expr {min(3, int($time / 10e-9))}]
        set state [lindex ${-states} $window]

        # 100 ps pin edges
        lassign [dict get $pins $state] mode sel
        foreach boundary {10e-9 20e-9 30e-9} number {1 2 3} {
            if {abs($time - $boundary) < 50e-12} {
                set fraction [expr {($time - $boundary) / 100e-12 + 0.5}]
                lassign [dict get $pins [lindex ${-states} [expr {$number - 1}]]] mode_before sel_before
                lassign [dict get $pins [lindex ${-states} $number]] mode_after sel_after
                set mode [expr {$mode_before + $fraction * ($mode_after - $mode_before)}]
                set sel [expr {$sel_before + $fraction * ($sel_after - $sel_before)}]
            }
        }

        # sources, then ports at half the EMF scaled by each path
        set silent [expr {($window + 1) in ${-silent}}]
        set gain [expr {pow(10.0, [lindex ${-gains} $window] / 20.0)}]
        set leak [expr {pow(10.0, [lindex ${-leaks} $window] / 20.0)}]
        set idle [expr {pow(10.0, [lindex ${-idle} $window] / 20.0)}]
        set values [dict create src_tx 0.0 src_ant1 0.0 src_ant2 0.0 tx 0.0 ant1 0.0 ant2 0.0 rx 0.0]
        switch -- $state {
            tx1 - tx2 {
                set source [expr {$silent ? 0.0 : $transmit * $tone}]
                set active [expr {$state eq "tx1" ? "ant1" : "ant2"}]
                set other [expr {$state eq "tx1" ? "ant2" : "ant1"}]
                dict set values src_tx $source
                dict set values tx [expr {0.5 * $source}]
                dict set values $active [expr {0.5 * $gain * $source}]
                dict set values $other [expr {0.5 * $idle * $source}]
                dict set values rx [expr {0.5 * $leak * $source}]
            }
            rx1 - rx2 {
                set source [expr {$silent ? 0.0 : $antenna * $tone}]
                set active [expr {$state eq "rx1" ? "ant1" : "ant2"}]
                dict set values src_$active $source
                dict set values $active [expr {0.5 * $source}]
                dict set values rx [expr {0.5 * $gain * $source}]
            }
        }
        if {[llength ${-stray}] == 2 && [lindex ${-stray} 0] == $window + 1} {
            dict set values [lindex ${-stray} 1] [expr {$antenna * $tone}]
        }

        dict lappend columns time $time
        dict lappend columns mode $mode
        dict lappend columns sel $sel
        dict for {column value} $values {
            dict lappend columns $column $value
        }
    }
    foreach column ${-drop} {
        dict unset columns $column
    }
    return [meas_test::write_columns $name $columns]
}

test dpdt-function-known {each state's own figures, distinct in every window} -body {
    dpdt_function_test::file dpdt_function_known.dat -gains {-1.0 -1.5 -2.0 -2.5} \
            -leaks {-30 -32 -30 -30} -idle {-24 -26 -30 -30}
    set figures [meas_test::post_figures dpdt_function_post.tcl dpdt_function_known.dat --freq 2.45e9]
    set result [list [dict get $figures windows_ok] [dict get $figures windows]]
    foreach {name expected} {tx1_gain_db -1.0 tx2_gain_db -1.5 rx2_gain_db -2.0 rx1_gain_db -2.5
            tx1_leak_rx_db -30.0 tx2_leak_rx_db -32.0 tx1_leak_idle_db -24.0 tx2_leak_idle_db -26.0} {
        lappend result [meas_test::within [dict get $figures $name] $expected 1e-3]
    }
    lappend result [dict exists $figures rx1_leak_rx_db]
} -result {4 4 1 1 1 1 1 1 1 1 0}

test dpdt-function-other-order {the states in another order, SEL still both ways, give 4} -body {
    dpdt_function_test::file dpdt_function_order.dat -states {rx1 rx2 tx2 tx1} \
            -gains {-1.0 -1.5 -2.0 -2.5}
    set figures [meas_test::post_figures dpdt_function_post.tcl dpdt_function_order.dat --freq 2.45e9]
    list [dict get $figures windows_ok] [format %.3f [dict get $figures rx1_gain_db]] \
            [format %.3f [dict get $figures tx1_gain_db]]
} -result {4 -1.000 -2.500}

test dpdt-function-lossy {an RX window losing 4 dB gives 3} -body {
    dpdt_function_test::file dpdt_function_lossy.dat -gains {-1 -1 -4 -1}
    set figures [meas_test::post_figures dpdt_function_post.tcl dpdt_function_lossy.dat --freq 2.45e9]
    list [dict get $figures windows_ok] [format %.3f [dict get $figures rx2_gain_db]]
} -result {3 -4.000}

test dpdt-function-half {a TX path at half the voltage, 6 dB, gives 3} -body {
    dpdt_function_test::file dpdt_function_half.dat -gains {-1 -6.0206 -1 -1}
    set figures [meas_test::post_figures dpdt_function_post.tcl dpdt_function_half.dat --freq 2.45e9]
    list [dict get $figures windows_ok] [format %.3f [dict get $figures tx2_gain_db]]
} -result {3 -6.021}

test dpdt-function-idle-leak {the idle antenna 15 dB below the TX tone gives 3} -body {
    dpdt_function_test::file dpdt_function_idle.dat -idle {-30 -15 -30 -30}
    set figures [meas_test::post_figures dpdt_function_post.tcl dpdt_function_idle.dat --freq 2.45e9]
    list [dict get $figures windows_ok] [format %.3f [dict get $figures tx2_leak_idle_db]] \
            [format %.3f [dict get $figures tx2_leak_rx_db]]
} -result {3 -15.000 -30.000}

test dpdt-function-rx-leak {RX 15 dB below the TX tone gives 3} -body {
    dpdt_function_test::file dpdt_function_rx.dat -leaks {-15 -30 -30 -30}
    set figures [meas_test::post_figures dpdt_function_post.tcl dpdt_function_rx.dat --freq 2.45e9]
    list [dict get $figures windows_ok] [format %.3f [dict get $figures tx1_leak_rx_db]]
} -result {3 -15.000}

test dpdt-function-sel-one-way {SEL rising only fails} -body {
    dpdt_function_test::file dpdt_function_one_way.dat -states {rx1 tx1 tx2 rx2}
    meas_test::post_error dpdt_function_post.tcl dpdt_function_one_way.dat --freq 2.45e9
} -match glob -result {dpdt_function_post: sel must move both ways; it only goes rising*}

test dpdt-function-state-twice {a state held twice, another missing, fails} -body {
    dpdt_function_test::file dpdt_function_twice.dat -states {tx1 tx2 rx2 tx2}
    meas_test::post_error dpdt_function_post.tcl dpdt_function_twice.dat --freq 2.45e9
} -match glob -result {dpdt_function_post: every state must hold one window; tx2 holds 2*}

test dpdt-function-silent {a window without its own tone fails} -body {
    dpdt_function_test::file dpdt_function_silent.dat -silent {4}
    meas_test::post_error dpdt_function_post.tcl dpdt_function_silent.dat --freq 2.45e9
} -result {dpdt_function_post: window rx1: src_ant1 has no tone}

test dpdt-function-stray {a second tone in a window fails} -body {
    dpdt_function_test::file dpdt_function_stray.dat -stray {3 src_ant1}
    meas_test::post_error dpdt_function_post.tcl dpdt_function_stray.dat --freq 2.45e9
} -result {dpdt_function_post: window rx2: src_ant1 is on beside src_ant2}

test dpdt-function-no-column {a missing column fails} -body {
    dpdt_function_test::file dpdt_function_no_sel.dat -drop {sel}
    meas_test::post_error dpdt_function_post.tcl dpdt_function_no_sel.dat --freq 2.45e9
} -match glob -result {dpdt_function_post: *line 1: no column sel*}

test dpdt-function-missing-file {a missing file fails} -body {
    meas_test::post_error dpdt_function_post.tcl dpdt_function_absent.dat --freq 2.45e9
} -match glob -result {dpdt_function_post: *dpdt_function_absent.dat: missing file}

test dpdt-function-garbled {a garbled row fails} -body {
    set path [dpdt_function_test::file dpdt_function_garbled.dat]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 200 [string map {e-0 x-0} [lindex $lines 200]]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    meas_test::post_error dpdt_function_post.tcl dpdt_function_garbled.dat --freq 2.45e9
} -match glob -result {dpdt_function_post: *line 201: *is not a number*}

test dpdt-function-truncated {a run short of its stop time fails} -body {
    dpdt_function_test::file dpdt_function_short.dat
    meas_test::post_error dpdt_function_post.tcl dpdt_function_short.dat --freq 2.45e9 --stop 5e-8
} -match glob -result {dpdt_function_post: *truncated*}

meas_test::finish
