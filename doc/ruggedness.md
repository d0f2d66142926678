# Ruggedness estimates

Two events can put more than its rating across a switch device: an electrostatic discharge at the
antenna pin, and a PA driving full power into an antenna that is badly matched. We estimate both
on the drawn cores with the antenna-port match beside them, for the SPDT and the DPDT. These are
estimates. The kit's device and diode models are made for circuit currents,
not for the ampere of an ESD strike: they have no snapback, no breakdown of the junctions or the
gate oxide, and the diodes no series resistance to speak of. The mismatch's worst phase is also
held as a row in the matched configurations (below); the HBM strike has no row.

Every figure below is from the merged RC extraction of the drawn core (sw_core, dpdt_core) and of
the drawn driver or decoder, with the match as a schematic block (circuits/ant_match.spice, the
kit's ind_05_125 and a MIM capacitor, wmim 11 um for the SPDT and 3.5 um at both DPDT antennas),
as in signoff/spdt_matched.toml and signoff/dpdt_matched.toml. The runs are those of `make hbm
ant-mismatch` on 3959964. A first run on f00beaf, with the SPDT's plate at 12 um, gave HBM
peaks and worst-phase voltages within 0.01 V of these.

The limit we compare against is the kit's 1.8 V rating of nfet_01v8, for |Vds|, |Vgs| and |Vgd|
of each device, taken at the device's own terminals in the extraction. meas/device_probes.tcl
reads those nets from the merged netlist before each run, because Magic names the pieces of a net
differently from one extraction to the next.

## HBM strike at the antenna

The tester is 100 pF charged to 2 kV, discharged through 1.5 kohm into ANT (ANT1 for the DPDT),
with the current rising linearly over 10 ns. The bench holds the capacitor uncharged at the
operating point and steps a source in series with it to 2 kV over 10 ns, which gives the same
current without an initial condition. The strike peaks at 1.29 A and has fallen to half by about
110 ns; the run lasts 150 ns. TX sees the PA's 50 ohm and RX the LNA input model, as in the whole
switch's other transient benches, and ANT its 100 fF pad.

Two protections are compared:

- the coil alone (ant_match at each antenna), whose 3.55 ohm of series resistance is the DC path
  to VSS;
- the stack that the datasheet names for the ANT pin, three pw2nd diodes of 100 um2 in series
  each way, at each antenna and without the coil. As in the ESD stack's p1db bench, the diodes run
  with rs = 0, so the clamp voltage is optimistic.

A powered-off chip is the usual HBM case (handling and assembly), so the main rows have VDD's
source at 0 V behind the bench supply's network and MODE low. We also ran the chip powered at
1.8 V in RX mode (MODE and SEL low), as when a charged cable touches the antenna of a live radio.
Both polarities were run. Only the typical corner was run, which we take as enough for an
estimate whose models are the larger error.

`make hbm` on 3959964, tt, extracted cores with the schematic match:

| Product | Protection | Strike | Supply | ANT peak | Protection peak | Worst terminal | Devices over 1.8 V |
|---|---|---|---|---|---|---|---|
| SPDT | coil | +2 kV | off | 5.24 V | 1.28 A | 4.76 V (Vds, txs_1) | 3 of 8 |
| SPDT | coil | -2 kV | off | -4.29 V | 1.07 A | 3.25 V (Vds, rxsh_1) | 8 of 8 |
| SPDT | diodes | +2 kV | off | 2.95 V | 1.29 A | 2.95 V (Vds, txs_1) | 2 of 8 |
| SPDT | diodes | -2 kV | off | -2.94 V | 1.14 A | 2.41 V (Vgd, rxs_1) | 7 of 8 |
| SPDT | coil | +2 kV | on, RX | 5.28 V | 1.29 A | 5.28 V (Vds, txs_1) | 8 of 8 |
| SPDT | coil | -2 kV | on, RX | -4.10 V | 1.02 A | 5.15 V (Vgd, rxs_1) | 8 of 8 |
| SPDT | diodes | +2 kV | on, RX | 2.95 V | 1.29 A | 2.97 V (Vgd, txs_1) | 8 of 8 |
| SPDT | diodes | -2 kV | on, RX | -2.93 V | 1.07 A | 4.68 V (Vgd, rxs_1) | 8 of 8 |
| DPDT | coil | +2 kV | off | 5.27 V | 1.29 A | 4.37 V (Vgd, sh1_1) | 5 of 22 |
| DPDT | coil | -2 kV | off | -3.58 V | 0.92 A | 2.46 V (Vgd, sh1_1) | 9 of 22 |
| DPDT | diodes | +2 kV | off | 2.95 V | 1.29 A | 2.46 V (Vgd, tx1_3) | 3 of 22 |
| DPDT | diodes | -2 kV | off | -2.93 V | 1.05 A | 2.41 V (Vgd, rx1_1) | 14 of 22 |
| DPDT | coil | +2 kV | on, RX | 5.27 V | 1.29 A | 4.97 V (Vgd, sh1_1) | 14 of 22 |
| DPDT | coil | -2 kV | on, RX | -3.31 V | 0.84 A | 4.56 V (Vgd, rx1_1) | 15 of 22 |
| DPDT | diodes | +2 kV | on, RX | 2.95 V | 1.29 A | 2.95 V (Vgd, tx1_3) | 15 of 22 |
| DPDT | diodes | -2 kV | on, RX | -2.92 V | 0.95 A | 4.65 V (Vgd, rx1_1) | 21 of 22 |

The table prints the ANT peak with its sign for reading; `make hbm` prints its magnitude. In the
powered rows the on devices' gates sit at VDD, so each of them counts as over 1.8 V at 1.80 to
1.89 V (the strike lifts VDD by up to 90 mV); the worst terminals are well above that.

With the coil alone, ANT rises to 5.2 V on a positive strike: 1.29 A through the coil's 3.55 ohm
is 4.6 V, and the coil's 6.7 nH adds about 0.9 V while the current rises. The SPDT's single TX
series device takes most of it (4.76 V Vds with the chip off), and the first RX series device 3.09
V Vds and 4.22 V Vgd, because the stack shares a 10 ns edge by its well and wiring capacitance
rather than by its 20 kohm holds, and the inner nodes' capacitance to VSS leaves the device at ANT
the largest share. On a negative strike every nfet whose gate is at 0 V turns on once its source
falls below about -0.7 V, so the strike reaches TX and RX through the series arms, and the shunt
devices take the voltage (3.25 V Vds at the RX shunt). Part of the current then flows through the
core rather than the coil (1.07 A of 1.29 A in the SPDT, 0.92 A in the DPDT).

The diode stack holds ANT to 2.95 V, which is still over the rating for the SPDT's TX series
device. Neither protection keeps every device under 1.8 V at 2 kV (doc/failures.md).

Each device's |Vds| / |Vgs| / |Vgd| peaks in volts with the chip off (the powered runs are printed
by `make hbm`):

| SPDT device | coil, +2 kV | coil, -2 kV | diodes, +2 kV | diodes, -2 kV |
|---|---|---|---|---|
| txs_1 | 4.76 / 0.59 / 4.25 | 1.27 / 2.51 / 2.92 | 2.95 / 0.67 / 2.53 | 1.76 / 2.08 / 2.40 |
| rxs_1 | 3.09 / 2.01 / 4.22 | 0.58 / 2.79 / 2.93 | 1.72 / 1.54 / 2.45 | 0.92 / 2.31 / 2.41 |
| rxs_2 | 1.48 / 0.87 / 1.99 | 0.61 / 2.57 / 2.71 | 0.92 / 0.67 / 1.54 | 0.81 / 2.14 / 2.24 |
| rxs_3 | 1.07 / 0.87 / 0.53 | 0.95 / 2.49 / 2.35 | 0.88 / 0.67 / 0.40 | 0.97 / 2.07 / 1.97 |
| txsh_1 | 0.39 / 0.59 / 0.53 | 0.64 / 2.01 / 2.27 | 0.20 / 0.52 / 0.52 | 0.63 / 1.69 / 1.90 |
| txsh_2 | 0.16 / 0.64 / 0.64 | 0.89 / 1.59 / 1.87 | 0.14 / 0.52 / 0.52 | 0.84 / 1.33 / 1.58 |
| txsh_3 | 0.13 / 0.67 / 0.67 | 2.35 / 1.44 / 1.42 | 0.23 / 0.52 / 0.52 | 1.91 / 1.21 / 1.28 |
| rxsh_1 | 0.28 / 0.65 / 0.59 | 3.25 / 1.35 / 2.22 | 0.44 / 0.53 / 0.42 | 2.36 / 1.40 / 1.86 |

| DPDT device | coil, +2 kV | coil, -2 kV | diodes, +2 kV | diodes, -2 kV |
|---|---|---|---|---|
| tx1_1 | 0.76 / 0.63 / 0.61 | 1.41 / 1.80 / 1.66 | 0.68 / 0.38 / 0.50 | 1.34 / 2.02 / 1.90 |
| tx1_2 | 1.63 / 1.39 / 0.51 | 0.72 / 2.08 / 1.89 | 1.21 / 1.29 / 0.32 | 0.90 / 2.20 / 2.09 |
| tx1_3 | 4.05 / 1.42 / 4.35 | 0.58 / 2.19 / 2.37 | 1.84 / 1.30 / 2.46 | 0.96 / 2.27 / 2.39 |
| tx2_1 | 0.02 / 0.01 / 0.01 | 0.56 / 1.34 / 1.48 | 0.03 / 0.01 / 0.02 | 0.53 / 1.81 / 1.84 |
| tx2_2 | 0.01 / 0.01 / 0.01 | 0.74 / 1.10 / 1.28 | 0.02 / 0.01 / 0.01 | 0.30 / 1.77 / 1.80 |
| tx2_3 | 0.02 / 0.01 / 0.01 | 1.44 / 1.02 / 0.86 | 0.01 / 0.01 / 0.01 | 0.31 / 1.76 / 1.73 |
| rx1_1 | 3.09 / 2.04 / 4.20 | 0.58 / 2.23 / 2.42 | 1.70 / 1.55 / 2.43 | 0.95 / 2.29 / 2.41 |
| rx1_2 | 1.45 / 0.91 / 2.02 | 0.66 / 1.92 / 2.12 | 0.94 / 0.67 / 1.55 | 0.86 / 2.09 / 2.21 |
| rx1_3 | 1.08 / 0.91 / 0.51 | 1.08 / 1.82 / 1.68 | 0.89 / 0.67 / 0.44 | 1.05 / 2.02 / 1.90 |
| rx2_1 | 0.08 / 0.03 / 0.07 | 1.57 / 1.04 / 0.93 | 0.07 / 0.03 / 0.05 | 1.05 / 1.77 / 1.75 |
| rx2_2 | 0.09 / 0.10 / 0.02 | 0.72 / 1.31 / 1.12 | 0.08 / 0.09 / 0.03 | 0.70 / 1.81 / 1.78 |
| rx2_3 | 0.13 / 0.10 / 0.19 | 0.55 / 1.37 / 1.52 | 0.13 / 0.09 / 0.16 | 0.62 / 1.82 / 1.84 |
| shtx_1 | 0.02 / 0.01 / 0.01 | 0.52 / 1.43 / 1.59 | 0.05 / 0.02 / 0.03 | 0.56 / 1.64 / 1.83 |
| shtx_2 | 0.02 / 0.01 / 0.01 | 0.70 / 1.15 / 1.35 | 0.03 / 0.01 / 0.02 | 0.72 / 1.30 / 1.53 |
| shtx_3 | 0.01 / 0.01 / 0.01 | 1.72 / 1.07 / 1.02 | 0.02 / 0.01 / 0.01 | 1.71 / 1.19 / 1.01 |
| sh1_1 | 2.99 / 1.77 / 4.37 | 0.64 / 2.16 / 2.46 | 1.64 / 1.44 / 2.42 | 0.98 / 2.09 / 2.37 |
| sh1_2 | 2.09 / 0.59 / 1.75 | 0.65 / 1.65 / 1.99 | 1.19 / 0.47 / 1.44 | 0.92 / 1.61 / 1.93 |
| sh1_3 | 1.00 / 0.58 / 0.64 | 2.18 / 1.50 / 0.97 | 0.91 / 0.47 / 0.54 | 1.98 / 1.44 / 1.10 |
| sh2_1 | 0.02 / 0.01 / 0.01 | 0.34 / 0.30 / 0.46 | 0.02 / 0.01 / 0.02 | 0.59 / 1.53 / 1.70 |
| sh2_2 | 0.01 / 0.00 / 0.01 | 0.26 / 0.06 / 0.30 | 0.02 / 0.01 / 0.01 | 0.76 / 1.21 / 1.43 |
| sh2_3 | 0.01 / 0.00 / 0.00 | 0.24 / 0.06 / 0.20 | 0.01 / 0.01 / 0.01 | 1.71 / 1.11 / 0.99 |
| shrx_1 | 0.26 / 0.07 / 0.22 | 2.30 / 0.97 / 1.58 | 0.30 / 0.14 / 0.19 | 2.24 / 1.11 / 1.79 |

A run takes 1.9 to 2.7 CPU-seconds of ngspice for the SPDT and 3.9 to 4.4 for the DPDT.

## 15 dBm into a 3:1 antenna

The PA's source has 15 dBm available at TX behind 50 ohm, and the antenna is replaced by a load
whose reflection at the pin, after the pad and the coil, is 0.5 at eight phases from 0 to 315
degrees. At 2.45 GHz the load is a resistor with a series coil (phases 45 to 135) or a series
capacitor (225 to 315), for example 30 ohm and 2.6 nH at 90 degrees and 150 ohm alone at
0 degrees. The idle DPDT antenna keeps its 50 ohm. Every TX state is run (the SPDT in TX mode, the
DPDT's tx1 and tx2) at the four corners of the matched configurations. Each run holds the tone for
60 periods, five of the bodies' time constants, at a step of 1/80 period with KLU, as the p1db
benches do, and reads the peaks and the load's power over the last 8 periods. The load's power
over those periods and the 8 before differ by at most 0.0011 dB in any run. The drop is taken
against the same bench with a 50 ohm antenna at the same corner (gamma 0), and the ideal mismatch
loss at 0.5 is 1.25 dB.

`make ant-mismatch` on 3959964, extracted cores with the schematic match, worst phase of the
off devices' peak terminal voltage at each corner:

| Product | State | Corner | Worst phase | Worst off-device terminal | Over 1.8 V | Drop there | Largest drop | Matched load power |
|---|---|---|---|---|---|---|---|---|
| SPDT | TX | tt | 0 deg | 1.18 V (Vds, txsh_1) | none | 1.24 dB | 1.39 dB at 90 deg | 25.81 mW |
| SPDT | TX | ss_hot | 0 deg | 1.21 V (Vds, txsh_1) | none | 1.15 dB | 1.39 dB at 135 deg | 25.12 mW |
| SPDT | TX | ss_cold | 0 deg | 1.24 V (Vds, txsh_1) | none | 1.20 dB | 1.35 dB at 135 deg | 25.93 mW |
| SPDT | TX | ff_hot | 0 deg | 1.12 V (Vds, txsh_1) | none | 1.26 dB | 1.46 dB at 90 deg | 25.15 mW |
| DPDT | tx1 | tt | 0 deg | 1.13 V (Vds, shtx_1) | none | 1.43 dB | 1.43 dB at 0 deg | 23.48 mW |
| DPDT | tx2 | tt | 0 deg | 1.13 V (Vds, shtx_1) | none | 1.43 dB | 1.43 dB at 0 deg | 23.48 mW |
| DPDT | tx1 | ss_hot | 0 deg | 1.14 V (Vds, shtx_1) | none | 1.35 dB | 1.35 dB at 0 deg | 22.96 mW |
| DPDT | tx2 | ss_hot | 0 deg | 1.15 V (Vds, shtx_1) | none | 1.34 dB | 1.34 dB at 0 deg | 22.97 mW |
| DPDT | tx1 | ss_cold | 0 deg | 1.17 V (Vds, shtx_1) | none | 1.37 dB | 1.37 dB at 0 deg | 23.69 mW |
| DPDT | tx2 | ss_cold | 0 deg | 1.17 V (Vds, shtx_1) | none | 1.37 dB | 1.37 dB at 0 deg | 23.70 mW |
| DPDT | tx1 | ff_hot | 0 deg | 1.08 V (Vds, shtx_1) | none | 1.49 dB | 1.49 dB at 0 deg | 22.78 mW |
| DPDT | tx2 | ff_hot | 0 deg | 1.08 V (Vds, shtx_1) | none | 1.49 dB | 1.49 dB at 0 deg | 22.78 mW |

The worst phase is 0 degrees (150 ohm) at every corner and in every state, where ANT swings 2.4 V
peak in the SPDT and 2.3 V in the DPDT, and the worst device is always the first of the TX shunt
stack, next to TX. No off device comes within 0.5 V of the rating. The drop stays within 0.25 dB
of the ideal 1.25 dB. In the SPDT it is largest at 90 to 135 degrees, and in the DPDT at 150 ohm. `make ant-mismatch` prints every phase, and each run's log holds every
off device's |Vds|, |Vgs| and |Vgd|.

## Cost, and a sign-off row

ngspice's own CPU time of a transient, one thread, the mean over the eight phases and the matched
run at each corner:

| Bench | Runs | CPU a run |
|---|---|---|
| hbm (SPDT) | 8 at tt | 1.9 to 2.7 s |
| dpdt_hbm | 8 at tt | 3.9 to 4.4 s |
| ant_mismatch (SPDT) | 9 a corner | 3.8 to 4.2 s |
| dpdt_ant_mismatch | 9 a corner and state | 7.7 to 8.6 s |

The first `make hbm ant-mismatch`, on f00beaf, took 550 s of wall time and 957 CPU-seconds on two
jobs, both products' layouts and extractions included, while other work shared the machine.

The row holds the worst phase alone, 0 degrees, at the four corners: mismatch_v_off in
signoff/spdt_matched.toml (TX mode) and signoff/dpdt_matched.toml (tx1 and tx2), the largest peak
|Vds|, |Vgs| or |Vgd| over the off devices at most 1.8 V. That is four SPDT runs and eight DPDT
runs, about 0.3 and 1.1 CPU-minutes of ngspice. The layout targets write the probe files with each
merged core, so the benches find them in `make test`. `make ant-mismatch` stays the check that
0 degrees is still the worst phase.
