# Envelope model fit: Rapp AM-AM and the model's own output

namespace eval meas {}

# Rapp compression in dB at an output-referred linear level
proc meas::rapp_db {level saturation smoothness} {
    return [expr {-10.0 / $smoothness * log10(1.0 + ($level / $saturation) ** (2.0 * $smoothness))}]
}

# EMF peak of a 50 ohm source for an available power, V
proc meas::emf_peak {dbm} {
    return [expr {sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

# Least-squares Rapp fit on a log grid, refined three times around the best
# The small-signal gain in dB is free, so only the curve's shape is fitted.
proc meas::fit_rapp {points gain} {
    set levels [lmap point $points { expr {$gain * [meas::emf_peak [lindex $point 0]]} }]
    set gains [lmap point $points { lindex $point 1 }]
    set best {}
    set saturation_range {0.2 50.0}
    set smoothness_range {0.2 10.0}
    foreach round {1 2 3 4} {
        lassign $saturation_range saturation_low saturation_high
        lassign $smoothness_range smoothness_low smoothness_high
        set count 60
        for {set i 0} {$i <= $count} {incr i} {
            set saturation [expr {$saturation_low * ($saturation_high / $saturation_low) ** (double($i) / $count)}]
            for {set j 0} {$j <= $count} {incr j} {
                set smoothness [expr {$smoothness_low * ($smoothness_high / $smoothness_low) ** (double($j) / $count)}]
                set compressions [lmap level $levels { meas::rapp_db $level $saturation $smoothness }]
                set offset 0.0
                foreach measured $gains compression $compressions {
                    set offset [expr {$offset + $measured - $compression}]
                }
                set offset [expr {$offset / [llength $gains]}]
                set squares 0.0
                foreach measured $gains compression $compressions {
                    set squares [expr {$squares + ($measured - $offset - $compression) ** 2}]
                }
                if {$best eq "" || $squares < [lindex $best 0]} {
                    set best [list $squares $saturation $smoothness $offset]
                }
            }
        }
        lassign $best squares saturation smoothness
        # Each round narrows around the best but stays inside the first range, so a best point
        # on the first range's edge stays there and fails below.
        set narrow [expr {1.3 ** (1.0 / $round)}]
        set saturation_range [list [expr {max(0.2, $saturation / $narrow)}] [expr {min(50.0, $saturation * $narrow)}]]
        set smoothness_range [list [expr {max(0.2, $smoothness / $narrow)}] [expr {min(10.0, $smoothness * $narrow)}]]
    }
    lassign $best squares saturation smoothness
    foreach {value edge} [list $saturation 0.2 $saturation 50.0 $smoothness 0.2 $smoothness 10.0] {
        if {abs($value / $edge - 1.0) < 0.01} {
            error "Rapp fit ends on the edge of its range (VSAT $saturation V, P $smoothness)"
        }
    }
    return [dict create saturation $saturation smoothness $smoothness \
            rms [expr {sqrt($squares / [llength $gains])}]]
}

# Columns of numbers under a fixed header
# Every line after the header must hold the expected count of finite numbers.
proc meas::read_columns {path header fields} {
    variable number_pattern
    set file [file tail $path]
    set lines [split [string trimright [meas::read_text $path]] \n]
    if {[lindex $lines 0] ne $header} {
        error "$file line 1: header '[lindex $lines 0]', expected '$header'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $fields} {
            error "$file line $number: [llength $values] fields, expected $fields: '$line'"
        }
        foreach value $values {
            if {![regexp $number_pattern $value]} {
                error "$file line $number: '$value' is not a finite number"
            }
        }
        lappend rows $values
    }
    return $rows
}
