* DPDT with the antenna-port match: P1dB in TX mode at 2.45 GHz, TX to the antenna that sel picks
.include circuits/dpdt.spice
.include circuits/ant_match.spice
.include benches/lna_input.spice
.include benches/supply.spice

* the coil's series-resistance rise, 0 at the sign-off corners (make matched-hot)
.param coil_rs_rise=0

* 0 for ANT1, 1 for ANT2; each row sets its own
.param sel=0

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

* both antennas with pads and matches, LNA input model
CPAD1 ant1 0 100f
XMATCH1 ant1 0 ant_match wmim=3.5 rs_rise={coil_rs_rise}
RANT1 ant1 0 50
CPAD2 ant2 0 100f
XMATCH2 ant2 0 ant_match wmim=3.5 rs_rise={coil_rs_rise}
RANT2 ant2 0 50
XLNA rx 0 lna_input

* the active antenna mixed down, for the stop test's fundamental
BMIXI mixi 0 V = ((1 - v(state))*v(ant1) + v(state)*v(ant2))*sin(2*pi*2.45e9*time)
BMIXQ mixq 0 V = ((1 - v(state))*v(ant1) + v(state)*v(ant2))*cos(2*pi*2.45e9*time)
.save v(state) v(ant1) v(ant2) v(mixi) v(mixq)

.options klu

.control
set num_threads=1

* reference at 4 dBm, a jump to 21 dBm, then 0.5 dB steps, as the SPDT's matched bench
let stair_first = 4
let stair_coarse_first = 5
let stair_coarse = 2
let stair_fine = 0.5
let stair_fine_below = 0.2
let stair_jump = 0.5
let stair_stop = 1.02
let stair_top = 30
let stair_jump_to = 21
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
wrdata p1db.dat amp out
.endc
.end
