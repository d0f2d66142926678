# ngspice decks of a command bench, run in its run folder

namespace eval meas {
    # the project's root and the run folder, set by meas::command_bench
    variable project_root {}
    variable run_folder {}
}

# Run folder and corner of a command bench under signoff
proc meas::command_bench {name} {
    variable project_root
    variable run_folder
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set: the $name bench runs under signoff"
        }
    }
    set project_root [pwd]
    set run_folder $::env(SIGNOFF_DIR)
    return $::env(SIGNOFF_CORNER)
}

# File in the run folder
proc meas::in_run {file} {
    variable run_folder
    return [file join $run_folder $file]
}

# Deck in the run folder
# The corner's header and the cells' netlist go first; the deck's own relative includes are
# made absolute, because ngspice runs in the run folder. Each key of settings names a control
# vector whose `let` line, or a parameter whose `.param` line of its own, takes the given value
# instead.
proc meas::write_deck {name source {settings {}}} {
    variable project_root
    set channel [open [file join $project_root $source] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list [lindex $lines 0] \
            ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]
                && [file pathtype $path] eq "relative"} {
            set line ".include [file join $project_root $path]"
        }
        if {[regexp {^let\s+(\w+)\s*=} $line -> vector] && [dict exists $settings $vector]} {
            set line "let $vector = [dict get $settings $vector]"
            dict unset settings $vector
        }
        if {[regexp {^\.param\s+(\w+)\s*=\s*\S+\s*$} $line -> parameter]
                && [dict exists $settings $parameter]} {
            set line ".param $parameter=[dict get $settings $parameter]"
            dict unset settings $parameter
        }
        lappend deck $line
    }
    if {[dict size $settings] > 0} {
        error "$source: no let or .param line for [join [dict keys $settings] {, }]"
    }
    set path [meas::in_run $name.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    return $path
}

# One ngspice run
# A non-zero exit, an error line in its log or a missing output file fails the bench.
proc meas::run_deck {name source {output {}} {settings {}}} {
    variable project_root
    variable run_folder
    set deck [meas::write_deck $name $source $settings]
    set log [meas::in_run $name.log]
    set started [clock milliseconds]
    cd $run_folder
    set status [catch {exec -ignorestderr ngspice -b $deck > $log 2>@1} message]
    cd $project_root
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "$name: ngspice failed ($message); see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {error} $line]} {
            error "$name: ngspice reported '[string trim $line]'; see $log"
        }
    }
    if {$output ne "" && ![file exists [meas::in_run $output]]} {
        error "$name: ngspice wrote no $output; see $log"
    }
    puts stderr "$name: [expr {([clock milliseconds] - $started) / 1000}] s"
    return $text
}

# Settled gains of a staircase deck's table
# result: {power_dbm gain_db} a step
proc meas::staircase_points {file frequency periods window} {
    set table [meas::read_table [meas::in_run $file] -require {amp out}]
    meas::check_not_padded $table out $frequency
    set steps [meas::find_steps $table amp $frequency]
    meas::check_step_length $table $steps $frequency $periods
    return [lmap point [meas::step_gains $table out $frequency $steps $window] {
        lrange $point 0 1
    }]
}

# Two-column data file with a header
proc meas::write_points {file header points} {
    set channel [open [meas::in_run $file] w]
    puts $channel $header
    foreach point $points {
        puts $channel [format "%.4f %.6f" {*}$point]
    }
    close $channel
}

# Parameter package of a model
# comment: the lines that head the file, each written after "// "
proc meas::write_package {file comment package parameters} {
    set width 10
    foreach {name value} $parameters {
        set width [expr {max($width, [string length $name])}]
    }
    set channel [open [meas::in_run $file] w]
    foreach line $comment {
        puts $channel "// $line"
    }
    puts $channel "package $package;"
    foreach {name value} $parameters {
        puts $channel [format "    localparam real %-*s = %.6g;" $width $name $value]
    }
    puts $channel "endpackage"
    close $channel
}
