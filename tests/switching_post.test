# Switching post script on synthetic mode toggles
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Gates breaking before making
set ordered {gvc_tx {20.5e-9 60.1e-9} gvc_rxsh {20.6e-9 60.15e-9}
    gvcb_rx {20.2e-9 60.7e-9} gvcb_txsh {20.3e-9 60.8e-9}}

# Within a period of the delay
# A one-period sliding DFT reaches 90 % within a period of the tone's start.
proc switch_near {value delay} {
    set nanoseconds [expr {$delay * 1e9}]
    expr {$value >= $nanoseconds && $value <= $nanoseconds + 1e9 / 2.45e9}
}

test switching-known-answer {3 ns and 5 ns tone delays, worse is the fall} -body {
    meas_test::switching_file switching_ordered.dat -gates $ordered
    set figures [meas_test::post_figures switching_post.tcl switching_ordered.dat --freq 2.45e9]
    list [switch_near [dict get $figures t_switch_rise_ns] 3e-9] \
            [switch_near [dict get $figures t_switch_fall_ns] 5e-9] \
            [expr {[dict get $figures t_switch_ns] == [dict get $figures t_switch_fall_ns]}]
} -result {1 1 1}

test switching-worse-first {worse on the rise: t_switch takes the rise} -body {
    meas_test::switching_file switching_swapped.dat -gates $ordered -rise_delay 6e-9 \
            -fall_delay 2e-9
    set figures [meas_test::post_figures switching_post.tcl switching_swapped.dat --freq 2.45e9]
    list [switch_near [dict get $figures t_switch_rise_ns] 6e-9] \
            [switch_near [dict get $figures t_switch_fall_ns] 2e-9] \
            [expr {[dict get $figures t_switch_ns] == [dict get $figures t_switch_rise_ns]}]
} -result {1 1 1}

test switching-gap-known {gaps of 0.2 and 0.55 ns; the smaller is bbm_gap_ns} -body {
    set figures [meas_test::post_figures switching_post.tcl switching_ordered.dat --freq 2.45e9]
    lmap name {bbm_gap_rise_ns bbm_gap_fall_ns bbm_gap_ns} {
        format %.4f [dict get $figures $name]
    }
} -result {0.2000 0.5500 0.2000}

test switching-gap-other-order {gaps of 0.55 and 0.2 ns; the smaller is still taken} -body {
    set gates {gvc_tx {20.75e-9 60.1e-9} gvc_rxsh {20.85e-9 60.15e-9}
        gvcb_rx {20.2e-9 60.35e-9} gvcb_txsh {20.3e-9 60.4e-9}}
    meas_test::switching_file switching_gap_swapped.dat -gates $gates
    set figures [meas_test::post_figures switching_post.tcl switching_gap_swapped.dat --freq 2.45e9]
    lmap name {bbm_gap_rise_ns bbm_gap_fall_ns bbm_gap_ns} {
        format %.4f [dict get $figures $name]
    }
} -result {0.4500 0.2000 0.2000}

test switching-make-before-break {make 0.3 ns before break gives a negative gap} -body {
    set gates {gvc_tx {20.2e-9 60.1e-9} gvcb_rx {20.5e-9 60.7e-9}}
    meas_test::switching_file switching_overlap.dat -gates $gates
    set figures [meas_test::post_figures switching_post.tcl switching_overlap.dat --freq 2.45e9]
    lmap name {bbm_gap_rise_ns bbm_gap_ns} { format %.4f [dict get $figures $name] }
} -result {-0.3000 -0.3000}

test switching-swapped-edges {mode falling first is not taken as rising} -body {
    meas_test::switching_file switching_inverted.dat -gates $ordered -mode_order falling
    meas_test::post_error switching_post.tcl switching_inverted.dat --freq 2.45e9
} -match glob -result {switching_post: mode must hold one rising then one falling edge; found 2: falling at 20.0000 ns, rising at 60.0000 ns}

test switching-envelope-falls {a through port already high before the edge fails} -body {
    meas_test::switching_file switching_prehigh.dat -gates $ordered -pre_high 1
    meas_test::post_error switching_post.tcl switching_prehigh.dat --freq 2.45e9
} -match glob -result {switching_post: rising edge: out_rise envelope is 100.0 % of its final value at * ns, within 1 ns before the edge*}

test switching-gate-stuck {a gate that never crosses fails} -body {
    meas_test::switching_file switching_stuck.dat -gates {gvc_tx {20.5e-9 60.1e-9} gvcb_rx {}}
    meas_test::post_error switching_post.tcl switching_stuck.dat --freq 2.45e9
} -match glob -result {switching_post: rising edge: gate gvcb_rx never goes falling through 0.3 V}

test switching-short-window {less than 10 ns after the last edge fails} -body {
    meas_test::switching_file switching_short.dat -gates $ordered -end 68e-9
    meas_test::post_error switching_post.tcl switching_short.dat --freq 2.45e9
} -match glob -result {switching_post: falling edge at 60.0000 ns is followed by 7.99* ns, shorter than 10 ns}

test switching-no-gates {a file without gate columns fails} -body {
    meas_test::switching_file switching_bare.dat
    meas_test::post_error switching_post.tcl switching_bare.dat --freq 2.45e9
} -match glob -result {*switching_bare.dat line 1: needs gvc_* and gvcb_* gate columns*}

test switching-truncated {a file short of --stop fails} -body {
    meas_test::post_error switching_post.tcl switching_ordered.dat --freq 2.45e9 --stop 120e-9
} -match glob -result {*truncated*}

test switching-missing-frequency {--freq is required} -body {
    meas_test::post_error switching_post.tcl switching_ordered.dat
} -result {switching_post: option --freq is required}

test switching-gate-ripple {0.4 V of carrier on every gate: the gap is read on the gates' mean} -body {
    meas_test::switching_file switching_ripple.dat -gates $ordered -ripple 0.4
    set figures [meas_test::post_figures switching_post.tcl switching_ripple.dat --freq 2.45e9]
    lmap name {bbm_gap_rise_ns bbm_gap_fall_ns} { format %.3f [dict get $figures $name] }
} -result {0.200 0.550}

test switching-rise-end {the rising edge's final is taken before the other tone arrives} -body {
    meas_test::switching_file switching_swap.dat -gates $ordered -swap 45e-9
    set figures [meas_test::post_figures switching_post.tcl switching_swap.dat --freq 2.45e9 \
            --rise-end 45e-9]
    switch_near [dict get $figures t_switch_rise_ns] 3e-9
} -result 1

test switching-rise-end-missing {without --rise-end the other tone sets the final} -body {
    set figures [meas_test::post_figures switching_post.tcl switching_swap.dat --freq 2.45e9]
    expr {[dict get $figures t_switch_rise_ns] > 20}
} -result 1

test switching-rise-end-outside {--rise-end after the falling edge fails} -body {
    meas_test::post_error switching_post.tcl switching_swap.dat --freq 2.45e9 --rise-end 70e-9
} -match glob -result {switching_post: --rise-end 70e-9 lies outside the rising edge's window*}

meas_test::finish
