# Numrex SPDT T/R switch

Numrex is a 2.4 GHz single-pole double-throw transmit/receive switch for the antenna port of a
low-power ISM radio, designed at transistor level on SKY130 (sky130A). It is a series-shunt switch
built from nfet_01v8 alone, with resistive body floating: every device sits in its own p-well inside
its own deep n-well, the DNW tied to VDD through 50 kohm, the body returned to ground through
res_high_po, and the gates driven through res_high_po. A break-before-make inverter driver turns the
arms from one MODE pin.

```
    MODE ─> ctrl_driver ──vc──> TX series gate, RX shunt gate
                        └─vcb─> RX series gates, TX shunt gates

    TX ──[tx_series: 1 device]──┬── ANT ──┬──[rx_series: 3 stacked]──┬── RX
                                │         │                          │
                    [tx_shunt: 3 stacked] 5k                   [rx_shunt: 1 device]
                                │         │                          │
                               VSS       VSS                        VSS
    (TX and RX also held at 0 V DC by 5 kohm each)
```

## Results

Every row is judged on the extracted layout: the core (sw_core) and the control driver
(ctrl_driver) are drawn in Magic Tcl from the kit's generators, and the whole switch simulates the
merged form of the core's RC extraction and the driver's RC extraction. Figures are the worst over
the corners tt, ss_hot, ss_cold and ff_hot unless the row names one corner. They come from the
sign-off run `signoff run signoff/spdt.toml` made by `bash .ci/run` in a clean clone of 8718cb8
(22 min 11 s on 8 cores for the whole of CI), which ended SIGNOFF PASS on every configuration with
nothing pending. doc/datasheet.md gives every row with its margin, and each budget term against its
budget.

| Figure | Limit | Result | Corner | From |
|---|---|---|---|---|
| TX-mode insertion loss, 2.40 to 2.50 GHz | at most 1.8 dB | 0.83 dB | ss_hot | extracted |
| RX-mode insertion loss, 2.40 to 2.50 GHz | at most 2.0 dB | 1.24 dB | ss_hot | extracted |
| TX-to-RX isolation in TX mode | at least 20 dB (stretch 27) | 38.5 dB | ss_hot | extracted |
| ANT return loss, TX mode | at least 10 dB | 20.5 dB | ss_hot | extracted |
| ANT return loss, RX mode | at least 10 dB | 16.9 dB | ss_hot | extracted |
| Input P1dB in TX mode, 2.45 GHz | at least 15 dBm (stretch 18) | 24.49 dBm | ff_hot | extracted |
| Input P1dB, 10 mismatch samples | at least 15 dBm | 24.48 to 24.50 dBm | ff_hot | extracted |
| Switching time, MODE 50 % to 90 % envelope | at most 20 ns | 16.1 ns | ss_cold | extracted |
| Break-before-make gap at the gates | at least 0 ns (own row) | 3.45 ns | ff_hot | extracted |
| Break-before-make gap, 10 mismatch samples | at least 0 ns (own row) | 3.33 to 3.51 ns | ff_hot | extracted |
| Static supply current | at most 0.5 uA | 0.0033 uA | tt | extracted |
| Windows routed by the whole switch (TX, RX, TX, RX) | 4 of 4 | 4 | every corner | extracted |
| DC of the RF nodes at 15 dBm, DC-blocked ports | at most 50 mV (own row) | 45.6 mV | ss_cold | extracted |
| Model P1dB against the transistors | at most 1 dB | 0.28 dB (model 24.97, transistors 25.24 dBm) | tt | model against extracted |

The core alone (signoff/sw_core.toml) and the driver alone (signoff/ctrl_driver.toml) sign off
with SIGNOFF PASS: no DRC error, LVS matched, and one row each on the extracted block. The
crossings of the ranges that no sign-off corner takes are run by `make crossings` and recorded in
doc/crossings.md. The error budget, with every term against the kit's figures and the wiring term
of the drawn core, is in doc/budget.md.

## Layout

| Block | Size | Area | Sign-off |
|---|---|---|---|
| sw_core | 112.5 x 110.9 um | 12,476 um2 | signoff/sw_core.toml, SIGNOFF PASS |
| ctrl_driver | 28.0 x 34.6 um | 968 um2 | signoff/ctrl_driver.toml, SIGNOFF PASS |
| spdt (top) | 112.5 x 152.0 um | 17,095 um2 | signoff/spdt_top.toml, SIGNOFF PASS |

The arms stand in two columns mirrored about ANT, each device in its own p-well and DNW, with TX,
ANT and RX on metal3 and metal4 (doc/layout.md). The top cell places the driver above the core's
control rails and adds no RF wiring of its own.

![sw_core](doc/sw_core.png)

## Ports

| Port | Kind | Note |
|---|---|---|
| TX | RF, 50 ohm | from the PA; held at 0 V DC inside, so the PA's output must be DC-blocked |
| ANT | RF, 50 ohm | swings about 0 V (1.78 V peak at 15 dBm); the chip's ANT ESD must stay off within +-2.6 V, for example three or more kit diodes in series each way, never a single diode pair |
| RX | RF | to the LNA input; held at 0 V DC inside |
| MODE | 1.8 V CMOS input | 1 = TX (TX to ANT on, RX shunted), 0 = RX (ANT to RX on, TX shunted) |
| VDD | 1.62 to 1.98 V | control driver and every DNW tie |
| VSS | ground | substrate, bodies and bias-resistor returns |

## Running it

The project needs ngspice 45, the sky130A kit under PDK_ROOT, Tcl 8.6 with tcllib, Icarus Verilog
for the envelope model, Python 3 with matplotlib and the klayout module for the datasheet's plots
(`make datasheet` installs both into build/venv), and `signoff`, the sign-off command of these
machines. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that all that failed stands on the list in signoff/pending.

```
bash .ci/setup && make sim     # install what is missing, draw both blocks, then every bench of the whole switch at typical with its table
make test                      # tcltest suite, the model's testbench, signoff run on every configuration, then signoff/pending
```

`make sim CORNER=ff_hot` runs the benches at another corner. `make datasheet` runs the
datasheet's benches (sweeps/datasheet.toml) and the model bench at every corner, writes their
figures to build/datasheet/summary.md and redraws the plots in doc/ (doc/datasheet.md). `make
model-parameters` writes the model's typical parameter set, `make iso-terms` measures isolation's
budget terms, `make layout` draws and extracts both blocks into build/layout/, and `make crossings`
runs the crossings outside CI (about 35 min on four threads). CI runs `bash .ci/run`, which calls `make test`. The project also needs Magic,
which draws and extracts the blocks.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | hand-written SPICE, one block a file: tx_series, rx_series, tx_shunt, rx_shunt, sw_core, ctrl_driver, spdt |
| layout/ | Magic Tcl scripts that draw sw_core and ctrl_driver from the circuit files and place both in the top cell spdt, the LVS view, the merged netlist form and the picture script |
| benches/ | ngspice decks: sparam, p1db, hold, switching, idle, function, dcbias, hotswitch, device, with the LNA input model and the bench supply; the model bench (model.tcl) and its core decks; the datasheet's band, harmonics and noise; the isolation terms |
| models/ | the real-number SystemVerilog envelope model, its typical parameter set, its testbench and the sweep that the model bench runs (doc/model.md) |
| meas/ | Tcl measurement code (single-bin DFT, envelope, compression search) and the post scripts the benches run |
| tests/ | tcltest known-answer tests of meas/, and the planted faults under tests/faults/ |
| signoff/ | the configurations (the whole switch, the core, the driver, the drawn top), the locked limits' copy and the pending list |
| sweeps/ | configurations outside CI: the crossings, the circuit files alone, the diode form of the extracted core, the datasheet's benches |
| datasheet/ | Python scripts for the datasheet's plots and its summary table |
| doc/ | datasheet, error budget, model, layout, crossings, design review table, design failures, plots |
