* 15 dBm in TX mode into a mismatched antenna at 2.45 GHz, the match at ANT: off devices' peaks and the load's power
.include circuits/spdt.spice
.include circuits/ant_match.spice
.include benches/lna_input.spice
.include benches/supply.spice

* reflection of the antenna at the pin, magnitude and phase in degrees; gamma 0 is the 50 ohm case
.param gamma=0.5
.param phase=0
.param pavail=15

* load impedance at 2.45 GHz
.param angle={phase*3.141592653589793/180}
.param gamma_re={gamma*cos(angle)}
.param gamma_im={gamma*sin(angle)}
.param denominator={(1 - gamma_re)^2 + gamma_im^2}
.param rload={50*(1 - gamma_re^2 - gamma_im^2)/denominator}
.param xload={100*gamma_im/denominator}
.param omega={2*3.141592653589793*2.45e9}

* supply and mode (TX)
XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500

XDUT tx ant rx mode vdd 0 spdt

* TX source from 50 ohm
VEMF emf 0 sin(0 {sqrt(0.4*10^(pavail/10))} 2.45e9)
RSRC emf tx 50

* pad, match and the antenna as a resistor with a coil or a capacitor
* The unused element is 1 fH or 1 uF, under a milliohm at 2.45 GHz. ANT's DC path is the coil.
CPAD ant 0 100f
XMATCH ant 0 ant_match
RLOAD ant load1 {rload}
LLOAD load1 load2 {xload > 0 ? xload/omega : 1e-15}
CLOAD load2 0 {xload < 0 ? -1/(omega*xload) : 1e-6}
XLNA rx 0 lna_input

* every device's terminal nets, written by make hbm and make ant-mismatch from the simulated core
.include build/probes/sw_core.spice

.save v(ant) v(load1)

.options klu

.control
set num_threads=1

* 60 periods, five of the bodies' time constants, at 1/80 period as the p1db benches
let period = 1/2.45e9
let stop_time = 60*period
tran 5.1020408163p $&stop_time 0 5.1020408163p
let reached = time[length(time) - 1]
if reached lt stop_time - period/80
  echo "ant_mismatch: the transient stopped at $&reached s"
  quit 1
end

* ngspice's CPU time of the run, for the table
rusage time

* the load's power over the last 8 periods, and over the 8 before as the settling check
let resistance = @rload[resistance]
let pload = (v(ant) - v(load1))^2/resistance
let late = stop_time - 8*period
let early = stop_time - 16*period
meas tran energy_late integ pload from=$&late to=$&stop_time > /dev/null
meas tran energy_early integ pload from=$&early to=$&late > /dev/null
let x = 1e3*energy_late/(8*period)
echo "p_load_mw = $&x"
let x = 10*log10(energy_late/energy_early)
echo "p_settle_db = $&x"
echo "r_load_ohm = $&resistance"

* peaks over the last 8 periods
let window = time ge late
let v_off_max = 0
set devices = ( $rxs_devices $txsh_devices )
set drains = ( $rxs_drains $txsh_drains )
set gates = ( $rxs_gates $txsh_gates )
set sources = ( $rxs_sources $txsh_sources )
let index = 1
foreach device $devices
  set drain = $drains[$&index]
  set gate = $gates[$&index]
  set source = $sources[$&index]
  let vd = v(xdut.xcore.$drain)
  let vg = v(xdut.xcore.$gate)
  let vs = v(xdut.xcore.$source)
  let x = vecmax(abs(vd - vs)*window)
  echo "vds_$device = $&x"
  let v_off_max = max(v_off_max, x)
  let x = vecmax(abs(vg - vs)*window)
  echo "vgs_$device = $&x"
  let v_off_max = max(v_off_max, x)
  let x = vecmax(abs(vg - vd)*window)
  echo "vgd_$device = $&x"
  let v_off_max = max(v_off_max, x)
  let index = index + 1
end
let x = vecmax(abs(v(ant))*window)
echo "vant_pk_v = $&x"

* the largest of them, for the row at the worst phase
echo "v_off_max_v = $&v_off_max"
.endc
.end
