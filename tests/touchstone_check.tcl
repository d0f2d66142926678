# Known-answer check of the Touchstone files against the runs that made them
# Each file is read back and the sparam figures of its state are taken again from it over 2.40 to
# 2.50 GHz; every one must agree within 0.01 dB with what the bench printed in the same run.
# usage: tclsh tests/touchstone_check.tcl FOLDER CORNERS [PRODUCTS]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require meas

set tolerance 0.01

# figure, worst as max or min, S-parameter row and column
set products {
    spdt {
        bench sparam
        ports 3
        states {
            tx {il_tx_db max 2 1  iso_tx_db min 3 1  rl_ant_tx_db min 2 2}
            rx {il_rx_db max 3 2  rl_ant_rx_db min 2 2}
        }
    }
    dpdt {
        bench dpdt_sparam
        ports 4
        states {
            tx1 {il_tx1_db max 2 1  iso_tx1_db min 4 1  ant_iso_tx1_db min 3 1  rl_ant_tx1_db min 2 2  rl_idle_tx1_db min 3 3}
            tx2 {il_tx2_db max 3 1  iso_tx2_db min 4 1  ant_iso_tx2_db min 2 1  rl_ant_tx2_db min 3 3  rl_idle_tx2_db min 2 2}
            rx1 {il_rx1_db max 4 2  ant_iso_rx1_db min 3 2  rl_ant_rx1_db min 2 2  rl_idle_rx1_db min 3 3}
            rx2 {il_rx2_db max 4 3  ant_iso_rx2_db min 2 3  rl_ant_rx2_db min 3 3  rl_idle_rx2_db min 2 2}
        }
    }
}

# One figure as the bench printed it
proc printed_figure {log name} {
    if {![file exists $log]} {
        error "$log: missing file"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\$" $text]
    if {[llength $found] != 2} {
        error "$log: [expr {[llength $found] / 2}] lines of $name, expected one"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value != $value} {
        error "$log: $name reads '$value'"
    }
    return $value
}

# The bench's own points, 2.40 to 2.50 GHz in 10 MHz steps
proc band_losses {touchstone row column} {
    set points [meas::touchstone_loss $touchstone $row $column 2.40 2.50]
    if {[llength $points] != 11} {
        error "[llength $points] frequencies from 2.40 to 2.50 GHz, the bench has 11"
    }
    set index 0
    foreach point $points {
        set expected [expr {2.40 + 0.01 * $index}]
        if {abs([lindex $point 0] - $expected) > 1e-6} {
            error "frequency [lindex $point 0] GHz in the band, the bench has $expected"
        }
        incr index
    }
    return [lmap point $points { lindex $point 1 }]
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: touchstone_check.tcl FOLDER CORNERS \[PRODUCTS\]"
    exit 1
}
lassign $argv folder corners chosen
if {$chosen eq ""} {
    set chosen [join [dict keys $products] ,]
}

set files 0
set compared 0
set misses {}
foreach product [split $chosen ,] {
    if {![dict exists $products $product]} {
        puts stderr "touchstone_check: unknown product $product"
        exit 1
    }
    dict with products $product {}
    foreach corner [split $corners ,] {
        set log [file join $folder runs $product spec $bench $corner run.log]
        dict for {state figures} $states {
            set name ${product}_${state}_$corner.s${ports}p
            set path [file join $folder $name]
            if {[catch {meas::read_touchstone $path} touchstone]} {
                lappend misses $touchstone
                continue
            }
            if {[dict get $touchstone ports] != $ports} {
                lappend misses "$name: [dict get $touchstone ports] ports, expected $ports"
                continue
            }
            incr files
            set line "$name:"
            foreach {figure worst row column} $figures {
                if {[catch {
                    set printed [printed_figure $log $figure]
                    set value [tcl::mathfunc::$worst {*}[band_losses $touchstone $row $column]]
                } message]} {
                    lappend misses "$name, $figure from S$row$column: $message"
                    continue
                }
                incr compared
                append line [format " %s %.4f (run %s)" $figure $value $printed]
                if {abs($value - $printed) > $tolerance} {
                    lappend misses [format "%s: %s from S%d%d is %.4f dB, the run printed %s" \
                            $name $figure $row $column $value $printed]
                }
            }
            puts $line
        }
    }
}

if {[llength $misses] > 0} {
    foreach miss $misses {
        puts stderr "touchstone_check: $miss"
    }
    puts stderr "touchstone_check: FAILED, [llength $misses] misses"
    exit 1
}
if {$compared == 0} {
    puts stderr "touchstone_check: nothing compared"
    exit 1
}
puts "touchstone_check: $files files, $compared figures within $tolerance dB of their runs"
