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

sweeps/crossings.toml holds them. It includes signoff/spdt.toml, so the crossings run the netlist
that the sign-off judges: the drawn core's merged extraction and the drawn driver's extraction.
`make crossings` runs sparam, dcbias, p1db, switching, function and idle at all seven and writes
the results to build/crossings/spec/table.md.

## Drawn core

`make crossings` was run on the drawn core with its RF holds at 10 kohm (revision "Crossings build
the layout first"), which took 33 min 41 s on four threads. Every row was met at every crossing
but dc_rf. The holds then went to 5 kohm, and sparam and dcbias were run again at all seven
crossings with `make crossings CROSSING_BENCHES="sparam dcbias" CROSSING_JOBS=7` (4 min 28 s), so
the rows of those two benches below are for the core as it stands and the others for the 10 kohm
revision. Figures are from the extracted core.

| Row | Limit | Worst | Where | Range over the crossings |
|---|---|---|---|---|
| il_tx | at most 1.8 dB | 0.888 dB | ss_hot_res_low | 0.544 to 0.888 |
| il_rx | at most 2.0 dB | 1.313 dB | ss_hot_res_low | 0.817 to 1.313 |
| iso_tx | at least 20 dB | 38.5 dB | ss_hot_res_low | 38.5 to 43.9 |
| rl_ant_tx | at least 10 dB | 20.8 dB | ss_hot_res_low | 20.8 to 22.3 |
| rl_ant_rx | at least 10 dB | 17.2 dB | ss_hot_res_low | 17.2 to 18.6 |
| dc_rf | at most 50 mV | 46.4 mV | ff_hv_cold_res_low | 7.4 to 46.4 |
| p1db (10 kohm holds) | at least 15 dBm | 24.51 dBm | ff_hot_res_high | 24.51 to 25.32 |
| t_switch (10 kohm holds) | at most 20 ns | 14.4 ns | ff_hot_res_high | 9.8 to 14.4 |
| bbm_gap (10 kohm holds) | at least 0 ns | 2.58 ns | ff_hv_hot_res_low | 2.58 to 4.90 |
| function (10 kohm holds) | 4 of 4 | 4 | every crossing | 4 |

With the 10 kohm holds dc_rf read 57.5 mV at ss_cold_res_low, 55.3 mV at ff_hv_cold_res_low and
50.8 mV at ff_hv_cold_res_high, which is why the holds went to 5 kohm (see Design failures). The
cold crossings stay the closest to the limit: 44.9 mV at ss_cold_res_low and 46.4 mV at
ff_hv_cold_res_low.

The static current row is held at tt alone. At the crossings the idle bench reads up to 1.20 uA
(ff_hv_hot_res_low, the driver's inverters leaking at 1.98 V and 85 C).

## First run, core from the circuit files

Before the core was drawn, the same crossings were run on the circuit files of the core (no wire
loads, the kit's junction diodes) with the drawn driver's extraction, for every bench but p1db:

```
signoff sim sweeps/crossings.toml sparam dcbias switching function idle \
    --corner ss_cold_res_low,ff_hot_res_high,ss_hot_res_low,ff_hv_hot_res_high,ff_hv_hot_res_low,ff_hv_cold_res_high,ff_hv_cold_res_low \
    --samples 0 -j 3 --out build/crossings_schematic
```

It took 11 min 29 s on 3 threads. Every row was met at every crossing.

| Row | Limit | Worst | Where | Range over the crossings |
|---|---|---|---|---|
| il_tx | at most 1.8 dB | 0.681 dB | ss_hot_res_low | 0.363 to 0.681 |
| il_rx | at most 2.0 dB | 1.017 dB | ss_hot_res_low | 0.534 to 1.017 |
| iso_tx | at least 20 dB | 47.3 dB | ss_hot_res_low | 47.3 to 55.5 |
| rl_ant_tx | at least 10 dB | 20.7 dB | ss_hot_res_low | 20.7 to 23.1 |
| rl_ant_rx | at least 10 dB | 17.8 dB | ss_hot_res_low | 17.8 to 20.5 |
| t_switch | at most 20 ns | 14.1 ns | ff_hot_res_high | 9.7 to 14.1 |
| bbm_gap | at least 0 ns | 2.98 ns | ff_hv_hot_res_low | 2.98 to 4.91 |
| dc_rf | at most 50 mV | 37.8 mV | ff_hot_res_high | 1.7 to 37.8 |
| function | 4 of 4 | 4 | every crossing | 4 |

The idle bench read the same as on the drawn core, up to 1.20 uA at ff_hv_hot_res_low.
