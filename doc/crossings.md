# Crossings of the ranges

The four sign-off corners do not take every combination that the specification's ranges allow
(1.62 to 1.98 V, -40 to 85 C, and the kit's resistor and capacitor corners beside its transistor
corners). The crossings below are run once outside CI, with the same benches and rows as the
sign-off run, and recorded here.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_res_low | ss | 1.62 V | -40 C | low |
| ff_hot_res_high | ff | 1.62 V | 85 C | high |
| ss_hot_res_low | ss | 1.62 V | 85 C | low |
| ff_hv_hot_res_high | ff | 1.98 V | 85 C | high |
| ff_hv_hot_res_low | ff | 1.98 V | 85 C | low |
| ff_hv_cold_res_high | ff | 1.98 V | -40 C | high |
| ff_hv_cold_res_low | ff | 1.98 V | -40 C | low |

sweeps/crossing_corners.toml holds them. sweeps/crossings.toml includes it with
signoff/spdt.toml, and sweeps/dpdt_crossings.toml with signoff/dpdt.toml, so the crossings run
the netlists that the sign-off judges: for the SPDT the drawn core's merged extraction and the
drawn driver's extraction, for the DPDT the merged extractions of its drawn core and decoder. `make
crossings` runs sparam, dcbias, p1db, switching, function and idle of the SPDT, then every DPDT
bench, at all seven, and writes the tables to build/crossings, build/dpdt_crossings and
build/dpdt_crossings_p1db.

## SPDT, drawn core

The figures come from the benches of `make crossings` on revision 08b5d58, with the cheaper p1db
staircase and the converged dcbias bench, run as `signoff sim sweeps/crossings.toml sparam p1db
switching function idle` (12 min 42 s on four threads, 31 CPU-minutes) and `signoff sim
sweeps/crossings.toml dcbias` (2 min 48 s on eight, 16 CPU-minutes) at all seven crossings. They
are extracted. Every row was met at every crossing.

| Row | Limit | Worst | Where | Range over the crossings |
|---|---|---|---|---|
| il_tx | at most 1.8 dB | 0.888 dB | ss_hot_res_low | 0.544 to 0.888 |
| il_rx | at most 2.0 dB | 1.313 dB | ss_hot_res_low | 0.817 to 1.313 |
| iso_tx | at least 20 dB | 38.5 dB | ss_hot_res_low | 38.5 to 43.9 |
| rl_ant_tx | at least 10 dB | 20.8 dB | ss_hot_res_low | 20.8 to 22.3 |
| rl_ant_rx | at least 10 dB | 17.2 dB | ss_hot_res_low | 17.2 to 18.6 |
| p1db | at least 15 dBm | 24.53 dBm | ff_hot_res_high | 24.53 to 25.35 |
| t_switch | at most 20 ns | 14.4 ns | ff_hot_res_high | 9.8 to 14.4 |
| bbm_gap | at least 0 ns | 2.59 ns | ff_hv_hot_res_low | 2.59 to 4.90 |
| dc_rf | at most 50 mV | 15.6 mV | ff_hot_res_high | 0.72 to 15.6 |
| function | 4 of 4 | 4 | every crossing | 4 |

The cold crossings, which read 44.9 and 46.4 mV of dc_rf at the default tolerance, read 0.72 mV
(ss_cold_res_low) and 2.0 to 2.2 mV (ff_hv_cold) at reltol 1e-5 (Design failures).

The static current row is held at tt alone. At the crossings the idle bench reads up to 1.20 uA
(ff_hv_hot_res_low, the driver's inverters leaking at 1.98 V and 85 C).

## DPDT, drawn

The figures come from `signoff sim sweeps/dpdt_crossings.toml dpdt_sparam dpdt_dcbias
dpdt_switching dpdt_gates dpdt_function dpdt_idle` and `signoff sim sweeps/dpdt_crossings.toml
dpdt_p1db --at sel=0,1` at all seven crossings, each with two threads, on the decks and drawn
blocks of 4ab60fd while other runs shared the machine. They are extracted. Every row was met at
every crossing. The DC of the RF nodes at ff_hv_cold_res_high comes from a later run of the
changed bench (below).

| Row | Limit | Worst | Where | Range over the crossings |
|---|---|---|---|---|
| il_tx1, il_tx2 | at most 1.8 dB | 1.534 dB | ss_hot_res_low | 1.046 to 1.534 |
| il_rx1, il_rx2 | at most 2.0 dB | 1.710 dB | ss_hot_res_low | 1.118 to 1.710 |
| iso_tx | at least 20 dB | 39.3 dB | ss_hot_res_low | 39.3 to 44.6 |
| ant_iso | at least 20 dB | 29.8 dB | ss_hot_res_low | 29.8 to 34.5 |
| rl_ant | at least 10 dB | 14.1 dB | ss_hot_res_low | 14.1 to 14.5 |
| p1db_ant1, p1db_ant2 | at least 15 dBm | 23.89 dBm | ff_hot_res_high | 23.89 to 25.17 |
| t_switch | at most 20 ns | 15.2 ns | ff_hot_res_high | 10.3 to 15.2 |
| bbm_gap | at least 0 ns | 1.59 ns | ff_hv_hot_res_low | 1.59 to 4.53 |
| dc_rf | at most 50 mV | 6.5 mV | ff_hot_res_high | 0.27 to 6.5 |
| function | 4 of 4 | 4 | every crossing | 4 |

The dcbias run at ff_hv_cold_res_high stopped at its first time points with a time step too
small on the decks of 4ab60fd, whose abstol was 10 pA (Design failures). The bench now runs at
100 pA and stops at 120 ns. `signoff sim sweeps/dpdt_crossings.toml dpdt_dcbias --corner
ff_hv_cold_res_high` on the bench of 1e012da ran through and read 0.28 mV (TX in tx2), extracted.
The other six crossings' figures are those of the bench of 4ab60fd.

The static current row is held at tt alone, as the specification states it. At the crossings the
idle bench reads up to 4.3 uA at ff_hv_hot (the decoder's inverters leaking at 1.98 V and 85 C),
2.0 uA at ff_hot_res_high, and under 0.03 uA at the cold crossings and at ss_hot_res_low.

## DPDT, circuit files, before the drawing


The figures come from `signoff sim sweeps/dpdt_crossings.toml dpdt_sparam dpdt_dcbias
dpdt_switching dpdt_gates dpdt_function dpdt_idle` (1 min 13 s on eight threads, 9 CPU-minutes)
and `signoff sim sweeps/dpdt_crossings.toml dpdt_p1db --at sel=0,1` (1 min 27 s, 9 CPU-minutes)
at all seven crossings on revision 08b5d58. They are schematic, with the estimated wire loads.
Every row was met at every crossing.

| Row | Limit | Worst | Where | Range over the crossings |
|---|---|---|---|---|
| il_tx1, il_tx2 | at most 1.8 dB | 1.581 dB | ss_hot_res_low | 1.069 to 1.581 |
| il_rx1, il_rx2 | at most 2.0 dB | 1.676 dB | ss_hot_res_low | 1.067 to 1.676 |
| iso_tx | at least 20 dB | 39.6 dB | ss_hot_res_low | 39.6 to 43.3 |
| ant_iso | at least 20 dB | 32.4 dB | ss_hot_res_low | 32.4 to 38.2 |
| rl_ant | at least 10 dB | 14.3 dB | ss_hot_res_low | 14.3 to 16.1 |
| p1db_ant1, p1db_ant2 | at least 15 dBm | 23.80 dBm | ff_hot_res_high | 23.80 to 24.93 |
| t_switch | at most 20 ns | 13.2 ns | ff_hot_res_high | 8.9 to 13.2 |
| bbm_gap | at least 0 ns | 1.07 ns | ff_hv_hot_res_low | 1.07 to 3.58 |
| dc_rf | at most 50 mV | 12.6 mV | ff_hot_res_high | 1.1 to 12.6 |
| function | 4 of 4 | 4 | every crossing | 4 |

The cold crossings keep dc_rf lowest, 1.1 mV at ss_cold_res_low and 1.8 to 2.0 mV at
ff_hv_cold, in both SEL states. The break-before-make gap is smallest with the passives low at the
top of the supply and hot, as for the SPDT. At ff_hv_hot the idle bench reads up to 4.3 uA, the
decoder's inverters leaking; the row is held at tt alone.
