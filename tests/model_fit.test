# Model fit: Rapp fit, switching edges and the model's own output
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Rapp gain points, dB, from 16 to 29 dBm
proc rapp_points {gain saturation smoothness offset} {
    set points {}
    for {set power 16} {$power <= 29} {incr power} {
        set level [expr {$gain * [meas::emf_peak $power]}]
        lappend points [list $power [expr {$offset + [meas::rapp_db $level $saturation $smoothness]}]]
    }
    return $points
}

test fit-known-answer {a Rapp curve with VSAT 6 V and P 1.5 is found again} -body {
    set fit [meas::fit_rapp [rapp_points 0.45 6.0 1.5 -0.8] 0.45]
    list [meas_test::near [dict get $fit saturation] 6.0 0.01] \
            [meas_test::near [dict get $fit smoothness] 1.5 0.01] \
            [expr {[dict get $fit rms] < 1e-3}]
} -result {1 1 1}

test fit-second-answer {a harder knee, VSAT 12 V and P 3, at another gain} -body {
    set fit [meas::fit_rapp [rapp_points 0.9 12.0 3.0 -0.3] 0.9]
    list [meas_test::near [dict get $fit saturation] 12.0 0.01] \
            [meas_test::near [dict get $fit smoothness] 3.0 0.01]
} -result {1 1}

test fit-level-referred {VSAT is output-referred: half the gain halves the fitted VSAT} -body {
    set points [rapp_points 0.45 6.0 1.5 -0.8]
    set fit [meas::fit_rapp $points 0.225]
    meas_test::near [dict get $fit saturation] 3.0 0.01
} -result 1

test fit-no-knee {a curve with no compression ends on the grid's edge and fails} -body {
    set flat {}
    for {set power 16} {$power <= 29} {incr power} { lappend flat [list $power -0.8] }
    meas::fit_rapp $flat 0.45
} -returnCodes error -match glob -result {Rapp fit ends on the edge of its range*}

# Gates: vcb gates fall through 0.3 V after the 20 ns edge, vc gates rise
proc gate_file {name falls rises} {
    lassign $falls first second
    lassign $rises third fourth
    meas_test::switching_file $name -gates [list \
            gvcb_a [list $first 70e-9] gvcb_b [list $second 70e-9] \
            gvc_a [list $third 65e-9] gvc_b [list $fourth 65e-9]]
}

test gate-latest-break {the break is the last gate's fall, whichever column holds it} -body {
    set answers {}
    foreach {falls name} {{21e-9 23e-9} gates_ab.dat {23e-9 21e-9} gates_ba.dat} {
        set table [meas::read_table [gate_file $name $falls {25e-9 27e-9}]]
        set gates [meas::columns_with_prefix $table gvcb_]
        lappend answers [meas_test::within \
                [meas::gate_time $table $gates 0.3 falling 2.45e9 20e-9 40e-9 rise] 23e-9 0.05e-9]
    }
    set answers
} -result {1 1}

test gate-earliest-make {the make is the first gate's rise, whichever column holds it} -body {
    set answers {}
    foreach {rises name} {{25e-9 27e-9} gates_cd.dat {27e-9 25e-9} gates_dc.dat} {
        set table [meas::read_table [gate_file $name {21e-9 23e-9} $rises]]
        set gates [meas::columns_with_prefix $table gvc_]
        lappend answers [meas_test::within \
                [meas::gate_time $table $gates 0.3 rising 2.45e9 20e-9 40e-9 rise] 25e-9 0.05e-9]
    }
    set answers
} -result {1 1}

test gate-never-crosses {a gate that never falls through the threshold fails} -body {
    set table [meas::read_table [gate_file gates_stuck.dat {21e-9 23e-9} {25e-9 27e-9}]]
    meas::gate_time $table {gvcb_a} 1.9 falling 2.45e9 20e-9 40e-9 rise
} -returnCodes error -match glob -result {rise edge: gate gvcb_a never goes falling through 1.9 V}

test reach-known-answer {a tone switched on 3 ns after the edge reaches 90 % within a period} -body {
    set table [meas::read_table [meas_test::switching_file reach.dat -rise_delay 3e-9]]
    # the one-period envelope lags a step by 0.9 of a period
    set expected [expr {3e-9 + 0.9 / 2.45e9}]
    meas_test::within [meas::switch_time $table out_rise 2.45e9 20e-9 60e-9 rise] $expected 0.05e-9
} -result 1

test reach-later-delay {twice the delay reads twice as late} -body {
    set table [meas::read_table [meas_test::switching_file reach6.dat -rise_delay 6e-9]]
    set expected [expr {6e-9 + 0.9 / 2.45e9}]
    meas_test::within [meas::switch_time $table out_rise 2.45e9 20e-9 60e-9 rise] $expected 0.05e-9
} -result 1

# The model's output
proc model_file {name text} {
    set path [file join [meas_test::folder] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test columns-read {two finite columns under the header} -body {
    meas::read_columns [model_file good.dat "pin_dbm gain_db\n4.0 -0.8\n4.5 -0.81\n"] \
            "pin_dbm gain_db" 2
} -result {{4.0 -0.8} {4.5 -0.81}}

test columns-nan {a nan from the model fails} -body {
    meas::read_columns [model_file nan.dat "pin_dbm gain_db\n4.0 -0.8\n4.5 nan\n"] \
            "pin_dbm gain_db" 2
} -returnCodes error -result {nan.dat line 3: 'nan' is not a finite number}

test columns-unknown {an unknown value printed as x fails} -body {
    meas::read_columns [model_file unknown.dat "time_ns mode ant_out_v rx_out_v\n0.25 x 0.1 0.0\n"] \
            "time_ns mode ant_out_v rx_out_v" 4
} -returnCodes error -result {unknown.dat line 2: 'x' is not a finite number}

test columns-short-line {a line with a field missing fails} -body {
    meas::read_columns [model_file short.dat "pin_dbm gain_db\n4.0\n"] "pin_dbm gain_db" 2
} -returnCodes error -match glob -result {short.dat line 2: 1 fields, expected 2*}

test columns-header {another header fails} -body {
    meas::read_columns [model_file header.dat "gain_db pin_dbm\n-0.8 4.0\n"] "pin_dbm gain_db" 2
} -returnCodes error -match glob -result {header.dat line 1: header*}

test columns-missing {a missing file fails} -body {
    meas::read_columns [file join [meas_test::folder] absent.dat] "pin_dbm gain_db" 2
} -returnCodes error -match glob -result {*absent.dat: missing file}

meas_test::finish
