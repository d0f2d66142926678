# LVS view of the circuit files: every subcircuit in one file, without the well-junction diodes
#
# Magic extracts no p-well or deep n-well junction device, so LVS would count the kit's pw2dn and
# ps2dn diodes as missing. The schematic benches keep them.

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh layout/lvs_view.tcl OUTPUT CIRCUIT..."
    exit 1
}
set output [lindex $argv 0]

set lines {}
set dropped 0
foreach path [lrange $argv 1 end] {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp -nocase -line {^\s*\.subckt\s} $text]} {
        puts stderr "$path holds no subcircuit"
        exit 1
    }

    set skipping 0
    foreach line [split $text \n] {
        if {$skipping && [string match "+*" [string trimleft $line]]} continue
        set skipping 0
        if {[regexp -nocase {^\s*X\S*\s.*sky130_fd_pr__model__parasitic__diode_} $line]} {
            set skipping 1
            incr dropped
            continue
        }
        lappend lines $line
    }
}

set file [open $output w]
puts $file "* LVS view of [join [lrange $argv 1 end] {, }], junction diodes dropped"
puts $file [join $lines \n]
close $file
puts "lvs_view: $output, $dropped diodes dropped"
