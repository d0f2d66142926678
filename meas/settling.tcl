# Settling of a step's fundamental

namespace eval meas {
    variable settle_limit_db 0.02
}

# Last K periods against the K before
# result: amplitude before change_db
proc meas::check_settled {table name frequency start end periods label} {
    variable settle_limit_db
    set held [expr {($end - $start) * $frequency}]
    if {$held < 2 * $periods - 1e-3} {
        error "step $label lasts [format %.3f $held] periods, shorter than the\
                [expr {2 * $periods}] the settling check needs"
    }
    set period [expr {1.0 / $frequency}]
    set last [meas::amplitude $table $name $frequency $end $periods -earliest $start]

    # A step at the table's start may hold one sample fewer; the windows then share it.
    set earliest [expr {max($start, [dict get $table start])}]
    set middle [expr {max($end - $periods * $period, $earliest + $periods * $period)}]
    set before [meas::amplitude $table $name $frequency $middle $periods -earliest $start]
    if {$last <= 0 || $before <= 0} {
        error "step $label: no tone in $name (amplitudes $before and $last)"
    }
    set change [expr {20.0 * log10($last / $before)}]
    if {abs($change) > $settle_limit_db} {
        error "step $label has not settled: $name changes by [format %.4f $change] dB between\
                the two last windows of $periods periods (limit $settle_limit_db dB)"
    }
    return [dict create amplitude $last before $before change_db $change]
}
