# Strict reader for ngspice wrdata tables

namespace eval meas {
    # a number as ngspice prints it; rejects nan, inf and hexadecimal
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Whole text of a file that must exist
proc meas::read_text {path} {
    if {![file exists $path]} {
        error "$path: missing file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Strict table reader
# options: -stop TIME -require NAMES; result: path names start spacing count columns
proc meas::read_table {path args} {
    variable number_pattern
    set stop {}
    set require {}
    foreach {option value} $args {
        switch -- $option {
            -stop { set stop $value }
            -require { set require $value }
            default { error "read_table: unknown option $option" }
        }
    }

    # file present, not empty
    if {![file exists $path]} {
        error "$path: missing file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not a readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path line 1: empty file"
    }

    # header
    set lines [split [string trimright $text] \n]
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[llength $names] == 0 || [regexp $number_pattern [lindex $names 0]]} {
        error "$path line 1: no header (the first line must name the columns, starting with time)"
    }
    if {[lindex $names 0] ne "time"} {
        error "$path line 1: no header (the first column is '[lindex $names 0]', not time)"
    }
    foreach name $names {
        if {[regexp $number_pattern $name]} {
            error "$path line 1: header holds a number ($name) among the column names"
        }
        if {[info exists seen($name)]} {
            error "$path line 1: column $name appears twice"
        }
        set seen($name) 1
    }
    foreach name $require {
        if {![info exists seen($name)]} {
            error "$path line 1: no column $name (columns: $names)"
        }
    }

    # rows
    # Only number characters, then whole rows, then each field as a number: the first two are
    # fast list checks, and a failure is traced to its line for the message.
    set width [llength $names]
    set rows [lrange $lines 1 end]
    set body [join $rows \n]
    if {[regexp -indices {[^-+.0-9eE \s]} $body where]} {
        set number [expr {[regexp -all \n [string range $body 0 [lindex $where 0]]] + 2}]
        meas::row_error $path $number [lindex $lines [expr {$number - 1}]] $names
    }
    set number 1
    foreach row $rows {
        incr number
        if {[llength $row] != $width} {
            error "$path line $number: [llength $row] fields, the header has $width"
        }
    }
    if {[llength $rows] < 2} {
        error "$path line [expr {[llength $rows] + 2}]: [llength $rows] data rows, needs at least two"
    }
    set bad [lsearch -not -regexp $body $number_pattern]
    if {$bad >= 0} {
        set number [expr {$bad / $width + 2}]
        meas::row_error $path $number [lindex $lines [expr {$number - 1}]] $names
    }

    # columns by name
    set columns [dict create]
    foreach name $names values [meas::split_columns $body $width] {
        dict set columns $name $values
    }

    set table [meas::check_time $path [dict get $columns time]]
    dict set table names $names
    dict set table columns $columns

    # truncation
    if {$stop ne ""} {
        set last [lindex [dict get $columns time] end]
        if {$last < $stop - 0.5 * [dict get $table spacing]} {
            error "$path line $number: truncated, the last time $last is short of the stop time $stop"
        }
    }
    return $table
}

# Rows into columns
# One foreach over all fields with a variable a column is many times faster than a pass a column.
proc meas::split_columns {fields width} {
    set variables {}
    set appends {}
    set results {}
    for {set index 0} {$index < $width} {incr index} {
        lappend variables field$index
        append appends "lappend column$index \$field$index\n"
        lappend results "\$column$index"
    }
    set script "foreach [list $variables] \$fields {\n$appends}\nlist [join $results { }]"
    return [apply [list fields $script] $fields]
}

# Message for a bad row
proc meas::row_error {path number line names} {
    variable number_pattern
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $names]} {
        error "$path line $number: [llength $fields] fields, the header has [llength $names]"
    }
    set bad [lsearch -not -regexp $fields $number_pattern]
    error "$path line $number: field [expr {$bad + 1}] ([lindex $names $bad]) is not a number:\
            '[lindex $fields $bad]'"
}

# Rising uniform time
# Line numbers count the header as line 1.
proc meas::check_time {path time} {
    set count [llength $time]
    set start [lindex $time 0]
    set previous $start
    set line 2
    foreach value [lrange $time 1 end] {
        incr line
        if {$value <= $previous} {
            error "$path line $line: time $value does not increase (the line before holds $previous)"
        }
        set previous $value
    }

    # uniform grid after linearize
    set spacing [expr {($previous - $start) / ($count - 1.0)}]
    set previous $start
    set line 2
    foreach value [lrange $time 1 end] {
        incr line
        # nine printed digits leave about 1e-8 of the time as rounding
        set slack [expr {0.05 * $spacing + 1e-8 * abs($value)}]
        if {abs($value - $previous - $spacing) > $slack} {
            error "$path line $line: time step [expr {$value - $previous}] is not the uniform\
                    step $spacing (was the run linearized?)"
        }
        set previous $value
    }
    return [dict create path $path start $start spacing $spacing count $count]
}

# Table from columns in memory
proc meas::make_table {label columns} {
    if {![dict exists $columns time]} {
        error "$label: no time column"
    }
    set count [llength [dict get $columns time]]
    dict for {name values} $columns {
        if {[llength $values] != $count} {
            error "$label: column $name holds [llength $values] values, time holds $count"
        }
    }
    set table [meas::check_time $label [dict get $columns time]]
    dict set table names [dict keys $columns]
    dict set table columns $columns
    return $table
}

# One column by name
proc meas::column {table name} {
    if {![dict exists $table columns $name]} {
        error "[dict get $table path]: no column $name"
    }
    return [dict get $table columns $name]
}

# Columns by prefix
proc meas::columns_with_prefix {table prefix} {
    set found {}
    foreach name [dict get $table names] {
        if {[string match "${prefix}*" $name] && [string length $name] > [string length $prefix]} {
            lappend found $name
        }
    }
    return $found
}
