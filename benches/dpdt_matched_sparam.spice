* DPDT with the antenna-port match at both antennas: S-parameters from 2.40 to 2.50 GHz in all
* four states, the pads and the coils at ANT1 and ANT2, 50 ohm at the IP's pins; return loss at
* the active antenna also without the coils, 2.3 to 2.6 GHz
.include circuits/dpdt.spice
.include circuits/ant_match.spice
.include benches/supply.spice

* the coil's series-resistance rise, 0 at the sign-off corners (make matched-hot)
.param coil_rs_rise=0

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
CPAD1 ant1 0 100f
CPAD2 ant2 0 100f
* the matches, taken off for the return loss without them by opening RMATCH1 and RMATCH2
RMATCH1 ant1 antm1 1e-6
XMATCH1 antm1 0 ant_match wmim=3.5 rs_rise={coil_rs_rise}
RMATCH2 ant2 antm2 1e-6
XMATCH2 antm2 0 ant_match wmim=3.5 rs_rise={coil_rs_rise}

* the match alone, for its budget term: its conductance at a 50 ohm node
VYM ym 0 dc 0 ac 0
XYM ym 0 ant_match wmim=3.5 rs_rise={coil_rs_rise}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let high = @vmode[dc]

* the coil's term, 20 log10(1 + 25 G), worst over the band
alter vym acmag = 1
ac lin 11 2.40e9 2.50e9
let g = real(-i(vym))
let x = vecmax(20*log10(1 + 25*g))
set coil_term = $&x
let x = vecmin(1/g)
set coil_rp = $&x
alter vym acmag = 0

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
sp lin 31 2.30e9 2.60e9
let rl_ant_tx1_coil = -db(s_2_2)
let freq_ghz = real(frequency)/1e9
wrdata rl_tx1_coil.dat freq_ghz rl_ant_tx1_coil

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

* rx2: ANT2 to RX, ANT1 idle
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

* rx1: ANT1 to RX, ANT2 idle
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
sp lin 31 2.30e9 2.60e9
let rl_ant_rx1_coil = -db(s_2_2)
let freq_ghz = real(frequency)/1e9
wrdata rl_rx1_coil.dat freq_ghz rl_ant_rx1_coil

* without the coils, the pads alone, for the comparison: rx1, then tx1
alter rmatch1 r = 1e12
alter rmatch2 r = 1e12
sp lin 31 2.30e9 2.60e9
let rl_ant_rx1_pad = -db(s_2_2)
let freq_ghz = real(frequency)/1e9
wrdata rl_rx1_pad.dat freq_ghz rl_ant_rx1_pad
let x = vecmin(rl_ant_rx1_pad[10,20])
set rl_ant_rx1_nocoil = $&x
alter vmode dc = $&high
sp lin 31 2.30e9 2.60e9
let rl_ant_tx1_pad = -db(s_2_2)
let freq_ghz = real(frequency)/1e9
wrdata rl_tx1_pad.dat freq_ghz rl_ant_tx1_pad
let x = vecmin(rl_ant_tx1_pad[10,20])
set rl_ant_tx1_nocoil = $&x

* worst of the states
let iso_tx = min($iso_tx1, $iso_tx2)
let ant_iso = min(min($ant_iso_tx1, $ant_iso_tx2), min($ant_iso_rx1, $ant_iso_rx2))
let rl_ant = min(min($rl_ant_tx1, $rl_ant_tx2), min($rl_ant_rx1, $rl_ant_rx2))

echo "coil_term_db = $coil_term"
echo "coil_rp_ohm = $coil_rp"
echo "il_tx1_db = $il_tx1"
echo "il_tx2_db = $il_tx2"
echo "il_rx1_db = $il_rx1"
echo "il_rx2_db = $il_rx2"
echo "iso_tx_db = $&iso_tx"
echo "ant_iso_db = $&ant_iso"
echo "rl_ant_db = $&rl_ant"
echo "rl_ant_tx1_db = $rl_ant_tx1"
echo "rl_ant_tx2_db = $rl_ant_tx2"
echo "rl_ant_rx1_db = $rl_ant_rx1"
echo "rl_ant_rx2_db = $rl_ant_rx2"
echo "rl_idle_tx1_db = $rl_idle_tx1"
echo "rl_idle_tx2_db = $rl_idle_tx2"
echo "rl_idle_rx1_db = $rl_idle_rx1"
echo "rl_idle_rx2_db = $rl_idle_rx2"
echo "rl_ant_tx1_nocoil_db = $rl_ant_tx1_nocoil"
echo "rl_ant_rx1_nocoil_db = $rl_ant_rx1_nocoil"
.endc
.end
