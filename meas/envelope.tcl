# Envelope from a one-period sliding DFT

namespace eval meas {}

# Amplitude versus time
# options: -from TIME -to TIME -every SAMPLES; result: times amplitudes
# Each point is the one period ending at its time, so the envelope lags by up to a period.
proc meas::envelope {table name frequency args} {
    set values [meas::column $table $name]
    set start [dict get $table start]
    set spacing [dict get $table spacing]
    set period [expr {1.0 / $frequency}]
    set from [expr {$start + $period}]
    set to [meas::end_time $table]
    set every 1
    foreach {option value} $args {
        switch -- $option {
            -from { set from $value }
            -to { set to $value }
            -every { set every $value }
            default { error "envelope: unknown option $option" }
        }
    }
    if {!([string is entier -strict $every] && $every >= 1)} {
        error "envelope: -every must be a whole number of one or more"
    }
    if {$every * $spacing > $period * (1.0 + 1e-9)} {
        error "envelope: points [expr {$every * $spacing}] s apart are coarser than one period"
    }
    if {$from < $start + $period - 1e-3 * $spacing} {
        error "[dict get $table path]: envelope asked from $from, but the first whole period ends at\
                [expr {$start + $period}]"
    }
    lassign [meas::index_range $table $from $to] first last
    set window [expr {$period / $spacing}]
    set base [expr {int(floor($first - $window))}]
    if {$base < 0} { set base 0 }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]

    # running trapezoid integrals
    set total_cos [list 0.0]
    set total_sin [list 0.0]
    set running_cos 0.0
    set running_sin 0.0
    set previous_cos {}
    set previous_sin {}
    set index $base
    foreach x [lrange $values $base $last] {
        set phase [expr {$omega * ($start + $index * $spacing)}]
        set product_cos [expr {$x * cos($phase)}]
        set product_sin [expr {$x * sin($phase)}]
        if {$previous_cos ne ""} {
            set running_cos [expr {$running_cos + 0.5 * $spacing * ($previous_cos + $product_cos)}]
            set running_sin [expr {$running_sin + 0.5 * $spacing * ($previous_sin + $product_sin)}]
            lappend total_cos $running_cos
            lappend total_sin $running_sin
        }
        set previous_cos $product_cos
        set previous_sin $product_sin
        incr index
    }

    # one period a point
    set times {}
    set amplitudes {}
    for {set index $first} {$index <= $last} {incr index $every} {
        set head [expr {$index - $window}]
        if {$head < 0.0} { set head 0.0 }
        set below [expr {int(floor($head))}]
        set fraction [expr {$head - $below}]
        set offset [expr {$below - $base}]
        set head_cos [lindex $total_cos $offset]
        set head_sin [lindex $total_sin $offset]
        if {$fraction > 1e-9} {
            set low_cos [meas::integrand $values $start $spacing $omega $below cos]
            set low_sin [meas::integrand $values $start $spacing $omega $below sin]
            set edge_cos [meas::integrand $values $start $spacing $omega $head cos]
            set edge_sin [meas::integrand $values $start $spacing $omega $head sin]
            set head_cos [expr {$head_cos + 0.5 * $fraction * $spacing * ($low_cos + $edge_cos)}]
            set head_sin [expr {$head_sin + 0.5 * $fraction * $spacing * ($low_sin + $edge_sin)}]
        }
        set integral_cos [expr {[lindex $total_cos [expr {$index - $base}]] - $head_cos}]
        set integral_sin [expr {[lindex $total_sin [expr {$index - $base}]] - $head_sin}]
        lappend times [meas::time_at $table $index]
        lappend amplitudes [expr {2.0 * hypot($integral_cos, $integral_sin) / $period}]
    }
    return [dict create times $times amplitudes $amplitudes]
}
