# Error budget

The budget starts from the plan's first-cut device figures, which set the arms' first sizes, and
each term now carries the kit's figure as the benches measure it. Figures marked extracted come
from the drawn core's merged RC extraction and the drawn driver's RC extraction, in the sign-off run
`signoff run signoff/spdt.toml` made by `bash .ci/run` in a clean clone on this revision (the run
behind the README's table). Figures marked schematic come from the circuit files, either in the
first cut's sign-off run (with estimated wire loads, before the core was drawn) or from
`signoff sim sweeps/schematic.toml sparam --corner tt,ss_hot,ss_cold,ff_hot --samples 0` on this
revision (no wiring at all). The device and hold figures are schematic, from
`signoff sim signoff/spdt.toml BENCH --corner CORNER --samples 0` runs of the first cut.

## Device figures

One nfet_01v8 as the arms draw it (L 0.15 um, 10 um fingers), from the device bench at each corner.
The threshold is the gm-max extrapolation at 50 mV. Note that the kit's threshold is far above the
plan's first guess (0.43 V at tt, 0.32 V at ff_hot), so both the on-resistance and the hold are
larger than first budgeted.

| corner | Ron W (ohm um) | Vt (V) | Coff, gate and body floating (fF/um) | Cg on (fF/um) |
|---|---|---|---|---|
| tt | 785 | 0.705 | 0.351 | 1.52 |
| ss_hot | 1103 | 0.676 | 0.394 | 1.49 |
| ss_cold | 776 | 0.771 | 0.372 | 1.50 |
| ff_hot | 976 | 0.655 | 0.326 | 1.52 |

Square-law on-resistance: Ron = L / (mu Cox W (VDD - Vt)). ss_hot has the largest Ron W, because
the mobility falls with temperature and VDD is 1.62 V.

## Insertion loss

A series resistance R between two 50 ohm ports costs IL = 20 log10(1 + R / 100 ohm). A shunt
admittance G + jB at the middle of the path costs about 20 log10(1 + 25 ohm G) for its real part and
10 log10(1 + (25 ohm B)^2) for its imaginary part. The sparam bench measures every term on the arm
it belongs to, alone: on-resistance at DC, the on arm's real part at 2.45 GHz less its DC part, and
the off arms' admittance with their far end grounded. What is left of the total is wiring, the on
arms' junctions and mismatch.

TX mode, worst corner ss_hot (limit 1.8 dB):

| term | equation | hand figure | budget | schematic, first cut | extracted |
|---|---|---|---|---|---|
| series on-resistance (tx_series, W 200 um) | 20 log10(1 + Ron W / W / 100) | 5.5 ohm, 0.46 dB | 0.50 dB | 5.31 ohm, 0.449 dB | 0.449 dB |
| off-capacitance of tx_shunt at TX and rx_series at ANT | 10 log10(1 + (25 omega C)^2) | 72 fF, 0.003 dB | 0.15 dB | 0.010 dB | 0.010 dB |
| gate and body resistor loading, on and off devices | see below | | 0.20 dB | 0.070 dB | 0.070 dB |
| wiring, junctions of the on device, hold resistors, rest | | | 0.30 dB | 0.122 dB | 0.304 dB |
| total | | | 1.15 dB | 0.651 dB | 0.833 dB |

RX mode, worst corner ss_hot (limit 2.0 dB):

| term | equation | hand figure | budget | schematic, first cut | extracted |
|---|---|---|---|---|---|
| series on-resistance (rx_series, 3 x 400 um) | 20 log10(1 + 3 Ron W / W / 100) | 8.3 ohm, 0.69 dB | 0.75 dB | 7.97 ohm, 0.666 dB | 0.666 dB |
| off-capacitance of tx_series at ANT and rx_shunt at RX | 10 log10(1 + (25 omega C)^2) | 79 fF, 0.004 dB | 0.20 dB | 0.010 dB | 0.010 dB |
| gate and body resistor loading | see below | | 0.20 dB | 0.015 dB | 0.015 dB |
| wiring, junctions of the three on devices, hold resistors, rest | | | 0.30 dB | 0.287 dB | 0.554 dB |
| total | | | 1.45 dB | 0.978 dB | 1.245 dB |

Resistor loading. An on device's channel sees its gate resistor through Cg, and the off stacks'
floating gates and bodies dissipate about sum(k^2) / Rg and sum(k^2) / Rb of the stack voltage,
k being each device's share. Every gate resistor is at least twice the floor
Rg >= 20 / (omega Cg): tx_series 10 kohm against 4.3 kohm (Cg 0.30 pF), rx_series 5 kohm against
2.1 kohm (0.61 pF), tx_shunt 10 kohm against 5.7 kohm (0.23 pF), rx_shunt 20 kohm against 8.6 kohm
(0.15 pF). The body resistors are 20 kohm each.

The on-resistance, off-capacitance and loading terms come from the schematic arms alone (the
sparam deck includes them), so they read the same in both columns. The rest holds everything
else: the junction capacitance of the on devices and their wells, the 5 kohm RF holds (about
0.04 dB a node), and on the drawn core the wiring. Drawn, the RX rest is 0.55 dB against its
0.30 dB share (Wiring term, below). The
total stays inside its budget (1.245 against 1.45 dB) and the row (2.0 dB), because Ron came in
under its share.

### Wiring term

The whole switch on the circuit files without any wiring (sweeps/schematic.toml) against the
same switch with the drawn core, both on this revision:

| corner | il_tx, schematic / extracted (dB) | il_rx, schematic / extracted (dB) | iso_tx (dB) | rl_ant_rx (dB) |
|---|---|---|---|---|
| tt | 0.529 / 0.720 | 0.781 / 1.074 | 50.3 / 40.7 | 21.8 / 17.8 |
| ss_hot | 0.643 / 0.833 | 0.961 / 1.245 | 47.2 / 38.5 | 19.8 / 16.9 |
| ss_cold | 0.514 / 0.704 | 0.763 / 1.051 | 50.3 / 40.4 | 20.9 / 17.6 |
| ff_hot | 0.620 / 0.810 | 0.909 / 1.203 | 49.1 / 40.1 | 22.4 / 17.7 |

The drawn core costs 0.19 dB in TX mode and 0.28 to 0.29 dB in RX mode at every corner, 10 dB of
isolation and 3 to 4 dB of RX-mode return loss. The difference also holds Magic's well capacitors
in place of the kit's diodes, but the diode form of the same extraction moves il_rx by 0.03 dB
only (doc/layout.md), so it is nearly all wiring resistance and capacitance.

To find where the RX-mode part sits, we short or remove one group of the merged extraction at a
time and run the sparam bench at ss_hot on each copy (`make rx-wiring`, which runs
sweeps/rx_wiring.tcl and sweeps/rx_wiring.toml). A shorted group has its wiring resistors set to
0.1 mohm, a removed one loses its capacitors, and opened holds become 1 Gohm so that the operating
point keeps its DC path. A group's share is how far il_rx falls against the copy as drawn. The
first pair of columns is the drawing of 56a2087 (`git checkout 56a2087 -- layout/draw.tcl && make
rx-wiring` on 2cc80f2), the second the mended drawing (`make rx-wiring` on 2cc80f2). Every figure
is extracted.

| Group | il_rx, 56a2087 (dB) | share (dB) | il_rx, 2cc80f2 (dB) | share (dB) |
|---|---|---|---|---|
| none, as drawn | 1.245 | | 1.221 | |
| joining plates n1 and n2 with their finger strips, shorted | 1.088 | 0.157 | 1.070 | 0.150 |
| ANT bar and plates with the strips on them, shorted | 1.200 | 0.044 | 1.178 | 0.042 |
| RX plate with its strips, shorted | 1.203 | 0.042 | 1.181 | 0.040 |
| Magic's well capacitors (p-well to DNW, DNW to substrate), removed | 1.214 | 0.031 | 1.191 | 0.029 |
| hold resistors of the RF nodes, opened | 1.170 | 0.075 | 1.145 | 0.075 |
| other capacitors of ant, n1, n2 and rx, removed | 1.186 | 0.059 | 1.175 | 0.045 |
| the RX path's own wiring: both plates, ANT, RX and capacitors together | 0.942 | 0.303 | 0.942 | 0.279 |
| every group at once | 0.849 | 0.396 | 0.849 | 0.372 |

The loss sits in the series resistance of the RX series stack. In the merged netlist of 56a2087 the
wiring between the two devices' terminals is 0.99 ohm at n1 and at n2, and 0.56 and 0.52 ohm from
the ANT and RX ports to the stack's ends, 3.06 ohm in all, and the plates' row gives 0.079 dB an
ohm. Most of it is not metal. Magic counts each diffusion contact (licon) at 185 ohm, and a 10 um
strip holds 29, so each side of a 40-finger device has about 0.31 ohm in its contacts, 1.87 ohm
over the stack's six sides. The metal2 run of each strip out to its plate was 0.9 ohm a strip.
The capacitors that count are the off devices' interleaved strips: 52 fF across the TX series
device loads ANT, and the RX shunt's strips load RX. The holds' share is the circuit's own
5 kohm, which the circuit files carry as well, and the wells' share is the junction term in
Magic's form.

A mended drawing (doc/layout.md, Strips and plates, tried), in which the strips' metal2 covers
only the half of each finger towards its plate and the plates come to 0.2 um of the fingers, took
0.024 dB off il_rx at ss_hot and added 1.2 dB of isolation, but it was put back because it slowed
the DPDT's transients beyond the CI budget. The 1.1 dB that the layout was aimed at is not reached
(doc/failures.md): with every wiring resistance and capacitor of the path gone the copy reads
0.942 dB, and the contacts alone would put back about 0.15 dB. The core as drawn reads 1.245 dB.

The whole switch on the mended drawing, from `signoff run signoff/spdt.toml -j 2` on 3b76857
(SIGNOFF PASS, 29 min on 2 cores), against the CI run of 08b5d58 (dB, extracted), before it was
put back:

| corner | il_tx | il_rx | iso_tx | rl_ant_tx | rl_ant_rx | il_rx rest |
|---|---|---|---|---|---|---|
| tt | 0.720 / 0.711 | 1.074 / 1.051 | 40.69 / 42.09 | 21.44 / 21.98 | 17.75 / 18.30 | 0.546 |
| ss_hot | 0.833 / 0.824 | 1.245 / 1.221 | 38.47 / 39.71 | 20.49 / 20.94 | 16.90 / 17.36 | 0.530 |
| ss_cold | 0.704 / 0.695 | 1.052 / 1.028 | 40.45 / 41.81 | 21.27 / 21.79 | 17.56 / 18.09 | 0.532 |
| ff_hot | 0.810 / 0.801 | 1.203 / 1.180 | 40.15 / 41.58 | 21.37 / 21.89 | 17.74 / 18.26 | 0.566 |

The compression point moved by +0.006 to +0.013 dB (24.495 dBm at ff_hot) and the DC of the RF
nodes at ff_hot from 13.7 to 14.1 mV. The drawing as it stands is that of the CI run of
08b5d58, which the other tables of this document, the README and the datasheet give.

## Isolation and return loss

Isolation TX to RX in TX mode (limit 20 dB, stretch 27 dB) is a divider. ANT, driven from TX
through the on tx_series and loaded by the antenna, leaks through the off rx_series stack (the
series element, an admittance Y) into the on rx_shunt in parallel with the LNA's 50 ohm (the shunt
element). The leak is about |Y| (Ron || 50 ohm), and in dB it splits into one term for each
element, each counted as isolation it adds:

    iso = -20 log10(|Y| 50 ohm) + 20 log10(1 + 50 ohm / Ron) + rest

The iso_terms bench measures the terms on the arms alone, as the sparam bench does for insertion
loss, at 2.50 GHz, the band's worst point for a capacitive leak. The series term is the off
rx_series' transfer admittance (ANT end driven, RX end grounded) on a copy of the arm whose gate
and body resistors are taken as ideal (their DC values, but 1 Tohm in the ac runs), written as a
capacitance. The shunt term uses the on rx_shunt's resistance at DC. The resistor loading is how
far the arm as drawn moves from that copy. The control and supply term is the whole switch against
the core alone with ideal vc, vcb and VDD. The rest is what is left of the core's isolation: the
on tx_series' resistance, the junctions at ANT and RX and the RF holds. The wiring term is the drawn
core's rest less the circuit files' rest.

The plan gives isolation three leaks, added in phase: the divider at -38 dB (hand figure -43 dB),
VDD and the DNW ties at -32 dB, and the wiring and substrate once drawn at -30 dB, -23 dB together
against the 20 dB limit. The budget below keeps that sum. The divider's 38 dB is split between its
two elements, each keeping about half of the 4.7 dB between the hand figures and 38 dB. Added in
phase to the divider, the second leak costs 9.5 dB of isolation and the third 5.3 dB. The plan
gives no share inside the second leak, so we set one here: 1.0 dB for the resistor loading (every
gate resistor is at least twice its floor, so by hand the loading moves |Y| by a few percent),
3.0 dB for the control and supply path and 5.5 dB for the rest.

TX mode, worst corner ss_hot:

| term | equation | hand figure | budget | schematic | extracted |
|---|---|---|---|---|---|
| off-capacitance of rx_series, ideal resistors | -20 log10(omega C 50 ohm) | 52 fF, 27.8 dB | at least 25.5 dB (68 fF) | 35.2 fF, 31.17 dB | 35.2 fF, 31.17 dB |
| on-resistance of rx_shunt, with the LNA | 20 log10(1 + 50 ohm / Ron) | 11 ohm, 14.9 dB | at least 12.5 dB (15.5 ohm) | 10.67 ohm, 15.10 dB | 10.67 ohm, 15.10 dB |
| gate and body resistor loading of rx_series | 20 log10(\|Y ideal\| / \|Y\|) | | at least -1.0 dB | 0.17 dB | 0.17 dB |
| control and supply path | whole switch less the core with ideal controls | | at least -3.0 dB | 0.003 dB | 0.029 dB |
| rest: tx_series Ron, junctions, RF holds | what is left of the core | 0.47 dB (tx_series Ron) | at least -5.5 dB | 0.81 dB | 0.81 dB |
| wiring | rest, drawn less circuit files | | at least -5.3 dB | | -8.81 dB |
| total (iso_tx) | | 43.1 dB | at least 23.2 dB | 47.25 dB | 38.46 dB |

Every corner, circuit files / drawn core where the two runs differ (dB unless marked):

| corner | C (fF) | off-capacitance | Ron (ohm) | on-resistance | resistor loading | control and supply | rest | wiring | iso_tx |
|---|---|---|---|---|---|---|---|---|---|
| tt | 32.5 | 31.87 | 7.60 | 17.59 | 0.20 | 0.004 | 0.61 | -9.61 | 50.28 / 40.67 |
| ss_hot | 35.2 | 31.17 | 10.67 | 15.10 | 0.17 | 0.003 / 0.029 | 0.81 | -8.81 | 47.25 / 38.46 |
| ss_cold | 33.0 | 31.72 | 7.43 | 17.76 | 0.19 | 0.004 / 0.003 | 0.60 | -9.82 | 50.27 / 40.45 |
| ff_hot | 31.3 | 32.20 | 9.45 | 15.98 | 0.23 | 0.004 / 0.016 | 0.74 | -9.01 | 49.14 / 40.14 |

The divider gives 46.3 dB at ss_hot against its 38 dB budget, 3.6 dB more than by hand, because
the stack passes 35 fF rather than the 52 fF of three Coff in series. Its inner nodes' capacitance
to the substrate (junctions, wells, the holds' poly) takes part of the leak to ground before it
reaches RX: the sparam bench sees 85 fF at the same arm's ANT end, of which 35 fF arrives at RX. The gate and body resistors add 0.2 dB for the same reason, and the driver and supply
add nothing measurable. The wiring, 8.8 to 9.8 dB, is over its 5.3 dB share, but the divider's
surplus covers it, and the drawn switch keeps 38.5 dB against the 23.2 dB budget and the 27 dB
stretch. Note that the ideal copy holds its bodies at DC: with plain 10 Mohm resistors the DNW's
leakage lifts the bodies to 0.37 V at ss_hot, and the stack then passes 25 % more, so the body
resistors must stay small enough to hold the bodies down as well as large enough to float them.

The figures come from `make iso-terms`, which runs `signoff sim sweeps/iso_terms_schematic.toml
iso_terms --corner tt,ss_hot,ss_cold,ff_hot --samples 0 -j 1` (circuit files, no wiring) and the same
on sweeps/iso_terms.toml (drawn core), on this revision. The totals agree with the sparam bench's
iso_tx in the Wiring term table to its digits.

ANT return loss (limit 10 dB): RX mode is the worse mode, because the off tx_series (84 fF at
ss_hot, from the sparam bench) and the wide on rx_series devices' junctions load ANT. The plan's
bound of 0.45 pF at ANT gives 12 dB. Extracted: 16.9 dB in RX mode and 20.5 dB in TX mode at
ss_hot; with the 100 fF pad beside ANT, 14.9 dB and 17.6 dB.

## Compression point

15 dBm is 1.78 V peak on 50 ohm, and 1.83 V at TX behind the series on-resistance. The off stacks
tx_shunt and rx_series hold it. An off device with gate and body floating at the mid-point of its
drain and source begins to conduct near |Vds| = 2 Vt, less the body's forward bias; in practice the
floating body self-biases negative and the device holds more. The hold bench measures it, at
ff_hot first (the sizing corner). The hard tie was run once on a copy of the arms with each DNW
resistor replaced by 1 ohm to VDD, and is not kept in the project:

| hold bench, ff_hot | 50 kohm DNW tie with ps2dn (chosen) | DNW tied hard to VDD |
|---|---|---|
| one off device (rx_shunt, W 100 um): peak Vds at its node's 1 dB point | 2.00 V (17.1 dBm), body DC -171 mV | 2.06 V (17.3 dBm) |
| tx_shunt stack at 15 dBm: share of each device, TX end first | 0.54, 0.30, 0.29 | 0.60, 0.33, 0.33 |
| tx_shunt stack: 1 dB point | none up to 24 dBm (4.85 V peak) | none up to 24 dBm (4.92 V) |
| rx_series stack at 15 dBm: shares, ANT end first | 0.49, 0.31, 0.31 | 0.58, 0.32, 0.33 |
| rx_series stack: 1 dB point | none up to 24 dBm (4.65 V) | none up to 24 dBm (4.81 V) |

The 50 kohm tie lets each DNW float at RF behind its own ps2dn junction to the substrate, and evens
the sharing, so it stays. The ps2dn junction matters: without it the same run gives the TX shunt's
swinging-end device a share of 0.43, which would overstate the hold on silicon. At 15 dBm the
swinging-end device of tx_shunt carries about 0.54 x 1.83 V = 0.99 V against a 2.0 V hold: about
6 dB of headroom per device at ff_hot. The
hold-resistor and body time constants (Rb Cbody about 5 ns) are covered by 60 periods (24.5 ns) a
power step, and the settling check (two windows within 0.02 dB) passes at every step.

The whole switch in the p1db bench reaches its 1 dB point between 24.5 and 25.4 dBm on the drawn
core, lowest at ff_hot, and the ten mismatch samples at ff_hot lie within 0.02 dB of the corner:

| corner | P1dB, extracted (dBm) | small-signal gain, extracted (dB) | share of the first tx_shunt / rx_series device at 15 dBm |
|---|---|---|---|
| tt | 25.24 | -0.76 | 0.49 / 0.45 |
| ss_hot | 25.42 | -0.88 | 0.48 / 0.44 |
| ss_cold | 25.23 | -0.75 | 0.48 / 0.47 |
| ff_hot | 24.49 | -0.85 | 0.49 / 0.45 |
| ff_hot, 10 mismatch samples | 24.48 to 24.50 | | |

At 15 dBm and ff_hot each off device keeps at least 6.9 dB of headroom on the drawn core. The
table takes each device's peak Vds over the settled last 8 periods of the 15 dBm step and sets it
against the 2.0 V hold of one off device from the hold bench, as 20 log10(2.0 V / peak). The hold
was measured on a W 100 um device and is taken as the same for the wider ones, since it is a
voltage per device. The figures come from p1db.dat of `signoff sim signoff/spdt.toml p1db --corner
ff_hot --samples 0 -j 1 --out build/p1db_ff_hot` on this revision (P1dB 24.49 dBm):

| off device, ff_hot, 15 dBm | share of its stack | peak Vds (V) | headroom (dB) |
|---|---|---|---|
| tx_shunt 1 (TX end), stack peak 1.84 V | 0.492 | 0.904 | 6.9 |
| tx_shunt 2 | 0.320 | 0.588 | 10.6 |
| tx_shunt 3 (ground end) | 0.317 | 0.582 | 10.7 |
| rx_series 1 (ANT end), stack peak 1.60 V | 0.446 | 0.715 | 8.9 |
| rx_series 2 | 0.325 | 0.521 | 11.7 |
| rx_series 3 (RX end) | 0.335 | 0.537 | 11.4 |

The extracted core has Magic's linear well capacitors, smaller than the kit's junctions; with the
kit's diodes put back (doc/layout.md) the 1 dB point at ss_cold falls by 0.4 dB to 24.8 dBm and
the first tx_shunt device's share rises to 0.57. The schematic runs of the first cut's circuit
files (before the core was drawn, 20 kohm RF holds) gave:

| corner | P1dB (dBm) | small-signal gain (dB) | run, one core |
|---|---|---|---|
| tt | 25.09 | -0.57 | 102 s |
| ss_hot | 24.90 | -0.69 | 100 s |
| ss_cold | 24.93 | -0.56 | 94 s |
| ff_hot | 24.28 | -0.65 | 90 s |
| ff_hot, 10 mismatch samples | 24.277 to 24.289 | -0.654 to -0.651 | 9 min 1 s for all 11 runs on 2 cores |

The staircase climbs from 4 dBm in 0.5 dB steps and stops after the first step that is 1.02 dB
down, so a run holds 42 to 44 steps. On the schematic the off stacks share the swing at 15 dBm as
on the hold bench:

| corner | tx_shunt shares, TX end first | rx_series shares, ANT end first |
|---|---|---|
| ss_cold | 0.58, 0.32, 0.27 | 0.52, 0.32, 0.32 |
| ff_hot | 0.52, 0.32, 0.31 | 0.49, 0.31, 0.31 |

The bodies' DC at 15 dBm is the least certain figure of the bench. The run reads, device by device:

| corner | tx_shunt (mV) | rx_series (mV) | tx_series (mV) |
|---|---|---|---|
| ss_cold | 104, 34, 11 | 224, 88, 40 | 28 |
| ff_hot | 11, 9, 5 | 49, 28, 16 | 12 |

The first rx_series device at ss_cold read 48 to 60 mV with the kit's well-diode resistance, and 35 to
259 mV with rs = 0 as the simulator's step went from 1/40 to 1/320 period, with no trend. The deck
runs the well diodes without their series resistance and with fc = 0.9, because the kit's values
stall or stop the transient once a well junction conducts (see Design failures). Neither change
moves the gain by more than 0.01 dB below 24 dBm.

## Switching and break-before-make

Behind Rg a gate falling from VDD crosses Vt after ln(VDD / Vt) Rg Cg, a rising one after
ln(VDD / (VDD - Vt)) Rg Cg. RgCg is about 3.0 ns for tx_series, rx_series and rx_shunt and 2.3 ns
for tx_shunt. The driver delays each turn-on on a small internal node (110 kohm for vc, 58 kohm for
vcb, into the output inverter's own gates) and starts each turn-off from MODE.

| figure | budget | extracted, drawn core and driver |
|---|---|---|
| switching time, worst edge | 20 ns | 11.0 (ff_hot) to 16.1 ns (ss_cold) |
| break-before-make gap at the gates | 0 ns or more | 3.45 (ff_hot) to 6.28 ns (ss_cold); 3.33 to 3.51 ns over 10 mismatch samples at ff_hot |

The drawn blocks slow both edges: on the first cut's schematic the
switching time was 9.6 to 13.7 ns and the gap 2.8 to 5.0 ns. At the crossings (doc/crossings.md)
the switching time reaches 14.4 ns (ff, 1.62 V, 85 C, res high) and the gap falls to 2.58 ns (ff,
1.98 V, 85 C, res low).

Two corner reasons of the plan turned out otherwise: the slowest switching corner is ss_cold, not
ss_hot (the PMOS pull-ups are weakest cold at 1.62 V), and the smallest gap is with res low, because
both the driver's delays and the gates' fall scale with the poly resistance.

## Static current and DC of the RF nodes

No resistor carries DC: every res_high_po ends on nodes at the same DC potential. The driver's
inverters leak 0.0033 uA at tt (budget 0.05 uA, limit 0.5 uA); at ff_hot it is 0.55 uA, which no
row limits.

With TX and ANT DC-blocked, as in use, the off stacks rectify and the hold resistors alone return
the current. On the drawn core, with the RF holds at 5 kohm, the largest DC of TX, ANT and RX at
15 dBm is 3.8 mV (tt), 5.8 mV (ss_hot), 0.8 mV (ss_cold) and 13.7 mV (ff_hot), from the dcbias
bench in the CI run of 08b5d58; the project limits it to 50 mV. The bench runs at reltol 1e-5.
At the default tolerance it read -39 to -46 mV, and up to -127 mV with the first cut's 20 kohm
holds, but those figures were mostly the simulator's error (Design failures).

## Area

The drawn core takes 12,476 um2 and the driver 968 um2, 0.0134 mm2 together before the top cell
places them. The comparison table of published 2.4 GHz series-shunt CMOS switches in "Design of a
nanoswitch in 130 nm CMOS technology for 2.4 GHz wireless terminals" (Section 3, Table 2) gives:

| Design | Process | Area (mm2) |
|---|---|---|
| its reference [8], 2001 | 0.18 um | 0.45, with pads |
| its references [9] and [10], 2001 and 2004 | 0.18 um | 0.28 |
| its reference [14], 2006 | 0.18 um | 0.03 |
| its reference [11], 2004 | 0.35 um | 0.026 |
| that paper's own switch, 2014 | 0.13 um | 0.0071 |
| this core and driver, drawn | sky130 | 0.0134 |

Our area goes mostly to the isolated wells and the bias resistors: every one of the eight devices
has its own DNW with the kit's ring, neighbouring DNWs keep 6.3 um apart, and the resistor banks
beside the two columns take more than half the core's width.

## Compute

A p1db run is at most 53 steps x 60 periods x 80 samples, stopped one step past 1 dB (42 to 44
steps), on the whole switch. On the drawn core's merged extraction a run first took about 7.5
CPU-minutes (four corners took 30 CPU-minutes, `signoff sim signoff/spdt.toml p1db --corner
tt,ss_hot,ss_cold,ff_hot --samples 0 -j 4`, on the revision with 20 kohm RF holds), against 90 to
102 s on the circuit files; Magic's own RC netlist would take well over an hour (doc/layout.md).
With the default solver the 14 p1db runs of a sign-off were most of a whole CI run of 31 min 1 s on
8 cores (219 CPU-minutes).

ngspice's statistics (`rusage all`) on the first three steps at ff_hot showed 32 of 43 s in matrix
factoring: Magic's coupling capacitors tie the drawn core's 175 nets densely together. With
`.options klu` the same three steps took 21 s and gave the same step gains to 1e-5 dB, so the long
transient benches (p1db, switching, dcbias, function, idle, hotswitch) use KLU. One bench at one
corner on an idle machine, `signoff sim signoff/spdt.toml BENCH --corner C --samples 0 -j 1`:

| Bench, corner | Default solver (CI run, 8 jobs) | KLU | Figure, default / KLU |
|---|---|---|---|
| p1db, ff_hot | 695 s | 345 s | 24.4905 / 24.4907 dBm |
| switching, ss_cold | 141 s | 55 s | t_switch 16.1081 / 16.1081 ns |
| dcbias, ss_cold | 234 s | 144 s | 45.7 / 45.6 mV |
| function, tt | 133 s | 79 s | 4 / 4 windows |

The default solver's times come from a loaded machine (eight runs at once), so they overstate the
gain somewhat. With KLU the whole CI run of 7e79d85 in a clean clone took 15 min 49 s on 8 cores, with
the same figures as before to the table's digits (dc_rf 45.6 mV against 45.7 mV).

The figures have been made cheaper since, without dropping a row: the p1db staircase steps
coarsely below the knee, the model bench steps finely only near its fitted point, and the merged
core grounds its smallest couplings. doc/compute.md holds the CPU table of each CI run and the
locked figures against the run before those changes.

## DPDT

The DPDT's budget is the table "Budgets, worst corner, drawn" in Architecture, section "DPDT: two
antennas", which starts from the SPDT's measured terms above. Every path still has one series arm,
but each end of it now carries two off arms, and the RF holds at TX and at each antenna are about
2 kohm, so the holds get a term of their own instead of sitting in the rest.

The dpdt_terms bench measures each term on the arm files alone, as the sparam and iso_terms benches
do for the SPDT, and the totals on the whole DPDT in all four states, with AC and S-parameter
analyses only. The figures come from `make dpdt-terms` on ff9ae22, which runs `signoff sim
sweeps/dpdt_terms.toml dpdt_terms --corner tt,ss_hot,ss_cold,ff_hot --samples 0 -j 2` on the drawn
core and decoder (the merged extractions of `make layout-dpdt` and `make layout-dpdt-driver`) and
the same on sweeps/dpdt_terms_schematic.toml, the circuit files without any wiring. In the tables a
term of an arm alone is marked schematic, and a total, or a rest taken from a total, extracted. One
run takes about 4 s of ngspice on the drawn blocks and 1 s on the circuit files. The whole target
took 160 CPU-seconds, about half of it drawing and extracting both blocks again.

ANT2 mirrors ANT1. Both use the same arm files, and their drawn totals agree within 0.002 dB of
insertion loss and of iso_tx and within 0.04 dB of ant_iso at every corner, so the tables give
ANT1. Note that the drawn figures move slightly from one layout run to the next. Magic's netlists of
the same sources differ between runs, `make layout-dpdt` grounded 3211 small couplings in one run
and 3209 in another, and between the two il_rx1 at ss_hot moved by 0.001 dB and ant_iso in rx1 by
0.013 dB.

### Insertion loss

The equations are the SPDT's. A series resistance R between two 50 ohm ports costs
20 log10(1 + R / 100 ohm), and a shunt admittance G + jB costs about 20 log10(1 + 25 ohm G) for its
real part and 10 log10(1 + (25 ohm B)^2) for its imaginary part. The on-resistance is the on arm's
at DC. The resistor loading is the on arm's real part at 2.45 GHz less its DC part, plus the real
part of the off arms' admittance. The off arms are measured at 2.45 GHz with their far end
grounded, which in the DPDT is where an on shunt holds it. The holds are the core's res_high_po
sizes, measured alone at 2.45 GHz. The rest is the whole DPDT's worst loss over 2.40 to 2.50 GHz
less all four terms: the on arm's junctions and wells and, once drawn, the wiring.

| path | off arms at the near end | off arms at the far end | RF holds |
|---|---|---|---|
| TX to ANT1 (tx1) | tx_stack to ANT2, TX shunt | rx_series to RX, ANT1 shunt | TX and ANT1, about 2 kohm each |
| ANT1 to RX (rx1) | tx_stack to TX, ANT1 shunt | rx_series to ANT2, RX shunt | ANT1 about 2 kohm, RX about 5 kohm |

TX to ANT1, worst corner ff_hot (limit 1.8 dB):

| term | equation | hand figure | budget | measured | from |
|---|---|---|---|---|---|
| series on-resistance (tx_stack, 3 x 600 um) | 20 log10(1 + R / 100 ohm) | 5.5 ohm, 0.46 dB | 0.46 dB | 4.70 ohm, 0.399 dB | schematic |
| off arms at both ends | 10 log10(1 + (25 ohm B)^2) | | 0.03 dB | 223 fF, 0.032 dB | schematic |
| gate and body resistor loading, on and off arms | 20 log10(1 + Re Z / 100 ohm) less the on-resistance term, plus 20 log10(1 + 25 ohm G) | | 0.05 dB | 0.170 dB | schematic |
| RF holds at TX and ANT1 | 20 log10(1 + 25 ohm (G_TX + G_ANT1)) | 2 kohm each, 0.22 dB | 0.22 dB | 1.77 kohm each, 0.241 dB | schematic |
| wiring and junctions (rest) | total less the terms above | | 0.40 dB | 0.557 dB | extracted |
| total (il_tx1) | | | 1.16 dB, with 0.64 dB of margin to the limit | 1.400 dB | extracted |

ANT1 to RX, worst corner ss_hot (limit 2.0 dB):

| term | equation | hand figure | budget | measured | from |
|---|---|---|---|---|---|
| series on-resistance (rx_series, 3 x 400 um) | 20 log10(1 + R / 100 ohm) | 8.3 ohm, 0.69 dB | 0.67 dB | 7.97 ohm, 0.666 dB | schematic |
| off arms at both ends | 10 log10(1 + (25 ohm B)^2) | | 0.03 dB | 291 fF, 0.054 dB | schematic |
| gate and body resistor loading, on and off arms | as above | | 0.03 dB | 0.143 dB | schematic |
| RF holds at ANT1 and RX | 20 log10(1 + 25 ohm (G_ANT1 + G_RX)) | 2 and 5 kohm, 0.15 dB | 0.15 dB | 2.20 and 6.17 kohm, 0.133 dB | schematic |
| wiring and junctions (rest) | total less the terms above | | 0.55 dB | 0.595 dB | extracted |
| total (il_rx1) | | | 1.43 dB, with 0.57 dB of margin to the limit | 1.590 dB | extracted |

Every corner, in dB unless marked. The arm terms are schematic, and the rest and the total are given
as circuit files (schematic) / drawn (extracted):

| corner | TX: Ron (ohm) | on-resistance | off arms | loading | hold (kohm) | holds | rest | il_tx1 |
|---|---|---|---|---|---|---|---|---|
| tt | 3.78 | 0.323 | 0.039 | 0.168 | 1.96 | 0.219 | 0.249 / 0.538 | 0.998 / 1.287 |
| ss_hot | 5.30 | 0.449 | 0.052 | 0.160 | 2.20 | 0.195 | 0.263 / 0.537 | 1.118 / 1.392 |
| ss_cold | 3.70 | 0.315 | 0.047 | 0.165 | 2.12 | 0.203 | 0.252 / 0.527 | 0.982 / 1.257 |
| ff_hot | 4.70 | 0.399 | 0.032 | 0.170 | 1.77 | 0.241 | 0.218 / 0.557 | 1.060 / 1.400 |

| corner | RX: Ron (ohm) | on-resistance | off arms | loading | RX hold (kohm) | holds | rest | il_rx1 |
|---|---|---|---|---|---|---|---|---|
| tt | 5.68 | 0.480 | 0.041 | 0.150 | 5.44 | 0.150 | 0.216 / 0.597 | 1.036 / 1.417 |
| ss_hot | 7.97 | 0.666 | 0.054 | 0.143 | 6.17 | 0.133 | 0.228 / 0.595 | 1.223 / 1.590 |
| ss_cold | 5.55 | 0.469 | 0.049 | 0.147 | 5.84 | 0.139 | 0.216 / 0.588 | 1.020 / 1.392 |
| ff_hot | 7.06 | 0.592 | 0.034 | 0.147 | 4.95 | 0.165 | 0.223 / 0.616 | 1.160 / 1.554 |

Both paths stay inside their limits, with 0.40 dB to spare from TX to ANT1 and 0.41 dB from ANT1
to RX, against the 0.64 and 0.57 dB of margin that the budget planned. The on-resistance is within
its share at every corner. The holds exceed theirs only at ff_hot, where the poly is low and the
2 kohm holds come out at 1.77 kohm. Because of the holds and the drawn rest, TX to ANT1 is worst at
ff_hot once drawn (1.400 against 1.392 dB at ss_hot), while on the circuit files ss_hot is worst.

Three terms are over their shares. The resistor loading reads 0.16 to 0.17 dB in TX mode against
0.05 dB and 0.14 to 0.15 dB in RX mode against 0.03 dB, and nearly all of it is the off arms'
conductance (the on arms' own part is -0.001 to -0.004 dB). At ss_hot the off tx_stack passes
321 uS, the off rx_series 226 uS, an off tx_shunt 102 uS and the off rx_shunt 25 uS, so in TX mode
TX and ANT1 each carry nearly as much conductance from their off arms as from their 2 kohm holds.
The TX stack is the widest arm and has the smallest gate resistors (about 4 kohm), and it passes the
most. The off arms' imaginary part reads 0.03 to 0.05 dB against 0.03 dB, for 222 to 291 fF on the
two nodes together. The rest reads 0.53 to 0.56 dB in TX mode against 0.40 dB and 0.59 to 0.62 dB
in RX mode against 0.55 dB. On the circuit files it is 0.22 to 0.26 dB in both modes, so the drawn
core adds 0.27 to 0.34 dB from TX to ANT1 and 0.37 to 0.39 dB from ANT1 to RX, against the SPDT's
0.19 dB and 0.28 to 0.29 dB.

### Isolation

The equation is the SPDT's. Each leak is an off series stack (an admittance Y) into an on shunt with
a 50 ohm port beside it, and in dB it splits into one term for each element:

    iso = -20 log10(|Y| 50 ohm) + 20 log10(1 + 50 ohm / Ron) + rest

The series element is the off stack's transfer admittance on its arm file, driven at one end with
the far end grounded, at 2.50 GHz, the band's worst point for a capacitive leak, and written as a
capacitance C = |Y| / omega. Unlike the SPDT's iso_terms bench, this one keeps the arm's own gate
and body resistors in the series element. The shunt element uses the on shunt's resistance at DC.
The rest is the whole DPDT's isolation at 2.50 GHz less both elements: the on series arm's
resistance, the other leak paths, the junctions and holds, the decoder and supply, and the wiring.
The circuit-file run gives the rest without wiring, and the wiring is the drawn rest less that.

| figure | state | series element | shunt element |
|---|---|---|---|
| iso_tx | tx1 | rx_series, ANT1 to RX | rx_shunt, beside the LNA's 50 ohm |
| ant_iso | tx1 | tx_stack, TX to ANT2 | ANT2's tx_shunt, beside the antenna's 50 ohm |
| ant_iso | rx1 | rx_series, RX to ANT2 | ANT2's tx_shunt, beside the antenna's 50 ohm |

Architecture gives isolation as totals only. iso_tx's first path is the SPDT's, 38 dB drawn, and its
second path, through the idle antenna's off TX stack, on shunt and off RX stack, is about -40 dB
twice over. ant_iso is one off stack (about 66 fF, 985 ohm) into the idle antenna's on shunt (about
15 ohm with 50 ohm beside it), about 36 dB by hand, with a limit of 20 dB and a goal of 30 dB. We
set the shares here. iso_tx takes the SPDT's. The series element keeps 24.5 dB, the SPDT's 25.5 dB
less the 1.0 dB it sets aside for resistor loading, because this bench measures the arm with its
resistors. The shunt element keeps 12.5 dB, and the rest takes the SPDT's control and supply, rest
and wiring shares together, -13.8 dB, which gives 23.2 dB in all. ant_iso is budgeted at its goal of 30 dB. Each
element keeps about 2.3 dB under its hand figure, as the SPDT's two elements do, and the rest takes
the remaining -3.8 dB. Note that by the equation above the Architecture's two elements give
25.7 + 12.7 = 38.4 dB at 2.50 GHz. Its 36 dB is 985 ohm against the 15 ohm shunt alone, without the
antenna's 50 ohm beside it.

iso_tx, TX to RX in tx1, worst corner ss_hot (limit 20 dB):

| term | equation | hand figure | budget | measured | from |
|---|---|---|---|---|---|
| series element: off rx_series, ANT1 to RX | -20 log10(omega C 50 ohm) | 52 fF, 27.8 dB | at least 24.5 dB (76 fF) | 34.5 fF, 31.34 dB | schematic |
| shunt element: on rx_shunt, with the LNA | 20 log10(1 + 50 ohm / Ron) | 11 ohm, 14.9 dB | at least 12.5 dB (15.5 ohm) | 10.67 ohm, 15.10 dB | schematic |
| rest: TX stack Ron, the path through the idle antenna, junctions, holds, decoder, wiring | total less both elements | | at least -13.8 dB | -7.30 dB | extracted |
| total (iso_tx1) | | 42.7 dB | at least 23.2 dB | 39.14 dB | extracted |

ant_iso, TX to the idle ANT2 in tx1, worst state and corner ss_hot (limit 20 dB, goal 30 dB):

| term | equation | hand figure | budget | measured | from |
|---|---|---|---|---|---|
| series element: off tx_stack, TX to ANT2 | -20 log10(omega C 50 ohm) | 66 fF, 25.7 dB | at least 23.4 dB (86 fF) | 53.4 fF, 27.54 dB | schematic |
| shunt element: ANT2's on tx_shunt, with the antenna | 20 log10(1 + 50 ohm / Ron) | 15 ohm, 12.7 dB | at least 10.4 dB (21.6 ohm) | 21.40 ohm, 10.47 dB | schematic |
| rest: TX stack Ron, other paths, junctions, holds, decoder, wiring | total less both elements | | at least -3.8 dB | -8.35 dB | extracted |
| total (ant_iso_tx1) | | 38.4 dB (Architecture: about 36 dB) | at least 30 dB | 29.66 dB | extracted |

Every corner, in dB unless marked, with the rest and the totals as circuit files (schematic) / drawn
(extracted):

| corner | iso_tx: C (fF) | series | Ron (ohm) | shunt | rest | wiring | iso_tx1 |
|---|---|---|---|---|---|---|---|
| tt | 31.7 | 32.07 | 7.60 | 17.59 | 1.10 / -8.30 | -9.40 | 50.76 / 41.36 |
| ss_hot | 34.5 | 31.34 | 10.67 | 15.10 | 1.30 / -7.30 | -8.60 | 47.74 / 39.14 |
| ss_cold | 32.3 | 31.91 | 7.43 | 17.76 | 1.08 / -8.56 | -9.64 | 50.75 / 41.11 |
| ff_hot | 30.5 | 32.42 | 9.45 | 15.97 | 1.17 / -7.52 | -8.69 | 49.57 / 40.87 |

| corner | ant_iso: C (fF) | series | Ron (ohm) | shunt | rest | wiring | ant_iso_tx1 | ant_iso_rx1 |
|---|---|---|---|---|---|---|---|---|
| tt | 49.1 | 28.28 | 15.21 | 12.64 | 0.52 / -9.24 | -9.76 | 41.44 / 31.68 | 45.93 / 36.35 |
| ss_hot | 53.4 | 27.54 | 21.40 | 10.47 | 0.50 / -8.35 | -8.85 | 38.51 / 29.66 | 43.32 / 34.64 |
| ss_cold | 50.1 | 28.10 | 14.89 | 12.79 | 0.52 / -9.45 | -9.97 | 41.41 / 31.43 | 45.89 / 36.08 |
| ff_hot | 47.3 | 28.61 | 18.93 | 11.23 | 0.42 / -8.56 | -8.98 | 40.25 / 31.28 | 45.01 / 36.17 |

In rx1 the series element is the idle antenna's off rx_series, which passes the same as in iso_tx
(31.34 dB at ss_hot), and the shunt element is the same ANT2 shunt. The rest there is 1.2 to 1.5 dB
on the circuit files and -7.2 to -8.6 dB drawn, and rx1 keeps about 5 dB more than tx1.

iso_tx keeps 39.1 dB at ss_hot against its 23.2 dB budget and the 20 dB limit. Its elements are the
SPDT's arms and read the SPDT's figures: the series element's 31.34 dB is the SPDT's 31.17 dB with
ideal resistors plus their 0.17 dB. The second path, through the idle antenna, costs nothing
visible, since the rest is positive on the circuit files. The drawn core takes 8.6 to 9.6 dB, close
to the SPDT's 8.8 to 9.8 dB.

ant_iso meets its limit by 9.7 dB at ss_hot but misses the 30 dB goal there by 0.34 dB; the other
corners read 31.3 dB or more. Both elements are inside their budgets. The stack passes 53 fF
against 66 fF by hand, much as rx_series passes 35 fF against 52 fF. The ANT shunt reads 21.4 ohm
at ss_hot, and the Architecture's 15 ohm is its typical figure. On the circuit files the rest is
+0.4 to +0.5 dB and ant_iso reads 38.5 dB at ss_hot, close to the hand figure, so the goal is lost
to the 8.8 to 10.0 dB that the drawn core takes.

The extraction holds no coupling between TX and the idle antenna's plate. It does hold 155 fF of
wiring capacitance across each 600 um device of a TX stack (TX to the first inner node, inner node
to inner node, and the second inner node to the antenna), summed from
build/layout/dpdt_core_merged.spice of `make layout-dpdt` on ff9ae22. Against the device's own
off-capacitance of about 236 fF at ss_hot (0.394 fF/um, Device figures), that raises the stack's
leak by about 20 log10((236 + 155) / 236) = 4.4 dB by hand. Each rx_series device carries 103 fF
against 158 fF, about the same ratio, so the wiring across the stacks accounts for about half of
both wiring terms. We have not split the other half. The levers are that wiring and the ANT
shunt's width. By the shunt equation alone, a 3 x 225 um ANT shunt (about 14 ohm at ss_hot) would
add about 2.6 dB to ant_iso, at the cost of more off-capacitance on the active antenna. Neither has
been tried.
