* DPDT core: four series arms in a crossbar, a shunt arm at each port, the RF nodes' DC hold
.subckt dpdt_core tx ant1 ant2 rx t1 t2 r1 r2 stx srx s1 s2 vdd vss

* series arms
XTX1 tx ant1 t1 vdd vss tx_stack
XTX2 tx ant2 t2 vdd vss tx_stack
XRX1 ant1 rx r1 vdd vss rx_series
XRX2 ant2 rx r2 vdd vss rx_series

* shunt arms
XSHTX tx stx vdd vss tx_shunt
XSHRX rx srx vdd vss rx_shunt
XSH1 ant1 s1 vdd vss tx_shunt
XSH2 ant2 s2 vdd vss tx_shunt

* DC hold of the RF nodes at 0 V, each sized to the off width on its node
* In TX mode TX and the active antenna are one DC node, and the first devices of the off stacks on
* it add to 1300 um against the SPDT's 550 um, so TX and each ANT take about 2 kohm for the
* SPDT's 5 kohm. At 15 dBm, DC-blocked, the worst corner (ff_hot) reads 11 mV with these, 24 mV
* with 5 kohm and 34 mV with 10 kohm; 5 kohm would cost 0.12 dB less in TX mode. Those figures
* need reltol 1e-5: at the default 1e-3 the rectified DC is mostly the simulator's own error.
XRHTX tx vss vss sky130_fd_pr__res_high_po_0p35 l=1
XRHANT1 ant1 vss vss sky130_fd_pr__res_high_po_0p35 l=1
XRHANT2 ant2 vss vss sky130_fd_pr__res_high_po_0p35 l=1
* RX: about 5 kohm, as the SPDT: in TX mode the on RX shunt holds it
XRHRX rx vss vss sky130_fd_pr__res_high_po_0p35 l=4.5

.ends dpdt_core
