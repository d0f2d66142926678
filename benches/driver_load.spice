* Control driver alone: break-before-make at the arm gates of the schematic core
.include circuits/sw_core.spice
.include circuits/tx_series.spice
.include circuits/rx_series.spice
.include circuits/tx_shunt.spice
.include circuits/rx_shunt.spice
.include benches/supply.spice

* supply and mode: RX, TX from 20 ns, RX again from 80 ns
XSUP vdd 0 supply
VMODE modein 0 PULSE(0 {vdd} 20n 0.2n 0.2n 59.8n 200n)
RMODE modein mode 500

XDRV mode vc vcb vdd 0 ctrl_driver

* the core as the load, RF ports at 50 ohm
XCORE tx ant rx vc vcb vdd 0 sw_core
RTX tx 0 50
RANT ant 0 50
RRX rx 0 50

.save v(mode) v(vc) v(vcb)
+ v(xcore.xtxs.g1) v(xcore.xrxsh.g1)
+ v(xcore.xrxs.g1) v(xcore.xrxs.g2) v(xcore.xrxs.g3)
+ v(xcore.xtxsh.g1) v(xcore.xtxsh.g2) v(xcore.xtxsh.g3)

.control
set num_threads=1
tran 10p 140n 0 10p

let ran_to_stop = time[length(time) - 1] ge 139.99e-9

* to TX: the vcb gates turn off, then the vc gates turn on, all through 0.3 V
meas tran tx_off1 when v(xcore.xrxs.g1)=0.3 fall=1 from=20n to=80n
meas tran tx_off2 when v(xcore.xrxs.g2)=0.3 fall=1 from=20n to=80n
meas tran tx_off3 when v(xcore.xrxs.g3)=0.3 fall=1 from=20n to=80n
meas tran tx_off4 when v(xcore.xtxsh.g1)=0.3 fall=1 from=20n to=80n
meas tran tx_off5 when v(xcore.xtxsh.g2)=0.3 fall=1 from=20n to=80n
meas tran tx_off6 when v(xcore.xtxsh.g3)=0.3 fall=1 from=20n to=80n
meas tran tx_on1 when v(xcore.xtxs.g1)=0.3 rise=1 from=20n to=80n
meas tran tx_on2 when v(xcore.xrxsh.g1)=0.3 rise=1 from=20n to=80n

* to RX: the vc gates turn off, then the vcb gates turn on
meas tran rx_off1 when v(xcore.xtxs.g1)=0.3 fall=1 from=80n to=140n
meas tran rx_off2 when v(xcore.xrxsh.g1)=0.3 fall=1 from=80n to=140n
meas tran rx_on1 when v(xcore.xrxs.g1)=0.3 rise=1 from=80n to=140n
meas tran rx_on2 when v(xcore.xrxs.g2)=0.3 rise=1 from=80n to=140n
meas tran rx_on3 when v(xcore.xrxs.g3)=0.3 rise=1 from=80n to=140n
meas tran rx_on4 when v(xcore.xtxsh.g1)=0.3 rise=1 from=80n to=140n
meas tran rx_on5 when v(xcore.xtxsh.g2)=0.3 rise=1 from=80n to=140n
meas tran rx_on6 when v(xcore.xtxsh.g3)=0.3 rise=1 from=80n to=140n

* A failed measure leaves its vector undefined, and such a test reads false.
let measured = 0
if length(tx_off1) eq 1 and length(tx_off2) eq 1 and length(tx_off3) eq 1 and length(tx_off4) eq 1
  if length(tx_off5) eq 1 and length(tx_off6) eq 1 and length(tx_on1) eq 1 and length(tx_on2) eq 1
    if length(rx_off1) eq 1 and length(rx_off2) eq 1 and length(rx_on1) eq 1 and length(rx_on2) eq 1
      if length(rx_on3) eq 1 and length(rx_on4) eq 1 and length(rx_on5) eq 1 and length(rx_on6) eq 1
        let measured = 1
      end
    end
  end
end

if ran_to_stop eq 1 and measured eq 1
  let tx_off = max(max(max(tx_off1, tx_off2), max(tx_off3, tx_off4)), max(tx_off5, tx_off6))
  let tx_on = min(tx_on1, tx_on2)
  let rx_off = max(rx_off1, rx_off2)
  let rx_on = min(min(min(rx_on1, rx_on2), min(rx_on3, rx_on4)), min(rx_on5, rx_on6))
  let gap_tx_ns = (tx_on - tx_off) * 1e9
  let gap_rx_ns = (rx_on - rx_off) * 1e9
  let bbm_gap_ns = min(gap_tx_ns, gap_rx_ns)
  echo "gap_tx_ns = $&gap_tx_ns"
  echo "gap_rx_ns = $&gap_rx_ns"
  echo "bbm_gap_ns = $&bbm_gap_ns"
else
  echo "bbm_gap_ns = failed (run or measure incomplete)"
  quit 1
end
.endc
.end
