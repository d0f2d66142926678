* TX series arm: one nfet_01v8, body floating through Rb, own p-well in its own DNW
.subckt tx_series a b ctl vdd vss

* switch device
* W 200 um: Ron about 5.5 ohm at ss_hot, 0.46 dB of the 0.50 dB series budget
* 20 fingers of 10 um keep the finger count low for the drawn core
XM1 a g1 b b1 sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* gate resistor, about 10 kohm: Rg Cg about 3.5 ns, 50x the gate's reactance at 2.45 GHz
XRG1 ctl g1 vss sky130_fd_pr__res_high_po_0p35 l=9

* body resistor, about 20 kohm: floats the body at RF, 5 Rb Cbody well under 100 ns
XRB1 b1 vss vss sky130_fd_pr__res_high_po_0p35 l=19

* p-well to DNW junction, p-well 11.1 x 12 um
XDPW1 b1 w1 sky130_fd_pr__model__parasitic__diode_pw2dn area=133.2 perim=46.2

* DNW: substrate junction, 14.1 x 15 um, tied to VDD through 50 kohm so it floats at RF
XDDN1 vss w1 sky130_fd_pr__model__parasitic__diode_ps2dn area=211.5 perim=58.2
XRW1 w1 vdd vss sky130_fd_pr__res_high_po_0p35 l=49

.ends tx_series
