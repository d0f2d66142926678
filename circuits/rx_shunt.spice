* RX shunt arm: one nfet_01v8 from RX to ground, body floating through Rb
.subckt rx_shunt a ctl vdd vss

* switch device
* W 100 um: about 11 ohm at ss_hot, well below the LNA's 50 ohm, for isolation in TX mode
XM1 a g1 vss b1 sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* gate resistor, about 20 kohm: Rg Cg about 3.5 ns
XRG1 ctl g1 vss sky130_fd_pr__res_high_po_0p35 l=19

* body resistor, about 20 kohm
XRB1 b1 vss vss sky130_fd_pr__res_high_po_0p35 l=19

* p-well to DNW junction, p-well 6.7 x 12 um
XDPW1 b1 w1 sky130_fd_pr__model__parasitic__diode_pw2dn area=80.4 perim=37.4

* DNW: substrate junction, 9.7 x 15 um, tied to VDD through 50 kohm
XDDN1 vss w1 sky130_fd_pr__model__parasitic__diode_ps2dn area=145.5 perim=49.4
XRW1 w1 vdd vss sky130_fd_pr__res_high_po_0p35 l=49

.ends rx_shunt
