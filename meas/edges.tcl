# Switching edges: the new path's envelope and the gates' crossings

namespace eval meas {}

# Mode 50 % to envelope 90 %
proc meas::switch_time {table port frequency edge window_end label} {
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

# Gates' crossing of the threshold in a window, the latest fall or the earliest rise
# Each gate is read on its one-period mean, because it carries the carrier's ripple.
proc meas::gate_time {table gates threshold direction frequency from to label} {
    set found {}
    foreach gate $gates {
        dict set table columns mean_$gate [meas::period_mean $table $gate $frequency]
        set times {}
        foreach crossing [meas::crossings $table mean_$gate $threshold $from $to] {
            if {[lindex $crossing 1] eq $direction} { lappend times [lindex $crossing 0] }
        }
        if {[llength $times] == 0} {
            error "$label edge: gate $gate never goes $direction through $threshold V"
        }
        lappend found [expr {$direction eq "falling" ? [lindex $times end] : [lindex $times 0]}]
    }
    set pick [expr {$direction eq "falling" ? "max" : "min"}]
    return [tcl::mathfunc::$pick {*}$found]
}
