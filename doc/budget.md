# Error budget

The budget starts from the plan's first-cut device figures, which set the arms' first sizes, and
each term now carries the kit's figure as the benches measure it. All measured figures here come
from the schematic (circuits/ with estimated wire loads, no layout yet). Unless a line says
otherwise they are from the sign-off run `signoff run signoff/spdt.toml` of 2026-12-24 (the run
behind the README's table; the compression figures of the 24 dBm form are from the run before
it), and the device, hold, timing and compression-point figures from
`signoff sim signoff/spdt.toml BENCH --corner CORNER --samples 0` runs of the same day.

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

| term | equation | hand figure | budget | measured |
|---|---|---|---|---|
| series on-resistance (tx_series, W 200 um) | 20 log10(1 + Ron W / W / 100) | 5.5 ohm, 0.46 dB | 0.50 dB | 5.31 ohm, 0.449 dB |
| off-capacitance of tx_shunt at TX and rx_series at ANT | 10 log10(1 + (25 omega C)^2) | 72 fF, 0.003 dB | 0.15 dB | 0.010 dB |
| gate and body resistor loading, on and off devices | see below | | 0.20 dB | 0.070 dB |
| wiring, junctions of the on device, rest | | | 0.30 dB | 0.122 dB |
| total | | | 1.15 dB | 0.651 dB |

RX mode, worst corner ss_hot (limit 2.0 dB):

| term | equation | hand figure | budget | measured |
|---|---|---|---|---|
| series on-resistance (rx_series, 3 x 400 um) | 20 log10(1 + 3 Ron W / W / 100) | 8.3 ohm, 0.69 dB | 0.75 dB | 7.97 ohm, 0.666 dB |
| off-capacitance of tx_series at ANT and rx_shunt at RX | 10 log10(1 + (25 omega C)^2) | 79 fF, 0.004 dB | 0.20 dB | 0.010 dB |
| gate and body resistor loading | see below | | 0.20 dB | 0.015 dB |
| wiring, junctions of the three on devices, rest | | | 0.30 dB | 0.287 dB |
| total | | | 1.45 dB | 0.978 dB |

Resistor loading. An on device's channel sees its gate resistor through Cg, and the off stacks'
floating gates and bodies dissipate about sum(k^2) / Rg and sum(k^2) / Rb of the stack voltage,
k being each device's share. Every gate resistor is at least twice the floor
Rg >= 20 / (omega Cg): tx_series 10 kohm against 4.3 kohm (Cg 0.30 pF), rx_series 5 kohm against
2.1 kohm (0.61 pF), tx_shunt 10 kohm against 5.7 kohm (0.23 pF), rx_shunt 20 kohm against 8.6 kohm
(0.15 pF). The body resistors are 20 kohm each.

The RX-mode rest (0.29 dB) is the largest measured term after Ron, and it is close to its budget:
it is mostly the junction capacitance of the three wide on devices and their wells. Once the core
is drawn, the wiring resistance of the RF paths joins this term.

## Isolation and return loss

Isolation TX to RX in TX mode (limit 20 dB, stretch 27 dB): the off rx_series stack (about 52 fF,
1.2 kohm at 2.45 GHz) feeds the on rx_shunt (11 ohm at ss_hot, in parallel with the LNA's 50 ohm),
so the leak is about 20 log10(9 ohm / 1.2 kohm) = -43 dB by hand. Measured: 47.2 dB at ss_hot,
the worst corner. The DNW ties and the substrate add their own paths once drawn.

ANT return loss (limit 10 dB): RX mode is the worse mode, because the off tx_series (84 fF at
ss_hot, from the sparam bench) and the wide on rx_series devices' junctions load ANT. The plan's
bound of 0.45 pF at ANT gives 12 dB. Measured: 17.7 dB in RX mode and 20.5 dB in TX mode at ss_hot;
with the 100 fF pad beside ANT, 15.5 dB and 17.6 dB.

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

The whole switch in the p1db bench reaches its 1 dB point between 24.3 and 25.1 dBm, lowest at
ff_hot, and every one of the ten mismatch samples at ff_hot lies within 0.01 dB of the corner:

| corner | P1dB (dBm) | small-signal gain (dB) | run, one core |
|---|---|---|---|
| tt | 25.09 | -0.57 | 102 s |
| ss_hot | 24.90 | -0.69 | 100 s |
| ss_cold | 24.93 | -0.56 | 94 s |
| ff_hot | 24.28 | -0.65 | 90 s |
| ff_hot, 10 mismatch samples | 24.277 to 24.289 | -0.654 to -0.651 | 9 min 1 s for all 11 runs on 2 cores |

The staircase climbs from 4 dBm in 0.5 dB steps and stops after the first step that is 1.02 dB
down, so a run holds 42 to 44 steps. The off stacks share the swing at 15 dBm as on the hold bench:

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

| figure | budget | measured |
|---|---|---|
| switching time, worst edge | 20 ns | 9.6 (ff_hot) to 13.7 ns (ss_cold) |
| break-before-make gap at the gates | 0 ns or more | 2.8 (ff_hot) to 5.0 ns (ss_cold); 2.2 ns at ff, 1.98 V, 85 C, res low |

The crossings outside CI were run once for this bench, from copies of its run deck with the
corner's header edited by hand (not kept in the project):

| crossing | t_switch rise / fall (ns) | gap rise / fall (ns) |
|---|---|---|
| ff, 1.98 V, 85 C, res high | 10.97 / 11.60 | 2.92 / 2.77 |
| ff, 1.98 V, 85 C, res low | 8.42 / 8.81 | 2.23 / 2.17 |
| ff, 1.98 V, -40 C, res high | 10.15 / 11.03 | 3.08 / 2.97 |
| ff, 1.98 V, -40 C, res low | 7.78 / 8.55 | 2.33 / 2.30 |
| ss, 1.62 V, 85 C, res low | 8.59 / 9.63 | 3.03 / 3.32 |

These figures were computed by a scratch script that takes the gates' one-period means and the
envelope before the tone swap; at tt and ss_hot its figures agree with the post script's to the
digits shown.

Two corner reasons of the plan turned out otherwise: the slowest switching corner is ss_cold, not
ss_hot (the PMOS pull-ups are weakest cold at 1.62 V), and the smallest gap is with res low, because
both the driver's delays and the gates' fall scale with the poly resistance.

## Static current and DC of the RF nodes

No resistor carries DC: every res_high_po ends on nodes at the same DC potential. The driver's
inverters leak 0.0033 uA at tt (budget 0.05 uA, limit 0.5 uA); at ff_hot it is 0.55 uA, which no
row limits.

With TX and ANT DC-blocked, as in use, rectified body current flows out through the RF nodes into
the hold resistors (20 kohm each). At 15 dBm the nodes sit at 14 mV (tt), 32 mV (ss_hot), 38 mV
(ff_hot) and -6 mV (ss_cold), from the dcbias bench; the project limits this to 50 mV. The hold
resistors are therefore bounded to 20 to 50 kohm.

## Compute

A p1db run is at most 53 steps x 60 periods x 80 samples, stopped one step past 1 dB (42 to 44
steps), on the whole switch. A run takes 90 to 102 s wall at one corner, and the 14 p1db runs of
a sign-off (four corners and ten mismatch samples) take about 22 CPU-minutes. Before the well
diodes' series resistance was dropped, the 37-step form up to 22 dBm took 13.5 min at tt alone. Every other bench runs in seconds: switching about 10 s, function 7 s, dcbias about 1 min, sparam and idle about 1 s.
