* RX series stack, off, across a 50 ohm source at 20 dBm and 2.45 GHz: cost of one large-signal run
.param fc=2.45e9 pav=20

* EMF peak for the available power, 50 ohm load at the stack's ANT end
VSRC emf 0 SIN(0 {sqrt(0.4*pow(10, pav/10))} {fc})
RSRC emf a 50
RLOAD a 0 50

VDD vdd 0 {vdd}
XDUT a 0 0 vdd 0 rx_series

.save v(a) v(xdut.n1) v(xdut.n2)

.control
set num_threads=1
tran 5.1020408163p 200n 0 5.1020408163p
meas tran a_peak max v(a) from=190n to=200n
meas tran n1_peak max v(xdut.n1) from=190n to=200n
meas tran n2_peak max v(xdut.n2) from=190n to=200n
rusage trantime tranpoints tranaccepted tranrejected
.endc
.end
