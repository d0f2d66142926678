# Envelope model

models/spdt.sv is a real-number SystemVerilog model of the whole switch for the chip's own
simulations. It works on envelopes, in peak volts at the carrier: `tx` and `ant` are the
open-circuit peaks of 50 ohm sources at TX and ANT, and `ant_out` and `rx_out` are the peaks
across the ANT load and at RX. MODE is a logic input, 1 for TX.

## Equations

Each path has an on-factor k between 0 and 1, and its gain moves between its off and on values:

    g_tx  = G_TX_OFF + (G_TX_ON - G_TX_OFF) k_tx
    g_rx  = G_RX_OFF + (G_RX_ON - G_RX_OFF) k_rx
    g_iso = G_ISO_RX + (G_ISO_TX - G_ISO_RX) k_tx

    ant_out = rapp(g_tx tx),   rapp(v) = v / (1 + (v / VSAT)^(2P))^(1 / 2P)
    rx_out  = g_rx ant + g_iso tx

The TX leak into RX is added in phase, its worst case. After a MODE edge the path that turns off
drops to k = 0 at its break time, and the path that turns on follows k = 1 - exp(-(t - make) / tau)
from its make time. Rise (RX to TX) and fall (TX to RX) have their own break, make and tau. The first
known MODE is taken as settled, and an unknown MODE holds both paths where they are, with a warning.

| Parameter | Meaning |
|---|---|
| G_TX_ON, G_TX_OFF | TX to ANT voltage gain in TX and in RX mode |
| G_RX_ON, G_RX_OFF | ANT to RX voltage gain in RX and in TX mode |
| G_ISO_TX, G_ISO_RX | TX to RX voltage gain in TX and in RX mode |
| VSAT, P | Rapp saturation (V peak at ANT) and smoothness of the TX path |
| BREAK_RISE, MAKE_RISE, TAU_RISE | RX to TX edge, ns from the MODE edge |
| BREAK_FALL, MAKE_FALL, TAU_FALL | TX to RX edge, ns from the MODE edge |

The parameters are read from a package `spdt_parameters`. A corner's package is to be written by
the model bench from block simulations of the drawn core and driver at that corner. That bench is
not built yet, so there is no fitted parameter set, and the model's agreement with the transistors
on P1dB (the model_p1db row) is still on the pending list.

## Testbench

models/spdt_tb.sv checks the model alone on round test parameters (tests/cases/spdt_parameters.sv),
and `make model-test` runs it in Icarus as part of `make test`. It checks the small-signal gains
in TX mode, a gain that falls at every step of a 40-step drive ramp and ends more than 1 dB down,
both MODE edges (each path before and after its break, the new path still off before its make, 90 %
of the new envelope at make + tau ln 10 within 0.12 ns), and that neither output is ever non-finite
after MODE is driven. Three edited copies of the model (tau doubled, the TX-to-RX edge given the
rise's make time, the Rapp output doubled) were run against it once, and each failed it.
