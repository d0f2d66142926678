* Switch core alone in TX mode: insertion loss TX to ANT from 2.40 to 2.50 GHz, 50 ohm ports

* controls at the corner's supply, TX mode
VDD vdd 0 {vdd}
VC vc 0 {vdd}
VCB vcb 0 0

* ports: 1 TX, 2 ANT, 3 RX
VP1 tx 0 dc 0 ac 1 portnum 1 z0 50
VP2 ant 0 dc 0 ac 1 portnum 2 z0 50
VP3 rx 0 dc 0 ac 1 portnum 3 z0 50
XCORE tx ant rx vc vcb vdd 0 sw_core

.control
set num_threads=1
sp lin 11 2.40e9 2.50e9
let il = vecmax(-db(s_2_1))
echo "il_tx_db = $&il"
.endc
.end
