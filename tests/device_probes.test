# Device terminal fragments from small netlists
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc probes_netlist {name lines} {
    set path [file join [meas_test::folder] $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc probes_run {netlist} {
    set out [file join [meas_test::folder] [file rootname [file tail $netlist]].frag]
    lassign [meas_test::post device_probes.tcl --netlist $netlist --out $out] status output errors
    if {$status != 0} {
        return "exit $status: $errors"
    }
    set channel [open $out r]
    set text [read $channel]
    close $channel
    return $text
}

test probes-known {pieces kept as the netlist gives them, arms in order of their index} -body {
    set netlist [probes_netlist known.spice {
        {.subckt sw_core tx ant vss}
        {XM3 xa_n1__m3 xa_g2 ant__m3 xa_b2 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40}
        {XM0 tx__m0 xa_g1 xa_n1 xa_b1 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40}
        {XM1 rx__m1 xsh_g1 vss__m1 xsh_b1 sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=10}
        {X4 xa_g1__r vc vss sky130_fd_pr__res_high_po_0p35 l=4}
        {.ends}
    }]
    set text [probes_run $netlist]
    list [regexp {set a_devices = \( a_1 a_2 \)} $text] \
            [regexp {set a_drains = \( tx__m0 xa_n1__m3 \)} $text] \
            [regexp {set a_sources = \( xa_n1 ant__m3 \)} $text] \
            [regexp {set sh_gates = \( xsh_g1 \)} $text] \
            [regexp {\.save v\(xdut\.xcore\.tx__m0\) v\(xdut\.xcore\.xa_g1\) v\(xdut\.xcore\.xa_n1\)} $text]
} -result {1 1 1 1 1}

test probes-bad-gate {a gate net that names no arm fails} -body {
    probes_run [probes_netlist bad_gate.spice {
        {XM0 tx__m0 net7 xa_n1 xa_b1 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40}
    }]
} -match glob -result {exit 1: *gate net net7 of XM0 is not xARM_gN}

test probes-twice {two devices on one gate net fail} -body {
    probes_run [probes_netlist twice.spice {
        {XM0 tx__m0 xa_g1 xa_n1 xa_b1 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40}
        {XM1 xa_n1__m1 xa_g1 ant xa_b1 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40}
    }]
} -match glob -result {exit 1: *two devices on gate net xa_g1}

test probes-none {a netlist without devices fails} -body {
    probes_run [probes_netlist none.spice {{.subckt sw_core tx ant vss} {.ends}}]
} -match glob -result {exit 1: *no nfet_01v8 devices}

test probes-missing {a missing netlist fails} -body {
    probes_run [file join [meas_test::folder] absent.spice]
} -match glob -result {exit 1: *missing file}

meas_test::finish
