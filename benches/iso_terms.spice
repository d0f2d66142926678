* Isolation TX to RX in TX mode, split into its terms at 2.50 GHz, the band's worst point
.include circuits/spdt.spice
.include benches/supply.spice
* The drawn core is extracted flat, so the arm-alone terms use the schematic arms.
.include circuits/rx_series.spice
.include circuits/rx_shunt.spice

* RX series arm with ideal gate and body resistors: the stack's own capacitance alone
* Each resistor keeps its DC value and is 1 Tohm in the ac runs (ngspice's ac= value). Plain
* 10 Mohm let the DNW's leakage lift the bodies to 0.37 V at ss_hot, and 1 H chokes scattered the
* admittance by 0.3 % with the solver.
.subckt rx_series_ideal a b ctl vdd vss
XM1 a g1 n1 b1 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
XM2 n1 g2 n2 b2 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
XM3 n2 g3 b b3 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

RG1 ctl g1 5k ac=1e12
RG2 ctl g2 5k ac=1e12
RG3 ctl g3 5k ac=1e12
RB1 b1 vss 20k ac=1e12
RB2 b2 vss 20k ac=1e12
RB3 b3 vss 20k ac=1e12

XRH1 a n1 vss sky130_fd_pr__res_high_po_0p35 l=19
XRH2 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=19
XRH3 n2 b vss sky130_fd_pr__res_high_po_0p35 l=19

XDPW1 b1 w1 sky130_fd_pr__model__parasitic__diode_pw2dn area=238.8 perim=63.8
XDPW2 b2 w2 sky130_fd_pr__model__parasitic__diode_pw2dn area=238.8 perim=63.8
XDPW3 b3 w3 sky130_fd_pr__model__parasitic__diode_pw2dn area=238.8 perim=63.8
XDDN1 vss w1 sky130_fd_pr__model__parasitic__diode_ps2dn area=343.5 perim=75.8
XDDN2 vss w2 sky130_fd_pr__model__parasitic__diode_ps2dn area=343.5 perim=75.8
XDDN3 vss w3 sky130_fd_pr__model__parasitic__diode_ps2dn area=343.5 perim=75.8
XRW1 w1 vdd vss sky130_fd_pr__res_high_po_0p35 l=49
XRW2 w2 vdd vss sky130_fd_pr__res_high_po_0p35 l=49
XRW3 w3 vdd vss sky130_fd_pr__res_high_po_0p35 l=49
.ends rx_series_ideal

* whole switch in TX mode, ports 1 TX, 2 ANT, 3 RX
XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500
VP1 tx 0 dc 0 ac 1 portnum 1 z0 50
VP2 ant 0 dc 0 ac 1 portnum 2 z0 50
VP3 rx 0 dc 0 ac 1 portnum 3 z0 50
XDUT tx ant rx mode vdd 0 spdt

* core alone, controls and supply ideal, ports 4 TX, 5 ANT, 6 RX
VDDC vddc 0 {vdd}
VVC vcc 0 {vdd}
VVCB vcbc 0 0
VP4 txc 0 dc 0 ac 1 portnum 4 z0 50
VP5 antc 0 dc 0 ac 1 portnum 5 z0 50
VP6 rxc 0 dc 0 ac 1 portnum 6 z0 50
XCORE txc antc rxc vcc vcbc vddc 0 sw_core

* arms alone on their own ideal supply
* The port sources drive during the ac runs too, so a shared VDD would carry their current
* into the arms' DNW ties.
VDDA vdda 0 {vdd}

* off rx_series alone, ANT end driven, RX end to ground through VYB
VYA ya 0 dc 0 ac 0
VYB yb 0 0
XYRXS ya yb 0 vdda 0 rx_series
VYIA yia 0 dc 0 ac 0
VYIB yib 0 0
XYRXSI yia yib 0 vdda 0 rx_series_ideal

* on rx_shunt alone at DC, 1 mA
IRSH 0 rsh dc 1m
XRSH rsh vdda vdda 0 rx_shunt

* The off stacks' bias moves with the operating point's tolerance, and with the default
* tolerances the arm-alone admittances scattered by 0.2 % with the rest of the deck.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1

* on resistance at DC
op
let r = v(rsh)/1m
set ron_sh = $&r

* transfer admittance of the off stack, as drawn and with ideal resistors
alter vya acmag = 1
ac lin 1 2.50e9 2.50e9
let y = mag(i(vyb))
set y_rxs = $&y
alter vya acmag = 0
alter vyia acmag = 1
ac lin 1 2.50e9 2.50e9
let y = mag(i(vyib))
set y_rxs_ideal = $&y
alter vyia acmag = 0

* whole switch and core alone, over the band and at its top
sp lin 11 2.40e9 2.50e9
let x = vecmin(-db(s_3_1))
set iso_tx = $&x
let x = -db(s_3_1[10])
set iso_top = $&x
let x = -db(s_6_4[10])
set iso_core_top = $&x

* terms in dB of isolation, each against the LNA's 50 ohm
let w = 2*pi*2.50e9
let coff = 1e15*$y_rxs_ideal/w
let iso_coff = -20*log10($y_rxs_ideal*50)
let iso_ron = 20*log10(1 + 50/$ron_sh)
let iso_rload = 20*log10($y_rxs_ideal/$y_rxs)
let iso_supply = $iso_top - $iso_core_top
let iso_rest = $iso_core_top - iso_coff - iso_ron - iso_rload

echo "iso_tx_db = $iso_tx"
echo "iso_tx_top_db = $iso_top"
echo "iso_core_top_db = $iso_core_top"
echo "coff_rxs_ff = $&coff"
echo "ron_rxsh_ohm = $ron_sh"
echo "iso_coff_db = $&iso_coff"
echo "iso_ron_db = $&iso_ron"
echo "iso_rload_db = $&iso_rload"
echo "iso_supply_db = $&iso_supply"
echo "iso_rest_db = $&iso_rest"
.endc
.end
