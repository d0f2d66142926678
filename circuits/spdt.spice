* SPDT transmit/receive switch: core and control driver
.subckt spdt tx ant rx mode vdd vss
XDRV mode vc vcb vdd vss ctrl_driver
XCORE tx ant rx vc vcb vdd vss sw_core
.ends spdt
