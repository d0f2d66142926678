* DPDT: 15 dBm from TX into a mismatched active antenna at 2.45 GHz, matches at both antennas: off devices' peaks and the load's power
.include circuits/dpdt.spice
.include circuits/ant_match.spice
.include benches/lna_input.spice
.include benches/supply.spice

* 0 for TX to ANT1, 1 for TX to ANT2; the reflection at the active antenna's pin, as the SPDT's
.param sel=0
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
.param lload={xload > 0 ? xload/omega : 1e-15}
.param cload={xload < 0 ? -1/(omega*xload) : 1e-6}

* supply, mode (TX) and SEL
XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500
VSEL selin 0 {sel*vdd}
RSEL selin sel 500

XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt

VEMF emf 0 sin(0 {sqrt(0.4*10^(pavail/10))} 2.45e9)
RSRC emf tx 50

* pads, matches, and the mismatched load at the active antenna, 50 ohm at the idle one
CPAD1 ant1 0 100f
XMATCH1 ant1 0 ant_match wmim=3.5
RLOAD1 ant1 load11 {sel < 0.5 ? rload : 50}
LLOAD1 load11 load12 {sel < 0.5 ? lload : 1e-15}
CLOAD1 load12 0 {sel < 0.5 ? cload : 1e-6}
CPAD2 ant2 0 100f
XMATCH2 ant2 0 ant_match wmim=3.5
RLOAD2 ant2 load21 {sel < 0.5 ? 50 : rload}
LLOAD2 load21 load22 {sel < 0.5 ? 1e-15 : lload}
CLOAD2 load22 0 {sel < 0.5 ? 1e-6 : cload}
XLNA rx 0 lna_input

* every device's terminal nets, written by make hbm and make ant-mismatch from the simulated core
.include build/probes/dpdt_core.spice
.save v(ant1) v(ant2) v(load11) v(load21)

.options klu

.control
set num_threads=1

let period = 1/2.45e9
let stop_time = 60*period
tran 5.1020408163p $&stop_time 0 5.1020408163p
let reached = time[length(time) - 1]
if reached lt stop_time - period/80
  echo "dpdt_ant_mismatch: the transient stopped at $&reached s"
  quit 1
end

* ngspice's CPU time of the run, for the table
rusage time

* active antenna
if @vsel[dc] lt 0.5
  set active = 1
  let resistance = @rload1[resistance]
else
  set active = 2
  let resistance = @rload2[resistance]
end

* the load's power over the last 8 periods, and over the 8 before as the settling check
let pload = (v(ant$active) - v(load{$active}1))^2/resistance
let late = stop_time - 8*period
let early = stop_time - 16*period
meas tran energy_late integ pload from=$&late to=$&stop_time > /dev/null
meas tran energy_early integ pload from=$&early to=$&late > /dev/null
let x = 1e3*energy_late/(8*period)
echo "p_load_mw = $&x"
let x = 10*log10(energy_late/energy_early)
echo "p_settle_db = $&x"
echo "r_load_ohm = $&resistance"

* the off arms: the idle TX stack, the active antenna's shunt, both RX stacks and the TX shunt
if $active eq 1
  set devices = ( $tx2_devices $sh1_devices $rx1_devices $rx2_devices $shtx_devices )
  set drains = ( $tx2_drains $sh1_drains $rx1_drains $rx2_drains $shtx_drains )
  set gates = ( $tx2_gates $sh1_gates $rx1_gates $rx2_gates $shtx_gates )
  set sources = ( $tx2_sources $sh1_sources $rx1_sources $rx2_sources $shtx_sources )
else
  set devices = ( $tx1_devices $sh2_devices $rx1_devices $rx2_devices $shtx_devices )
  set drains = ( $tx1_drains $sh2_drains $rx1_drains $rx2_drains $shtx_drains )
  set gates = ( $tx1_gates $sh2_gates $rx1_gates $rx2_gates $shtx_gates )
  set sources = ( $tx1_sources $sh2_sources $rx1_sources $rx2_sources $shtx_sources )
end

* peaks over the last 8 periods
let window = time ge late
let v_off_max = 0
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
let x = vecmax(abs(v(ant$active))*window)
echo "vant_pk_v = $&x"

* the largest of them, for the row at the worst phase
echo "v_off_max_v = $&v_off_max"
.endc
.end
