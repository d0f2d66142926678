# Threshold crossings, linear between samples

namespace eval meas {}

# Level crossings in a window
# result: {time rising|falling} ...
proc meas::crossings {table name level {from {}} {to {}}} {
    if {$from eq ""} { set from [dict get $table start] }
    if {$to eq ""} { set to [meas::end_time $table] }
    lassign [meas::index_range $table $from $to] first last
    set values [lrange [meas::column $table $name] $first $last]
    set found {}
    set previous [lindex $values 0]
    set high [expr {$previous >= $level}]
    set index $first
    foreach value [lrange $values 1 end] {
        incr index
        set now [expr {$value >= $level}]
        if {$now != $high} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            set time [meas::time_at $table [expr {$index - 1 + $fraction}]]
            lappend found [list $time [expr {$now ? "rising" : "falling"}]]
            set high $now
        }
        set previous $value
    }
    return $found
}

# Logic half-way level
proc meas::middle_level {table name} {
    set values [meas::column $table $name]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [expr {0.5 * ($low + $high)}]
}
