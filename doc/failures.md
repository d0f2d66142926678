# Design failures

Each failure met while building the switch, with its cause and the fix that stands. Circuit
failures come first, then those of the benches and the measurement code.

## Circuits

**Control driver broke after it made, on both edges (first cut).** At ff_hot the period-averaged
gap at the switch gates was -2.8 ns on the rising MODE edge and -2.9 ns on the falling one, and
-4.5 / -4.8 ns at the crossing ff, 1.98 V, 85 C, res high. Cause: about 20 kohm into the 75 fF of
the output inverter's gates gave only 1 ns of turn-on delay, while a gate being turned off takes
3 to 6 ns to fall below 0.3 V behind its own gate resistor. Fix: larger delay resistors, output
inverters with a low trip point (N three and two times P), and more gate capacitance on the delay
nodes.

**Control driver still made first on the RX-to-TX edge at the crossing (second cut).** With both delay
resistors at 60 kohm the gap was -0.67 ns at ff, 1.98 V, 85 C, res high. Cause: the vc delay node
carries about 65 fF against 140 fF on the vcb delay node, so equal resistors gave unequal delays.
Fix: XR1 raised to 110 kohm and XR3 set to 58 kohm. The gaps are now 2.2 to 5.4 ns over the corners
and crossings run, and the switching time stays under 14 ns.

**DC of the DC-blocked RF nodes missed its 50 mV on the drawn core.** The dcbias bench (15 dBm in
TX mode, 5 pF blocks at TX and ANT) read +15 mV at tt on the circuit files, but -81 mV (tt),
-73 mV (ss_hot), -127 mV (ss_cold) and -28 mV (ff_hot) on the drawn core's merged extraction.
Cause: the off stacks rectify. Their inner nodes sit at -0.12 to -0.19 V at 15 dBm, and the first
devices pull current out of TX and ANT, which only the hold resistors return. The drawn core adds
wiring capacitance to the gates and keeps Magic's linear well capacitors, which are two to four
times smaller than the kit's junctions: the diode form of the same extraction reads -42 mV at tt.
Six holding networks were tried on the extracted core (`signoff sim` of a copy of the dcbias
deck, worst of TX and ANT, in mV):

| holding network | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| RF holds 20 kohm, a hold across each off device 20 kohm (first cut) | 81.0 | 72.9 | 127.4 | 27.9 |
| RF holds 10 kohm | 49.6 | 50.3 | 60.2 | 13.9 |
| RF holds 10 kohm, holds across devices 10 kohm | 64.1 | | 97.7 | |
| RF holds 6.7 kohm | | | 52.0 | |
| RF holds 5 kohm (kept) | 39.3 | 33.4 | 45.7 | 17.8 |
| inner nodes held to VSS by 20 kohm, RF holds 20 kohm | 49.3 | 41.6 | 89.1 | 1.7 |
| inner nodes held to VSS by 20 kohm, RF holds 10 kohm | 40.4 | 33.1 | 67.4 | 2.2 |

Lower holds across the devices made it worse, because they tie the RF nodes harder to the
negative inner nodes, and holding the inner nodes to VSS helped at three corners but not at
ss_cold. Fix: the RF holds are 5 kohm (4.5 um), which meets the row at every corner (45.7 mV at
ss_cold) for about 0.1 dB more insertion loss in each mode.

**The DC of the DC-blocked RF nodes read the simulator's error (dc_rf).** The same commit read
45.6 mV at ss_cold in one clean clone and 43.33 mV in another, while every other figure agreed to
four digits. The dcbias bench was run at ss_cold on the drawn core with the simulator's step and
tolerance changed, `signoff sim` of copies of the deck, one thread each:

| reltol | step | dc_rf at ss_cold | run |
|---|---|---|---|
| 1e-3 (the default) | 5.10 ps (1/80 period) | 45.6 mV | 126 s |
| 1e-3 | 2.55 ps | 19.7 mV | 1715 s |
| 1e-4 | 5.10 ps | 1.55 mV | 147 s |
| 1e-5 (kept) | 5.10 ps | 0.835 mV | 109 s |
| 1e-6 | 2.55 ps | 0.787 mV | 638 s |

With reltol 1e-4 or 1e-5 at 2.55 ps the runs had not finished after 80 minutes and were stopped.
Cause: Newton's current tolerance is reltol times the largest current at a node, tens of mA of
RF current at 15 dBm, far above the few uA of DC that a 5 kohm hold carries. The error adds up at
every time point, and a node held only through 5 pF and its hold reads it as DC. The two windows
of the bench agreed within 0.06 mV at every setting, so the settling check could not see it.
Fix: the dcbias decks run with reltol 1e-5. The figure then moves by 0.05 mV when the step halves
and reltol tightens tenfold, against the 0.5 mV asked, and the run is no slower. At tt it reads
3.77 mV where it read 39.3 mV. Note that the holding-network trials of the drawn core above were
all made at the default tolerance, so their figures, and the reason the RF holds went from
20 kohm to 5 kohm, are mostly numerical. The SPDT's holds stay at 5 kohm, which costs about
0.04 dB a node; the DPDT's holds keep the same sizing by width (about 2 kohm) and read 11 mV worst
at the converged tolerance.

**The DPDT decoder's gap was 1.48 ns at ff_hot (first cut).** The shunt enables turned on about
1.5 ns before the series enables, so on every move the shunts made first. Fix: the shunt delay
resistors went from l = 110 to l = 140 um, which puts them about 1 ns after the series arms; no
shunt that a move turns on lies on its new path, so switching does not slow.

**The DPDT's switching time was 16.0 ns at ss_cold** with the series delay resistors at l = 60 um.
Fix: l = 52 um gives 14.5 ns with the gap at ff_hot still 2.05 ns. With MODE's input on top of
the NAND stacks, moves of MODE alone turned on 0.3 to 0.4 ns before moves of SEL, because the
input at the bottom must also drain the middle node; SEL's input went on top, which took the
slowest move from 14.56 to 14.44 ns.

**An HBM strike of 2 kV at the antenna puts the devices over their 1.8 V rating (estimate).**
With the coil alone at ANT (`make hbm`, tt, extracted core with the schematic match) a +2 kV strike
lifts ANT to 5.24 V, and the SPDT's TX series device sees 4.76 V Vds with the chip off. A -2 kV
strike turns on every device whose gate sits at 0 V, and the shunts then take up to 3.25 V. The
datasheet's stack of three diodes each way holds ANT to 2.95 V, which still leaves the TX series
device at 2.95 V. The DPDT is alike: 4.37 V Vgd at ANT1's first shunt device with the coil and
2.46 V with the diodes, the chip off. Cause: the coil's 3.55 ohm carries the whole 1.29 A
(4.6 V), and any clamp must leave alone the 2.4 V peak that ANT reaches at 15 dBm into a 3:1
antenna, while the SPDT's TX series arm is one device and the stacks share a 10 ns edge
unevenly. Fix: none yet. The kit's models are not made for ESD currents, so the figures may be
far from what silicon does. A clamp beside the coil (the diode stack and the coil together), a
lower-resistance DC path at the pin and a stacked SPDT TX series arm are the choices to study
(doc/ruggedness.md).

**A MODE edge with the PA left on at 15 dBm puts the SPDT's TX series device over its 1.8 V
rating.** Found by a run outside the committed benches (extracted spdt, TX from a DC-blocked 50 ohm
source); benches/hotswitch.spice reads only the LNA input, so it never showed this. Cause: in the
break-before-make gap both TX arms are off, the PA sees an open, and the TX series arm is a single
device. Fix: none in the circuit, since no row covers hot switching; the datasheet says to turn the
PA off across every MODE edge (Design review, D1).

## Layout

**Driver LVS failed after its resistors were folded.** The delay resistors were split into 22 um
segments to fit under the transistor rows, and each segment was shortened to make up for the extra
end resistance. LVS compares the summed length within 1 %, and XR1 came to 107.9 um against 110
(1.9 %). Fix: the segments keep equal shares of the schematic's length (XR1 five of 22 um, XR3 three
of 19.33 um). The extra ends add about 2 % of resistance, which the extracted netlist carries into
every row.

**Core DRC failed on the implant next to the hold resistors (rpm.1a).** A plate's hold resistor
to VSS started 0.6 um from the vertical resistor that holds the stack's device across the same
plate, and the KLayout deck merged the two implant regions into a sliver under its 1.27 um width.
Fix: a plate's hold resistor starts 0.5 um further out than the rest of the bank.

**The planted RX series fault shorted RX to a DNW tie in the drawn core.** With the third RX
series device at W 40 um (1 um fingers), its plates grew towards the device, and the RX plate's
metal2 reached over the folded DNW tie of the device above and over its DNW tap. LVS found RX on
two extra resistor ends, and DRC a metal2 spacing error. Fix: a plate keeps at least 3.15 um from a
device's centre however narrow the fingers are, and its reach into the bank stops short of the
bank's lowest row. The faulted core now draws clean and LVS matches the faulted circuit file.

**Shorter holds across the devices broke the core's LVS.** In trials of the holding networks
above, holds across the devices of 9 and 4.5 um left their terminals short of the plates, which
the drawing reached only at the 19 um length, and LVS found the ports without their resistor ends.
Fix: none in the kept core, whose holds across the devices keep 19 um. A metal2 strip from each
terminal to its plate drew clean in one trial and can be added when shorter holds are needed.

**The diode form of the extracted core stopped at ff_hot.** With Magic's well capacitors replaced
by the kit's pw2dn and ps2dn, the p1db run at ff_hot stopped with a time step too small at the RX
shunt's drain in the 24.5 dBm step, after 24.0 dBm had passed without 1 dB of compression. It
stopped at the same time point with the default options, with `method=gear` and with
`reltol=1e-4`, with the RF holds at 20 and at 10 kohm. Cause: not found; the well-diode settings
of the p1db deck (rs = 0, fc = 0.9) were applied. Fix: none yet. The comparison at ff_hot is
recorded as a bound (above 24.0 dBm), and the judged form, Magic's, runs through.

**The top cell failed met3.6 at the driver's vcb pin.** The via2 and via3 stacked there left a
metal3 pad of less than 0.24 um², because nothing else on metal3 touches that point. Fix: a
0.6 um square of metal3 is painted over the stack.

**A long-channel TX series device broke the core's LVS.** With the TX series device at L 1.5 um
the drawing still placed its source and drain strips at a pitch of L + 0.33 um, which holds only
for the minimum gate length. The kit's generator draws the fingers at L + 0.29 um once L is
0.19 um or more, so the outer strips slid off their contacts and the gate ring's ends landed on
the body ring. LVS found the gate shorted to the body and 16 devices in place of 8. Fix: the finger pitch is max(L, 0.19) + 0.29 um, and the device, its DNW
and the column widths all follow it. The core draws clean and matches from 0.15 to 2 um. A gate
length off the 10 nm grid is drawn rounded by the generator (0.205 um comes out at 0.21), which
LVS reports.

**The DPDT's transients crawled on its drawn core.** On the merged extraction dpdt_gates ran for
more than 10 minutes at ss_cold without finishing, against 6 s on the circuit files. Two causes.
The gates, switching and hot-switching decks had no KLU, which the SPDT's decks use for the drawn
core's dense matrix. And Magic put the substrate pin of each of the 135 poly resistors on a node of
its own in the vss wiring, which the elimination of the wiring nodes then tied densely together
(5371 of 5920 wiring resistors). Fix: KLU in every DPDT transient deck (67 s), and the resistors'
substrate pins tied to vss in the DPDT's merged form (1078 resistors, 35 s for dpdt_gates and
dpdt_sparam together). Figures moved by under 0.001 dB in insertion loss and 0.02 dB in ant_iso.

**The DPDT's function bench still took 9 minutes a run on the drawn core.** With KLU and the
substrate pins on vss, dpdt_function at tt ran 9 minutes against 13 s on the circuit files, and
the whole configuration took 84 CPU-minutes. Cause: Magic's coupling capacitors from the long vdd
and enable rails to the RF nets tied the matrix together, so its factors filled in. Grounding
every coupling under 1 fF instead moved il_tx by 0.06 dB and split the two antennas by 0.015 dB.
Fix: every coupling to vdd or an enable goes to vss, since the supply and the decoder's output
stages hold those nets at AC ground (1.5 minutes a run, figures within 0.001 dB). The same run
also stopped at its first time points in dpdt_dcbias (reltol 1e-5 on the drawn core, fixed with
abstol 10 pA) and at 28 ns in one switching run at ff_hot, which ran through on the new form.

**dpdt_dcbias stopped at one crossing.** At ff_hv_cold_res_high the run stopped at its first
time points with a time step too small, as the sign-off corners had at abstol 1 pA. Cause: the
same start at reltol 1e-5 on the drawn core, which 10 pA cures at the sign-off corners but not
there. Fix: abstol 100 pA in the bench (1e012da), which runs there and reads 0.28 mV
(doc/crossings.md).

**The diode form of the DPDT's core stopped at ss_cold.** With Magic's well capacitors replaced by
the kit's diodes, the p1db run from TX to ANT1 at ss_cold stopped with a time step too small 0.4 ns
into the 24.5 dBm step, as the SPDT's diode form did at ff_hot. Fix: none; Magic's form, which is
judged, reads 24.98 dBm there.

**The drawn core's RX-mode wiring took 0.55 dB against a 0.30 dB share.** il_rx went from
0.96 dB on the circuit files to 1.245 dB extracted at ss_hot. Cause: 3.06 ohm of series
wiring through the RX series stack, most of it at its two inner plates, and the couplings across
the off devices' strips (`make rx-wiring`, doc/budget.md). About 1.87 ohm of it lies in the
diffusion contacts that the kit's generator draws, which Magic counts at 185 ohm each, 29 to a
strip. The strips' metal2 ran 1.45 um out to the plates (0.9 ohm a strip) and ran beside the
other terminal's metal2 over every finger. Fix: plates start 0.2 um past the fingers, and each strip's metal2 covers only the
half of its finger towards its plate (doc/layout.md, Strips and plates, tried). il_rx went to
1.221 dB at ss_hot and iso_tx rose 1.2 dB, extracted, but the DPDT's merged core then ran its
transients three to ten times slower (a switching run at ss_hot took 22 minutes against 2 to 4),
past the CI budget, so the drawing was put back and il_rx stays 1.245 dB. The DPDT reads 1.59 dB
at ss_hot in RX mode, its 2 kohm holds and the second pair of off arms taking the rest. The
1.1 dB aimed at is out of the drawing's reach in both products: the SPDT's copy with all of
the RX path's wiring resistance and capacitors gone reads 0.942 dB, and the contacts alone add
about 0.15 dB to that (1.87 ohm at 0.079 dB an ohm), while the holds (0.075 dB) and the
on-resistance are the circuit's. Getting there needs larger RF holds, whose DC of the RF nodes
then rises, or wider RX series devices, which load ANT in TX mode. Neither was tried. We have not
checked whether the kit's device model already holds part of the contact resistance that Magic
adds.

## Benches and measurement

**Switching time read 60 ns at ss_hot.** The rising edge's final envelope was taken over the 5 ns
before the falling MODE edge, when ANT already carried the ANT tone of the second half of the run.
Fix: the post script takes `--rise-end`, the time at which the TX tone stops, and the bench passes
it. A tcltest case (a second tone after the swap) covers it.

**Break-before-make gap read negative at every corner.** At 0 dBm the switch gates carry 0.2 to
0.5 V of carrier through their gate capacitance, so a gate that has not yet moved already crosses
0.3 V. Fix: each gate is crossed on its one-period mean. A tcltest case with 0.4 V of ripple on every
gate covers it.

**The power staircase read as falling.** After `linearize` the amplitude column of a step varied
in its tenth digit, and the step finder took that as a fall. Fix: samples within 1e-6 of the step's
value belong to it.

**S-parameter deck lost its figures.** Vectors made with `let` belong to the plot of the analysis
that was current, so the next analysis hid them. Fix: each figure is kept as a control variable
(`set`) as soon as it is measured.

**Hard-tied DNW variant stopped with a time step too small.** A 0 V source from each DNW to the
supply node, used to compare a hard DNW tie with the 50 kohm one, failed at 70 ns. Fix for the
comparison: a 1 ohm resistor in place of the source.

**Device deck rejected `v(gt)`.** `gt` is a comparison operator in ngspice's control language, as
are `lt`, `ge`, `le`, `eq` and `ne`. Fix: the node is `gvt`. In the same way `>` and `<` redirect
output in a control line, so comparisons are written as words.

**Noise figure read under the available loss.** A passive network at one temperature has
F = 1/GA, yet the noise bench read 0.91 dB at tt against 1.01 dB of available loss, and 0.09 to
0.11 dB under it at every corner. Cause: the kit's nfet_01v8 makes 0.79 of the thermal noise of its
own terminal resistance at Vds = 0 (one 10 um device at tt: 75.6 ohm, 0.99 nV/rtHz against
1.12 nV/rtHz). The poly resistors and the extracted wiring are noisy as they should be. Fix: none in
the circuit. The bench prints both figures, and the datasheet takes the noise figure from the
available loss.

**A measure window past the end of the run read 0.** `meas ... avg from= to=` beyond the stop time
returns 0 with no error. Fix: the idle bench checks that the run reached its stop time before any
window is read, and fails otherwise.

**p1db run crawled, then stopped, once a well junction conducted.** Above about 20 dBm the
p-well and DNW of every arm swing far enough to forward-bias pw2dn or ps2dn. A run to 22 dBm took
13.5 min at tt, at 22 dBm each time point needed 23 Newton iterations and one in five was
rejected, and at 24 dBm and ss_cold the run stopped with a time step too small at the TX series
body. Cause: the kit gives both well diodes rs = 900e-12, which ngspice divides by the area in
um^2 (it does not scale a diode's area), so each diode carries a few picoohm to an inner node of
about 1e11 S (a DC test at 10 mA shows under 1 milliohm). Newton cannot settle that node while the
junction conducts. Fix: the p1db deck sets rs = 0 on the 16 well diodes with `altermod`, which
removes the inner node. At 22 dBm a point now takes 3 iterations and none is rejected, and the gain
agrees with the kit's rs within 0.01 dB from 4 to 22 dBm. The off stacks' figures at 15 dBm and
ss_cold do move: the first rx_series device's share goes from 0.48 to 0.52 and its body DC from
48 to 60 mV up to 145 to 260 mV, and with rs = 0 the body DC also moves with the simulator's step
(see the next notes), so the body DC at 15 dBm is not a settled figure yet.

**p1db still stopped at the first negative peak of 24.5 dBm at ss_cold.** With rs = 0 every
option tried (gear, reltol 1e-4, gmin 1e-10, rshunt 1e9, itl4 50, a 5 ps maximum step) stopped
at the same time point, with the TX series DNW at -0.32 V. Cause: ngspice switches a diode's
sidewall charge to its linear form at fc times the bottom junction's potential, not the sidewall's,
so the charge of ps2dn and pw2dn steps there and Newton cannot converge at any step size. Fix: the
deck sets fc and fcs to 0.9 on the well diodes, which moves the switch past the forward voltage
that the wells reach. The gain moves by less than 0.003 dB. Note that `altermod` takes one
parameter a line and ignores the rest without a word.

**A stopped p1db run read as a collapse of the output.** After a transient stops short,
`linearize` pads every vector with zeros up to the planned stop time, so a stop-time check made
after it passes and the output reads about -60 dB. Fix: the deck checks the time reached at the
end of every step before anything else and quits non-zero when it is short, and the post script
refuses an output that is exactly zero over its last period and, with `--step-periods 60`, any step
that does not last its 60 periods. Tcltest cases cover both.

**The p1db stop check failed on a step that had run to its end.** The deck pauses the transient
at each step's end with `stop when time > $&pause`, and `$&` prints six digits, so the pause fell
a few picoseconds before the step's end and the check read the run as short. Fix: each pause lies
a quarter period past its step's end.

**The last p1db step read as one sample long.** The simulator's steps straddle each power step's
edge, so `v(amp)` after `linearize` holds one or two blended samples there, and when the table was
cut at the last step's end those samples formed a step of their own. Fix: the deck writes `amp`
from the staircase's own expression on the linearized time.

**p1db read 0.02 dB low with the simulator's steps at 1/40 period.** Holding the steps to 1/40 of
a period halved the run time, and the compression point moved by 0.02 dB only, but the small-signal
gain read 0.02 dB low and the first rx_series device's share at 15 dBm 7 % low (0.48 against 0.52
at 1/80, 1/160 and 1/320 period). Fix: the steps are held to 1/80 period, as the written samples.
The body DC at 15 dBm did not settle with the step (35, 219, 259 and 145 mV for that device at
1/40, 1/80, 1/160 and 1/320 period at ss_cold), so it is reported with that spread.


**The ideal-resistor copy of rx_series read off.** With its gate and body resistors as plain 1 Gohm
or 10 Mohm, the DNW's leakage alone set the bodies' DC (up to 0.53 V), and the stack's admittance
read 8 to 25 % above a copy whose bodies sit at 0 V. With 1 H chokes in their place the DC was
right, but the admittance scattered by 0.3 % with the solver and the rest of the deck. Fix: each
resistor keeps its DC value and takes 1 Tohm in the ac runs (ngspice's `ac=` value), which reads
the same to six digits in every configuration.

**The arm-alone isolation terms moved with the rest of the deck.** The port sources drive during
the `ac` runs as well, and the arm copies' DNW ties shared the bench supply with the switch, so
each loaded the other (0.02 dB on iso_tx). With the default tolerances the drawn arm's admittance
also moved by 0.2 % with the core beside it, through a loosely settled operating point. Fix: the
copies have their own ideal supply, and the iso_terms deck runs with reltol 1e-6, vntol 1e-9 and
abstol 1e-15.

**The switching bench stopped on the drawn core.** With the core's merged extraction in place,
ngspice stopped with "no such vector gvc_txs": the bench probed the gates as
`v(xdut.xcore.xtxs.g1)`, a name of the hierarchical circuit files, and the extracted core is flat,
with x1/n written x1_n. Fix: the switching and p1db benches probe the drawn core's names
(`v(xdut.xcore.xtxs_g1)`), and dcbias reads the ports themselves. Note that this leaves those
benches for the extracted core only; sweeps/schematic.toml serves the benches that read ports.

**The merged netlist of the top cell was refused.** layout/merge_fingers.tcl, run on the top's
RC extraction, left the body of one driver nfet (X178 in Magic's netlist) on a node, vss__m11,
that no resistor joined to vss, so signoff's pex check counted 42 nets against the schematic's 41.
Cause: in the top, Magic gives one node to a substrate tap that serves several driver nfets
(vss__label5xt25 is the body of X178 and X228, vss__label5xt8 that of both output inverters'
nfets). The script gave each terminal node to one device's group, so the last device took the
tap and the first kept a body node with no wiring. In the core no node is a terminal of two
devices, so it never showed there. Fix: a node that is a terminal of two devices joins their
groups into one. The core's merged netlist is unchanged, and the top's is accepted.

**The staircase's last step was cut short.** With the pause moved to a quarter period before each
step's end, so that the next level takes over at the end exactly, the loop broke with the
transient still short of the last step's end, and linearize padded the rest. The post script then
read the 25 dBm step at ff_hot as unsettled (0.29 dB between its two last windows). Fix: after the
loop the transient runs on to the last step's end, and the stop check is made once more.

**A parameter in braces inside a B source gave a wrong product under signoff.** The DPDT's p1db
deck first mixed the active antenna down as `({1 - sel}*v(ant1) + {sel}*v(ant2))*sin(...)`. A plain
ngspice run of the same line is right, but in signoff's deck the mixer's peak read 1.0 V with
0.43 V at ANT1, and the gain -85 dB. Fix: sel is also a DC node (v(state)), and the mixer
multiplies by that node.

**The diode stack at ANT stopped the transient at once.** The ESD bench's three pw2nd diodes each
way stopped with a time step too small at the stacks' inner nodes within the first nanosecond.
Cause: pw2nd carries the same series resistance of a few picoohm as the well diodes. Fix: the
deck runs the six diodes with rs = 0.

**The ESD advice clamped TX.** The port table advised three or more kit diodes in series each way
and said that they stay off within +-2.6 V. With three pw2nd of 100 um2 each way at ANT the input
P1dB at the pin is 19.95 dBm at ff_hot and 21.24 dBm at ss_cold (`make esd`), against 24.48 and
25.22 dBm without: the stack conducts well inside 2.6 V. Fix: the port table and the datasheet
state the compression point at the pin with that stack.

**Grounding the small couplings of the merged core moved return loss and isolation.** Moving every
coupling under 0.1 fF to vss from both ends cut the p1db run by more, but the sparam bench moved
rl_ant_tx by -0.15 to -0.18 dB and iso_tx by +0.11 dB at every corner (-1.05 and +0.74 dB under
1 fF), although the ANT net's own share of those couplings is 1.1 fF. Keeping the couplings
between two pieces of one net made no difference. Cause: not found; many small couplings between
the RF plates and the inner, gate, body and well nets add up. Fix: the limit is 0.01 fF, under
which 736 of 1375 couplings lie (1.6 fF in all), and couplings within a net stay. The sparam
bench's figures then move by 0.013 dB at most, and every locked figure stays within 0.02 dB of
the run before (doc/compute.md).

**The DPDT's p1db runs stopped at the on TX stack's first body at ss_hot and ss_cold.** With the
well diodes eased as in the SPDT (rs = 0, fc = fcs = 0.9) the staircase stopped with a time step
too small at xtx1.b1 at 23.5 dBm (ss_hot) and 24.5 dBm (ss_cold), short of the 1 dB point. gear,
reltol 1e-4 and 1e-5, gmin 1e-9, itl4 100, rshunt 1e10, a halved step and no KLU all stopped too;
fc = fcs = 0.5 moved the stop to tt and ss_cold. The tx_stack with either its pw2dn or its ps2dn
made linear ran through, and restoring a series resistance of a few ohms moved the trouble to the
ps2dn's inner node. Cause: above fcs times the sidewall potential, ngspice's diode takes the
sidewall's charge with the bottom junction's coefficient (F1), so the charge steps there, and the
potentials fall with temperature (tpb, tphp) to where the DNW of the on stack swings. Fix: fcs =
0.99 on the well diodes, which puts the step beyond the forward bias that the wells reach under
the 1 dB point. The gain at tt is the same to 0.001 dB.

**The transient DPDT benches crawled or stopped on the circuit files.** The kit's well-diode
series resistance took 20 to 27 Newton iterations a time point (525 s for 300 ns of dcbias at
tt, 505 s for the gates bench at ff_hot against 8 s), the idle bench stopped with a time step too
small after a MODE edge, and the KLU operating point took a million iterations. Fix: every
transient DPDT deck runs the well diodes with rs = 0 (benches/well_diodes.spice).

**The function bench stopped at ss_cold on the mended core.** With the strips and plates of
2cc80f2 the run stopped at 50.8 ns, as the TX tone's gate finished turning off, with a time step
too small at a vss node of the driver's extraction (xdut.xdrv.vss__label4xt25). The core of
56a2087 ran through with the same deck, and without KLU, with method gear or at half the step the
mended core ran through too. Cause: the trapezoidal steps at the default reltol of 1e-3 failed
to converge there. Fix then: reltol 1e-4 in benches/function.spice, taken back out with the mended drawing. At tt the window gains then agree
with the default's to 0.0003 dB, while gear moved the RX windows by 0.013 dB, so it was not
taken. A run at tt takes 93 CPU-seconds against 63 at the default.

**The ruggedness benches lost their device nets after a rebuild.** The first cut of the HBM and
mismatch decks named each device's terminals by the merged core's pieces (for example
xsh1_n1__m20). After the next `make layout-dpdt` the same device's drain was xsh1_n1 and its
neighbour's xsh1_n1__m21, so every DPDT run stopped with `RHS "v(xdut.xcore.xsh1_n1__m20)"
invalid`. Cause: Magic gives the bare net name to a different piece from one extraction to the
next. Fix: meas/device_probes.tcl writes the terminal nets from the merged netlist before each
run (build/probes), and the decks include them.

**The Touchstone check missed the DPDT's rx1 state at ss_hot by 0.05 dB (first run).** The
isolation from ANT1 to ANT2 read 34.66 dB in the file against 34.61 dB printed by the bench.
Cause: the bench's S-matrix tables in that run folder had been overwritten by a timing run of
run.sp with plain ngspice, which does not read the settings that `signoff sim` gives ngspice
(ngbehavior=hsa among them). At ss_hot, the one corner compared, only the rx1 state moved between
the two settings. Fix: `make touchstone` deletes build/touchstone and takes every table from the fresh
`signoff sim` run, and the check compares each file only with the run that wrote it.

## Model

**The model bench's first deck wrote its data into the project's root.** The bench runs in the
project's root, as signoff starts it, and ngspice wrote core_am.dat into its working folder, so the
bench found none in its run folder. Fix: each deck runs with the run folder as its working folder,
and the decks' relative includes are made absolute.

**The coarse staircase stopped short of its last step.** The transient ended exactly at the last
step's end, where the loop's pause also lay, so the last check saw a run that stopped before it.
Fix: the transient runs a quarter period past the last step.

**Make read from the envelope came before break.** The first fit put make and tau on the new
path's 10 % and 90 % points. On the RX-to-TX edge ANT's envelope passes 10 % already when the TX
shunt turns off, through the off series device, so make came 2.6 ns before the old path's break.
Fix: break and make are the gates' crossings of 0.3 V, as the break-before-make row takes them, and
tau puts the model's 90 % point on the transistors'.

**The DPDT core alone stopped short of the SPDT's fitting range.** The model bench's AM-AM
staircase on dpdt_core alone, copied from the SPDT's (1 dB steps from 16 dBm until the gain is
2 dB down), stopped with a time step too small at xtx1.b1, the on TX stack's first body, at
26 dBm at tt. With the p1db bench's 1.02 dB stop it still stopped at 25.5 dBm at ss_cold, because
the core alone with its enables at DC compresses a little less than the whole DPDT and needed one
more step. Fix: the staircase takes a 4 dBm reference and stops one step past 0.9 dB, so the Rapp
fit reaches the 1 dB point by a tenth of a dB of extrapolation. The model's P1dB then lies within
0.11 dB of the transistors' at every corner.

## Antenna match areas

**Magic's DRC flagged the SPDT's match area against the driver.** The first mark of the area
touched the driver's bounding box, and Magic's full rules reported met1.2 and met1.3b between it
and the driver's metal1. Cause: Magic reads the fill block back from the GDS as metal obstruction
and checks the metal spacing rules against it. Fix: the mark stops 2 um short of the switch on
every side that faces it, more than the widest metal spacing (met5, 1.6 um).

**The first boundary came out twice the cell's size.** Cause: once a GDS read has halved Magic's
internal grid, the FIXED_BBOX property stores twice the value that it is given, and the GDS
boundary follows the stored value. Fix: layout/draw.tcl reads the stored value back and sets it
again scaled down, rounded outwards, and the boundary was checked against the cell in the GDS.

## Antenna-port match

**The SPDT's capacitor was first sized on a stale core.** The first sweep of the match's MIM plate
chose 12 um, but the merged SPDT core it ran on was an older build that no longer matched the
sources, and it read TX-to-RX isolation 1.4 dB high. Cause: build/layout was not rebuilt after the
RX wiring study, whose mended drawing was tried there and put back; we take that to be the older
build, but did not keep it to compare. Fix: the
core rebuilt from the sources read the CI run's figures again, and the sweep, run again there,
puts the best worst-corner return loss at 11 um (24.3 dB against 22.4 dB at 12 um). The DPDT's
sweep gave 3.5 um both times.

**A third sign-off at once made CI slower.** With the small configurations in a third lane beside
dpdt and spdt, and dpdt_matched after them, twelve simulations shared 8 cores for about 13 minutes.
dpdt, the longest, took 28.7 minutes of wall time against 21.9, and make test 33 min 13 s against 29 min
48 s the run before (70381aa, two of our exploration runs on the machine for its last 4 minutes).
Fix: back to two at a time, and the matched DC benches stop at 60 ns, where their windows had
settled to 0.05 mV, to shorten the second lane.
