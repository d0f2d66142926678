* Static supply current in both modes, from a settled transient
.include circuits/spdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* supply and mode: RX until 1 us, then TX
XSUP vdd 0 supply
VMODE modein 0 PULSE(0 {vdd} 1u 0.2n 0.2n 10u 20u)
RMODE modein mode 500

XDUT tx ant rx mode vdd 0 spdt

* quiet ports
RTX tx 0 50
RANT ant 0 50
CPAD ant 0 100f
XLNA rx 0 lna_input

.save i(v.xsup.vsup)

* KLU: Magic's coupling capacitors make the drawn core's matrix dense, and KLU factors it in
* about half the time of the default solver, with the same gain to 1e-5 dB
.options klu

.control
set num_threads=1
tran 1n 2u 0 1n

* A measure window past the end of the run reads as 0 instead of failing, so the run must
* reach its stop time before any window is trusted. Comparisons are words, because > and <
* redirect output in a control line.
let ran_to_stop = time[length(time) - 1] ge 1.999e-6

* each mode's last 400 ns, split in halves to show that it has settled
meas tran rx_early avg i(v.xsup.vsup) from=0.6u to=0.8u
meas tran rx_late avg i(v.xsup.vsup) from=0.8u to=1u
meas tran tx_early avg i(v.xsup.vsup) from=1.6u to=1.8u
meas tran tx_late avg i(v.xsup.vsup) from=1.8u to=2u

* a failed measure leaves its vector undefined, and such a test reads false
let measured = 0
if length(rx_early) eq 1 and length(rx_late) eq 1 and length(tx_early) eq 1 and length(tx_late) eq 1
  let measured = 1
end

if ran_to_stop eq 1 and measured eq 1
  let i_vdd_rx_ua = -1e6 * (rx_early + rx_late) / 2
  let i_vdd_tx_ua = -1e6 * (tx_early + tx_late) / 2

  * halves within 2 % or 1 nA of each other
  let drift_rx = abs(rx_late - rx_early) * 1e6
  let drift_tx = abs(tx_late - tx_early) * 1e6
  let settled = 0
  if drift_rx le max(0.02 * abs(i_vdd_rx_ua), 0.001) and drift_tx le max(0.02 * abs(i_vdd_tx_ua), 0.001)
    let settled = 1
  end

  if settled eq 1
    let i_vdd_ua = i_vdd_tx_ua
    if i_vdd_rx_ua gt i_vdd_tx_ua
      let i_vdd_ua = i_vdd_rx_ua
    end
    echo "i_vdd_rx_ua = $&i_vdd_rx_ua"
    echo "i_vdd_tx_ua = $&i_vdd_tx_ua"
    echo "i_vdd_ua = $&i_vdd_ua"
  else
    echo "i_vdd_ua = unsettled (RX halves differ by $&drift_rx uA, TX halves by $&drift_tx uA)"
    quit 1
  end
else
  echo "i_vdd_ua = failed (run or measure incomplete)"
  quit 1
end
.endc
.end
