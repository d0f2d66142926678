# The DPDT's states from its pins

namespace eval meas {
    # MODE and SEL of each state
    variable dpdt_pins {tx1 {1 0} tx2 {1 1} rx1 {0 0} rx2 {0 1}}
}

# State from the pins at a time
# levels: pin -> threshold, MODE's first
proc meas::dpdt_state {table levels time} {
    variable dpdt_pins
    set pins {}
    set index [expr {int(round([meas::position $table $time]))}]
    dict for {pin level} $levels {
        lappend pins [expr {[lindex [meas::column $table $pin] $index] > $level}]
    }
    dict for {state state_pins} $dpdt_pins {
        if {$state_pins eq $pins} { return $state }
    }
    error "no state has mode and sel at $pins"
}
