* Well diodes without their series resistance, for the transient decks of the circuit files

.control
* The kit gives pw2dn and ps2dn rs = 900e-12 over an area in um^2, a few picoohm to an inner node
* of about 1e11 S, and Newton stalls there: on the DPDT's circuit files 20 to 27 iterations a
* time point, one point in ten rejected at ff_hot, and a run stopped with a time step too small
* at a pw2dn after a MODE edge. The configuration lists its diodes, by their full instance names,
* in pw2dn_diodes and ps2dn_diodes ([spice] init); a drawn core has none.
if $?pw2dn_diodes
  foreach well $pw2dn_diodes
    altermod $well:diodeint rs=0
  end
end
if $?ps2dn_diodes
  foreach well $ps2dn_diodes
    altermod $well:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
  end
end
.endc
