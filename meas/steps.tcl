# Power steps from a piecewise-constant amplitude column

namespace eval meas {}

# Steps from runs of equal amplitude
# result: dicts of amplitude first last start end
# Runs shorter than a period are edge samples and join the nearer step; a run at zero
# before the first tone is a lead-in. A window may reach back to start, one sample early.
proc meas::find_steps {table name frequency} {
    set values [meas::column $table $name]
    set path [dict get $table path]
    set spacing [dict get $table spacing]
    set shortest [expr {1.0 / ($frequency * $spacing)}]

    # runs, never falling
    set runs {}
    set first 0
    set previous [lindex $values 0]
    if {$previous < 0} {
        error "$path line 2: $name is negative ($previous)"
    }
    set index 0
    foreach value $values {
        # a step's samples agree to print and interpolation rounding only
        if {abs($value - $previous) <= 1e-6 * abs($previous)} {
            incr index
            continue
        }
        if {$value < $previous} {
            error "$path line [expr {$index + 2}]: $name falls from $previous to $value"
        }
        if {$value != $previous} {
            lappend runs [list $first [expr {$index - 1}] $previous]
            set first $index
        }
        set previous $value
        incr index
    }
    lappend runs [list $first [expr {$index - 1}] $previous]

    # runs of a period or more
    set whole {}
    foreach run $runs {
        lassign $run first last
        if {$last - $first + 1 >= $shortest} {
            lappend whole $run
        }
    }
    lassign [lindex $runs end] first last
    if {$last - $first + 1 < $shortest} {
        error "$path line [expr {$first + 2}]: the last step of $name lasts [expr {$last - $first + 1}]\
                samples, less than one period (a truncated run?)"
    }

    # edge samples to nearer step
    set owned {}
    set previous_whole {}
    foreach run $whole {
        lassign $run first last amplitude
        if {$previous_whole eq ""} {
            set first 0
        } else {
            lassign [lindex $owned end] low_first low_last low_amplitude
            set split [expr {$low_last + 1}]
            while {$split < $first
                    && abs([lindex $values $split] - $low_amplitude)
                    <= abs([lindex $values $split] - $amplitude)} {
                incr split
            }
            lset owned end 1 [expr {$split - 1}]
            set first $split
        }
        lappend owned [list $first $last $amplitude]
        set previous_whole $run
    }

    # drop a zero lead-in
    set steps {}
    foreach run $owned {
        lassign $run first last amplitude
        if {$amplitude == 0 && [llength $steps] == 0} {
            continue
        }
        lappend steps [dict create amplitude $amplitude first $first last $last \
                start [meas::time_at $table [expr {$first - 1}]] end [meas::time_at $table $last]]
    }
    if {[llength $steps] == 0} {
        error "$path: $name holds no step of one period or longer with a tone"
    }
    return $steps
}

# Steps of one length
# The lead step may hold one sample fewer; a step cut short by a stopped run fails here.
proc meas::check_step_length {table steps frequency periods} {
    set path [dict get $table path]
    set slack [expr {1.5 * [dict get $table spacing] * $frequency}]
    set number 0
    foreach step $steps {
        incr number
        set held [expr {([dict get $step end] - [dict get $step start]) * $frequency}]
        if {abs($held - $periods) > $slack} {
            error "$path: step $number (amp [dict get $step amplitude] V) lasts\
                    [format %.3f $held] periods, not $periods (a stopped or cut run?)"
        }
    }
}

# Zeros padded after a stopped run
# linearize fills every vector with exact zeros up to the planned stop time.
proc meas::check_not_padded {table name frequency} {
    set values [meas::column $table $name]
    set period [expr {int(ceil(1.0 / ($frequency * [dict get $table spacing])))}]
    if {[llength $values] < $period} {
        return
    }
    foreach value [lrange $values end-[expr {$period - 1}] end] {
        if {$value != 0} {
            return
        }
    }
    error "[dict get $table path]: $name is exactly zero over its last period (a stopped run\
            padded by linearize?)"
}

# Available power, dBm
proc meas::available_dbm {amplitude} {
    if {$amplitude <= 0} {
        error "available power of a zero amplitude"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (8.0 * 50.0) / 1e-3)}]
}

# Load power, dBm
proc meas::load_dbm {amplitude} {
    if {$amplitude <= 0} {
        error "output power of a zero amplitude"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * 50.0) / 1e-3)}]
}
