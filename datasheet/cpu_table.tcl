# CPU table of a sign-off: tclsh datasheet/cpu_table.tcl TIMES SIGNOFF
#
# TIMES holds one NAME.time a configuration (and ci.time for the whole run), each written by
# /usr/bin/time -f "%e %U %S": wall, user and system seconds. SIGNOFF is signoff's build folder.
# A bench's minutes are the sum of its runs' wall times, from each run folder's command file to
# its last output. Every ngspice run is one thread, so this is its CPU time when there are no
# more jobs than cores. The configuration's own line is measured CPU, and also holds the layout
# and extraction checks and the faults' rebuilds.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh datasheet/cpu_table.tcl TIMES SIGNOFF"
    exit 1
}
lassign $argv times signoff

proc read_time {path} {
    set channel [open $path]
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $words] != 3 || ![string is double -strict [lindex $words 0]]
            || ![string is double -strict [lindex $words 1]] || ![string is double -strict [lindex $words 2]]} {
        error "$path: expected wall, user and system seconds, found '[join $words]'"
    }
    lassign $words wall user system
    return [list $wall [expr {$user + $system}]]
}

# Seconds from a run folder's command file to its last output
proc run_seconds {folder} {
    set commands [glob -nocomplain -directory $folder *.log.cmd]
    if {[llength $commands] == 0} {
        error "$folder: no command file"
    }
    set start [tcl::mathfunc::min {*}[lmap path $commands {file mtime $path}]]
    set last $start
    foreach path [glob -nocomplain -directory $folder -type f *] {
        set last [expr {max($last, [file mtime $path])}]
    }
    return [expr {$last - $start}]
}

proc minutes {seconds} { format %.1f [expr {$seconds / 60.0}] }

set configurations [lsort [lmap path [glob -nocomplain -directory $times *.time] {
    file rootname [file tail $path]
}]]
set configurations [lsearch -all -inline -not -exact $configurations ci]
if {[llength $configurations] == 0} {
    error "$times: no configuration's time"
}

puts "| Configuration | Bench | Runs | Minutes |"
puts "|---|---|---|---|"
set total 0.0
foreach name $configurations {
    set spec [file join $signoff $name spec]
    if {![file isdirectory $spec]} {
        error "$spec: no spec folder for configuration $name"
    }
    foreach bench [lsort [glob -nocomplain -directory $spec -type d -tails *]] {
        set runs [glob -nocomplain -directory [file join $spec $bench] -type d *]
        set seconds 0
        foreach run $runs {
            incr seconds [run_seconds $run]
        }
        puts "| $name | $bench | [llength $runs] | [minutes $seconds] |"
    }
    set faults [glob -nocomplain -directory [file join $signoff $name faults] -type d *]
    if {[llength $faults] > 0} {
        set seconds 0
        foreach fault $faults {
            incr seconds [run_seconds $fault]
        }
        puts "| $name | faults, rebuilt and rerun | [llength $faults] | [minutes $seconds] |"
    }
    lassign [read_time [file join $times $name.time]] wall cpu
    puts "| $name | whole configuration, CPU ([minutes $wall] min wall) | | [minutes $cpu] |"
    set total [expr {$total + $cpu}]
}
puts "| all configurations | CPU | | [minutes $total] |"
set whole [file join $times ci.time]
if {[file exists $whole]} {
    lassign [read_time $whole] wall cpu
    puts "| make test | CPU ([minutes $wall] min wall) | | [minutes $cpu] |"
}
