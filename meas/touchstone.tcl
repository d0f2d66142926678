# Touchstone version 1 files of the S-parameter benches

namespace eval meas {}

# S-matrix table as wrdata writes it
# The bench writes every s_i_j in row-major order with wr_singlescale and wr_vecnames, so each
# vector is a real and an imaginary column under its own name twice. The header is checked name
# by name, because a vector out of place would put a figure on the wrong port without an error.
# result: ports frequencies (Hz) and s (a dict of "i j" to a list of {re im})
proc meas::read_smatrix {path ports} {
    variable number_pattern
    set lines [split [string trimright [meas::read_text $path]] \n]
    if {[string trim [join $lines ""]] eq ""} {
        error "$path line 1: empty file"
    }

    # header
    set expected [list frequency]
    for {set row 1} {$row <= $ports} {incr row} {
        for {set column 1} {$column <= $ports} {incr column} {
            lappend expected s_${row}_$column s_${row}_$column
        }
    }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {$names ne $expected} {
        error "$path line 1: columns '$names', expected '$expected'"
    }

    # rows
    set width [llength $expected]
    set frequencies {}
    set s [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number: [llength $fields] fields, the header has $width"
        }
        set bad [lsearch -not -regexp $fields $number_pattern]
        if {$bad >= 0} {
            error "$path line $number: field [expr {$bad + 1}] is not a number: '[lindex $fields $bad]'"
        }
        set frequency [lindex $fields 0]
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            error "$path line $number: frequency $frequency does not increase"
        }
        lappend frequencies $frequency
        set index 1
        for {set row 1} {$row <= $ports} {incr row} {
            for {set column 1} {$column <= $ports} {incr column} {
                dict lappend s "$row $column" [lrange $fields $index [expr {$index + 1}]]
                incr index 2
            }
        }
    }
    if {[llength $frequencies] < 2} {
        error "$path line [expr {$number + 1}]: [llength $frequencies] data rows, needs at least two"
    }
    return [dict create ports $ports frequencies $frequencies s $s]
}

# Matrix positions in file order, a list for each line of one frequency
# Two-port files keep the column order S11 S21 S12 S22 on one line. Larger ones go row by row,
# each row on a line of its own and at most four pairs on a line.
proc meas::touchstone_lines {ports} {
    if {$ports == 2} {
        return {{{1 1} {2 1} {1 2} {2 2}}}
    }
    set lines {}
    for {set row 1} {$row <= $ports} {incr row} {
        for {set start 1} {$start <= $ports} {incr start 4} {
            set keys {}
            for {set column $start} {$column <= min($ports, $start + 3)} {incr column} {
                lappend keys [list $row $column]
            }
            lappend lines $keys
        }
    }
    return $lines
}

# Touchstone version 1 text, frequencies in GHz, real and imaginary parts, 50 ohm
proc meas::touchstone_text {smatrix comments} {
    set ports [dict get $smatrix ports]
    set s [dict get $smatrix s]
    set layout [meas::touchstone_lines $ports]
    set lines {}
    foreach comment $comments {
        lappend lines [string trimright "! $comment"]
    }
    lappend lines "# GHZ S RI R 50"
    set prefix "! freq"
    foreach keys $layout {
        set names [lmap key $keys { lassign $key row column; format "ReS%d%d ImS%d%d" $row $column $row $column }]
        lappend lines "[format %-12s $prefix] [join $names { }]"
        set prefix "!"
    }

    set index 0
    foreach frequency [dict get $smatrix frequencies] {
        set prefix [format %-12.6f [expr {$frequency / 1e9}]]
        foreach keys $layout {
            set fields [lmap key $keys {
                lassign [lindex [dict get $s $key] $index] real imaginary
                format "% .9e % .9e" $real $imaginary
            }]
            lappend lines "$prefix [join $fields {  }]"
            set prefix [string repeat " " 12]
        }
        incr index
    }
    return "[join $lines \n]\n"
}

# Strict Touchstone version 1 reader
# Takes the port count from the .sNp name and only the option line this project writes. Every
# line is checked against the layout the format sets, so a file cut short or wrapped wrongly fails.
# result: ports frequencies (GHz) and s (a dict of "i j" to a list of {re im})
proc meas::read_touchstone {path} {
    variable number_pattern
    if {![regexp {\.[sS]([0-9]+)[pP]$} $path -> ports] || $ports < 1} {
        error "$path: not a .sNp file name"
    }
    set text [meas::read_text $path]

    # numbers on each line of one frequency
    set order [concat {*}[meas::touchstone_lines $ports]]
    set layout [lmap keys [meas::touchstone_lines $ports] { expr {2 * [llength $keys]} }]
    lset layout 0 [expr {[lindex $layout 0] + 1}]

    set option {}
    set numbers {}
    set place 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line !] 0]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$option ne ""} {
                error "$path line $number: a second option line"
            }
            set option [string toupper [join [regexp -all -inline {\S+} $line]]]
            if {$option ne {# GHZ S RI R 50}} {
                error "$path line $number: option line '$line', expected '# GHZ S RI R 50'"
            }
            continue
        }
        if {$option eq ""} {
            error "$path line $number: data before the option line"
        }
        set fields [regexp -all -inline {\S+} $line]
        set bad [lsearch -not -regexp $fields $number_pattern]
        if {$bad >= 0} {
            error "$path line $number: field [expr {$bad + 1}] is not a number: '[lindex $fields $bad]'"
        }
        if {[llength $fields] != [lindex $layout $place]} {
            error "$path line $number: [llength $fields] numbers, the format puts\
                    [lindex $layout $place] on this line of a $ports-port point"
        }
        lappend numbers {*}$fields
        set place [expr {($place + 1) % [llength $layout]}]
    }
    if {$option eq ""} {
        error "$path: no option line"
    }
    if {$place != 0} {
        error "$path line $number: the last frequency is cut short"
    }

    # numbers into the matrix
    set size [expr {1 + 2 * $ports * $ports}]
    set frequencies {}
    set s [dict create]
    for {set start 0} {$start < [llength $numbers]} {incr start $size} {
        set point [lrange $numbers $start [expr {$start + $size - 1}]]
        set frequency [lindex $point 0]
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            error "$path: frequency $frequency GHz does not increase"
        }
        lappend frequencies $frequency
        set index 1
        foreach key $order {
            dict lappend s $key [lrange $point $index [expr {$index + 1}]]
            incr index 2
        }
    }
    if {[llength $frequencies] == 0} {
        error "$path: no data"
    }
    return [dict create ports $ports frequencies $frequencies s $s]
}

# Loss in dB of one S-parameter at each frequency from low to high (GHz)
# result: a list of {frequency loss}
proc meas::touchstone_loss {touchstone row column low high} {
    set points {}
    foreach frequency [dict get $touchstone frequencies] pair [dict get $touchstone s "$row $column"] {
        if {$frequency < $low - 1e-6 || $frequency > $high + 1e-6} {
            continue
        }
        lassign $pair real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0.0} {
            error "S$row$column is zero at $frequency GHz"
        }
        lappend points [list $frequency [expr {-20.0 * log10($magnitude)}]]
    }
    return $points
}
