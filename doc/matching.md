# Antenna-port match

Each antenna port gets a shunt coil to VSS from the kit's lumped models, with a MIM capacitor beside
it that tunes the port to 2.45 GHz (circuits/ant_match.spice). The coil also gives the port a DC
path and an ESD path to VSS of 3.55 ohm. The resistive holds stay in both drawn cores, so the port
keeps its DC level if the coil is left off.

| Part | Device | Size | Why |
|---|---|---|---|
| Coil | sky130_fd_pr__ind_05_125, centre tap open | 6.7 nH, Q 13, Rp 1.32 to 1.38 kohm over 2.40 to 2.50 GHz | lowest loss of the kit's coils that resonates the port in the band |
| Capacitor, SPDT | sky130_fd_pr__cap_mim_m3_1 | 11 x 11 um (about 0.25 pF) | ANT carries about 0.38 pF of its own with the 100 fF pad |
| Capacitor, DPDT | sky130_fd_pr__cap_mim_m3_1 | 3.5 x 3.5 um (about 27 fF) | each antenna already carries about 0.6 pF |

The kit's other coils do not fit. ind_03_90 (1.56 nH, Rp about 0.27 kohm) would cost 0.78 dB a
path and put the DPDT's RX paths over 2.0 dB. ind_05_220 (18.9 nH) resonates only 0.22 pF and sits
near its own resonance at 3.5 GHz, so it is steep across the band. The coil models have no
temperature coefficient and no corners, and their two halves carry no mutual coupling, which is
why the centre tap is left open. The MIM capacitor has the kit's cap corners (2 fF/um2, about
+-11 %).

The capacitor was sized with the matched S-parameter benches on the drawn cores at the four
sign-off corners, taking the plate with the best return loss at its worst corner:

| Plate (um) | SPDT, worst corner | DPDT, worst corner |
|---|---|---|
| 2 | | 29.1 dB |
| 3.5 | | 29.8 dB |
| 5 | | 28.0 dB |
| 9 | 21.3 dB | |
| 10 | 22.7 dB | |
| 11 | 24.3 dB | |
| 12 | 22.4 dB | |
| 13 | 20.5 dB | |

The DPDT's antennas already carry about what the coil resonates, so a small plate is best there.
A first SPDT sweep ran on a stale build of the core and chose 12 um (Design failures).

## Budget term

A shunt conductance G at a 50 ohm node costs 20 log10(1 + 25 G). The match alone, measured by the
matched S-parameter benches, reads Rp 1.32 kohm at worst in the band, a term of 0.163 dB in every
path that passes an antenna. It is the same for both switches, because the MIM capacitor adds no
loss in the kit's model.

The net change in insertion loss is smaller than the term wherever the port was mismatched before.
The DPDT's antennas read 13.9 dB of return loss without the coil, and the match gives back about
what the coil takes.

| Path | Without the coil (sign-off) | With pad and coil | Corner |
|---|---|---|---|
| SPDT, TX to ANT | 0.833 dB | 0.974 dB | ss_hot |
| SPDT, ANT to RX | 1.245 dB | 1.348 dB | ss_hot |
| DPDT, TX to ANT1 or ANT2 | 1.400 dB | 1.408 dB | ff_hot |
| DPDT, ANT1 or ANT2 to RX | 1.592 dB | 1.582 dB | ss_hot |

All figures are from the CI run of 9b74839 in a clean clone, on the extracted cores with the match
as the schematic block. Those without the coil are the sign-off configurations', with 50 ohm at
the pins and no pad.

## Configurations

The kit ships its coils as SPICE models only. There is no drawn cell, and Magic extracts no
inductance, so the match stays a schematic block. signoff/spdt_matched.toml and
signoff/dpdt_matched.toml are configurations of kind models that judge the drawn and extracted
cores and drivers with the match beside them. They take the coil models through their [spice]
include, because the kit's combined library leaves the coils out. Every row is the project's own,
at the limit the switch holds without the coil. Return loss is taken at the active antenna with the
100 fF pad and the coil (the idle DPDT antenna is printed, as in the DPDT's own configuration).

| Row | Limit | SPDT | DPDT |
|---|---|---|---|
| Return loss at the active antenna (rl_ant) | at least 10 dB (goal 20 dB) | 24.30 dB, ss_hot | 29.80 dB, ss_cold |
| Insertion loss, TX paths | at most 1.8 dB | 0.974 dB, ss_hot | 1.408 dB, ff_hot |
| Insertion loss, RX paths | at most 2.0 dB | 1.348 dB, ss_hot | 1.582 dB, ss_hot |
| Isolation TX to RX | at least 20 dB | 38.56 dB, ss_hot | 39.16 dB, ss_hot |
| Isolation to the idle antenna | at least 20 dB | | 29.69 dB, ss_hot |
| Input P1dB, each TX path | at least 15 dBm | 24.40 dBm, ff_hot | 23.47 dBm, ff_hot |
| DC of the RF nodes at 15 dBm | at most 50 mV | 2.41 mV, ss_hot | 1.47 mV, ss_hot |
| Off devices' peak terminal voltage, 15 dBm into 3:1 at 0 degrees (mismatch_v_off) | at most 1.8 V | 1.238 V, ss_cold | 1.174 V, ss_cold |

Both ended SIGNOFF PASS in the CI run of 9b74839, with the planted coil slip caught (below). They
took 6.6 and 26.4 CPU-minutes (doc/compute.md). The DPDT's P1dB is 0.45 dB lower with the match
than without it (23.92 dBm). We have not traced that difference; the row keeps 8.5 dB of margin.
The mismatch row and its bench are described with the ruggedness estimates (doc/ruggedness.md).

The matched P1dB benches take the 4 dBm reference step and then jump to 21 dBm, 3 dB under the
lowest P1dB of either switch without the match, before their 0.5 dB steps. If the jump were
already 1 dB down, the staircase would stop the run, so a lower P1dB fails loudly rather than
reading high. The matched DC benches run 60 ns. The coil holds each antenna, and TX through the
on stack, at VSS, and TX's 20 ns means stayed within 0.05 mV from 10 ns to 120 ns at ss_hot and
ff_hot in both switches. The figures above are from 120 ns runs (9b74839).

A planted fault (tests/faults/ant_match_small_coil.patch) swaps the coil for ind_03_90, a slip in
the model's name. The port then sits far from resonance, and both configurations catch it through
rl_ant (about 4.1 dB at tt).

## The coil at 85 C

The coil models have no temperature coefficient, so `make matched-hot` runs the matched benches at
the two 85 C corners once, with the coil's series resistance raised 23 % (sweeps/*_matched_hot.toml,
the corner parameter coil_rs_rise = 0.23). It is a recorded run outside CI.

| Row | SPDT, 85 C | SPDT, coil 23 % up | DPDT, 85 C | DPDT, coil 23 % up |
|---|---|---|---|---|
| Return loss at the active antenna | 24.30 dB (ss_hot) | 24.51 dB (ss_hot) | 30.03 dB (ff_hot) | 28.42 dB (ff_hot) |
| Insertion loss, TX paths | 0.974 dB (ss_hot) | 0.992 dB (ss_hot) | 1.408 dB (ff_hot) | 1.427 dB (ff_hot) |
| Insertion loss, RX paths | 1.348 dB (ss_hot) | 1.364 dB (ss_hot) | 1.582 dB (ss_hot) | 1.600 dB (ss_hot) |
| Isolation TX to RX | 38.56 dB (ss_hot) | 38.57 dB (ss_hot) | 39.16 dB (ss_hot) | 39.17 dB (ss_hot) |
| Isolation to the idle antenna | | | 29.69 dB (ss_hot) | 29.71 dB (ss_hot) |
| Input P1dB | 24.40 dBm (ff_hot) | 24.42 dBm (ff_hot) | 23.47 dBm (ff_hot) | 23.50 dBm (ff_hot) |
| DC of the RF nodes | 2.41 mV (ss_hot) | 2.41 mV (ss_hot) | 1.47 mV (ss_hot) | 1.47 mV (ss_hot) |
| The match's own term | 0.163 dB | 0.180 dB | 0.163 dB | 0.180 dB |

Each figure is the worse of ss_hot and ff_hot. The columns at 85 C are the CI run of 9b74839; the
raised columns are `make matched-hot`, the DPDT's half on 2141c33 and the SPDT's half again on
3db03d0 after its plate went to 11 um (the benches and the DPDT's plate are the same as in
9b74839). The rise costs the paths 0.016 to 0.019 dB and every row still meets its limit. The
DPDT's return loss falls 1.6 dB at ff_hot and stays 18 dB above its limit.

## Return loss with and without the coil

![Return loss at the antenna port](match_rl.png)

`make match-plot` on 9b74839, extracted cores with the schematic match, 100 fF pad. Solid lines
are with the match, dashed lines with the pad alone. The grey band is 2.40 to 2.50 GHz, the solid
line at 10 dB is the row's limit and the dotted line at 20 dB its goal.
