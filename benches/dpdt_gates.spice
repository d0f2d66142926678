* DPDT decoder at the arm gates: all twelve moves of MODE and SEL, no tones
.include circuits/dpdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* states tx1 tx2 rx1 rx2 tx1 rx1 tx2 rx2 rx1 tx1 rx2 tx2 tx1
* A move every 30 ns, so that every gate has settled to within 2 % of its rail before the next.
.param e1=10n e2=40n e3=70n e4=100n e5=130n e6=160n e7=190n e8=220n e9=250n e10=280n
+ e11=310n e12=340n edge=0.2n

XSUP vdd 0 supply

* pins through 500 ohm, 0.2 ns edges; both pins of a move start together
VMODE modein 0 PWL(0 {vdd} {e2} {vdd} {e2+edge} 0 {e4} 0 {e4+edge} {vdd} {e5} {vdd} {e5+edge} 0
+ {e6} 0 {e6+edge} {vdd} {e7} {vdd} {e7+edge} 0 {e9} 0 {e9+edge} {vdd} {e10} {vdd} {e10+edge} 0
+ {e11} 0 {e11+edge} {vdd})
RMODE modein mode 500
VSEL selin 0 PWL(0 0 {e1} 0 {e1+edge} {vdd} {e2} {vdd} {e2+edge} 0 {e3} 0 {e3+edge} {vdd}
+ {e4} {vdd} {e4+edge} 0 {e6} 0 {e6+edge} {vdd} {e8} {vdd} {e8+edge} 0 {e10} 0 {e10+edge} {vdd}
+ {e12} {vdd} {e12+edge} 0)
RSEL selin sel 500

XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt

* quiet ports: 50 ohm, the pads, the LNA input model
RTX tx 0 50
RANT1 ant1 0 50
CPAD1 ant1 0 100f
RANT2 ant2 0 50
CPAD2 ant2 0 100f
XLNA rx 0 lna_input

.save v(mode) v(sel)
+ v(xdut.xcore.xtx1_g1) v(xdut.xcore.xtx1_g2) v(xdut.xcore.xtx1_g3)
+ v(xdut.xcore.xtx2_g1) v(xdut.xcore.xtx2_g2) v(xdut.xcore.xtx2_g3)
+ v(xdut.xcore.xrx1_g1) v(xdut.xcore.xrx1_g2) v(xdut.xcore.xrx1_g3)
+ v(xdut.xcore.xrx2_g1) v(xdut.xcore.xrx2_g2) v(xdut.xcore.xrx2_g3)
+ v(xdut.xcore.xshtx_g1) v(xdut.xcore.xshtx_g2) v(xdut.xcore.xshtx_g3)
+ v(xdut.xcore.xshrx_g1)
+ v(xdut.xcore.xsh1_g1) v(xdut.xcore.xsh1_g2) v(xdut.xcore.xsh1_g3)
+ v(xdut.xcore.xsh2_g1) v(xdut.xcore.xsh2_g2) v(xdut.xcore.xsh2_g3)

* KLU, as in the SPDT's benches, for the drawn core's dense matrix
.options klu

.include benches/well_diodes.spice

.control
set num_threads=1

* With no tone, steps of 50 ps read every gap within 0.005 ns of 20 ps steps.
tran 50p 370n 0 50p

* An aborted run still reaches wrdata with what it has, so write nothing unless it ran to the end.
let ran_to_stop = time[length(time) - 1] ge 369.99e-9
if ran_to_stop eq 0
  echo "dpdt_gates: the transient stopped short of 370 ns"
  quit 1
end

linearize
let gate_t1_1 = v(xdut.xcore.xtx1_g1)
let gate_t1_2 = v(xdut.xcore.xtx1_g2)
let gate_t1_3 = v(xdut.xcore.xtx1_g3)
let gate_t2_1 = v(xdut.xcore.xtx2_g1)
let gate_t2_2 = v(xdut.xcore.xtx2_g2)
let gate_t2_3 = v(xdut.xcore.xtx2_g3)
let gate_r1_1 = v(xdut.xcore.xrx1_g1)
let gate_r1_2 = v(xdut.xcore.xrx1_g2)
let gate_r1_3 = v(xdut.xcore.xrx1_g3)
let gate_r2_1 = v(xdut.xcore.xrx2_g1)
let gate_r2_2 = v(xdut.xcore.xrx2_g2)
let gate_r2_3 = v(xdut.xcore.xrx2_g3)
let gate_stx_1 = v(xdut.xcore.xshtx_g1)
let gate_stx_2 = v(xdut.xcore.xshtx_g2)
let gate_stx_3 = v(xdut.xcore.xshtx_g3)
let gate_srx_1 = v(xdut.xcore.xshrx_g1)
let gate_s1_1 = v(xdut.xcore.xsh1_g1)
let gate_s1_2 = v(xdut.xcore.xsh1_g2)
let gate_s1_3 = v(xdut.xcore.xsh1_g3)
let gate_s2_1 = v(xdut.xcore.xsh2_g1)
let gate_s2_2 = v(xdut.xcore.xsh2_g2)
let gate_s2_3 = v(xdut.xcore.xsh2_g3)
set wr_singlescale
set wr_vecnames
wrdata dpdt_gates.dat mode sel gate_t1_1 gate_t1_2 gate_t1_3 gate_t2_1 gate_t2_2 gate_t2_3
+ gate_r1_1 gate_r1_2 gate_r1_3 gate_r2_1 gate_r2_2 gate_r2_3 gate_stx_1 gate_stx_2 gate_stx_3
+ gate_srx_1 gate_s1_1 gate_s1_2 gate_s1_3 gate_s2_1 gate_s2_2 gate_s2_3
.endc
.end
