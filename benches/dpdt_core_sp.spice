* DPDT core alone: S-parameters at 2.45 GHz in all four states, for the envelope model's gains

* enables at DC, set per state below
VDD vdd 0 {vdd}
VT1 t1 0 0
VT2 t2 0 0
VR1 r1 0 0
VR2 r2 0 0
VSTX stx 0 0
VSRX srx 0 0
VS1 s1 0 0
VS2 s2 0 0

* ports: 1 TX, 2 ANT1, 3 ANT2, 4 RX
VP1 tx 0 dc 0 ac 1 portnum 1 z0 50
VP2 ant1 0 dc 0 ac 1 portnum 2 z0 50
VP3 ant2 0 dc 0 ac 1 portnum 3 z0 50
VP4 rx 0 dc 0 ac 1 portnum 4 z0 50
XCORE tx ant1 ant2 rx t1 t2 r1 r2 stx srx s1 s2 vdd 0 dpdt_core

* Voltage gain from a 50 ohm source's EMF to a 50 ohm load is |S|/2; the middle point is 2.45 GHz.
* Each state prints TX-ANT1, TX-ANT2, ANT1-RX, ANT2-RX, TX-RX and ANT1-ANT2, in that order.
.control
set num_threads=1
let high = @vdd[dc]

* tx1
alter vt1 dc = $&high
alter vsrx dc = $&high
alter vs2 dc = $&high
sp lin 3 2.44e9 2.46e9
let g1 = mag(s_2_1[1])/2
let g2 = mag(s_3_1[1])/2
let g3 = mag(s_4_2[1])/2
let g4 = mag(s_4_3[1])/2
let g5 = mag(s_4_1[1])/2
let g6 = mag(s_3_2[1])/2
echo "dpdt_core_sp tx1 $&g1 $&g2 $&g3 $&g4 $&g5 $&g6"

* tx2
alter vt1 dc = 0
alter vs2 dc = 0
alter vt2 dc = $&high
alter vs1 dc = $&high
sp lin 3 2.44e9 2.46e9
let g1 = mag(s_2_1[1])/2
let g2 = mag(s_3_1[1])/2
let g3 = mag(s_4_2[1])/2
let g4 = mag(s_4_3[1])/2
let g5 = mag(s_4_1[1])/2
let g6 = mag(s_3_2[1])/2
echo "dpdt_core_sp tx2 $&g1 $&g2 $&g3 $&g4 $&g5 $&g6"

* rx1
alter vt2 dc = 0
alter vsrx dc = 0
alter vs1 dc = 0
alter vr1 dc = $&high
alter vstx dc = $&high
alter vs2 dc = $&high
sp lin 3 2.44e9 2.46e9
let g1 = mag(s_2_1[1])/2
let g2 = mag(s_3_1[1])/2
let g3 = mag(s_4_2[1])/2
let g4 = mag(s_4_3[1])/2
let g5 = mag(s_4_1[1])/2
let g6 = mag(s_3_2[1])/2
echo "dpdt_core_sp rx1 $&g1 $&g2 $&g3 $&g4 $&g5 $&g6"

* rx2
alter vr1 dc = 0
alter vs2 dc = 0
alter vr2 dc = $&high
alter vs1 dc = $&high
sp lin 3 2.44e9 2.46e9
let g1 = mag(s_2_1[1])/2
let g2 = mag(s_3_1[1])/2
let g3 = mag(s_4_2[1])/2
let g4 = mag(s_4_3[1])/2
let g5 = mag(s_4_1[1])/2
let g6 = mag(s_3_2[1])/2
echo "dpdt_core_sp rx2 $&g1 $&g2 $&g3 $&g4 $&g5 $&g6"
.endc
.end
