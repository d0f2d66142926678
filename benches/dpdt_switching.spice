* DPDT switching time: all twelve moves of MODE and SEL, each timed with the tone that its new path routes
.include circuits/dpdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* states tx1 tx2 rx1 rx2 tx1 rx1 tx2 rx2 rx1 tx1 rx2 tx2 tx1
* A move every 66 periods (26.9 ns), its pins 5 periods after its own tone starts, so that every
* tone starts and stops at a zero crossing. The final envelope is taken over the last 5 ns of the
* 61 periods after the pins: at ss_cold, windows of 20 ns after the pins read 0.15 ns short.
.param fc=2.45e9 period={1/fc} window={66*period} lead={5*period} edge=0.2n turn=1p

* 0.632 V peak EMF, 0 dBm available from 50 ohm
.param emf0=0.6325

XSUP vdd 0 supply

* pins through 500 ohm, 0.2 ns edges centred on each move's time; both pins of a move together
.param e1={lead - 0.5*edge} e2={e1 + window} e3={e1 + 2*window} e4={e1 + 3*window}
+ e5={e1 + 4*window} e6={e1 + 5*window} e7={e1 + 6*window} e8={e1 + 7*window}
+ e9={e1 + 8*window} e10={e1 + 9*window} e11={e1 + 10*window} e12={e1 + 11*window}
VMODE modein 0 PWL(0 {vdd} {e2} {vdd} {e2+edge} 0 {e4} 0 {e4+edge} {vdd} {e5} {vdd} {e5+edge} 0
+ {e6} 0 {e6+edge} {vdd} {e7} {vdd} {e7+edge} 0 {e9} 0 {e9+edge} {vdd} {e10} {vdd} {e10+edge} 0
+ {e11} 0 {e11+edge} {vdd})
RMODE modein mode 500
VSEL selin 0 PWL(0 0 {e1} 0 {e1+edge} {vdd} {e2} {vdd} {e2+edge} 0 {e3} 0 {e3+edge} {vdd}
+ {e4} {vdd} {e4+edge} 0 {e6} 0 {e6+edge} {vdd} {e8} {vdd} {e8+edge} 0 {e10} 0 {e10+edge} {vdd}
+ {e12} {vdd} {e12+edge} 0)
RSEL selin sel 500

XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt

* tone gates, one window a move: TX into tx1 and tx2, the new antenna into rx1 and rx2
VGTX gtx 0 PWL(0 1 {window} 1 {window+turn} 0 {3*window} 0 {3*window+turn} 1 {4*window} 1
+ {4*window+turn} 0 {5*window} 0 {5*window+turn} 1 {6*window} 1 {6*window+turn} 0 {8*window} 0
+ {8*window+turn} 1 {9*window} 1 {9*window+turn} 0 {10*window} 0 {10*window+turn} 1)
VGANT1 gant1 0 PWL(0 0 {window} 0 {window+turn} 1 {2*window} 1 {2*window+turn} 0 {4*window} 0
+ {4*window+turn} 1 {5*window} 1 {5*window+turn} 0 {7*window} 0 {7*window+turn} 1 {8*window} 1
+ {8*window+turn} 0)
VGANT2 gant2 0 PWL(0 0 {2*window} 0 {2*window+turn} 1 {3*window} 1 {3*window+turn} 0 {6*window} 0
+ {6*window+turn} 1 {7*window} 1 {7*window+turn} 0 {9*window} 0 {9*window+turn} 1 {10*window} 1
+ {10*window+turn} 0)

* TX from 50 ohm; each antenna behind its 50 ohm, with the pad; the LNA input model at RX
BTX emftx 0 V = emf0*v(gtx)*sin(2*pi*fc*time)
RTX emftx tx 50
BANT1 emfant1 0 V = emf0*v(gant1)*sin(2*pi*fc*time)
RANT1 emfant1 ant1 50
CPAD1 ant1 0 100f
BANT2 emfant2 0 V = emf0*v(gant2)*sin(2*pi*fc*time)
RANT2 emfant2 ant2 50
CPAD2 ant2 0 100f
XLNA rx 0 lna_input

.save v(mode) v(sel) v(emftx) v(emfant1) v(emfant2) v(ant1) v(ant2) v(rx)

* KLU, as in the SPDT's benches, for the drawn core's dense matrix
.options klu

.include benches/well_diodes.spice

.control
set num_threads=1

* Steps of exactly 1/40 carrier period: at 1/80 every move read within 0.08 ns of these (ss_cold)
* for 1.7 times the CPU.
tran 10.2040816327p 323.265306n 0 10.2040816327p

* An aborted run still reaches wrdata with what it has, so write nothing unless it ran to the end.
let ran_to_stop = time[length(time) - 1] ge 323.26e-9
if ran_to_stop eq 0
  echo "dpdt_switching: the transient stopped short of 323.27 ns"
  quit 1
end

linearize
let src_tx = v(emftx)
let src_ant1 = v(emfant1)
let src_ant2 = v(emfant2)
set wr_singlescale
set wr_vecnames
wrdata dpdt_switching.dat mode sel src_tx src_ant1 src_ant2 ant1 ant2 rx
.endc
.end
