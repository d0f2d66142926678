# Compression post script on synthetic staircases
source [file join [file dirname [file normalize [info script]]] common.tcl]

set powers [meas_test::powers 0 20 0.5]
set falling {12 -0.6 20 -1.8}

test compress-known-answer {a gain falling 0.15 dB/dB from 12 dBm gives P1dB 18.667 dBm} -body {
    meas_test::compression_file compress_known.dat -powers $powers -gains $falling -stacks 1
    set figures [meas_test::post_figures compress_post.tcl compress_known.dat --freq 2.45e9]
    set output [meas_test::load_volts [expr {18.0 + 2.0 / 3.0 - 1.6}]]
    list [meas_test::within [dict get $figures p1db_dbm] 18.6667 0.01] \
            [dict get $figures p1db_bounded] \
            [meas_test::within [dict get $figures gain_ss_db] -0.6 1e-3] \
            [meas_test::near [dict get $figures vout_pk_at_p1db_v] $output 1e-2] \
            [dict get $figures steps]
} -result {1 0 1 1 41}

test compress-stack-share {share, body bias and held voltage at 15 dBm and at P1dB} -body {
    set figures [meas_test::post_figures compress_post.tcl compress_known.dat --freq 2.45e9 \
            --at-dbm 15]
    set output [dict get $figures vout_pk_at_p1db_v]
    list [meas_test::within [dict get $figures share_txsh1] 0.6 1e-6] \
            [meas_test::within [dict get $figures share_txsh2] 0.4 1e-6] \
            [meas_test::within [dict get $figures body_dc_txsh1_mv] -200 1e-3] \
            [meas_test::near [dict get $figures hold_v_txsh] [expr {2.0 * $output}] 1e-5] \
            [meas_test::near [dict get $figures hold_v_txsh1] [expr {1.2 * $output}] 1e-5]
} -result {1 1 1 1 1}

test compress-at-dbm-missed {no step within 0.26 dB of --at-dbm fails} -body {
    meas_test::post_error compress_post.tcl compress_known.dat --freq 2.45e9 --at-dbm 22
} -match glob -result {*no step within 0.26 dB of --at-dbm 22 (nearest 20.000 dBm)}

test compress-prefix {--prefix names the compression figures} -body {
    set figures [meas_test::post_figures compress_post.tcl compress_known.dat --freq 2.45e9 \
            --prefix hold]
    list [dict exists $figures hold_dbm] [dict exists $figures hold_bounded] \
            [dict exists $figures p1db_dbm]
} -result {1 1 0}

test compress-tag {--tag puts every figure of a file under its own name} -body {
    set figures [meas_test::post_figures compress_post.tcl compress_known.dat --freq 2.45e9 \
            --tag txsh]
    list [dict exists $figures txsh_p1db_dbm] [dict exists $figures txsh_gain_ss_db] \
            [dict exists $figures txsh_steps] [dict exists $figures gain_ss_db]
} -result {1 1 1 0}

test compress-double-output {twice the output voltage reads 6.02 dB more gain} -body {
    meas_test::compression_file compress_double.dat -powers $powers -gains $falling -scale 2.0
    set double [meas_test::post_figures compress_post.tcl compress_double.dat --freq 2.45e9]
    meas_test::within [dict get $double gain_ss_db] [expr {-0.6 + 6.0206}] 1e-3
} -result 1

test compress-never {a curve that never compresses gives bounded 1 and the top as P1dB} -body {
    meas_test::compression_file compress_never.dat -powers $powers -gains {0 -0.5 20 -0.9}
    set figures [meas_test::post_figures compress_post.tcl compress_never.dat --freq 2.45e9]
    list [meas_test::within [dict get $figures p1db_dbm] 20.0 1e-6] [dict get $figures p1db_bounded]
} -result {1 1}

test compress-expansion {expansion then compression finds 1 dB below the first gain} -body {
    meas_test::compression_file compress_expansion.dat -powers [meas_test::powers 0 22 0.5] \
            -gains {10 0 14 0.6 16 0.6 20 -1.4}
    set figures [meas_test::post_figures compress_post.tcl compress_expansion.dat --freq 2.45e9]
    list [meas_test::within [dict get $figures p1db_dbm] 19.2 0.01] [dict get $figures p1db_bounded]
} -result {1 0}

test compress-stale {a repeated identical waveform on two successive steps fails} -body {
    meas_test::compression_file compress_stale.dat -powers $powers -gains $falling -stale 10
    meas_test::post_error compress_post.tcl compress_stale.dat --freq 2.45e9
} -match glob -result {compress_post: points 10 and 11 (4.500 and 5.000 dBm): output waveforms are identical*}

test compress-unsettled {a step whose amplitude still drifts fails, naming the step} -body {
    meas_test::compression_file compress_unsettled.dat -powers $powers -gains $falling -settle 3
    meas_test::post_error compress_post.tcl compress_unsettled.dat --freq 2.45e9
} -match glob -result {compress_post: step 2 (amp * V, 0.500 dBm) has not settled*}

test compress-large-step {a staircase with 1 dB steps across the 1 dB point fails} -body {
    meas_test::compression_file compress_coarse.dat -powers [meas_test::powers 0 20 1.0] \
            -gains $falling
    meas_test::post_error compress_post.tcl compress_coarse.dat --freq 2.45e9
} -match glob -result {*the 1 dB point lies in a step of 1.0000 dB from 18.000 dBm, larger than 0.5 dB}

test compress-truncated {a file short of --stop fails} -body {
    set stop [expr {42 * 16 / 2.45e9}]
    meas_test::post_error compress_post.tcl compress_never.dat --freq 2.45e9 --stop $stop
} -match glob -result {*compress_never.dat line *: truncated, the last time * is short of the stop time*}

test compress-step-periods {a staircase of whole 16-period steps passes --step-periods 16} -body {
    set figures [meas_test::post_figures compress_post.tcl compress_known.dat --freq 2.45e9 \
            --step-periods 16]
    list [meas_test::within [dict get $figures p1db_dbm] 18.6667 0.01] [dict get $figures steps]
} -result {1 41}

test compress-cut-step {a last step cut to 10 of its 16 periods fails under --step-periods} -body {
    meas_test::compression_file compress_cut.dat -powers $powers -gains $falling -cut [expr {6 * 32}]
    meas_test::post_error compress_post.tcl compress_cut.dat --freq 2.45e9 --step-periods 16
} -match glob -result {compress_post: *compress_cut.dat: step 41 (amp * V) lasts 10.000 periods, not 16*}

test compress-step-periods-bad {--step-periods takes whole numbers only} -body {
    meas_test::post_error compress_post.tcl compress_known.dat --freq 2.45e9 --step-periods 15.5
} -match glob -result {*option --step-periods needs a whole number of one or more, not '15.5'}

test compress-padded {a stopped run padded with zeros by linearize fails, not a collapse} -body {
    meas_test::compression_file compress_padded.dat -powers $powers -gains $falling \
            -pad [expr {3 * 32 + 5}]
    meas_test::post_error compress_post.tcl compress_padded.dat --freq 2.45e9
} -match glob -result {compress_post: *compress_padded.dat: out is exactly zero over its last period (a stopped run padded by linearize?)}

test compress-missing {a missing file fails} -body {
    meas_test::post_error compress_post.tcl absent.dat --freq 2.45e9
} -match glob -result {compress_post: *absent.dat: missing file}

test compress-garbled {a garbled committed file fails with its line} -body {
    lassign [meas_test::post compress_post.tcl --file [meas_test::case not_number.dat] \
            --freq 2.45e9] status output errors
    list $status $errors
} -match glob -result {1 {compress_post: *not_number.dat line 5: field 2 (amp) is not a number*}}

test compress-no-run-folder {a relative file without --dir or SIGNOFF_DIR fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    lassign [meas_test::post compress_post.tcl --file p1db.dat --freq 2.45e9] status output errors
    array set ::env $saved
    list $status $errors
} -result {1 {compress_post: no run folder for p1db.dat: set SIGNOFF_DIR or pass --dir}}

test compress-signoff-dir {SIGNOFF_DIR locates the file} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [meas_test::folder]
    lassign [meas_test::post compress_post.tcl --file compress_never.dat --freq 2.45e9] \
            status output errors
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $status [dict get [meas_test::figures $output] p1db_bounded]
} -result {0 1}

meas_test::finish
