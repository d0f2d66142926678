# DPDT for antenna diversity

The DPDT connects one transmitter and one receiver to either of two antennas. It is a crossbar of
four series arms (TX to ANT1, TX to ANT2, ANT1 to RX, ANT2 to RX) with a shunt arm at each of the
four ports, all built from the SPDT's devices: nfet_01v8 in its own p-well inside its own DNW,
bodies returned to VSS through 20 kohm of res_high_po, gates driven through res_high_po, every
DNW tied to VDD through 50 kohm. A two-pin decoder at transistor level turns MODE and SEL into
eight enables, each with its own delayed turn-on and an immediate turn-off.

The DPDT is judged by `signoff run signoff/dpdt.toml` on its drawn core and decoder, the merged
forms of their RC extractions (doc/layout.md), and the top cell that places them signs off in
signoff/dpdt_top.toml. Its envelope model (models/dpdt.sv, doc/model.md) is fitted at
every corner from dpdt_core and dpdt_driver and held to the transistors' P1dB by the row
model_p1db. The crossings of the ranges are in doc/crossings.md.

## States

| MODE | SEL | State | On path | Shunted | Enables high |
|---|---|---|---|---|---|
| 1 | 0 | tx1 | TX to ANT1 | RX, ANT2 | t1, srx, s2 |
| 1 | 1 | tx2 | TX to ANT2 | RX, ANT1 | t2, srx, s1 |
| 0 | 0 | rx1 | ANT1 to RX | TX, ANT2 | r1, stx, s2 |
| 0 | 1 | rx2 | ANT2 to RX | TX, ANT1 | r2, stx, s1 |

The idle antenna is always shunted, so in TX mode the transmit swing at TX is held off by the idle
antenna's TX stack against an AC ground, as the SPDT's TX shunt holds it, and the active antenna
is held by its own shunt and its off ANT-to-RX stack.

## Blocks

| Block | File | Content |
|---|---|---|
| TX stack | circuits/tx_stack.spice | three 600 um devices in series (5.5 ohm at ss_hot), gate resistors of 4 kohm for Rg Cg of 3.5 ns, body and DC-hold resistors of 20 kohm |
| RX series | circuits/rx_series.spice | the SPDT's, three 400 um devices |
| shunts | circuits/tx_shunt.spice, circuits/rx_shunt.spice | the SPDT's: three 150 um devices at TX and at each antenna, one 100 um device at RX |
| core | circuits/dpdt_core.spice | the eight arms and the four RF holds |
| decoder | circuits/dpdt_driver.spice | NAND2 delay stages for t1, t2, r1, r2 and inverter delay stages for stx, srx, s1, s2, each followed by an output inverter with a low trip point |
| top | circuits/dpdt.spice | core and decoder |

Every arm that is off while TX carries power sees the full transmit swing, so all are three-stacks
but the RX shunt, which is off only in RX mode. The ANT shunts reuse tx_shunt: about 16 ohm at tt
against the 50 ohm of the idle antenna is enough for the isolation to the idle antenna.

Each enable's turn-on runs through a res_high_po into its output inverter's own gates, while its
turn-off comes straight from the pins through the delay stage's pull-ups. The series enables use
58 kohm and the shunt enables 156 kohm, so the shunts turn on about 1 ns after the series arms. No
shunt that a move turns on lies on the move's new path, so this widens the break-before-make gap
without slowing the switch. The delays track the gate resistors over the corners because both are
res_high_po.

The RF holds are sized to the off width on their node. In TX mode TX and the active antenna are
one DC node, and the first devices of the off stacks on it add to 1300 um against the SPDT's
550 um, so TX and each antenna are held by about 2 kohm where the SPDT has 5 kohm. RX keeps 5 kohm,
because the RX shunt holds it in TX mode.

Before the core was drawn, its circuit file carried wire loads estimated from the SPDT's drawn
core (1.45 ohm at each end of a three-stack, node and coupling capacitances scaled from the SPDT's).
They read 1.45 dB TX to ANT at ss_hot against 1.39 dB drawn, so the estimate was about 0.05 dB
pessimistic. The drawn core replaced them.

## Results

Every row takes the specification's limit of the SPDT path that it mirrors. The figures come from
`signoff run signoff/dpdt.toml` in the CI run of 4ab60fd (`bash .ci/run` in a clean clone), which
ended SIGNOFF PASS on every configuration, on the drawn core and decoder, extracted.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|---|
| il_tx1 | at most 1.8 dB | 1.287 | 1.392 | 1.257 | 1.400 | 1.400 dB, ff_hot |
| il_tx2 | at most 1.8 dB | 1.287 | 1.392 | 1.257 | 1.398 | 1.398 dB, ff_hot |
| il_rx1 | at most 2.0 dB | 1.417 | 1.591 | 1.393 | 1.552 | 1.591 dB, ss_hot |
| il_rx2 | at most 2.0 dB | 1.417 | 1.592 | 1.393 | 1.554 | 1.592 dB, ss_hot |
| iso_tx, TX to RX in tx1 and tx2 | at least 20 dB | 41.4 | 39.1 | 41.1 | 40.9 | 39.1 dB, ss_hot |
| ant_iso, to the idle antenna in all four states | at least 20 dB | 31.7 | 29.7 | 31.4 | 31.3 | 29.7 dB, ss_hot |
| rl_ant, the active antenna in all four states | at least 10 dB | 14.3 | 13.9 | 14.1 | 14.5 | 13.9 dB, ss_hot |
| p1db_ant1 | at least 15 dBm | 24.57 | 25.20 | 24.98 | 23.92 | 23.92 dBm, ff_hot |
| p1db_ant2 | at least 15 dBm | 24.57 | 25.19 | 24.97 | 23.92 | 23.92 dBm, ff_hot |
| t_switch, all twelve moves | at most 20 ns | 12.5 | 15.3 | 16.9 | 11.9 | 16.9 ns, ss_cold |
| bbm_gap, all twelve moves | at least 0 ns | 2.76 | 4.03 | 5.72 | 2.67 | 2.67 ns, ff_hot |
| bbm_gap_mismatch, 10 samples | at least 0 ns | | | | 2.39 to 2.72 | 2.39 ns, ff_hot |
| i_static, every state | at most 0.5 uA | 0.012 | | | | 0.012 uA, tt |
| dc_rf, tx1 and tx2 | at most 50 mV | 0.76 | 1.91 | 0.51 | 5.32 | 5.32 mV, ff_hot |
| function_tt, function | 4 of 4 windows | 4 | 4 | 4 | 4 | 4 |
| model_p1db, both TX paths | at most 1 dB | 0.040 | 0.019 | 0.072 | 0.016 | 0.072 dB, ss_cold |

Insertion loss is the worst point of 2.40 to 2.50 GHz. The two antennas read the same within
0.003 dB, because the core is mirrored about the TX-RX axis. The switching time and the gap are
the worst of the twelve moves: every MODE edge, every SEL edge and both pins together. Drawn, the
switching time grew from 14.4 to 16.9 ns at ss_cold, about the 18 % that the SPDT's grew, mostly
in the decoder's wiring (doc/layout.md), and it keeps 3.1 ns to its limit.

Against the plan's budget the DPDT spends more of its margin than planned (doc/budget.md). TX to
ANT reads 1.40 dB against a budget of 1.16 dB without margin, and ANT to RX 1.59 dB against
1.43 dB; the off arms' resistor loading and the drawn wiring are over their shares. ant_iso keeps
9.7 dB over its limit but misses its 30 dB goal by 0.3 dB at ss_hot.

The idle antenna looks into its on shunt and reads 8.5 to 11.0 dB of return loss. It has no row:
the specification's return-loss row covers the antenna port in use. With the 100 fF pad, the
active antenna reads 12.4 dB worst (ss_hot).

The DC of the DC-blocked RF nodes at 15 dBm is the largest of TX, ANT1, ANT2 and RX in both TX
states. It is taken at reltol 1e-5, because at the default tolerance the bench reads the
simulator's own error (Design failures), and abstol 10 pA, without which the run on the drawn core
stops at its first points. On the circuit files it read 11.0 mV at ff_hot; drawn, Magic's well
capacitors in place of the kit's diodes and the wiring give 5.3 mV.

Static current is held at tt alone, as the specification states it. On the circuit files it was
2.0 uA at ff_hot, mostly the decoder's inverters leaking at 85 C, against the SPDT's 0.55 uA; no
row limits it.

P1dB over mismatch is not repeated on the DPDT. The SPDT's 10 samples of the same arms spread
0.02 dB at ff_hot, against 9 dB of margin.

## Hot switching

dpdt_hotswitch moves SEL in TX mode with 15 dBm available at TX, both ways, and reads the peaks in
the 20 ns after each edge. From the datasheet's run, `signoff sim sweeps/dpdt_datasheet.toml
dpdt_hotswitch --corner tt,ss_hot,ss_cold,ff_hot --samples 0` on 4ab60fd, extracted, peak volts:

| Corner | RX, steady TX mode | RX, 20 ns after either edge | idle antenna, steady | antenna the edge leaves | antenna the edge makes | TX, steady | TX, 20 ns after either edge |
|---|---|---|---|---|---|---|---|
| tt | 0.015 V | 0.015 V | 0.047 V | 1.54 V | 1.52 V | 1.72 V | 3.01 V |
| ss_hot | 0.019 V | 0.019 V | 0.057 V | 1.52 V | 1.49 V | 1.75 V | 3.06 V |
| ss_cold | 0.016 V | 0.016 V | 0.047 V | 1.54 V | 1.51 V | 1.72 V | 3.10 V |
| ff_hot | 0.016 V | 0.016 V | 0.048 V | 1.52 V | 1.50 V | 1.73 V | 2.95 V |

The antenna that an edge leaves carries its own swing until its stack breaks, so its peak is the
steady TX-mode level; the antenna that an edge makes shows no overshoot over its steady 1.49 to
1.52 V.

RX stays at its steady TX-mode level through both edges. Note that TX itself swings up to about
3 V peak during the break, because both TX stacks are off for the gap and the source sees an open
circuit. That swing falls on the TX shunt and on both TX stacks, the same as the SPDT's TX node
sees on its MODE edges.

## Compute

In the CI run of 4ab60fd the configuration's benches and checks are in the CPU table of
doc/compute.md. The drawn core's merged netlist is the costly part: its coupling capacitors tie
the matrix together, and two options of the merged form keep it fast (doc/layout.md, DPDT core).
The switching bench steps at 1/40 of a period, and the break-before-make gap comes from a bench
without tones at 50 ps steps. The model bench dpdt_model runs its own gates, switching and two
staircases a corner, about 6.5 minutes at ss_cold on the drawn blocks (doc/model.md).
