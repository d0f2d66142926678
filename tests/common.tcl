# Test setup and waveform writers

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval meas_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable frequency 2.45e9
    # samples a carrier period
    variable samples 32
    # kept when a later file sources this again
    variable folder
    if {![info exists folder]} { set folder {} }
    variable pi [expr {acos(-1.0)}]
}
lappend auto_path [file join $meas_test::root meas]
package require meas

# Generated waveform folder
# Outside the checkout: the waveforms are made afresh on each run, never committed.
proc meas_test::folder {} {
    variable folder
    if {$folder eq ""} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set folder [file join $base meas-tests-[pid]-[clock microseconds]]
        file mkdir $folder
    }
    return $folder
}

# Remove generated waveforms
proc meas_test::remove_folder {} {
    variable folder
    if {$folder ne ""} {
        file delete -force $folder
        set folder {}
    }
}

# Committed input
proc meas_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# Columns as wrdata writes them
proc meas_test::write_columns {name columns} {
    set path [file join [folder] $name]
    set channel [open $path w]
    set names [dict keys $columns]
    puts $channel " [join [lmap column $names { format %-15s $column }] { }]"
    set lists [dict values $columns]
    set count [llength [lindex $lists 0]]
    for {set index 0} {$index < $count} {incr index} {
        set fields {}
        foreach values $lists {
            lappend fields [format "% .8e" [lindex $values $index]]
        }
        puts $channel "[join $fields { }] "
    }
    close $channel
    return $path
}

# Uniform time grid
proc meas_test::times {count} {
    variable frequency
    variable samples
    set spacing [expr {1.0 / ($frequency * $samples)}]
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$index * $spacing}]
    }
    return $times
}

# Tone table in memory
# columns: name {offset {amplitude phase ...}}
proc meas_test::tone_table {periods columns {samples {}}} {
    variable frequency
    variable pi
    if {$samples eq ""} { set samples $meas_test::samples }
    set spacing [expr {1.0 / ($frequency * $samples)}]
    set count [expr {int(ceil($periods * $samples)) + 1}]
    set table [dict create time {}]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend table time [format %.8e [expr {$index * $spacing}]]
    }
    dict for {name spec} $columns {
        lassign $spec offset tones
        set values {}
        for {set index 0} {$index < $count} {incr index} {
            set phase [expr {2.0 * $pi * $frequency * $index * $spacing}]
            set value $offset
            foreach {amplitude shift} $tones {
                set value [expr {$value + $amplitude * cos($phase + $shift)}]
            }
            lappend values [format %.8e $value]
        }
        dict set table $name $values
    }
    return [meas::make_table memory $table]
}

# EMF and load peak volts
proc meas_test::emf {power} {
    return [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $power / 10.0))}]
}
proc meas_test::load_volts {power} {
    return [expr {sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $power / 10.0))}]
}

# Piecewise-linear gain curve
proc meas_test::gain_curve {corners power} {
    set previous {}
    foreach {corner gain} $corners {
        if {$power <= $corner} {
            if {$previous eq ""} { return $gain }
            lassign $previous low_power low_gain
            return [expr {$low_gain + ($gain - $low_gain) * ($power - $low_power)
                    / double($corner - $low_power)}]
        }
        set previous [list $corner $gain]
    }
    return [lindex $corners end]
}

# Compression staircase file
# options: -powers -gains -periods -scale -settle (periods) -stale (step) -stacks
#   -cut (samples dropped at the end) -pad (samples zeroed at the end, time kept)
proc meas_test::compression_file {name args} {
    variable frequency
    variable samples
    variable pi
    set options [dict merge {-powers {} -gains {0 0} -periods 16 -scale 1.0 -settle 0
            -stale -1 -stacks 0 -cut 0 -pad 0} $args]
    dict with options {}
    set step_samples [expr {${-periods} * $samples}]
    set count [expr {[llength ${-powers}] * $step_samples + 1 - ${-cut}}]
    set spacing [expr {1.0 / ($frequency * $samples)}]
    set columns [dict create time {} amp {} out {}]
    if {${-stacks}} {
        foreach column {vds_txsh1 vds_txsh2 vstk_txsh vb_txsh1} { dict set columns $column {} }
    }
    set previous_out 0.0
    for {set index 0} {$index < $count} {incr index} {
        # the boundary sample still belongs to the step before
        set step [expr {$index == 0 ? 0 : ($index - 1) / $step_samples}]
        set power [lindex ${-powers} $step]
        set out_peak [expr {${-scale} * [load_volts [expr {$power + [gain_curve ${-gains} $power]}]]}]
        if {${-settle} > 0 && $step > 0} {
            set before [lindex ${-powers} [expr {$step - 1}]]
            set before_peak [expr {${-scale}
                    * [load_volts [expr {$before + [gain_curve ${-gains} $before]}]]}]
            set elapsed [expr {($index - $step * $step_samples) / double($samples)}]
            set out_peak [expr {$out_peak + ($before_peak - $out_peak) * exp(-$elapsed / ${-settle})}]
        }
        set time [expr {$index * $spacing}]
        set phase [expr {2.0 * $pi * $frequency * $time}]
        set out [expr {$out_peak * sin($phase)}]
        if {$step == ${-stale} && $index > $step * $step_samples} {
            set out [lindex [dict get $columns out] [expr {$index - $step_samples}]]
        }
        dict lappend columns time $time
        dict lappend columns amp [emf $power]
        dict lappend columns out $out
        if {${-stacks}} {
            dict lappend columns vstk_txsh [expr {2.0 * $out}]
            dict lappend columns vds_txsh1 [expr {1.2 * $out}]
            dict lappend columns vds_txsh2 [expr {0.8 * $out}]
            dict lappend columns vb_txsh1 [expr {-0.2 + 0.01 * sin($phase)}]
        }
    }

    # a stopped run as linearize leaves it: every vector zero up to the planned stop
    if {${-pad} > 0} {
        dict for {column values} $columns {
            if {$column ne "time"} {
                dict set columns $column [concat [lrange $values 0 end-${-pad}] \
                        [lrepeat ${-pad} 0.0]]
            }
        }
    }
    return [write_columns $name $columns]
}

# Power staircase
proc meas_test::powers {low high step} {
    set powers {}
    for {set power $low} {$power <= $high + 1e-9} {set power [expr {$power + $step}]} {
        lappend powers $power
    }
    return $powers
}

# Clamped gate ramp
# 1.8 V in 4 ns, as a gate behind its resistor, so the clamp lies beyond a period's mean
proc meas_test::ramp {time crossing level direction} {
    set slope [expr {1.8 / 4e-9}]
    set value [expr {$direction eq "rising" ? $level + $slope * ($time - $crossing)
            : $level - $slope * ($time - $crossing)}]
    return [expr {min(1.8, max(0.0, $value))}]
}

# Switching file, edges at 20 and 60 ns
# options: -rise_delay -fall_delay -pre_high -mode_order -end -ripple (V peak on every gate)
#   -swap (time from which out_rise carries a larger tone of its own)
#   -gates {name {first second}}: vth crossings, gvc_ up then down, gvcb_ down then up
proc meas_test::switching_file {name args} {
    variable frequency
    variable samples
    variable pi
    set options [dict merge {-rise_delay 3e-9 -fall_delay 5e-9 -pre_high 0 -mode_order rising
            -end 100e-9 -gates {} -ripple 0.0 -swap {}} $args]
    dict with options {}
    set rise 20e-9
    set fall 60e-9
    set spacing [expr {1.0 / ($frequency * $samples)}]
    set count [expr {int(round(${-end} / $spacing)) + 1}]
    set columns [dict create time {} mode {} out_rise {} out_fall {}]
    foreach {gate crossings} ${-gates} { dict set columns $gate {} }
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $spacing}]
        set phase [expr {2.0 * $pi * $frequency * $time}]

        # 100 ps mode edges
        set up [expr {min(1.0, max(0.0, ($time - $rise) / 100e-12 + 0.5))}]
        set down [expr {min(1.0, max(0.0, ($time - $fall) / 100e-12 + 0.5))}]
        set mode [expr {1.8 * ($up - $down)}]
        if {${-mode_order} eq "falling"} { set mode [expr {1.8 - $mode}] }

        set rise_on [expr {($time >= $rise + ${-rise_delay} || ${-pre_high}) && $time < $fall}]
        set fall_on [expr {$time >= $fall + ${-fall_delay} || $time < $rise}]
        dict lappend columns time $time
        dict lappend columns mode $mode
        # after -swap the port carries a larger tone of its own
        set swapped [expr {${-swap} ne "" && $time >= ${-swap}}]
        dict lappend columns out_rise [expr {$swapped ? 2.0 * sin($phase)
                : ($rise_on ? 0.5 * sin($phase) : 0.0)}]
        dict lappend columns out_fall [expr {$fall_on ? 0.05 * sin($phase) : 0.0}]
        foreach {gate crossings} ${-gates} {
            if {[llength $crossings] == 0} {
                dict lappend columns $gate 0.0
                continue
            }
            lassign $crossings first second
            if {[string match gvc_* $gate]} {
                set value [expr {min([ramp $time $first 0.3 rising], [ramp $time $second 0.3 falling])}]
            } else {
                set value [expr {max([ramp $time $first 0.3 falling], [ramp $time $second 0.3 rising])}]
            }
            # carrier ripple coupled through the gate's capacitance
            set value [expr {$value + ${-ripple} * sin($phase)}]
            dict lappend columns $gate $value
        }
    }
    return [write_columns $name $columns]
}

# Function file, four 10 ns windows
# options: -gains -leaks (dB a window) -modes -silent (windows)
proc meas_test::function_file {name args} {
    variable frequency
    variable samples
    variable pi
    set options [dict merge {-gains {-1 -1 -1 -1} -leaks {-30 -30 -30 -30}
            -modes {TX RX TX RX} -silent {}} $args]
    dict with options {}
    set spacing [expr {1.0 / ($frequency * $samples)}]
    set count [expr {int(round(40e-9 / $spacing)) + 1}]
    set transmit [emf 0.0]
    set antenna [emf -20.0]
    set columns [dict create time {} mode {} src_tx {} src_ant {} tx {} ant {} rx {}]
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $spacing}]
        set phase [expr {2.0 * $pi * $frequency * $time}]
        set window [expr {min(3, int($time / 10e-9))}]
        set mode [lindex ${-modes} $window]

        # 100 ps mode edges
        set level [expr {$mode eq "TX" ? 1.8 : 0.0}]
        foreach boundary {10e-9 20e-9 30e-9} before [lrange ${-modes} 0 2] after [lrange ${-modes} 1 3] {
            if {abs($time - $boundary) < 50e-12 && $before ne $after} {
                set rising [expr {$after eq "TX"}]
                set fraction [expr {($time - $boundary) / 100e-12 + 0.5}]
                set level [expr {1.8 * ($rising ? $fraction : 1.0 - $fraction)}]
            }
        }

        set gain [expr {pow(10.0, [lindex ${-gains} $window] / 20.0)}]
        set leak [expr {pow(10.0, [lindex ${-leaks} $window] / 20.0)}]
        set silent [expr {($window + 1) in ${-silent}}]
        set tone [expr {sin($phase)}]
        if {$mode eq "TX"} {
            set source_tx [expr {$silent ? 0.0 : $transmit * $tone}]
            set source_antenna 0.0
            set values [list $source_tx $source_antenna [expr {0.5 * $source_tx}] \
                    [expr {0.5 * $gain * $source_tx}] [expr {0.5 * $leak * $source_tx}]]
        } else {
            set source_tx 0.0
            set source_antenna [expr {$silent ? 0.0 : $antenna * $tone}]
            set values [list $source_tx $source_antenna 0.0 \
                    [expr {0.5 * $source_antenna}] [expr {0.5 * $gain * $source_antenna}]]
        }
        dict lappend columns time $time
        dict lappend columns mode $level
        foreach column {src_tx src_ant tx ant rx} value $values {
            dict lappend columns $column $value
        }
    }
    return [write_columns $name $columns]
}

# Run a post script
# result: status stdout stderr
proc meas_test::post {script args} {
    variable root
    set output [file join [folder] stdout.txt]
    set errors [file join [folder] stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root meas $script] {*}$args \
            > $output 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "running $script: $message"
        }
        set status [lindex $code 2]
    }
    set result [list $status]
    foreach file [list $output $errors] {
        set channel [open $file r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

# Figures as a dict
proc meas_test::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "not a figure line: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Figures of a passing run
proc meas_test::post_figures {script file args} {
    lassign [post $script --dir [folder] --file $file {*}$args] status output errors
    if {$status != 0} {
        error "$script exited $status: $errors"
    }
    return [figures $output]
}

# Message of a failing run
proc meas_test::post_error {script file args} {
    lassign [post $script --dir [folder] --file $file {*}$args] status output errors
    if {$status == 0} {
        return "exit 0 with: $output"
    }
    return $errors
}

# Relative closeness
proc meas_test::near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Absolute closeness
proc meas_test::within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# End of a test file
proc meas_test::finish {} {
    if {![info exists ::meas_suite]} {
        remove_folder
        cleanupTests
    }
}
