* Antenna-port match: the kit's coil from the port to VSS, with a MIM capacitor to tune the port
.subckt ant_match ant vss wmim=11 rs_rise=0
* ind_05_125: 6.7 nH, Q 13 at 2.45 GHz, Rp about 1.35 kohm, so 0.16 dB at a 50 ohm node. It
* resonates 0.63 pF. ind_03_90 would cost 0.78 dB and ind_05_220 resonates only 0.22 pF.
* Centre tap open, since the model's two halves have no mutual coupling.
* Its 3.55 ohm of series resistance is also the port's DC and ESD path to VSS.
XCOIL ant coil_b ct vss sky130_fd_pr__ind_05_125

* The coil models have no temperature coefficient, so a hot run raises the series resistance
* here by rs_rise times 3.55 ohm (0.23 at 85 C). It is 0 at every sign-off corner.
RRISE coil_b vss {1e-6 + rs_rise*3.55}

* tuning capacitor, 2 fF/um2 and +-11 % over the cap corners, the plate with the best return loss
* at the worst corner: the SPDT's ANT carries about 0.38 pF of its own with the pad and takes
* wmim = 11 um (0.25 pF); the DPDT's antennas carry about 0.6 pF and take wmim = 3.5 um (27 fF)
XCM ant vss sky130_fd_pr__cap_mim_m3_1 w={wmim} l={wmim}
.ends ant_match
