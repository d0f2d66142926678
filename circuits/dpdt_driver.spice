* DPDT decoder: MODE and SEL to the eight arm enables, each turned on late and off at once
.subckt dpdt_driver mode sel t1 t2 r1 r2 stx srx s1 s2 vdd vss

* input inverters
* W 4 and 2: each drives three delay stages and at most one other inverter, about 24 um of gate
XPMB mode_bar mode vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNMB mode_bar mode vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSB sel_bar sel vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSB sel_bar sel vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* t1 = MODE.!SEL
* delay_t1 is the NAND of MODE and SEL_bar: either pull-up raises it at once, so t1 turns off
* straight from the pins, while its fall runs through XRT1 into the output inverter's gates.
* XPT1A, XPT1B W 4: about 0.9 kohm each, recharge delay_t1 in about 0.15 ns
XPT1A delay_t1 mode vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT1B delay_t1 sel_bar vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XNT1A, XNT1B W 2: about 0.8 kohm in series, under 2 % of XRT1
* The input that turns on last is about 0.3 ns slower at the bottom, where it must also drain
* mid_t1. SEL's input is on top, which took 0.1 ns off the slowest move at ss_cold.
XNT1A delay_t1 sel_bar mid_t1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT1B mid_t1 mode tail_t1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 58 kohm into 140 fF: t1's gates reach 0.3 V 2 ns or more after the last gate that a move
* turns off, at ff_hot
XRT1 tail_t1 vss vss sky130_fd_pr__res_high_po_0p35 l=52
* XPT1 W 24: about 0.15 kohm into 2.7 pF of gates behind 1.3 kohm of gate resistors in parallel
XPT1 t1 delay_t1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* XNT1 W 48: twice XPT1, so the trip point sits low and t1 turns on late in delay_t1's fall
XNT1 t1 delay_t1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* t2 = MODE.SEL, sized as t1
XPT2A delay_t2 mode vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT2B delay_t2 sel vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT2A delay_t2 sel mid_t2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT2B mid_t2 mode tail_t2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRT2 tail_t2 vss vss sky130_fd_pr__res_high_po_0p35 l=52
XPT2 t2 delay_t2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XNT2 t2 delay_t2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* r1 = !MODE.!SEL
* sized as t1: 2.1 pF of rx_series gates behind 1.7 kohm is close to the TX stack's load
XPR1A delay_r1 mode_bar vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR1B delay_r1 sel_bar vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR1A delay_r1 sel_bar mid_r1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR1B mid_r1 mode_bar tail_r1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRR1 tail_r1 vss vss sky130_fd_pr__res_high_po_0p35 l=52
XPR1 r1 delay_r1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XNR1 r1 delay_r1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* r2 = !MODE.SEL, sized as r1
XPR2A delay_r2 mode_bar vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR2B delay_r2 sel vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR2A delay_r2 sel mid_r2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR2B mid_r2 mode_bar tail_r2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRR2 tail_r2 vss vss sky130_fd_pr__res_high_po_0p35 l=52
XPR2 r2 delay_r2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XNR2 r2 delay_r2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* stx = !MODE
* delay_stx is an inverter of MODE_bar with its pull-down through XRSTX
* XPSTX1 W 4: about 0.9 kohm, recharges delay_stx in under 0.1 ns
XPSTX1 delay_stx mode_bar vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XNSTX1 W 2: about 0.4 kohm, under 1 % of XRSTX
XNSTX1 delay_stx mode_bar tail_stx vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 156 kohm into 65 fF: the shunts turn on about 1 ns after the series arms. No shunt that
* a move turns on lies on its new path, so the later turn-on widens the gap at no cost in
* switching time.
XRSTX tail_stx vss vss sky130_fd_pr__res_high_po_0p35 l=140
* XPSTX2 W 8: about 0.4 kohm into 0.7 pF of gates behind 3.3 kohm in parallel
XPSTX2 stx delay_stx vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* XNSTX2 W 24: three times XPSTX2 for the low trip point
XNSTX2 stx delay_stx vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* srx = MODE
* sized as stx: the RX shunt's 0.15 pF behind 20 kohm needs less, and the same delay node keeps
* its turn-on with the other shunts'
XPSRX1 delay_srx mode vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSRX1 delay_srx mode tail_srx vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSRX tail_srx vss vss sky130_fd_pr__res_high_po_0p35 l=140
XPSRX2 srx delay_srx vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XNSRX2 srx delay_srx vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* s1 = SEL, sized as stx
XPS11 delay_s1 sel vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS11 delay_s1 sel tail_s1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS1 tail_s1 vss vss sky130_fd_pr__res_high_po_0p35 l=140
XPS12 s1 delay_s1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XNS12 s1 delay_s1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* s2 = !SEL, sized as stx
XPS21 delay_s2 sel_bar vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS21 delay_s2 sel_bar tail_s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS2 tail_s2 vss vss sky130_fd_pr__res_high_po_0p35 l=140
XPS22 s2 delay_s2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XNS22 s2 delay_s2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

.ends dpdt_driver
