* DPDT RX-mode noise figure at 2.45 GHz: the antenna that sel picks from 50 ohm, RX into a noiseless 50 ohm load
.include circuits/dpdt.spice
.include benches/supply.spice

* 0 for ANT1, 1 for ANT2
.param sel=0

* supply, mode (RX) and SEL
XSUP vdd 0 supply
VMODE modein 0 0
RMODE modein mode 500
VSEL selin 0 {sel*vdd}
RSEL selin sel 500

XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt

* the active antenna from 50 ohm, the idle one into a noiseless 50 ohm; TX held by a noiseless
* 50 ohm, as the PA's output
VANT emf 0 dc 0 ac 1
RS emf active 50
RTX tx 0 50 noisy=0
RIDLE idle 0 50 noisy=0
* the unpicked links are 1 Tohm
RA1 active ant1 {1m + sel*1T} noisy=0
RA2 active ant2 {1m + (1 - sel)*1T} noisy=0
RI1 idle ant1 {1m + (1 - sel)*1T} noisy=0
RI2 idle ant2 {1m + sel*1T} noisy=0

* The load is noiseless, so the figure counts the switch's noise alone. The LNA input model is
* left out because its 50 ohm would add its own noise.
RLOAD rx 0 50 noisy=0
IRX 0 rx dc 0 ac 0

* No KLU here: it breaks .noise.

.control
set num_threads=1

* noise referred to the source EMF against the source resistor's own
noise v(rx) vant lin 1 2.45e9 2.45e9
setplot noise1
let tk = @rs[temp] + 273.15
let f_t = inoise_spectrum^2/(4*1.380649e-23*tk*50)
set tk = "$&tk"
set f_t = "$&f_t"

* transducer gain from ANT, then the output's match for the available gain
ac lin 1 2.45e9 2.45e9
let gain_t = 4*mag(v(rx))^2
set gain_t = "$&gain_t"
alter vant acmag = 0
alter irx acmag = 1
ac lin 1 2.45e9 2.45e9
let zout = 1/(1/v(rx) - 1/50)
let gout = mag((zout - 50)/(zout + 50))
let gain_a = $gain_t/(1 - gout^2)

* A passive network at one temperature has F = 1/GA, so nf_t_db should equal la_rx_db. It reads
* about 0.1 dB low because the kit's nfet_01v8 makes only 0.79 of its resistance's thermal noise at
* Vds = 0, so nf_la_db, from the available loss, is the figure to quote.
let nf_t_db = 10*log10($f_t)
let nf_db = 10*log10(1 + ($tk/290)*($f_t - 1))
let il_db = -10*log10($gain_t)
let la_db = -10*log10(gain_a)
let nf_la_db = 10*log10(1 + ($tk/290)*(1/gain_a - 1))
let rl_rx_db = -20*log10(gout)
let temp_k = $tk
echo "temp_k = $&temp_k"
echo "nf_db = $&nf_db"
echo "nf_t_db = $&nf_t_db"
echo "il_rx_db = $&il_db"
echo "la_rx_db = $&la_db"
echo "nf_la_db = $&nf_la_db"
echo "rl_rx_db = $&rl_rx_db"
.endc
.end
