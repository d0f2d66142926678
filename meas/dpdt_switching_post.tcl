# Switching time and break-before-make of the DPDT over the twelve moves of MODE and SEL
lappend auto_path [file dirname [file normalize [info script]]]
package require meas

meas::run_post dpdt_switching_post {
    set options [meas::parse_options $argv {
        {file {} required}
        {measure {} required}
        {freq {} number}
        {lead {} number}
        {vth 0.3 number}
        {dir {} {}}
        {stop {} number}
    }]
    set measure [dict get $options measure]
    if {$measure ni {switching gates}} {
        error "--measure takes switching or gates, not '$measure'"
    }
    set frequency [dict get $options freq]
    set lead [dict get $options lead]
    if {$measure eq "switching" && ($frequency eq "" || $lead eq "")} {
        error "--measure switching needs --freq and --lead"
    }
    set path [meas::run_file $options]
    set require {mode sel}
    if {$measure eq "switching"} {
        lappend require ant1 ant2 rx src_tx src_ant1 src_ant2
    }
    set table [meas::read_table $path -stop [dict get $options stop] -require $require]

    set moves [meas::dpdt_moves $table 0.1e-9]
    meas::dpdt_check_moves $moves
    set figures {}
    set worst {}
    if {$measure eq "switching"} {
        foreach entry [meas::dpdt_switch_times $table $moves $frequency $lead] {
            lassign $entry from to switch
            lappend figures t_${from}_${to}_ns [expr {$switch * 1e9}]
            set worst [expr {$worst eq "" ? $switch : max($worst, $switch)}]
        }
        lappend figures t_switch_ns [expr {$worst * 1e9}]
    } else {
        foreach entry [meas::dpdt_gate_times $table $moves [dict get $options vth] $frequency] {
            lassign $entry from to break make
            set gap [expr {$make - $break}]
            lappend figures bbm_${from}_${to}_ns [expr {$gap * 1e9}]
            set worst [expr {$worst eq "" ? $gap : min($worst, $gap)}]
        }
        lappend figures bbm_gap_ns [expr {$worst * 1e9}]
    }
    meas::print_figures $figures
}
