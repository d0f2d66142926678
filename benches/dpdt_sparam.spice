* DPDT S-parameters from 2.40 to 2.50 GHz in all four states, 50 ohm at the IP's pins
.include circuits/dpdt.spice
.include benches/supply.spice

XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500
VSEL selin 0 0
RSEL selin sel 500

* ports: 1 TX, 2 ANT1, 3 ANT2, 4 RX; the pads are switched in for the second return losses
VP1 tx 0 dc 0 ac 1 portnum 1 z0 50
VP2 ant1 0 dc 0 ac 1 portnum 2 z0 50
VP3 ant2 0 dc 0 ac 1 portnum 3 z0 50
VP4 rx 0 dc 0 ac 1 portnum 4 z0 50
XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt
CPAD1 ant1 0 1e-18
CPAD2 ant2 0 1e-18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let high = @vmode[dc]

* tx1: TX to ANT1, ANT2 idle
sp lin 11 2.40e9 2.50e9
let x = vecmax(-db(s_2_1))
set il_tx1 = $&x
let x = vecmin(-db(s_4_1))
set iso_tx1 = $&x
let x = vecmin(-db(s_3_1))
set ant_iso_tx1 = $&x
let x = vecmin(-db(s_2_2))
set rl_ant_tx1 = $&x
let x = vecmin(-db(s_3_3))
set rl_idle_tx1 = $&x
* full matrix for the Touchstone file, no pad
sp lin 301 1.0e9 4.0e9
wrdata dpdt_sparam_tx1.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

* tx2: TX to ANT2, ANT1 idle
alter vsel dc = $&high
sp lin 11 2.40e9 2.50e9
let x = vecmax(-db(s_3_1))
set il_tx2 = $&x
let x = vecmin(-db(s_4_1))
set iso_tx2 = $&x
let x = vecmin(-db(s_2_1))
set ant_iso_tx2 = $&x
let x = vecmin(-db(s_3_3))
set rl_ant_tx2 = $&x
let x = vecmin(-db(s_2_2))
set rl_idle_tx2 = $&x
* full matrix for the Touchstone file, no pad
sp lin 301 1.0e9 4.0e9
wrdata dpdt_sparam_tx2.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

* rx2: ANT2 to RX, isolation from ANT2 to ANT1
alter vmode dc = 0
sp lin 11 2.40e9 2.50e9
let x = vecmax(-db(s_4_3))
set il_rx2 = $&x
let x = vecmin(-db(s_2_3))
set ant_iso_rx2 = $&x
let x = vecmin(-db(s_3_3))
set rl_ant_rx2 = $&x
let x = vecmin(-db(s_2_2))
set rl_idle_rx2 = $&x
* full matrix for the Touchstone file, no pad
sp lin 301 1.0e9 4.0e9
wrdata dpdt_sparam_rx2.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

* rx1: ANT1 to RX, isolation from ANT1 to ANT2
alter vsel dc = 0
sp lin 11 2.40e9 2.50e9
let x = vecmax(-db(s_4_2))
set il_rx1 = $&x
let x = vecmin(-db(s_3_2))
set ant_iso_rx1 = $&x
let x = vecmin(-db(s_2_2))
set rl_ant_rx1 = $&x
let x = vecmin(-db(s_3_3))
set rl_idle_rx1 = $&x
* full matrix for the Touchstone file, no pad
sp lin 301 1.0e9 4.0e9
wrdata dpdt_sparam_rx1.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

* return losses with the pads, same states backwards
alter cpad1 c = 100f
alter cpad2 c = 100f
sp lin 11 2.40e9 2.50e9
let x = vecmin(-db(s_2_2))
set rl_ant_pad_rx1 = $&x
let x = vecmin(-db(s_3_3))
set rl_idle_pad_rx1 = $&x
alter vsel dc = $&high
sp lin 11 2.40e9 2.50e9
let x = vecmin(-db(s_3_3))
set rl_ant_pad_rx2 = $&x
let x = vecmin(-db(s_2_2))
set rl_idle_pad_rx2 = $&x
alter vmode dc = $&high
sp lin 11 2.40e9 2.50e9
let x = vecmin(-db(s_3_3))
set rl_ant_pad_tx2 = $&x
let x = vecmin(-db(s_2_2))
set rl_idle_pad_tx2 = $&x
alter vsel dc = 0
sp lin 11 2.40e9 2.50e9
let x = vecmin(-db(s_2_2))
set rl_ant_pad_tx1 = $&x
let x = vecmin(-db(s_3_3))
set rl_idle_pad_tx1 = $&x

* worst of the states
let iso_tx = min($iso_tx1, $iso_tx2)
let ant_iso = min(min($ant_iso_tx1, $ant_iso_tx2), min($ant_iso_rx1, $ant_iso_rx2))
let rl_ant = min(min($rl_ant_tx1, $rl_ant_tx2), min($rl_ant_rx1, $rl_ant_rx2))
let rl_ant_pad = min(min($rl_ant_pad_tx1, $rl_ant_pad_tx2), min($rl_ant_pad_rx1, $rl_ant_pad_rx2))

echo "il_tx1_db = $il_tx1"
echo "il_tx2_db = $il_tx2"
echo "il_rx1_db = $il_rx1"
echo "il_rx2_db = $il_rx2"
echo "iso_tx_db = $&iso_tx"
echo "iso_tx1_db = $iso_tx1"
echo "iso_tx2_db = $iso_tx2"
echo "ant_iso_db = $&ant_iso"
echo "ant_iso_tx1_db = $ant_iso_tx1"
echo "ant_iso_tx2_db = $ant_iso_tx2"
echo "ant_iso_rx1_db = $ant_iso_rx1"
echo "ant_iso_rx2_db = $ant_iso_rx2"
echo "rl_ant_db = $&rl_ant"
echo "rl_ant_tx1_db = $rl_ant_tx1"
echo "rl_ant_tx2_db = $rl_ant_tx2"
echo "rl_ant_rx1_db = $rl_ant_rx1"
echo "rl_ant_rx2_db = $rl_ant_rx2"
echo "rl_idle_tx1_db = $rl_idle_tx1"
echo "rl_idle_tx2_db = $rl_idle_tx2"
echo "rl_idle_rx1_db = $rl_idle_rx1"
echo "rl_idle_rx2_db = $rl_idle_rx2"
echo "rl_ant_pad_db = $&rl_ant_pad"
echo "rl_ant_pad_tx1_db = $rl_ant_pad_tx1"
echo "rl_ant_pad_tx2_db = $rl_ant_pad_tx2"
echo "rl_ant_pad_rx1_db = $rl_ant_pad_rx1"
echo "rl_ant_pad_rx2_db = $rl_ant_pad_rx2"
echo "rl_idle_pad_tx1_db = $rl_idle_pad_tx1"
echo "rl_idle_pad_tx2_db = $rl_idle_pad_tx2"
echo "rl_idle_pad_rx1_db = $rl_idle_pad_rx1"
echo "rl_idle_pad_rx2_db = $rl_idle_pad_rx2"
.endc
.end
