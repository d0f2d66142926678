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
