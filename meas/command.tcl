# Command line and figures for the post scripts

namespace eval meas {}

# Options as a dict
# spec entries: name default kinds (required, number, whole)
proc meas::parse_options {arguments spec} {
    set options [dict create]
    foreach entry $spec {
        lassign $entry name default kind
        dict set options $name $default
        set kinds($name) $kind
    }
    if {[llength $arguments] % 2} {
        error "options come in pairs (--name value): $arguments"
    }
    foreach {option value} $arguments {
        set name [string range $option 2 end]
        if {![string match --* $option] || ![info exists kinds($name)]} {
            error "unknown option $option (known: --[join [dict keys $options] { --}])"
        }
        dict set options $name $value
    }
    dict for {name value} $options {
        if {"required" in $kinds($name) && $value eq ""} {
            error "option --$name is required"
        }
        if {"number" in $kinds($name) && $value ne ""
                && !([string is double -strict $value] && $value == $value)} {
            error "option --$name needs a number, not '$value'"
        }
        if {"whole" in $kinds($name) && !([string is entier -strict $value] && $value >= 1)} {
            error "option --$name needs a whole number of one or more, not '$value'"
        }
    }
    return $options
}

# File in the run folder
# --dir wins over SIGNOFF_DIR; an absolute --file needs neither
proc meas::run_file {options} {
    set file [dict get $options file]
    if {[file pathtype $file] eq "absolute"} {
        return $file
    }
    set folder [dict get $options dir]
    if {$folder eq "" && [info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    if {$folder eq ""} {
        error "no run folder for $file: set SIGNOFF_DIR or pass --dir"
    }
    return [file join $folder $file]
}

# Figures as name = number
# Nothing is printed unless every figure is a finite number, named once.
proc meas::print_figures {figures} {
    set lines {}
    foreach {name value} $figures {
        if {[info exists seen($name)]} {
            error "figure $name computed twice"
        }
        set seen($name) 1
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "figure $name is not a finite number: '$value'"
        }
        if {[string is entier -strict $value]} {
            lappend lines "$name = $value"
        } else {
            lappend lines "$name = [format %.6g $value]"
        }
    }
    puts [join $lines \n]
}

# Post script wrapper
# Any error goes to stderr with exit status 1.
proc meas::run_post {script body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
    exit 0
}
