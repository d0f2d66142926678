* The whole switch doing its job: MODE TX, RX, TX, RX; each tone on only in its own mode's windows
.include circuits/spdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

.param fc=2.45e9
* EMF peaks: 0 dBm and -20 dBm available from 50 ohm
.param atx=0.63246 aant=0.063246

XSUP vdd 0 supply

* mode through 500 ohm, 0.2 ns edges, 50 ns windows
VMODE modein 0 PWL(0 {vdd} 50n {vdd} 50.2n 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0)
RMODE modein mode 500

XDUT tx ant rx mode vdd 0 spdt

* tone gates: each tone turns over 0.5 ns just after the mode edge that ends its window
VGTX gtx 0 PWL(0 1 50.3n 1 50.8n 0 100.3n 0 100.8n 1 150.3n 1 150.8n 0)
VGANT gant 0 PWL(0 0 50.3n 0 50.8n 1 100.3n 1 100.8n 0 150.3n 0 150.8n 1)

* TX source from 50 ohm
BEMFTX emftx 0 V = atx*v(gtx)*sin(2*pi*fc*time)
RSTX emftx tx 50

* antenna: 50 ohm source, pad; LNA input model at RX
BEMFANT emfant 0 V = aant*v(gant)*sin(2*pi*fc*time)
RANT emfant ant 50
CPAD ant 0 100f
XLNA rx 0 lna_input

.save v(mode) v(emftx) v(emfant) v(tx) v(ant) v(rx)

* KLU: Magic's coupling capacitors make the drawn core's matrix dense, and KLU factors it in
* about half the time of the default solver, with the same gain to 1e-5 dB
.options klu

.control
set num_threads=1
tran 5.1020408163p 200n 0 5.1020408163p
linearize
let src_tx = v(emftx)
let src_ant = v(emfant)
set wr_singlescale
set wr_vecnames
wrdata function.dat mode src_tx src_ant tx ant rx
.endc
.end
