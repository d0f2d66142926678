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
# made absolute, because ngspice runs in the run folder. Each key of settings names a control
# vector whose `let` line takes the given value instead.
proc write_deck {name source {settings {}}} {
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
        if {[regexp {^let\s+(\w+)\s*=} $line -> vector] && [dict exists $settings $vector]} {
            set line "let $vector = [dict get $settings $vector]"
            dict unset settings $vector
        }
        lappend deck $line
    }
    if {[dict size $settings] > 0} {
        error "$source: no let line for [join [dict keys $settings] {, }]"
    }
    set path [file join $run_folder $name.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    return $path
}

# One ngspice run
# A non-zero exit, an error line in its log or a missing output file fails the bench.
proc run_deck {name source {output {}} {settings {}}} {
    global run_folder
    set deck [write_deck $name $source $settings]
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

# Break, make and tau of both MODE edges
# Break and make are the gates' crossings of the break-before-make threshold, so the model keeps
# the gates' gap; tau then puts the model's 90 % point on the transistors' own.
proc switching_delays {file} {
    global run_folder rise_end frequency gate_threshold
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
        set reach [meas::switch_time $table $port $frequency $edge $window_end $label]
        set break [expr {[meas::gate_time $table $old_gates $gate_threshold falling $frequency \
                $edge $window_end $label] - $edge}]
        set make [expr {[meas::gate_time $table $new_gates $gate_threshold rising $frequency \
                $edge $window_end $label] - $edge}]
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
    set fit [meas::fit_rapp $coarse $g_tx_on]

    # switching, whole switch
    run_deck switching benches/switching.spice switching.dat
    set delays [switching_delays switching.dat]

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
    set model_points [meas::read_columns [file join $run_folder am_am_model.dat] "pin_dbm gain_db" 2]
    if {[llength $model_points] != 53} {
        error "am_am_model.dat: [llength $model_points] points, expected 53 (4 to 30 dBm)"
    }
    set record [meas::read_columns [file join $run_folder model_switching.dat] "time_ns mode ant_out_v rx_out_v" 4]
    if {[llength $record] != 16000} {
        error "model_switching.dat: [llength $record] samples, expected 16000"
    }
    set model [meas::compression_point $model_points]
    if {[dict get $model bounded]} {
        error "the model never compresses by 1 dB up to 30 dBm (DR4)"
    }

    # transistors' P1dB, whole switch: the small-signal reference, then 0.5 dB steps from 1 dB
    # under the model's point, on the p1db bench's grid
    set start [expr {floor(2.0 * ([dict get $model p1db] - 1.0)) / 2.0}]
    run_deck p1db benches/p1db.spice p1db.dat [dict create stair_jump_to $start]
    set fine [staircase_points p1db.dat $step_periods]
    set transistors [meas::compression_point $fine]
    if {[dict get $transistors bounded]} {
        error "p1db: the whole switch never compresses by 1 dB up to\
                [format %.1f [lindex $fine end 0]] dBm (DR4)"
    }
    write_points am_am_transistors.dat "pin_dbm gain_db" $fine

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
