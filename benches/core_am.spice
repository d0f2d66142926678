* Switch core alone in TX mode: coarse power staircase at 2.45 GHz for the model's AM-AM fit
.include benches/lna_input.spice

* 16 dBm upward in 1 dB steps of 60 carrier periods, as the p1db bench holds its steps. The run
* stops after the first step 2 dB under the first, past the 1 dB point that the fit must span.
.param fc=2.45e9 p0=16 dp=1 nstep=15 nper=60
.param tstep={nper/fc}

* controls held at DC, TX mode
VDD vdd 0 {vdd}
VC vc 0 {vdd}
VCB vcb 0 0
XCORE tx ant rx vc vcb vdd 0 sw_core

* TX source from 50 ohm: EMF peak for P_av dBm is sqrt(8 * 50 ohm * 1 mW * 10^(P/10))
BAMP amp 0 V = sqrt(0.4*pow(10, (p0 + dp*min(floor(time/tstep), nstep-1))/10))
BEMF emf 0 V = v(amp)*sin(2*pi*fc*time)
RSRC emf tx 50

* antenna with pad, LNA input model
CPAD ant 0 100f
RANT ant 0 50
XLNA rx 0 lna_input

* ANT mixed down, for the stop test
BMIXI mixi 0 V = v(ant)*sin(2*pi*fc*time)
BMIXQ mixq 0 V = v(ant)*cos(2*pi*fc*time)
.save v(ant) v(mixi) v(mixq)

.options klu

.control
set num_threads=1

let period = 1/2.45e9
let hold = 60*period
let window = 8*period
let steps = 15
let p0 = 16
let dp = 1

* Each step's gain is read at its end, as in the p1db bench, at 1/80 period.
let step = 1
let gain_first = 0
let pause = hold + period/4
stop when time > $&pause
* The transient runs a quarter period past the last step, where the last pause lies.
tran 5.1020408163p 367.4489796n 0 5.1020408163p

while step le steps
  let reached = time[length(time) - 1]
  if reached lt step*hold
    echo "core_am: the transient stopped at $&reached s, short of the end of step $&step"
    quit 1
  end

  let from = step*hold - window
  let to = step*hold
  meas tran sum_i integ v(mixi) from=$&from to=$&to > /dev/null
  meas tran sum_q integ v(mixq) from=$&from to=$&to > /dev/null
  let gain = db(2*sqrt(sum_i^2 + sum_q^2)/window/sqrt(0.4*10^((p0 + dp*(step - 1))/10)))
  if step eq 1
    let gain_first = gain
  end
  if gain le gain_first - 2
    break
  end
  if step eq steps
    break
  end

  let step = step + 1
  let pause = step*hold + period/4
  delete all
  stop when time > $&pause
  resume
end
delete all

* whole steps only, 4800 samples each
let keep = 4800*step - 1
set keep = "$&keep"
linearize
let time = time[0,$keep]
setscale time
let amp = sqrt(0.4*10^((16 + floor(time*2.45e9/60))/10))
let out = v(ant)[0,$keep]
set wr_singlescale
set wr_vecnames
wrdata core_am.dat amp out
.endc
.end
