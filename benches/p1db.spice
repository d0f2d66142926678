* P1dB in TX mode at 2.45 GHz: one transient, available power stepped upward
.include circuits/spdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* 4 to 22 dBm in 0.5 dB steps, 60 carrier periods a step (over 5 of the longest bias time
* constants, the body's Rb Cbody). The top stays 4 dB past the stretch goal: at 24 dBm and ss_cold
* the TX series body stopped the run with a time step too small.
.param fc=2.45e9 p0=4 dp=0.5 nstep=37 nper=60
.param tstep={nper/fc}

* supply and mode (TX)
XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500

XDUT tx ant rx mode vdd 0 spdt

* TX source from 50 ohm: EMF peak for P_av dBm is sqrt(8 * 50 ohm * 1 mW * 10^(P/10))
BAMP amp 0 V = sqrt(0.4*pow(10, (p0 + dp*min(floor(time/tstep), nstep-1))/10))
BEMF emf 0 V = v(amp)*sin(2*pi*fc*time)
RSRC emf tx 50

* antenna with pad, LNA input model
CPAD ant 0 100f
RANT ant 0 50
XLNA rx 0 lna_input

.save v(amp) v(ant) v(xdut.xcore.txi) v(xdut.xcore.anti) v(xdut.xcore.rxi)
+ v(xdut.xcore.xtxsh.n1) v(xdut.xcore.xtxsh.n2) v(xdut.xcore.xrxs.n1) v(xdut.xcore.xrxs.n2)
+ v(xdut.xcore.xtxsh.b1) v(xdut.xcore.xtxsh.b2) v(xdut.xcore.xtxsh.b3)
+ v(xdut.xcore.xrxs.b1) v(xdut.xcore.xrxs.b2) v(xdut.xcore.xrxs.b3) v(xdut.xcore.xtxs.b1)

.control
set num_threads=1
* 80 samples a period, so whole periods hold whole samples
tran 5.1020408163p 906.12245n 0 5.1020408163p
linearize
let out = v(ant)
let vstk_txsh = v(xdut.xcore.txi)
let vds_txsh1 = v(xdut.xcore.txi) - v(xdut.xcore.xtxsh.n1)
let vds_txsh2 = v(xdut.xcore.xtxsh.n1) - v(xdut.xcore.xtxsh.n2)
let vds_txsh3 = v(xdut.xcore.xtxsh.n2)
let vstk_rxs = v(xdut.xcore.anti) - v(xdut.xcore.rxi)
let vds_rxs1 = v(xdut.xcore.anti) - v(xdut.xcore.xrxs.n1)
let vds_rxs2 = v(xdut.xcore.xrxs.n1) - v(xdut.xcore.xrxs.n2)
let vds_rxs3 = v(xdut.xcore.xrxs.n2) - v(xdut.xcore.rxi)
let vb_txsh1 = v(xdut.xcore.xtxsh.b1)
let vb_txsh2 = v(xdut.xcore.xtxsh.b2)
let vb_txsh3 = v(xdut.xcore.xtxsh.b3)
let vb_rxs1 = v(xdut.xcore.xrxs.b1)
let vb_rxs2 = v(xdut.xcore.xrxs.b2)
let vb_rxs3 = v(xdut.xcore.xrxs.b3)
let vb_txs1 = v(xdut.xcore.xtxs.b1)
let amp = v(amp)
set wr_singlescale
set wr_vecnames
wrdata p1db.dat amp out vds_txsh1 vds_txsh2 vds_txsh3 vstk_txsh vds_rxs1 vds_rxs2 vds_rxs3 vstk_rxs vb_txsh1 vb_txsh2 vb_txsh3 vb_rxs1 vb_rxs2 vb_rxs3 vb_txs1
.endc
.end
