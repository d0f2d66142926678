* Hold of an off device and of each off stack, gate and body floating, power stepped upward
.include circuits/tx_series.spice
.include circuits/rx_series.spice
.include circuits/tx_shunt.spice
.include circuits/rx_shunt.spice
.include benches/supply.spice

* 4 to 24 dBm in 0.5 dB steps, 60 periods a step
.param fc=2.45e9 p0=4 dp=0.5 nstep=41 nper=60
.param tstep={nper/fc}

XSUP vdd 0 supply
BAMP amp 0 V = sqrt(0.4*pow(10, (p0 + dp*min(floor(time/tstep), nstep-1))/10))
BEMF emf 0 V = v(amp)*sin(2*pi*fc*time)

* each off arm shunts its own node between 50 ohm source and 50 ohm load
RSDEV emf ndev 50
RLDEV ndev 0 50
XDEV ndev 0 vdd 0 rx_shunt

RSTXSH emf ntxsh 50
RLTXSH ntxsh 0 50
XTXSH ntxsh 0 vdd 0 tx_shunt

RSRXS emf nrxs 50
RLRXS nrxs 0 50
XRXS nrxs 0 0 vdd 0 rx_series

.save v(amp) v(ndev) v(ntxsh) v(nrxs) v(xdev.b1)
+ v(xtxsh.n1) v(xtxsh.n2) v(xtxsh.b1) v(xtxsh.b2) v(xtxsh.b3)
+ v(xrxs.n1) v(xrxs.n2) v(xrxs.b1) v(xrxs.b2) v(xrxs.b3)

.control
set num_threads=1
tran 5.1020408163p 1004.0816n 0 5.1020408163p
linearize
set wr_singlescale
set wr_vecnames
let amp = v(amp)

let out = v(ndev)
let vstk_dev = v(ndev)
let vds_dev1 = v(ndev)
let vb_dev1 = v(xdev.b1)
wrdata hold_dev.dat amp out vds_dev1 vstk_dev vb_dev1

let out = v(ntxsh)
let vstk_txsh = v(ntxsh)
let vds_txsh1 = v(ntxsh) - v(xtxsh.n1)
let vds_txsh2 = v(xtxsh.n1) - v(xtxsh.n2)
let vds_txsh3 = v(xtxsh.n2)
let vb_txsh1 = v(xtxsh.b1)
let vb_txsh2 = v(xtxsh.b2)
let vb_txsh3 = v(xtxsh.b3)
wrdata hold_txsh.dat amp out vds_txsh1 vds_txsh2 vds_txsh3 vstk_txsh vb_txsh1 vb_txsh2 vb_txsh3

let out = v(nrxs)
let vstk_rxs = v(nrxs)
let vds_rxs1 = v(nrxs) - v(xrxs.n1)
let vds_rxs2 = v(xrxs.n1) - v(xrxs.n2)
let vds_rxs3 = v(xrxs.n2)
let vb_rxs1 = v(xrxs.b1)
let vb_rxs2 = v(xrxs.b2)
let vb_rxs3 = v(xrxs.b3)
wrdata hold_rxs.dat amp out vds_rxs1 vds_rxs2 vds_rxs3 vstk_rxs vb_rxs1 vb_rxs2 vb_rxs3
.endc
.end
