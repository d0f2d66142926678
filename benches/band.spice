* S21 and ANT return loss of both modes from 2.3 to 2.6 GHz, 50 ohm at the IP's pins, to band.dat
.include circuits/spdt.spice
.include benches/supply.spice

XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500

* ports: 1 TX, 2 ANT, 3 RX
VP1 tx 0 dc 0 ac 1 portnum 1 z0 50
VP2 ant 0 dc 0 ac 1 portnum 2 z0 50
VP3 rx 0 dc 0 ac 1 portnum 3 z0 50
XDUT tx ant rx mode vdd 0 spdt

.control
set num_threads=1

* TX mode
sp lin 31 2.3e9 2.6e9
let x = vecmax(-db(s_2_1))
set il_tx = $&x
let x = vecmin(-db(s_2_2))
set rl_ant_tx = $&x
let x = vecmin(-db(s_3_1))
set iso_tx = $&x
set tx_plot = $curplot

* RX mode
alter vmode dc = 0
sp lin 31 2.3e9 2.6e9
let x = vecmax(-db(s_3_2))
set il_rx = $&x
let x = vecmin(-db(s_2_2))
set rl_ant_rx = $&x

let s21_tx_db = db({$tx_plot}.s_2_1)
let s11_ant_tx_db = db({$tx_plot}.s_2_2)
let s31_tx_db = db({$tx_plot}.s_3_1)
let s21_rx_db = db(s_3_2)
let s11_ant_rx_db = db(s_2_2)
set wr_singlescale
set wr_vecnames
wrdata band.dat s21_tx_db s11_ant_tx_db s31_tx_db s21_rx_db s11_ant_rx_db

echo "il_tx_band_db = $il_tx"
echo "rl_ant_tx_band_db = $rl_ant_tx"
echo "iso_tx_band_db = $iso_tx"
echo "il_rx_band_db = $il_rx"
echo "rl_ant_rx_band_db = $rl_ant_rx"
.endc
.end
