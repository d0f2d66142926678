# DPDT for antenna diversity

The DPDT connects one transmitter and one receiver to either of two antennas. It is a crossbar of
four series arms (TX to ANT1, TX to ANT2, ANT1 to RX, ANT2 to RX) with a shunt arm at each of the
four ports, all built from the SPDT's devices: nfet_01v8 in its own p-well inside its own DNW,
bodies returned to VSS through 20 kohm of res_high_po, gates driven through res_high_po, every
DNW tied to VDD through 50 kohm. A two-pin decoder at transistor level turns MODE and SEL into
eight enables, each with its own delayed turn-on and an immediate turn-off.

The DPDT is judged on its circuit files, with the kit's well diodes and estimated wire loads, by
`signoff run signoff/dpdt.toml`. Its core and decoder are drawn, and the rows judge their merged
RC extractions (doc/layout.md). Its envelope model (models/dpdt.sv, doc/model.md) is fitted at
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
| core | circuits/dpdt_core.spice | the eight arms, the four RF holds and the estimated wire loads |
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

The wire loads come from the SPDT's drawn core. A copy of the SPDT's circuit files with a series
resistor at each arm end and a capacitor at each node and across each arm reads the drawn core's
insertion loss within 0.012 dB, its isolation within 0.4 dB and its ANT return loss within 0.9 dB
at every corner. The fitted values are 1.45 ohm at each end of a three-stack, 2.7 ohm for
tx_shunt and 5.8 ohm for rx_shunt, 7, 19.5 and 36 fF at TX, ANT and RX, and 31 fF across the RX
series stack. In the core the node capacitances are scaled by 3/2 for the three arms that meet at
each node, and the TX stack's coupling is scaled by its width to 46 fF. The routes of the crossbar
itself are not in the estimate.

## Results

Every row takes the specification's limit of the SPDT path that it mirrors. The figures come from
`signoff run signoff/dpdt.toml` in the CI run of 08b5d58 (`bash .ci/run` in a clean clone), which
ended SIGNOFF PASS, on the circuit files with the estimated wire loads.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|---|
| il_tx1, il_tx2 | at most 1.8 dB | 1.32 | 1.45 | 1.31 | 1.37 | 1.45 dB, ss_hot |
| il_rx1, il_rx2 | at most 2.0 dB | 1.38 | 1.57 | 1.37 | 1.51 | 1.57 dB, ss_hot |
| iso_tx, TX to RX in tx1 and tx2 | at least 20 dB | 41.1 | 39.5 | 41.1 | 40.5 | 39.5 dB, ss_hot |
| ant_iso, to the idle antenna in all four states | at least 20 dB | 34.5 | 32.2 | 34.5 | 32.7 | 32.2 dB, ss_hot |
| rl_ant, the active antenna in all four states | at least 10 dB | 15.1 | 14.1 | 14.4 | 15.6 | 14.1 dB, ss_hot |
| p1db_ant1 | at least 15 dBm | 24.49 | 24.98 | 24.76 | 23.82 | 23.82 dBm, ff_hot |
| p1db_ant2 | at least 15 dBm | 24.49 | 24.97 | 24.76 | 23.82 | 23.82 dBm, ff_hot |
| t_switch, all twelve moves | at most 20 ns | 10.8 | 13.3 | 14.4 | 10.4 | 14.4 ns, ss_cold |
| bbm_gap, all twelve moves | at least 0 ns | 2.06 | 3.10 | 4.49 | 2.03 | 2.03 ns, ff_hot |
| bbm_gap_mismatch, 10 samples | at least 0 ns | | | | 1.83 to 2.09 | 1.83 ns, ff_hot |
| i_static, every state | at most 0.5 uA | 0.012 | | | | 0.012 uA, tt |
| dc_rf, tx1 and tx2 | at most 50 mV | 4.7 | 8.8 | 1.3 | 11.0 | 11.0 mV, ff_hot |
| function_tt, function | 4 of 4 windows | 4 | 4 | 4 | 4 | 4 |
| model_p1db, both TX paths | at most 1 dB | 0.018 | 0.056 | 0.101 | 0.019 | 0.10 dB, ss_cold |

The model_p1db row comes from `signoff run signoff/dpdt.toml -j 2` on 131d53f, which ended SIGNOFF
PASS, and compares the envelope model with the circuit files (doc/model.md). Insertion loss is the
worst point of 2.40 to 2.50 GHz. The two antennas read the same to
0.005 dB, because the circuit files are symmetric. The switching time and the gap are the worst of
the twelve moves: every MODE edge, every SEL edge and both pins together. The slowest moves are
those into a TX state (rx2 to tx1 at 14.4 ns, SEL edges in TX mode at 13.9 to 14.0 ns, at
ss_cold). Note that the SPDT's switching time grew by about 18 % once drawn, which would put the
DPDT near 17 ns.

Against the plan's budget the DPDT spends more of its margin than planned. TX to ANT reads 1.45 dB
at ss_hot against a budget of 1.16 dB without margin, and ANT to RX 1.57 dB against 1.43 dB. The
2 kohm holds cost 0.12 dB in TX mode against 5 kohm, and the estimated wire loads stand in for a
drawing that does not exist yet.

The idle antenna looks into its on shunt and reads 6.1 to 8.5 dB of return loss (6.1 to 8.4 dB
with the 100 fF pad). It has no row: the specification's return-loss row covers the antenna port
in use. With the pad, the active antenna reads 12.6 dB worst (ss_hot).

The DC of the DC-blocked RF nodes at 15 dBm is the largest of TX, ANT1, ANT2 and RX in both TX
states. It is taken at reltol 1e-5, because at the default tolerance the bench reads the
simulator's own error (Design failures). With 5 kohm holds at TX and the antennas it would read
24 mV at ff_hot.

Static current is held at tt alone, as the specification states it. At ff_hot it is 2.0 uA, mostly
the decoder's inverters leaking at 85 C, against the SPDT's 0.55 uA; no row limits it.

P1dB over mismatch is not repeated on the DPDT. The SPDT's 10 samples of the same arms spread
0.02 dB at ff_hot, against 9 dB of margin.

## Hot switching

dpdt_hotswitch moves SEL in TX mode with 15 dBm available at TX, both ways, and reads the peaks in
the 20 ns after each edge. From `signoff sim signoff/dpdt.toml dpdt_hotswitch --corner
tt,ss_hot,ss_cold,ff_hot --samples 0` on revision 08b5d58, peak volts:

| Corner | RX, steady TX mode | RX, 20 ns after either edge | idle antenna, steady | antenna the edge leaves | antenna the edge makes | TX, steady | TX, 20 ns after either edge |
|---|---|---|---|---|---|---|---|
| tt | 0.016 V | 0.016 V | 0.035 V | 1.53 V | 1.52 V | 1.74 V | 3.03 V |
| ss_hot | 0.019 V | 0.019 V | 0.044 V | 1.50 V | 1.49 V | 1.77 V | 3.06 V |
| ss_cold | 0.016 V | 0.016 V | 0.033 V | 1.53 V | 1.51 V | 1.74 V | 3.09 V |
| ff_hot | 0.017 V | 0.017 V | 0.038 V | 1.51 V | 1.50 V | 1.75 V | 2.99 V |

The antenna that an edge leaves carries its own swing until its stack breaks, so its peak is the
steady TX-mode level; the antenna that an edge makes shows no overshoot over its steady 1.49 to
1.52 V.

RX stays at its steady TX-mode level through both edges. Note that TX itself swings up to about
3 V peak during the break, because both TX stacks are off for the gap and the source sees an open
circuit. That swing falls on the TX shunt and on both TX stacks, the same as the SPDT's TX node
sees on its MODE edges.

## Compute

The whole configuration took 1.8 minutes on 8 cores and 11.5 CPU-minutes in the CI run
(doc/compute.md). The circuit files
simulate faster than the SPDT's merged extraction, whose matrix Magic's coupling capacitors make
dense: a p1db staircase of 21 steps takes about 40 s against about 100 s for the SPDT's 18. The
switching bench steps at 1/40 of a period, which reads every move within 0.08 ns of 1/80 for 60 %
of the time, and the break-before-make gap comes from a bench without tones at 50 ps steps, a
quarter of the switching bench's time. With the tones on the gap reads 1.95 ns against 2.03 ns at
ff_hot, from the gate means' ripple.

The model bench dpdt_model adds about 80 CPU-seconds a corner, mostly its four staircases. With
it, `signoff run signoff/dpdt.toml -j 2` took 21.7 CPU-minutes on this machine against 15.4 for
the same command on 56a2087 before the model, both with other work on the machine.
