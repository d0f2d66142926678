* DPDT hot switching: SEL toggles in TX mode with 15 dBm at TX, peaks at the LNA input model and the antennas
.include circuits/dpdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* 15 dBm available: EMF peak 3.5566 V, on after a 5 ns ramp
.param fc=2.45e9 aemf=3.5566

XSUP vdd 0 supply

* TX mode throughout; ANT1 until 40 ns, ANT2 until 100 ns, then ANT1 again
VMODE modein 0 {vdd}
RMODE modein mode 500
VSEL selin 0 PWL(0 0 40n 0 40.2n {vdd} 100n {vdd} 100.2n 0)
RSEL selin sel 500

XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt

VRAMP ramp 0 PWL(0 0 5n 1)
BEMF emf 0 V = aemf*v(ramp)*sin(2*pi*fc*time)
RSRC emf tx 50
RANT1 ant1 0 50
CPAD1 ant1 0 100f
RANT2 ant2 0 50
CPAD2 ant2 0 100f
XLNA rx 0 lna_input

.save v(tx) v(ant1) v(ant2) v(rx)

* KLU, as in the SPDT's benches, for the drawn core's dense matrix
.options klu

.include benches/well_diodes.spice

.control
set num_threads=1

tran 5.1020408163p 140n 0 5.1020408163p

* A measure window past the end of the run reads as 0, so the run must reach its stop first.
let ran_to_stop = time[length(time) - 1] ge 139.99e-9

* steady ANT1 and ANT2, then the 20 ns after each SEL edge
meas tran rx1_max max v(rx) from=20n to=40n
meas tran rx1_min min v(rx) from=20n to=40n
meas tran rx2_max max v(rx) from=80n to=100n
meas tran rx2_min min v(rx) from=80n to=100n
meas tran rxr_max max v(rx) from=40n to=60n
meas tran rxr_min min v(rx) from=40n to=60n
meas tran rxf_max max v(rx) from=100n to=120n
meas tran rxf_min min v(rx) from=100n to=120n

* the idle antenna: ANT2 with ANT1 on, ANT1 with ANT2 on, and the one that an edge leaves
meas tran idle1_max max v(ant2) from=20n to=40n
meas tran idle1_min min v(ant2) from=20n to=40n
meas tran idle2_max max v(ant1) from=80n to=100n
meas tran idle2_min min v(ant1) from=80n to=100n
meas tran idler_max max v(ant1) from=40n to=60n
meas tran idler_min min v(ant1) from=40n to=60n
meas tran idlef_max max v(ant2) from=100n to=120n
meas tran idlef_min min v(ant2) from=100n to=120n

* the active antenna, and the one that an edge turns on
meas tran on1_max max v(ant1) from=20n to=40n
meas tran on1_min min v(ant1) from=20n to=40n
meas tran on2_max max v(ant2) from=80n to=100n
meas tran on2_min min v(ant2) from=80n to=100n
meas tran onr_max max v(ant2) from=40n to=60n
meas tran onr_min min v(ant2) from=40n to=60n
meas tran onf_max max v(ant1) from=100n to=120n
meas tran onf_min min v(ant1) from=100n to=120n

* TX, steady and through the edges, when both TX stacks are off for a while
meas tran tx1_max max v(tx) from=20n to=40n
meas tran tx1_min min v(tx) from=20n to=40n
meas tran tx2_max max v(tx) from=80n to=100n
meas tran tx2_min min v(tx) from=80n to=100n
meas tran txr_max max v(tx) from=40n to=60n
meas tran txr_min min v(tx) from=40n to=60n
meas tran txf_max max v(tx) from=100n to=120n
meas tran txf_min min v(tx) from=100n to=120n

* A failed measure leaves its vector undefined, and such a test reads false.
let measured = 0
foreach name rx1_max rx1_min rx2_max rx2_min rxr_max rxr_min rxf_max rxf_min
+ idle1_max idle1_min idle2_max idle2_min idler_max idler_min idlef_max idlef_min
+ on1_max on1_min on2_max on2_min onr_max onr_min onf_max onf_min
+ tx1_max tx1_min tx2_max tx2_min txr_max txr_min txf_max txf_min
  if length($name) eq 1
    let measured = measured + 1
  end
end

if ran_to_stop eq 1 and measured eq 32
  let rx_peak_tx_v = max(max(rx1_max, -rx1_min), max(rx2_max, -rx2_min))
  let rx_peak_sel_rise_v = max(rxr_max, -rxr_min)
  let rx_peak_sel_fall_v = max(rxf_max, -rxf_min)
  let rx_peak_edge_v = max(rx_peak_sel_rise_v, rx_peak_sel_fall_v)
  let idle_peak_tx_v = max(max(idle1_max, -idle1_min), max(idle2_max, -idle2_min))
  let idle_peak_sel_rise_v = max(idler_max, -idler_min)
  let idle_peak_sel_fall_v = max(idlef_max, -idlef_min)
  let active_peak_tx_v = max(max(on1_max, -on1_min), max(on2_max, -on2_min))
  let active_peak_sel_rise_v = max(onr_max, -onr_min)
  let active_peak_sel_fall_v = max(onf_max, -onf_min)
  let tx_peak_tx_v = max(max(tx1_max, -tx1_min), max(tx2_max, -tx2_min))
  let tx_peak_edge_v = max(max(txr_max, -txr_min), max(txf_max, -txf_min))
  echo "rx_peak_tx_v = $&rx_peak_tx_v"
  echo "rx_peak_sel_rise_v = $&rx_peak_sel_rise_v"
  echo "rx_peak_sel_fall_v = $&rx_peak_sel_fall_v"
  echo "rx_peak_edge_v = $&rx_peak_edge_v"
  echo "idle_peak_tx_v = $&idle_peak_tx_v"
  echo "idle_peak_sel_rise_v = $&idle_peak_sel_rise_v"
  echo "idle_peak_sel_fall_v = $&idle_peak_sel_fall_v"
  echo "active_peak_tx_v = $&active_peak_tx_v"
  echo "active_peak_sel_rise_v = $&active_peak_sel_rise_v"
  echo "active_peak_sel_fall_v = $&active_peak_sel_fall_v"
  echo "tx_peak_tx_v = $&tx_peak_tx_v"
  echo "tx_peak_edge_v = $&tx_peak_edge_v"
else
  echo "dpdt_hotswitch: the run stopped short of 140 ns or a measure failed"
  quit 1
end
.endc
.end
