# Switching time and break-before-make from one mode toggle
lappend auto_path [file dirname [file normalize [info script]]]
package require meas

# Earliest make less latest break
proc break_gap {table makers breakers threshold frequency from to label} {
    set earliest_make [meas::gate_time $table $makers $threshold rising $frequency $from $to $label]
    set latest_break [meas::gate_time $table $breakers $threshold falling $frequency $from $to $label]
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
    set rise_time [meas::switch_time $table out_rise $frequency $rise $rise_end rising]
    set fall_time [meas::switch_time $table out_fall $frequency $fall $end falling]

    # Each edge's gates are searched from half-way to the edge before (or the start) to half-way
    # to the edge after (or the end), away from any start-up transient.
    set middle [expr {0.5 * ($rise + $fall)}]
    set rise_gap [break_gap $table $transmit_gates $receive_gates $threshold $frequency \
            [expr {0.5 * ($start + $rise)}] $middle rising]
    set fall_gap [break_gap $table $receive_gates $transmit_gates $threshold $frequency $middle $end falling]

    meas::print_figures [list \
            t_switch_rise_ns [expr {$rise_time * 1e9}] \
            t_switch_fall_ns [expr {$fall_time * 1e9}] \
            t_switch_ns [expr {max($rise_time, $fall_time) * 1e9}] \
            bbm_gap_rise_ns [expr {$rise_gap * 1e9}] \
            bbm_gap_fall_ns [expr {$fall_gap * 1e9}] \
            bbm_gap_ns [expr {min($rise_gap, $fall_gap) * 1e9}]]
}
