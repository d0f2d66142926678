* DPDT core alone in TX mode: coarse power staircase at 2.45 GHz to the antenna that sel picks, for the model's AM-AM fit
.include benches/lna_input.spice

* 0 for ANT1 (tx1), 1 for ANT2 (tx2)
.param sel=0

* The core sits at xdut.xcore, where the whole DPDT has it, so that the configuration's list of
* well diodes ([spice] init) names its diodes here too.
.subckt core_alone tx ant1 ant2 rx t1 t2 r1 r2 stx srx s1 s2 vdd vss
XCORE tx ant1 ant2 rx t1 t2 r1 r2 stx srx s1 s2 vdd vss dpdt_core
.ends core_alone

* enables held at DC
VDD vdd 0 {vdd}
VT1 t1 0 {vdd*(1 - sel)}
VT2 t2 0 {vdd*sel}
VR1 r1 0 0
VR2 r2 0 0
VSTX stx 0 0
VSRX srx 0 {vdd}
VS1 s1 0 {vdd*sel}
VS2 s2 0 {vdd*(1 - sel)}
VSTATE state 0 {sel}
XDUT tx ant1 ant2 rx t1 t2 r1 r2 stx srx s1 s2 vdd 0 core_alone

* TX source from 50 ohm, its EMF peak from the staircase
BEMF emf 0 V = v(amp)*sin(2*pi*2.45e9*time)
RSRC emf tx 50

* both antennas with their pads, LNA input model
CPAD1 ant1 0 100f
RANT1 ant1 0 50
CPAD2 ant2 0 100f
RANT2 ant2 0 50
XLNA rx 0 lna_input

* the active antenna mixed down, for the stop test
BMIXI mixi 0 V = ((1 - v(state))*v(ant1) + v(state)*v(ant2))*sin(2*pi*2.45e9*time)
BMIXQ mixq 0 V = ((1 - v(state))*v(ant1) + v(state)*v(ant2))*cos(2*pi*2.45e9*time)
.save v(state) v(ant1) v(ant2) v(mixi) v(mixq)

.options klu

.control
set num_threads=1

* A 4 dBm reference, 2 dB steps from 13 dBm until the gain is 0.4 dB down, then 0.5 dB steps
* until one step past 0.9 dB, held as the p1db bench holds its steps. The fit then reaches the
* 1 dB point by a tenth of a dB of extrapolation. The staircase stops short of it because the
* core alone compresses a little less than the whole DPDT, and its transient stopped one step
* later (time step too small at xtx1.b1, 26 dBm at tt and 25.5 dBm at ss_cold).
let stair_first = 4
let stair_coarse_first = 13
let stair_coarse = 2
let stair_fine = 0.5
let stair_fine_below = 0.4
let stair_jump = 100
let stair_stop = 0.9
let stair_top = 30
let stair_jump_to = 0
.endc
.include benches/staircase.spice

.control
if v(state)[0] lt 0.5
  let out = v(ant1)[0,$keep]
else
  let out = v(ant2)[0,$keep]
end
set wr_singlescale
set wr_vecnames
wrdata dpdt_core_am.dat amp out
.endc
.end
