* P1dB in TX mode at 2.45 GHz with a stack of three kit diodes each way from ANT to VSS
.include circuits/spdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* supply and mode (TX)
XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500

XDUT tx ant rx mode vdd 0 spdt

* TX source from 50 ohm, its EMF peak from the staircase
BEMF emf 0 V = v(amp)*sin(2*pi*2.45e9*time)
RSRC emf tx 50

* antenna with pad and the protection, LNA input model
* pw2nd of 100 um2 each, anodes toward ANT in the upper stack and toward VSS in the lower
CPAD ant 0 100f
RANT ant 0 50
XDUP1 ant up1 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDUP2 up1 up2 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDUP3 up2 0 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDDN1 0 dn1 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDDN2 dn1 dn2 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDDN3 dn2 ant sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XLNA rx 0 lna_input

* ANT mixed down, for the stop test's fundamental
BMIXI mixi 0 V = v(ant)*sin(2*pi*2.45e9*time)
BMIXQ mixq 0 V = v(ant)*cos(2*pi*2.45e9*time)
.save v(ant) v(mixi) v(mixq)

.options klu

.control
set num_threads=1

* The kit gives pw2nd a series resistance of a few picoohm at this area, as the well diodes,
* and the stacks' inner nodes stop the transient at once: the diodes run without it.
foreach diode xdup1 xdup2 xdup3 xddn1 xddn2 xddn3
  altermod $diode:ndiode rs=0
end

* 0.5 dB steps from the start, because the diodes may clamp before the gain is 0.2 dB down
let stair_first = 4
let stair_coarse_first = 4.5
let stair_coarse = 0.5
let stair_fine = 0.5
let stair_fine_below = 0.2
let stair_jump = 0.5
let stair_stop = 1.02
let stair_top = 30
let stair_jump_to = 0
.endc
.include benches/staircase.spice

.control
let out = v(ant)[0,$keep]
set wr_singlescale
set wr_vecnames
wrdata p1db.dat amp out
.endc
.end
