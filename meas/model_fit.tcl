# Envelope model fit: Rapp AM-AM, switching edges and the model's own output

namespace eval meas {}

# Rapp compression in dB at an output-referred linear level
proc meas::rapp_db {level saturation smoothness} {
    return [expr {-10.0 / $smoothness * log10(1.0 + ($level / $saturation) ** (2.0 * $smoothness))}]
}

# EMF peak of a 50 ohm source for an available power, V
proc meas::emf_peak {dbm} {
    return [expr {sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

# Least-squares Rapp fit on a log grid, refined three times around the best
# The small-signal gain in dB is free, so only the curve's shape is fitted.
proc meas::fit_rapp {points gain} {
    set levels [lmap point $points { expr {$gain * [meas::emf_peak [lindex $point 0]]} }]
    set gains [lmap point $points { lindex $point 1 }]
    set best {}
    set saturation_range {0.2 50.0}
    set smoothness_range {0.2 10.0}
    foreach round {1 2 3 4} {
        lassign $saturation_range saturation_low saturation_high
        lassign $smoothness_range smoothness_low smoothness_high
        set count 60
        for {set i 0} {$i <= $count} {incr i} {
            set saturation [expr {$saturation_low * ($saturation_high / $saturation_low) ** (double($i) / $count)}]
            for {set j 0} {$j <= $count} {incr j} {
                set smoothness [expr {$smoothness_low * ($smoothness_high / $smoothness_low) ** (double($j) / $count)}]
                set compressions [lmap level $levels { meas::rapp_db $level $saturation $smoothness }]
                set offset 0.0
                foreach measured $gains compression $compressions {
                    set offset [expr {$offset + $measured - $compression}]
                }
                set offset [expr {$offset / [llength $gains]}]
                set squares 0.0
                foreach measured $gains compression $compressions {
                    set squares [expr {$squares + ($measured - $offset - $compression) ** 2}]
                }
                if {$best eq "" || $squares < [lindex $best 0]} {
                    set best [list $squares $saturation $smoothness $offset]
                }
            }
        }
        lassign $best squares saturation smoothness
        # Each round narrows around the best but stays inside the first range, so a best point
        # on the first range's edge stays there and fails below.
        set narrow [expr {1.3 ** (1.0 / $round)}]
        set saturation_range [list [expr {max(0.2, $saturation / $narrow)}] [expr {min(50.0, $saturation * $narrow)}]]
        set smoothness_range [list [expr {max(0.2, $smoothness / $narrow)}] [expr {min(10.0, $smoothness * $narrow)}]]
    }
    lassign $best squares saturation smoothness
    foreach {value edge} [list $saturation 0.2 $saturation 50.0 $smoothness 0.2 $smoothness 10.0] {
        if {abs($value / $edge - 1.0) < 0.01} {
            error "Rapp fit ends on the edge of its range (VSAT $saturation V, P $smoothness)"
        }
    }
    return [dict create saturation $saturation smoothness $smoothness \
            rms [expr {sqrt($squares / [llength $gains])}]]
}

# Envelope 90 % time of the new path after an edge
proc meas::reach_time {table port frequency edge window_end label} {
    set nanosecond 1e-9
    set envelope [meas::envelope $table $port $frequency -from [expr {$edge - $nanosecond}] -to $window_end]
    set times [dict get $envelope times]
    set amplitudes [dict get $envelope amplitudes]
    set final_sum 0.0
    set final_count 0
    foreach time $times amplitude $amplitudes {
        if {$time >= $window_end - 5 * $nanosecond} {
            set final_sum [expr {$final_sum + $amplitude}]
            incr final_count
        }
    }
    set final [expr {$final_sum / $final_count}]
    if {$final <= 0} {
        error "$label edge: $port holds no tone at the end of its window"
    }
    set target [expr {0.9 * $final}]
    set previous {}
    foreach time $times amplitude $amplitudes {
        if {$time > $edge && $amplitude >= $target && $previous ne ""} {
            lassign $previous previous_time previous_amplitude
            return [expr {$previous_time + ($target - $previous_amplitude)
                    / ($amplitude - $previous_amplitude) * ($time - $previous_time) - $edge}]
        }
        set previous [list $time $amplitude]
    }
    error "$label edge: $port never reaches 90 % of its final envelope"
}

# Gates' crossing of the threshold after an edge, the latest fall or the earliest rise
proc meas::gate_time {table gates threshold direction frequency edge to label} {
    set found {}
    foreach gate $gates {
        dict set table columns mean_$gate [meas::period_mean $table $gate $frequency]
        set times {}
        foreach crossing [meas::crossings $table mean_$gate $threshold $edge $to] {
            if {[lindex $crossing 1] eq $direction} { lappend times [lindex $crossing 0] }
        }
        if {[llength $times] == 0} {
            error "$label edge: gate $gate never goes $direction through $threshold V"
        }
        lappend found [expr {$direction eq "falling" ? [lindex $times end] : [lindex $times 0]}]
    }
    set pick [expr {$direction eq "falling" ? "max" : "min"}]
    return [expr {[tcl::mathfunc::$pick {*}$found] - $edge}]
}

# Columns of numbers under a fixed header
# Every line after the header must hold the expected count of finite numbers.
proc meas::read_columns {path header fields} {
    variable number_pattern
    set file [file tail $path]
    if {![file exists $path]} {
        error "$path: missing file"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne $header} {
        error "$file line 1: header '[lindex $lines 0]', expected '$header'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $fields} {
            error "$file line $number: [llength $values] fields, expected $fields: '$line'"
        }
        foreach value $values {
            if {![regexp $number_pattern $value]} {
                error "$file line $number: '$value' is not a finite number"
            }
        }
        lappend rows $values
    }
    return $rows
}
