* DPDT insertion loss and isolation split into their budget terms
.include circuits/dpdt.spice
.include benches/supply.spice
* The drawn core is extracted flat, so the arm-alone terms use the circuit files' arms.
.include circuits/tx_stack.spice
.include circuits/rx_series.spice
.include circuits/tx_shunt.spice
.include circuits/rx_shunt.spice

* whole DPDT, ports 1 TX, 2 ANT1, 3 ANT2, 4 RX
XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500
VSEL selin 0 0
RSEL selin sel 500
VP1 tx 0 dc 0 ac 1 portnum 1 z0 50
VP2 ant1 0 dc 0 ac 1 portnum 2 z0 50
VP3 ant2 0 dc 0 ac 1 portnum 3 z0 50
VP4 rx 0 dc 0 ac 1 portnum 4 z0 50
XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt

* arms alone on their own ideal supply
* The port sources drive during the ac runs too, so a shared VDD would carry their current
* into the arms' DNW ties.
VDDA vdda 0 {vdd}

* on resistance at DC, 1 mA
IRTS 0 rts dc 1m
XRTS rts 0 vdda vdda 0 tx_stack
IRRS 0 rrs dc 1m
XRRS rrs 0 vdda vdda 0 rx_series
IRTSH 0 rtsh dc 1m
XRTSH rtsh vdda vdda 0 tx_shunt
IRRSH 0 rrsh dc 1m
XRRSH rrsh vdda vdda 0 rx_shunt

* on series arms at 2.45 GHz, far end grounded
VZTS zts 0 dc 0 ac 0
XZTS zts 0 vdda vdda 0 tx_stack
VZRS zrs 0 dc 0 ac 0
XZRS zrs 0 vdda vdda 0 rx_series

* off arms at 2.45 GHz, far end grounded
* In TX mode TX sees the idle TX stack's TX end and the active antenna its RX stack's ANT end;
* in RX mode the active antenna sees its TX stack's ANT end and RX the idle RX stack's RX end.
VYTSA ytsa 0 dc 0 ac 0
XYTSA ytsa 0 0 vdda 0 tx_stack
VYTSB ytsb 0 dc 0 ac 0
XYTSB 0 ytsb 0 vdda 0 tx_stack
VYRSA yrsa 0 dc 0 ac 0
XYRSA yrsa 0 0 vdda 0 rx_series
VYRSB yrsb 0 dc 0 ac 0
XYRSB 0 yrsb 0 vdda 0 rx_series
VYTSH ytsh 0 dc 0 ac 0
XYTSH ytsh 0 vdda 0 tx_shunt
VYRSH yrsh 0 dc 0 ac 0
XYRSH yrsh 0 vdda 0 rx_shunt

* RF holds, l = 1 at TX and each antenna and l = 4.5 at RX
* These copy the core's own holds, which are no arm file: keep them in step with
* circuits/dpdt_core.spice.
VYHA yha 0 dc 0 ac 0
XYHA yha 0 0 sky130_fd_pr__res_high_po_0p35 l=1
VYHR yhr 0 dc 0 ac 0
XYHR yhr 0 0 sky130_fd_pr__res_high_po_0p35 l=4.5

* off series arms' transfer admittance, the TX or ANT end driven, the far end grounded
VXTA xta 0 dc 0 ac 0
VXTB xtb 0 0
XXTS xta xtb 0 vdda 0 tx_stack
VXRA xra 0 dc 0 ac 0
VXRB xrb 0 0
XXRS xra xrb 0 vdda 0 rx_series

* The off stacks' bias moves with the operating point's tolerance, and with the default
* tolerances an arm's admittance moves by 0.2 % with the rest of the deck.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
let high = @vmode[dc]

* on resistance at DC
op
let r = v(rts)/1m
set ron_ts = $&r
let r = v(rrs)/1m
set ron_rs = $&r
let r = v(rtsh)/1m
set ron_tsh = $&r
let r = v(rrsh)/1m
set ron_rsh = $&r

* on series arms at 2.45 GHz
alter vzts acmag = 1
ac lin 1 2.45e9 2.45e9
let z = real(-1/i(vzts))
set zon_ts = $&z
alter vzts acmag = 0
alter vzrs acmag = 1
ac lin 1 2.45e9 2.45e9
let z = real(-1/i(vzrs))
set zon_rs = $&z
alter vzrs acmag = 0

* off arms and holds at 2.45 GHz
alter vytsa acmag = 1
ac lin 1 2.45e9 2.45e9
let g = real(-i(vytsa))
let b = imag(-i(vytsa))
set g_tsa = $&g
set b_tsa = $&b
alter vytsa acmag = 0
alter vytsb acmag = 1
ac lin 1 2.45e9 2.45e9
let g = real(-i(vytsb))
let b = imag(-i(vytsb))
set g_tsb = $&g
set b_tsb = $&b
alter vytsb acmag = 0
alter vyrsa acmag = 1
ac lin 1 2.45e9 2.45e9
let g = real(-i(vyrsa))
let b = imag(-i(vyrsa))
set g_rsa = $&g
set b_rsa = $&b
alter vyrsa acmag = 0
alter vyrsb acmag = 1
ac lin 1 2.45e9 2.45e9
let g = real(-i(vyrsb))
let b = imag(-i(vyrsb))
set g_rsb = $&g
set b_rsb = $&b
alter vyrsb acmag = 0
alter vytsh acmag = 1
ac lin 1 2.45e9 2.45e9
let g = real(-i(vytsh))
let b = imag(-i(vytsh))
set g_tsh = $&g
set b_tsh = $&b
alter vytsh acmag = 0
alter vyrsh acmag = 1
ac lin 1 2.45e9 2.45e9
let g = real(-i(vyrsh))
let b = imag(-i(vyrsh))
set g_rsh = $&g
set b_rsh = $&b
alter vyrsh acmag = 0
alter vyha acmag = 1
ac lin 1 2.45e9 2.45e9
let g = real(-i(vyha))
set g_ha = $&g
alter vyha acmag = 0
alter vyhr acmag = 1
ac lin 1 2.45e9 2.45e9
let g = real(-i(vyhr))
set g_hr = $&g
alter vyhr acmag = 0

* off series arms' transfer admittance at 2.50 GHz, the band's worst point for a capacitive leak
alter vxta acmag = 1
ac lin 1 2.50e9 2.50e9
let y = mag(i(vxtb))
set y_ts = $&y
alter vxta acmag = 0
alter vxra acmag = 1
ac lin 1 2.50e9 2.50e9
let y = mag(i(vxrb))
set y_rs = $&y
alter vxra acmag = 0

* tx1: TX to ANT1, ANT2 idle
sp lin 11 2.40e9 2.50e9
let x = vecmax(-db(s_2_1))
set il_tx1 = $&x
let x = vecmin(-db(s_4_1))
set iso_tx1 = $&x
let x = -db(s_4_1[10])
set iso_tx1_top = $&x
let x = vecmin(-db(s_3_1))
set ant_iso_tx1 = $&x
let x = -db(s_3_1[10])
set ant_iso_tx1_top = $&x

* tx2: TX to ANT2, ANT1 idle
alter vsel dc = $&high
sp lin 11 2.40e9 2.50e9
let x = vecmax(-db(s_3_1))
set il_tx2 = $&x
let x = vecmin(-db(s_4_1))
set iso_tx2 = $&x
let x = -db(s_4_1[10])
set iso_tx2_top = $&x
let x = vecmin(-db(s_2_1))
set ant_iso_tx2 = $&x
let x = -db(s_2_1[10])
set ant_iso_tx2_top = $&x

* rx2: ANT2 to RX, ANT1 idle
alter vmode dc = 0
sp lin 11 2.40e9 2.50e9
let x = vecmax(-db(s_4_3))
set il_rx2 = $&x
let x = vecmin(-db(s_2_3))
set ant_iso_rx2 = $&x
let x = -db(s_2_3[10])
set ant_iso_rx2_top = $&x

* rx1: ANT1 to RX, ANT2 idle
alter vsel dc = 0
sp lin 11 2.40e9 2.50e9
let x = vecmax(-db(s_4_2))
set il_rx1 = $&x
let x = vecmin(-db(s_3_2))
set ant_iso_rx1 = $&x
let x = -db(s_3_2[10])
set ant_iso_rx1_top = $&x

* insertion loss terms, each as its own loss in a 50 ohm system
let il_tx_ron = 20*log10(1 + $ron_ts/100)
let il_rx_ron = 20*log10(1 + $ron_rs/100)
let b_tx = $b_tsa + $b_tsh + $b_rsa + $b_tsh
let b_rx = $b_tsb + $b_tsh + $b_rsb + $b_rsh
let g_tx = $g_tsa + $g_tsh + $g_rsa + $g_tsh
let g_rx = $g_tsb + $g_tsh + $g_rsb + $g_rsh
let il_tx_coff = 10*log10(1 + (25*b_tx)^2)
let il_rx_coff = 10*log10(1 + (25*b_rx)^2)
let il_tx_rload_on = 20*log10(1 + $zon_ts/100) - il_tx_ron
let il_rx_rload_on = 20*log10(1 + $zon_rs/100) - il_rx_ron
let il_tx_rload_off = 20*log10(1 + 25*g_tx)
let il_rx_rload_off = 20*log10(1 + 25*g_rx)
let il_tx_rload = il_tx_rload_on + il_tx_rload_off
let il_rx_rload = il_rx_rload_on + il_rx_rload_off
let il_tx_hold = 20*log10(1 + 25*2*$g_ha)
let il_rx_hold = 20*log10(1 + 25*($g_ha + $g_hr))
let il_tx_terms = il_tx_ron + il_tx_coff + il_tx_rload + il_tx_hold
let il_rx_terms = il_rx_ron + il_rx_coff + il_rx_rload + il_rx_hold
let il_tx1_rest = $il_tx1 - il_tx_terms
let il_tx2_rest = $il_tx2 - il_tx_terms
let il_rx1_rest = $il_rx1 - il_rx_terms
let il_rx2_rest = $il_rx2 - il_rx_terms
let w = 2*pi*2.45e9
let c_tx = 1e15*b_tx/w
let c_rx = 1e15*b_rx/w
let r_hold_ant = 1/$g_ha
let r_hold_rx = 1/$g_hr
let g_off_tx_stack = 1e6*$g_tsa
let g_off_rx_series = 1e6*$g_rsa
let g_off_tx_shunt = 1e6*$g_tsh
let g_off_rx_shunt = 1e6*$g_rsh

* isolation terms in dB, each against 50 ohm
* TX to RX: the active antenna's off RX stack into the on RX shunt
* to the idle antenna: its off TX stack (TX states) or RX stack (RX states) into its on shunt
let w = 2*pi*2.50e9
let c_ts = 1e15*$y_ts/w
let c_rs = 1e15*$y_rs/w
let iso_tx_series = -20*log10($y_rs*50)
let iso_tx_shunt = 20*log10(1 + 50/$ron_rsh)
let ant_iso_tx_series = -20*log10($y_ts*50)
* the RX stack is reciprocal, so it passes the same from RX to an antenna
let ant_iso_rx_series = iso_tx_series
let ant_iso_shunt = 20*log10(1 + 50/$ron_tsh)
let iso_tx1_rest = $iso_tx1_top - iso_tx_series - iso_tx_shunt
let iso_tx2_rest = $iso_tx2_top - iso_tx_series - iso_tx_shunt
let ant_iso_tx1_rest = $ant_iso_tx1_top - ant_iso_tx_series - ant_iso_shunt
let ant_iso_tx2_rest = $ant_iso_tx2_top - ant_iso_tx_series - ant_iso_shunt
let ant_iso_rx1_rest = $ant_iso_rx1_top - ant_iso_rx_series - ant_iso_shunt
let ant_iso_rx2_rest = $ant_iso_rx2_top - ant_iso_rx_series - ant_iso_shunt

echo "il_tx1_db = $il_tx1"
echo "il_tx2_db = $il_tx2"
echo "ron_tx_stack_ohm = $ron_ts"
echo "il_tx_ron_db = $&il_tx_ron"
echo "coff_tx_ff = $&c_tx"
echo "il_tx_coff_db = $&il_tx_coff"
echo "il_tx_rload_db = $&il_tx_rload"
echo "il_tx_rload_on_db = $&il_tx_rload_on"
echo "il_tx_rload_off_db = $&il_tx_rload_off"
echo "r_hold_ant_ohm = $&r_hold_ant"
echo "il_tx_hold_db = $&il_tx_hold"
echo "il_tx1_rest_db = $&il_tx1_rest"
echo "il_tx2_rest_db = $&il_tx2_rest"

echo "il_rx1_db = $il_rx1"
echo "il_rx2_db = $il_rx2"
echo "ron_rx_series_ohm = $ron_rs"
echo "il_rx_ron_db = $&il_rx_ron"
echo "coff_rx_ff = $&c_rx"
echo "il_rx_coff_db = $&il_rx_coff"
echo "il_rx_rload_db = $&il_rx_rload"
echo "il_rx_rload_on_db = $&il_rx_rload_on"
echo "il_rx_rload_off_db = $&il_rx_rload_off"
echo "r_hold_rx_ohm = $&r_hold_rx"
echo "il_rx_hold_db = $&il_rx_hold"
echo "il_rx1_rest_db = $&il_rx1_rest"
echo "il_rx2_rest_db = $&il_rx2_rest"
echo "g_off_tx_stack_us = $&g_off_tx_stack"
echo "g_off_rx_series_us = $&g_off_rx_series"
echo "g_off_tx_shunt_us = $&g_off_tx_shunt"
echo "g_off_rx_shunt_us = $&g_off_rx_shunt"

echo "iso_tx1_db = $iso_tx1"
echo "iso_tx2_db = $iso_tx2"
echo "iso_tx1_top_db = $iso_tx1_top"
echo "iso_tx2_top_db = $iso_tx2_top"
echo "c_rx_series_ff = $&c_rs"
echo "iso_tx_series_db = $&iso_tx_series"
echo "ron_rx_shunt_ohm = $ron_rsh"
echo "iso_tx_shunt_db = $&iso_tx_shunt"
echo "iso_tx1_rest_db = $&iso_tx1_rest"
echo "iso_tx2_rest_db = $&iso_tx2_rest"

echo "ant_iso_tx1_db = $ant_iso_tx1"
echo "ant_iso_tx2_db = $ant_iso_tx2"
echo "ant_iso_rx1_db = $ant_iso_rx1"
echo "ant_iso_rx2_db = $ant_iso_rx2"
echo "ant_iso_tx1_top_db = $ant_iso_tx1_top"
echo "ant_iso_tx2_top_db = $ant_iso_tx2_top"
echo "ant_iso_rx1_top_db = $ant_iso_rx1_top"
echo "ant_iso_rx2_top_db = $ant_iso_rx2_top"
echo "c_tx_stack_ff = $&c_ts"
echo "ant_iso_tx_series_db = $&ant_iso_tx_series"
echo "ant_iso_rx_series_db = $&ant_iso_rx_series"
echo "ron_ant_shunt_ohm = $ron_tsh"
echo "ant_iso_shunt_db = $&ant_iso_shunt"
echo "ant_iso_tx1_rest_db = $&ant_iso_tx1_rest"
echo "ant_iso_tx2_rest_db = $&ant_iso_tx2_rest"
echo "ant_iso_rx1_rest_db = $&ant_iso_rx1_rest"
echo "ant_iso_rx2_rest_db = $&ant_iso_rx2_rest"
.endc
.end
