* DPDT P1dB in TX mode at 2.45 GHz, TX to the antenna that sel picks: one transient, power stepped upward
.include circuits/dpdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* 0 for ANT1, 1 for ANT2; each row sets its own
.param sel=0

* supply, mode (TX) and SEL
XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500
VSEL selin 0 {sel*vdd}
RSEL selin sel 500
VSTATE state 0 {sel}

XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt

* TX source from 50 ohm, its EMF peak from the staircase
BEMF emf 0 V = v(amp)*sin(2*pi*2.45e9*time)
RSRC emf tx 50

* both antennas with their pads, LNA input model
CPAD1 ant1 0 100f
RANT1 ant1 0 50
CPAD2 ant2 0 100f
RANT2 ant2 0 50
XLNA rx 0 lna_input

* the active antenna mixed down, for the stop test's fundamental
BMIXI mixi 0 V = ((1 - v(state))*v(ant1) + v(state)*v(ant2))*sin(2*pi*2.45e9*time)
BMIXQ mixq 0 V = ((1 - v(state))*v(ant1) + v(state)*v(ant2))*cos(2*pi*2.45e9*time)

* ports, stop test and both antennas' off stacks
.save v(state) v(tx) v(ant1) v(ant2) v(rx) v(mixi) v(mixq)
+ v(xdut.xcore.xshtx_n1) v(xdut.xcore.xshtx_n2)
+ v(xdut.xcore.xtx1_n1) v(xdut.xcore.xtx1_n2) v(xdut.xcore.xtx2_n1) v(xdut.xcore.xtx2_n2)
+ v(xdut.xcore.xsh1_n1) v(xdut.xcore.xsh1_n2) v(xdut.xcore.xsh2_n1) v(xdut.xcore.xsh2_n2)
+ v(xdut.xcore.xrx1_n1) v(xdut.xcore.xrx1_n2) v(xdut.xcore.xrx2_n1) v(xdut.xcore.xrx2_n2)
+ v(xdut.xcore.xshtx_b1) v(xdut.xcore.xtx1_b1) v(xdut.xcore.xtx2_b1)
+ v(xdut.xcore.xsh1_b1) v(xdut.xcore.xsh2_b1) v(xdut.xcore.xrx1_b1) v(xdut.xcore.xrx2_b1)

.options klu

.control
set num_threads=1

* the p1db bench's staircase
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
* the active and the idle antenna's arms
if v(state)[0] lt 0.5
  set active = 1
  set idle = 2
else
  set active = 2
  set idle = 1
end
let out = v(ant$active)[0,$keep]
let vstk_txsh = v(tx)[0,$keep]
let vds_txsh1 = v(tx)[0,$keep] - v(xdut.xcore.xshtx_n1)[0,$keep]
let vds_txsh2 = v(xdut.xcore.xshtx_n1)[0,$keep] - v(xdut.xcore.xshtx_n2)[0,$keep]
let vds_txsh3 = v(xdut.xcore.xshtx_n2)[0,$keep]
let vstk_txidle = v(tx)[0,$keep] - v(ant$idle)[0,$keep]
let vds_txidle1 = v(tx)[0,$keep] - v(xdut.xcore.xtx{$idle}_n1)[0,$keep]
let vds_txidle2 = v(xdut.xcore.xtx{$idle}_n1)[0,$keep] - v(xdut.xcore.xtx{$idle}_n2)[0,$keep]
let vds_txidle3 = v(xdut.xcore.xtx{$idle}_n2)[0,$keep] - v(ant$idle)[0,$keep]
let vstk_antsh = v(ant$active)[0,$keep]
let vds_antsh1 = v(ant$active)[0,$keep] - v(xdut.xcore.xsh{$active}_n1)[0,$keep]
let vds_antsh2 = v(xdut.xcore.xsh{$active}_n1)[0,$keep] - v(xdut.xcore.xsh{$active}_n2)[0,$keep]
let vds_antsh3 = v(xdut.xcore.xsh{$active}_n2)[0,$keep]
let vstk_rxs = v(ant$active)[0,$keep] - v(rx)[0,$keep]
let vds_rxs1 = v(ant$active)[0,$keep] - v(xdut.xcore.xrx{$active}_n1)[0,$keep]
let vds_rxs2 = v(xdut.xcore.xrx{$active}_n1)[0,$keep] - v(xdut.xcore.xrx{$active}_n2)[0,$keep]
let vds_rxs3 = v(xdut.xcore.xrx{$active}_n2)[0,$keep] - v(rx)[0,$keep]
let vb_txsh1 = v(xdut.xcore.xshtx_b1)[0,$keep]
let vb_txidle1 = v(xdut.xcore.xtx{$idle}_b1)[0,$keep]
let vb_txon1 = v(xdut.xcore.xtx{$active}_b1)[0,$keep]
let vb_antsh1 = v(xdut.xcore.xsh{$active}_b1)[0,$keep]
let vb_rxs1 = v(xdut.xcore.xrx{$active}_b1)[0,$keep]
set wr_singlescale
set wr_vecnames
wrdata p1db.dat amp out vds_txsh1 vds_txsh2 vds_txsh3 vstk_txsh vds_txidle1 vds_txidle2 vds_txidle3 vstk_txidle vds_antsh1 vds_antsh2 vds_antsh3 vstk_antsh vds_rxs1 vds_rxs2 vds_rxs3 vstk_rxs vb_txsh1 vb_txidle1 vb_txon1 vb_antsh1 vb_rxs1
.endc
.end
