# Terminal nets of every switch device in a merged core netlist, as an ngspice fragment for the
# ruggedness benches
lappend auto_path [file dirname [file normalize [info script]]]
package require meas

# Devices by arm: arm -> {index {drain gate source}}
# Magic's extraction gives each device's terminals as pieces of the nets (NET__mN), and which
# piece keeps the bare name changes from one extraction to the next, so the benches take the nets
# from the netlist that they simulate. A device is known by its gate net, xARM_gN.
proc probe_devices {path} {
    set text [meas::read_text $path]
    set arms [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match -nocase {*sky130_fd_pr__nfet_01v8*} $line] || [string match {\**} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6 || [lindex $fields 5] ne "sky130_fd_pr__nfet_01v8"} {
            error "$path line $number: not a four-terminal nfet_01v8 instance: $line"
        }
        lassign $fields name drain gate source
        if {![regexp {^x([a-z0-9]+)_g([0-9]+)$} $gate -> arm index]} {
            error "$path line $number: gate net $gate of $name is not xARM_gN"
        }
        if {[dict exists $arms $arm $index]} {
            error "$path line $number: two devices on gate net $gate"
        }
        dict set arms $arm $index [list $drain $gate $source]
    }
    if {[dict size $arms] == 0} {
        error "$path: no nfet_01v8 devices"
    }
    return $arms
}

# The fragment: a .save of every terminal, and a list a field for each arm
proc probe_fragment {arms prefix source} {
    set lines [list "* device terminals of $source, written by meas/device_probes.tcl"]
    set saves {}
    set lists {}
    foreach arm [lsort [dict keys $arms]] {
        set devices {}
        set drains {}
        set gates {}
        set sources {}
        foreach index [lsort -integer [dict keys [dict get $arms $arm]]] {
            lassign [dict get $arms $arm $index] drain gate source_net
            lappend devices ${arm}_$index
            lappend drains $drain
            lappend gates $gate
            lappend sources $source_net
            foreach net [list $drain $gate $source_net] {
                lappend saves "v($prefix$net)"
            }
        }
        foreach field {devices drains gates sources} {
            lappend lists "set ${arm}_$field = ( [join [set $field] { }] )"
        }
    }
    foreach {first second third} $saves {
        lappend lines "[expr {[llength $lines] == 1 ? ".save" : "+"}] $first $second $third"
    }
    lappend lines .control {*}$lists .endc
    return [join $lines \n]
}

meas::run_post device_probes {
    set options [meas::parse_options $argv {
        {netlist {} required}
        {out {} required}
        {prefix xdut.xcore. {}}
    }]
    set netlist [dict get $options netlist]
    set text [probe_fragment [probe_devices $netlist] [dict get $options prefix] $netlist]
    file mkdir [file dirname [dict get $options out]]
    set channel [open [dict get $options out] w]
    puts $channel $text
    close $channel
}
