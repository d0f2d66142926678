* Break-before-make control driver: vc follows MODE, vcb its inverse
.subckt ctrl_driver mode vc vcb vdd vss

* mode inverter
* W 2 and 1: loads only the 6 um of the vcb delay stage
XP0 mode_bar mode vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN0 mode_bar mode vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vc delay stage
* The turn-on delay of vc is kept off the switch gates: delay_vc falls through XR1 into the
* output inverter's own gates, while XP1 pulls it up at once, so vc turns off straight from MODE.
* XP1 W 4: about 0.9 kohm, recharges delay_vc in under 0.1 ns
XP1 delay_vc mode vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XN1 W 2: about 0.4 kohm, under 1 % of XR1
XN1 delay_vc mode tail_vc vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 110 kohm into 65 fF: vc turns on about 3 ns after the vcb gates have fallen
XR1 tail_vc vss vss sky130_fd_pr__res_high_po_0p35 l=110

* vc output
* XP2 W 8: about 0.4 kohm, small beside the 10 and 20 kohm gate resistors it charges
XP2 vc delay_vc vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* XN2 W 24: three times XP2, so the trip point sits near 0.4 VDD and the delay grows with VDD
XN2 vc delay_vc vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* vcb delay stage
* XP3 W 4: about 0.9 kohm, recharges delay_vcb in about 0.15 ns, one stage after MODE
XP3 delay_vcb mode_bar vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XN3 W 2: about 0.4 kohm, under 1 % of XR3
XN3 delay_vcb mode_bar tail_vcb vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 58 kohm into 140 fF: vcb turns on about 3 ns after the vc gates have fallen
XR3 tail_vcb vss vss sky130_fd_pr__res_high_po_0p35 l=58

* vcb output
* XP4 W 24: about 0.15 kohm into 2.3 pF of gates behind 1.1 kohm of gate resistors in parallel
XP4 vcb delay_vcb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* XN4 W 48: twice XP4 for the same low trip point
XN4 vcb delay_vcb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

.ends ctrl_driver
