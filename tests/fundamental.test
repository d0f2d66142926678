# Single-bin DFT, mean and envelope
source [file join [file dirname [file normalize [info script]]] common.tcl]

set frequency $meas_test::frequency
set period [expr {1.0 / $frequency}]

test fundamental-known-tone {0.7 V at 2.45 GHz over 0.3 V DC reads 0.7 and 0.3} -body {
    set table [meas_test::tone_table 20 {x {0.3 {0.7 0.4}}}]
    set result [meas::fundamental $table x $frequency [meas::end_time $table] 8]
    list [meas_test::near [dict get $result amplitude] 0.7 1e-3] \
            [meas_test::within [dict get $result mean] 0.3 1e-4] \
            [meas_test::within [dict get $result phase] 0.4 1e-3]
} -result {1 1 1}

test fundamental-uneven-grid {a period of 25.3 samples still reads 0.7} -body {
    set table [meas_test::tone_table 20 {x {0.3 {0.7 1.1}}} 25.3]
    set end [expr {[meas::end_time $table] - 0.37 * $period}]
    meas_test::near [meas::amplitude $table x $frequency $end 8] 0.7 1e-3
} -result 1

test fundamental-sum-method {the uniform sum reads 0.7 on a whole grid} -body {
    set table [meas_test::tone_table 20 {x {0.3 {0.7 0.4}}}]
    meas_test::near [meas::amplitude $table x $frequency [meas::end_time $table] 8 -method sum] 0.7 1e-6
} -result 1

test fundamental-sum-uneven {the uniform sum refuses a broken grid} -body {
    set table [meas_test::tone_table 20 {x {0.0 {0.7 0.0}}} 25.3]
    meas::amplitude $table x $frequency [meas::end_time $table] 8 -method sum
} -returnCodes error -match glob -result {*the sum method needs a whole number}

test fundamental-double {1.4 V reads 1.4, not 0.7, and 6.02 dB above 0.7 V} -body {
    set table [meas_test::tone_table 20 {small {0.3 {0.7 0.0}} large {0.3 {1.4 0.0}}}]
    set end [meas::end_time $table]
    set small [meas::amplitude $table small $frequency $end 8]
    set large [meas::amplitude $table large $frequency $end 8]
    list [meas_test::near $large 1.4 1e-3] \
            [meas_test::within [expr {20 * log10($large / $small)}] 6.0206 1e-3]
} -result {1 1}

test fundamental-in-phase {two tones in phase read as the sum} -body {
    set table [meas_test::tone_table 20 {x {0.0 {0.5 0.3 0.3 0.3}}}]
    meas_test::near [meas::amplitude $table x $frequency [meas::end_time $table] 8] 0.8 1e-3
} -result 1

test fundamental-antiphase {two tones in antiphase read as the difference} -body {
    set pi [expr {acos(-1.0)}]
    set table [meas_test::tone_table 20 [list x [list 0.0 [list 0.5 0.3 0.3 [expr {0.3 + $pi}]]]]]
    meas_test::near [meas::amplitude $table x $frequency [meas::end_time $table] 8] 0.2 1e-3
} -result 1

test fundamental-other-frequency {a tone at twice the frequency reads near zero} -body {
    set table [meas_test::tone_table 20 {x {0.0 {0.7 0.0}}}]
    set result [meas::amplitude $table x [expr {$frequency / 2.0}] [meas::end_time $table] 4]
    expr {$result < 1e-4}
} -result 1

test fundamental-too-few-periods {a window shorter than the periods asked fails} -body {
    set table [meas_test::tone_table 6 {x {0.0 {0.7 0.0}}}]
    meas::amplitude $table x $frequency [meas::end_time $table] 8
} -returnCodes error -match glob -result {*holds 6.000 periods, fewer than the 8 asked}

test fundamental-earliest {a window reaching before -earliest fails} -body {
    set table [meas_test::tone_table 20 {x {0.0 {0.7 0.0}}}]
    set end [meas::end_time $table]
    meas::amplitude $table x $frequency $end 8 -earliest [expr {$end - 7.5 * $period}]
} -returnCodes error -match glob -result {*holds 7.500 periods, fewer than the 8 asked}

test envelope-steady {a steady tone gives a flat envelope} -body {
    set table [meas_test::tone_table 10 {x {0.2 {0.7 0.5}}} 25.3]
    set amplitudes [dict get [meas::envelope $table x $frequency] amplitudes]
    list [meas_test::near [tcl::mathfunc::min {*}$amplitudes] 0.7 1e-3] \
            [meas_test::near [tcl::mathfunc::max {*}$amplitudes] 0.7 1e-3]
} -result {1 1}

test envelope-step {an amplitude step from 0.2 to 0.6 V shows within one period} -body {
    set times [meas_test::times 641]
    set spacing [expr {[lindex $times 1] - [lindex $times 0]}]
    set values [lmap time $times {
        expr {($time < 10 * $period ? 0.2 : 0.6) * sin(2 * acos(-1) * $frequency * $time)}
    }]
    set table [meas::make_table memory [dict create time $times x $values]]
    set envelope [meas::envelope $table x $frequency -every 8]
    set before {}
    set after {}
    foreach time [dict get $envelope times] amplitude [dict get $envelope amplitudes] {
        if {$time <= 10 * $period} { lappend before $amplitude }
        if {$time >= 11 * $period} { lappend after $amplitude }
    }
    list [meas_test::near [tcl::mathfunc::max {*}$before] 0.2 1e-3] \
            [meas_test::near [tcl::mathfunc::min {*}$after] 0.6 1e-3]
} -result {1 1}

test envelope-too-coarse {points further apart than a period are refused} -body {
    set table [meas_test::tone_table 10 {x {0.0 {0.7 0.0}}}]
    meas::envelope $table x $frequency -every 40
} -returnCodes error -match glob -result {*coarser than one period}

test crossings-both-ways {a ramp up and down crosses rising then falling} -body {
    set times [meas_test::times 101]
    set middle [lindex $times 50]
    set values [lmap time $times {
        expr {$time < $middle ? 1.8 * $time / $middle : 1.8 * (2 - $time / $middle)}
    }]
    set table [meas::make_table memory [dict create time $times x $values]]
    lmap crossing [meas::crossings $table x 0.9] {
        list [format %.3f [expr {[lindex $crossing 0] / [lindex $times 1]}]] [lindex $crossing 1]
    }
} -result {{25.000 rising} {75.000 falling}}

meas_test::finish
