* SPDT with the antenna-port match: DC of the RF nodes at 15 dBm in TX mode, TX and ANT DC-blocked
.include circuits/spdt.spice
.include circuits/ant_match.spice
.include benches/lna_input.spice
.include benches/supply.spice

* the coil's series-resistance rise, 0 at the sign-off corners (make matched-hot)
.param coil_rs_rise=0

* 15 dBm available: EMF peak 3.5566 V, on after a 5 ns ramp
.param fc=2.45e9 aemf=3.5566

XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500
XDUT tx ant rx mode vdd 0 spdt

* the user's DC blocks, 5 pF, as the dcbias bench
VRAMP ramp 0 PWL(0 0 5n 1)
BEMF emf 0 V = aemf*v(ramp)*sin(2*pi*fc*time)
RSRC emf txs 50
CBTX txs tx 5p
CBANT ant ants 5p
RANT ants 0 50
CPAD ant 0 100f
XMATCH ant 0 ant_match rs_rise={coil_rs_rise}
XLNA rx 0 lna_input

.save v(tx) v(ant) v(rx)

* reltol 1e-5 as the dcbias bench: the holds' few uA of DC under tens of mA of RF
.options klu reltol=1e-5

.control
set num_threads=1

* The coil ties ANT, and TX through the on stack, to VSS with 3.55 ohm, so these nodes settle in
* a few ns; RX rests on its own holds. TX's 20 ns means read 2.41 to 2.43 mV at ss_hot and 2.31 to
* 2.35 mV at ff_hot in every window from 10 to 120 ns, so the run stops at 60 ns. Means over 49
* whole periods (20 ns), the last window and the one before to show settling.
tran 5.1020408163p 60n 0 5.1020408163p
meas tran tx_a avg v(tx) from=20n to=40n
meas tran ant_a avg v(ant) from=20n to=40n
meas tran rx_a avg v(rx) from=20n to=40n
meas tran tx_b avg v(tx) from=40n to=60n
meas tran ant_b avg v(ant) from=40n to=60n
meas tran rx_b avg v(rx) from=40n to=60n
let dc_tx_mv = 1000*tx_b
let dc_ant_mv = 1000*ant_b
let dc_rx_mv = 1000*rx_b
let dc_step_mv = 1000*max(abs(tx_b - tx_a), max(abs(ant_b - ant_a), abs(rx_b - rx_a)))
let dc_rf_max_mv = max(abs(dc_tx_mv), max(abs(dc_ant_mv), abs(dc_rx_mv)))
echo "dc_tx_mv = $&dc_tx_mv"
echo "dc_ant_mv = $&dc_ant_mv"
echo "dc_rx_mv = $&dc_rx_mv"
echo "dc_step_mv = $&dc_step_mv"
echo "dc_rf_max_mv = $&dc_rf_max_mv"
.endc
.end
