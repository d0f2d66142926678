* P1dB in TX mode at 2.45 GHz: one transient, available power stepped upward to 1 dB of compression
.include circuits/spdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* 4 to 30 dBm in 0.5 dB steps, 60 carrier periods a step (over 5 of the longest bias time
* constants, the body's Rb Cbody). The run stops after the first step whose gain is 1.02 dB under
* the first step's, so the deep compression beyond is never simulated. The 0.02 dB leaves room
* for the post script's own DFT: the step before may hold the crossing, never the step after.
.param fc=2.45e9 p0=4 dp=0.5 nstep=53 nper=60
.param tstep={nper/fc}

* supply and mode (TX)
XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500

XDUT tx ant rx mode vdd 0 spdt

* TX source from 50 ohm: EMF peak for P_av dBm is sqrt(8 * 50 ohm * 1 mW * 10^(P/10))
BAMP amp 0 V = sqrt(0.4*pow(10, (p0 + dp*min(floor(time/tstep), nstep-1))/10))
BEMF emf 0 V = v(amp)*sin(2*pi*fc*time)
RSRC emf tx 50

* antenna with pad, LNA input model
CPAD ant 0 100f
RANT ant 0 50
XLNA rx 0 lna_input

* ANT mixed down, for the stop test's fundamental
BMIXI mixi 0 V = v(ant)*sin(2*pi*fc*time)
BMIXQ mixq 0 V = v(ant)*cos(2*pi*fc*time)

* ports and stop test
.save v(ant) v(mixi) v(mixq)

* inner nodes, by the drawn core's net names (x1/n becomes x1_n)
.save v(tx) v(rx)
+ v(xdut.xcore.xtxsh_n1) v(xdut.xcore.xtxsh_n2) v(xdut.xcore.xrxs_n1) v(xdut.xcore.xrxs_n2)
+ v(xdut.xcore.xtxsh_b1) v(xdut.xcore.xtxsh_b2) v(xdut.xcore.xtxsh_b3)
+ v(xdut.xcore.xrxs_b1) v(xdut.xcore.xrxs_b2) v(xdut.xcore.xrxs_b3) v(xdut.xcore.xtxs_b1)

* KLU: Magic's coupling capacitors make the drawn core's matrix dense, and KLU factors it in
* about half the time of the default solver, with the same gain to 1e-5 dB
.options klu

.control
set num_threads=1

* well diodes, where the netlist has them: no series resistance, depletion charge linear from
* 0.9 of the built-in potential
* The judged core is Magic's extraction, whose wells are linear capacitors, so it has none. A
* configuration whose core carries the kit's pw2dn and ps2dn lists them, by their full instance
* names, in the variables pw2dn_diodes and ps2dn_diodes ([spice] init).
* The kit gives pw2dn and ps2dn rs = 900e-12 over an area in um^2, so each diode carries a few
* picoohm to an inner node of 1e11 S, and Newton stalls whenever a well junction conducts.
* ngspice also switches the sidewall charge to its linear form at fc times the bottom potential,
* a step in charge that stopped every run at 24.5 dBm at ss_cold whatever the options. Neither
* change moves the gain by more than 0.01 dB below 24 dBm. altermod takes one parameter a line.
if $?pw2dn_diodes
  foreach well $pw2dn_diodes
    altermod $well:diodeint rs=0
    altermod $well:diodeint fc=0.9
    altermod $well:diodeint fcs=0.9
  end
end
if $?ps2dn_diodes
  foreach well $ps2dn_diodes
    altermod $well:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
    altermod $well:sky130_fd_pr__model__parasitic__diode_ps2dn_diode fc=0.9
    altermod $well:sky130_fd_pr__model__parasitic__diode_ps2dn_diode fcs=0.9
  end
end

* staircase as in the netlist
let period = 1/2.45e9
let hold = 60*period
let window = 8*period
let steps = 53
let p0 = 4
let dp = 0.5

* The transient pauses at the end of each step, where the gain of the step's last 8 periods is
* taken. The step is 1/80 period, so whole periods hold whole samples. The simulator's own steps
* are held to the same: at 1/40 period the gain read 0.02 dB low and the stack shares 7 % off.
let step = 1
let gain_first = 0
* $& prints six digits, so each pause lies a quarter period past its step's end
let pause = hold + period/4
stop when time > $&pause
tran 5.1020408163p 1297.959184n 0 5.1020408163p

while step le steps
  * A stopped run ends short of its pause, and linearize would pad it with zeros.
  let reached = time[length(time) - 1]
  if reached lt step*hold
    echo "p1db: the transient stopped at $&reached s, short of the end of step $&step"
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
  if gain le gain_first - 1.02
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

* whole steps only, 4800 samples each; the sample at the last step's end belongs to the next
let keep = 4800*step - 1
set keep = "$&keep"
linearize
let time = time[0,$keep]
setscale time
* amp as the netlist's staircase: v(amp) interpolated across a step's edge holds one or two
* blended samples, and at the table's end those would read as a step of their own
let amp = sqrt(0.4*10^((4 + 0.5*floor(time*2.45e9/60))/10))
let out = v(ant)[0,$keep]
let vstk_txsh = v(tx)[0,$keep]
let vds_txsh1 = v(tx)[0,$keep] - v(xdut.xcore.xtxsh_n1)[0,$keep]
let vds_txsh2 = v(xdut.xcore.xtxsh_n1)[0,$keep] - v(xdut.xcore.xtxsh_n2)[0,$keep]
let vds_txsh3 = v(xdut.xcore.xtxsh_n2)[0,$keep]
let vstk_rxs = v(ant)[0,$keep] - v(rx)[0,$keep]
let vds_rxs1 = v(ant)[0,$keep] - v(xdut.xcore.xrxs_n1)[0,$keep]
let vds_rxs2 = v(xdut.xcore.xrxs_n1)[0,$keep] - v(xdut.xcore.xrxs_n2)[0,$keep]
let vds_rxs3 = v(xdut.xcore.xrxs_n2)[0,$keep] - v(rx)[0,$keep]
let vb_txsh1 = v(xdut.xcore.xtxsh_b1)[0,$keep]
let vb_txsh2 = v(xdut.xcore.xtxsh_b2)[0,$keep]
let vb_txsh3 = v(xdut.xcore.xtxsh_b3)[0,$keep]
let vb_rxs1 = v(xdut.xcore.xrxs_b1)[0,$keep]
let vb_rxs2 = v(xdut.xcore.xrxs_b2)[0,$keep]
let vb_rxs3 = v(xdut.xcore.xrxs_b3)[0,$keep]
let vb_txs1 = v(xdut.xcore.xtxs_b1)[0,$keep]
set wr_singlescale
set wr_vecnames
wrdata p1db.dat amp out vds_txsh1 vds_txsh2 vds_txsh3 vstk_txsh vds_rxs1 vds_rxs2 vds_rxs3 vstk_rxs vb_txsh1 vb_txsh2 vb_txsh3 vb_rxs1 vb_rxs2 vb_rxs3 vb_txs1
.endc
.end
