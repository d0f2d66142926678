* Switch core: the four arms and the RF nodes' DC hold
.subckt sw_core tx ant rx vc vcb vdd vss

* arms
XTXS tx ant vc vdd vss tx_series
XRXS ant rx vcb vdd vss rx_series
XTXSH tx vcb vdd vss tx_shunt
XRXSH rx vc vdd vss rx_shunt

* DC hold of the RF nodes at 0 V, about 20 kohm each
XRHTX tx vss vss sky130_fd_pr__res_high_po_0p35 l=19
XRHANT ant vss vss sky130_fd_pr__res_high_po_0p35 l=19
XRHRX rx vss vss sky130_fd_pr__res_high_po_0p35 l=19

.ends sw_core
