* TX shunt arm: three stacked nfet_01v8 from TX to ground
.subckt tx_shunt a ctl vdd vss

* stack, a (TX) end first
* W 150 um each: 16 ohm on in RX mode, small off-capacitance at TX in TX mode
XM1 a g1 n1 b1 sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
XM2 n1 g2 n2 b2 sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
XM3 n2 g3 vss b3 sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64

* gate resistors, about 10 kohm
XRG1 ctl g1 vss sky130_fd_pr__res_high_po_0p35 l=9
XRG2 ctl g2 vss sky130_fd_pr__res_high_po_0p35 l=9
XRG3 ctl g3 vss sky130_fd_pr__res_high_po_0p35 l=9

* body resistors, about 20 kohm
XRB1 b1 vss vss sky130_fd_pr__res_high_po_0p35 l=19
XRB2 b2 vss vss sky130_fd_pr__res_high_po_0p35 l=19
XRB3 b3 vss vss sky130_fd_pr__res_high_po_0p35 l=19

* DC hold across each device, about 20 kohm
XRH1 a n1 vss sky130_fd_pr__res_high_po_0p35 l=19
XRH2 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=19
XRH3 n2 vss vss sky130_fd_pr__res_high_po_0p35 l=19

* p-well to DNW junctions, p-wells 8.9 x 12 um
XDPW1 b1 w1 sky130_fd_pr__model__parasitic__diode_pw2dn area=106.8 perim=41.8
XDPW2 b2 w2 sky130_fd_pr__model__parasitic__diode_pw2dn area=106.8 perim=41.8
XDPW3 b3 w3 sky130_fd_pr__model__parasitic__diode_pw2dn area=106.8 perim=41.8

* DNWs, 11.9 x 15 um each, tied to VDD through 50 kohm
XDDN1 vss w1 sky130_fd_pr__model__parasitic__diode_ps2dn area=178.5 perim=53.8
XDDN2 vss w2 sky130_fd_pr__model__parasitic__diode_ps2dn area=178.5 perim=53.8
XDDN3 vss w3 sky130_fd_pr__model__parasitic__diode_ps2dn area=178.5 perim=53.8
XRW1 w1 vdd vss sky130_fd_pr__res_high_po_0p35 l=49
XRW2 w2 vdd vss sky130_fd_pr__res_high_po_0p35 l=49
XRW3 w3 vdd vss sky130_fd_pr__res_high_po_0p35 l=49

.ends tx_shunt
