# Hold figures of the off device and the two off stacks, one staircase file each
set here [file dirname [file normalize [info script]]]
set lines {}
foreach tag {dev txsh rxs} {
    if {[catch {exec tclsh [file join $here compress_post.tcl] --file hold_$tag.dat \
            --freq 2.45e9 --stop 1.004e-6 --tag $tag {*}$argv} output]} {
        puts stderr "hold_post: $tag: $output"
        exit 1
    }
    lappend lines $output
}
puts [join $lines \n]
