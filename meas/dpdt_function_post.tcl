# Routing of the whole DPDT over its state windows
lappend auto_path [file dirname [file normalize [info script]]]
package require meas

# states by pin levels (mode sel), with the through port, source and idle antenna of each
set ::state_paths {
    tx1 {port ant1 source src_tx idle ant2}
    tx2 {port ant2 source src_tx idle ant1}
    rx1 {port rx source src_ant1}
    rx2 {port rx source src_ant2}
}
set ::sources {src_tx src_ant1 src_ant2}

# a source below 1 uV counts as no tone
set ::silent 1e-6

# Pin edges, a MODE and a SEL edge closer than the tolerance taken as one
# result: edge times, and each pin's crossings as {time rising|falling}
proc pin_edges {table tolerance} {
    set levels [dict create]
    set edges {}
    set crossings [dict create]
    foreach pin {mode sel} {
        dict set levels $pin [meas::middle_level $table $pin]
        set found [meas::crossings $table $pin [dict get $levels $pin]]
        if {[llength $found] == 0} {
            error "[dict get $table path]: $pin never moves"
        }
        dict set crossings $pin $found
        foreach crossing $found {
            lappend edges [lindex $crossing 0]
        }
    }
    set times {}
    foreach time [lsort -real $edges] {
        if {[llength $times] == 0 || $time - [lindex $times end] > $tolerance} {
            lappend times $time
        }
    }
    return [list $times $levels $crossings]
}

# Every state once, SEL both ways
proc check_sequence {states sel_crossings} {
    foreach state [dict keys $meas::dpdt_pins] {
        set count [llength [lsearch -all -exact $states $state]]
        if {$count != 1} {
            error "every state must hold one window; $state holds $count (windows: $states)"
        }
    }
    set directions [lsort -unique [lmap crossing $sel_crossings { lindex $crossing 1 }]]
    if {$directions ne {falling rising}} {
        error "sel must move both ways; it only goes $directions (windows: $states)"
    }
}

meas::run_post dpdt_function_post {
    set options [meas::parse_options $argv {
        {file {} required}
        {freq {} {required number}}
        {periods 16 whole}
        {tolerance 1e-9 number}
        {dir {} {}}
        {stop {} number}
    }]
    set frequency [dict get $options freq]
    set periods [dict get $options periods]
    set path [meas::run_file $options]
    set table [meas::read_table $path -stop [dict get $options stop] \
            -require {mode sel src_tx src_ant1 src_ant2 tx ant1 ant2 rx}]

    # windows between pin edges
    lassign [pin_edges $table [dict get $options tolerance]] edges levels crossings
    set bounds [list [dict get $table start] {*}$edges [meas::end_time $table]]
    set windows {}
    set states {}
    for {set index 1} {$index < [llength $bounds]} {incr index} {
        set window [lrange $bounds [expr {$index - 1}] $index]
        lappend windows $window
        lappend states [meas::dpdt_state $table $levels [expr {0.5 * ([lindex $window 0] + [lindex $window 1])}]]
    }
    check_sequence $states [dict get $crossings sel]

    set figures {}
    set good 0
    foreach state $states window $windows {
        set path_ports [dict get $::state_paths $state]
        set own [dict get $path_ports source]

        # only the state's own tone
        set source 0.0
        foreach name $::sources {
            set amplitude [meas::window_amplitude $table $name $frequency $window $periods]
            if {$name eq $own} {
                set source $amplitude
            } elseif {$amplitude >= $::silent} {
                error "window $state: $name is on beside $own"
            }
        }
        if {$source < $::silent} {
            error "window $state: $own has no tone"
        }

        set gain [meas::port_gain_db [meas::window_amplitude $table [dict get $path_ports port] $frequency \
                $window $periods] $source]
        lappend figures ${state}_gain_db $gain
        if {[string match tx* $state]} {
            set leak_rx [meas::port_gain_db [meas::window_amplitude $table rx $frequency $window $periods] $source]
            set leak_idle [meas::port_gain_db [meas::window_amplitude $table [dict get $path_ports idle] \
                    $frequency $window $periods] $source]
            lappend figures ${state}_leak_rx_db $leak_rx ${state}_leak_idle_db $leak_idle
            if {$gain >= -3.0 && $leak_rx <= -20.0 && $leak_idle <= -20.0} { incr good }
        } elseif {$gain >= -3.0} {
            incr good
        }
    }
    lappend figures windows_ok $good windows [llength $windows]
    meas::print_figures $figures
}
