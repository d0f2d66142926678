* Kit figures of one nfet_01v8 as the arms draw it (L 0.15 um, 10 um fingers) for the budget
.param wdev=150

* on resistance, gate at VDD, 50 mV across
XMR dr gr 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
VGR gr 0 {vdd}
VDR dr 0 0.05

* threshold: gm-max extrapolation at 50 mV
XMT dt gvt 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
VGT gvt 0 0
VDT dt 0 0.05

* off capacitance drain to source, gate and body floating behind 10 and 20 kohm
XMC dc gc 0 bc sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
RGC gc 0 10k
RBC bc 0 20k
VDC dc 0 dc 0 ac 0

* gate capacitance, on, drain and source grounded
XMG 0 gg 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
VGG gg 0 dc {vdd} ac 0

.control
set num_threads=1
let w = 2*pi*2.45e9

op
let r = 0.05/(-i(vdr))*150
set ron_w = $&r

dc vgt 0 1.2 0.005
let id = -i(vdt)
let gm = deriv(id)
let gmax = vecmax(gm)
let vt = 0
let idx = 0
while idx < length(gm)
  if gm[idx] = gmax
    let vt = v(gvt)[idx] - id[idx]/gm[idx] - 0.025
  end
  let idx = idx + 1
end
set vt_lin = $&vt

alter vdc acmag = 1
ac lin 1 2.45e9 2.45e9
let c = 1e15*imag(-i(vdc))/w/150
set coff = $&c
alter vdc acmag = 0
alter vgg acmag = 1
ac lin 1 2.45e9 2.45e9
let c = 1e15*imag(-i(vgg))/w/150
set cg = $&c

echo "ron_w_ohm_um = $ron_w"
echo "vt_v = $vt_lin"
echo "coff_ff_um = $coff"
echo "cg_on_ff_um = $cg"
.endc
.end
