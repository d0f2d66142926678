* DPDT: HBM strike of 2 kV at ANT1, 100 pF through 1.5 kohm, the current rising over 10 ns
.include circuits/dpdt.spice
.include circuits/ant_match.spice
.include benches/lna_input.spice

* 0 for the coils at both antennas, 1 for the diode stacks; polarity +1 or -1; powered 0 or 1
.param protection=0
.param polarity=1
.param powered=0

* supply: the bench supply's network, its source at 0 V on a chip that is off
VSUP vsrc 0 {powered*vdd}
RSUP vsrc vsup1 1
LSUP vsup1 vdd 1n
CDEC vdd 0 100p

* MODE and SEL low: ANT1 to RX when powered
VMODE modein 0 0
RMODE modein mode 500
VSEL selin 0 0
RSEL selin sel 500

XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt

RPA tx 0 50
XLNA rx 0 lna_input
CPAD1 ant1 0 100f
CPAD2 ant2 0 100f

* the tester, as in the SPDT's HBM bench
VHBM hbm 0 pwl(0 0 10n {polarity*2000})
CHBM hbm hbmc 100p
RHBM hbmc strike 1.5k
VSTRIKE strike ant1 0

* protection at both antennas; the one not under test is left open by its links
VCOIL ant1 coil_link1 0
RCOIL1 coil_link1 coil1 {protection > 0.5 ? 1e12 : 1e-6}
XMATCH1 coil1 0 ant_match wmim=3.5
RCOIL2 ant2 coil2 {protection > 0.5 ? 1e12 : 1e-6}
XMATCH2 coil2 0 ant_match wmim=3.5
VSTACK ant1 stack_link1 0
RSTACK1 stack_link1 stack1 {protection > 0.5 ? 1e-6 : 1e12}
XDUP11 stack1 up11 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDUP12 up11 up12 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDUP13 up12 0 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDDN11 0 dn11 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDDN12 dn11 dn12 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDDN13 dn12 stack1 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
RSTACK2 ant2 stack2 {protection > 0.5 ? 1e-6 : 1e12}
XDUP21 stack2 up21 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDUP22 up21 up22 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDUP23 up22 0 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDDN21 0 dn21 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDDN22 dn21 dn22 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDDN23 dn22 stack2 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* every device's terminal nets, written by make hbm and make ant-mismatch from the simulated core
.include build/probes/dpdt_core.spice

.save v(ant1) v(ant2) v(tx) v(rx) i(vstrike) i(vcoil) i(vstack)

.options klu

.control
set num_threads=1

foreach diode xdup11 xdup12 xdup13 xddn11 xddn12 xddn13 xdup21 xdup22 xdup23 xddn21 xddn22 xddn23
  altermod $diode:ndiode rs=0
end

tran 20p 150n 0 50p
let reached = time[length(time) - 1]
if reached lt 149.9e-9
  echo "dpdt_hbm: the transient stopped at $&reached s"
  quit 1
end

* ngspice's CPU time of the run, for the table
rusage time

let x = vecmax(abs(i(vstrike)))
echo "i_strike_pk_a = $&x"
let x = vecmax(abs(v(ant1)))
echo "vant_pk_v = $&x"
let x = vecmax(abs(v(ant2)))
echo "vant2_pk_v = $&x"
let x = vecmax(abs(i(vcoil)))
echo "i_coil_pk_a = $&x"
let x = vecmax(abs(i(vstack)))
echo "i_stack_pk_a = $&x"

* every device
set devices = ( $tx1_devices $tx2_devices $rx1_devices $rx2_devices $shtx_devices $sh1_devices $sh2_devices $shrx_devices )
set drains = ( $tx1_drains $tx2_drains $rx1_drains $rx2_drains $shtx_drains $sh1_drains $sh2_drains $shrx_drains )
set gates = ( $tx1_gates $tx2_gates $rx1_gates $rx2_gates $shtx_gates $sh1_gates $sh2_gates $shrx_gates )
set sources = ( $tx1_sources $tx2_sources $rx1_sources $rx2_sources $shtx_sources $sh1_sources $sh2_sources $shrx_sources )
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
