# Merged form of an extracted netlist
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval merge_test {
    variable script [file join $meas_test::root layout merge_fingers.tcl]
}

# One finger of a tail device and two of an inverter nfet, all three bodies on the tap piece
# vss__t5, which is the tail device's only piece of vss
variable merge_test::shared_tap {
    "X0 tail__t8 out__t9 mid vss__t5 sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15"
    "X1 out__t1 in__t2 vss__t3 vss__t5 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15"
    "X2 out__t6 in__t7 vss__t4 vss__t5 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15"
    "R0 vss__t3 vss 10"
    "R1 vss__t4 vss 10"
    "R2 vss__t5 vss 100"
    "R3 out__t1 out 5"
    "R4 out__t6 out 5"
    "R5 out__t9 out 20"
    "R6 in__t2 in 1"
    "R7 in__t7 in 1"
    "R8 tail__t8 tail 1"
    "C0 out vss 1e-15"
}

# The merged file's element lines
proc merge_test::run {lines args} {
    variable script
    set folder [meas_test::folder]
    set input [file join $folder extracted.spice]
    set output [file join $folder merged.spice]
    set channel [open $input w]
    puts $channel "* cell, extracted\n.subckt cell in out mid tail vss"
    puts $channel [join $lines \n]
    puts $channel ".ends"
    close $channel
    exec [info nameofexecutable] $script $input $output {*}$args
    set channel [open $output]
    set text [read $channel]
    close $channel
    lmap line [split $text \n] {
        if {![regexp {^[XRC]} $line]} continue
        set line
    }
}

# Body node of each merged device
proc merge_test::bodies {lines} {
    lmap line $lines {
        if {![string match XM* $line]} continue
        lindex $line 4
    }
}

test merge-fingers-count {fingers on the same four nets become one instance} -body {
    lmap line [merge_test::run $merge_test::shared_tap] {
        if {![string match XM* $line]} continue
        regexp {nf=(\d+)} $line -> nf
        list [lindex $line 0] $nf
    }
} -result {{XM0 1} {XM1 2}}

test merge-fingers-shared-tap {a tap piece that is the body of two devices is one node for both} -body {
    lsort -unique [merge_test::bodies [merge_test::run $merge_test::shared_tap]]
} -result vss__m0

test merge-fingers-shared-tap-wired {every body stays joined to its net} -body {
    set lines [merge_test::run $merge_test::shared_tap]
    lmap body [merge_test::bodies $lines] {
        llength [lmap line $lines {
            if {![string match Rw* $line] || $body ni [lrange $line 1 2]} continue
            set line
        }]
    }
} -result {1 1}

# Couplings between nets, two nets apart and within one
variable merge_test::couplings [list {*}$merge_test::shared_tap \
    "C1 out in 5e-18" \
    "C2 out tail 2e-17" \
    "C3 out out__t1 4e-18"]

# Capacitor lines as {a b farads}, sorted
proc merge_test::capacitors {lines} {
    lsort [lmap line $lines {
        if {![string match Cw* $line]} continue
        lassign $line - a b value
        list $a $b [format %.4g $value]
    }]
}

test merge-couplings-kept {without a smallest coupling every coupling stays} -body {
    merge_test::capacitors [merge_test::run $merge_test::couplings]
} -result {{in out 5e-18} {out out__m1 4e-18} {out tail 2e-17} {out vss 1e-15}}

test merge-couplings-grounded {a coupling between nets under the limit goes to vss from both ends} -body {
    merge_test::capacitors [merge_test::run $merge_test::couplings 1e-17]
} -result {{in vss 5e-18} {out out__m1 4e-18} {out tail 2e-17} {out vss 1.005e-15}}

test merge-couplings-bad-limit {a limit that is no capacitance fails} -body {
    merge_test::run $merge_test::couplings 1fF
} -returnCodes error -match glob -result {*smallest coupling '1fF' is not a capacitance in farads*}

# A poly resistor whose substrate pin Magic put on a vss node of its own
variable merge_test::resistor_substrate [list {*}$merge_test::shared_tap \
    "X3 tail__t10 mid vss__t11 sky130_fd_pr__res_high_po_0p35 l=2" \
    "R9 vss__t11 vss__t3 50" \
    "R10 tail__t10 tail 1"]

proc merge_test::resistor {lines} {
    lmap line $lines {
        if {![string match X3* $line]} continue
        lrange $line 1 3
    }
}

test merge-substrate-kept {without a substrate port the resistor keeps its own substrate node} -body {
    merge_test::resistor [merge_test::run $merge_test::resistor_substrate 0]
} -result {{tail__t10 mid vss__t11}}

test merge-substrate-tied {with a substrate port the resistor's substrate pin is that port} -body {
    merge_test::resistor [merge_test::run $merge_test::resistor_substrate 0 substrate=vss]
} -result {{tail__t10 mid vss}}

test merge-substrate-no-port {a substrate that is no port fails} -body {
    merge_test::run $merge_test::resistor_substrate 0 substrate=gnd
} -returnCodes error -match glob -result {*no port gnd for the resistors' substrate pins*}

test merge-ideal-net {an ideal net keeps no wiring resistor, and its pieces are the bare net} -body {
    set lines [merge_test::run $merge_test::shared_tap 0 ideal=vss]
    list [lsort -unique [merge_test::bodies $lines]] [llength [lmap line $lines {
        if {![string match Rw* $line] || [string match *vss* $line]} continue
        set line
    }]] [llength [lmap line $lines {
        if {![string match Rw* $line] || ![string match *vss* $line]} continue
        set line
    }]]
} -result {vss 4 0}

test merge-ideal-no-port {an ideal net that is no port fails} -body {
    merge_test::run $merge_test::shared_tap 0 ideal=vss,gnd
} -returnCodes error -match glob -result {*no port gnd to make ideal*}

test merge-bad-option {an option that is neither form fails} -body {
    merge_test::run $merge_test::shared_tap 0 vss
} -returnCodes error -match glob -result {*option 'vss' is none of substrate=NET, ideal=NET,... and quiet=NET,...*}

test merge-quiet-net {a coupling to a quiet net goes to vss from both ends, whatever its size} -body {
    merge_test::capacitors [merge_test::run $merge_test::couplings 0 quiet=tail]
} -result {{in out 5e-18} {out out__m1 4e-18} {out vss 1.02e-15} {tail vss 2e-17}}

test merge-quiet-no-net {a quiet net that the netlist does not hold fails} -body {
    merge_test::run $merge_test::couplings 0 quiet=gnd
} -returnCodes error -match glob -result {*no net gnd to make quiet*}

meas_test::finish
