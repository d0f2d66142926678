* Hot switching: MODE toggles with 15 dBm at TX, peak at the LNA input model
.include circuits/spdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* 15 dBm available: EMF peak 3.5566 V, on after a 5 ns ramp
.param fc=2.45e9 aemf=3.5566

XSUP vdd 0 supply

* TX until 40 ns, RX until 100 ns, then TX again
VMODE modein 0 PWL(0 {vdd} 40n {vdd} 40.2n 0 100n 0 100.2n {vdd})
RMODE modein mode 500

XDUT tx ant rx mode vdd 0 spdt

VRAMP ramp 0 PWL(0 0 5n 1)
BEMF emf 0 V = aemf*v(ramp)*sin(2*pi*fc*time)
RSRC emf tx 50
CPAD ant 0 100f
RANT ant 0 50
XLNA rx 0 lna_input

.save v(rx) v(ant)

* KLU: Magic's coupling capacitors make the drawn core's matrix dense, and KLU factors it in
* about half the time of the default solver, with the same gain to 1e-5 dB
.options klu

.control
set num_threads=1
tran 5.1020408163p 140n 0 5.1020408163p
* steady TX mode, then the 20 ns after each edge
meas tran tx_max max v(rx) from=20n to=40n
meas tran tx_min min v(rx) from=20n to=40n
meas tran fall_max max v(rx) from=40n to=60n
meas tran fall_min min v(rx) from=40n to=60n
meas tran rise_max max v(rx) from=100n to=120n
meas tran rise_min min v(rx) from=100n to=120n
meas tran rx_max max v(rx) from=80n to=100n
meas tran rx_min min v(rx) from=80n to=100n
let rx_peak_tx_v = max(tx_max, -tx_min)
let rx_peak_edge_v = max(max(fall_max, -fall_min), max(rise_max, -rise_min))
let rx_peak_rx_v = max(rx_max, -rx_min)
echo "rx_peak_tx_v = $&rx_peak_tx_v"
echo "rx_peak_edge_v = $&rx_peak_edge_v"
echo "rx_peak_rx_v = $&rx_peak_rx_v"
.endc
.end
