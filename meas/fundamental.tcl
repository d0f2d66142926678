# Single-bin DFT over whole periods

namespace eval meas {}

# Trapezoid integrals of x, x cos, x sin
# The window's ends fall between samples; the partial intervals are interpolated.
proc meas::trapezoid_integrals {table name frequency from to} {
    set values [meas::column $table $name]
    set start [dict get $table start]
    set spacing [dict get $table spacing]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set head [meas::position $table $from]
    set tail [meas::position $table $to]
    set top [expr {[llength $values] - 1}]
    if {$head < 0.0} { set head 0.0 }
    if {$tail > $top} { set tail [expr {double($top)}] }
    lassign [meas::index_range $table $from $to] first last

    # inner samples
    lassign [meas::sample_sums $values $start $spacing $omega $first $last] sum_value sum_cos sum_sin
    set integrals {}
    foreach sum [list $sum_value $sum_cos $sum_sin] kind {value cos sin} {
        set low [meas::integrand $values $start $spacing $omega $first $kind]
        set high [meas::integrand $values $start $spacing $omega $last $kind]
        set inner [expr {$spacing * ($sum - 0.5 * ($low + $high))}]

        # partial ends
        set edge [meas::integrand $values $start $spacing $omega $head $kind]
        set inner [expr {$inner + 0.5 * ($first - $head) * $spacing * ($edge + $low)}]
        set edge [meas::integrand $values $start $spacing $omega $tail $kind]
        set inner [expr {$inner + 0.5 * ($tail - $last) * $spacing * ($high + $edge)}]
        lappend integrals $inner
    }
    return $integrals
}

# Plain sums of x, x cos, x sin over samples first to last
proc meas::sample_sums {values start spacing omega first last} {
    set sum_value 0.0
    set sum_cos 0.0
    set sum_sin 0.0
    set index $first
    foreach x [lrange $values $first $last] {
        set phase [expr {$omega * ($start + $index * $spacing)}]
        set sum_value [expr {$sum_value + $x}]
        set sum_cos [expr {$sum_cos + $x * cos($phase)}]
        set sum_sin [expr {$sum_sin + $x * sin($phase)}]
        incr index
    }
    return [list $sum_value $sum_cos $sum_sin]
}

# Integrand between samples
proc meas::integrand {values start spacing omega position kind} {
    set index [expr {int(floor($position))}]
    set fraction [expr {$position - $index}]
    set x [lindex $values $index]
    if {$fraction > 1e-9} {
        set x [expr {$x + $fraction * ([lindex $values [expr {$index + 1}]] - $x)}]
    }
    set phase [expr {$omega * ($start + $position * $spacing)}]
    switch -- $kind {
        value { return [expr {double($x)}] }
        cos { return [expr {$x * cos($phase)}] }
        sin { return [expr {$x * sin($phase)}] }
    }
}

# Uniform-sum integrals
# Exact only when a period holds a whole number of samples.
proc meas::sum_integrals {table name frequency from to periods} {
    set values [meas::column $table $name]
    set start [dict get $table start]
    set spacing [dict get $table spacing]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set exact [expr {$periods / ($frequency * $spacing)}]
    set count [expr {int(round($exact))}]
    if {abs($exact - $count) > 0.05} {
        error "[dict get $table path]: $periods periods hold [format %.3f $exact] samples;\
                the sum method needs a whole number"
    }
    set last [expr {int(round([meas::position $table $to]))}]
    set first [expr {$last - $count + 1}]
    if {$first < 0 || $last >= [llength $values]
            || $first - 1 < [meas::position $table $from] - 0.5} {
        error "[dict get $table path]: window ending at $to holds fewer than the $periods periods asked"
    }
    lassign [meas::sample_sums $values $start $spacing $omega $first $last] sum_value sum_cos sum_sin
    return [list [expr {$sum_value * $spacing}] [expr {$sum_cos * $spacing}] \
            [expr {$sum_sin * $spacing}] [expr {$count * $spacing}]]
}

# Fundamental over the last periods
# options: -earliest TIME -method trapezoid|sum
# result: amplitude (peak) phase (cosine, radians) mean from to
proc meas::fundamental {table name frequency end periods args} {
    set earliest {}
    set method trapezoid
    foreach {option value} $args {
        switch -- $option {
            -earliest { set earliest $value }
            -method { set method $value }
            default { error "fundamental: unknown option $option" }
        }
    }
    lassign [meas::period_window $table $frequency $end $periods $earliest] from to

    switch -- $method {
        trapezoid {
            lassign [meas::trapezoid_integrals $table $name $frequency $from $to] \
                    integral integral_cos integral_sin
            set length [expr {$to - $from}]
        }
        sum {
            lassign [meas::sum_integrals $table $name $frequency $from $to $periods] \
                    integral integral_cos integral_sin length
        }
        default { error "fundamental: method must be trapezoid or sum, not '$method'" }
    }

    # x = A cos(wt + phi)
    set in_phase [expr {2.0 * $integral_cos / $length}]
    set quadrature [expr {2.0 * $integral_sin / $length}]
    return [dict create \
            amplitude [expr {hypot($in_phase, $quadrature)}] \
            phase [expr {atan2(-$quadrature, $in_phase)}] \
            mean [expr {$integral / $length}] \
            from $from to $to]
}

# Peak amplitude only
proc meas::amplitude {table name frequency end periods args} {
    return [dict get [meas::fundamental $table $name $frequency $end $periods {*}$args] amplitude]
}

# Mean over the window
proc meas::mean {table name frequency end periods args} {
    return [dict get [meas::fundamental $table $name $frequency $end $periods {*}$args] mean]
}

# Port gain against EMF
# A matched port sees half the EMF, hence the factor 2.
proc meas::port_gain_db {port source} {
    # floor for an exactly silent port
    if {$port <= 0} {
        return -400.0
    }
    return [expr {20.0 * log10(2.0 * $port / $source)}]
}
