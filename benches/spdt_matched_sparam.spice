* SPDT with the antenna-port match: S-parameters from 2.40 to 2.50 GHz in both modes, the pad and
* the coil at ANT, 50 ohm at the IP's pins; return loss at ANT also without the coil, 2.3 to 2.6 GHz
.include circuits/spdt.spice
.include circuits/ant_match.spice
.include benches/supply.spice

* the coil's series-resistance rise, 0 at the sign-off corners (make matched-hot)
.param coil_rs_rise=0

XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500

* ports: 1 TX, 2 ANT, 3 RX
VP1 tx 0 dc 0 ac 1 portnum 1 z0 50
VP2 ant 0 dc 0 ac 1 portnum 2 z0 50
VP3 rx 0 dc 0 ac 1 portnum 3 z0 50
XDUT tx ant rx mode vdd 0 spdt
CPAD ant 0 100f
* the match, taken off for the return loss without it by opening RMATCH
RMATCH ant antm 1e-6
XMATCH antm 0 ant_match rs_rise={coil_rs_rise}

* the match alone, for its budget term: its conductance at a 50 ohm node
VYM ym 0 dc 0 ac 0
XYM ym 0 ant_match rs_rise={coil_rs_rise}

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

* TX mode
sp lin 11 2.40e9 2.50e9
let x = vecmax(-db(s_2_1))
set il_tx = $&x
let x = vecmin(-db(s_3_1))
set iso_tx = $&x
let x = vecmin(-db(s_2_2))
set rl_ant_tx = $&x
sp lin 31 2.30e9 2.60e9
let rl_ant_tx_coil = -db(s_2_2)
let freq_ghz = real(frequency)/1e9
wrdata rl_tx_coil.dat freq_ghz rl_ant_tx_coil

* RX mode
alter vmode dc = 0
sp lin 11 2.40e9 2.50e9
let x = vecmax(-db(s_3_2))
set il_rx = $&x
let x = vecmin(-db(s_2_2))
set rl_ant_rx = $&x
sp lin 31 2.30e9 2.60e9
let rl_ant_rx_coil = -db(s_2_2)
let freq_ghz = real(frequency)/1e9
wrdata rl_rx_coil.dat freq_ghz rl_ant_rx_coil

* without the coil, the pad alone, for the comparison
alter rmatch r = 1e12
sp lin 31 2.30e9 2.60e9
let rl_ant_rx_pad = -db(s_2_2)
let freq_ghz = real(frequency)/1e9
wrdata rl_rx_pad.dat freq_ghz rl_ant_rx_pad
let x = vecmin(rl_ant_rx_pad[10,20])
set rl_ant_rx_nocoil = $&x
alter vmode dc = $&high
sp lin 31 2.30e9 2.60e9
let rl_ant_tx_pad = -db(s_2_2)
let freq_ghz = real(frequency)/1e9
wrdata rl_tx_pad.dat freq_ghz rl_ant_tx_pad
let x = vecmin(rl_ant_tx_pad[10,20])
set rl_ant_tx_nocoil = $&x

let rl_ant = min($rl_ant_tx, $rl_ant_rx)
echo "coil_term_db = $coil_term"
echo "coil_rp_ohm = $coil_rp"
echo "il_tx_db = $il_tx"
echo "il_rx_db = $il_rx"
echo "iso_tx_db = $iso_tx"
echo "rl_ant_db = $&rl_ant"
echo "rl_ant_tx_db = $rl_ant_tx"
echo "rl_ant_rx_db = $rl_ant_rx"
echo "rl_ant_tx_nocoil_db = $rl_ant_tx_nocoil"
echo "rl_ant_rx_nocoil_db = $rl_ant_rx_nocoil"
.endc
.end
