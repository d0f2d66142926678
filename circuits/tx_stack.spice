* TX series arm of the DPDT: three stacked nfet_01v8 from TX to one antenna
.subckt tx_stack a b ctl vdd vss

* stack, a (TX) end first
* W 600 um each: 5.5 ohm for three at ss_hot, as the SPDT's single TX series device
XM1 a g1 n1 b1 sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98
XM2 n1 g2 n2 b2 sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98
XM3 n2 g3 b b3 sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98

* gate resistors, about 4 kohm: Rg Cg about 3.5 ns with 0.9 pF of gate each, under 4 ns so that
* a SEL edge in TX mode stays inside 20 ns at ss_cold
XRG1 ctl g1 vss sky130_fd_pr__res_high_po_0p35 l=3
XRG2 ctl g2 vss sky130_fd_pr__res_high_po_0p35 l=3
XRG3 ctl g3 vss sky130_fd_pr__res_high_po_0p35 l=3

* body resistors, about 20 kohm
XRB1 b1 vss vss sky130_fd_pr__res_high_po_0p35 l=19
XRB2 b2 vss vss sky130_fd_pr__res_high_po_0p35 l=19
XRB3 b3 vss vss sky130_fd_pr__res_high_po_0p35 l=19

* DC hold across each device, about 20 kohm
XRH1 a n1 vss sky130_fd_pr__res_high_po_0p35 l=19
XRH2 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=19
XRH3 n2 b vss sky130_fd_pr__res_high_po_0p35 l=19

* p-well to DNW junctions, p-wells 29.5 x 12 um
XDPW1 b1 w1 sky130_fd_pr__model__parasitic__diode_pw2dn area=354 perim=83
XDPW2 b2 w2 sky130_fd_pr__model__parasitic__diode_pw2dn area=354 perim=83
XDPW3 b3 w3 sky130_fd_pr__model__parasitic__diode_pw2dn area=354 perim=83

* DNWs, 32.5 x 15 um each, tied to VDD through 50 kohm so they float at RF
XDDN1 vss w1 sky130_fd_pr__model__parasitic__diode_ps2dn area=487.5 perim=95
XDDN2 vss w2 sky130_fd_pr__model__parasitic__diode_ps2dn area=487.5 perim=95
XDDN3 vss w3 sky130_fd_pr__model__parasitic__diode_ps2dn area=487.5 perim=95
XRW1 w1 vdd vss sky130_fd_pr__res_high_po_0p35 l=49
XRW2 w2 vdd vss sky130_fd_pr__res_high_po_0p35 l=49
XRW3 w3 vdd vss sky130_fd_pr__res_high_po_0p35 l=49

.ends tx_stack
