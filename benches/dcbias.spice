* DC of the RF nodes at 15 dBm in TX mode with TX and ANT DC-blocked, as in use
.include circuits/spdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* 15 dBm available: EMF peak 3.5566 V, on after a 5 ns ramp
.param fc=2.45e9 aemf=3.5566

XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500

XDUT tx ant rx mode vdd 0 spdt

* the user's DC blocks, 5 pF (13 ohm at 2.45 GHz): the DC at TX and ANT then rests on the IP's
* own hold resistors alone, and settles within 160 ns
VRAMP ramp 0 PWL(0 0 5n 1)
BEMF emf 0 V = aemf*v(ramp)*sin(2*pi*fc*time)
RSRC emf txs 50
CBTX txs tx 5p
CBANT ant ants 5p
RANT ants 0 50
CPAD ant 0 100f
XLNA rx 0 lna_input

.save v(tx) v(ant) v(rx)

* KLU: Magic's coupling capacitors make the drawn core's matrix dense, and KLU factors it in
* about half the time of the default solver, with the same gain to 1e-5 dB
* reltol 1e-5: Newton's tolerance on the tens of mA of RF current is otherwise far above the few
* uA of DC that the holds carry, and the DC read 45.6 mV at ss_cold with the default 1e-3,
* 19.7 mV with the step halved and 1.6 mV with 1e-4, against 0.8 mV here (Design failures).
.options klu reltol=1e-5

.control
set num_threads=1
* At ff_hot, TX read 14.139 mV over 160 to 180 ns, 14.143 mV over 180 to 200 ns and 14.137 to
* 14.147 mV in every window from 220 to 400 ns, so the run stops at 200 ns.
tran 5.1020408163p 200n 0 5.1020408163p
* means over 49 whole periods (20 ns): the last window, and the one before to show settling
meas tran tx_a avg v(tx) from=160n to=180n
meas tran tx_b avg v(tx) from=180n to=200n
meas tran ant_b avg v(ant) from=180n to=200n
meas tran rx_b avg v(rx) from=180n to=200n
let dc_tx_mv = 1000*tx_b
let dc_ant_mv = 1000*ant_b
let dc_rx_mv = 1000*rx_b
let dc_step_tx_mv = 1000*(tx_b - tx_a)
let dc_rf_max_mv = max(abs(dc_tx_mv), max(abs(dc_ant_mv), abs(dc_rx_mv)))
echo "dc_tx_mv = $&dc_tx_mv"
echo "dc_ant_mv = $&dc_ant_mv"
echo "dc_rx_mv = $&dc_rx_mv"
echo "dc_step_tx_mv = $&dc_step_tx_mv"
echo "dc_rf_max_mv = $&dc_rf_max_mv"
.endc
.end
