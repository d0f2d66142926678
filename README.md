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
                    [tx_shunt: 3 stacked] 20k                  [rx_shunt: 1 device]
                                │         │                          │
                               VSS       VSS                        VSS
    (TX and RX also held at 0 V DC by 20 kohm each)
```

## Results

Schematic figures (circuits/ with estimated wire loads; no layout yet), worst over the corners tt,
ss_hot, ss_cold and ff_hot unless the row names one corner. The figures come from the sign-off run
`signoff run signoff/spdt.toml` of 2026-12-24, made by `bash .ci/run` in a clean clone (8 min 50 s
on 8 cores), which ended SIGNOFF OPEN with only the model's row open.

| Figure | Limit | Result | Corner | From |
|---|---|---|---|---|
| TX-mode insertion loss, 2.40 to 2.50 GHz | at most 1.8 dB | 0.65 dB | ss_hot | schematic |
| RX-mode insertion loss, 2.40 to 2.50 GHz | at most 2.0 dB | 0.98 dB | ss_hot | schematic |
| TX-to-RX isolation in TX mode | at least 20 dB (stretch 27) | 47.2 dB | ss_hot | schematic |
| ANT return loss, TX mode | at least 10 dB | 20.5 dB | ss_hot | schematic |
| ANT return loss, RX mode | at least 10 dB | 17.7 dB | ss_hot | schematic |
| ANT return loss with the 100 fF pad, RX mode | (not a row) | 15.5 dB | ss_hot | schematic |
| Input P1dB in TX mode, 2.45 GHz | at least 15 dBm (stretch 18) | 22 dBm or more (no 1 dB point up to the bench's top) | every corner | schematic |
| Input P1dB, 10 mismatch samples | at least 15 dBm | 22 dBm or more in every sample (the bench's top) | ff_hot | schematic |
| Switching time, MODE 50 % to 90 % envelope | at most 20 ns | 13.7 ns | ss_cold | schematic |
| Break-before-make gap at the gates | at least 0 ns (own row) | 2.8 ns | ff_hot | schematic |
| Static supply current | at most 0.5 uA | 0.0033 uA | tt | schematic |
| Windows routed by the whole switch (TX, RX, TX, RX) | 4 of 4 | 4 | every corner | schematic |
| DC of the RF nodes at 15 dBm, DC-blocked ports | at most 50 mV (own row) | 38 mV | ff_hot | schematic |
| Model P1dB against the transistors | at most 1 dB | not built yet | | |

Each insertion-loss and isolation row of the specification is to be judged on the extracted core;
the core is not drawn yet, so these stand on the schematic, and the pending list says so. The
error budget, with every term against the kit's figures, is in doc/budget.md.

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

The project needs ngspice 45, the sky130A kit under PDK_ROOT, Tcl 8.6 with tcllib, and `signoff`,
the sign-off command of these machines. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that all that failed stands on the list in signoff/pending.

```
bash .ci/setup && make sim     # install what is missing, then every bench of the whole switch at typical with its table
make test                      # tcltest suite, signoff run on every configuration, then signoff/pending
```

`make sim CORNER=ff_hot` runs the benches at another corner. CI runs `bash .ci/run`, which calls
`make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | hand-written SPICE, one block a file: tx_series, rx_series, tx_shunt, rx_shunt, sw_core, ctrl_driver, spdt |
| benches/ | ngspice decks: sparam, p1db, hold, switching, idle, function, dcbias, hotswitch, device, with the LNA input model and the bench supply |
| meas/ | Tcl measurement code (single-bin DFT, envelope, compression search) and the post scripts the benches run |
| tests/ | tcltest known-answer tests of meas/, and the planted faults under tests/faults/ |
| signoff/ | the configuration, the locked limits' copy and the pending list |
| doc/ | error budget, design review table, design failures, layout pictures |
