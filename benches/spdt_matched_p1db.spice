* SPDT with the antenna-port match: P1dB in TX mode at 2.45 GHz, the pad and the coil at ANT
.include circuits/spdt.spice
.include circuits/ant_match.spice
.include benches/lna_input.spice
.include benches/supply.spice

* the coil's series-resistance rise, 0 at the sign-off corners (make matched-hot)
.param coil_rs_rise=0

XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500
XDUT tx ant rx mode vdd 0 spdt

* TX source from 50 ohm, its EMF peak from the staircase
BEMF emf 0 V = v(amp)*sin(2*pi*2.45e9*time)
RSRC emf tx 50

* antenna with pad and match, LNA input model
CPAD ant 0 100f
XMATCH ant 0 ant_match rs_rise={coil_rs_rise}
RANT ant 0 50
XLNA rx 0 lna_input

* ANT mixed down, for the stop test's fundamental
BMIXI mixi 0 V = v(ant)*sin(2*pi*2.45e9*time)
BMIXQ mixq 0 V = v(ant)*cos(2*pi*2.45e9*time)
.save v(ant) v(mixi) v(mixq)

.options klu

.control
set num_threads=1

* The 4 dBm reference step, then a jump to 21 dBm and 0.5 dB steps to one step past 1 dB. The
* jump lands 3 dB under the lowest P1dB of the switch without the match (23.9 dBm), and the
* staircase stops the run if the jump is already 1 dB down, so a lower P1dB fails loudly.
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
let out = v(ant)[0,$keep]
set wr_singlescale
set wr_vecnames
wrdata p1db.dat amp out
.endc
.end
