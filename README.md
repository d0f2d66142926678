# Numrex 2.4 GHz transmit/receive switches

Numrex designs transmit/receive switches for the antenna port of a low-power 2.4 GHz ISM radio,
at transistor level on SKY130 (sky130A). Two products share one set of arms:

| Product | Pins | State |
|---|---|---|
| SPDT | TX, ANT, RX, MODE | drawn, extracted and signed off (signoff/spdt.toml and the drawn blocks' configurations) |
| DPDT, for antenna diversity | TX, ANT1, ANT2, RX, MODE, SEL | drawn, extracted and signed off (signoff/dpdt.toml and the drawn blocks' configurations) |

Each antenna port can take an on-chip match, the kit's ind_05_125 coil with a MIM capacitor
(circuits/ant_match.spice, doc/matching.md). It stays a schematic block beside the drawn cores,
signed off by signoff/spdt_matched.toml and signoff/dpdt_matched.toml, and each top cell reserves
its footprint.

Both are series-shunt switches built from nfet_01v8 alone, with resistive body floating: every
device sits in its own p-well inside its own deep n-well, the DNW tied to VDD through 50 kohm, the
body returned to ground through res_high_po, and the gates driven through res_high_po. A
transistor-level driver turns each arm on late and off at once, so every switch breaks before it
makes.

## SPDT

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

Every row is judged on the extracted layout: the core (sw_core) and the control driver
(ctrl_driver) are drawn in Magic Tcl from the kit's generators, and the whole switch simulates the
merged form of the core's RC extraction and the driver's RC extraction. Figures are the worst over
the corners tt, ss_hot, ss_cold and ff_hot unless the row names one corner. They come from the
sign-off run `signoff run signoff/spdt.toml` made by `bash .ci/run` in a clean clone of 08b5d58
(13 min 38 s on 8 cores and 61 CPU-minutes for the whole of CI, doc/compute.md), which ended
SIGNOFF PASS on every configuration. The insertion-loss, isolation and return-loss rows take 50 ohm
at every pin, RX included; the others load RX with the LNA input model (14 nH, 300 fF, 50 ohm).
doc/datasheet.md gives every row with its margin, and each budget term against its budget.

| Figure | Limit | Result | Corner | From |
|---|---|---|---|---|
| TX-mode insertion loss, 2.40 to 2.50 GHz | at most 1.8 dB | 0.83 dB | ss_hot | extracted |
| RX-mode insertion loss, 2.40 to 2.50 GHz | at most 2.0 dB | 1.24 dB | ss_hot | extracted |
| TX-to-RX isolation in TX mode | at least 20 dB (stretch 27) | 38.5 dB | ss_hot | extracted |
| ANT return loss, TX mode | at least 10 dB | 20.5 dB | ss_hot | extracted |
| ANT return loss, RX mode | at least 10 dB | 16.9 dB | ss_hot | extracted |
| Input P1dB in TX mode, 2.45 GHz | at least 15 dBm (stretch 18) | 24.48 dBm | ff_hot | extracted |
| Input P1dB, 10 mismatch samples | at least 15 dBm | 24.47 to 24.49 dBm | ff_hot | extracted |
| Switching time, MODE 50 % to 90 % envelope | at most 20 ns | 16.1 ns | ss_cold | extracted |
| Break-before-make gap at the gates | at least 0 ns (own row) | 3.45 ns | ff_hot | extracted |
| Break-before-make gap, 10 mismatch samples | at least 0 ns (own row) | 3.33 to 3.51 ns | ff_hot | extracted |
| Static supply current | at most 0.5 uA | 0.0033 uA | tt | extracted |
| Windows routed by the whole switch (TX, RX, TX, RX) | 4 of 4 | 4 | every corner | extracted |
| DC of the RF nodes at 15 dBm, DC-blocked ports | at most 50 mV (own row) | 13.7 mV | ff_hot | extracted |
| Model P1dB against the transistors | at most 1 dB | 0.29 dB (model 24.94, transistors 25.23 dBm) | tt | model against extracted |

The core alone (signoff/sw_core.toml) and the driver alone (signoff/ctrl_driver.toml) sign off
with SIGNOFF PASS: no DRC error, LVS matched, and one row each on the extracted block. The
crossings of the ranges that no sign-off corner takes are run by `make crossings` and recorded in
doc/crossings.md. The error budget, with every term against the kit's figures and the wiring term
of the drawn core, is in doc/budget.md.

### Layout

| Block | Size | Area | Sign-off |
|---|---|---|---|
| sw_core | 112.5 x 110.9 um | 12,476 um2 | signoff/sw_core.toml, SIGNOFF PASS |
| ctrl_driver | 28.0 x 34.6 um | 968 um2 | signoff/ctrl_driver.toml, SIGNOFF PASS |
| spdt (top), with the match area | 327.96 x 410.90 um | 134,759 um2 | signoff/spdt_top.toml, SIGNOFF PASS |

The arms stand in two columns mirrored about ANT, each device in its own p-well and DNW, with TX,
ANT and RX on metal3 and metal4 (doc/layout.md). The top cell places the driver above the core's
control rails and adds no RF wiring of its own. North of the ANT bar it reserves 293 x 298 um for
the antenna match's coil and capacitor, which stay a schematic block because Magic extracts no
inductance (doc/layout.md, Antenna match areas). The DPDT's top reserves 298 x 265 um
on each side of its core, one area for each antenna.

![sw_core](doc/sw_core.png)

### Ports

| Port | Kind | Note |
|---|---|---|
| TX | RF, 50 ohm | from the PA; held at 0 V DC inside, so the PA's output must be DC-blocked |
| ANT | RF, 50 ohm | swings about 0 V (1.78 V peak at 15 dBm); ESD protection loads the swing: with three kit pw2nd diodes of 100 um2 in series each way the input P1dB at the pin is 19.95 dBm at ff_hot and 21.24 dBm at ss_cold (`make esd` on 08b5d58, extracted); never a single diode pair |
| RX | RF | to the LNA input; held at 0 V DC inside |
| MODE | 1.8 V CMOS input | 1 = TX (TX to ANT on, RX shunted), 0 = RX (ANT to RX on, TX shunted) |
| VDD | 1.62 to 1.98 V | control driver and every DNW tie |
| VSS | ground | substrate, bodies and bias-resistor returns |

## DPDT

```
    MODE, SEL ─> dpdt_driver ─> t1 t2 r1 r2 (series arms), stx srx s1 s2 (shunt arms)

              ┌──[tx_stack, t1]── ANT1 ──[rx_series, r1]──┐
    TX ───────┤                     │                     ├──── RX
     │        └──[tx_stack, t2]── ANT2 ──[rx_series, r2]──┘      │
     │                              │      │                      │
 [tx_shunt, stx]       [tx_shunt, s1]      [tx_shunt, s2]   [rx_shunt, srx]
     │                              │      │                      │
    VSS                            VSS    VSS                    VSS
    (TX, ANT1 and ANT2 held at 0 V DC by about 2 kohm each, RX by 5 kohm)
```

| MODE | SEL | On path | Shunted |
|---|---|---|---|
| 1 | 0 | TX to ANT1 | RX, ANT2 |
| 1 | 1 | TX to ANT2 | RX, ANT1 |
| 0 | 0 | ANT1 to RX | TX, ANT2 |
| 0 | 1 | ANT2 to RX | TX, ANT1 |

The crossbar has one series arm in every path. Every arm that is off while TX carries power is a
three-stack; the TX stacks are 3 x 600 um, the rest are the SPDT's arm files. doc/dpdt.md gives
the blocks, the decoder's timing and every row at each corner, and doc/datasheet.md the DPDT's
datasheet. Each row takes the specification's limit of the SPDT path that it mirrors. Every row is
judged on the drawn blocks: the core (dpdt_core, mirrored about the TX-RX axis, 235.2 x 280.1 um,
65,887 um2) and the decoder (dpdt_driver) are drawn in Magic Tcl, and the rows simulate the merged
forms of their RC extractions. The figures come from `signoff run signoff/dpdt.toml` in the CI run
of 4ab60fd in a clean clone, which ended SIGNOFF PASS on every configuration. The insertion-loss,
isolation and return-loss rows take 50 ohm at every pin, RX included; the others load RX with the
LNA input model.

| Figure | Limit | Result | Corner | From |
|---|---|---|---|---|
| Insertion loss, TX to ANT1 and to ANT2 | at most 1.8 dB | 1.40 dB | ff_hot | extracted |
| Insertion loss, ANT1 and ANT2 to RX | at most 2.0 dB | 1.59 dB | ss_hot | extracted |
| Isolation TX to RX, both TX states | at least 20 dB | 39.1 dB | ss_hot | extracted |
| Isolation to the idle antenna, all four states | at least 20 dB | 29.7 dB | ss_hot | extracted |
| Return loss of the active antenna, all four states | at least 10 dB | 13.9 dB | ss_hot | extracted |
| Input P1dB, TX to ANT1 and to ANT2 | at least 15 dBm | 23.92 dBm | ff_hot | extracted |
| Switching time, all twelve moves of MODE and SEL | at most 20 ns | 16.9 ns | ss_cold | extracted |
| Break-before-make gap at the gates, all twelve moves | at least 0 ns | 2.67 ns | ff_hot | extracted |
| Break-before-make gap, 10 mismatch samples | at least 0 ns | 2.39 to 2.72 ns | ff_hot | extracted |
| Static supply current, every state | at most 0.5 uA | 0.012 uA | tt | extracted |
| DC of the RF nodes at 15 dBm, both TX states | at most 50 mV | 5.3 mV | ff_hot | extracted |
| Windows routed, every state, both orders of SEL | 4 of 4 | 4 | every corner | extracted |
| Model P1dB against the transistors, both TX paths | at most 1 dB | 0.07 dB (model 25.05, transistors 24.98 dBm) | ss_cold | model against extracted |

The two antennas' insertion losses agree within 0.003 dB at every corner. The core alone
(signoff/dpdt_core.toml), the decoder alone (signoff/dpdt_driver.toml) and the drawn top cell
(signoff/dpdt_top.toml) sign off too. The idle antenna looks into its on shunt and reads 8.5 to
11.0 dB of return loss; it has no row. A SEL edge in TX mode at 15 dBm leaves the LNA at its steady
0.015 to 0.019 V peak.

![DPDT layout](doc/dpdt.png)

| Port | Kind | Note |
|---|---|---|
| TX, RX | RF | as the SPDT's |
| ANT1, ANT2 | RF, 50 ohm | each swings about 0 V, 1.78 V peak at 15 dBm when it carries TX |
| MODE | 1.8 V CMOS input | 1 = TX, 0 = RX |
| SEL | 1.8 V CMOS input | 0 = ANT1, 1 = ANT2 |
| VDD, VSS | supply | as the SPDT's |

## Antenna-port match

circuits/ant_match.spice puts the kit's ind_05_125 coil from an antenna port to VSS, with a MIM
capacitor that tunes the port to 2.45 GHz (11 um plate for the SPDT, 3.5 um at each DPDT antenna).
The coil is also the port's DC and ESD path to VSS (3.55 ohm), and the cores keep their own
resistive holds. The kit has no drawn coil cell under the model's name and Magic extracts no
inductance, so the match stays a schematic block beside the extracted cores, and each top cell
reserves its footprint. Figures from the CI run of 9b74839 (doc/matching.md):

| Figure | Limit | SPDT | DPDT |
|---|---|---|---|
| Return loss at the active antenna, 100 fF pad and coil | at least 10 dB (goal 20) | 24.3 dB | 29.8 dB |
| Insertion loss, TX paths | at most 1.8 dB | 0.97 dB | 1.41 dB |
| Insertion loss, RX paths | at most 2.0 dB | 1.35 dB | 1.58 dB |
| Input P1dB | at least 15 dBm | 24.40 dBm | 23.47 dBm |
| Off devices' peak voltage, 15 dBm into a 3:1 antenna | at most 1.8 V | 1.24 V | 1.17 V |

Isolation and the DC of the RF nodes hold their limits too. An HBM strike of 2 kV at the antenna
is estimated to put devices over their rating with the coil alone and with a diode stack
(doc/ruggedness.md); the datasheet's application note covers the antenna pin.

## Running it

The project needs ngspice 45, the sky130A kit under PDK_ROOT, Tcl 8.6 with tcllib, Icarus Verilog
for the envelope model, Magic, which draws and extracts the blocks, GNU time for CI's CPU table,
Python 3 with matplotlib and the klayout module for the datasheet's plots (`make datasheet`
installs both into build/venv), and `signoff`, the sign-off command of these machines. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands on
the list in signoff/pending.

```
bash .ci/setup && make sim     # install what is missing, draw the SPDT's blocks, then every SPDT bench at typical on every core, with its table
make test                      # tcltest suite, the models' testbenches, signoff run on every configuration, the Touchstone check, then signoff/pending
```

`make sim` took 2 min 16 s on 8 cores in a clone of 08b5d58, layout included. `make sim CORNER=ff_hot` runs the benches at another
corner, and `signoff sim signoff/dpdt.toml BENCH --corner tt` runs one DPDT bench. `make
datasheet` runs the datasheet's benches of both products (sweeps/datasheet.toml,
sweeps/dpdt_datasheet.toml) and both model benches at every corner, writes their figures to
build/datasheet/summary.md and dpdt_summary.md and redraws the plots in doc/ (doc/datasheet.md). `make model-parameters` and `make model-parameters-dpdt` write the models'
typical parameter sets, `make model-speed` prints each model's CPU time per simulated millisecond, `make iso-terms` measures
isolation's budget terms, `make esd` the compression point with a diode stack at ANT, `make hbm` and `make
ant-mismatch` the ruggedness estimates of both products with the antenna-port match (doc/ruggedness.md), `make
matched-hot` the matched configurations at 85 C with the coil's series resistance 23 % up, `make match-plot` the
antenna port's return loss with and without the coil (doc/matching.md), `make
rx-wiring` each wiring group's share of the RX-mode insertion loss (doc/budget.md), `make layout`
and `make layout-top` draw and extract the SPDT's blocks and top into build/layout/, `make
layout-dpdt-top` the DPDT's, `make dpdt-terms` measures the DPDT's budget terms, and `make crossings` runs both products
at the crossings outside CI (doc/crossings.md). CI runs `bash .ci/run`, which calls
`make test` and then prints the CPU table of the run (doc/compute.md).

## Touchstone files

`make touchstone` writes S-parameter files of both products into build/touchstone, one for every
mode or state at each of the corners tt, ss_hot, ss_cold and ff_hot. They come from the
S-parameter benches (benches/sparam.spice and benches/dpdt_sparam.spice) run by `signoff sim` on
the merged RC extractions of the drawn blocks, so the layouts are built first if they are missing.
Each bench writes its full S-matrix in every state next to the figures it prints, and
meas/touchstone_write.tcl turns these tables into the files.

| File | Ports | States |
|---|---|---|
| spdt_STATE_CORNER.s3p | 1 TX, 2 ANT, 3 RX | tx (MODE = 1), rx (MODE = 0) |
| dpdt_STATE_CORNER.s4p | 1 TX, 2 ANT1, 3 ANT2, 4 RX | tx1, tx2, rx1, rx2, as in the DPDT's state table |

The files are Touchstone version 1 with the option line `# GHZ S RI R 50`: frequency in GHz,
S-parameters as real and imaginary parts, and 50 ohm at every port. The grid runs from 1.00 to
4.00 GHz in 10 MHz steps, so it holds the benches' own points from 2.40 to 2.50 GHz exactly. For
three and four ports the format writes the matrix row by row, with S11 S12 S13 on the frequency's
line and S21 S22 S23 on the next. Comment lines at the top of each file give the product, state,
corner, netlist and commit. The files describe the IP's pins alone, without the 100 fF pad that
the benches switch in for their second return-loss figures. For example, the SPDT's TX mode at
typical is build/touchstone/spdt_tx_tt.s3p.

`make touchstone-check` (run by `make test` after the sign-off) reads every file back and takes
each state's insertion loss, isolation and return loss again over 2.40 to 2.50 GHz. Every figure
must agree within 0.01 dB with what the bench printed in the same run, and a missing, short or
malformed file fails the check.

The files should load in any tool that reads Touchstone version 1, for example scikit-rf
(`skrf.Network("build/touchstone/spdt_tx_tt.s3p")`), Qucs-S (an S-parameter file component with
three or four ports) or a SPICE simulator's S-parameter block. None of these was tried here. The
files have been read only by the project's own reader (meas/touchstone.tcl).

Two builds of the DPDT's layout from the same sources gave rx1 figures at ss_hot that differ by up
to 0.05 dB (isolation from ANT1 to ANT2 of 34.61 or 34.66 dB), because Magic's extraction of
dpdt_core comes out with its nodes named and ordered differently from run to run. Compare a file
only with the run that made it.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | hand-written SPICE, one block a file: tx_series, rx_series, tx_shunt, rx_shunt, sw_core, ctrl_driver, spdt; tx_stack, dpdt_core, dpdt_driver, dpdt; ant_match |
| layout/ | Magic Tcl scripts that draw sw_core, ctrl_driver, dpdt_core and dpdt_driver from the circuit files and place each product's two blocks in its top cell (spdt, dpdt), the shared procedures, the LVS view, the merged netlist form and the picture script |
| benches/ | ngspice decks: sparam, p1db, hold, switching, idle, function, dcbias, hotswitch, device, with the LNA input model, the bench supply and the power staircase; the model benches (model.tcl, dpdt_model.tcl) and their core decks; the datasheets' band, harmonics and noise; the isolation and DPDT budget terms; the DPDT's decks (dpdt_*), the ESD stack's p1db, the matched configurations' decks (*_matched_*) and the ruggedness decks (hbm, ant_mismatch) |
| models/ | the real-number SystemVerilog envelope models of both products, each with its typical parameter set, its testbench, the sweep that its model bench runs and its speed test (doc/model.md) |
| meas/ | Tcl measurement code (single-bin DFT, envelope, compression search), the post scripts the benches run and the Touchstone writer |
| tests/ | tcltest known-answer tests of meas/, the Touchstone files' check, and the planted faults under tests/faults/ |
| signoff/ | the configurations (the whole SPDT, its core, driver and drawn top, the DPDT, its drawn core, decoder and top, both switches with the antenna-port match), the locked limits' copy and the pending list |
| sweeps/ | configurations outside CI: the crossings of both products, the circuit files alone, the diode form of the extracted core, the datasheet's benches, the ESD stack, the ruggedness estimates of both products, the DPDT's budget terms and diode form, the wiring-share copies of the core |
| datasheet/ | Python scripts for the datasheet's plots and its summary table; Tcl scripts for the CPU table and the locked figures of two runs |
| doc/ | datasheet, error budget, model, layout, the DPDT, the antenna-port match, compute, crossings, ruggedness estimates, design review table, design failures, plots |
