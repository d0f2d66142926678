# Compression search, power steps and settling
source [file join [file dirname [file normalize [info script]]] common.tcl]

set frequency $meas_test::frequency
set period [expr {1.0 / $frequency}]

# Points from a gain curve
proc curve_points {powers corners} {
    lmap power $powers { list $power [meas_test::gain_curve $corners $power] }
}

test search-linear-fall {gain falling 0.15 dB/dB from 12 dBm compresses at 18.667 dBm} -body {
    set result [meas::compression_point [curve_points [meas_test::powers 0 25 0.5] {12 -0.6 20 -1.8}]]
    list [format %.4f [dict get $result p1db]] [dict get $result bounded] \
            [format %.2f [dict get $result gain_ss]]
} -result {18.6667 0 -0.60}

test search-never-compresses {a flat curve returns the top power as a bound} -body {
    set result [meas::compression_point [curve_points [meas_test::powers 0 20 0.5] {0 -0.5 20 -0.9}]]
    list [dict get $result p1db] [dict get $result bounded]
} -result {20.0 1}

test search-expansion-first {expansion then compression finds 1 dB below the first gain} -body {
    set corners {10 0 14 0.6 16 0.6 20 -1.4}
    set result [meas::compression_point [curve_points [meas_test::powers 0 22 0.5] $corners]]
    list [format %.4f [dict get $result p1db]] [dict get $result bounded]
} -result {19.2000 0}

test search-exactly-one-db {a point exactly 1 dB down is the crossing} -body {
    dict get [meas::compression_point {{0 0} {0.5 -0.5} {1.0 -1.0} {1.5 -2}}] p1db
} -result 1.0

test search-not-rising {a power that does not rise fails} -body {
    meas::compression_point {{0 0} {0.5 0} {0.5 -0.2} {1.0 -1.5}}
} -returnCodes error -match glob -result {point 3: power 0.500 dBm does not rise above 0.500 dBm}

test search-step-too-large {a step over 0.5 dB that reaches the 1 dB point fails} -body {
    meas::compression_point {{0 0} {0.5 0} {1.1 -1.2} {1.5 -1.5}}
} -returnCodes error -match glob -result {point 3: the 1 dB point lies in a step of 0.6000 dB from 0.500 dBm, larger than 0.5 dB}

test search-coarse-below-knee {2 dB steps up to the knee, then 0.5 dB steps across the crossing} -body {
    set result [meas::compression_point {{4 -0.8} {5 -0.8} {7 -0.9} {9 -1.1} {9.5 -1.6} {10 -2.0}}]
    list [format %.4f [dict get $result p1db]] [dict get $result below] [dict get $result above]
} -result {9.7500 4 5}

test search-stale-waveform {identical waveforms on two successive points fail} -body {
    meas::compression_point {{0 0 {1 2 3}} {0.5 0 {1 2 4}} {1.0 -0.5 {1 2 4}} {1.5 -1.5 {1 2 5}}}
} -returnCodes error -match glob -result {points 2 and 3 (0.500 and 1.000 dBm): output waveforms are identical*}

test search-one-point {one point is not a search} -body {
    meas::compression_point {{0 0}}
} -returnCodes error -match glob -result {*needs two or more points*}

test steps-staircase {steps come from changes in amp; an edge sample joins the nearer step} -body {
    set times [meas_test::times 105]
    set values [lmap index [lsearch -all $times *] {
        expr {$index <= 32 ? 0.1 : $index == 33 ? 0.14 : $index <= 72 ? 0.2 : 0.3}
    }]
    set table [meas::make_table memory [dict create time $times amp $values]]
    lmap step [meas::find_steps $table amp $frequency] {
        list [dict get $step amplitude] [dict get $step first] [dict get $step last]
    }
} -result {{0.1 0 33} {0.2 34 72} {0.3 73 104}}

test steps-falling {an amplitude that falls fails} -body {
    set times [meas_test::times 97]
    set values [lmap index [lsearch -all $times *] { expr {$index <= 40 ? 0.2 : 0.1} }]
    set table [meas::make_table memory [dict create time $times amp $values]]
    meas::find_steps $table amp $frequency
} -returnCodes error -match glob -result {memory line 43: amp falls from 0.2 to 0.1}

test steps-print-rounding {a step's amplitude wandering in its tenth digit stays one step} -body {
    set times [meas_test::times 97]
    set values [lmap index [lsearch -all $times *] {
        expr {$index <= 40 ? 0.2 * (1.0 + ($index % 2 ? 1e-10 : -1e-10)) : 0.3}
    }]
    set table [meas::make_table memory [dict create time $times amp $values]]
    llength [meas::find_steps $table amp $frequency]
} -result 2

test steps-small-fall {a fall of 1e-5 of the step is still a fall} -body {
    set times [meas_test::times 97]
    set values [lmap index [lsearch -all $times *] { expr {$index <= 40 ? 0.2 : 0.199998} }]
    set table [meas::make_table memory [dict create time $times amp $values]]
    meas::find_steps $table amp $frequency
} -returnCodes error -match glob -result {memory line 43: amp falls from 0.2 to 0.199998}

test settling-settled {a steady step passes} -body {
    set table [meas_test::tone_table 16 {out {0.0 {0.5 0.0}}}]
    set result [meas::check_settled $table out $frequency 0.0 [meas::end_time $table] 8 1]
    meas_test::within [dict get $result change_db] 0.0 1e-4
} -result 1

test settling-drifting {an amplitude drifting more than 0.02 dB fails, naming the step} -body {
    set times [meas_test::times [expr {16 * 32 + 1}]]
    set values [lmap time $times {
        expr {0.5 * (1.0 - 0.1 * exp(-$time / (4 * $period))) * sin(2 * acos(-1) * $frequency * $time)}
    }]
    set table [meas::make_table memory [dict create time $times out $values]]
    meas::check_settled $table out $frequency 0.0 [meas::end_time $table] 8 7
} -returnCodes error -match glob -result {step 7 has not settled: out changes by * dB*}

test settling-too-short {a step under 2K periods fails} -body {
    set table [meas_test::tone_table 12 {out {0.0 {0.5 0.0}}}]
    meas::check_settled $table out $frequency 0.0 [meas::end_time $table] 8 3
} -returnCodes error -match glob -result {step 3 lasts 12.000 periods, shorter than the 16*}

meas_test::finish
