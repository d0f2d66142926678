# Time windows on the uniform grid

namespace eval meas {}

# Fractional sample position of a time
proc meas::position {table time} {
    return [expr {($time - [dict get $table start]) / [dict get $table spacing]}]
}

# Time of a sample index
proc meas::time_at {table index} {
    return [expr {[dict get $table start] + $index * [dict get $table spacing]}]
}

# Last time in the table
proc meas::end_time {table} {
    return [meas::time_at $table [expr {[dict get $table count] - 1}]]
}

# Whole periods ending at a time
# result: from to
proc meas::period_window {table frequency end periods {earliest {}}} {
    if {!([string is double -strict $frequency] && $frequency > 0)} {
        error "frequency must be a positive number, not '$frequency'"
    }
    if {!([string is entier -strict $periods] && $periods >= 1)} {
        error "periods must be a whole number of one or more, not '$periods'"
    }
    set spacing [dict get $table spacing]
    set first [dict get $table start]
    if {$earliest eq "" || $earliest < $first} {
        set earliest $first
    }
    set last [meas::end_time $table]
    if {$end > $last + 1e-3 * $spacing} {
        error "[dict get $table path]: window ends at $end, after the last time $last"
    }
    set from [expr {$end - double($periods) / $frequency}]
    if {$from < $earliest - 1e-3 * $spacing} {
        set held [expr {($end - $earliest) * $frequency}]
        error "[dict get $table path]: window ending at $end holds [format %.3f $held]\
                periods, fewer than the $periods asked"
    }
    return [list $from $end]
}

# Sample indices in a window
proc meas::index_range {table from to} {
    set first [expr {int(ceil([meas::position $table $from] - 1e-6))}]
    set last [expr {int(floor([meas::position $table $to] + 1e-6))}]
    if {$first < 0} { set first 0 }
    set top [expr {[dict get $table count] - 1}]
    if {$last > $top} { set last $top }
    if {$last < $first} {
        error "[dict get $table path]: no sample between $from and $to"
    }
    return [list $first $last]
}

# Column values in a window
proc meas::window_values {table name from to} {
    lassign [meas::index_range $table $from $to] first last
    return [lrange [meas::column $table $name] $first $last]
}

# Peak magnitude in a window
proc meas::peak {table name from to} {
    set peak 0.0
    foreach value [meas::window_values $table $name $from $to] {
        if {abs($value) > $peak} {
            set peak [expr {abs($value)}]
        }
    }
    return $peak
}

# One-period mean of a column, centred
# A gate carries the carrier's ripple through its Cgs and Cgd; its level is the mean over a period.
proc meas::period_mean {table name frequency} {
    set values [meas::column $table $name]
    set count [llength $values]
    set width [expr {int(round(1.0 / ($frequency * [dict get $table spacing])))}]
    if {$width < 2 || $width > $count} {
        error "[dict get $table path]: $width samples a period, cannot average $name over one"
    }
    set half [expr {$width / 2}]
    set sums [list 0.0]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        lappend sums $sum
    }
    set means {}
    for {set index 0} {$index < $count} {incr index} {
        set first [expr {max(0, min($count - $width, $index - $half))}]
        set last [expr {$first + $width}]
        lappend means [expr {([lindex $sums $last] - [lindex $sums $first]) / $width}]
    }
    return $means
}

# Amplitude over a window's last periods
proc meas::window_amplitude {table name frequency window periods} {
    lassign $window from to
    return [meas::amplitude $table $name $frequency $to $periods -earliest $from]
}
