* DPDT core: four series arms in a crossbar, a shunt arm at each port, the RF nodes' DC hold
.subckt dpdt_core tx ant1 ant2 rx t1 t2 r1 r2 stx srx s1 s2 vdd vss

* series arms
XTX1 tx1_tx tx1_ant t1 vdd vss tx_stack
XTX2 tx2_tx tx2_ant t2 vdd vss tx_stack
XRX1 rx1_ant rx1_rx r1 vdd vss rx_series
XRX2 rx2_ant rx2_rx r2 vdd vss rx_series

* shunt arms
XSHTX shtx_tx stx vdd vss tx_shunt
XSHRX shrx_rx srx vdd vss rx_shunt
XSH1 sh1_ant s1 vdd vss tx_shunt
XSH2 sh2_ant s2 vdd vss tx_shunt

* estimated wire loads
* Fitted on the SPDT: its circuit files with these loads per arm end and node read the drawn
* core's insertion loss within 0.012 dB, its isolation within 0.4 dB and its ANT return loss
* within 0.9 dB at every corner. Node capacitance is scaled by 3/2, the arms meeting at each
* node (three here, two in the SPDT); the routes of the crossbar itself are not in it.
* tx_stack ends 1.45 ohm, as rx_series, the drawn three-stack
RWTX1T tx tx1_tx 1.45
RWTX1A ant1 tx1_ant 1.45
RWTX2T tx tx2_tx 1.45
RWTX2A ant2 tx2_ant 1.45
* rx_series ends 1.45 ohm, drawn plates and inner nodes
RWRX1A ant1 rx1_ant 1.45
RWRX1R rx rx1_rx 1.45
RWRX2A ant2 rx2_ant 1.45
RWRX2R rx rx2_rx 1.45
* tx_shunt 2.7 ohm and rx_shunt 5.8 ohm, plate and VSS return together
RWSHTX tx shtx_tx 2.7
RWSHRX rx shrx_rx 5.8
RWSH1 ant1 sh1_ant 2.7
RWSH2 ant2 sh2_ant 2.7
* plates to VSS: TX 7 fF, ANT 19.5 fF, RX 36 fF in the SPDT
CWTX tx vss 10.5f
CWANT1 ant1 vss 29f
CWANT2 ant2 vss 29f
CWRX rx vss 54f
* plate coupling across the off arms: 31 fF across rx_series, and tx_stack scaled by width
CWTX1 tx ant1 46f
CWTX2 tx ant2 46f
CWRX1 ant1 rx 31f
CWRX2 ant2 rx 31f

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
