* The whole DPDT doing its job through tx1, tx2, rx2 and rx1, each tone on only in its own state's window
.include circuits/dpdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

.param fc=2.45e9
* EMF peaks: 0 dBm and -20 dBm available from 50 ohm
.param atx=0.63246 aant=0.063246

XSUP vdd 0 supply

* MODE and SEL through 500 ohm, 0.2 ns edges, 30 ns windows: SEL rises in TX mode and falls in
* RX mode
VMODE modein 0 PWL(0 {vdd} 60n {vdd} 60.2n 0)
RMODE modein mode 500
VSEL selin 0 PWL(0 0 30n 0 30.2n {vdd} 90n {vdd} 90.2n 0)
RSEL selin sel 500

XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt

* tone gates: each tone turns over 0.5 ns just after the edge that ends its window
VGTX gtx 0 PWL(0 1 60.3n 1 60.8n 0)
VGANT2 gant2 0 PWL(0 0 60.3n 0 60.8n 1 90.3n 1 90.8n 0)
VGANT1 gant1 0 PWL(0 0 90.3n 0 90.8n 1)

* TX source from 50 ohm
BEMFTX emftx 0 V = atx*v(gtx)*sin(2*pi*fc*time)
RSTX emftx tx 50

* antennas: 50 ohm sources, pads; LNA input model at RX
BEMFANT1 emfant1 0 V = aant*v(gant1)*sin(2*pi*fc*time)
RANT1 emfant1 ant1 50
CPAD1 ant1 0 100f
BEMFANT2 emfant2 0 V = aant*v(gant2)*sin(2*pi*fc*time)
RANT2 emfant2 ant2 50
CPAD2 ant2 0 100f
XLNA rx 0 lna_input

.save v(mode) v(sel) v(emftx) v(emfant1) v(emfant2) v(tx) v(ant1) v(ant2) v(rx)

.options klu

.include benches/well_diodes.spice

.control
set num_threads=1

tran 5.1020408163p 120n 0 5.1020408163p

* linearize pads a run that stopped early with zeros, so the stop time is checked first
if time[length(time) - 1] lt 119.99e-9
  echo "function run stopped short of 120 ns"
  quit 1
end
linearize
let src_tx = v(emftx)
let src_ant1 = v(emfant1)
let src_ant2 = v(emfant2)
set wr_singlescale
set wr_vecnames
wrdata dpdt_function.dat mode sel src_tx src_ant1 src_ant2 tx ant1 ant2 rx
.endc
.end
