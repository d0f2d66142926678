# Function post script on synthetic TX, RX, TX, RX runs
source [file join [file dirname [file normalize [info script]]] common.tcl]

test function-four-good {four windows at 1 dB loss and 30 dB isolation give 4} -body {
    meas_test::function_file function_good.dat
    set figures [meas_test::post_figures function_post.tcl function_good.dat --freq 2.45e9]
    list [dict get $figures windows_ok] [dict get $figures windows] \
            [meas_test::within [dict get $figures window1_gain_db] -1.0 1e-3] \
            [meas_test::within [dict get $figures window2_gain_db] -1.0 1e-3] \
            [meas_test::within [dict get $figures window3_leak_db] -30.0 1e-3] \
            [dict exists $figures window2_leak_db]
} -result {4 4 1 1 1 0}

test function-one-lossy {one window with a 4 dB loss gives 3} -body {
    meas_test::function_file function_lossy.dat -gains {-1 -4 -1 -1}
    set figures [meas_test::post_figures function_post.tcl function_lossy.dat --freq 2.45e9]
    list [dict get $figures windows_ok] [format %.3f [dict get $figures window2_gain_db]]
} -result {3 -4.000}

test function-leaky {a TX window with RX 15 dB below the tone gives 3} -body {
    meas_test::function_file function_leaky.dat -leaks {-30 -30 -15 -30}
    set figures [meas_test::post_figures function_post.tcl function_leaky.dat --freq 2.45e9]
    list [dict get $figures windows_ok] [format %.3f [dict get $figures window3_leak_db]]
} -result {3 -15.000}

test function-wrong-order {RX, TX, RX, TX is not the expected order} -body {
    meas_test::function_file function_reversed.dat -modes {RX TX RX TX}
    meas_test::post_error function_post.tcl function_reversed.dat --freq 2.45e9
} -match glob -result {function_post: mode must run TX, RX, TX, RX*found 3 edges: rising falling rising}

test function-wrong-count {two windows instead of four fail} -body {
    meas_test::function_file function_two.dat -modes {TX TX RX RX}
    meas_test::post_error function_post.tcl function_two.dat --freq 2.45e9
} -match glob -result {function_post: mode must run TX, RX, TX, RX*found 1 edges: falling}

test function-silent-source {a source with no tone in its own window fails} -body {
    meas_test::function_file function_silent.dat -silent {2}
    meas_test::post_error function_post.tcl function_silent.dat --freq 2.45e9
} -result {function_post: window 2 (RX): src_ant has no tone}

test function-too-many-periods {more periods than a window holds fail} -body {
    meas_test::post_error function_post.tcl function_good.dat --freq 2.45e9 --periods 30
} -match glob -result {*fewer than the 30 asked}

meas_test::finish
