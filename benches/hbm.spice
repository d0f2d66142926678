* HBM strike of 2 kV at ANT: 100 pF through 1.5 kohm, the current rising over 10 ns
.include circuits/spdt.spice
.include circuits/ant_match.spice
.include benches/lna_input.spice

* 0 for the coil at ANT, 1 for the diode stack; polarity +1 or -1; powered 0 or 1
.param protection=0
.param polarity=1
.param powered=0

* supply: the bench supply's network, its source at 0 V on a chip that is off
VSUP vsrc 0 {powered*vdd}
RSUP vsrc vsup1 1
LSUP vsup1 vdd 1n
CDEC vdd 0 100p

* MODE low: RX mode when powered
VMODE modein 0 0
RMODE modein mode 500

XDUT tx ant rx mode vdd 0 spdt

* PA output and LNA input as in every bench
RPA tx 0 50
XLNA rx 0 lna_input
CPAD ant 0 100f

* The tester's capacitor is uncharged at the operating point, and a source in series with it
* steps to 2 kV over 10 ns: the same current as a capacitor charged to 2 kV behind a switch
* that closes over 10 ns, without an initial condition that would bypass the operating point.
VHBM hbm 0 pwl(0 0 10n {polarity*2000})
CHBM hbm hbmc 100p
RHBM hbmc strike 1.5k
VSTRIKE strike ant 0

* protection, each behind its ammeter; the one not under test is left open by its link
VCOIL ant coil_link 0
RCOIL coil_link coil {protection > 0.5 ? 1e12 : 1e-6}
XMATCH coil 0 ant_match
VSTACK ant stack_link 0
RSTACK stack_link stack {protection > 0.5 ? 1e-6 : 1e12}
XDUP1 stack up1 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDUP2 up1 up2 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDUP3 up2 0 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDDN1 0 dn1 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDDN2 dn1 dn2 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDDN3 dn2 stack sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* every device's terminal nets, written by make hbm and make ant-mismatch from the simulated core
.include build/probes/sw_core.spice

.save v(ant) v(tx) v(rx) i(vstrike) i(vcoil) i(vstack)

.options klu

.control
set num_threads=1

* as in the ESD stack's p1db bench: the diodes' picoohm series resistance stops the transient
foreach diode xdup1 xdup2 xdup3 xddn1 xddn2 xddn3
  altermod $diode:ndiode rs=0
end

* 150 ns: the current peaks at 10 ns and has fallen to half by 110 ns
tran 20p 150n 0 50p
let reached = time[length(time) - 1]
if reached lt 149.9e-9
  echo "hbm: the transient stopped at $&reached s"
  quit 1
end

* ngspice's CPU time of the run, for the table
rusage time

let x = vecmax(abs(i(vstrike)))
echo "i_strike_pk_a = $&x"
let x = vecmax(abs(v(ant)))
echo "vant_pk_v = $&x"
let x = vecmax(abs(i(vcoil)))
echo "i_coil_pk_a = $&x"
let x = vecmax(abs(i(vstack)))
echo "i_stack_pk_a = $&x"

* every device
set devices = ( $txs_devices $rxs_devices $txsh_devices $rxsh_devices )
set drains = ( $txs_drains $rxs_drains $txsh_drains $rxsh_drains )
set gates = ( $txs_gates $rxs_gates $txsh_gates $rxsh_gates )
set sources = ( $txs_sources $rxs_sources $txsh_sources $rxsh_sources )
let index = 1
foreach device $devices
  set drain = $drains[$&index]
  set gate = $gates[$&index]
  set source = $sources[$&index]
  let vd = v(xdut.xcore.$drain)
  let vg = v(xdut.xcore.$gate)
  let vs = v(xdut.xcore.$source)
  let x = vecmax(abs(vd - vs))
  echo "vds_$device = $&x"
  let x = vecmax(abs(vg - vs))
  echo "vgs_$device = $&x"
  let x = vecmax(abs(vg - vd))
  echo "vgd_$device = $&x"
  let index = index + 1
end
.endc
.end
