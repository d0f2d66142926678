* S-parameters from 2.40 to 2.50 GHz in both modes, 50 ohm at the IP's pins, with budget terms
.include circuits/spdt.spice
.include benches/supply.spice
* The drawn core is extracted flat, so the arm-alone budget terms use the schematic arms.
.include circuits/tx_series.spice
.include circuits/rx_series.spice
.include circuits/tx_shunt.spice
.include circuits/rx_shunt.spice

XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500

* ports: 1 TX, 2 ANT, 3 RX; the pad at ANT is switched in for the second return loss
VP1 tx 0 dc 0 ac 1 portnum 1 z0 50
VP2 ant 0 dc 0 ac 1 portnum 2 z0 50
VP3 rx 0 dc 0 ac 1 portnum 3 z0 50
XDUT tx ant rx mode vdd 0 spdt
CPAD ant 0 1e-18

* budget terms: each arm alone, far end grounded
* on series resistance at DC, 1 mA
IRTX 0 rtxa dc 1m
XATXS rtxa 0 vdd vdd 0 tx_series
IRRX 0 rrxa dc 1m
XARXS rrxa 0 vdd vdd 0 rx_series

* on arms at 2.45 GHz
VZTX ztx 0 dc 0 ac 0
XZTXS ztx 0 vdd vdd 0 tx_series
VZRX zrx 0 dc 0 ac 0
XZRXS zrx 0 vdd vdd 0 rx_series

* off arms at 2.45 GHz: TX mode loads TX and ANT, RX mode loads ANT and RX
VYTXSH ytxsh 0 dc 0 ac 0
XYTXSH ytxsh 0 vdd 0 tx_shunt
VYRXS yrxs 0 dc 0 ac 0
XYRXS yrxs 0 0 vdd 0 rx_series
VYTXS ytxs 0 dc 0 ac 0
XYTXS ytxs 0 0 vdd 0 tx_series
VYRXSH yrxsh 0 dc 0 ac 0
XYRXSH yrxsh 0 vdd 0 rx_shunt

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* on resistance at DC
op
let rdc = v(rtxa)/1m
set rdc_tx = $&rdc
let rdc = v(rrxa)/1m
set rdc_rx = $&rdc

* arms alone at 2.45 GHz, one source at a time
alter vztx acmag = 1
ac lin 1 2.45e9 2.45e9
let z = -1/i(vztx)
let zr = real(z)
set zon_tx = $&zr
alter vztx acmag = 0
alter vzrx acmag = 1
ac lin 1 2.45e9 2.45e9
let z = -1/i(vzrx)
let zr = real(z)
set zon_rx = $&zr
alter vzrx acmag = 0
alter vytxsh acmag = 1
ac lin 1 2.45e9 2.45e9
let g = real(-i(vytxsh))
let b = imag(-i(vytxsh))
set g_txsh = $&g
set b_txsh = $&b
alter vytxsh acmag = 0
alter vyrxs acmag = 1
ac lin 1 2.45e9 2.45e9
let g = real(-i(vyrxs))
let b = imag(-i(vyrxs))
set g_rxs = $&g
set b_rxs = $&b
alter vyrxs acmag = 0
alter vytxs acmag = 1
ac lin 1 2.45e9 2.45e9
let g = real(-i(vytxs))
let b = imag(-i(vytxs))
set g_txs = $&g
set b_txs = $&b
alter vytxs acmag = 0
alter vyrxsh acmag = 1
ac lin 1 2.45e9 2.45e9
let g = real(-i(vyrxsh))
let b = imag(-i(vyrxsh))
set g_rxsh = $&g
set b_rxsh = $&b
alter vyrxsh acmag = 0

* TX mode
sp lin 11 2.40e9 2.50e9
let x = vecmax(-db(s_2_1))
set il_tx = $&x
let x = vecmin(-db(s_3_1))
set iso_tx = $&x
let x = vecmin(-db(s_2_2))
set rl_ant_tx = $&x
* full matrix for the Touchstone file, no pad
sp lin 301 1.0e9 4.0e9
wrdata sparam_tx.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
alter cpad c = 100f
sp lin 11 2.40e9 2.50e9
let x = vecmin(-db(s_2_2))
set rl_ant_pad_tx = $&x
alter cpad c = 1e-18

* RX mode
alter vmode dc = 0
sp lin 11 2.40e9 2.50e9
let x = vecmax(-db(s_3_2))
set il_rx = $&x
let x = vecmin(-db(s_2_2))
set rl_ant_rx = $&x
* full matrix for the Touchstone file, no pad
sp lin 301 1.0e9 4.0e9
wrdata sparam_rx.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
alter cpad c = 100f
sp lin 11 2.40e9 2.50e9
let x = vecmin(-db(s_2_2))
set rl_ant_pad_rx = $&x

* budget terms, each as its own loss in a 50 ohm system
let w = 2*pi*2.45e9
let il_tx_ron = 20*log10(1 + $rdc_tx/100)
let il_rx_ron = 20*log10(1 + $rdc_rx/100)
let il_tx_coff = 10*log10(1 + (25*($b_txsh + $b_rxs))^2)
let il_rx_coff = 10*log10(1 + (25*($b_txs + $b_rxsh))^2)
let il_tx_rload = 20*log10(1 + $zon_tx/100) - il_tx_ron + 20*log10(1 + 25*($g_txsh + $g_rxs))
let il_rx_rload = 20*log10(1 + $zon_rx/100) - il_rx_ron + 20*log10(1 + 25*($g_txs + $g_rxsh))
let il_tx_rest = $il_tx - il_tx_ron - il_tx_coff - il_tx_rload
let il_rx_rest = $il_rx - il_rx_ron - il_rx_coff - il_rx_rload
let coff_ant_tx = 1e15*$b_rxs/w
let coff_ant_rx = 1e15*$b_txs/w

echo "il_tx_db = $il_tx"
echo "il_rx_db = $il_rx"
echo "iso_tx_db = $iso_tx"
echo "rl_ant_tx_db = $rl_ant_tx"
echo "rl_ant_rx_db = $rl_ant_rx"
echo "rl_ant_pad_tx_db = $rl_ant_pad_tx"
echo "rl_ant_pad_rx_db = $rl_ant_pad_rx"
echo "ron_tx_ohm = $rdc_tx"
echo "ron_rx_ohm = $rdc_rx"
echo "il_tx_ron_db = $&il_tx_ron"
echo "il_tx_coff_db = $&il_tx_coff"
echo "il_tx_rload_db = $&il_tx_rload"
echo "il_tx_rest_db = $&il_tx_rest"
echo "il_rx_ron_db = $&il_rx_ron"
echo "il_rx_coff_db = $&il_rx_coff"
echo "il_rx_rload_db = $&il_rx_rload"
echo "il_rx_rest_db = $&il_rx_rest"
echo "coff_ant_tx_ff = $&coff_ant_tx"
echo "coff_ant_rx_ff = $&coff_ant_rx"
.endc
.end
