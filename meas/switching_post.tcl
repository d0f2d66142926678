# Switching time and break-before-make from one mode toggle
lappend auto_path [file dirname [file normalize [info script]]]
package require meas

# Mode 50 % to envelope 90 %
proc switch_time {table port frequency edge window_end label} {
    set nanosecond 1e-9
    set after [expr {$window_end - $edge}]
    if {$after < 10 * $nanosecond} {
        error "$label edge at [format %.4f [expr {$edge / $nanosecond}]] ns is followed by\
                [format %.4f [expr {$after / $nanosecond}]] ns, shorter than 10 ns"
    }
    set earliest [expr {[dict get $table start] + 1.0 / $frequency + $nanosecond}]
    if {$edge < $earliest} {
        error "$label edge at [format %.4f [expr {$edge / $nanosecond}]] ns leaves less than\
                one period and 1 ns of $port before it"
    }
    set envelope [meas::envelope $table $port $frequency \
            -from [expr {$edge - $nanosecond}] -to $window_end]
    set times [dict get $envelope times]
    set amplitudes [dict get $envelope amplitudes]

    # final over last 5 ns
    set sum 0.0
    set count 0
    foreach time $times amplitude $amplitudes {
        if {$time >= $window_end - 5 * $nanosecond} {
            set sum [expr {$sum + $amplitude}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    if {$final <= 0} {
        error "$label edge: $port holds no tone at the end of its window"
    }

    # port off before edge
    foreach time $times amplitude $amplitudes {
        if {$time > $edge} { break }
        if {$amplitude >= 0.1 * $final} {
            error "$label edge: $port envelope is [format %.1f [expr {100 * $amplitude / $final}]] %\
                    of its final value at [format %.4f [expr {$time / $nanosecond}]] ns, within\
                    1 ns before the edge (a falling envelope or the wrong port)"
        }
    }

    # first reach of 90 %
    set target [expr {0.9 * $final}]
    set previous_time {}
    foreach time $times amplitude $amplitudes {
        if {$time > $edge && $amplitude >= $target} {
            set fraction [expr {($target - $previous_amplitude) / ($amplitude - $previous_amplitude)}]
            set reach [expr {$previous_time + $fraction * ($time - $previous_time)}]
            if {$reach < $edge} { set reach $edge }
            return [expr {$reach - $edge}]
        }
        set previous_time $time
        set previous_amplitude $amplitude
    }
    error "$label edge: $port never reaches 90 % of its final envelope"
}

# Gate crossing of vth, on the gate's one-period mean
proc gate_crossing {table gate threshold direction from to pick label} {
    set times {}
    foreach crossing [meas::crossings $table mean_$gate $threshold $from $to] {
        lassign $crossing time way
        if {$way eq $direction} { lappend times $time }
    }
    if {[llength $times] == 0} {
        error "$label edge: gate $gate never goes $direction through $threshold V"
    }
    return [expr {$pick eq "first" ? [lindex $times 0] : [lindex $times end]}]
}

# Earliest make less latest break
proc break_gap {table makers breakers threshold from to label} {
    set earliest_make [tcl::mathfunc::min {*}[lmap gate $makers {
        gate_crossing $table $gate $threshold rising $from $to first $label
    }]]
    set latest_break [tcl::mathfunc::max {*}[lmap gate $breakers {
        gate_crossing $table $gate $threshold falling $from $to last $label
    }]]
    return [expr {$earliest_make - $latest_break}]
}

meas::run_post switching_post {
    set options [meas::parse_options $argv {
        {file {} required}
        {freq {} {required number}}
        {vth 0.3 number}
        {rise-end {} number}
        {dir {} {}}
        {stop {} number}
    }]
    set frequency [dict get $options freq]
    set threshold [dict get $options vth]
    set path [meas::run_file $options]
    set table [meas::read_table $path -stop [dict get $options stop] \
            -require {mode out_rise out_fall}]
    set transmit_gates [meas::columns_with_prefix $table gvc_]
    set receive_gates [meas::columns_with_prefix $table gvcb_]
    if {[llength $transmit_gates] == 0 || [llength $receive_gates] == 0} {
        error "$path line 1: needs gvc_* and gvcb_* gate columns, has [dict get $table names]"
    }

    # rising then falling edge
    set edges [meas::crossings $table mode [meas::middle_level $table mode]]
    if {[llength $edges] != 2 || [lindex $edges 0 1] ne "rising" || [lindex $edges 1 1] ne "falling"} {
        set found [join [lmap edge $edges {
            format "%s at %.4f ns" [lindex $edge 1] [expr {[lindex $edge 0] * 1e9}]
        }] ", "]
        error "mode must hold one rising then one falling edge; found [llength $edges]: $found"
    }
    set rise [lindex $edges 0 0]
    set fall [lindex $edges 1 0]
    set start [dict get $table start]
    set end [meas::end_time $table]

    # the rising edge's tone may end before the falling edge
    set rise_end [dict get $options rise-end]
    if {$rise_end eq ""} {
        set rise_end $fall
    } elseif {$rise_end <= $rise || $rise_end > $fall} {
        error "--rise-end $rise_end lies outside the rising edge's window\
                ([format %.4f [expr {$rise * 1e9}]] to [format %.4f [expr {$fall * 1e9}]] ns)"
    }
    set rise_time [switch_time $table out_rise $frequency $rise $rise_end rising]
    set fall_time [switch_time $table out_fall $frequency $fall $end falling]

    # gates per edge
    foreach gate [concat $transmit_gates $receive_gates] {
        dict set table columns mean_$gate [meas::period_mean $table $gate $frequency]
    }
    # Each edge's gates are searched from half-way to the edge before (or the start) to half-way
    # to the edge after (or the end), away from any start-up transient.
    set middle [expr {0.5 * ($rise + $fall)}]
    set rise_gap [break_gap $table $transmit_gates $receive_gates $threshold \
            [expr {0.5 * ($start + $rise)}] $middle rising]
    set fall_gap [break_gap $table $receive_gates $transmit_gates $threshold $middle $end falling]

    meas::print_figures [list \
            t_switch_rise_ns [expr {$rise_time * 1e9}] \
            t_switch_fall_ns [expr {$fall_time * 1e9}] \
            t_switch_ns [expr {max($rise_time, $fall_time) * 1e9}] \
            bbm_gap_rise_ns [expr {$rise_gap * 1e9}] \
            bbm_gap_fall_ns [expr {$fall_gap * 1e9}] \
            bbm_gap_ns [expr {min($rise_gap, $fall_gap) * 1e9}]]
}
