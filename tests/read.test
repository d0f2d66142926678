# Strict reader
source [file join [file dirname [file normalize [info script]]] common.tcl]

test read-good-table {columns by name, grid and count} -body {
    set table [meas::read_table [meas_test::case good.dat] -require {amp out}]
    list [dict get $table names] [dict get $table count] [lindex [meas::column $table out] 3] \
            [format %.3e [dict get $table spacing]]
} -result {{time amp out} 6 -4.04508497e-01 1.000e-11}

test read-stop-reached {a stop time the file reaches passes} -body {
    dict get [meas::read_table [meas_test::case good.dat] -stop 5e-11] count
} -result 6

test read-missing-file {a missing file names the file} -body {
    meas::read_table [meas_test::case absent.dat]
} -returnCodes error -match glob -result {*absent.dat: missing file}

test read-empty-file {an empty file fails} -body {
    meas::read_table [meas_test::case empty.dat]
} -returnCodes error -match glob -result {*empty.dat line 1: empty file}

test read-no-header {numbers on the first line fail as no header} -body {
    meas::read_table [meas_test::case no_header.dat]
} -returnCodes error -match glob -result {*no_header.dat line 1: no header*}

test read-header-only {a header without rows fails} -body {
    meas::read_table [meas_test::case header_only.dat]
} -returnCodes error -match glob -result {*header_only.dat line 2: 0 data rows*}

test read-wrong-field-count {a short row names its line} -body {
    meas::read_table [meas_test::case wrong_count.dat]
} -returnCodes error -match glob -result {*wrong_count.dat line 4: 2 fields, the header has 3}

test read-not-a-number {a garbled field names its line and column} -body {
    meas::read_table [meas_test::case not_number.dat]
} -returnCodes error -match glob -result {*not_number.dat line 5: field 2 (amp) is not a number: '5.0000O000e-01'}

test read-malformed-number {a field of number characters that is no number fails} -body {
    meas::read_table [meas_test::case malformed.dat]
} -returnCodes error -match glob -result {*malformed.dat line 4: field 3 (out) is not a number: '2.93892626e-01e'}

test read-carriage-returns {lines ending in CR LF read as plain lines} -body {
    set path [file join [meas_test::folder] crlf.dat]
    set channel [open $path w]
    fconfigure $channel -translation crlf
    puts $channel " time  out"
    puts $channel " 0.0e+00  1.0e-01"
    puts $channel " 1.0e-11  2.0e-01"
    close $channel
    meas::column [meas::read_table $path] out
} -result {1.0e-01 2.0e-01}

test read-not-finite {nan is not a number} -body {
    meas::read_table [meas_test::case not_finite.dat]
} -returnCodes error -match glob -result {*not_finite.dat line 3: field 3 (out) is not a number: 'nan'}

test read-time-not-increasing {a repeated time names its line} -body {
    meas::read_table [meas_test::case not_increasing.dat]
} -returnCodes error -match glob -result {*not_increasing.dat line 5: time 2.00000000e-11 does not increase*}

test read-time-not-uniform {an uneven step fails} -body {
    meas::read_table [meas_test::case not_uniform.dat]
} -returnCodes error -match glob -result {*not_uniform.dat line 5: time step * is not the uniform step*}

test read-truncated {a file short of the stop time fails} -body {
    meas::read_table [meas_test::case good.dat] -stop 1e-10
} -returnCodes error -match glob -result {*good.dat line 7: truncated, the last time 5.00000000e-11 is short of the stop time 1e-10}

test read-missing-column {a required column that is absent fails} -body {
    meas::read_table [meas_test::case good.dat] -require {amp out vstk_tx}
} -returnCodes error -match glob -result {*good.dat line 1: no column vstk_tx*}

meas_test::finish
