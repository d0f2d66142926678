# Compression figures from a rising power staircase
lappend auto_path [file dirname [file normalize [info script]]]
package require meas

# Peak at the compression point
proc peak_at_compression {table name result windows} {
    set low [meas::peak $table $name {*}[lindex $windows [dict get $result below]]]
    set high [meas::peak $table $name {*}[lindex $windows [dict get $result above]]]
    return [expr {$low + [dict get $result fraction] * ($high - $low)}]
}

meas::run_post compress_post {
    set options [meas::parse_options $argv {
        {file {} required}
        {freq {} {required number}}
        {prefix p1db {}}
        {at-dbm 15 number}
        {periods 8 whole}
        {dir {} {}}
        {stop {} number}
        {step-periods {} number}
        {tag {} {}}
    }]
    set frequency [dict get $options freq]
    set periods [dict get $options periods]
    set prefix [dict get $options prefix]
    set period [expr {1.0 / $frequency}]
    set path [meas::run_file $options]
    set table [meas::read_table $path -stop [dict get $options stop] -require {amp out}]

    # contract columns only
    set devices [meas::columns_with_prefix $table vds_]
    set stacks [meas::columns_with_prefix $table vstk_]
    set bodies [meas::columns_with_prefix $table vb_]
    foreach name [dict get $table names] {
        if {$name ni [list time amp out {*}$devices {*}$stacks {*}$bodies]} {
            error "$path line 1: unexpected column $name (expects time amp out vds_* vstk_* vb_*)"
        }
    }

    # one point a step, each whole
    meas::check_not_padded $table out $frequency
    set steps [meas::find_steps $table amp $frequency]
    set step_periods [dict get $options step-periods]
    if {$step_periods ne ""} {
        if {!([string is entier -strict $step_periods] && $step_periods >= 1)} {
            error "option --step-periods needs a whole number of one or more, not '$step_periods'"
        }
        meas::check_step_length $table $steps $frequency $step_periods
    }
    set points [meas::step_gains $table out $frequency $steps $periods]
    set result [meas::compression_point $points]

    # measurement windows
    set windows [lmap step $steps {
        set end [dict get $step end]
        list [expr {$end - $periods * $period}] $end
    }]

    set figures [list \
            ${prefix}_dbm [dict get $result p1db] \
            ${prefix}_bounded [dict get $result bounded] \
            gain_ss_db [dict get $result gain_ss] \
            vout_pk_at_p1db_v [peak_at_compression $table out $result $windows]]

    # share and body at --at-dbm
    if {[llength $devices] + [llength $stacks] + [llength $bodies] > 0} {
        set target [dict get $options at-dbm]
        set nearest 0
        set index 0
        foreach point $points {
            if {abs([lindex $point 0] - $target) < abs([lindex $points $nearest 0] - $target)} {
                set nearest $index
            }
            incr index
        }
        set power [lindex $points $nearest 0]
        if {abs($power - $target) > 0.26} {
            error "no step within 0.26 dB of --at-dbm $target (nearest [format %.3f $power] dBm)"
        }
        set window [lindex $windows $nearest]
        foreach device $devices {
            set name [string range $device 4 end]
            set owner {}
            foreach stack $stacks {
                set stack_name [string range $stack 5 end]
                if {[string first $stack_name $name] == 0
                        && [string length $stack_name] > [string length $owner]} {
                    set owner $stack_name
                }
            }
            if {$owner eq ""} {
                error "$device belongs to no stack: no vstk_ column names a prefix of $name"
            }
            set whole [meas::peak $table vstk_$owner {*}$window]
            if {$whole <= 0} {
                error "vstk_$owner is zero across the step at [format %.3f $power] dBm"
            }
            lappend figures share_$name [expr {[meas::peak $table $device {*}$window] / $whole}]
        }
        set step [lindex $steps $nearest]
        foreach body $bodies {
            set mean [meas::mean $table $body $frequency [lindex $window 1] $periods \
                    -earliest [dict get $step start]]
            lappend figures body_dc_[string range $body 3 end]_mv [expr {1000.0 * $mean}]
        }
    }

    # voltage held at P1dB
    foreach stack $stacks {
        lappend figures hold_v_[string range $stack 5 end] \
                [peak_at_compression $table $stack $result $windows]
    }
    foreach device $devices {
        lappend figures hold_v_[string range $device 4 end] \
                [peak_at_compression $table $device $result $windows]
    }

    lappend figures steps [llength $steps]

    # one name space a file, where a bench writes several
    set tag [dict get $options tag]
    if {$tag ne ""} {
        set figures [concat {*}[lmap {name value} $figures {list ${tag}_$name $value}]]
    }
    meas::print_figures $figures
}
