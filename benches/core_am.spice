* Switch core alone in TX mode: coarse power staircase at 2.45 GHz for the model's AM-AM fit
.include benches/lna_input.spice

* controls held at DC, TX mode
VDD vdd 0 {vdd}
VC vc 0 {vdd}
VCB vcb 0 0
XCORE tx ant rx vc vcb vdd 0 sw_core

* TX source from 50 ohm, its EMF peak from the staircase
BEMF emf 0 V = v(amp)*sin(2*pi*2.45e9*time)
RSRC emf tx 50

* antenna with pad, LNA input model
CPAD ant 0 100f
RANT ant 0 50
XLNA rx 0 lna_input

* ANT mixed down, for the stop test
BMIXI mixi 0 V = v(ant)*sin(2*pi*2.45e9*time)
BMIXQ mixq 0 V = v(ant)*cos(2*pi*2.45e9*time)
.save v(ant) v(mixi) v(mixq)

.options klu

.control
set num_threads=1

* 16 dBm upward in 1 dB steps, held as the p1db bench holds its steps. The run stops after the
* first step 2 dB under the first, past the 1 dB point that the fit must span.
let stair_first = 16
let stair_coarse_first = 17
let stair_coarse = 1
let stair_fine = 1
let stair_fine_below = 100
let stair_jump = 100
let stair_stop = 2
let stair_top = 30
let stair_jump_to = 0
.endc
.include benches/staircase.spice

.control
let out = v(ant)[0,$keep]
set wr_singlescale
set wr_vecnames
wrdata core_am.dat amp out
.endc
.end
