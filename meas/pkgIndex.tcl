# Measurement library for the switch's benches
package ifneeded meas 1.0 [list apply {{folder} {
    foreach part {read window fundamental envelope crossings steps compression settling command edges model_fit dpdt decks touchstone} {
        source [file join $folder $part.tcl]
    }
    package provide meas 1.0
}} $dir]
