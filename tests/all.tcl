# Runs every test file, then lists the known misses
package require tcltest 2.5

set ::meas_suite 1
set ::meas_misses {}
set folder [file dirname [file normalize [info script]]]

# record each failing case by name
rename ::tcltest::test ::tcltest::counted_test
proc ::tcltest::test {name args} {
    variable numTests
    set failed $numTests(Failed)
    uplevel 1 [list ::tcltest::counted_test $name {*}$args]
    if {$numTests(Failed) > $failed} {
        lappend ::meas_misses $name
    }
}

set broken {}
foreach file [lsort [glob -directory $folder *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts stderr "[file tail $file] did not run: $message"
        lappend broken [file tail $file]
    }
}
if {[llength [info commands ::meas_test::remove_folder]]} {
    meas_test::remove_folder
}

# one plain summary line, then the misses
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
foreach name $::meas_misses {
    puts "known miss: $name"
}

# a suite that could not run fails
if {[llength $broken] > 0} {
    puts stderr "suite incomplete: [join $broken {, }] did not run"
    exit 1
}
if {$::tcltest::numTests(Total) == 0} {
    puts stderr "suite incomplete: no test ran"
    exit 1
}
exit 0
