* Switch core: the four arms and the RF nodes' DC hold
.subckt sw_core tx ant rx vc vcb vdd vss

* arms
XTXS tx ant vc vdd vss tx_series
XRXS ant rx vcb vdd vss rx_series
XTXSH tx vcb vdd vss tx_shunt
XRXSH rx vc vdd vss rx_shunt

* DC hold of the RF nodes at 0 V, about 5 kohm each
* With TX and ANT DC-blocked, the off stacks' rectified current sets their DC against these
* holds: 20 kohm left ANT at -127 mV at ss_cold in the drawn core, 5 kohm at -46 mV.
XRHTX tx vss vss sky130_fd_pr__res_high_po_0p35 l=4.5
XRHANT ant vss vss sky130_fd_pr__res_high_po_0p35 l=4.5
XRHRX rx vss vss sky130_fd_pr__res_high_po_0p35 l=4.5

.ends sw_core
