* Switch core: the four arms, the RF nodes' DC hold and estimated wiring
.subckt sw_core tx ant rx vc vcb vdd vss

* arms
XTXS txi anti vc vdd vss tx_series
XRXS anti rxi vcb vdd vss rx_series
XTXSH txi vcb vdd vss tx_shunt
XRXSH rxi vc vdd vss rx_shunt

* DC hold of the RF nodes at 0 V, about 20 kohm each
XRHTX txi vss vss sky130_fd_pr__res_high_po_0p35 l=19
XRHANT anti vss vss sky130_fd_pr__res_high_po_0p35 l=19
XRHRX rxi vss vss sky130_fd_pr__res_high_po_0p35 l=19

* estimated wiring until the core is drawn
* wide top metal from pin to arm: about 0.2 ohm and 25 fF a port, ANT twice that (two arms meet there)
RWTX tx txi 0.2
CWTX txi vss 25f
RWANT ant anti 0.3
CWANT anti vss 50f
RWRX rx rxi 0.2
CWRX rxi vss 25f

.ends sw_core
