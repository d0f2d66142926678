* RX series arm: three stacked nfet_01v8 that hold off the transmit swing at ANT
.subckt rx_series a b ctl vdd vss

* stack, a (ANT) end first
* W 400 um each: 8.3 ohm for three at ss_hot, inside the 9 ohm RX series budget
XM1 a g1 n1 b1 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
XM2 n1 g2 n2 b2 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
XM3 n2 g3 b b3 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* gate resistors, about 5 kohm: Rg Cg about 3.5 ns with 0.7 pF of gate each
XRG1 ctl g1 vss sky130_fd_pr__res_high_po_0p35 l=4
XRG2 ctl g2 vss sky130_fd_pr__res_high_po_0p35 l=4
XRG3 ctl g3 vss sky130_fd_pr__res_high_po_0p35 l=4

* body resistors, about 20 kohm
XRB1 b1 vss vss sky130_fd_pr__res_high_po_0p35 l=19
XRB2 b2 vss vss sky130_fd_pr__res_high_po_0p35 l=19
XRB3 b3 vss vss sky130_fd_pr__res_high_po_0p35 l=19

* DC hold across each device, about 20 kohm, so the inner nodes sit at 0 V
XRH1 a n1 vss sky130_fd_pr__res_high_po_0p35 l=19
XRH2 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=19
XRH3 n2 b vss sky130_fd_pr__res_high_po_0p35 l=19

* p-well to DNW junctions, p-wells 19.9 x 12 um
XDPW1 b1 w1 sky130_fd_pr__model__parasitic__diode_pw2dn area=238.8 perim=63.8
XDPW2 b2 w2 sky130_fd_pr__model__parasitic__diode_pw2dn area=238.8 perim=63.8
XDPW3 b3 w3 sky130_fd_pr__model__parasitic__diode_pw2dn area=238.8 perim=63.8

* DNWs, 22.9 x 15 um each, tied to VDD through 50 kohm so they float at RF
XDDN1 vss w1 sky130_fd_pr__model__parasitic__diode_ps2dn area=343.5 perim=75.8
XDDN2 vss w2 sky130_fd_pr__model__parasitic__diode_ps2dn area=343.5 perim=75.8
XDDN3 vss w3 sky130_fd_pr__model__parasitic__diode_ps2dn area=343.5 perim=75.8
XRW1 w1 vdd vss sky130_fd_pr__res_high_po_0p35 l=49
XRW2 w2 vdd vss sky130_fd_pr__res_high_po_0p35 l=49
XRW3 w3 vdd vss sky130_fd_pr__res_high_po_0p35 l=49

.ends rx_series
