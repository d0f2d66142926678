* Switching time and break-before-make: RX to TX with the TX tone, TX to RX with the ANT tone
.include circuits/spdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* the tones swap after a whole number of periods, at a zero crossing
.param fc=2.45e9 period={1/fc}
.param trise=50n tswap={270*period} tfall={tswap + 50n}

* 0.632 V peak EMF, 0 dBm available from 50 ohm
.param emf0=0.6325

* supply and mode, RX first
XSUP vdd 0 supply
VMODE modein 0 PULSE(0 {vdd} {trise} 0.2n 0.2n {tfall - trise - 0.2n} 1)
RMODE modein mode 500

XDUT tx ant rx mode vdd 0 spdt

* TX tone until tswap
BTX emftx 0 V = emf0*u(tswap - time)*sin(2*pi*fc*time)
RTX emftx tx 50

* ANT tone from tswap, behind the antenna's 50 ohm, with the pad
BANT emfant 0 V = emf0*u(time - tswap)*sin(2*pi*fc*time)
RANT emfant ant 50
CPAD ant 0 100f

* LNA input model
XLNA rx 0 lna_input

.save v(mode) v(ant) v(rx)
+ v(xdut.xcore.xtxs_g1) v(xdut.xcore.xrxsh_g1)
+ v(xdut.xcore.xrxs_g1) v(xdut.xcore.xrxs_g2) v(xdut.xcore.xrxs_g3)
+ v(xdut.xcore.xtxsh_g1) v(xdut.xcore.xtxsh_g2) v(xdut.xcore.xtxsh_g3)

* KLU: Magic's coupling capacitors make the drawn core's matrix dense, and KLU factors it in
* about half the time of the default solver, with the same gain to 1e-5 dB
.options klu

.control
set num_threads=1

* step of exactly 1/80 carrier period
tran 5.1020408163p 220.4n 0 5.1020408163p

* An aborted run still reaches wrdata with what it has, so write nothing unless it ran to the end.
let ran_to_stop = time[length(time) - 1] ge 220.399e-9
if ran_to_stop eq 0
  echo "switching: the transient stopped short of 220.4 ns"
  quit 1
end

linearize

let out_rise = v(ant)
let out_fall = v(rx)
let gvc_txs = v(xdut.xcore.xtxs_g1)
let gvc_rxsh = v(xdut.xcore.xrxsh_g1)
let gvcb_rxs1 = v(xdut.xcore.xrxs_g1)
let gvcb_rxs2 = v(xdut.xcore.xrxs_g2)
let gvcb_rxs3 = v(xdut.xcore.xrxs_g3)
let gvcb_txsh1 = v(xdut.xcore.xtxsh_g1)
let gvcb_txsh2 = v(xdut.xcore.xtxsh_g2)
let gvcb_txsh3 = v(xdut.xcore.xtxsh_g3)
set wr_singlescale
set wr_vecnames
wrdata switching.dat mode out_rise out_fall gvc_txs gvc_rxsh gvcb_rxs1 gvcb_rxs2 gvcb_rxs3 gvcb_txsh1 gvcb_txsh2 gvcb_txsh3
.endc
.end
