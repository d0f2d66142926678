# Tables of the HBM and antenna-mismatch runs, from the run folders that signoff sim leaves
lappend auto_path [file dirname [file normalize [info script]]]
package require meas

namespace eval rugged {
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Corner and parameters from a run folder's name
# signoff names a run CORNER_NAME_VALUE..., and corner names hold no numbers after an underscore.
proc rugged::split_run_name {name} {
    set parameters [dict create]
    while {[regexp {^(.+)_([a-z]+)_(-?[0-9]+(?:\.[0-9]+)?)$} $name -> name key value]} {
        dict set parameters $key [expr {double($value)}]
    }
    return [list $name $parameters]
}

# Figures and CPU seconds of one run
proc rugged::read_run {folder} {
    variable number_pattern
    set path [file join $folder run.log]
    set text [meas::read_text $path]
    set figures [dict create]
    set cpu {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^Total analysis time \(seconds\) = (\S+)\s*$} $line -> value]} {
            if {![regexp $number_pattern $value]} {
                error "$path line $number: analysis time '$value' is not a number"
            }
            set cpu $value
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp $number_pattern $value]} {
            error "$path line $number: $name is not a number: '$value'"
        }
        if {[dict exists $figures $name]} {
            error "$path line $number: $name printed twice"
        }
        dict set figures $name $value
    }
    if {$cpu eq ""} {
        error "$path: no analysis time (the deck must end its run with rusage time)"
    }
    return [list $figures $cpu]
}

# Every run under a bench folder: corner parameters figures cpu
proc rugged::read_runs {bench} {
    if {![file isdirectory $bench]} {
        error "$bench: no such folder"
    }
    set runs {}
    foreach folder [lsort [glob -nocomplain -type d -directory $bench *]] {
        lassign [split_run_name [file tail $folder]] corner parameters
        lassign [read_run $folder] figures cpu
        lappend runs [dict create corner $corner parameters $parameters figures $figures cpu $cpu \
                folder $folder]
    }
    if {[llength $runs] == 0} {
        error "$bench: no runs"
    }
    return $runs
}

# A figure that must be there
proc rugged::figure {run name} {
    if {![dict exists $run figures $name]} {
        error "[dict get $run folder]: no figure $name"
    }
    return [dict get $run figures $name]
}

# Devices of a run, in the order printed
proc rugged::devices {run} {
    set devices {}
    foreach name [dict keys [dict get $run figures]] {
        if {[regexp {^vds_(.+)$} $name -> device]} {
            lappend devices $device
        }
    }
    if {[llength $devices] == 0} {
        error "[dict get $run folder]: no device figures (vds_*)"
    }
    foreach device $devices {
        figure $run vgs_$device
        figure $run vgd_$device
    }
    return $devices
}

# Largest terminal voltage of a run: volts device terminal; the first of equals is kept
proc rugged::worst_terminal {run} {
    set worst {-1 {} {}}
    foreach device [devices $run] {
        foreach terminal {vds vgs vgd} {
            set value [figure $run ${terminal}_$device]
            if {$value > [lindex $worst 0]} {
                set worst [list $value $device $terminal]
            }
        }
    }
    return $worst
}

# Devices with a terminal voltage over the rating
proc rugged::over_rating {run rating} {
    set over {}
    foreach device [devices $run] {
        foreach terminal {vds vgs vgd} {
            if {[figure $run ${terminal}_$device] > $rating} {
                lappend over $device
                break
            }
        }
    }
    return $over
}

# Parameter of a run, or a default where the run has none
proc rugged::parameter {run name {default {}}} {
    if {[dict exists $run parameters $name]} {
        return [dict get $run parameters $name]
    }
    if {$default eq ""} {
        error "[dict get $run folder]: no parameter $name in the run's name"
    }
    return $default
}

proc rugged::volts {value} {
    return [format %.2f $value]
}

# HBM: a line a strike, then each device's peaks a strike
proc rugged::hbm_table {bench rating} {
    set runs [read_runs $bench]
    set lines {}
    lappend lines "| Protection | Strike | Supply | Strike peak (A) | Protection peak (A) | ANT peak (V) | Worst terminal | Devices over $rating V | CPU (s) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    set labels {}
    foreach run $runs {
        set protection [expr {[parameter $run protection] > 0.5 ? "diodes" : "coil"}]
        set strike [expr {[parameter $run polarity] > 0 ? "+2 kV" : "-2 kV"}]
        set supply [expr {[parameter $run powered] > 0.5 ? "on, RX" : "off"}]
        set current [figure $run [expr {$protection eq "coil" ? "i_coil_pk_a" : "i_stack_pk_a"}]]
        lassign [worst_terminal $run] value device terminal
        set over [over_rating $run $rating]
        lappend lines "| $protection | $strike | $supply | [format %.3f [figure $run i_strike_pk_a]]\
                | [format %.3f $current] | [volts [figure $run vant_pk_v]] | [volts $value]\
                ($terminal, $device) | [llength $over] of [llength [devices $run]]\
                | [format %.1f [dict get $run cpu]] |"
        lappend labels "$protection $strike $supply"
    }

    # |Vds| / |Vgs| / |Vgd| by device, a column a strike
    lappend lines ""
    lappend lines "| Device | [join $labels { | }] |"
    lappend lines "|---|[string repeat ---| [llength $runs]]"
    foreach device [devices [lindex $runs 0]] {
        set cells {}
        foreach run $runs {
            lappend cells [join [lmap terminal {vds vgs vgd} {
                volts [figure $run ${terminal}_$device]
            }] " / "]
        }
        lappend lines "| $device | [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Mismatch: a line a corner and TX state with the worst phase, then every phase
proc rugged::mismatch_table {matched_bench bench corners phases rating} {
    set matched [read_runs $matched_bench]
    set runs [read_runs $bench]

    # state: the sel parameter where the product has one
    set states {}
    foreach run $matched {
        set state [parameter $run sel -1]
        if {$state ni $states} {
            lappend states $state
        }
        set reference([dict get $run corner],$state) $run
    }
    foreach run $runs {
        set key [dict get $run corner],[parameter $run sel -1],[expr {double([parameter $run phase])}]
        if {[info exists found($key)]} {
            error "[dict get $run folder]: a second run of the same corner, state and phase"
        }
        set found($key) $run
    }

    set summary {}
    lappend summary "| Corner | State | Worst phase (deg) | Worst terminal (V) | Devices over $rating V | Drop there (dB) | Largest drop (dB) | Matched load power (mW) | Worst settling (dB) | CPU a run (s) |"
    lappend summary "|---|---|---|---|---|---|---|---|---|---|"
    set detail {}
    lappend detail "| Corner | State | Phase (deg) | Load (ohm) | Worst terminal (V) | Drop (dB) |"
    lappend detail "|---|---|---|---|---|---|"
    foreach corner $corners {
        foreach state [lsort -real $states] {
            set label [expr {$state < 0 ? "TX" : "tx[expr {int($state) + 1}]"}]
            if {![info exists reference($corner,$state)]} {
                error "$matched_bench: no matched run at $corner for $label"
            }
            set power_matched [figure $reference($corner,$state) p_load_mw]
            if {!($power_matched > 0)} {
                error "[dict get $reference($corner,$state) folder]: matched load power $power_matched mW"
            }
            set worst {}
            set largest_drop {}
            set settling [expr {abs([figure $reference($corner,$state) p_settle_db])}]
            set cpu [list [dict get $reference($corner,$state) cpu]]
            foreach phase $phases {
                set key $corner,$state,[expr {double($phase)}]
                if {![info exists found($key)]} {
                    error "$bench: no run at $corner for $label at $phase degrees"
                }
                set run $found($key)
                set power [figure $run p_load_mw]
                if {!($power > 0)} {
                    error "[dict get $run folder]: load power $power mW"
                }
                set drop [expr {10.0 * log10($power_matched / $power)}]
                lassign [worst_terminal $run] value device terminal
                set over [over_rating $run $rating]
                set settling [expr {max($settling, abs([figure $run p_settle_db]))}]
                lappend cpu [dict get $run cpu]
                if {$worst eq "" || $value > [lindex $worst 0]} {
                    set worst [list $value $device $terminal $phase $drop [llength $over]]
                }
                if {$largest_drop eq "" || $drop > [lindex $largest_drop 0]} {
                    set largest_drop [list $drop $phase]
                }
                lappend detail "| $corner | $label | $phase | [format %.1f [figure $run r_load_ohm]]\
                        | [volts $value] ($terminal, $device) | [format %.2f $drop] |"
            }
            lassign $worst value device terminal phase drop over
            set cpu_mean [expr {[tcl::mathop::+ {*}$cpu] / double([llength $cpu])}]
            lappend summary "| $corner | $label | $phase | [volts $value] ($terminal, $device)\
                    | $over | [format %.2f $drop] | [format %.2f [lindex $largest_drop 0]]\
                    at [lindex $largest_drop 1] | [format %.2f $power_matched]\
                    | [format %.4f $settling] | [format %.1f $cpu_mean] |"
        }
    }
    return [join [concat $summary [list ""] $detail] \n]
}

meas::run_post ruggedness_table {
    set kind [lindex $argv 0]
    switch -- $kind {
        hbm {
            set options [meas::parse_options [lrange $argv 1 end] {
                {runs {} required}
                {rating 1.8 {required number}}
            }]
            puts [rugged::hbm_table [dict get $options runs] [dict get $options rating]]
        }
        mismatch {
            set options [meas::parse_options [lrange $argv 1 end] {
                {matched {} required}
                {runs {} required}
                {corners {} required}
                {phases {} required}
                {rating 1.8 {required number}}
            }]
            set phases [split [dict get $options phases] ,]
            foreach phase $phases {
                if {![string is double -strict $phase]} {
                    error "--phases: '$phase' is not a number"
                }
            }
            puts [rugged::mismatch_table [dict get $options matched] [dict get $options runs] \
                    [split [dict get $options corners] ,] $phases [dict get $options rating]]
        }
        default {
            error "usage: ruggedness_table.tcl hbm|mismatch --name value ..."
        }
    }
}
