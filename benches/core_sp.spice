* Switch core alone: S-parameters at 2.45 GHz in both modes, for the model's gains

* controls at the corner's supply; txmode 1 is TX, 0 is RX
.param txmode=1
VDD vdd 0 {vdd}
VC vc 0 {vdd*txmode}
VCB vcb 0 {vdd*(1 - txmode)}

* ports: 1 TX, 2 ANT, 3 RX
VP1 tx 0 dc 0 ac 1 portnum 1 z0 50
VP2 ant 0 dc 0 ac 1 portnum 2 z0 50
VP3 rx 0 dc 0 ac 1 portnum 3 z0 50
XCORE tx ant rx vc vcb vdd 0 sw_core

* Voltage gain from a 50 ohm source's EMF to the 50 ohm load is |S|/2; the middle point is 2.45 GHz.
.control
set num_threads=1
sp lin 3 2.44e9 2.46e9
let g_tx_on = mag(s_2_1[1])/2
let g_rx_off = mag(s_3_2[1])/2
let g_iso_tx = mag(s_3_1[1])/2
echo "core_sp tx $&g_tx_on $&g_rx_off $&g_iso_tx"

alterparam txmode=0
reset
sp lin 3 2.44e9 2.46e9
let g_tx_off = mag(s_2_1[1])/2
let g_rx_on = mag(s_3_2[1])/2
let g_iso_rx = mag(s_3_1[1])/2
echo "core_sp rx $&g_tx_off $&g_rx_on $&g_iso_rx"
.endc
.end
