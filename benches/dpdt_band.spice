* DPDT S21 and return loss at both antennas in all four states from 2.3 to 2.6 GHz, 50 ohm at the IP's pins, to dpdt_band.dat
.include circuits/dpdt.spice
.include benches/supply.spice

XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500
VSEL selin 0 0
RSEL selin sel 500

* ports: 1 TX, 2 ANT1, 3 ANT2, 4 RX
VP1 tx 0 dc 0 ac 1 portnum 1 z0 50
VP2 ant1 0 dc 0 ac 1 portnum 2 z0 50
VP3 ant2 0 dc 0 ac 1 portnum 3 z0 50
VP4 rx 0 dc 0 ac 1 portnum 4 z0 50
XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt

.control
set num_threads=1
let high = @vmode[dc]

* tx1
sp lin 31 2.3e9 2.6e9
set tx1 = $curplot
let x = vecmax(-db(s_2_1))
set il_tx1 = $&x

* tx2
alter vsel dc = $&high
sp lin 31 2.3e9 2.6e9
set tx2 = $curplot
let x = vecmax(-db(s_3_1))
set il_tx2 = $&x

* rx2
alter vmode dc = 0
sp lin 31 2.3e9 2.6e9
set rx2 = $curplot
let x = vecmax(-db(s_4_3))
set il_rx2 = $&x

* rx1
alter vsel dc = 0
sp lin 31 2.3e9 2.6e9
let x = vecmax(-db(s_4_2))
set il_rx1 = $&x

let s21_tx1_db = db({$tx1}.s_2_1)
let rl_ant1_tx1_db = -db({$tx1}.s_2_2)
let rl_ant2_tx1_db = -db({$tx1}.s_3_3)
let s21_tx2_db = db({$tx2}.s_3_1)
let rl_ant1_tx2_db = -db({$tx2}.s_2_2)
let rl_ant2_tx2_db = -db({$tx2}.s_3_3)
let s21_rx1_db = db(s_4_2)
let rl_ant1_rx1_db = -db(s_2_2)
let rl_ant2_rx1_db = -db(s_3_3)
let s21_rx2_db = db({$rx2}.s_4_3)
let rl_ant1_rx2_db = -db({$rx2}.s_2_2)
let rl_ant2_rx2_db = -db({$rx2}.s_3_3)
set wr_singlescale
set wr_vecnames
wrdata dpdt_band.dat s21_tx1_db rl_ant1_tx1_db rl_ant2_tx1_db s21_tx2_db rl_ant1_tx2_db rl_ant2_tx2_db s21_rx1_db rl_ant1_rx1_db rl_ant2_rx1_db s21_rx2_db rl_ant1_rx2_db rl_ant2_rx2_db

echo "il_tx1_band_db = $il_tx1"
echo "il_tx2_band_db = $il_tx2"
echo "il_rx1_band_db = $il_rx1"
echo "il_rx2_band_db = $il_rx2"
.endc
.end
