* P1dB in TX mode at 2.45 GHz: one transient, available power stepped upward to 1 dB of compression
.include circuits/spdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* supply and mode (TX)
XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500

XDUT tx ant rx mode vdd 0 spdt

* TX source from 50 ohm, its EMF peak from the staircase
BEMF emf 0 V = v(amp)*sin(2*pi*2.45e9*time)
RSRC emf tx 50

* antenna with pad, LNA input model
CPAD ant 0 100f
RANT ant 0 50
XLNA rx 0 lna_input

* ANT mixed down, for the stop test's fundamental
BMIXI mixi 0 V = v(ant)*sin(2*pi*2.45e9*time)
BMIXQ mixq 0 V = v(ant)*cos(2*pi*2.45e9*time)

* ports and stop test
.save v(ant) v(mixi) v(mixq)

* inner nodes, by the drawn core's net names (x1/n becomes x1_n)
.save v(tx) v(rx)
+ v(xdut.xcore.xtxsh_n1) v(xdut.xcore.xtxsh_n2) v(xdut.xcore.xrxs_n1) v(xdut.xcore.xrxs_n2)
+ v(xdut.xcore.xtxsh_b1) v(xdut.xcore.xtxsh_b2) v(xdut.xcore.xtxsh_b3)
+ v(xdut.xcore.xrxs_b1) v(xdut.xcore.xrxs_b2) v(xdut.xcore.xrxs_b3) v(xdut.xcore.xtxs_b1)

* KLU: Magic's coupling capacitors make the drawn core's matrix dense, and KLU factors it in
* about half the time of the default solver, with the same gain to 1e-5 dB
.options klu

.control
set num_threads=1

* staircase: a 4 dBm reference, then 2 dB steps from 15 dBm (where the shares are read) until
* the gain is 0.2 dB down, then 0.5 dB steps until one step past 1 dB. The gain moved 0.035 dB
* from 4 to 15 dBm at ff_hot, so there are no steps between them.
* The 0.02 dB over 1 dB leaves room for the post script's own DFT: the step before may hold the
* crossing, never the step after. A 2 dB step that moves the gain 0.5 dB fails the run.
let stair_first = 4
let stair_coarse_first = 15
let stair_coarse = 2
let stair_fine = 0.5
let stair_fine_below = 0.2
let stair_jump = 0.5
let stair_stop = 1.02
let stair_top = 30
let stair_jump_to = 0
.endc
.include benches/staircase.spice

.control
let out = v(ant)[0,$keep]
let vstk_txsh = v(tx)[0,$keep]
let vds_txsh1 = v(tx)[0,$keep] - v(xdut.xcore.xtxsh_n1)[0,$keep]
let vds_txsh2 = v(xdut.xcore.xtxsh_n1)[0,$keep] - v(xdut.xcore.xtxsh_n2)[0,$keep]
let vds_txsh3 = v(xdut.xcore.xtxsh_n2)[0,$keep]
let vstk_rxs = v(ant)[0,$keep] - v(rx)[0,$keep]
let vds_rxs1 = v(ant)[0,$keep] - v(xdut.xcore.xrxs_n1)[0,$keep]
let vds_rxs2 = v(xdut.xcore.xrxs_n1)[0,$keep] - v(xdut.xcore.xrxs_n2)[0,$keep]
let vds_rxs3 = v(xdut.xcore.xrxs_n2)[0,$keep] - v(rx)[0,$keep]
let vb_txsh1 = v(xdut.xcore.xtxsh_b1)[0,$keep]
let vb_txsh2 = v(xdut.xcore.xtxsh_b2)[0,$keep]
let vb_txsh3 = v(xdut.xcore.xtxsh_b3)[0,$keep]
let vb_rxs1 = v(xdut.xcore.xrxs_b1)[0,$keep]
let vb_rxs2 = v(xdut.xcore.xrxs_b2)[0,$keep]
let vb_rxs3 = v(xdut.xcore.xrxs_b3)[0,$keep]
let vb_txs1 = v(xdut.xcore.xtxs_b1)[0,$keep]
set wr_singlescale
set wr_vecnames
wrdata p1db.dat amp out vds_txsh1 vds_txsh2 vds_txsh3 vstk_txsh vds_rxs1 vds_rxs2 vds_rxs3 vstk_rxs vb_txsh1 vb_txsh2 vb_txsh3 vb_rxs1 vb_rxs2 vb_rxs3 vb_txs1
.endc
.end
