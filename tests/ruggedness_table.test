# Ruggedness tables on hand-made run folders
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval rugged_test {}

# A run folder as signoff sim leaves it, with its run.log
proc rugged_test::run {bench name figures {cpu 2.5}} {
    set folder [file join [meas_test::folder] $bench $name]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "Circuit: * run"
    foreach {figure value} $figures {
        puts $channel "$figure = $value"
    }
    if {$cpu ne ""} {
        puts $channel "Total analysis time (seconds) = $cpu"
    }
    close $channel
    return [file join [meas_test::folder] $bench]
}

# Device figures: device vds vgs vgd ...
proc rugged_test::devices {args} {
    set figures {}
    foreach {device vds vgs vgd} $args {
        lappend figures vds_$device $vds vgs_$device $vgs vgd_$device $vgd
    }
    return $figures
}

proc rugged_test::hbm_run {bench name devices} {
    set figures [list i_strike_pk_a 1.28 vant_pk_v 5.2 i_coil_pk_a 1.27 i_stack_pk_a 1e-12]
    return [run $bench $name [concat $figures $devices]]
}

proc rugged_test::table {args} {
    lassign [meas_test::post ruggedness_table.tcl {*}$args] status output errors
    if {$status != 0} {
        return "exit $status: $errors"
    }
    return $output
}

test rugged-hbm-known {the worst terminal and the devices over the rating} -body {
    set bench [rugged_test::hbm_run hbm_known tt_polarity_1.0_powered_0.0_protection_0.0 \
            [rugged_test::devices txs 4.76 0.59 4.25 rxs1 1.2 0.6 1.9 rxsh 0.3 0.6 0.5]]
    set output [rugged_test::table hbm --runs $bench]
    list [regexp {\| coil \| \+2 kV \| off \| 1.280 \| 1.270 \| 5.20 \| 4.76 \(vds, txs\) \| 2 of 3 \| 2.5 \|} $output] \
            [regexp {\| txs \| 4.76 / 0.59 / 4.25 \|} $output]
} -result {1 1}

test rugged-hbm-order-first {the worst is found when it is the first device} -body {
    set bench [rugged_test::hbm_run hbm_first tt_polarity_-1.0_powered_1.0_protection_1.0 \
            [rugged_test::devices a 3.0 0.1 0.1 b 0.1 2.0 0.1]]
    set output [rugged_test::table hbm --runs $bench]
    regexp {\| diodes \| -2 kV \| on, RX \| [^|]+\| [^|]+\| [^|]+\| 3.00 \(vds, a\) \|} $output
} -result 1

test rugged-hbm-order-last {the worst is found when it is the last device} -body {
    set bench [rugged_test::hbm_run hbm_last tt_polarity_-1.0_powered_1.0_protection_1.0 \
            [rugged_test::devices a 2.0 0.1 0.1 b 0.1 0.1 3.0]]
    set output [rugged_test::table hbm --runs $bench]
    regexp {\| 3.00 \(vgd, b\) \|} $output
} -result 1

test rugged-hbm-no-time {a run without its analysis time fails} -body {
    set bench [rugged_test::run hbm_no_time tt_polarity_1.0_powered_0.0_protection_0.0 \
            [rugged_test::devices a 1 1 1] {}]
    rugged_test::table hbm --runs $bench
} -match glob -result {exit 1: *no analysis time*}

test rugged-hbm-garbled {a figure that is not a number fails} -body {
    set bench [rugged_test::hbm_run hbm_garbled tt_polarity_1.0_powered_0.0_protection_0.0 \
            [rugged_test::devices a 1 nan 1]]
    rugged_test::table hbm --runs $bench
} -match glob -result {exit 1: *vgs_a is not a number: 'nan'}

test rugged-hbm-empty {a folder without runs fails} -body {
    file mkdir [file join [meas_test::folder] hbm_empty]
    rugged_test::table hbm --runs [file join [meas_test::folder] hbm_empty]
} -match glob -result {exit 1: *no runs}

# Mismatch runs at one corner: matched power, then phase power volts ...
proc rugged_test::mismatch {name matched phases {state {}}} {
    set suffix [expr {$state eq "" ? "" : "_sel_$state"}]
    set reference [run ${name}_matched tt_gamma_0.0$suffix [concat \
            [list p_load_mw $matched p_settle_db 0.001 r_load_ohm 50] \
            [rugged_test::devices rxs1 0.5 0.2 0.2]]]
    set runs [file join [meas_test::folder] $name]
    foreach {phase power volts} $phases {
        set runs [run $name tt_phase_$phase$suffix [concat \
                [list p_load_mw $power p_settle_db -0.002 r_load_ohm 150] \
                [rugged_test::devices rxs1 $volts 0.2 0.2 txsh1 0.5 0.3 0.3]]]
    }
    return [list $reference $runs]
}

test rugged-mismatch-known {the drop against the matched case, and the worst phase} -body {
    lassign [rugged_test::mismatch known 20.0 {0.0 10.0 1.9 90.0 20.0 0.8}] matched runs
    set output [rugged_test::table mismatch --matched $matched --runs $runs --corners tt \
            --phases 0,90]
    list [regexp {\| tt \| TX \| 0 \| 1.90 \(vds, rxs1\) \| 1 \| 3.01 \| 3.01 at 0 \| 20.00 \| 0.0020 \| 2.5 \|} $output] \
            [regexp {\| tt \| TX \| 90 \| 150.0 \| 0.80 \(vds, rxs1\) \| 0.00 \|} $output]
} -result {1 1}

test rugged-mismatch-order {the worst phase is found when it comes last} -body {
    lassign [rugged_test::mismatch later 20.0 {0.0 20.0 0.8 90.0 10.0 1.9}] matched runs
    set output [rugged_test::table mismatch --matched $matched --runs $runs --corners tt \
            --phases 0,90]
    regexp {\| tt \| TX \| 90 \| 1.90 \(vds, rxs1\) \| 1 \| 3.01 \| 3.01 at 90 \|} $output
} -result 1

test rugged-mismatch-states {each TX state has its own line} -body {
    lassign [rugged_test::mismatch states 20.0 {0.0 10.0 1.9} 0.0] matched runs
    rugged_test::mismatch states 20.0 {0.0 20.0 0.8} 1.0
    set output [rugged_test::table mismatch --matched $matched --runs $runs --corners tt \
            --phases 0]
    list [regexp {\| tt \| tx1 \| 0 \| 1.90 } $output] [regexp {\| tt \| tx2 \| 0 \| 0.80 } $output]
} -result {1 1}

test rugged-mismatch-missing-phase {a phase without its run fails} -body {
    lassign [rugged_test::mismatch missing 20.0 {0.0 10.0 1.9}] matched runs
    rugged_test::table mismatch --matched $matched --runs $runs --corners tt --phases 0,45
} -match glob -result {exit 1: *no run at tt for TX at 45 degrees}

test rugged-mismatch-missing-corner {a corner without its matched run fails} -body {
    lassign [rugged_test::mismatch corner 20.0 {0.0 10.0 1.9}] matched runs
    rugged_test::table mismatch --matched $matched --runs $runs --corners tt,ff_hot --phases 0
} -match glob -result {exit 1: *no matched run at ff_hot for TX}

test rugged-mismatch-no-power {a run that printed no load power fails} -body {
    lassign [rugged_test::mismatch no_power 20.0 {}] matched runs
    set runs [rugged_test::run no_power tt_phase_0.0 [rugged_test::devices rxs1 1 1 1]]
    rugged_test::table mismatch --matched $matched --runs $runs --corners tt --phases 0
} -match glob -result {exit 1: *no figure p_load_mw}

meas_test::finish
