* DPDT transmit/receive switch for two antennas: core and decoder
.subckt dpdt tx ant1 ant2 rx mode sel vdd vss
XDRV mode sel t1 t2 r1 r2 stx srx s1 s2 vdd vss dpdt_driver
XCORE tx ant1 ant2 rx t1 t2 r1 r2 stx srx s1 s2 vdd vss dpdt_core
.ends dpdt
