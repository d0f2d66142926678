# Decks of a command bench: the deck written into the run folder, and a model's parameter package
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval decks_test {}

# A source deck in the project's place, the run folder beside it, and the signoff variables
proc decks_test::setup {text} {
    set folder [meas_test::folder]
    file mkdir [file join $folder project benches] [file join $folder run]
    set channel [open [file join $folder project benches deck.spice] w]
    puts -nonewline $channel $text
    close $channel
    set ::env(SIGNOFF_HEADER) [file join $folder run header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder run cells.spice]
    set meas::project_root [file join $folder project]
    set meas::run_folder [file join $folder run]
}

proc decks_test::read_run {file} {
    set channel [open [meas::in_run $file] r]
    set text [read $channel]
    close $channel
    return $text
}

set deck_text {* Title line
.include benches/lna_input.spice
.include /abs/models.spice
.param sel=0
.param fc=2.45e9 period={1/fc}
.control
let stair_jump_to = 0
let stair_top = 30
.endc
.end
}

test deck-settings {header and netlist after the title, relative includes made absolute, one let and one .param set} -body {
    decks_test::setup $deck_text
    meas::write_deck run1 benches/deck.spice {stair_jump_to 23.5 sel 1}
    set lines [split [decks_test::read_run run1.sp] \n]
    list [lindex $lines 0] [file tail [lindex $lines 1]] [file tail [lindex $lines 2]] \
            [expr {[lindex $lines 3] eq ".include [file join $meas::project_root benches lna_input.spice]"}] \
            [lrange $lines 4 9]
} -result {{* Title line} header.spice cells.spice 1 {{.include /abs/models.spice} {.param sel=1} {.param fc=2.45e9 period={1/fc}} .control {let stair_jump_to = 23.5} {let stair_top = 30}}}

test deck-unknown-setting {a setting with no let or .param line of its own fails} -body {
    decks_test::setup $deck_text
    meas::write_deck run2 benches/deck.spice {fc 2.4e9}
} -returnCodes error -result {benches/deck.spice: no let or .param line for fc}

test deck-no-settings {the deck's own values stay without settings} -body {
    decks_test::setup $deck_text
    meas::write_deck run3 benches/deck.spice
    set text [decks_test::read_run run3.sp]
    list [string match "*\n.param sel=0\n*" $text] [string match "*\nlet stair_jump_to = 0\n*" $text]
} -result {1 1}

test package-layout {names padded to the longest, at least ten wide, six significant digits} -body {
    decks_test::setup $deck_text
    meas::write_package short.sv {{first line} {second line}} short_parameters {G_TX_ON 0.460237123 P 1.24}
    meas::write_package long.sv {{one line}} long_parameters {BREAK_MODE_RISE 4.5 G_TX_RX_TX1 0.00454272}
    list [decks_test::read_run short.sv] [decks_test::read_run long.sv]
} -result [list {// first line
// second line
package short_parameters;
    localparam real G_TX_ON    = 0.460237;
    localparam real P          = 1.24;
endpackage
} {// one line
package long_parameters;
    localparam real BREAK_MODE_RISE = 4.5;
    localparam real G_TX_RX_TX1     = 0.00454272;
endpackage
}]

meas_test::finish
