# Envelope model

models/spdt.sv is a real-number SystemVerilog model of the whole switch for the chip's own
simulations. It works on envelopes, in peak volts at the carrier: `tx` and `ant` are the
open-circuit peaks of 50 ohm sources at TX and ANT, and `ant_out` and `rx_out` are the peaks
across the ANT load and at RX. MODE is a logic input, 1 for TX.

## Equations

Each path has an on-factor k between 0 and 1, and its gain moves between its off and on values:

    g_tx  = G_TX_OFF + (G_TX_ON - G_TX_OFF) k_tx
    g_rx  = G_RX_OFF + (G_RX_ON - G_RX_OFF) k_rx
    g_iso = G_ISO_RX + (G_ISO_TX - G_ISO_RX) k_tx

    ant_out = rapp(g_tx tx),   rapp(v) = v / (1 + (v / VSAT)^(2P))^(1 / 2P)
    rx_out  = g_rx ant + g_iso tx

The TX leak into RX is added in phase, its worst case. After a MODE edge the path that turns off
drops to k = 0 at its break time, and the path that turns on follows k = 1 - exp(-(t - make) / tau)
from its make time. Rise (RX to TX) and fall (TX to RX) have their own break, make and tau. The first
known MODE is taken as settled, and an unknown MODE holds both paths where they are, with a warning.

| Parameter | Meaning |
|---|---|
| G_TX_ON, G_TX_OFF | TX to ANT voltage gain in TX and in RX mode |
| G_RX_ON, G_RX_OFF | ANT to RX voltage gain in RX and in TX mode |
| G_ISO_TX, G_ISO_RX | TX to RX voltage gain in TX and in RX mode |
| VSAT, P | Rapp saturation (V peak at ANT) and smoothness of the TX path |
| BREAK_RISE, MAKE_RISE, TAU_RISE | RX to TX edge, ns from the MODE edge |
| BREAK_FALL, MAKE_FALL, TAU_FALL | TX to RX edge, ns from the MODE edge |

The parameters are read from a package `spdt_parameters`. models/spdt_parameters.sv holds the
typical corner's set. It is written by the model bench, never by hand, and `make model-parameters`
copies it from a run of the bench at tt.

## Fitting

The model bench (benches/model.tcl, the command bench `model` of signoff/spdt.toml) fits one
package at each corner from simulations of the drawn blocks at that corner, then runs the model in
Icarus and compares its input P1dB with the transistors'. It runs four ngspice decks in its run
folder, each on the corner's models and the extracted sw_core and ctrl_driver:

| Deck | What it gives |
|---|---|
| benches/core_sp.spice | sw_core alone with DC controls, S-parameters at 2.45 GHz in both modes: every G is the |S|/2 of its path (the voltage from a 50 ohm source's EMF to a 50 ohm load) |
| benches/core_am.spice | sw_core alone in TX mode, a coarse staircase from 16 dBm in 1 dB steps to 2 dB of compression: VSAT and P |
| benches/switching.spice | the whole switch's switching transient: break, make and tau of each edge |
| benches/p1db.spice | the whole switch's P1dB staircase, the figure the model is judged against: the 4 dBm reference step, then 0.5 dB steps from 1 dB under the fitted model's own 1 dB point, on the p1db bench's grid, until one step past 1 dB of compression |

VSAT and P come from a least-squares fit of the Rapp curve to the coarse staircase's gains in dB,
with the small-signal gain left free so that only the curve's shape is fitted. The search runs on
a logarithmic grid, refined three times, and fails if the best point lies on the grid's edge. Break
and make are the times, from the MODE edge, at which the last gate of the path turning off falls
through 0.3 V and the first gate of the path turning on rises through it (the switching bench's
break-before-make threshold, so the model keeps the gates' gap). tau then puts the model's 90 %
point at the transistors' own: tau = (t90 - make) / ln 10. The shape between make and t90 is
the model's, not the transistors'. The fit and the strict reader of the model's output are in
meas/model_fit.tcl, and the edge times in meas/edges.tcl, which the switching bench's post script
uses too. Their known-answer tests are in tests/model_fit.test.

The model is compiled with the corner's package and models/spdt_sweep.sv, which drives it up a
staircase from 4 to 30 dBm in 0.5 dB steps and writes its AM-AM curve, and then toggles MODE 40
times at 100 ns with 0 dBm at TX and -20 dBm at ANT. The model's 1 dB point then sets where the
transistors' staircase steps finely, so the whole switch runs six or seven power steps instead of
forty-three. Its jump from 4 dBm to the first fine step is held 60 periods, as every step, and must
pass the same settling check (two windows within 0.02 dB). Both P1dB figures come from the same
search (meas::compression_point). The bench prints the model_p1db row's figure
p1db_error_db, both P1dB figures and every fitted parameter. It exits non-zero when a deck fails
or prints an error, when the core alone or either P1dB curve never reaches its 1 dB point, and when
the model writes anything but finite numbers.

A run leaves in its folder the package (spdt_parameters.sv), the transistors' and the model's gain
curves (am_am_transistors.dat and am_am_model.dat, columns pin_dbm and gain_db) and the model's long
switching record (model_switching.dat). The long record comes from the model alone: a transistor
run of 4 us would not fit in CI.

The figures below come from `signoff sim signoff/spdt.toml model --corner tt,ss_hot,ss_cold,ff_hot
--samples 0 -j 4` on revision 414be2c, with the extracted blocks. The committed typical set is the
tt run's package.

| Corner | P1dB, transistors | P1dB, model | Error (limit 1 dB) | VSAT | P | Fit rms | G_TX_ON | Break / make / tau, RX to TX | Break / make / tau, TX to RX |
|---|---|---|---|---|---|---|---|---|---|
| tt | 25.24 dBm | 24.97 dBm | 0.28 dB | 8.04 V | 1.24 | 0.033 dB | -0.72 dB | 4.86 / 8.55 / 0.99 ns | 5.07 / 8.74 / 1.22 ns |
| ss_hot | 25.42 dBm | 25.27 dBm | 0.15 dB | 7.91 V | 1.30 | 0.039 dB | -0.83 dB | 5.16 / 9.92 / 1.27 ns | 5.39 / 10.31 / 1.82 ns |
| ss_cold | 25.23 dBm | 25.00 dBm | 0.23 dB | 7.87 V | 1.28 | 0.052 dB | -0.70 dB | 4.68 / 10.96 / 1.51 ns | 4.92 / 11.45 / 2.02 ns |
| ff_hot | 24.49 dBm | 24.26 dBm | 0.23 dB | 7.14 V | 1.28 | 0.027 dB | -0.81 dB | 4.37 / 7.82 / 1.04 ns | 4.47 / 7.98 / 1.31 ns |

The model's 1 dB point lies 0.15 to 0.28 dB below the transistors' at every corner. Most of that
is the Rapp form: its knee is softer than the switch's, whose gain holds flat to about 18 dBm and
then falls faster, so a fit that follows the curve up to 2 dB of compression passes the 1 dB level
a little early (doc/gain.png). The core alone, with its controls held at DC, is not the cause: at
tt its gain matches the whole switch's to 0.002 dB at every step from 16 to 25 dBm. With the
transistors' staircase stepping finely only near the model's point, a run at ff_hot took 2.3
CPU-minutes (`signoff sim signoff/spdt.toml model --corner ff_hot --samples 0 -j 1` on revision
3dd955a) against about 8, and gave a transistor P1dB of 24.484 dBm against the full staircase's
24.491 dBm on the table's revision; the CPU table of each CI run is in doc/compute.md.

## Testbench

models/spdt_tb.sv checks the model alone on round test parameters (tests/cases/spdt_parameters.sv),
and `make model-test` runs it in Icarus as part of `make test`. It checks the small-signal gains
in TX mode, a gain that falls at every step of a 40-step drive ramp and ends more than 1 dB down,
both MODE edges (each path before and after its break, the new path still off before its make, 90 %
of the new envelope at make + tau ln 10 within 0.12 ns), and that neither output is ever non-finite
after MODE is driven. Three edited copies of the model (tau doubled, the TX-to-RX edge given the
rise's make time, the Rapp output doubled) were run against it once, and each failed it.

## Time steps and simulation speed

The model only does work when something changes. It evaluates its equations at every change of
MODE, `tx` or `ant`, and after a MODE edge it also steps by STEP (50 ps) until the path turning off
has broken and the on-factor of the path turning on has reached 1.0 exactly. In double precision
1 - exp(-x) rounds to 1 at x = 37.4, so at tt an RX to TX edge takes 915 steps (45.75 ns) and a TX
to RX edge 1,090 steps (54.5 ns). With the switch idle no event is scheduled at all, and the
outputs hold their last value. One step is also taken at STEP after time 0, to catch inputs that
were set at time 0 before the model's `always` block was waiting.

The steps fall on multiples of STEP from time 0, wherever the edge falls. This is the grid of the
polling model of revision 492d6d9 (`always #(STEP)`), and it keeps the outputs identical to that
model's at every instant. A grid started at the edge would give the same records in spdt_sweep,
whose edges lie on the grid, but it moves the times at which spdt_tb sees its crossings, because
spdt_tb's edges do not. STEP must be a whole number of picoseconds, the timescale's precision, to
which the simulator rounds every delay. While MODE is unknown
the model now warns once per input change instead of once per step.

We checked the identity by running both models on the same stimuli, with the old model taken from
git, on both parameter sets (models/spdt_parameters.sv and tests/cases/spdt_parameters.sv):

    git show 492d6d9:models/spdt.sv > build/model_work/spdt_old.sv
    iverilog -g2012 -o sweep PARAMETERS MODEL models/spdt_sweep.sv
    vvp -n sweep +am=am_am.dat +record=switching.dat
    iverilog -g2012 -o tb PARAMETERS MODEL models/spdt_tb.sv
    vvp -n tb > tb.log
    cmp OLD/am_am.dat NEW/am_am.dat        (and switching.dat, tb.log)

Every pair was identical under cmp: the AM-AM file (53 points), the switching record (16,000
samples) and spdt_tb's printout, including its finish time. spdt_tb was also compiled with a
probe module (`-s spdt_tb -s probe`) that wrote the bit patterns of `ant_out` and `rx_out` at every
change and at every picosecond, and these were identical too (1,561 and 1,874 changes). A further
stimulus of 3,000 random events (off-grid MODE edges, edges while a path is turning on, unknown
MODE, steps of `tx` and `ant`) gave identical outputs at all 893,659 changes. Note that spdt_tb is
written for the round set, and on the typical set it fails its check that 10 V compresses the gain
by more than 1 dB (0.78 dB, since VSAT is 8 V), with both models alike.

`make model-speed` compiles models/spdt_speed.sv with the typical set, drives constant tones
(0 dBm at TX, -20 dBm at ANT) and puts a MODE edge in the middle of every period. The idle case has
a 100 us period and the busy case 10 us, each 1,000 edges long (100 ms and 10 ms simulated, about
5 CPU s each, against the 10 ms resolution of /usr/bin/time). It prints each vvp run's user plus
system CPU time and its CPU seconds per simulated millisecond, and gates nothing. The old model was
timed with the same module on 1 ms of each case, because it needs over a minute per millisecond:

    iverilog -g2012 -o build/model_work/spdt_speed_old models/spdt_parameters.sv \
        build/model_work/spdt_old.sv models/spdt_speed.sv
    /usr/bin/time -f "%U %S" vvp -n build/model_work/spdt_speed_old +activity=idle +edges=10
    /usr/bin/time -f "%U %S" vvp -n build/model_work/spdt_speed_old +activity=busy +edges=100

| Model | CPU s per ms, idle (MODE edge every 100 us) | CPU s per ms, busy (every 10 us) | From |
|---|---|---|---|
| Polling, every 50 ps | 76.6 | 82.5 | the commands above, 1 ms each |
| Event-driven | 0.050 | 0.59 | `make model-speed`, 100 ms and 10 ms |
| Ratio | 1,540 | 140 | |

The event-driven model's cost is now about 5 ms of CPU per MODE edge and nothing in between, so it
scales with the number of edges rather than with the simulated time.

## DPDT

models/dpdt.sv is the DPDT's envelope model, built the same way as the SPDT's. It carries the
voltage gain between every pair of its four RF ports in each of the four states, compresses both
TX paths, and times every move of MODE and SEL. It evaluates on every input change and steps by
STEP (50 ps) only while a path is turning on, on multiples of STEP from time 0.

| Port | Direction | Meaning |
|---|---|---|
| `mode`, `sel` | in, logic | MODE (1 = TX) and SEL (0 = ANT1) |
| `tx`, `ant1`, `ant2` | in, real | open-circuit peaks of the 50 ohm sources at TX, ANT1 and ANT2 |
| `ant1_out`, `ant2_out` | out, real | peaks across the antenna loads |
| `rx_out` | out, real | peak at RX |

Like the SPDT's model it has no supply pins, and the outputs carry what the switch passes from the
other ports, not a port's reflection of its own source.

### Equations

The six port pairs are TX_ANT1, TX_ANT2, ANT1_RX, ANT2_RX, TX_RX and ANT1_ANT2. In a settled
state each pair q has its state's gain G_q, and

    ant1_out = rapp1(g_TX_ANT1 tx) + g_ANT1_ANT2 ant2
    ant2_out = rapp2(g_TX_ANT2 tx) + g_ANT1_ANT2 ant1
    rx_out   = g_ANT1_RX ant1 + g_ANT2_RX ant2 + g_TX_RX tx

    rappk(v) = v / (1 + (v / VSAT_ANTk)^(2 P_ANTk))^(1 / (2 P_ANTk))

The leaks into RX add in phase, their worst case. A move starts from the gains g0 that stand at
its pin edge. A gain whose new state's value is lower holds g0 until the move's break time and
then drops to it. A gain whose new value is higher follows

    g = g0 + (G_q - g0) (1 - exp(-(t - make) / tau))

from the move's make time. So in the gap between break and make every pair sits at the lower of
its two values, which is the switch's break-before-make seen from the ports. For example, in the
move tx1 to tx2 TX_ANT1 drops from its through gain to its idle-antenna leak at BREAK_SEL_TX, and
TX_ANT2 rises from its leak to its through gain from MAKE_SEL_TX on.

A move that changes MODE takes the MODE edge's timing (rise for RX to TX, fall for TX to RX),
whether SEL moves with it or not, and a move of SEL alone takes the timing of the mode it stays
in. Pins that change at the same time in two steps (MODE, then SEL a delta later) make one move.
The first known state is taken as settled. While MODE or SEL is unknown (X or Z) every gain holds
and the model warns; when both are known again, a return to the pins of the move under way resumes
that move, and other pins start a new move from the held gains.

| Parameter | Meaning |
|---|---|
| G_TX_ANT1_TX1 ... G_ANT1_ANT2_RX2 | gain of each pair in each state (24 in all), as G_PAIR_STATE, each the |S|/2 of the core at 2.45 GHz |
| VSAT_ANT1, P_ANT1 | Rapp saturation (V peak at ANT1) and smoothness of TX to ANT1 |
| VSAT_ANT2, P_ANT2 | the same for TX to ANT2 |
| BREAK_MODE_RISE, MAKE_MODE_RISE, TAU_MODE_RISE | RX to TX, ns from the MODE edge |
| BREAK_MODE_FALL, MAKE_MODE_FALL, TAU_MODE_FALL | TX to RX, ns from the MODE edge |
| BREAK_SEL_TX, MAKE_SEL_TX, TAU_SEL_TX | SEL edge in TX mode, ns from the SEL edge |
| BREAK_SEL_RX, MAKE_SEL_RX, TAU_SEL_RX | SEL edge in RX mode, ns from the SEL edge |

The parameters come from the package `dpdt_parameters`. models/dpdt_parameters.sv holds the
typical set, written by the model bench at tt and copied beside the model by `make
model-parameters-dpdt`.

### Fitting

The command bench dpdt_model (benches/dpdt_model.tcl, in signoff/dpdt.toml) fits one package at
each corner and compares the model's P1dB with the transistors' on both TX paths. Like the SPDT's
bench it writes its decks into its run folder behind $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so it
simulates whatever cells the configuration lists. It reads only dpdt_core's ports and the arm
gates under the arm instances, as the DPDT's timing benches do.

| Deck | Runs | What it gives |
|---|---|---|
| benches/dpdt_core_sp.spice | 1 | dpdt_core alone with its enables at DC, S-parameters at 2.45 GHz in the four states: the 24 gains |
| benches/dpdt_core_am.spice | 2 | dpdt_core alone in tx1 and in tx2, a 4 dBm reference, 2 dB steps from 13 dBm to 0.4 dB of compression, then 0.5 dB steps to one step past 0.9 dB: VSAT and P of each path |
| benches/dpdt_gates.spice | 1 | the timing bench's twelve moves without tones: each move's break and make at the arm gates |
| benches/dpdt_switching.spice | 1 | the timing bench's twelve moves with tones: each move's 90 % time at its new path |
| benches/dpdt_p1db.spice | 2 | the whole DPDT's staircase to ANT1 and to ANT2: the 4 dBm reference, then 0.5 dB steps from 1 dB under the model's own 1 dB point until one step past 1 dB |

The Rapp fit is the SPDT's (meas::fit_rapp). The core alone is stopped one step past 0.9 dB of
compression, because one step further its transient stopped at ss_cold (Design failures), so the
model's 1 dB point is a tenth of a dB of extrapolation. Break and make of a move are the last gate
of the arms that it turns off falling through 0.3 V and the first gate of those that it turns on
rising through it, as the bbm_gap row takes them. Each timing class takes the mean break, make and
90 % time of its moves (four MODE rises, four MODE falls, two SEL edges in each mode), and tau puts
the model's 90 % point on that mean: tau = (t90 - make) / ln 10. The bench prints each class's
spread, the largest distance of one of its moves' 90 % time from the mean. The moves and their
timing are read by meas/dpdt.tcl, which the timing benches' post script uses too, and the class fit
is tested in tests/dpdt_model_fit.test.

The model is compiled with the corner's package and models/dpdt_sweep.sv, which drives a staircase
from 4 to 30 dBm in 0.5 dB steps in tx1 and in tx2, and then makes the twelve moves three times,
100 ns apart, with 0 dBm at TX, -20 dBm at ANT1 and -26 dBm at ANT2. The bench prints the row's
figure p1db_error_db, the larger error of the two paths, each path's P1dB from both sides, the
fitted parameters, the through gains and the worst leaks in dB, and every class's timing. It exits
non-zero when a deck fails, when a curve never reaches its compression, when a move is missing or
made twice, and when the model writes anything but finite numbers. A run leaves in its folder the
package, both gain curves of each path (am_am_model.dat, am_am_transistors_ant1.dat and
am_am_transistors_ant2.dat) and the model's record of the moves (model_switching.dat).

### Model against the drawn blocks

With the core and the decoder drawn, the bench reads their merged extractions through
$SIGNOFF_NETLIST without a change. The figures come from `signoff run signoff/dpdt.toml` in the
CI run of 4ab60fd, which ended SIGNOFF PASS, extracted. The two paths agree within 0.01 dB, so
each corner shows ANT1.

| Corner | P1dB, transistors | P1dB, model | Error (limit 1 dB, goal 0.5) | VSAT | P | Fit rms | TX to ANT gain |
|---|---|---|---|---|---|---|---|
| tt | 24.57 dBm | 24.53 dBm | 0.040 dB | 5.76 V | 1.67 | 0.011 dB | -1.35 dB |
| ss_hot | 25.19 dBm | 25.21 dBm | 0.019 dB | 6.26 V | 1.62 | 0.008 dB | -1.46 dB |
| ss_cold | 24.98 dBm | 25.04 dBm | 0.072 dB | 5.81 V | 1.84 | 0.011 dB | -1.32 dB |
| ff_hot | 23.92 dBm | 23.90 dBm | 0.016 dB | 5.55 V | 1.54 | 0.010 dB | -1.46 dB |

The error column is the larger of the two paths'. On the drawn blocks the bench takes about
6.5 minutes at ss_cold (one `signoff sim signoff/dpdt.toml dpdt_model --corner ss_cold` run outside CI on the same drawn blocks).

### Model against schematic

The figures come from `signoff run signoff/dpdt.toml -j 2` on revision 131d53f, with dpdt_core
and dpdt_driver on their circuit files (estimated wire loads), and the run ended SIGNOFF PASS. The
two paths agree within 0.002 dB, so each corner shows ANT1.

| Corner | P1dB, transistors | P1dB, model | Error (limit 1 dB, goal 0.5) | VSAT | P | Fit rms | TX to ANT gain |
|---|---|---|---|---|---|---|---|
| tt | 24.49 dBm | 24.47 dBm | 0.018 dB | 6.60 V | 1.35 | 0.010 dB | -1.32 dB |
| ss_hot | 24.98 dBm | 25.03 dBm | 0.056 dB | 7.63 V | 1.21 | 0.008 dB | -1.45 dB |
| ss_cold | 24.77 dBm | 24.86 dBm | 0.101 dB | 7.04 V | 1.32 | 0.013 dB | -1.31 dB |
| ff_hot | 23.82 dBm | 23.84 dBm | 0.019 dB | 5.94 V | 1.40 | 0.005 dB | -1.37 dB |

| Corner | Break / make / tau, MODE rise | MODE fall | SEL in TX | SEL in RX | Largest spread |
|---|---|---|---|---|---|
| tt | 4.27 / 7.54 / 1.37 ns | 5.04 / 7.53 / 0.99 ns | 5.08 / 7.19 / 1.36 ns | 4.29 / 7.09 / 0.96 ns | 0.26 ns, MODE fall |
| ss_hot | 4.53 / 9.02 / 1.79 ns | 5.33 / 8.98 / 1.36 ns | 5.39 / 8.57 / 1.78 ns | 4.55 / 8.42 / 1.31 ns | 0.23 ns, MODE fall |
| ss_cold | 4.05 / 9.74 / 1.99 ns | 4.72 / 9.62 / 1.54 ns | 4.79 / 9.36 / 2.00 ns | 4.08 / 9.09 / 1.51 ns | 0.22 ns, MODE fall |
| ff_hot | 3.83 / 6.97 / 1.43 ns | 4.51 / 6.96 / 1.03 ns | 4.55 / 6.64 / 1.43 ns | 3.84 / 6.55 / 1.01 ns | 0.15 ns, MODE fall |

The model's 1 dB point lies within 0.11 dB of the transistors' at every corner, closer than the
SPDT's. The fit stops near the 1 dB point, so the Rapp form's softer knee costs little there. At
ss_cold the core alone with its enables at DC compresses a little less than the whole DPDT, and the
model reads 0.10 dB high. The largest spread within a class is the MODE fall's, whose move tx2 to
rx1 is the slowest of its four, so the model's 90 % time of a move is off the transistors' by
about that spread at most.

The bench took 84 CPU-seconds at tt (`make model-parameters-dpdt` under /usr/bin/time). In the
sign-off run its decks ran 72 to 85 s at each corner, at tt 26 s for the two core staircases,
32 s for the two whole-DPDT staircases and 26 s for the timing decks. With it, `signoff run signoff/dpdt.toml -j 2` took 21.7 CPU-minutes (11.2 minutes of wall time) on
this machine, against 15.4 CPU-minutes (8.0 minutes) for the same command on revision 56a2087
before the model, with other work on the machine in both runs.

### Testbench

models/dpdt_tb.sv checks the model on round test parameters (tests/cases/dpdt_parameters.sv), in
which every state, pair and timing class has its own value, and `make model-test` runs it. It
starts with MODE and SEL unknown and then SEL floating, where every output must be zero, and takes
the first known state as settled. In every settled state it reads all six gains one source at a
time. It drives each TX path up a 40-step ramp, where the gain must fall at every step and end
more than 1 dB down on the path's own Rapp curve. It then makes all twelve moves, two of the four
moves of both pins in two steps at the same time. In each move every output is checked before the
break, after it, before the make, and settled, the new path must reach 90 % of its way up at make +
tau ln 10 within 0.12 ns, and the model must stop stepping once settled. Last, it checks that
unknown pins in a settled state hold every output, that MODE unknown in the gap of rx1 to tx1
holds the gap and that the move resumes on its own timeline, and that a move out of SEL unknown
starts from the held gains with the timing of a MODE fall. No output may be non-finite once the
pins are driven. Eight edited copies of the model were run against it once (SEL timing swapped
between the modes, the idle antenna's leak taken from the wrong antenna, the two-step move timed
as two moves, the Rapp curves swapped, rx1 and rx2 swapped, held gains not used, a model that never
stops stepping, rising gains taken at the break), and each failed it.

`make model-speed` also runs models/dpdt_speed.sv on the typical set, with a move of the twelve in
turn in the middle of every period (100 us idle, 10 us busy, 200 moves each). It read 0.20 and
1.69 CPU seconds per simulated millisecond, about 20 ms of CPU per move, against the SPDT's 0.092
and 0.77 in the same make run. A DPDT move steps about as long as an SPDT edge, and each step
evaluates six gains and two Rapp curves.

### Planted fault

tests/faults/tx_stack_long_channel.patch gives the TX stack's middle device L = 1.5 um. The
[[fault]] in signoff/dpdt.toml reruns il_tx1, which reads 1.99 dB at tt against its limit of
1.8 dB (`signoff sim signoff/dpdt.toml dpdt_sparam --corner tt` on a patched copy). In the same
copy the model bench's core gives G_TX_ANT1_TX1 = 0.398 against 0.429, and the bench then fails,
because the long device's gate no longer falls through 0.3 V within a move.
