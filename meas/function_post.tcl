# Routing of the whole switch over four mode windows
lappend auto_path [file dirname [file normalize [info script]]]
package require meas

meas::run_post function_post {
    set options [meas::parse_options $argv {
        {file {} required}
        {freq {} {required number}}
        {periods 16 whole}
        {dir {} {}}
        {stop {} number}
    }]
    set frequency [dict get $options freq]
    set periods [dict get $options periods]
    set path [meas::run_file $options]
    set table [meas::read_table $path -stop [dict get $options stop] \
            -require {mode src_tx src_ant tx ant rx}]

    # windows at mode crossings
    set edges [meas::crossings $table mode [meas::middle_level $table mode]]
    set order [lmap edge $edges { lindex $edge 1 }]
    if {$order ne {falling rising falling}} {
        error "mode must run TX, RX, TX, RX (edges falling, rising, falling);\
                found [llength $edges] edges: $order"
    }
    set bounds [list [dict get $table start] {*}[lmap edge $edges { lindex $edge 0 }] \
            [meas::end_time $table]]

    # a source below 1 uV counts as no tone
    set silent 1e-6
    set figures {}
    set good 0
    foreach number {1 2 3 4} mode {TX RX TX RX} {
        set window [lrange $bounds [expr {$number - 1}] $number]
        if {$mode eq "TX"} {
            set source [meas::window_amplitude $table src_tx $frequency $window $periods]
            if {$source < $silent} {
                error "window $number (TX): src_tx has no tone"
            }
            set gain [meas::port_gain_db [meas::window_amplitude $table ant $frequency $window $periods] $source]
            set leak [meas::port_gain_db [meas::window_amplitude $table rx $frequency $window $periods] $source]
            lappend figures window${number}_gain_db $gain window${number}_leak_db $leak
            if {$gain >= -3.0 && $leak <= -20.0} { incr good }
        } else {
            set source [meas::window_amplitude $table src_ant $frequency $window $periods]
            if {$source < $silent} {
                error "window $number (RX): src_ant has no tone"
            }
            set gain [meas::port_gain_db [meas::window_amplitude $table rx $frequency $window $periods] $source]
            lappend figures window${number}_gain_db $gain
            if {$gain >= -3.0} { incr good }
        }
    }
    lappend figures windows_ok $good windows 4
    meas::print_figures $figures
}
