* Bench supply: VDD through 1 nH and 1 ohm, 100 pF of decoupling outside the IP
.subckt supply vddip vss
VSUP vsrc vss {vdd}
RSUP vsrc n1 1
LSUP n1 vddip 1n
CDEC vddip vss 100p
.ends supply
