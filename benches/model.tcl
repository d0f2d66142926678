# Envelope model at one corner: fitted from block simulations, compared with the transistors on P1dB
set root [pwd]
lappend auto_path [file join $root meas]
package require meas

set frequency 2.45e9
set step_periods 60
set window_periods 8
# the switching bench's break-before-make threshold, and where its rising edge's TX tone ends
set gate_threshold 0.3
set rise_end 110.2040816e-9

# Deck in the run folder
# The corner's header and the cells' netlist go first; the deck's own relative includes are
# made absolute, because ngspice runs in the run folder.
proc write_deck {name source} {
    global root run_folder
    set channel [open [file join $root $source] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list [lindex $lines 0] \
            ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]
                && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        lappend deck $line
    }
    set path [file join $run_folder $name.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    return $path
}

# One ngspice run
# A non-zero exit, an error line in its log or a missing output file fails the bench.
proc run_deck {name source {output {}}} {
    global run_folder
    set deck [write_deck $name $source]
    set log [file join $run_folder $name.log]
    set started [clock milliseconds]
    cd $run_folder
    set status [catch {exec -ignorestderr ngspice -b $deck > $log 2>@1} message]
    cd $::root
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "$name: ngspice failed ($message); see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {error} $line]} {
            error "$name: ngspice reported '[string trim $line]'; see $log"
        }
    }
    if {$output ne "" && ![file exists [file join $run_folder $output]]} {
        error "$name: ngspice wrote no $output; see $log"
    }
    puts stderr "$name: [expr {([clock milliseconds] - $started) / 1000}] s"
    return $text
}

# Gains of a staircase deck's table
proc staircase_points {file periods} {
    global run_folder frequency window_periods
    set table [meas::read_table [file join $run_folder $file] -require {amp out}]
    meas::check_not_padded $table out $frequency
    set steps [meas::find_steps $table amp $frequency]
    meas::check_step_length $table $steps $frequency $periods
    return [lmap point [meas::step_gains $table out $frequency $steps $window_periods] {
        lrange $point 0 1
    }]
}

# Rapp compression in dB at an output-referred linear level
proc rapp_db {level saturation smoothness} {
    return [expr {-10.0 / $smoothness * log10(1.0 + ($level / $saturation) ** (2.0 * $smoothness))}]
}

# EMF peak of a 50 ohm source, V
proc emf {dbm} {
    return [expr {sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

# Least-squares Rapp fit on a log grid, refined three times around the best
# The small-signal gain in dB is free, so only the curve's shape is fitted.
proc fit_rapp {points gain} {
    set levels [lmap point $points { expr {$gain * [emf [lindex $point 0]]} }]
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
                set compressions [lmap level $levels { rapp_db $level $saturation $smoothness }]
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
        set saturation_range [list [expr {$saturation / 1.3 ** (1.0 / $round)}] [expr {$saturation * 1.3 ** (1.0 / $round)}]]
        set smoothness_range [list [expr {$smoothness / 1.3 ** (1.0 / $round)}] [expr {$smoothness * 1.3 ** (1.0 / $round)}]]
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
proc reach_time {table port edge window_end label} {
    global frequency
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
proc gate_time {table gates direction edge to label} {
    global frequency gate_threshold
    set found {}
    foreach gate $gates {
        dict set table columns mean_$gate [meas::period_mean $table $gate $frequency]
        set times {}
        foreach crossing [meas::crossings $table mean_$gate $gate_threshold $edge $to] {
            if {[lindex $crossing 1] eq $direction} { lappend times [lindex $crossing 0] }
        }
        if {[llength $times] == 0} {
            error "$label edge: gate $gate never goes $direction through $gate_threshold V"
        }
        lappend found [expr {$direction eq "falling" ? [lindex $times end] : [lindex $times 0]}]
    }
    set pick [expr {$direction eq "falling" ? "max" : "min"}]
    return [expr {[tcl::mathfunc::$pick {*}$found] - $edge}]
}

# Break, make and tau of both MODE edges
# Break and make are the gates' crossings of the break-before-make threshold, so the model keeps
# the gates' gap; tau then puts the model's 90 % point on the transistors' own.
proc switching_delays {file} {
    global run_folder rise_end
    set table [meas::read_table [file join $run_folder $file] -require {mode out_rise out_fall}]
    set edges [meas::crossings $table mode [meas::middle_level $table mode]]
    if {[llength $edges] != 2 || [lindex $edges 0 1] ne "rising" || [lindex $edges 1 1] ne "falling"} {
        error "$file: mode must hold one rising then one falling edge, found [llength $edges] edges"
    }
    set rise [lindex $edges 0 0]
    set fall [lindex $edges 1 0]
    set end [meas::end_time $table]
    set transmit_gates [meas::columns_with_prefix $table gvc_]
    set receive_gates [meas::columns_with_prefix $table gvcb_]
    if {[llength $transmit_gates] == 0 || [llength $receive_gates] == 0} {
        error "$file: needs gvc_* and gvcb_* gate columns"
    }
    set delays {}
    foreach {label edge port window_end new_gates old_gates} [list \
            rise $rise out_rise $rise_end $transmit_gates $receive_gates \
            fall $fall out_fall $end $receive_gates $transmit_gates] {
        set reach [reach_time $table $port $edge $window_end $label]
        set break [gate_time $table $old_gates falling $edge $window_end $label]
        set make [gate_time $table $new_gates rising $edge $window_end $label]
        if {!($reach > $make)} {
            error "$label edge: the envelope reaches 90 % at [format %.3f [expr {1e9 * $reach}]] ns,\
                    before the gates make at [format %.3f [expr {1e9 * $make}]] ns"
        }
        dict set delays break_$label [expr {1e9 * $break}]
        dict set delays make_$label [expr {1e9 * $make}]
        dict set delays tau_$label [expr {1e9 * ($reach - $make) / log(10.0)}]
        dict set delays t90_$label [expr {1e9 * $reach}]
    }
    return $delays
}

# Two-column data file with a header
proc write_points {file header points} {
    global run_folder
    set channel [open [file join $run_folder $file] w]
    puts $channel $header
    foreach point $points {
        puts $channel [format "%.4f %.6f" {*}$point]
    }
    close $channel
}

# The model's output, strictly
# Every line after the header must hold the expected count of finite numbers.
proc read_model_file {file header fields} {
    global run_folder
    set path [file join $run_folder $file]
    if {![file exists $path]} {
        error "the model wrote no $file"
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
            if {![regexp $meas::number_pattern $value]} {
                error "$file line $number: '$value' is not a finite number"
            }
        }
        lappend rows $values
    }
    return $rows
}

# Parameter package for one corner
proc write_parameters {file corner parameters} {
    global run_folder
    set channel [open [file join $run_folder $file] w]
    puts $channel "// Generated by benches/model.tcl at corner $corner from the drawn blocks' simulations;"
    puts $channel "// not edited by hand (make model-parameters copies the typical set beside the model)"
    puts $channel "package spdt_parameters;"
    foreach {name value} $parameters {
        puts $channel [format "    localparam real %-10s = %.6g;" $name $value]
    }
    puts $channel "endpackage"
    close $channel
}

meas::run_post model {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: the model bench runs under signoff"
        }
    }
    set run_folder $::env(SIGNOFF_DIR)
    set corner $::env(SIGNOFF_CORNER)

    # core gains, both modes
    set log [run_deck core_sp benches/core_sp.spice]
    foreach mode {tx rx} {
        if {![regexp -line "^core_sp $mode (\\S+) (\\S+) (\\S+)\\s*$" $log -> first second third]} {
            error "core_sp: no '$mode' line in the log"
        }
        foreach value [list $first $second $third] {
            if {![regexp $meas::number_pattern $value] || $value <= 0} {
                error "core_sp: $mode gain '$value' is not a positive number"
            }
        }
        set gains($mode) [list $first $second $third]
    }
    lassign $gains(tx) g_tx_on g_rx_off g_iso_tx
    lassign $gains(rx) g_tx_off g_rx_on g_iso_rx

    # core AM-AM, coarse
    run_deck core_am benches/core_am.spice core_am.dat
    set coarse [staircase_points core_am.dat $step_periods]
    if {[llength $coarse] < 4} {
        error "core_am: [llength $coarse] steps, the fit needs four or more"
    }
    if {[lindex $coarse end 1] > [lindex $coarse 0 1] - 1.0} {
        error "core_am: the core alone never compresses by 1 dB up to\
                [format %.1f [lindex $coarse end 0]] dBm (DR4)"
    }
    set fit [fit_rapp $coarse $g_tx_on]

    # switching, whole switch
    run_deck switching benches/switching.spice switching.dat
    set delays [switching_delays switching.dat]

    # transistors' P1dB, whole switch, fine staircase
    run_deck p1db benches/p1db.spice p1db.dat
    set fine [staircase_points p1db.dat $step_periods]
    set transistors [meas::compression_point $fine]
    if {[dict get $transistors bounded]} {
        error "p1db: the whole switch never compresses by 1 dB up to\
                [format %.1f [lindex $fine end 0]] dBm (DR4)"
    }
    write_points am_am_transistors.dat "pin_dbm gain_db" $fine

    # parameter package and the model's records
    set parameters [list \
            G_TX_ON $g_tx_on G_TX_OFF $g_tx_off G_RX_ON $g_rx_on G_RX_OFF $g_rx_off \
            G_ISO_TX $g_iso_tx G_ISO_RX $g_iso_rx \
            VSAT [dict get $fit saturation] P [dict get $fit smoothness] \
            BREAK_RISE [dict get $delays break_rise] MAKE_RISE [dict get $delays make_rise] \
            TAU_RISE [dict get $delays tau_rise] \
            BREAK_FALL [dict get $delays break_fall] MAKE_FALL [dict get $delays make_fall] \
            TAU_FALL [dict get $delays tau_fall]]
    write_parameters spdt_parameters.sv $corner $parameters
    set simulation [file join $run_folder spdt_sweep]
    exec iverilog -g2012 -o $simulation [file join $run_folder spdt_parameters.sv] \
            [file join $root models spdt.sv] [file join $root models spdt_sweep.sv] 2>@1
    set output [exec vvp -n $simulation +am=[file join $run_folder am_am_model.dat] \
            +record=[file join $run_folder model_switching.dat] 2>@1]
    foreach line [split $output \n] {
        if {![regexp {\$finish called at} $line] && [string trim $line] ne ""} {
            error "the model printed '$line'"
        }
    }
    set model_points [read_model_file am_am_model.dat "pin_dbm gain_db" 2]
    if {[llength $model_points] != 53} {
        error "am_am_model.dat: [llength $model_points] points, expected 53 (4 to 30 dBm)"
    }
    set record [read_model_file model_switching.dat "time_ns mode ant_out_v rx_out_v" 4]
    if {[llength $record] != 16000} {
        error "model_switching.dat: [llength $record] samples, expected 16000"
    }
    set model [meas::compression_point $model_points]
    if {[dict get $model bounded]} {
        error "the model never compresses by 1 dB up to 30 dBm (DR4)"
    }

    set model_p1db [dict get $model p1db]
    set transistor_p1db [dict get $transistors p1db]
    meas::print_figures [list \
            p1db_error_db [expr {abs($model_p1db - $transistor_p1db)}] \
            p1db_model_dbm $model_p1db \
            p1db_transistor_dbm $transistor_p1db \
            gain_ss_model_db [dict get $model gain_ss] \
            gain_ss_transistor_db [dict get $transistors gain_ss] \
            fit_rms_db [dict get $fit rms] \
            fit_steps [llength $coarse] \
            vsat_v [dict get $fit saturation] \
            rapp_p [dict get $fit smoothness] \
            g_tx_on_db [expr {20.0 * log10(2.0 * $g_tx_on)}] \
            g_rx_on_db [expr {20.0 * log10(2.0 * $g_rx_on)}] \
            g_iso_tx_db [expr {20.0 * log10(2.0 * $g_iso_tx)}] \
            break_rise_ns [dict get $delays break_rise] \
            make_rise_ns [dict get $delays make_rise] \
            tau_rise_ns [dict get $delays tau_rise] \
            t90_rise_ns [dict get $delays t90_rise] \
            break_fall_ns [dict get $delays break_fall] \
            make_fall_ns [dict get $delays make_fall] \
            tau_fall_ns [dict get $delays tau_fall] \
            t90_fall_ns [dict get $delays t90_fall]]
}
