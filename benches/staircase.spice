* Power staircase at 2.45 GHz for the compression decks: the amplitude sources and the stepping loop

* EMF peak of the step now, and of the next one from the edge on; the loop moves all three
VSTAIRNOW stair_now 0 dc 0
VSTAIRNEXT stair_next 0 dc 0
VSTAIREDGE stair_edge 0 dc 1
BAMP amp 0 V = v(stair_now) + (v(stair_next) - v(stair_now))*u(time - v(stair_edge))

.control
* The deck sets, in a .control block ahead of this file, in dBm or dB:
* stair_first (the small-signal reference step), stair_coarse_first, stair_coarse, stair_fine,
* stair_fine_below (fine steps start once a step's gain is this far under the first's),
* stair_jump (a coarse step that moves the gain further than this from the first fails),
* stair_stop (the run stops after the first step this far under the first), stair_top, and
* stair_jump_to (0, or the level that follows the reference at once, fine steps after it).
* It must have mixed its output down onto the nodes mixi and mixq.

* well diodes, where the netlist has them: no series resistance, depletion charge linear from
* 0.9 of the bottom junction's potential and 0.99 of the sidewall's
* The SPDT's judged core is Magic's extraction, whose wells are linear capacitors, so it has
* none. A configuration whose cells carry the kit's pw2dn and ps2dn lists them, by their full
* instance names, in the variables pw2dn_diodes and ps2dn_diodes ([spice] init).
* The kit gives pw2dn and ps2dn rs = 900e-12 over an area in um^2, so each diode carries a few
* picoohm to an inner node of 1e11 S, and Newton stalls whenever a well junction conducts.
* Above fcs times the sidewall potential ngspice takes the sidewall's charge with the bottom
* junction's coefficients, a step in charge that stops the run wherever a well reaches it: with
* ngspice's default of 0.5, which the kit keeps, at 24.5 dBm at ss_cold in the SPDT, and with 0.9
* for both at 23.5 dBm at ss_hot in the DPDT, where the potentials fall with temperature. At 0.99
* of the sidewall potential the step lies beyond what the wells reach under the 1 dB point.
* Neither change moves the gain by more than 0.01 dB below 24 dBm. altermod takes one parameter
* a line.
if $?pw2dn_diodes
  foreach well $pw2dn_diodes
    altermod $well:diodeint rs=0
    altermod $well:diodeint fc=0.9
    altermod $well:diodeint fcs=0.99
  end
end
if $?ps2dn_diodes
  foreach well $ps2dn_diodes
    altermod $well:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
    altermod $well:sky130_fd_pr__model__parasitic__diode_ps2dn_diode fc=0.9
    altermod $well:sky130_fd_pr__model__parasitic__diode_ps2dn_diode fcs=0.99
  end
end

let period = 1/2.45e9
let hold = 60*period
let window = 8*period
let stair_levels = vector(100)
let stair_emf = vector(100)
let stair_levels[0] = stair_first
let stair_emf[0] = sqrt(0.4*10^(stair_first/10))
let stair_longest = 3 + floor((stair_top - stair_first)/stair_fine)

* The transient pauses a quarter period before each step's end, where the gain of the step's
* last 8 periods is taken and the next step's level is set, to take over at the step's end
* exactly. The step is 1/80 period, so whole periods hold whole samples. The simulator's own
* steps are held to the same: at 1/40 period the gain read 0.02 dB low and the stack shares 7 %
* off.
let step = 1
let fine = 0
let gain_first = 0
let amplitude = stair_emf[0]
alter vstairnow dc = $&amplitude
alter vstairnext dc = $&amplitude
alter vstairedge dc = $&hold
let pause = hold - period/4
let stop_time = stair_longest*hold
stop when time > $&pause
tran 5.1020408163p $&stop_time 0 5.1020408163p

while step le stair_longest
  * A stopped run ends short of its pause, and linearize would pad it with zeros.
  let reached = time[length(time) - 1]
  if reached lt pause
    echo "staircase: the transient stopped at $&reached s, short of the end of step $&step"
    quit 1
  end

  let from = pause - window
  meas tran sum_i integ v(mixi) from=$&from to=$&pause > /dev/null
  meas tran sum_q integ v(mixq) from=$&from to=$&pause > /dev/null
  let level = stair_levels[step - 1]
  let gain = db(2*sqrt(sum_i^2 + sum_q^2)/window/stair_emf[step - 1])
  if step eq 1
    let gain_first = gain
  end
  let drop = gain_first - gain

  * a jump past the knee on a coarse step, or past the 1 dB point on the jump to the knee
  if step gt 1 and fine eq 0 and abs(drop) gt stair_jump
    echo "staircase: the coarse step to $&level dBm moved the gain $&drop dB from the first step's"
    quit 1
  end
  if step eq 2 and stair_jump_to gt 0 and drop ge 1
    echo "staircase: the step to $&level dBm is already $&drop dB under the first step"
    quit 1
  end
  if drop ge stair_stop
    break
  end

  * next level
  if step eq 1
    if stair_jump_to gt 0
      let next = stair_jump_to
      let fine = 1
    else
      let next = stair_coarse_first
    end
  else
    if fine eq 0 and drop ge stair_fine_below
      let fine = 1
    end
    if fine eq 1
      let next = level + stair_fine
    else
      let next = level + stair_coarse
    end
  end
  if next gt stair_top + 1e-9
    break
  end

  let stair_levels[step] = next
  let stair_emf[step] = sqrt(0.4*10^(next/10))
  let amplitude = stair_emf[step]
  let edge = step*hold
  let now = stair_emf[step - 1]
  alter vstairnow dc = $&now
  alter vstairedge dc = $&edge
  alter vstairnext dc = $&amplitude
  let step = step + 1
  let pause = step*hold - period/4
  delete all
  stop when time > $&pause
  resume
end

* the last step to its end, where the table stops
delete all
let pause = step*hold + period/4
stop when time > $&pause
resume
let reached = time[length(time) - 1]
if reached lt step*hold
  echo "staircase: the transient stopped at $&reached s, short of the end of step $&step"
  quit 1
end
delete all

* whole steps only, 4800 samples each; the sample at the last step's end belongs to the next
let keep = 4800*step - 1
set keep = "$&keep"
linearize
let time = time[0,$keep]
setscale time

* amp as the steps were set: v(amp) interpolated across a step's edge holds one or two blended
* samples, and at the table's end those would read as a step of their own
let amp = time*0 + stair_emf[0]
let index = 1
while index lt step
  let amp = amp + (stair_emf[index] - stair_emf[index - 1])*(time ge index*hold)
  let index = index + 1
end
.endc
