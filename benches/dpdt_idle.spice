* DPDT static supply current in all four states, from a settled transient
.include circuits/dpdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* supply and pins: tx1 until 1 us, then tx2, rx2 and rx1, 1 us each
XSUP vdd 0 supply
VMODE modein 0 PWL(0 {vdd} 2u {vdd} 2.0002u 0)
RMODE modein mode 500
VSEL selin 0 PWL(0 0 1u 0 1.0002u {vdd} 3u {vdd} 3.0002u 0)
RSEL selin sel 500

XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt

* quiet ports
RTX tx 0 50
RANT1 ant1 0 50
CPAD1 ant1 0 100f
RANT2 ant2 0 50
CPAD2 ant2 0 100f
XLNA rx 0 lna_input

.save i(v.xsup.vsup)

.options klu

.include benches/well_diodes.spice

.control
set num_threads=1

tran 1n 4u 0 1n

* A measure window past the end of the run reads as 0 instead of failing, so the run must
* reach its stop time before any window is trusted.
let ran_to_stop = time[length(time) - 1] ge 3.999e-6

* each state's last 400 ns, split in halves to show that it has settled
meas tran tx1_early avg i(v.xsup.vsup) from=0.6u to=0.8u
meas tran tx1_late avg i(v.xsup.vsup) from=0.8u to=1u
meas tran tx2_early avg i(v.xsup.vsup) from=1.6u to=1.8u
meas tran tx2_late avg i(v.xsup.vsup) from=1.8u to=2u
meas tran rx2_early avg i(v.xsup.vsup) from=2.6u to=2.8u
meas tran rx2_late avg i(v.xsup.vsup) from=2.8u to=3u
meas tran rx1_early avg i(v.xsup.vsup) from=3.6u to=3.8u
meas tran rx1_late avg i(v.xsup.vsup) from=3.8u to=4u

* a failed measure leaves its vector undefined, and such a test reads false
let measured = 0
if length(tx1_early) eq 1 and length(tx1_late) eq 1 and length(tx2_early) eq 1 and length(tx2_late) eq 1
  if length(rx2_early) eq 1 and length(rx2_late) eq 1 and length(rx1_early) eq 1 and length(rx1_late) eq 1
    let measured = 1
  end
end

if ran_to_stop eq 1 and measured eq 1
  let i_tx1 = -1e6 * (tx1_early + tx1_late) / 2
  let i_tx2 = -1e6 * (tx2_early + tx2_late) / 2
  let i_rx1 = -1e6 * (rx1_early + rx1_late) / 2
  let i_rx2 = -1e6 * (rx2_early + rx2_late) / 2

  * halves within 2 % or 1 nA of each other
  let settled = 1
  let drift = abs(tx1_late - tx1_early) * 1e6
  if drift gt max(0.02 * abs(i_tx1), 0.001)
    let settled = 0
  end
  let drift = abs(tx2_late - tx2_early) * 1e6
  if drift gt max(0.02 * abs(i_tx2), 0.001)
    let settled = 0
  end
  let drift = abs(rx1_late - rx1_early) * 1e6
  if drift gt max(0.02 * abs(i_rx1), 0.001)
    let settled = 0
  end
  let drift = abs(rx2_late - rx2_early) * 1e6
  if drift gt max(0.02 * abs(i_rx2), 0.001)
    let settled = 0
  end

  if settled eq 1
    let i_vdd = max(max(i_tx1, i_tx2), max(i_rx1, i_rx2))
    echo "i_vdd_tx1_ua = $&i_tx1"
    echo "i_vdd_tx2_ua = $&i_tx2"
    echo "i_vdd_rx1_ua = $&i_rx1"
    echo "i_vdd_rx2_ua = $&i_rx2"
    echo "i_vdd_ua = $&i_vdd"
  else
    echo "i_vdd_ua = unsettled (a state's halves differ by more than 2 % and 1 nA)"
    quit 1
  end
else
  echo "i_vdd_ua = failed (run or measure incomplete)"
  quit 1
end
.endc
.end
