# SPDT T/R switch, 2.4 GHz, SKY130: datasheet

The switch connects one antenna to the PA (TX mode) or to the LNA (RX mode) of a low-power 2.4 GHz
ISM radio. It is a series-shunt switch of nfet_01v8 devices with resistive body floating: each
device sits in its own p-well inside its own deep n-well, its body returns to ground and its gate
to the control rail through res_high_po resistors, and each DNW is tied to VDD through 50 kohm so
that it floats at RF. The TX path has one series device and a shunt stack of three; the RX path has
a series stack of three and one shunt device. A break-before-make inverter driver (ctrl_driver)
makes the two control rails from MODE. The switch draws no DC current in either mode apart from the
driver's leakage, and it has no trim.

Every figure below is from transistors, on the drawn blocks: the merged RC extraction of the switch
core (sw_core) and the RC extraction of the driver, at the sign-off corners. Where a figure comes
from the model, it says so.

## Ports

| Port | Kind | Note |
|---|---|---|
| TX | RF, 50 ohm | from the PA; held at 0 V DC inside by 5 kohm |
| ANT | RF, 50 ohm | to the antenna; held at 0 V DC inside by 5 kohm |
| RX | RF | to the LNA input; held at 0 V DC inside by 5 kohm |
| MODE | 1.8 V CMOS input | 1 is TX (TX to ANT on, RX shunted), 0 is RX (ANT to RX on, TX shunted) |
| VDD | supply | control driver and every DNW tie |
| VSS | ground | substrate, bodies and bias-resistor returns |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Band | 2.40 to 2.50 GHz (judged), 2.30 to 2.60 GHz (plotted) |
| Source and load | 50 ohm at TX and ANT. RX: 50 ohm in the S-parameter rows (insertion loss, isolation, return loss, the 100 fF pad figures); the LNA input model (14 nH, 300 fF, 50 ohm) in the transient rows |
| Input power at TX | up to 15 dBm available, in TX mode; the 1 dB point is 24.5 dBm or more |
| MODE | 0 V or VDD; after an edge the new path is at 90 % of its envelope within 20 ns |

The sign-off corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, res and cap high), ss_cold
(1.62 V, -40 C, res and cap high) and ff_hot (1.62 V, 85 C, res and cap low). The crossings that no
corner takes (ff at 1.98 V, res high or low, hot and cold, and ss with res low) were run once
outside CI and are in doc/crossings.md.

## Performance

Each row of the specification, with the limit that signoff holds it to. Results are the worst over
the four corners unless the row names fewer, and the margin is the distance from the limit in the
row's unit. Every row comes from the sign-off runs of `bash .ci/run` in a clean clone of 08b5d58
(13 min 38 s on 8 cores, every configuration SIGNOFF PASS); the last column names the
configuration.

| Row | Limit | Result | Margin | Worst corner | From | Configuration |
|---|---|---|---|---|---|---|
| TX-mode insertion loss, TX to ANT, 2.40 to 2.50 GHz | at most 1.8 dB | 0.833 dB | 0.97 dB | ss_hot | extracted | spdt |
| RX-mode insertion loss, ANT to RX, 2.40 to 2.50 GHz | at most 2.0 dB | 1.245 dB | 0.76 dB | ss_hot | extracted | spdt |
| TX-to-RX isolation in TX mode, 2.40 to 2.50 GHz | at least 20 dB | 38.47 dB | 18.5 dB | ss_hot | extracted | spdt |
| isolation, stretch | at least 27 dB | 38.47 dB | 11.5 dB | ss_hot | extracted | spdt |
| ANT return loss, TX mode | at least 10 dB | 20.49 dB | 10.5 dB | ss_hot | extracted | spdt |
| ANT return loss, RX mode | at least 10 dB | 16.90 dB | 6.9 dB | ss_hot | extracted | spdt |
| input P1dB in TX mode at 2.45 GHz | at least 15 dBm | 24.48 dBm | 9.5 dB | ff_hot | extracted | spdt |
| input P1dB, stretch | at least 18 dBm | 24.48 dBm | 6.5 dB | ff_hot | extracted | spdt |
| input P1dB, 10 mismatch samples | at least 15 dBm | 24.47 dBm (24.47 to 24.49) | 9.5 dB | ff_hot, sample 5 | extracted | spdt |
| switching time, MODE edge to 90 % of the RF envelope | at most 20 ns | 16.11 ns | 3.9 ns | ss_cold | extracted | spdt |
| static supply current, 1.8 V, 27 C | at most 0.5 uA | 0.0033 uA | 0.50 uA | tt | extracted | spdt |
| whole switch routes its four windows, typical | 4 of 4 | 4 | 0 | tt | extracted | spdt |
| whole switch routes its four windows, every corner | 4 of 4 | 4 | 0 | every corner | extracted | spdt |
| whole switch drawn (top cell) routes its four windows | 4 of 4 | 4 | 0 | tt | extracted top cell | spdt_top |
| model P1dB against the transistors | at most 1 dB | 0.29 dB | 0.71 dB | tt | model against transistors, extracted | spdt |
| break-before-make gap at the gates (own row) | at least 0 ns | 3.45 ns | 3.45 ns | ff_hot | extracted | spdt |
| break-before-make gap, 10 mismatch samples (own row) | at least 0 ns | 3.33 ns (3.33 to 3.51) | 3.33 ns | ff_hot, sample 8 | extracted | spdt |
| DC of the RF nodes at 15 dBm, DC-blocked ports (own row) | at most 50 mV | 13.7 mV | 36.3 mV | ff_hot | extracted | spdt |
| TX-mode insertion loss of the core alone (sw_core) | at most 1.8 dB | 0.834 dB | 0.97 dB | ss_hot | extracted core | sw_core |
| break-before-make gap, driver alone into the core's gates (ctrl_driver) | at least 0 ns | 3.71 ns | 3.71 ns | ff_hot | extracted driver, schematic core | ctrl_driver |

The model row compares two P1dB figures at each corner. Both come from the model bench in that run: the
transistors' from the whole switch's own power staircase, the model's from the envelope model
fitted at that corner (doc/model.md). The transistors' figures agree with the p1db row's within
0.004 dB: the model bench steps finely only near the model's point, from the same small-signal
reference.

| Corner | P1dB, transistors | P1dB, model | Difference |
|---|---|---|---|
| tt | 25.23 dBm | 24.94 dBm | 0.29 dB |
| ss_hot | 25.41 dBm | 25.26 dBm | 0.15 dB |
| ss_cold | 25.22 dBm | 25.00 dBm | 0.23 dB |
| ff_hot | 24.48 dBm | 24.26 dBm | 0.22 dB |


## Budgets

The error budget (doc/budget.md) splits insertion loss and isolation among on-resistance,
off-capacitance of the stacks, and gate and body resistor loading. Each term here is measured, at
ss_hot, the worst corner for both.

Insertion loss, TX mode (limit 1.8 dB), from the sparam bench:

| Term | Budget | Measured, extracted |
|---|---|---|
| on-resistance of tx_series | 0.50 dB | 0.449 dB |
| off-capacitance of tx_shunt and rx_series | 0.15 dB | 0.010 dB |
| gate and body resistor loading | 0.20 dB | 0.070 dB |
| wiring, junctions of the on device, RF holds | 0.30 dB | 0.304 dB |
| total | 1.15 dB | 0.833 dB |

Insertion loss, RX mode (limit 2.0 dB):

| Term | Budget | Measured, extracted |
|---|---|---|
| on-resistance of the rx_series stack | 0.75 dB | 0.666 dB |
| off-capacitance of tx_series and rx_shunt | 0.20 dB | 0.010 dB |
| gate and body resistor loading | 0.20 dB | 0.015 dB |
| wiring, junctions of the three on devices, RF holds | 0.30 dB | 0.554 dB |
| total | 1.45 dB | 1.245 dB |

The RX path's wiring and junctions take 0.55 dB against a 0.30 dB share. The on-resistance came
in under its own share, so the total stays 0.2 dB inside its budget and 0.76 dB inside the limit.

Isolation, TX to RX in TX mode (limit 20 dB), from `make iso-terms`. Each term is the isolation
it adds, so the terms sum to the total:

| Term | Budget | Measured, extracted |
|---|---|---|
| off-capacitance of the rx_series stack (35.2 fF) | at least 25.5 dB | 31.17 dB |
| on-resistance of rx_shunt with the LNA (10.7 ohm) | at least 12.5 dB | 15.10 dB |
| gate and body resistor loading of rx_series | at least -1.0 dB | 0.17 dB |
| control and supply path | at least -3.0 dB | 0.03 dB |
| rest of the core (tx_series, junctions, RF holds) | at least -5.5 dB | 0.81 dB |
| wiring of the drawn core | at least -5.3 dB | -8.81 dB |
| total | at least 23.2 dB | 38.46 dB |

The drawn wiring costs more isolation than its share, but the series stack leaks less than the
budget allowed, so the total keeps 15 dB over the budget and 18.5 dB over the limit.

ANT return loss is 20.5 dB in TX mode and 16.9 dB in RX mode at ss_hot (limit 10 dB). RX mode is
the worse one, because the off tx_series and the wide rx_series junctions load ANT. A 100 fF pad
beside ANT brings them to 17.6 and 14.9 dB, RX still into 50 ohm.

### Compression headroom

At 15 dBm in TX mode the off stacks hold the swing: tx_shunt at TX and rx_series at ANT. One off
device holds 2.0 V peak before it compresses (hold bench, ff_hot). At ff_hot, the lowest 1 dB
point, each device carries:

| Off device, ff_hot, 15 dBm | Share of its stack | Peak Vds | Headroom |
|---|---|---|---|
| tx_shunt 1 (TX end) | 0.492 | 0.904 V | 6.9 dB |
| tx_shunt 2 | 0.320 | 0.588 V | 10.6 dB |
| tx_shunt 3 (ground end) | 0.317 | 0.582 V | 10.7 dB |
| rx_series 1 (ANT end) | 0.446 | 0.715 V | 8.9 dB |
| rx_series 2 | 0.325 | 0.521 V | 11.7 dB |
| rx_series 3 (RX end) | 0.335 | 0.537 V | 11.4 dB |

The whole switch reaches its 1 dB point at 24.48 dBm (ff_hot) to 25.41 dBm (ss_hot) in the CI run
of 08b5d58.

### Switching, break-before-make and static current

| Figure | Budget or limit | Result |
|---|---|---|
| switching time, MODE 50 % to 90 % of the new envelope | at most 20 ns | 16.1 ns at ss_cold (RX to TX 14.4 ns, TX to RX 16.1 ns); 11.0 ns at ff_hot |
| break-before-make gap at the gates | 0 ns or more | 3.45 ns (ff_hot) to 6.28 ns (ss_cold) |
| static supply current | 0.05 uA budget, 0.5 uA limit | 0.0033 uA at tt; 0.55 uA at ff_hot, which no row limits |

The break-before-make gap is timed at the gates, from the last gate of the old path falling
through 0.3 V to the first gate of the new path rising through it.

## Datasheet runs

These figures come from runs of `make datasheet` (sweeps/datasheet.toml) with the decks of
9ed23eb, on transistors with the drawn core, at every corner. They are not rows of the
specification, so CI does not run them.

Harmonics at ANT, TX mode, 15 dBm available at TX, ANT into 50 ohm beside a 100 fF pad:

| Corner | Fundamental at ANT | H2 | H3 |
|---|---|---|---|
| tt | 14.22 dBm | -61.0 dBc (-46.8 dBm) | -65.8 dBc (-51.5 dBm) |
| ss_hot | 14.10 dBm | -58.0 dBc (-43.9 dBm) | -64.6 dBc (-50.5 dBm) |
| ss_cold | 14.24 dBm | -59.5 dBc (-45.3 dBm) | -70.2 dBc (-56.0 dBm) |
| ff_hot | 14.11 dBm | -61.6 dBc (-47.5 dBm) | -58.1 dBc (-44.0 dBm) |

RX-mode noise figure at 2.45 GHz, ANT from 50 ohm, RX into a noiseless 50 ohm. For a passive
network the noise figure equals its available loss at 290 K, so the table gives the figure from
ngspice's .noise beside the available loss and the figure that the loss implies at the corner's
temperature:

| Corner | Insertion loss | Available loss | NF from .noise | NF implied by the loss |
|---|---|---|---|---|
| tt | 1.07 dB | 1.01 dB | 0.94 dB | 1.04 dB |
| ss_hot | 1.24 dB | 1.16 dB | 1.28 dB | 1.40 dB |
| ss_cold | 1.05 dB | 0.98 dB | 0.72 dB | 0.81 dB |
| ff_hot | 1.20 dB | 1.14 dB | 1.26 dB | 1.37 dB |

The .noise figure reads 0.09 to 0.12 dB under the figure that the loss implies, at every corner. The kit's nfet_01v8 makes
only 0.79 of the thermal noise of its own channel resistance at Vds = 0 (one 10 um device at tt:
0.99 against 1.12 nV/rtHz), so we quote the figure implied by the loss. The res_high_po
resistors and the extracted wiring resistors appear among ngspice's noise contributions, so the
poly resistors do make noise in this run. Note that the kit's other model form
(libs.tech/ngspice/sky130.lib.spice) turns res_high_po into behavioural sources that make none.

Hot switching, with 15 dBm held at TX while MODE goes TX, RX, TX, and ANT DC-coupled into 50 ohm
beside the 100 fF pad: the largest peak at the LNA input model in the 20 ns after an edge is 0.39 V
at ff_hot (0.38 V at tt, 0.32 to 0.34 V at the slow corners), against 0.02 V in steady TX mode and
0.05 to 0.08 V in steady RX mode.

## Plots

S21 and ANT return loss of both modes from 2.3 to 2.6 GHz at every corner, extracted (`make
datasheet`, band bench):

![S21 and return loss](band.png)

Gain against available input power in TX mode at every corner, the transistors' staircase with the
fitted model beside it (the model bench's run on 414be2c):

![Gain against input power](gain.png)

The RF envelopes at ANT and RX and the switch gates over both MODE edges at ss_cold, the slowest
corner (`make datasheet`, switching bench):

![Switching at ss_cold](switching.png)

The whole switch as drawn: the core below, the driver above its control rails, 112.5 x 152.0 um
together. The top cell is 327.96 x 410.90 um (134,759 um2), because it reserves an area of 293 x
298 um north of the ANT bar for the antenna match's coil (the kit's ind_05_125, 265 um across) and
its MIM capacitor, with 30 um kept clear between the coil and the switch. The match itself is not
drawn (doc/layout.md):

![Layout](spdt.png)

## Notes for the radio's designers

- The PA's output must be DC-blocked. TX, ANT and RX sit at 0 V DC, each held by 5 kohm to VSS,
  and the DC shift of any RF node at 15 dBm stays under 50 mV (13.7 mV worst, ff_hot).
- ANT swings about 0 V, 1.78 V peak at 15 dBm into 50 ohm. Any ESD protection at ANT loads that
  swing. With three of the kit's pw2nd diodes of 100 um2 in series each way, the input P1dB at the
  pin falls from 24.48 to 19.95 dBm at ff_hot and from 25.22 to 21.24 dBm at ss_cold (`make esd`
  on 08b5d58, extracted), still above the specification's 15 dBm. A single diode pair would
  clamp the swing and compress TX near 4 to 5 dBm.
- Turn the PA off across every MODE edge. In the break-before-make gap both TX arms are off and
  the PA sees an open, so at 15 dBm the TX series arm, a single device, takes more than its 1.8 V
  rating between drain and source.
- Allow 20 ns after a MODE edge before the new path is used.
- A pad capacitance at ANT lowers return loss (100 fF gives 14.9 dB in RX mode at ss_hot, RX into
  50 ohm). The on-chip match, its ESD path and the antenna pin's application note are in the last
  part of this datasheet.
- For system simulation, models/spdt.sv is a real-number model of the whole switch, with its
  parameters fitted per corner by the model bench and the typical set in models/spdt_parameters.sv.

# DPDT T/R switch for antenna diversity, 2.4 GHz, SKY130: datasheet

The DPDT connects the PA and the LNA to either of two antennas. It is a crossbar of four series arms
(TX to ANT1, TX to ANT2, ANT1 to RX, ANT2 to RX) with a shunt arm at each port, built from the
SPDT's devices: nfet_01v8 with resistive body floating, each in its own p-well and DNW. Every arm
that is off while TX carries power is a stack of three, the TX stacks of three 600 um devices. A
decoder (dpdt_driver) makes the eight arm enables from MODE and SEL, each turned on late and off
at once, so every move breaks before it makes. The core is mirrored about the TX-RX axis, so both
antennas see the same wiring.

Every figure below is from transistors on the drawn blocks: the merged RC extractions of the core
(dpdt_core) and the decoder, at the sign-off corners. Where a figure comes from the model, it says
so.

## Ports

| Port | Kind | Note |
|---|---|---|
| TX | RF, 50 ohm | from the PA; held at 0 V DC inside by about 2 kohm |
| ANT1, ANT2 | RF, 50 ohm | to the antennas; each held at 0 V DC inside by about 2 kohm, 1.78 V peak at 15 dBm when it carries TX |
| RX | RF | to the LNA input; held at 0 V DC inside by about 5 kohm |
| MODE | 1.8 V CMOS input | 1 is TX, 0 is RX |
| SEL | 1.8 V CMOS input | 0 is ANT1, 1 is ANT2 |
| VDD | supply | decoder and every DNW tie |
| VSS | ground | substrate, bodies and bias-resistor returns |

| MODE | SEL | On path | Shunted to VSS |
|---|---|---|---|
| 1 | 0 | TX to ANT1 | RX, ANT2 |
| 1 | 1 | TX to ANT2 | RX, ANT1 |
| 0 | 0 | ANT1 to RX | TX, ANT2 |
| 0 | 1 | ANT2 to RX | TX, ANT1 |

## Operating conditions

As the SPDT's: VDD 1.62 to 1.98 V, -40 to 85 C, judged over 2.40 to 2.50 GHz, 50 ohm at TX and at
both antennas with a 100 fF pad where a row says so, RX into 50 ohm in the S-parameter rows and
into the LNA input model in the transient rows, up to 15 dBm available at TX in TX mode. MODE and
SEL are 0 V or VDD and may move together. The sign-off corners and the crossings are the SPDT's
(doc/crossings.md).

## Performance

Each row is the project's own, at the specification's limit of the SPDT path that it mirrors.
Results are the worst over the four corners unless the row names fewer. Every row comes from the
sign-off runs of `bash .ci/run` in a clean clone of 4ab60fd (every configuration SIGNOFF PASS); the
last column names the configuration.

| Row | Limit | Result | Margin | Worst corner | From | Configuration |
|---|---|---|---|---|---|---|
| il_tx1, insertion loss TX to ANT1, 2.40 to 2.50 GHz | at most 1.8 dB | 1.400 dB | 0.40 dB | ff_hot | extracted | dpdt |
| il_tx2, insertion loss TX to ANT2 | at most 1.8 dB | 1.398 dB | 0.40 dB | ff_hot | extracted | dpdt |
| il_rx1, insertion loss ANT1 to RX | at most 2.0 dB | 1.591 dB | 0.41 dB | ss_hot | extracted | dpdt |
| il_rx2, insertion loss ANT2 to RX | at most 2.0 dB | 1.592 dB | 0.41 dB | ss_hot | extracted | dpdt |
| iso_tx, TX to RX in both TX states | at least 20 dB | 39.14 dB | 19.1 dB | ss_hot | extracted | dpdt |
| ant_iso, to the idle antenna in all four states | at least 20 dB | 29.66 dB | 9.7 dB | ss_hot | extracted | dpdt |
| rl_ant, the active antenna in all four states | at least 10 dB | 13.86 dB | 3.9 dB | ss_hot | extracted | dpdt |
| p1db_ant1, input P1dB TX to ANT1 at 2.45 GHz | at least 15 dBm | 23.92 dBm | 8.9 dB | ff_hot | extracted | dpdt |
| p1db_ant2, input P1dB TX to ANT2 | at least 15 dBm | 23.92 dBm | 8.9 dB | ff_hot | extracted | dpdt |
| t_switch, pin 50 % to 90 % of the new path's envelope, all twelve moves | at most 20 ns | 16.88 ns | 3.1 ns | ss_cold | extracted | dpdt |
| bbm_gap, at the arm gates, all twelve moves | at least 0 ns | 2.67 ns | 2.67 ns | ff_hot | extracted | dpdt |
| bbm_gap_mismatch, 10 fixed-seed samples | at least 0 ns | 2.39 ns (2.39 to 2.72) | 2.39 ns | ff_hot, sample 5 | extracted | dpdt |
| i_static, every state, 1.8 V, 27 C | at most 0.5 uA | 0.012 uA | 0.49 uA | tt | extracted | dpdt |
| dc_rf, DC of the RF nodes at 15 dBm in both TX states | at most 50 mV | 5.32 mV | 44.7 mV | ff_hot | extracted | dpdt |
| function_tt and function, every state's windows, both orders of SEL | 4 of 4 | 4 | 0 | every corner | extracted | dpdt |
| function_top, drawn top cell | 4 of 4 | 4 | 0 | tt | extracted top cell | dpdt_top |
| model_p1db, model against the transistors, both TX paths | at most 1 dB (goal 0.5) | 0.072 dB | 0.93 dB | ss_cold | model against extracted | dpdt |
| il_tx_dpdt_core, the core alone, worse TX path | at most 1.8 dB | 1.420 dB | 0.38 dB | ff_hot | extracted core | dpdt_core |
| bbm_gap_dpdt_driver, the decoder alone into the drawn core | at least 0 ns | 2.66 ns | 2.66 ns | ff_hot | extracted decoder and core | dpdt_driver |

The model row compares the model's and the transistors' 1 dB points on both TX paths at each corner
(doc/model.md):

| Corner | TX to ANT1, transistors | model | TX to ANT2, transistors | model | Larger difference |
|---|---|---|---|---|---|
| tt | 24.57 dBm | 24.53 dBm | 24.57 dBm | 24.54 dBm | 0.040 dB |
| ss_hot | 25.19 dBm | 25.21 dBm | 25.19 dBm | 25.20 dBm | 0.019 dB |
| ss_cold | 24.98 dBm | 25.04 dBm | 24.98 dBm | 25.05 dBm | 0.072 dB |
| ff_hot | 23.92 dBm | 23.90 dBm | 23.92 dBm | 23.90 dBm | 0.016 dB |

## Budgets

doc/budget.md gives every term at every corner, from `make dpdt-terms` on ff9ae22. Each term below
is at the worst corner, the arm terms measured on the arm files alone (schematic) and the rest and
the total on the whole DPDT (extracted).

TX to ANT1, ff_hot (limit 1.8 dB):

| Term | Budget | Measured |
|---|---|---|
| on-resistance of tx_stack, 3 x 600 um (4.70 ohm) | 0.46 dB | 0.399 dB |
| off arms at both ends (223 fF) | 0.03 dB | 0.032 dB |
| gate and body resistor loading, on and off arms | 0.05 dB | 0.170 dB |
| RF holds at TX and ANT1 (1.77 kohm each) | 0.22 dB | 0.241 dB |
| wiring and junctions | 0.40 dB | 0.557 dB |
| total | 1.16 dB | 1.400 dB |

ANT1 to RX, ss_hot (limit 2.0 dB):

| Term | Budget | Measured |
|---|---|---|
| on-resistance of rx_series, 3 x 400 um (7.97 ohm) | 0.67 dB | 0.666 dB |
| off arms at both ends (291 fF) | 0.03 dB | 0.054 dB |
| gate and body resistor loading | 0.03 dB | 0.143 dB |
| RF holds at ANT1 and RX (2.20 and 6.17 kohm) | 0.15 dB | 0.133 dB |
| wiring and junctions | 0.55 dB | 0.595 dB |
| total | 1.43 dB | 1.590 dB |

The loading and the wiring come in over their shares, mostly the off TX stacks' conductance and
the drawn plates, and each path keeps about 0.4 dB to its limit.

Isolation from TX to the idle antenna in TX mode (ant_iso, tx1 at ss_hot, limit 20 dB, goal 30 dB).
Each term is the isolation it adds:

| Term | Budget | Measured |
|---|---|---|
| off tx_stack, TX to ANT2 (53.4 fF) | at least 23.4 dB | 27.54 dB |
| ANT2's on tx_shunt beside the antenna (21.4 ohm) | at least 10.4 dB | 10.47 dB |
| rest: other paths, junctions, holds, decoder, wiring | at least -3.8 dB | -8.35 dB |
| total | at least 30 dB | 29.66 dB |

TX to RX isolation (iso_tx1 at ss_hot, limit 20 dB): the off rx_series stack adds 31.34 dB, the on
RX shunt with the LNA 15.10 dB and the rest -7.30 dB, 39.14 dB in all against a budget of 23.2 dB.
ant_iso meets its limit by 9.7 dB but misses its goal by 0.3 dB: the drawn core's wiring costs
about 9 dB of it.

## Datasheet runs

These come from `make datasheet` runs (sweeps/dpdt_datasheet.toml) on 4ab60fd, on the drawn
blocks at every corner. They are not rows, so CI does not run them.

The idle antenna looks into its on shunt, so its return loss is low by construction and has no
row (Design review, DR23). From the dpdt_sparam runs of the sign-off, 50 ohm ports, over 2.40 to
2.50 GHz:

| Corner | Idle antenna's return loss, all four states |
|---|---|
| tt | 8.65 dB |
| ss_hot | 10.99 to 11.00 dB |
| ss_cold | 8.51 dB |
| ff_hot | 10.07 dB |

Harmonics at the active antenna in TX mode, 15 dBm available at TX, both antennas into 50 ohm
beside a 100 fF pad (dpdt_harmonics). TX to ANT2 agrees with TX to ANT1 within 0.03 dB in H2 and
0.6 dB in H3:

| Corner | Fundamental at ANT1 | H2 | H3 |
|---|---|---|---|
| tt | 13.63 dBm | -56.0 dBc (-42.4 dBm) | -85.5 dBc (-71.9 dBm) |
| ss_hot | 13.53 dBm | -55.3 dBc (-41.8 dBm) | -90.9 dBc (-77.4 dBm) |
| ss_cold | 13.67 dBm | -57.0 dBc (-43.3 dBm) | -87.3 dBc (-73.6 dBm) |
| ff_hot | 13.52 dBm | -56.2 dBc (-42.7 dBm) | -66.5 dBc (-53.0 dBm) |

RX-mode noise figure at 2.45 GHz from ANT1, the idle antenna and TX into noiseless 50 ohm, RX into
a noiseless 50 ohm (dpdt_noise). As for the SPDT, the .noise figure reads 0.10 to 0.12 dB under the figure
that the available loss implies, because the kit's nfet_01v8 makes less than its channel's
thermal noise at Vds = 0, so we quote the latter. ANT2
mirrors ANT1 (0.0005 dB apart at tt in a run on an earlier revision of the drawn core):

| Corner | Insertion loss | Available loss | NF from .noise | NF implied by the loss |
|---|---|---|---|---|
| tt | 1.41 dB | 1.25 dB | 1.19 dB | 1.29 dB |
| ss_hot | 1.58 dB | 1.41 dB | 1.56 dB | 1.68 dB |
| ss_cold | 1.38 dB | 1.22 dB | 0.91 dB | 1.01 dB |
| ff_hot | 1.54 dB | 1.40 dB | 1.56 dB | 1.67 dB |

Hot switching on a SEL edge in TX mode, 15 dBm held at TX while SEL goes ANT1, ANT2, ANT1
(dpdt_hotswitch). In the 20 ns after each edge the LNA input model peaks at 0.015 V (tt) to
0.019 V (ss_hot), no more than in steady TX mode, and the antenna that the edge idles peaks at
1.50 to 1.54 V, its steady swing before it breaks, with no overshoot. The idle antenna in steady
TX mode carries 0.047 to 0.057 V peak.

## Plots

S21 and return loss at both antennas in each of the four states from 2.3 to 2.6 GHz at every
corner, extracted (`make datasheet`, dpdt_band bench). The idle antenna's return loss is dashed:

![DPDT band](dpdt_band.png)

Gain against available input power, TX to ANT1, at every corner: the transistors' steps, the
small-signal reference and the fine steps near the 1 dB point, with the fitted model beside them
(the dpdt_model bench's runs in the CI run of 4ab60fd):

![DPDT gain against input power](dpdt_gain.png)

The envelopes at the antennas and at RX over a SEL edge in TX mode and in RX mode at ss_cold, the
slowest corner (the dpdt_switching bench's run in the CI run of 4ab60fd). In RX mode the new
antenna's tone starts 2 ns before the pins move:

![DPDT switching at ss_cold](dpdt_switching.png)

The whole DPDT as drawn: the core below, the decoder above its enable rails, 235.2 x 343.2 um
together. The top cell is 835.20 x 363.37 um (303,487 um2), because each antenna has an area of
298 x 265 um on its side of the core for its coil and capacitor, reached by a metal4 lead from its
ANT bar. The match itself is not drawn (doc/layout.md):

![DPDT layout](dpdt.png)

# Antenna port: match, protection and application note

Both switches can take an on-chip match at each antenna port: the kit's ind_05_125 coil from the
port to VSS, with a MIM capacitor beside it that tunes the port to 2.45 GHz (circuits/ant_match.spice,
doc/matching.md). The coil also gives the port a DC and ESD path to VSS of 3.55 ohm. The kit ships
the coil as a SPICE model only, so the match is a schematic block: the top cells reserve its
footprint (265 um across for the coil, with 30 um clear of the switch), and the figures below come
from the extracted cores with the schematic match beside them, judged by signoff/spdt_matched.toml
and signoff/dpdt_matched.toml in the CI run of 9b74839.

| Part | SPDT | DPDT, at ANT1 and ANT2 |
|---|---|---|
| Coil | ind_05_125, 6.7 nH, Q 13, centre tap open | the same |
| Capacitor | cap_mim_m3_1, 11 x 11 um (about 0.25 pF) | cap_mim_m3_1, 3.5 x 3.5 um (about 27 fF) |
| Budget term of the match | 0.163 dB a path (Rp 1.32 kohm) | 0.163 dB a path |

## Performance with the match

Each row holds at every corner; the result is the worst corner's. The S-parameter rows take 50 ohm
at every pin, RX included.

| Row | Limit | SPDT | DPDT |
|---|---|---|---|
| Return loss at the active antenna, 100 fF pad and coil | at least 10 dB (goal 20 dB) | 24.30 dB, ss_hot | 29.80 dB, ss_cold |
| Insertion loss, TX paths | at most 1.8 dB | 0.974 dB, ss_hot | 1.408 dB, ff_hot |
| Insertion loss, RX paths | at most 2.0 dB | 1.348 dB, ss_hot | 1.582 dB, ss_hot |
| Isolation TX to RX | at least 20 dB | 38.56 dB, ss_hot | 39.16 dB, ss_hot |
| Isolation to the idle antenna | at least 20 dB | | 29.69 dB, ss_hot |
| Input P1dB, each TX path | at least 15 dBm | 24.40 dBm, ff_hot | 23.47 dBm, ff_hot |
| DC of the RF nodes at 15 dBm, DC-blocked ports | at most 50 mV | 2.41 mV, ss_hot | 1.47 mV, ss_hot |
| Off devices' peak terminal voltage, 15 dBm into a 3:1 antenna | at most 1.8 V | 1.24 V, ss_cold | 1.17 V, ss_cold |

The match adds 0.14 dB to the SPDT's TX path and 0.10 dB to its RX path, and nothing to the DPDT's,
whose antennas it brings from 13 dB of return loss to 30 dB, so that it gives back the mismatch
loss. With the pad alone, the worst return loss over the band is 14.9 dB (SPDT, RX mode, ss_hot)
and 12.4 dB (DPDT, rx1, ss_hot):

![Return loss at the antenna port](match_rl.png)

The coil models have no temperature coefficient. Run once at the 85 C corners with the coil's
series resistance raised 23 % (`make matched-hot`), the match's term rises to 0.180 dB, each path
loses 0.016 to 0.019 dB more and every row still meets its limit (doc/matching.md).

## Ruggedness estimates

These are estimates from the kit's models, which are not made for ESD currents (doc/ruggedness.md).

- 15 dBm into a 3:1 antenna at eight phases, every TX state, every corner, with the match: no off
  device passes 1.24 V (SPDT) or 1.17 V (DPDT), against the 1.8 V rating of nfet_01v8. The worst
  phase is 0 degrees (150 ohm) everywhere, and it is held as a row. The power into the antenna
  falls by 1.05 to 1.49 dB against a 50 ohm antenna, around the ideal 1.25 dB of a reflection of 0.5
  (`make ant-mismatch` on 3959964).
- An HBM strike of 2 kV at the antenna pin (100 pF through 1.5 kohm, 10 ns rise, tt) puts switch
  devices over their 1.8 V rating with either protection that was tried. With the coil alone, ANT
  peaks at 5.2 V and the coil carries 1.28 A; with three pw2nd diodes each way and no coil, ANT
  peaks at 2.95 V (`make hbm` on 3959964). Neither is a qualified ESD design.

## Application note: the antenna pin

A typical antenna pin, from the package to the switch:

1. **Pad.** The benches take 100 fF at each antenna pin. A larger pad lowers the return loss
   without the match, and the match's capacitor can be made smaller by the difference.
2. **DC block.** TX and the antennas sit at 0 V DC and must be DC-blocked on the board or on chip
   (the benches use 5 pF, 13 ohm at 2.45 GHz). RX faces the LNA, whose input model in the
   benches has a series capacitor.
   Without the coil, the port's DC rests on the core's own 2 to 5 kohm holds, and the DC shift
   at 15 dBm stays under 14 mV. With the coil, the port is held at VSS through 3.55 ohm.
3. **Match.** Place ant_match at the pin, inside the reserved area: the coil's two terminals
   face the switch, one to the antenna net and one to VSS, with the MIM capacitor between the
   leads. Size the plate for the pin's own capacitance. The SPDT's 11 um and the DPDT's 3.5 um
   assume the 100 fF pad. Keep other metal 30 um from the coil. The leads and their ground return
   are not in any figure here.
4. **Protection.** The coil is a low-resistance path for an ESD strike, but at 2 kV HBM it
   leaves the devices over their rating in our estimate, so protection still has to be planned at
   the board or package, or by a clamp designed for it. A diode stack on the pin loads the swing:
   three pw2nd diodes of 100 um2 each way take the SPDT's P1dB at the pin to 19.95 dBm at ff_hot
   (`make esd` on 08b5d58), and a single pair would compress TX near 4 to 5 dBm. Never use ind_03_90 as the
   coil: it costs 0.78 dB a path.

## S-parameter files

`make touchstone` writes Touchstone version 1 files of both products into build/touchstone at tt,
ss_hot, ss_cold and ff_hot: spdt_tx_CORNER.s3p and spdt_rx_CORNER.s3p (ports 1 TX, 2 ANT, 3 RX),
and dpdt_STATE_CORNER.s4p for tx1, tx2, rx1 and rx2 (ports 1 TX, 2 ANT1, 3 ANT2, 4 RX). They come
from the S-parameter benches on the merged RC extractions of the drawn blocks, run from 1.00 to
4.00 GHz in 10 MHz steps, and give real and imaginary parts at 50 ohm on every pin, without the
pad or the match. `make test` reads each file back and takes the insertion loss, isolation and
return loss of its state again over 2.40 to 2.50 GHz. In the CI run of 9b74839 all 92 figures in
the 24 files agreed within 0.01 dB with what the benches printed. The README tells how to load
them.
