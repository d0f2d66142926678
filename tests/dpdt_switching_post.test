# DPDT switching post script on synthetic runs of the twelve moves
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval dpdt_test {
    variable sequence {tx1 tx2 rx1 rx2 tx1 rx1 tx2 rx2 rx1 tx1 rx2 tx2 tx1}
    variable pins {tx1 {1 0} tx2 {1 1} rx1 {0 0} rx2 {0 1}}
    variable enables {tx1 {t1 srx s2} tx2 {t2 srx s1} rx1 {r1 stx s2} rx2 {r2 stx s1}}
    variable gate_counts {t1 3 t2 3 r1 3 r2 3 stx 3 srx 1 s1 3 s2 3}
    # a move every 13 ns, its tone from 1.5 ns before its pins
    variable spacing 13e-9
    variable lead 1.5e-9
    variable samples 8
}

# Run of the twelve moves
# options: -sequence (states) -delays (ns, the new port's tone after each move's edge)
#   -breaks -makes (ns, 0.3 V crossings after each move's edge, series and shunt arms alike)
#   -ripple (V peak on every gate) -skew (ns, SEL after MODE in a move of both pins)
#   -extra {move source} (a second tone on in that move's window) -source {move source} (that
#   move's tone from another source)
#   -early {move} (the port carries its tone before the edge) -late {move} (the tone starts at
#   the edge) -drop (gate columns left out)
proc dpdt_test::run_file {name args} {
    variable sequence
    variable pins
    variable enables
    variable gate_counts
    variable spacing
    variable lead
    variable samples
    set options [dict merge [list -sequence $sequence -delays {} -breaks {} -makes {} \
            -ripple 0.0 -skew 0.0 -extra {} -source {} -early {} -late {} -drop {}] $args]
    dict with options {}
    set moves [expr {[llength ${-sequence}] - 1}]
    set frequency $meas_test::frequency
    set pi $meas_test::pi
    set step [expr {1.0 / ($frequency * $samples)}]
    set count [expr {int(round($moves * $spacing / $step)) + 1}]

    # per move: edge, port, source, delay, break and make crossings
    set edges {}
    set ports {}
    set sources {}
    for {set move 0} {$move < $moves} {incr move} {
        lappend edges [expr {$lead + $move * $spacing}]
        set state [lindex ${-sequence} [expr {$move + 1}]]
        lappend ports [dict get {tx1 ant1 tx2 ant2 rx1 rx rx2 rx} $state]
        lappend sources [dict get {tx1 src_tx tx2 src_tx rx1 src_ant1 rx2 src_ant2} $state]
    }
    if {[llength ${-source}] == 2} {
        lset sources [lindex ${-source} 0] [lindex ${-source} 1]
    }
    foreach {option default} {-delays 3.0 -breaks 2.0 -makes 3.5} {
        set values [set $option]
        if {[llength $values] == 0} { set values [lrepeat $moves $default] }
        set $option [lmap value $values { expr {$value * 1e-9} }]
    }

    # each gate's 0.3 V crossings, the second and third gates of an arm 0.1 ns later to break
    # and 0.1 ns sooner to make
    set gate_events [dict create]
    dict for {enable gates} $gate_counts {
        for {set gate 1} {$gate <= $gates} {incr gate} {
            set column gate_${enable}_$gate
            if {$column in ${-drop}} { continue }
            set offset [expr {($gate - 1) * 0.1e-9}]
            set events {}
            for {set move 0} {$move < $moves} {incr move} {
                set before [dict get $enables [lindex ${-sequence} $move]]
                set after [dict get $enables [lindex ${-sequence} [expr {$move + 1}]]]
                set edge [lindex $edges $move]
                if {$enable in $before && $enable ni $after} {
                    lappend events [expr {$edge + [lindex ${-breaks} $move] + $offset}] falling
                } elseif {$enable ni $before && $enable in $after} {
                    lappend events [expr {$edge + [lindex ${-makes} $move] - $offset}] rising
                }
            }
            dict set gate_events $column [list \
                    [expr {$enable in [dict get $enables [lindex ${-sequence} 0]] ? 1.8 : 0.0}] $events]
        }
    }

    set columns [dict create time {} mode {} sel {} src_tx {} src_ant1 {} src_ant2 {} \
            ant1 {} ant2 {} rx {}]
    dict for {column events} $gate_events { dict set columns $column {} }
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $step}]
        set tone [expr {sin(2.0 * $pi * $frequency * $time)}]
        set window [expr {min($moves - 1, int($time / $spacing))}]

        # pins: 100 ps edges at the nearest move; SEL may trail MODE
        set nearest [expr {max(0, min($moves - 1, int(round(($time - $lead) / $spacing))))}]
        set levels {}
        foreach pin {0 1} shift [list 0.0 [expr {${-skew} * 1e-9}]] {
            set previous [lindex [dict get $pins [lindex ${-sequence} $nearest]] $pin]
            set next [lindex [dict get $pins [lindex ${-sequence} [expr {$nearest + 1}]]] $pin]
            set fraction [expr {($time - [lindex $edges $nearest] - $shift) / 100e-12 + 0.5}]
            set fraction [expr {min(1.0, max(0.0, $fraction))}]
            lappend levels [expr {1.8 * ($previous + ($next - $previous) * $fraction)}]
        }

        # this window's tone at its source; its port follows after the delay
        set values [dict create src_tx 0.0 src_ant1 0.0 src_ant2 0.0 ant1 0.0 ant2 0.0 rx 0.0]
        if {$window ni ${-late} || $time >= [lindex $edges $window]} {
            dict set values [lindex $sources $window] [expr {0.632 * $tone}]
        }
        if {[llength ${-extra}] == 2 && [lindex ${-extra} 0] == $window} {
            dict set values [lindex ${-extra} 1] [expr {0.632 * $tone}]
        }
        set port [lindex $ports $window]
        set on [expr {$time >= [lindex $edges $window] + [lindex ${-delays} $window]}]
        if {$window in ${-early}} { set on 1 }
        foreach other {ant1 ant2 rx} {
            dict set values $other [expr {0.003 * $tone}]
        }
        dict set values $port [expr {($on ? 0.3 : 0.003) * $tone}]

        dict lappend columns time $time
        dict lappend columns mode [lindex $levels 0]
        dict lappend columns sel [lindex $levels 1]
        dict for {column value} $values { dict lappend columns $column $value }
        dict for {column spec} $gate_events {
            lassign $spec value events
            foreach {crossing direction} $events {
                if {$time >= $crossing - 4e-9} {
                    set value [meas_test::ramp $time $crossing 0.3 $direction]
                }
            }
            dict lappend columns $column [expr {$value + ${-ripple} * $tone}]
        }
    }
    return [meas_test::write_columns $name $columns]
}

# Delays spread over the moves, and their reverse
proc dpdt_test::rising {first step} {
    set values {}
    for {set move 0} {$move < 12} {incr move} { lappend values [expr {$first + $step * $move}] }
    return $values
}

# Every move's figure within 0.5 ns after its known delay
# The one-period envelope reaches 90 % within a period of the tone's start, read between samples
# 51 ps apart.
proc dpdt_test::switch_near {figures names delays} {
    set result {}
    foreach name $names delay $delays {
        set value [dict get $figures t_${name}_ns]
        lappend result [expr {$value >= $delay && $value <= $delay + 0.5}]
    }
    return [expr {[lsort -unique $result] eq "1"}]
}

set dpdt_moves {tx1_tx2 tx2_rx1 rx1_rx2 rx2_tx1 tx1_rx1 rx1_tx2 tx2_rx2 rx2_rx1 rx1_tx1 tx1_rx2
    rx2_tx2 tx2_tx1}
# The lead passed is a little over the real one, so that each window stops short of the next tone.
set dpdt_switching {--measure switching --freq 2.45e9 --lead 1.6e-9}

test dpdt-switch-known {delays of 3.0 to 5.2 ns, one a move; the last is the worst} -body {
    set delays [dpdt_test::rising 3.0 0.2]
    dpdt_test::run_file dpdt_rising.dat -delays $delays
    set figures [meas_test::post_figures dpdt_switching_post.tcl dpdt_rising.dat {*}$dpdt_switching]
    list [dpdt_test::switch_near $figures $dpdt_moves $delays] \
            [expr {[dict get $figures t_switch_ns] == [dict get $figures t_tx2_tx1_ns]}]
} -result {1 1}

test dpdt-switch-reverse {delays of 5.2 down to 3.0 ns; the first is the worst} -body {
    set delays [lreverse [dpdt_test::rising 3.0 0.2]]
    dpdt_test::run_file dpdt_falling.dat -delays $delays
    set figures [meas_test::post_figures dpdt_switching_post.tcl dpdt_falling.dat {*}$dpdt_switching]
    list [dpdt_test::switch_near $figures $dpdt_moves $delays] \
            [expr {[dict get $figures t_switch_ns] == [dict get $figures t_tx1_tx2_ns]}]
} -result {1 1}

test dpdt-gap-known {breaks 2 ns, makes 3.5 ns, third gates 0.2 ns out: 1.1 ns} -body {
    set figures [meas_test::post_figures dpdt_switching_post.tcl dpdt_rising.dat --measure gates]
    list [format %.4f [dict get $figures bbm_gap_ns]] [llength [dict keys $figures]]
} -result {1.1000 13}

test dpdt-gap-worst-first {gaps growing from move to move: the first is the worst} -body {
    dpdt_test::run_file dpdt_gaps_rising.dat -makes [dpdt_test::rising 3.5 0.1]
    set figures [meas_test::post_figures dpdt_switching_post.tcl dpdt_gaps_rising.dat --measure gates]
    lmap name {bbm_tx1_tx2_ns bbm_tx2_tx1_ns bbm_gap_ns} { format %.4f [dict get $figures $name] }
} -result {1.1000 2.2000 1.1000}

test dpdt-gap-worst-last {gaps shrinking from move to move: the last is the worst} -body {
    dpdt_test::run_file dpdt_gaps_falling.dat -makes [lreverse [dpdt_test::rising 3.5 0.1]]
    set figures [meas_test::post_figures dpdt_switching_post.tcl dpdt_gaps_falling.dat --measure gates]
    lmap name {bbm_tx1_tx2_ns bbm_tx2_tx1_ns bbm_gap_ns} { format %.4f [dict get $figures $name] }
} -result {2.2000 1.1000 1.1000}

test dpdt-gap-overlap {a make 0.8 ns before the last break gives a negative gap} -body {
    dpdt_test::run_file dpdt_overlap.dat -makes [lreplace [lrepeat 12 3.5] 4 4 1.6]
    set figures [meas_test::post_figures dpdt_switching_post.tcl dpdt_overlap.dat --measure gates]
    lmap name {bbm_tx1_rx1_ns bbm_gap_ns} { format %.4f [dict get $figures $name] }
} -result {-0.8000 -0.8000}

test dpdt-gap-ripple {0.4 V of carrier on every gate: read on the gates' one-period mean} -body {
    dpdt_test::run_file dpdt_ripple.dat -ripple 0.4
    set figures [meas_test::post_figures dpdt_switching_post.tcl dpdt_ripple.dat --measure gates \
            --freq 2.45e9]
    format %.3f [dict get $figures bbm_gap_ns]
} -result 1.100

test dpdt-gate-times-known {break and make apart: the last gate breaks 2.2 ns and the first makes 3.3 ns after each edge} -body {
    set table [meas::read_table [file join [meas_test::folder] dpdt_rising.dat] -require {mode sel}]
    set times [meas::dpdt_gate_times $table [meas::dpdt_moves $table 0.1e-9] 0.3]
    list [llength $times] [lsort -unique [lmap entry $times {
        format "%.4f %.4f" [expr {[lindex $entry 2] * 1e9}] [expr {[lindex $entry 3] * 1e9}]
    }]]
} -result {12 {{2.2000 3.3000}}}

test dpdt-gate-times-order {makes later move by move: each move keeps its own, in the run's order} -body {
    set table [meas::read_table [file join [meas_test::folder] dpdt_gaps_rising.dat] -require {mode sel}]
    set times [meas::dpdt_gate_times $table [meas::dpdt_moves $table 0.1e-9] 0.3]
    lmap entry [list [lindex $times 0] [lindex $times end]] {
        list {*}[lrange $entry 0 1] [format %.4f [expr {[lindex $entry 3] * 1e9}]]
    }
} -result {{tx1 tx2 3.3000} {tx2 tx1 4.4000}}

test dpdt-switch-times-known {each move's own switching time, with its states} -body {
    set table [meas::read_table [file join [meas_test::folder] dpdt_falling.dat] \
            -require {mode sel ant1 ant2 rx src_tx src_ant1 src_ant2}]
    set times [meas::dpdt_switch_times $table [meas::dpdt_moves $table 0.1e-9] 2.45e9 1.6e-9]
    set delays [lreverse [dpdt_test::rising 3.0 0.2]]
    set result {}
    foreach entry $times delay $delays {
        set value [expr {[lindex $entry 2] * 1e9}]
        lappend result [expr {$value >= $delay && $value <= $delay + 0.5}]
    }
    list [lrange [lindex $times 0] 0 1] [lsort -unique $result]
} -result {{tx1 tx2} 1}

test dpdt-port-early {a port that carries its tone before the edge fails} -body {
    dpdt_test::run_file dpdt_early.dat -early 6
    meas_test::post_error dpdt_switching_post.tcl dpdt_early.dat {*}$dpdt_switching
} -match glob -result {dpdt_switching_post: tx2 to rx2 edge: rx envelope is * % of its final value at * ns, within 1 ns before the edge*}

test dpdt-late-tone {a tone that starts at its move's edge fails} -body {
    dpdt_test::run_file dpdt_late.dat -late 8
    meas_test::post_error dpdt_switching_post.tcl dpdt_late.dat {*}$dpdt_switching
} -result {dpdt_switching_post: rx1 to tx1: src_tx is off in the move's first period}

test dpdt-two-tones {a second tone in a move's window fails} -body {
    dpdt_test::run_file dpdt_two_tones.dat -extra {2 src_tx}
    meas_test::post_error dpdt_switching_post.tcl dpdt_two_tones.dat {*}$dpdt_switching
} -result {dpdt_switching_post: rx1 to rx2: src_tx is on beside src_ant2 in the move's window}

test dpdt-wrong-tone {a move into rx1 timed with the ANT2 tone fails} -body {
    dpdt_test::run_file dpdt_wrong_tone.dat -source {4 src_ant2}
    meas_test::post_error dpdt_switching_post.tcl dpdt_wrong_tone.dat {*}$dpdt_switching
} -result {dpdt_switching_post: tx1 to rx1: src_ant1 carries no tone in the move's window}

test dpdt-missing-move {eleven moves, tx2 to tx1 left out, fail} -body {
    dpdt_test::run_file dpdt_eleven.dat -sequence {tx1 tx2 rx1 rx2 tx1 rx1 tx2 rx2 rx1 tx1 rx2 tx2}
    meas_test::post_error dpdt_switching_post.tcl dpdt_eleven.dat --measure gates
} -result {dpdt_switching_post: 11 moves, missing tx2 to tx1}

test dpdt-repeated-move {a move made twice fails} -body {
    dpdt_test::run_file dpdt_twice.dat -sequence {tx1 tx2 tx1 tx2 rx1 rx2 tx1 rx1 tx2 rx2 rx1 tx1 rx2}
    meas_test::post_error dpdt_switching_post.tcl dpdt_twice.dat --measure gates
} -result {dpdt_switching_post: move tx1 to tx2 appears twice}

test dpdt-skewed-pins {SEL 0.5 ns after MODE splits a move of both pins, which fails} -body {
    dpdt_test::run_file dpdt_skewed.dat -skew 0.5
    meas_test::post_error dpdt_switching_post.tcl dpdt_skewed.dat --measure gates
} -result {dpdt_switching_post: pin edges at 14.5000 and 15.0000 ns are neither one move nor two}

test dpdt-missing-gate {an enable without gate columns fails} -body {
    dpdt_test::run_file dpdt_no_srx.dat -drop gate_srx_1
    meas_test::post_error dpdt_switching_post.tcl dpdt_no_srx.dat --measure gates
} -match glob -result {*dpdt_no_srx.dat line 1: no gate_srx_* column}

test dpdt-missing-file {a run that wrote nothing fails} -body {
    meas_test::post_error dpdt_switching_post.tcl dpdt_absent.dat --measure gates
} -match glob -result {*dpdt_absent.dat: missing file}

test dpdt-garbled {a field that is not a number fails} -body {
    set path [file join [meas_test::folder] dpdt_rising.dat]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    lset lines 500 [string map {e-0 x-0} [lindex $lines 500]]
    set channel [open [file join [meas_test::folder] dpdt_garbled.dat] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    meas_test::post_error dpdt_switching_post.tcl dpdt_garbled.dat {*}$dpdt_switching
} -match glob -result {*dpdt_garbled.dat line 501: field * is not a number*}

test dpdt-truncated {a run short of --stop fails} -body {
    meas_test::post_error dpdt_switching_post.tcl dpdt_rising.dat {*}$dpdt_switching --stop 200e-9
} -match glob -result {*truncated*}

test dpdt-switching-options {--measure switching without --lead fails} -body {
    meas_test::post_error dpdt_switching_post.tcl dpdt_rising.dat --measure switching --freq 2.45e9
} -result {dpdt_switching_post: --measure switching needs --freq and --lead}

test dpdt-bad-measure {--measure takes switching or gates} -body {
    meas_test::post_error dpdt_switching_post.tcl dpdt_rising.dat --measure both
} -result {dpdt_switching_post: --measure takes switching or gates, not 'both'}

meas_test::finish
