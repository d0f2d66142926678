# Compute

CI runs every configuration in signoff/ at four corners, with mismatch where it matters, and must
finish in 30 minutes on 8 cores and under 200 CPU-minutes in all, so that a machine with two cores
passes inside CI's 120 minutes. Every ngspice run is one thread, and each signoff run keeps as
many going at once as it has cores.

## CPU table

`bash .ci/run` times each `signoff run` with /usr/bin/time and prints the table below with
datasheet/cpu_table.tcl, which generates it. It is copied here from the CI run of 9b74839 in a
clean clone with an empty HOME on 8 cores, the first with both matched configurations. That run
ended SIGNOFF PASS on all ten configurations and passed the Touchstone check, in 23 min 54 s of
wall time and 148.9 CPU-minutes for the whole of `.ci/run`, with no other simulation on the
machine. A machine with two cores needs about 75 minutes, inside CI's 120. A bench's minutes are
the sum of its runs' wall times, one thread each; a configuration's own line is its measured CPU,
layout and extraction checks and fault rebuilds included. The configurations sign off two at a
time on half the cores each (the Makefile's signoff target), the longest first, and the wall time
of each is its own.

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| ctrl_driver | driver_load | 4 | 0.5 |
| ctrl_driver | whole configuration, CPU (0.2 min wall) | | 0.6 |
| dpdt | dpdt_dcbias | 4 | 13.1 |
| dpdt | dpdt_function | 4 | 4.1 |
| dpdt | dpdt_gates | 14 | 3.2 |
| dpdt | dpdt_idle | 1 | 0.1 |
| dpdt | dpdt_model | 4 | 20.3 |
| dpdt | dpdt_p1db | 8 | 15.4 |
| dpdt | dpdt_sparam | 4 | 0.3 |
| dpdt | dpdt_switching | 4 | 6.3 |
| dpdt | faults, rebuilt and rerun | 2 | 3.2 |
| dpdt | whole configuration, CPU (17.9 min wall) | | 66.8 |
| dpdt_core | dpdt_core_sparam | 4 | 0.1 |
| dpdt_core | faults, rebuilt and rerun | 1 | 0.2 |
| dpdt_core | whole configuration, CPU (1.4 min wall) | | 1.8 |
| dpdt_driver | dpdt_driver_gates | 4 | 2.2 |
| dpdt_driver | whole configuration, CPU (0.8 min wall) | | 2.7 |
| dpdt_matched | dpdt_ant_mismatch | 8 | 1.2 |
| dpdt_matched | dpdt_matched_dcbias | 4 | 13.4 |
| dpdt_matched | dpdt_matched_p1db | 8 | 11.0 |
| dpdt_matched | dpdt_matched_sparam | 4 | 0.2 |
| dpdt_matched | faults, rebuilt and rerun | 1 | 0.2 |
| dpdt_matched | whole configuration, CPU (7.0 min wall) | | 26.4 |
| dpdt_top | dpdt_function | 1 | 0.5 |
| dpdt_top | whole configuration, CPU (0.7 min wall) | | 1.4 |
| spdt | dcbias | 4 | 5.0 |
| spdt | function | 4 | 3.0 |
| spdt | idle | 1 | 0.0 |
| spdt | model | 4 | 6.4 |
| spdt | p1db | 14 | 13.6 |
| spdt | sparam | 4 | 0.1 |
| spdt | switching | 14 | 7.9 |
| spdt | faults, rebuilt and rerun | 2 | 0.8 |
| spdt | whole configuration, CPU (9.8 min wall) | | 36.9 |
| spdt_matched | ant_mismatch | 4 | 0.3 |
| spdt_matched | spdt_matched_dcbias | 4 | 2.8 |
| spdt_matched | spdt_matched_p1db | 4 | 3.2 |
| spdt_matched | spdt_matched_sparam | 4 | 0.1 |
| spdt_matched | faults, rebuilt and rerun | 1 | 0.1 |
| spdt_matched | whole configuration, CPU (1.8 min wall) | | 6.6 |
| spdt_top | function | 1 | 1.0 |
| spdt_top | whole configuration, CPU (1.0 min wall) | | 1.2 |
| sw_core | core_sparam | 4 | 0.0 |
| sw_core | faults, rebuilt and rerun | 1 | 0.1 |
| sw_core | whole configuration, CPU (0.4 min wall) | | 0.6 |
| all configurations | CPU | | 145.1 |
| make test | CPU (23.9 min wall) | | 148.9 |

A second clean-clone run, of 4db6e6a (documents, the pending list and the DPDT's ant_iso goal as a
stretch row, which runs no new simulation), also ended SIGNOFF PASS on all ten configurations and
passed the Touchstone check, in 28 min 22 s and 174.9 CPU-minutes, nothing else running on the
machine. Every bench took 10 to 20 % more CPU than in the run of 9b74839 (dpdt 78.3 against
66.8 CPU-minutes, 21.1 against 17.9 minutes of wall time; spdt 41.8 against 36.9), with the same
work, so we put the difference down to the machine. Both runs meet the 30 minutes and the 200
CPU-minutes; the second leaves under 2 minutes of the 30, and its 174.9 CPU-minutes would take
about 88 minutes on two cores.

A third, of 62d5d67 (one more document), passed the same way in 29 min 48 s and 182.7 CPU-minutes,
with the machine slower again (dpdt 21.9 minutes of wall time). A fourth, of 70381aa, ran a third
configuration at once and took 33 min 13 s and 194.3 CPU-minutes, still SIGNOFF PASS on all ten.
Its dpdt took 28.7 minutes of wall time, because twelve simulations shared the 8 cores (Design
failures), so the Makefile went back to two at a time, and the matched DC benches now stop at
60 ns.

The fifth, of 812df03 (two at a time again, the matched DC benches at 60 ns), ended SIGNOFF PASS
on all ten configurations and passed the Touchstone check, with make test at 30 min 45 s and 188.3 CPU-minutes,
nothing else on the machine. Its dpdt configuration alone used 90.0 CPU-minutes against 66.8 in
the run of 9b74839, for the same decks and corners, so the machine ran about a third slower than
in the first run. The 30 minutes are missed by under a minute there and stand in signoff/pending;
the 200 CPU-minutes hold. Its table:

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| ctrl_driver | driver_load | 4 | 0.7 |
| ctrl_driver | whole configuration, CPU (0.3 min wall) | | 0.8 |
| dpdt | dpdt_dcbias | 4 | 16.8 |
| dpdt | dpdt_function | 4 | 5.1 |
| dpdt | dpdt_gates | 14 | 3.9 |
| dpdt | dpdt_idle | 1 | 0.2 |
| dpdt | dpdt_model | 4 | 29.9 |
| dpdt | dpdt_p1db | 8 | 20.8 |
| dpdt | dpdt_sparam | 4 | 0.3 |
| dpdt | dpdt_switching | 4 | 8.3 |
| dpdt | faults, rebuilt and rerun | 2 | 4.0 |
| dpdt | whole configuration, CPU (24.1 min wall) | | 90.0 |
| dpdt_core | dpdt_core_sparam | 4 | 0.1 |
| dpdt_core | faults, rebuilt and rerun | 1 | 0.2 |
| dpdt_core | whole configuration, CPU (1.9 min wall) | | 2.6 |
| dpdt_driver | dpdt_driver_gates | 4 | 2.8 |
| dpdt_driver | whole configuration, CPU (1.0 min wall) | | 3.4 |
| dpdt_matched | dpdt_ant_mismatch | 8 | 1.9 |
| dpdt_matched | dpdt_matched_dcbias | 4 | 11.1 |
| dpdt_matched | dpdt_matched_p1db | 8 | 17.2 |
| dpdt_matched | dpdt_matched_sparam | 4 | 0.2 |
| dpdt_matched | faults, rebuilt and rerun | 1 | 0.3 |
| dpdt_matched | whole configuration, CPU (8.2 min wall) | | 30.9 |
| dpdt_top | dpdt_function | 1 | 0.6 |
| dpdt_top | whole configuration, CPU (0.8 min wall) | | 1.6 |
| spdt | dcbias | 4 | 6.0 |
| spdt | function | 4 | 3.7 |
| spdt | idle | 1 | 0.0 |
| spdt | model | 4 | 8.4 |
| spdt | p1db | 14 | 16.2 |
| spdt | sparam | 4 | 0.1 |
| spdt | switching | 14 | 9.2 |
| spdt | faults, rebuilt and rerun | 2 | 1.1 |
| spdt | whole configuration, CPU (11.9 min wall) | | 45.0 |
| spdt_matched | ant_mismatch | 4 | 0.5 |
| spdt_matched | spdt_matched_dcbias | 4 | 2.2 |
| spdt_matched | spdt_matched_p1db | 4 | 3.9 |
| spdt_matched | spdt_matched_sparam | 4 | 0.1 |
| spdt_matched | faults, rebuilt and rerun | 1 | 0.1 |
| spdt_matched | whole configuration, CPU (2.0 min wall) | | 7.0 |
| spdt_top | function | 1 | 1.2 |
| spdt_top | whole configuration, CPU (1.3 min wall) | | 1.5 |
| sw_core | core_sparam | 4 | 0.0 |
| sw_core | faults, rebuilt and rerun | 1 | 0.1 |
| sw_core | whole configuration, CPU (0.6 min wall) | | 0.7 |
| all configurations | CPU | | 183.5 |
| make test | CPU (30.7 min wall) | | 188.3 |

The sixth, of eb64e21 (documents, and the first clean-clone run since the file readers of
meas/read.tcl in a3150d7), ended SIGNOFF PASS on all ten configurations and passed the 211 unit
tests and the Touchstone check, with make test at 28 min 56 s and 176.7 CPU-minutes. It was the
first run after the machine started. Two more clean-clone runs followed one after the other on the
same machine, each with an empty HOME and nothing else running: a3150d7 took 26 min 48 s and 165.2
CPU-minutes, and a1b45d4, whose sources differ from it in documents alone, took 27 min 28 s and
167.9 CPU-minutes (1.016 times as much). Both ended SIGNOFF PASS on all ten configurations and
passed the unit tests and the Touchstone check (24 files, 92 figures within 0.01 dB). The 30
minutes hold in these three runs, but ci_wall_time stays in signoff/pending, because the same
decks took 30 min 45 s in the run of 812df03, on a machine then running about a third slower. The
table of a1b45d4's run:

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| ctrl_driver | driver_load | 4 | 0.6 |
| ctrl_driver | whole configuration, CPU (0.3 min wall) | | 0.7 |
| dpdt | dpdt_dcbias | 4 | 19.1 |
| dpdt | dpdt_function | 4 | 5.7 |
| dpdt | dpdt_gates | 14 | 3.7 |
| dpdt | dpdt_idle | 1 | 0.2 |
| dpdt | dpdt_model | 4 | 23.5 |
| dpdt | dpdt_p1db | 8 | 17.5 |
| dpdt | dpdt_sparam | 4 | 0.4 |
| dpdt | dpdt_switching | 4 | 7.7 |
| dpdt | faults, rebuilt and rerun | 2 | 3.0 |
| dpdt | whole configuration, CPU (21.6 min wall) | | 81.2 |
| dpdt_core | dpdt_core_sparam | 4 | 0.1 |
| dpdt_core | faults, rebuilt and rerun | 1 | 0.2 |
| dpdt_core | whole configuration, CPU (1.5 min wall) | | 2.0 |
| dpdt_driver | dpdt_driver_gates | 4 | 3.6 |
| dpdt_driver | whole configuration, CPU (1.3 min wall) | | 4.3 |
| dpdt_matched | dpdt_ant_mismatch | 8 | 1.4 |
| dpdt_matched | dpdt_matched_dcbias | 4 | 8.8 |
| dpdt_matched | dpdt_matched_p1db | 8 | 12.3 |
| dpdt_matched | dpdt_matched_sparam | 4 | 0.1 |
| dpdt_matched | faults, rebuilt and rerun | 1 | 0.2 |
| dpdt_matched | whole configuration, CPU (6.2 min wall) | | 23.0 |
| dpdt_top | dpdt_function | 1 | 0.6 |
| dpdt_top | whole configuration, CPU (0.8 min wall) | | 1.5 |
| spdt | dcbias | 4 | 6.0 |
| spdt | function | 4 | 3.7 |
| spdt | idle | 1 | 0.1 |
| spdt | model | 4 | 7.1 |
| spdt | p1db | 14 | 16.4 |
| spdt | sparam | 4 | 0.2 |
| spdt | switching | 14 | 8.9 |
| spdt | faults, rebuilt and rerun | 2 | 0.9 |
| spdt | whole configuration, CPU (11.5 min wall) | | 43.1 |
| spdt_matched | ant_mismatch | 4 | 0.3 |
| spdt_matched | spdt_matched_dcbias | 4 | 1.6 |
| spdt_matched | spdt_matched_p1db | 4 | 3.6 |
| spdt_matched | spdt_matched_sparam | 4 | 0.1 |
| spdt_matched | faults, rebuilt and rerun | 1 | 0.1 |
| spdt_matched | whole configuration, CPU (1.6 min wall) | | 5.7 |
| spdt_top | function | 1 | 1.1 |
| spdt_top | whole configuration, CPU (1.1 min wall) | | 1.3 |
| sw_core | core_sparam | 4 | 0.1 |
| sw_core | faults, rebuilt and rerun | 1 | 0.1 |
| sw_core | whole configuration, CPU (0.5 min wall) | | 0.6 |
| all configurations | CPU | | 163.5 |
| make test | CPU (27.5 min wall) | | 167.9 |

What made the run of 9b74839 cheaper than that of 3cb0ffa (183.0 CPU-minutes, 39 min 48 s), with the matched
configurations' 33.0 CPU-minutes added:

| Change | Bench | Before (minutes) | After (minutes) | Figure before / after |
|---|---|---|---|---|
| DC read at 200 ns in place of 400 ns, once the 20 ns windows had settled to 0.01 mV | spdt dcbias, 4 runs | 13.7 | 5.0 | dc_rf 13.7 / 13.717 mV (ff_hot) |
| DC read at 120 ns in place of 240 ns, abstol 100 pA in place of 10 pA | dpdt_dcbias, 4 runs | 41.2 | 13.1 | dc_rf 5.32 / 5.3187 mV (ff_hot) |
| coarse steps of the P1dB staircase from 15 dBm in place of 5 dBm | spdt p1db, 14 runs | 32.2 | 13.6 | P1dB 24.48 / 24.482 dBm (ff_hot) |
| the same | dpdt_p1db, 8 runs | 32.6 | 15.4 | P1dB 23.92 / 23.919 dBm (ff_hot) |
| two configurations at a time, the longest first | whole of CI | 39 min 48 s wall | 23 min 54 s wall | |

The "before" minutes are those of the CI run of 4ab60fd, whose machine also ran other work. The
gain moved 0.035 dB from 4 to 15 dBm at ff_hot, so no coarse step below 15 dBm ever caught a
change, and every staircase still checks its first coarse step against the reference. The
windowed DC means behind the shorter DC runs are in the benches' comments.

The previous tables follow.

The CI run of 4ab60fd, the first with the DPDT drawn (41 min 20 s and 167.0 CPU-minutes, other
work on the machine):

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| ctrl_driver | driver_load | 4 | 0.8 |
| ctrl_driver | whole configuration, CPU (0.3 min wall) | | 0.9 |
| dpdt | dpdt_dcbias | 4 | 41.2 |
| dpdt | dpdt_function | 4 | 6.5 |
| dpdt | dpdt_gates | 14 | 5.3 |
| dpdt | dpdt_idle | 1 | 0.2 |
| dpdt | dpdt_model | 4 | 24.6 |
| dpdt | dpdt_p1db | 8 | 32.6 |
| dpdt | dpdt_sparam | 4 | 0.2 |
| dpdt | dpdt_switching | 4 | 11.1 |
| dpdt | faults, rebuilt and rerun | 2 | 2.7 |
| dpdt | whole configuration, CPU (18.9 min wall) | | 95.8 |
| dpdt_core | dpdt_core_sparam | 4 | 0.1 |
| dpdt_core | faults, rebuilt and rerun | 1 | 0.3 |
| dpdt_core | whole configuration, CPU (1.6 min wall) | | 2.1 |
| dpdt_driver | dpdt_driver_gates | 4 | 2.5 |
| dpdt_driver | whole configuration, CPU (0.9 min wall) | | 3.6 |
| dpdt_top | dpdt_function | 1 | 0.7 |
| dpdt_top | whole configuration, CPU (0.9 min wall) | | 1.6 |
| spdt | dcbias | 4 | 13.7 |
| spdt | function | 4 | 5.3 |
| spdt | idle | 1 | 0.1 |
| spdt | model | 4 | 13.3 |
| spdt | p1db | 14 | 32.2 |
| spdt | sparam | 4 | 0.2 |
| spdt | switching | 14 | 15.1 |
| spdt | faults, rebuilt and rerun | 2 | 0.9 |
| spdt | whole configuration, CPU (13.3 min wall) | | 57.0 |
| spdt_top | function | 1 | 1.1 |
| spdt_top | whole configuration, CPU (1.2 min wall) | | 1.4 |
| sw_core | core_sparam | 4 | 0.0 |
| sw_core | faults, rebuilt and rerun | 1 | 0.1 |
| sw_core | whole configuration, CPU (0.8 min wall) | | 0.9 |
| all configurations | CPU | | 163.4 |
| make test | CPU (41.3 min wall) | | 167.0 |

The DPDT's configurations took 103.1 CPU-minutes, the SPDT's 60.2. The largest single figures are
the DPDT's dcbias (41.2 minutes, 2 x 240 ns at reltol 1e-5 a corner), its p1db over 8 runs and its
model bench, whose own staircases and switching deck take about 6 minutes a corner. The CI run of
08b5d58 gives the SPDT alone, before the DPDT was drawn:

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| spdt | dcbias | 4 | 12.2 |
| spdt | p1db | 14 | 17.1 |
| spdt | model | 4 | 6.8 |
| spdt | switching | 14 | 8.3 |
| spdt | whole configuration, CPU (9.1 min wall) | | 46.1 |
| make test | CPU (13.6 min wall) | | 61.1 |

The SPDT's own figures rose from 46.1 to 57.0 CPU-minutes between the two runs with no change to
its circuits or benches, which we put down to the shared cores.

A second clean-clone CI run, of 3cb0ffa (documents, plots and the datasheet's plotting changed since 4ab60fd), ended SIGNOFF PASS
on all eight configurations in 39 min 48 s and 183.0 CPU-minutes (dpdt 114.0, 20.9 minutes of wall
time; spdt 54.5), with the DPDT's crossings running beside it for its first 20 minutes or so. The
CPU budget holds (under 200, about 92 minutes on two cores), but the 30 minutes on 8 cores is not
met in either run: the dpdt configuration alone takes about 20 minutes of wall time, its dcbias
and model runs being the longest, and CI as a whole about 40. It stood as unmet in
signoff/pending until the run of 9b74839 above.

Before the DPDT was drawn, in the CI run of 08b5d58:

The SPDT's four configurations took 48.5 CPU-minutes against 145.8 in the same kind of run of
492d6d9 on this machine (23 min 58 s of wall time; the figure of 183 CPU-minutes came from a run
with other work on its machine). The DPDT took 11.5. The largest single figure is the SPDT's p1db
over 14 runs, then the DC of the RF nodes, whose tighter tolerance costs nothing in run time.

| Bench | 492d6d9 (minutes) | 08b5d58 (minutes) | What changed |
|---|---|---|---|
| spdt p1db, 14 runs | 85.4 | 17.1 | 2 dB steps to 0.2 dB of compression, then 0.5 dB: 18 or 19 steps instead of 42 to 44; couplings under 0.01 fF grounded |
| spdt model, 4 runs | 33.6 | 6.8 | the transistors' staircase takes the reference step and then steps finely from 1 dB under the model's point: six or seven steps |
| spdt switching, 14 runs | 9.8 | 8.3 | couplings grounded |
| spdt dcbias, 4 runs | 8.9 | 12.2 | reltol 1e-5 (Design failures); alone it runs in 109 s against 126 s |
| spdt function, 4 runs | 4.0 | 3.1 | couplings grounded |

## Cuts tried

Each was timed on one bench at one corner with `signoff sim ... --samples 0 -j 1`, both sides of a
comparison run at once so that they shared the machine's load:

| Cut | Bench | CPU before / after | Figure before / after | Kept |
|---|---|---|---|---|
| couplings between nets under 0.01 fF to vss in the merged core | p1db and switching at ff_hot | 139 / 107 s | P1dB 24.4842 / 24.4817 dBm, t_switch and gap equal to 0.1 ps | yes |
| couplings under 0.1 fF, and under 1 fF | sparam at every corner | | rl_ant_tx moved up to -0.18 dB and -1.05 dB | no |
| only the ports and the stop test saved (14 vectors fewer) | p1db at ff_hot | 63.8 / 63.9 s | equal | no |
| gear in place of the trapezoidal rule | p1db at ff_hot | 63.8 / 64.9 s | -0.0009 dB | no |
| KLU | sparam at tt | 6.3 / 12.6 s | il_tx +0.0002 dB | no |
| no KLU | idle at tt | 7.4 / 10.5 s | equal | KLU kept |

The p1db staircase's cost is set by its steps. Each holds 60 carrier periods, five of the bodies'
time constants (DR3), at 1/80 of a period, because 1/40 read the gain 0.02 dB low. The coarse
steps below the knee and the model bench's jump to the knee keep both, and every step still
passes the settling check.

## Locked figures against the run of 492d6d9

Every locked row of the SPDT, at every corner and sample, in the CI run of 492d6d9 in a clean
clone on this machine and in the CI run of 08b5d58. A row in dB may move 0.02 dB and a time
0.05 ns. The table is written by `tclsh datasheet/figure_change.tcl signoff/spdt.limits.toml
BEFORE AFTER` from the two runs' build/signoff/spdt/spec/values.csv. All are extracted.

| Row | Where | Before | After | Change | Bound | |
|---|---|---|---|---|---|---|
| il_tx | tt | 0.719842 dB | 0.719915 | +0.0001 | 0.02 | within |
| il_tx | ss_hot | 0.83291 dB | 0.833 | +0.0001 | 0.02 | within |
| il_tx | ss_cold | 0.703988 dB | 0.704071 | +0.0001 | 0.02 | within |
| il_tx | ff_hot | 0.809817 dB | 0.809878 | +0.0001 | 0.02 | within |
| il_rx | tt | 1.07372 dB | 1.07386 | +0.0001 | 0.02 | within |
| il_rx | ss_hot | 1.24464 dB | 1.2448 | +0.0002 | 0.02 | within |
| il_rx | ss_cold | 1.05148 dB | 1.05163 | +0.0002 | 0.02 | within |
| il_rx | ff_hot | 1.20299 dB | 1.20312 | +0.0001 | 0.02 | within |
| iso_tx | tt | 40.6793 dB | 40.6851 | +0.0058 | 0.02 | within |
| iso_tx | ss_hot | 38.4602 dB | 38.4657 | +0.0055 | 0.02 | within |
| iso_tx | ss_cold | 40.447 dB | 40.4526 | +0.0056 | 0.02 | within |
| iso_tx | ff_hot | 40.1402 dB | 40.1463 | +0.0061 | 0.02 | within |
| rl_ant_tx | tt | 21.4572 dB | 21.4447 | -0.0125 | 0.02 | within |
| rl_ant_tx | ss_hot | 20.4999 dB | 20.4895 | -0.0104 | 0.02 | within |
| rl_ant_tx | ss_cold | 21.2773 dB | 21.2651 | -0.0122 | 0.02 | within |
| rl_ant_tx | ff_hot | 21.3843 dB | 21.3724 | -0.0119 | 0.02 | within |
| rl_ant_rx | tt | 17.7616 dB | 17.7548 | -0.0068 | 0.02 | within |
| rl_ant_rx | ss_hot | 16.9021 dB | 16.8963 | -0.0058 | 0.02 | within |
| rl_ant_rx | ss_cold | 17.5689 dB | 17.5623 | -0.0066 | 0.02 | within |
| rl_ant_rx | ff_hot | 17.742 dB | 17.7354 | -0.0066 | 0.02 | within |
| p1db | tt | 25.2431 dBm | 25.2347 | -0.0084 | 0.02 | within |
| p1db | ss_hot | 25.4211 dBm | 25.4076 | -0.0135 | 0.02 | within |
| p1db | ss_cold | 25.2292 dBm | 25.2201 | -0.0091 | 0.02 | within |
| p1db | ff_hot | 24.4907 dBm | 24.4817 | -0.0090 | 0.02 | within |
| p1db_mismatch | ff_hot sample 1 | 24.4866 dBm | 24.4779 | -0.0087 | 0.02 | within |
| p1db_mismatch | ff_hot sample 2 | 24.4926 dBm | 24.4848 | -0.0078 | 0.02 | within |
| p1db_mismatch | ff_hot sample 3 | 24.4908 dBm | 24.4832 | -0.0076 | 0.02 | within |
| p1db_mismatch | ff_hot sample 4 | 24.4909 dBm | 24.4828 | -0.0081 | 0.02 | within |
| p1db_mismatch | ff_hot sample 5 | 24.4785 dBm | 24.4699 | -0.0086 | 0.02 | within |
| p1db_mismatch | ff_hot sample 6 | 24.4874 dBm | 24.4789 | -0.0085 | 0.02 | within |
| p1db_mismatch | ff_hot sample 7 | 24.4982 dBm | 24.4894 | -0.0088 | 0.02 | within |
| p1db_mismatch | ff_hot sample 8 | 24.4993 dBm | 24.4905 | -0.0088 | 0.02 | within |
| p1db_mismatch | ff_hot sample 9 | 24.4984 dBm | 24.4907 | -0.0077 | 0.02 | within |
| p1db_mismatch | ff_hot sample 10 | 24.4954 dBm | 24.4867 | -0.0087 | 0.02 | within |
| t_switch | tt | 11.5566 ns | 11.5574 | +0.0008 | 0.05 | within |
| t_switch | ss_hot | 14.5012 ns | 14.5016 | +0.0004 | 0.05 | within |
| t_switch | ss_cold | 16.1081 ns | 16.1082 | +0.0001 | 0.05 | within |
| t_switch | ff_hot | 10.9897 ns | 10.9897 | +0.0000 | 0.05 | within |
| i_static | tt | 0.00331638 uA | 0.00331638 | +0.0000 |  |  |
| function_tt | tt | 4  | 4 | +0.0000 | 0 | within |
| function | tt | 4  | 4 | +0.0000 | 0 | within |
| function | ss_hot | 4  | 4 | +0.0000 | 0 | within |
| function | ss_cold | 4  | 4 | +0.0000 | 0 | within |
| function | ff_hot | 4  | 4 | +0.0000 | 0 | within |
| model_p1db | tt | 0.27599 dB | 0.290629 | +0.0146 | 0.02 | within |
| model_p1db | ss_hot | 0.147807 dB | 0.15032 | +0.0025 | 0.02 | within |
| model_p1db | ss_cold | 0.232531 dB | 0.226505 | -0.0060 | 0.02 | within |
| model_p1db | ff_hot | 0.229325 dB | 0.220472 | -0.0089 | 0.02 | within |

The compression points moved by -0.008 to -0.014 dB, of which about -0.007 dB came with the
staircase's new stepping (each level now set at a pause a quarter period before its step's end)
and the rest with the grounded couplings. The model's error at tt moved by +0.015 dB, because its
fit on the core alone moved with the couplings. Return loss in TX mode moved by up to -0.013 dB
with the couplings.
