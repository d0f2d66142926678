* LNA input model: series RLC resonant at 2.45 GHz, 50 ohm at resonance
.subckt lna_input in vss
LLNA in n1 14.07n
CLNA n1 n2 300f
RLNA n2 vss 50
.ends lna_input
