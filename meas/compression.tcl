# 1 dB compression search

namespace eval meas {
    variable largest_step_db 0.5
}

# Input P1dB from gain points
# points: {power_dbm gain_db ?waveform?}, rising
# result: p1db bounded gain_ss below above fraction
proc meas::compression_point {points} {
    variable largest_step_db
    if {[llength $points] < 2} {
        error "compression search needs two or more points, got [llength $points]"
    }

    # rising
    set index 0
    foreach point $points {
        lassign $point power gain
        foreach {label value} [list power $power gain $gain] {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "point [expr {$index + 1}]: $label '$value' is not a number"
            }
        }
        if {$index > 0} {
            set rise [expr {$power - $previous_power}]
            if {$rise <= 0} {
                error "point [expr {$index + 1}]: power [format %.3f $power] dBm does not rise\
                        above [format %.3f $previous_power] dBm"
            }
            # a failed run can leave the last waveform in place
            if {[llength $point] > 2 && [llength $previous_point] > 2
                    && [meas::same_tail [lindex $previous_point 2] [lindex $point 2]]} {
                error "points $index and [expr {$index + 1}] ([format %.3f $previous_power] and\
                        [format %.3f $power] dBm): output waveforms are identical sample for sample\
                        (a stale repeated run)"
            }
        }
        set previous_power $power
        set previous_point $point
        incr index
    }

    # first point 1 dB down
    # Expansion is passed over: the reference stays the first point's gain.
    set gain_ss [lindex $points 0 1]
    set target [expr {$gain_ss - 1.0}]
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index] power gain
        if {$gain <= $target} {
            lassign [lindex $points [expr {$index - 1}]] low_power low_gain

            # Coarse steps may lead up to the knee, but the crossing must lie in a small one.
            # 1e-3 dB allows for amplitudes printed to six digits.
            if {$power - $low_power > $largest_step_db + 1e-3} {
                error "point [expr {$index + 1}]: the 1 dB point lies in a step of\
                        [format %.4f [expr {$power - $low_power}]] dB from [format %.3f $low_power] dBm,\
                        larger than $largest_step_db dB"
            }
            set fraction [expr {($low_gain - $target) / ($low_gain - $gain)}]
            set p1db [expr {$low_power + $fraction * ($power - $low_power)}]
            return [dict create p1db $p1db bounded 0 gain_ss $gain_ss \
                    below [expr {$index - 1}] above $index fraction $fraction]
        }
    }

    # never compressed, top bound
    set last [expr {[llength $points] - 1}]
    return [dict create p1db [lindex $points $last 0] bounded 1 gain_ss $gain_ss \
            below $last above $last fraction 0.0]
}

# Settled gain of each step
# result: {power_dbm gain_db waveform} a step, as meas::compression_point takes them
proc meas::step_gains {table name frequency steps periods} {
    set values [meas::column $table $name]
    set points {}
    set number 0
    foreach step $steps {
        incr number
        set amplitude [dict get $step amplitude]
        set power [meas::available_dbm $amplitude]
        set label "$number (amp $amplitude V, [format %.3f $power] dBm)"
        set settled [meas::check_settled $table $name $frequency \
                [dict get $step start] [dict get $step end] $periods $label]
        set gain [expr {[meas::load_dbm [dict get $settled amplitude]] - $power}]
        set waveform [lrange $values [dict get $step first] [dict get $step last]]
        lappend points [list $power $gain $waveform]
    }
    return $points
}

# Equal common tails
proc meas::same_tail {first second} {
    set length [expr {min([llength $first], [llength $second])}]
    if {$length == 0} {
        return 0
    }
    return [expr {[lrange $first end-[expr {$length - 1}] end]
            eq [lrange $second end-[expr {$length - 1}] end]}]
}
