* DPDT core alone in TX mode: insertion loss TX to either antenna from 2.40 to 2.50 GHz, 50 ohm ports

* controls at the corner's supply, TX to ANT1 first
VDD vdd 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0
VR1 r1 0 0
VR2 r2 0 0
VSTX stx 0 0
VSRX srx 0 {vdd}
VS1 s1 0 0
VS2 s2 0 {vdd}

* ports: 1 TX, 2 ANT1, 3 ANT2, 4 RX
VP1 tx 0 dc 0 ac 1 portnum 1 z0 50
VP2 ant1 0 dc 0 ac 1 portnum 2 z0 50
VP3 ant2 0 dc 0 ac 1 portnum 3 z0 50
VP4 rx 0 dc 0 ac 1 portnum 4 z0 50
XCORE tx ant1 ant2 rx t1 t2 r1 r2 stx srx s1 s2 vdd 0 dpdt_core

.control
set num_threads=1
op
let supply_op = v(vdd)
set supply = $&supply_op
sp lin 11 2.40e9 2.50e9
let il1 = vecmax(-db(s_2_1))
set il1 = $&il1

* TX to ANT2
alter VT1 dc = 0
alter VT2 dc = $supply
alter VS1 dc = $supply
alter VS2 dc = 0
sp lin 11 2.40e9 2.50e9
let il2 = vecmax(-db(s_3_1))

let il1 = $il1
let il = il1
if il2 > il1
  let il = il2
end
let pair = abs(il1 - il2)
echo "il_tx1_db = $&il1"
echo "il_tx2_db = $&il2"
echo "il_tx_pair_db = $&pair"
echo "il_tx_db = $&il"
.endc
.end
