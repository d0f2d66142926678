* DPDT 2nd and 3rd harmonics at the active antenna in both TX states with 15 dBm available at TX, 2.45 GHz
.include circuits/dpdt.spice
.include benches/lna_input.spice
.include benches/supply.spice

* 15 dBm available: EMF peak 3.5566 V, on after a 5 ns ramp
.param fc=2.45e9 aemf=3.5566

* supply, mode (TX) and SEL
XSUP vdd 0 supply
VMODE modein 0 {vdd}
RMODE modein mode 500
VSEL selin 0 0
RSEL selin sel 500
VSTATE state 0 0

XDUT tx ant1 ant2 rx mode sel vdd 0 dpdt

VRAMP ramp 0 PWL(0 0 5n 1)
BEMF emf 0 V = aemf*v(ramp)*sin(2*pi*fc*time)
RSRC emf tx 50
CPAD1 ant1 0 100f
RANT1 ant1 0 50
CPAD2 ant2 0 100f
RANT2 ant2 0 50
XLNA rx 0 lna_input
BANT ant 0 V = (1 - v(state))*v(ant1) + v(state)*v(ant2)

.save v(ant)

* KLU, as in the SPDT's benches, for the drawn core's dense matrix
.options klu

.control
set num_threads=1
let high = @vmode[dc]
set high = "$&high"
foreach state 1 2
if $state eq 2
  alter vsel dc = $high
  alter vstate dc = 1
end

* 100 periods: the 5 ns ramp, 68 periods for the body bias to settle, 20 periods of DFT
tran 5.1020408163p 40.81632653n 0 5.1020408163p

let ran_to_stop = time[length(time) - 1] ge 40.8163e-9
if ran_to_stop eq 0
  echo "dpdt_harmonics: the transient stopped short of 40.8 ns"
  quit 1
end

* 80 samples a period, so the mean over the last 1600 samples is an exact DFT of 20 periods
linearize
let last = length(time) - 2
let first = last - 1599
set first = "$&first"
set last = "$&last"
let t = time[$first,$last]
let vant = v(ant)[$first,$last]
let fc = 2.45e9

let c1 = mean(vant*cos(2*pi*fc*t))
let s1 = mean(vant*sin(2*pi*fc*t))
let c2 = mean(vant*cos(4*pi*fc*t))
let s2 = mean(vant*sin(4*pi*fc*t))
let c3 = mean(vant*cos(6*pi*fc*t))
let s3 = mean(vant*sin(6*pi*fc*t))

* peak amplitudes into 50 ohm, in dBm
let a1 = 2*sqrt(c1^2 + s1^2)
let a2 = 2*sqrt(c2^2 + s2^2)
let a3 = 2*sqrt(c3^2 + s3^2)
let fund_ant_dbm = 10*log10(a1^2/100/1e-3)
let h2_ant_dbm = 10*log10(a2^2/100/1e-3)
let h3_ant_dbm = 10*log10(a3^2/100/1e-3)
let h2_dbc = h2_ant_dbm - fund_ant_dbm
let h3_dbc = h3_ant_dbm - fund_ant_dbm
let gain_db = fund_ant_dbm - 15

echo "fund_tx{$state}_dbm = $&fund_ant_dbm"
echo "gain_15dbm_tx{$state}_db = $&gain_db"
echo "h2_tx{$state}_dbm = $&h2_ant_dbm"
echo "h3_tx{$state}_dbm = $&h3_ant_dbm"
echo "h2_tx{$state}_dbc = $&h2_dbc"
echo "h3_tx{$state}_dbc = $&h3_dbc"
end
.endc
.end
