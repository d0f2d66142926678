# Diode form of an extracted core
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval diode_test {
    variable script [file join $meas_test::root sweeps diode_form.tcl]
}

# GDS records
proc diode_test::record {type kind {data {}}} {
    binary format SSa* [expr {[string length $data] + 4}] [expr {$type * 256 + $kind}] $data
}

proc diode_test::real8 {value} {
    set exponent 64
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set mantissa [expr {wide(round($value * 2.0**56))}]
    set bytes [list $exponent]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend bytes [expr {($mantissa >> $shift) & 0xff}]
    }
    binary format c8 $bytes
}

proc diode_test::rect {layer datatype x1 y1 x2 y2} {
    string cat [record 8 0] [record 13 2 [binary format S $layer]] \
        [record 14 2 [binary format S $datatype]] \
        [record 16 3 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]] \
        [record 17 0]
}

# A DNW with the kit's ring, 0.4 um outside and 1.03 um inside its edge (nm)
proc diode_test::well {x1 y1 x2 y2} {
    string cat [rect 64 18 $x1 $y1 $x2 $y2] \
        [rect 64 20 [expr {$x1 - 400}] [expr {$y1 - 400}] [expr {$x2 + 400}] [expr {$y1 + 1030}]] \
        [rect 64 20 [expr {$x1 - 400}] [expr {$y2 - 1030}] [expr {$x2 + 400}] [expr {$y2 + 400}]] \
        [rect 64 20 [expr {$x1 - 400}] [expr {$y1 + 1030}] [expr {$x1 + 1030}] [expr {$y2 - 1030}]] \
        [rect 64 20 [expr {$x2 - 1030}] [expr {$y1 + 1030}] [expr {$x2 + 400}] [expr {$y2 - 1030}]]
}

proc diode_test::cell {name body} {
    string cat [record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]] [record 6 6 $name] $body [record 7 0]
}

# One well drawn in a subcell turned by 90 degrees, one in the top cell
proc diode_test::gds {} {
    set reference [string cat [record 10 0] [record 18 6 arm] [record 26 1 [binary format S 0]] \
        [record 28 5 [real8 90.0]] [record 16 3 [binary format I2 {20000 0}]] [record 17 0]]
    set data [string cat [record 0 2 [binary format S 600]] \
        [record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]] [record 2 6 test] \
        [record 3 5 [real8 0.001][real8 1e-9]] \
        [cell arm [well 0 0 10000 8000]] \
        [cell core [string cat $reference [well -6000 -5000 -1000 -1000]]] \
        [record 4 0]]
    set path [file join [meas_test::folder] core.gds]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc diode_test::netlist {name lines} {
    set path [file join [meas_test::folder] $name]
    set channel [open $path w]
    puts $channel "* core, extracted\n.subckt core a b vdd vss"
    puts $channel "X0 a g b1 b1 sky130_fd_pr__nfet_01v8 w=10 l=0.15"
    puts $channel "X1 a g b b2 sky130_fd_pr__nfet_01v8 w=10 l=0.15"
    puts $channel [join $lines \n]
    puts $channel ".ends core"
    close $channel
    return $path
}

variable diode_test::plain {
    "Cw0 b1 well_12_0_dw 10f"
    "Cw1 vss well_12_0_dw 20f"
    "Cw2 well_n6_n5_dw b2 3e-15"
    "Cw3 well_n6_n5_dw vss 4e-15"
    "Cw4 a well_12_0_dw 1e-15"
}

# status, the copy's element lines, and the messages
proc diode_test::run {lines} {
    variable script
    set netlist [netlist in.spice $lines]
    set out [file join [meas_test::folder] out.spice]
    file delete $out
    set status 0
    if {[catch {exec [info nameofexecutable] $script --netlist $netlist --gds [gds] \
            --out $out --cell core 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set copy {}
    if {[file exists $out]} {
        set channel [open $out]
        set copy [lmap line [split [read $channel] \n] {
            if {![regexp {^(Cw|X\S+_p[sw]2dn)} $line]} continue
            set line
        }]
        close $channel
    }
    list $status $copy [lindex [split $message \n] 0]
}

test diode-form-plain {each junction capacitor becomes a diode sized from its drawn well} -body {
    lrange [diode_test::run $diode_test::plain] 0 1
} -result {0 {{Xb1_pw2dn1 b1 well_12_0_dw sky130_fd_pr__model__parasitic__diode_pw2dn area=47.1636 perim=27.76} {Xb1_ps2dn1 vss well_12_0_dw sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36} {Xb2_pw2dn1 b2 well_n6_n5_dw sky130_fd_pr__model__parasitic__diode_pw2dn area=5.7036 perim=9.76} {Xb2_ps2dn1 vss well_n6_n5_dw sky130_fd_pr__model__parasitic__diode_ps2dn area=20 perim=18} {Cw4 a well_12_0_dw 1e-15}}}

test diode-form-pieces {an RC extraction's pieces share a junction by their capacitance} -body {
    set lines [lreplace $diode_test::plain 0 0 \
        "Cw0 b1__w1 well_12_0_dw__dw1 3f" "Cw5 b1__w2 well_12_0_dw__dw2 1f"]
    lmap line [lindex [diode_test::run $lines] 1] {
        if {![string match *pw2dn*12_0* $line]} continue
        lrange $line 1 2
    }
} -result {{b1__w1 well_12_0_dw__dw1} {b1__w2 well_12_0_dw__dw2}}

test diode-form-pieces-area {the pieces' areas add up to the drawn p-well} -body {
    set lines [lreplace $diode_test::plain 0 0 \
        "Cw0 b1__w1 well_12_0_dw__dw1 3f" "Cw5 b1__w2 well_12_0_dw__dw2 1f"]
    lmap line [lindex [diode_test::run $lines] 1] {
        if {![string match *12_0*pw2dn* $line]} continue
        regexp {area=(\S+)} $line -> area
        set area
    }
} -result {35.3727 11.7909}

test diode-form-no-substrate {a DNW without its capacitor to vss fails and writes nothing} -body {
    diode_test::run [lreplace $diode_test::plain 3 3]
} -result {1 {} {diode_form: well_n6_n5_dw has no capacitor to vss}}

test diode-form-no-body {a DNW without a capacitor to a transistor body fails} -body {
    lindex [diode_test::run [lreplace $diode_test::plain 2 2]] 2
} -result {diode_form: well_n6_n5_dw has capacitors to 0 transistor bodies (), not one}

test diode-form-neighbour {a few aF to the next column's body stay a capacitor} -body {
    lmap line [lindex [diode_test::run [linsert $diode_test::plain end "Cw5 b2 well_12_0_dw 0.6e-18"]] 1] {
        if {![string match *12_0* $line]} continue
        lrange $line 0 2
    }
} -result {{Xb1_pw2dn1 b1 well_12_0_dw} {Xb1_ps2dn1 vss well_12_0_dw} {Cw4 a well_12_0_dw} {Cw5 b2 well_12_0_dw}}

test diode-form-two-bodies {a DNW shared evenly by two bodies fails} -body {
    lindex [diode_test::run [linsert $diode_test::plain end "Cw5 b2 well_12_0_dw 5f"]] 2
} -result {diode_form: well_12_0_dw has capacitors to 2 transistor bodies (b1, b2), not one}

test diode-form-renamed {a drawn DNW that the netlist does not name fails} -body {
    lindex [diode_test::run [string map {well_n6_n5_dw w2} $diode_test::plain]] 2
} -match glob -result {diode_form: *in.spice has no net for the drawn DNW: well_n6_n5_dw}

test diode-form-stray {a DNW net that the GDS does not draw fails} -body {
    lindex [diode_test::run [linsert $diode_test::plain end "Cw9 vss well_30_0_dw 1f"]] 2
} -match glob -result {diode_form: *in.spice has DNW nets that the GDS does not draw: well_30_0_dw}

meas_test::finish
