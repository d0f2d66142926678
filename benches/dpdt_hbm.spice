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

* every device's terminals, by the merged core's nets: drain, gate, source
.save v(ant1) v(ant2) v(tx) v(rx) i(vstrike) i(vcoil) i(vstack)
+ v(xdut.xcore.tx__m9) v(xdut.xcore.xtx1_g1) v(xdut.xcore.xtx1_n1__m9)
+ v(xdut.xcore.xtx1_n1) v(xdut.xcore.xtx1_g2) v(xdut.xcore.xtx1_n2__m0)
+ v(xdut.xcore.ant1__m17) v(xdut.xcore.xtx1_g3) v(xdut.xcore.xtx1_n2)
+ v(xdut.xcore.tx__m7) v(xdut.xcore.xtx2_g1) v(xdut.xcore.xtx2_n1__m7)
+ v(xdut.xcore.xtx2_n1) v(xdut.xcore.xtx2_g2) v(xdut.xcore.xtx2_n2__m6)
+ v(xdut.xcore.ant2__m10) v(xdut.xcore.xtx2_g3) v(xdut.xcore.xtx2_n2)
+ v(xdut.xcore.ant1__m1) v(xdut.xcore.xrx1_g1) v(xdut.xcore.xrx1_n1)
+ v(xdut.xcore.xrx1_n1__m11) v(xdut.xcore.xrx1_g2) v(xdut.xcore.xrx1_n2)
+ v(xdut.xcore.rx__m12) v(xdut.xcore.xrx1_g3) v(xdut.xcore.xrx1_n2__m12)
+ v(xdut.xcore.ant2__m8) v(xdut.xcore.xrx2_g1) v(xdut.xcore.xrx2_n1)
+ v(xdut.xcore.xrx2_n1__m2) v(xdut.xcore.xrx2_g2) v(xdut.xcore.xrx2_n2__m2)
+ v(xdut.xcore.rx__m3) v(xdut.xcore.xrx2_g3) v(xdut.xcore.xrx2_n2__m3)
+ v(xdut.xcore.tx__m16) v(xdut.xcore.xshtx_g1) v(xdut.xcore.xshtx_n1)
+ v(xdut.xcore.xshtx_n1__m19) v(xdut.xcore.xshtx_g2) v(xdut.xcore.xshtx_n2)
+ v(xdut.xcore.vss__m15) v(xdut.xcore.xshtx_g3) v(xdut.xcore.xshtx_n2__m15)
+ v(xdut.xcore.ant1__m21) v(xdut.xcore.xsh1_g1) v(xdut.xcore.xsh1_n1)
+ v(xdut.xcore.xsh1_n1__m20) v(xdut.xcore.xsh1_g2) v(xdut.xcore.xsh1_n2)
+ v(xdut.xcore.vss__m13) v(xdut.xcore.xsh1_g3) v(xdut.xcore.xsh1_n2__m13)
+ v(xdut.xcore.ant2__m14) v(xdut.xcore.xsh2_g1) v(xdut.xcore.xsh2_n1)
+ v(xdut.xcore.xsh2_n1__m18) v(xdut.xcore.xsh2_g2) v(xdut.xcore.xsh2_n2__m18)
+ v(xdut.xcore.vss__m4) v(xdut.xcore.xsh2_g3) v(xdut.xcore.xsh2_n2)
+ v(xdut.xcore.rx__m5) v(xdut.xcore.xshrx_g1) v(xdut.xcore.vss__m5)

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

* device, drain, gate, source
set devices = ( tx1_1 tx1_2 tx1_3 tx2_1 tx2_2 tx2_3 rx1_1 rx1_2 rx1_3 rx2_1 rx2_2 rx2_3 )
set devices = ( $devices shtx1 shtx2 shtx3 sh1_1 sh1_2 sh1_3 sh2_1 sh2_2 sh2_3 shrx )
set drains = ( tx__m9 xtx1_n1 ant1__m17 tx__m7 xtx2_n1 ant2__m10 )
set drains = ( $drains ant1__m1 xrx1_n1__m11 rx__m12 ant2__m8 xrx2_n1__m2 rx__m3 )
set drains = ( $drains tx__m16 xshtx_n1__m19 vss__m15 ant1__m21 xsh1_n1__m20 vss__m13 )
set drains = ( $drains ant2__m14 xsh2_n1__m18 vss__m4 rx__m5 )
set gates = ( xtx1_g1 xtx1_g2 xtx1_g3 xtx2_g1 xtx2_g2 xtx2_g3 )
set gates = ( $gates xrx1_g1 xrx1_g2 xrx1_g3 xrx2_g1 xrx2_g2 xrx2_g3 )
set gates = ( $gates xshtx_g1 xshtx_g2 xshtx_g3 xsh1_g1 xsh1_g2 xsh1_g3 )
set gates = ( $gates xsh2_g1 xsh2_g2 xsh2_g3 xshrx_g1 )
set sources = ( xtx1_n1__m9 xtx1_n2__m0 xtx1_n2 xtx2_n1__m7 xtx2_n2__m6 xtx2_n2 )
set sources = ( $sources xrx1_n1 xrx1_n2 xrx1_n2__m12 xrx2_n1 xrx2_n2__m2 xrx2_n2__m3 )
set sources = ( $sources xshtx_n1 xshtx_n2 xshtx_n2__m15 xsh1_n1 xsh1_n2 xsh1_n2__m13 )
set sources = ( $sources xsh2_n1 xsh2_n2__m18 xsh2_n2 vss__m5 )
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
