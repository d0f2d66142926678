* DPDT with the antenna-port match: DC of the RF nodes at 15 dBm in TX mode, both SEL states, TX and
* both antennas DC-blocked
.include circuits/dpdt.spice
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
VSEL selin 0 0
RSEL selin sel 500

XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt

* the user's DC blocks, 5 pF, as the dpdt_dcbias bench
VRAMP ramp 0 PWL(0 0 5n 1)
BEMF emf 0 V = aemf*v(ramp)*sin(2*pi*fc*time)
RSRC emf txs 50
CBTX txs tx 5p
CBANT1 ant1 ants1 5p
RANT1 ants1 0 50
CPAD1 ant1 0 100f
XMATCH1 ant1 0 ant_match wmim=3.5 rs_rise={coil_rs_rise}
CBANT2 ant2 ants2 5p
RANT2 ants2 0 50
CPAD2 ant2 0 100f
XMATCH2 ant2 0 ant_match wmim=3.5 rs_rise={coil_rs_rise}
XLNA rx 0 lna_input

.save v(tx) v(ant1) v(ant2) v(rx)

* KLU, as in the SPDT's benches, for the drawn core's dense matrix. On the circuit files it is
* about 10 % faster than the default solver once the well diodes lose their series resistance.
.options klu

.include benches/well_diodes.spice

.control
set num_threads=1

* the dpdt_dcbias bench's settings with a shorter run: the coils tie each antenna, and TX through
* the on stack, to VSS with 3.55 ohm, and TX's 20 ns means read 1.42 to 1.47 mV at ss_hot and
* ff_hot in every window from 10 to 120 ns, in both states
option reltol=1e-5 abstol=1e-10
set step = 10.2040816327p
set stop = 60n
set early_from = 20n
set early_to = 40n
set late_from = 40n
set late_to = 60n

let high = @vmode[dc]
let stop_time = $stop

* tx1: SEL 0, TX to ANT1
tran $step $stop 0 $step
let reached = time[length(time) - 1] ge 0.999 * stop_time
set reached_tx1 = $&reached
meas tran tx_a1 avg v(tx) from=$early_from to=$early_to
meas tran ant1_a1 avg v(ant1) from=$early_from to=$early_to
meas tran ant2_a1 avg v(ant2) from=$early_from to=$early_to
meas tran rx_a1 avg v(rx) from=$early_from to=$early_to
meas tran tx_b1 avg v(tx) from=$late_from to=$late_to
meas tran ant1_b1 avg v(ant1) from=$late_from to=$late_to
meas tran ant2_b1 avg v(ant2) from=$late_from to=$late_to
meas tran rx_b1 avg v(rx) from=$late_from to=$late_to
* a failed measure leaves its vector undefined, and such a test reads false
let measured = 0
if length(tx_a1) eq 1 and length(ant1_a1) eq 1 and length(ant2_a1) eq 1 and length(rx_a1) eq 1
  if length(tx_b1) eq 1 and length(ant1_b1) eq 1 and length(ant2_b1) eq 1 and length(rx_b1) eq 1
    let measured = 1
  end
end
set measured_tx1 = $&measured
if measured eq 1
  let x = 1000*tx_b1
  set dc_tx_tx1 = $&x
  let x = 1000*ant1_b1
  set dc_ant1_tx1 = $&x
  let x = 1000*ant2_b1
  set dc_ant2_tx1 = $&x
  let x = 1000*rx_b1
  set dc_rx_tx1 = $&x
  let x = 1000*max(max(abs(tx_b1 - tx_a1), abs(ant1_b1 - ant1_a1)), max(abs(ant2_b1 - ant2_a1), abs(rx_b1 - rx_a1)))
  set dc_step_tx1 = $&x
end

* tx2: SEL 1, TX to ANT2
alter vsel dc = $&high
tran $step $stop 0 $step
let stop_time = $stop
let reached = time[length(time) - 1] ge 0.999 * stop_time
set reached_tx2 = $&reached
meas tran tx_a2 avg v(tx) from=$early_from to=$early_to
meas tran ant1_a2 avg v(ant1) from=$early_from to=$early_to
meas tran ant2_a2 avg v(ant2) from=$early_from to=$early_to
meas tran rx_a2 avg v(rx) from=$early_from to=$early_to
meas tran tx_b2 avg v(tx) from=$late_from to=$late_to
meas tran ant1_b2 avg v(ant1) from=$late_from to=$late_to
meas tran ant2_b2 avg v(ant2) from=$late_from to=$late_to
meas tran rx_b2 avg v(rx) from=$late_from to=$late_to
let measured = 0
if length(tx_a2) eq 1 and length(ant1_a2) eq 1 and length(ant2_a2) eq 1 and length(rx_a2) eq 1
  if length(tx_b2) eq 1 and length(ant1_b2) eq 1 and length(ant2_b2) eq 1 and length(rx_b2) eq 1
    let measured = 1
  end
end
set measured_tx2 = $&measured
if measured eq 1
  let x = 1000*tx_b2
  set dc_tx_tx2 = $&x
  let x = 1000*ant1_b2
  set dc_ant1_tx2 = $&x
  let x = 1000*ant2_b2
  set dc_ant2_tx2 = $&x
  let x = 1000*rx_b2
  set dc_rx_tx2 = $&x
  let x = 1000*max(max(abs(tx_b2 - tx_a2), abs(ant1_b2 - ant1_a2)), max(abs(ant2_b2 - ant2_a2), abs(rx_b2 - rx_a2)))
  set dc_step_tx2 = $&x
end

* A measure window past the end of the run reads as 0 instead of failing, so both runs must
* reach their stop time before any figure is printed.
if $reached_tx1 eq 1 and $reached_tx2 eq 1 and $measured_tx1 eq 1 and $measured_tx2 eq 1
  let dc_max = max(max(max(abs($dc_tx_tx1), abs($dc_ant1_tx1)), max(abs($dc_ant2_tx1), abs($dc_rx_tx1))), max(max(abs($dc_tx_tx2), abs($dc_ant1_tx2)), max(abs($dc_ant2_tx2), abs($dc_rx_tx2))))
  echo "dc_tx_tx1_mv = $dc_tx_tx1"
  echo "dc_ant1_tx1_mv = $dc_ant1_tx1"
  echo "dc_ant2_tx1_mv = $dc_ant2_tx1"
  echo "dc_rx_tx1_mv = $dc_rx_tx1"
  echo "dc_step_tx1_mv = $dc_step_tx1"
  echo "dc_tx_tx2_mv = $dc_tx_tx2"
  echo "dc_ant1_tx2_mv = $dc_ant1_tx2"
  echo "dc_ant2_tx2_mv = $dc_ant2_tx2"
  echo "dc_rx_tx2_mv = $dc_rx_tx2"
  echo "dc_step_tx2_mv = $dc_step_tx2"
  echo "dc_rf_max_mv = $&dc_max"
else
  echo "dc_rf_max_mv = failed (run or measure incomplete)"
  quit 1
end
.endc
.end
