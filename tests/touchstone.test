# Touchstone writer, reader and the known-answer check on synthetic matrices
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval touchstone_test {}

# S-matrix table as the bench's wrdata writes it
# Each S_ij is (i + j / 10 + index / 1000) - j i / 100 unless values gives it: a dict of "i j" to
# a script of frequency (GHz) that returns {re im}.
proc touchstone_test::table {name ports frequencies {values {}} {header {}}} {
    if {$header eq ""} {
        set header frequency
        for {set row 1} {$row <= $ports} {incr row} {
            for {set column 1} {$column <= $ports} {incr column} {
                lappend header s_${row}_$column s_${row}_$column
            }
        }
    }
    set lines [list " [join $header {  }]"]
    set index 0
    foreach frequency $frequencies {
        set fields [list [format %.8e [expr {$frequency * 1e9}]]]
        for {set row 1} {$row <= $ports} {incr row} {
            for {set column 1} {$column <= $ports} {incr column} {
                if {[dict exists $values "$row $column"]} {
                    set pair [apply [list frequency [dict get $values "$row $column"]] $frequency]
                } else {
                    set pair [list [expr {$row + $column / 10.0 + $index / 1000.0}] \
                            [expr {-$column - $row / 100.0}]]
                }
                foreach part $pair {
                    lappend fields [format "% .8e" $part]
                }
            }
        }
        lappend lines " [join $fields { }] "
        incr index
    }
    return [touchstone_test::write $name [join $lines \n]]
}

proc touchstone_test::write {name text} {
    set path [file join [meas_test::folder] $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc touchstone_test::lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text] \n]
}

# Data lines as field counts
proc touchstone_test::layout {path} {
    set counts {}
    foreach line [touchstone_test::lines $path] {
        if {[string index $line 0] ni {! #}} {
            lappend counts [llength $line]
        }
    }
    return $counts
}

# Table through the writer into a .sNp file
proc touchstone_test::convert {table ports name} {
    set smatrix [meas::read_smatrix $table $ports]
    return [touchstone_test::write $name [string trimright \
            [meas::touchstone_text $smatrix {{Synthetic matrix}}]]]
}

proc touchstone_test::same_matrix {table touchstone ports} {
    set written [meas::read_smatrix $table $ports]
    set read [meas::read_touchstone $touchstone]
    dict for {key pairs} [dict get $written s] {
        foreach pair $pairs back [dict get $read s $key] {
            foreach part $pair part_back $back {
                if {abs($part - $part_back) > 1e-9 * max(1.0, abs($part))} {
                    return "S[join $key {}] reads $back, written $pair"
                }
            }
        }
    }
    return same
}

test touchstone-three-port-lines {a 3-port point is three lines, one matrix row each} -body {
    set table [touchstone_test::table three.dat 3 {1.0 1.01}]
    touchstone_test::layout [touchstone_test::convert $table 3 three.s3p]
} -result {7 6 6 7 6 6}

test touchstone-three-port-row-major {the first line holds S11 S12 S13 after the frequency} -body {
    set table [touchstone_test::table three.dat 3 {1.0 1.01}]
    set path [touchstone_test::convert $table 3 three.s3p]
    set first [lsearch -inline -not -regexp [touchstone_test::lines $path] {^[!#]}]
    lmap field $first { format %.4g $field }
} -result {1 1.1 -1.01 1.2 -2.01 1.3 -3.01}

test touchstone-option-line {GHz, S, real and imaginary, 50 ohm} -body {
    set table [touchstone_test::table three.dat 3 {1.0 1.01}]
    lsearch -inline -all -regexp [touchstone_test::lines [touchstone_test::convert $table 3 three.s3p]] {^#}
} -result {{# GHZ S RI R 50}}

test touchstone-four-port-round-trip {every S_ij of a 4-port file reads back in its place} -body {
    set table [touchstone_test::table four.dat 4 {2.4 2.41 2.42}]
    set path [touchstone_test::convert $table 4 four.s4p]
    list [touchstone_test::layout $path] [touchstone_test::same_matrix $table $path 4]
} -result {{9 8 8 8 9 8 8 8 9 8 8 8} same}

test touchstone-two-port-order {a 2-port line keeps the order S11 S21 S12 S22} -body {
    set table [touchstone_test::table two.dat 2 {1.0 1.5}]
    set path [touchstone_test::convert $table 2 two.s2p]
    set first [lsearch -inline -not -regexp [touchstone_test::lines $path] {^[!#]}]
    list [lmap field [lrange $first 1 end] { format %.4g $field }] \
            [touchstone_test::same_matrix $table $path 2]
} -result {{1.1 -1.01 2.1 -1.02 1.2 -2.01 2.2 -2.02} same}

test touchstone-six-port-wrap {rows of six pairs wrap after four} -body {
    set table [touchstone_test::table six.dat 6 {1.0 2.0}]
    set path [touchstone_test::convert $table 6 six.s6p]
    list [lrange [touchstone_test::layout $path] 0 3] [touchstone_test::same_matrix $table $path 6]
} -result {{9 4 8 4} same}

test touchstone-table-swapped-columns {a vector out of order in the bench's table fails} -body {
    set header {frequency s_1_2 s_1_2 s_1_1 s_1_1 s_2_1 s_2_1 s_2_2 s_2_2}
    meas::read_smatrix [touchstone_test::table swapped.dat 2 {1.0 2.0} {} $header] 2
} -returnCodes error -match glob -result {*swapped.dat line 1: columns*expected*}

test touchstone-table-short-row {a short row of the bench's table names its line} -body {
    set path [touchstone_test::table short.dat 2 {1.0 2.0 3.0}]
    set lines [touchstone_test::lines $path]
    lset lines 2 [lrange [lindex $lines 2] 0 end-1]
    meas::read_smatrix [touchstone_test::write short.dat [join $lines \n]] 2
} -returnCodes error -match glob -result {*short.dat line 3: 8 fields, the header has 9}

test touchstone-table-missing {a missing table fails} -body {
    meas::read_smatrix [file join [meas_test::folder] absent.dat] 3
} -returnCodes error -match glob -result {*absent.dat: missing file}

test touchstone-read-cut-short {a file that stops inside a point fails} -body {
    set path [touchstone_test::convert [touchstone_test::table cut.dat 3 {1.0 1.01}] 3 cut.s3p]
    touchstone_test::write cut.s3p [join [lrange [touchstone_test::lines $path] 0 end-1] \n]
    meas::read_touchstone $path
} -returnCodes error -match glob -result {*cut.s3p line *: the last frequency is cut short}

test touchstone-read-wrong-wrap {a 4-port row split over two lines fails} -body {
    set path [touchstone_test::convert [touchstone_test::table wrap.dat 4 {1.0 1.01}] 4 wrap.s4p]
    set lines [touchstone_test::lines $path]
    set first [lsearch -not -regexp $lines {^[!#]}]
    set row [lindex $lines $first]
    set lines [lreplace $lines $first $first [join [lrange $row 0 4]] [join [lrange $row 5 end]]]
    touchstone_test::write wrap.s4p [join $lines \n]
    meas::read_touchstone $path
} -returnCodes error -match glob -result {*wrap.s4p line *: 5 numbers, the format puts 9 on this line*}

test touchstone-read-other-option {an option line in magnitude and angle fails} -body {
    set path [touchstone_test::convert [touchstone_test::table ma.dat 3 {1.0 1.01}] 3 ma.s3p]
    set lines [lmap line [touchstone_test::lines $path] {
        expr {[string index $line 0] eq "#" ? "# GHZ S MA R 50" : $line}
    }]
    touchstone_test::write ma.s3p [join $lines \n]
    meas::read_touchstone $path
} -returnCodes error -match glob -result {*ma.s3p line *: option line '# GHZ S MA R 50'*}

test touchstone-read-no-option {data with no option line fails} -body {
    set path [touchstone_test::convert [touchstone_test::table bare.dat 3 {1.0 1.01}] 3 bare.s3p]
    touchstone_test::write bare.s3p [join [lsearch -all -inline -not -regexp \
            [touchstone_test::lines $path] {^#}] \n]
    meas::read_touchstone $path
} -returnCodes error -match glob -result {*bare.s3p line *: data before the option line}

test touchstone-read-not-number {a garbled number fails} -body {
    set path [touchstone_test::convert [touchstone_test::table garbled.dat 3 {1.0 1.01}] 3 garbled.s3p]
    set lines [touchstone_test::lines $path]
    lset lines end "[string repeat { } 12] 1.0O0e-01 [lrange [lindex $lines end] 1 end]"
    touchstone_test::write garbled.s3p [join $lines \n]
    meas::read_touchstone $path
} -returnCodes error -match glob -result {*garbled.s3p line *: field 1 is not a number*}

# Known-answer check
# S21 0.9 across the band and 0.85 at 2.45 GHz, 0.5 outside it; S31 0.01, S22 0.1, S32 0.8 and S22
# 0.2 in RX mode.
namespace eval touchstone_test {
    variable grid {2.38 2.39 2.40 2.41 2.42 2.43 2.44 2.45 2.46 2.47 2.48 2.49 2.50 2.51}
    variable transmit {
        {2 1} {expr {$frequency < 2.395 ? {0.5 0.0} : abs($frequency - 2.45) < 1e-6 ? {0.0 -0.85} : {0.9 0.0}}}
        {3 1} {list 0.0 0.01}
        {2 2} {list -0.1 0.0}
    }
    variable receive {
        {3 2} {list 0.8 0.0}
        {2 2} {list 0.0 0.2}
    }
    variable figures {
        il_tx_db = 1.41162
        iso_tx_db = 40
        rl_ant_tx_db = 20
        il_rx_db = 1.9382
        rl_ant_rx_db = 13.9794
    }
}

# A make touchstone folder of the SPDT at tt, with one thing changed
# change: none, log (a figure and its new value), missing (state), grid (frequencies)
proc touchstone_test::folder {name {change none} {value {}}} {
    variable grid
    variable transmit
    variable receive
    variable figures
    set folder [file join [meas_test::folder] $name]
    set frequencies [expr {$change eq "grid" ? $value : $grid}]
    foreach state {tx rx} values [list $transmit $receive] {
        if {$change eq "missing" && $value eq $state} {
            continue
        }
        set table [touchstone_test::table $name/spdt_$state.dat 3 $frequencies $values]
        touchstone_test::convert $table 3 $name/spdt_${state}_tt.s3p
    }
    set lines {}
    foreach {figure equals number} $figures {
        if {$change eq "log" && [lindex $value 0] eq $figure} {
            set number [lindex $value 1]
        }
        lappend lines "$figure = $number"
    }
    touchstone_test::write $name/runs/spdt/spec/sparam/tt/run.log [join $lines \n]
    return $folder
}

proc touchstone_test::check {folder} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $meas_test::root tests touchstone_check.tcl] \
            $folder tt spdt 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

test touchstone-check-known-answer {the band's worst points, not the edges or the points outside} -body {
    lassign [touchstone_test::check [touchstone_test::folder good]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {touchstone_check: 2 files, 5 figures within 0.01 dB of their runs}}

test touchstone-check-figure-differs {a run that printed 0.02 dB more fails} -body {
    touchstone_test::check [touchstone_test::folder differs log {il_tx_db 1.43162}]
} -match glob -result {1 *spdt_tx_tt.s3p: il_tx_db from S21 is 1.4116 dB, the run printed 1.43162*FAILED*}

test touchstone-check-missing-file {a state with no file fails} -body {
    touchstone_test::check [touchstone_test::folder missing missing rx]
} -match glob -result {1 *spdt_rx_tt.s3p: missing file*FAILED*}

test touchstone-check-figure-not-printed {a figure the run did not print fails} -body {
    set folder [touchstone_test::folder unprinted]
    set log [file join $folder runs spdt spec sparam tt run.log]
    touchstone_test::write unprinted/runs/spdt/spec/sparam/tt/run.log \
            [join [lsearch -all -inline -not [touchstone_test::lines $log] iso_tx_db*] \n]
    touchstone_test::check $folder
} -match glob -result {1 *iso_tx_db from S31: *run.log: 0 lines of iso_tx_db, expected one*FAILED*}

test touchstone-check-coarse-grid {a file without the bench's 10 MHz points fails} -body {
    touchstone_test::check [touchstone_test::folder coarse grid {2.40 2.42 2.44 2.46 2.48 2.50}]
} -match glob -result {1 *il_tx_db from S21: 6 frequencies from 2.40 to 2.50 GHz, the bench has 11*FAILED*}

meas_test::finish
