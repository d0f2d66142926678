# Switch core layout

The core (sw_core) is drawn by layout/sw_core.tcl in Magic from the kit's nfet_01v8 and
res_high_po_0p35 generators, with the procedures of layout/draw.tcl. Every size comes from
circuits/sw_core.spice and the four arm files, so a change in a circuit file reaches the GDS.
`make layout` writes build/layout/sw_core.gds, its LVS view and the netlist the benches read.

![sw_core](sw_core.png)

## Floorplan

The arms stand in two columns mirrored about ANT, with the ANT plates at the top joined by a bar
on metal3 and metal4. The west column holds the TX series device and, under the TX plate, the
three TX shunt devices down to VSS. The east column holds the three RX series devices and, under
the RX plate, the RX shunt device. Each device sits in its own p-well inside its own DNW with the
kit's ring, and the columns are 6.5 um apart, just over the 6.3 um DNW spacing.

Devices in a column are joined drain to source by plates of metal2 and metal3 across the full
width of the column. The even finger strips of a device rise on metal2 to the plate above and the
odd ones fall to the plate below. The TX, ANT and RX plates carry metal4 as well. The tile pitch is
24.06 um, set by the 19 um hold resistor drawn upright beside each stacked device.

Each column has its resistor bank and rails on its outer side. A device's gate, body and DNW tie
run as rows of resistors out to metal3 rails (vc, vcb, vdd, vss from the inside out), and the DNW
tie of 49 um is folded in three equal segments under the other two. The plates' hold resistors to
VSS (the three DC holds of circuits/sw_core.spice) sit beside their plates. A VSS bar on metal3
under both columns joins the two bottom plates and the two vss rails, which carry the substrate
tap. The vc, vcb and vdd rails of the two sides are joined by straps on metal4 across the bottom
plates, away from the RF plates.

| Port | Layer | Where |
|---|---|---|
| tx | metal4 | TX plate, west column |
| ant | metal4 | ANT bar, top |
| rx | metal4 | RX plate, east column |
| vc, vcb, vdd | metal3 | west rails |
| vss | metal3 | VSS bar, bottom |

The core measures 112.5 x 110.9 um, and the sign-off report gives sw_core.area_um2 = 12,476 um2
(0.0125 mm2).

## Sign-off

`signoff run signoff/sw_core.toml -j 2` ends in SIGNOFF PASS in about 10 s after `make layout`: no DRC
error in the KLayout deck or in Magic's full rules, and LVS matches. LVS reads
build/layout/sw_core.cdl, which layout/lvs_view.tcl writes from the circuit files without the
pw2dn and ps2dn junction diodes, because Magic extracts the well junctions only as linear
capacitors. The one row is the TX-mode insertion loss of the core alone (benches/core_sparam.spice,
vc at the corner's vdd, vcb at 0, 50 ohm ports).

| Corner | il_tx_core (dB), limit 1.8 |
|---|---|
| tt | 0.72 |
| ss_hot | 0.83 |
| ss_cold | 0.71 |
| ff_hot | 0.81 |

These figures come from `signoff run signoff/sw_core.toml` in the CI run of the whole project in a
clean clone, on the core with its 5 kohm RF holds, extracted. Magic finds 1546 fF of wiring capacitance (sw_core.wiring_fF), and the merged form keeps
all of it. The wiring term of the whole switch, extracted against the circuit files, is in the
error budget.

## Strips and plates, tried

A mended drawing was tried after the RX-mode wiring study (doc/budget.md, Wiring term): each
strip's via1 and metal2 over only the half of its finger towards its own plate, and the plates
0.2 um past the fingers in place of 1.45 um. On the SPDT it took il_rx at ss_hot from 1.245 to
1.221 dB and added 1.2 dB of isolation (`signoff sim signoff/spdt.toml sparam --corner ss_hot` on
2cc80f2, extracted), and the whole SPDT signed off with it. On the DPDT's drawn core, though, its
merged netlist made the transients three to ten times slower (the function bench at tt 2.4 against
more than 5.5 minutes, one switching run at ss_hot 22 minutes against 2 to 4), which the CPU
budget of CI can't carry, so the drawing was put back as it was (doc/failures.md).

## Top cell

The whole switch (layout/spdt.tcl, `make layout-top`) reads the two drawn blocks from their GDS
and places the control driver above the core's west rails, with a channel of about 6.5 um
between them. The core keeps its own coordinates, and the script reads the places of its rails
and RF plates from the core's own port labels, so the top follows the core when its sizes change.
Each of vss, vdd, vcb and vc leaves the driver on its own metal3 drop and crosses
the channel on its own metal4 level to the core's metal3 rail, which is carried up to meet it.
The drops stay west of the driver's own metal3 and metal4. The driver's vcb output sits at its
east side, so it first runs west on metal4 over the driver. MODE is brought up on metal3 out of
the driver's top edge and labelled there. We add no RF wiring: the tx, ant and rx ports are
labelled on the core's own plates, so the blocks' extracted RF figures stand for the top. Both
blocks tap the substrate through their vss, which the top joins into one ground.

The LVS view (build/layout/spdt.cdl) holds the core's view, the driver's schematic and the spdt
subcircuit. signoff/spdt_top.toml checks the top cell and runs the function bench on it at tt,
on the merged form of the top's RC extraction that `make layout-top` writes with
layout/merge_fingers.tcl (210 fingers in 13 nfet devices, the driver's pfets kept as drawn).
The switch's drawing is 112.5 x 152.0 um (17,095 um2). With the antenna match's reserved area
(Antenna match areas, below) the top's boundary is 327.96 x 410.90 um, and it signs off:

| Check | Result |
|---|---|
| DRC | zero errors |
| LVS | match, 53 devices, 6 ports |
| pex | merged netlist accepted |
| function_top at tt | 4 of 4 windows: TX -0.75 dB with -40.9 dB at RX, RX -1.11 dB |

The function bench takes about 2 minutes at tt on one thread (120 to 126 s in ngspice), and
`signoff run signoff/spdt_top.toml -j 1` about 2 minutes 15 seconds. Magic's own finger-by-finger netlist of the top ran over 6 minutes
at tt without finishing, so it is not used.

![spdt](spdt.png)

## Planted faults

The layout fault (tests/faults/rx_shunt_wrong_rail.patch) draws the RX shunt's gate resistor to the
vcb rail, a slip of one word in the floorplan that would short RX in RX mode. `make layout`
refuses it, because the merged netlist is built from signoff's extraction, which runs the match
first, so signoff/sw_core.toml holds it as a fault whose command must fail and print "the layout
does not match the schematic". The circuit fault of the whole switch (the third RX series device
typed 40 um wide) carries `build = "make layout"`, so the drawn core follows the faulty circuit
file, and il_rx catches it.

## Netlist form

The form was chosen from one large-signal run on the RX series stack drawn alone
(layout/rx_series.tcl): benches/stack_timing.spice, the stack off at 20 dBm and 2.45 GHz, 200 ns
at 80 samples a period (39,208 time points), at tt with one thread.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rx_series.tcl < /dev/null
tclsh layout/lvs_view.tcl build/layout/rx_series.cdl circuits/rx_series.spice
signoff sim sweeps/rx_series.toml stack_timing --corner tt --samples 0 -j 1 --out build/timing/c
signoff sim sweeps/rx_series.toml stack_timing --corner tt --samples 0 -j 1 -D parasitics=rc --out build/timing/rc
signoff extract sweeps/rx_series.toml -D parasitics=rc
tclsh layout/merge_fingers.tcl build/extracted/rx_series.spice build/layout/rx_series_merged.spice
signoff sim sweeps/rx_series.toml stack_timing --corner tt --samples 0 -j 1 -D parasitics=rc \
    -D extracted=build/layout/rx_series_merged.spice --out build/timing/merged
```

| Form | Netlist | Transient (s) | Peak at a, ANT end (V) | Peak at n1 (V) | Peak at n2 (V) |
|---|---|---|---|---|---|
| c | 120 fingers, capacitance only | 23.9 | 3.101 | 1.880 | 0.874 |
| rc | 120 fingers, 3479 wiring resistors | 768 | 3.105 | 1.874 | 0.860 |
| merged | 3 devices, rc wiring reduced | 2.8 | 3.104 | 1.873 | 0.860 |

The merged form (layout/merge_fingers.tcl) joins the fingers of each device into one instance
and removes every inner wiring node by star-mesh elimination, which keeps the resistance between
the remaining nodes exact at DC. A terminal that holds a net's bare name keeps it, so the benches
still probe v(xdut.xcore.xrxs_n1) and the bodies (x1/n becomes x1_n, as in signoff's extraction). The merged form is within 2 mV of rc at every
node and runs 270 times faster, while the c form, which has no wiring resistance, is 14 mV high at
n2. The whole switch's p1db staircase is 906 ns long and its core has 195 fingers against the
stack's 120, so rc would take well over an hour a run.

These runs were made on the stack as drawn before the DNW ties were folded and the rails narrowed.
Neither change touches the RF path or the plates.

The core is therefore signed off on the merged form of Magic's RC extraction, which `make layout`
writes to build/layout/sw_core_merged.spice, and signoff/sw_core.toml names it as the cell's
extracted netlist. `-D extracted=` runs the same configuration on Magic's own netlist.

## Well junctions: Magic's form and the diode form

Magic extracts each p-well and DNW only as linear capacitors (p-well to DNW, DNW to substrate),
which LVS needs, while the circuit files carry the kit's pw2dn and ps2dn diodes. The sign-off
judges Magic's form. To show what that leaves out, sweeps/diode_form.tcl writes a copy of the
merged netlist in which those capacitors are replaced by pw2dn and ps2dn sized from the wells drawn
in the GDS (8 wells, 24 capacitors, named by their body so that a deck can reach them), and
sweeps/diodes.toml runs the benches on it:

```
tclsh sweeps/diode_form.tcl --netlist build/layout/sw_core_merged.spice --gds build/layout/sw_core.gds --out build/diodes/sw_core.spice
signoff sim sweeps/diodes.toml p1db sparam --corner ss_cold,ff_hot --samples 0 -j 1
```

Both forms were run on the core with 10 kohm RF holds (the revision before the holds went to
5 kohm, which does not touch the wells), the Magic form by
`signoff sim signoff/spdt.toml sparam p1db ... --corner tt,ss_hot,ss_cold,ff_hot --samples 0`.

| Figure | ss_cold, Magic | ss_cold, diodes | ff_hot, Magic | ff_hot, diodes |
|---|---|---|---|---|
| il_tx (dB) | 0.670 | 0.675 | 0.769 | 0.769 |
| il_rx (dB) | 1.017 | 1.044 | 1.162 | 1.169 |
| iso_tx (dB) | 40.4 | 41.3 | 40.1 | 40.4 |
| rl_ant_rx (dB) | 17.4 | 16.2 | 17.6 | 17.1 |
| P1dB (dBm) | 25.20 | 24.81 | 24.45 | above 24.0, run stopped at 24.5 |
| share of the first tx_shunt device at 15 dBm | 0.47 | 0.57 | 0.49 | |
| share of the first rx_series device at 15 dBm | 0.47 | 0.48 | 0.44 | |

The kit's junctions are two to four times Magic's capacitance, so with them the first tx_shunt
device takes more of the stack's swing and the 1 dB point falls by 0.4 dB at ss_cold. Every row
keeps its margin in both forms (P1dB at least 15 dBm). At ff_hot the diode form stops with a time
step too small at the RX shunt's drain at 1.004 us, in the step at 24.5 dBm, after 24.0 dBm was
passed without 1 dB of compression. It stopped at the same time point with the default options,
with `method=gear` and with `reltol=1e-4`, on both revisions of the holds, so its 1 dB point there
is known only to lie above 24.0 dBm.

## DPDT decoder

The DPDT's decoder (dpdt_driver) is drawn by layout/dpdt_driver.tcl from the kit's nfet_01v8,
pfet_01v8 and res_high_po_0p35 generators. The script reads the size and the nets of every device
from circuits/dpdt_driver.spice, so a changed size reaches the GDS, and it stops with the device's
name when the floorplan needs a device that the file lacks or the file holds one that the
floorplan has no place for. The procedures it shares with the SPDT's control driver (reading the
circuit file, the generated cells, gate bars, source and drain bars, ring ties and ports) are in
layout/cmos.tcl, and ctrl_driver draws the same GDS with them as before. `make layout-dpdt-driver`
writes build/layout/dpdt_driver.gds.

### Floorplan

As in the control driver, the PMOS stand in a row under the VDD rail and the NMOS in a row on the
VSS rail, both rails on metal2. The two input inverters come first from the west, then one slot
for each enable in the order of the south pins. A slot holds the enable's delay stage and its
output inverter, each a column of PMOS over NMOS between a gate spine on metal1 and a drain spine
on metal2. For a series arm the delay stage is the NAND2, whose two pull-downs stand side by side
under the pull-ups with the same gates. They share the drain spine between them and are joined in
series by a metal2 bar. The channel between the rows carries the jog from each delay stage to its
output inverter on metal2 and, above the jogs, the buses of mode, sel, mode_bar and sel_bar on
metal4.

The delay resistors stand upright under the VSS rail, each enable's row starting under the
pull-down that feeds it. They are cut into segments of at most 22 um, as in the control driver:
three of 17.33 um for the series enables' 52 um and seven of 20 um for the shunt enables' 140 um.
The segments' guard rings abut, and their top sides are tied to the VSS rail, which is widened
down over them. Each tail crosses the rail on metal3 and each last end rises to it on metal2.
The outputs drop on metal3 from their drain spines across the resistor rows to the south edge.

The decoder measures 100.15 x 48.52 um, and LVS gives dpdt_driver.area_um2 = 4,859 um2.

### Pins

Every port is a metal3 pad of 0.8 x 1.0 um at the cell's edge, labelled with the port's name. In
the cell's own coordinates (bounding box 0, -26.89 to 100.15, 21.63 um) the south pads span y
-26.89 to -25.89 um and the north pads 20.63 to 21.63 um, so the top cell can reach each from
outside on metal3. The closest pads, vss and vdd, are 1.6 um apart, and the script stops if two
south pads come within 1.5 um.

| Port | Edge | Pad centre x (um) |
|---|---|---|
| vss | south | 0.40 |
| vdd | south | 2.80 |
| s1 | south | 18.25 |
| r1 | south | 30.89 |
| t1 | south | 43.53 |
| stx | south | 51.77 |
| t2 | south | 64.41 |
| r2 | south | 77.05 |
| s2 | south | 85.29 |
| srx | south | 96.25 |
| mode | north | 4.15 |
| sel | north | 7.53 |

### Sign-off

`signoff run signoff/dpdt_driver.toml` ends SIGNOFF PASS: no DRC error in the KLayout deck or in
Magic's full rules, LVS matches 52 devices and 12 ports, and Magic's RC extraction holds 414.5 fF
and 4,530 resistors of wiring. The one row, bbm_gap_dpdt_driver, is the break-before-make gap at
the arm gates over the twelve moves of MODE and SEL, with the extracted decoder driving the drawn
core as its load (benches/dpdt_gates.spice, read by meas/dpdt_switching_post.tcl as for the DPDT's
own bbm_gap row). The core is listed in the configuration with its merged netlist, so its own
checks run again there. In the CI run of 4ab60fd the gap reads 2.66 ns at worst (ff_hot) and
5.74 ns at most (ss_cold), extracted. An earlier run with the decoder's first drawing driving the
core's circuit files (`signoff run signoff/dpdt_driver.toml -j 2` on e15dc57) gave 2.88 to
5.88 ns, against 2.03 to 4.49 ns with the decoder's circuit file. The drawn gap is wider because
each delay node carries 8 to 14 fF of wiring and each extra resistor segment adds its end
resistance, so every enable also turns on later than on the schematic: the DPDT's worst switching
time went from 14.4 ns on the circuit files to 16.9 ns drawn (ss_cold, limit 20 ns).

Each run on Magic's own netlist of the decoder takes about a minute against a few seconds on the
circuit file, because Magic splits the supply rails and guard rings into 3,894 of the 4,530
wiring resistors (3,225 on vss and 669 on vdd). The DPDT's benches therefore read a merged form
with ideal supplies (`make layout-dpdt-driver`), which at ff_hot and ss_cold moved the worst gap by
0.01 ns against Magic's netlist and took 40 s against 61 s for the pair of runs.

## DPDT core

The DPDT's core (dpdt_core) is drawn by layout/dpdt_core.tcl with the same procedures, every size
read from circuits/dpdt_core.spice and its arm files. `make layout-dpdt` writes
build/layout/dpdt_core.gds, its LVS view without the junction diodes and the merged netlist that
signoff/dpdt.toml reads.

The core is mirrored about the TX-RX axis, so both antennas see the same wiring. Each antenna has
one column: its TX stack (tx_stack) under the TX plate, then the ANT plate, then its ANT-RX stack
(rx_series) down to the RX plate. The two columns stand 6.5 um apart on either side of the axis,
with their banks and rails outside, and bars on metal3 and metal4 join the two TX plates at the
top and the two RX plates at the bottom. Each ANT shunt (tx_shunt) has a column of its own further
out, its top plate level with the ANT plate. The ANT bar to it is on metal4 alone, because it
crosses the stack's metal3 rails. The TX shunt stands on the axis above the TX bar and the RX
shunt below the RX bar, each joined to its bar by a strap, with their rails starting clear of the
RF plates. The four RF holds sit in the shunts' banks, so the two antenna columns carry exactly
the same devices.

A VSS bar on metal3 runs under the whole core and takes every outer vss rail and the shunts'
bottom plates. VSS and VDD straps on metal4 run across the top, and a second VDD strap across the
bottom. The eight enables leave on metal3 at the north edge, in the order s1, r1, t1, stx, t2, r2,
s2, srx from west to east. The RX shunt's enable first runs east on metal4 near the bottom and
rises outside the ANT2 shunt's rails.

| Port | Layer | Where |
|---|---|---|
| tx | metal4 | TX bar, top |
| ant1, ant2 | metal4 | ANT plate of each antenna column |
| rx | metal4 | RX bar, bottom |
| t1, t2, r1, r2, stx, srx, s1, s2 | metal3 | north edge |
| vdd | metal4 | VDD strap, top |
| vss | metal3 | VSS bar, bottom |

The core measures 235.2 x 280.1 um (65,887 um2, 0.066 mm2). `signoff run signoff/dpdt_core.toml`
ends SIGNOFF PASS: no DRC error, LVS matches 113 devices and 14 ports, Magic finds 5650 fF of
wiring capacitance, and the one row, the worse of the two TX paths' insertion loss of the core
alone with 50 ohm ports (benches/dpdt_core_sparam.spice), reads 1.42 dB at worst (ff_hot, limit
1.8). The two TX paths agree within 0.002 dB at every corner. These figures come from that run in
the CI run of 4ab60fd, extracted.

The merged netlist of this core differs from the SPDT's in two ways, both options of
layout/merge_fingers.tcl. First, it ties the substrate pin of every poly resistor to vss. Magic
gives each of the 135 resistors' pins a node of its own on the vss wiring, and the elimination of
the wiring nodes then ties them densely together: 5371 of the 5920 wiring resistors ran between
pieces of vss. The pin carries only the resistor's capacitance to the substrate, whose resistance
Magic does not model. Second, every coupling to vdd or to one of the eight enables goes to vss,
as the couplings under 0.01 fF do. Those nets are held at AC ground by the supply and by the
decoder's output stages, and their long rails tied the matrix together: on the first form a
function run at tt took 9 minutes, on this one 1.5. At tt the insertion losses moved by under
0.001 dB and the isolations by under 0.01 dB between the forms (`signoff sim signoff/dpdt.toml
dpdt_sparam --corner tt -D core=...` on each), and the function bench's window gains by under
0.004 dB (the first form's run had the decoder's circuit file). The decoder's merged form treats its supplies as ideal, and
against Magic's own netlist of the decoder it moved the worst break-before-make gap by 0.01 ns
(dpdt_driver_gates at ff_hot and ss_cold). The SPDT's merged netlists are made as before.

The layout fault (tests/faults/dpdt_ant_bar_on_metal3.patch) paints the ANT bars on metal3 as
well, as the TX and RX bars are. Each bar then shorts its antenna to the rails of the stack that
it crosses, and `make layout-dpdt` refuses the drawing.

### Top cell

The whole DPDT (layout/dpdt_top.tcl, `make layout-dpdt-top`) reads the drawn core and decoder
from their GDS and places the decoder centred over the axis, its south pads 12.5 um above the
core's north edge. The script reads the places of the core's enable rails and RF plates and of
the decoder's pads from their labels. Each enable leaves its pad on metal3, crosses the channel on
its own metal4 level and meets its rail, which is carried up on metal3. The pads and the rails
lie in the same order from west to east, so no two enables cross. The stx rail lies under the s2
pad, so stx takes the lowest level. The decoder's vdd and vss pads drop on metal3 into the core,
to its VDD and VSS straps on metal4. MODE and SEL rise out of the decoder's north edge. The ports
tx, ant1, ant2 and rx are labelled on the core's own plates. The only RF wiring of the top is the
two metal4 leads that carry the ANT bars out to the antenna match areas (below).

The switch's drawing measures 235.2 x 343.2 um, and with the two match areas the top's boundary is
835.20 x 363.37 um. signoff/dpdt_top.toml checks it (DRC, LVS against
build/layout/dpdt.cdl, which holds the core's view, the decoder's circuit file and the dpdt
subcircuit) and runs the function bench on it at tt. Its merged netlist treats the supplies as
ideal, as the decoder's merged form does, because Magic splits the decoder's rails and rings into
several thousand resistors; the core's own supply wiring is judged in signoff/dpdt.toml.

![dpdt](dpdt.png)

### Well junctions

As for the SPDT, sweeps/diode_form.tcl writes the core's merged netlist with Magic's well
capacitors replaced by the kit's diodes (66 capacitors in 22 wells), and sweeps/dpdt_diodes.toml
runs the DPDT on it:

```
tclsh sweeps/diode_form.tcl --netlist build/layout/dpdt_core_merged.spice --gds build/layout/dpdt_core.gds --out build/diodes/dpdt_core.spice --cell dpdt_core
signoff sim sweeps/dpdt_diodes.toml dpdt_p1db --corner ss_cold --at sel=0 --samples 0 -j 1
signoff sim signoff/dpdt.toml dpdt_p1db --corner ss_cold --at sel=0 --samples 0 -j 1
```

At ss_cold, TX to ANT1, Magic's form reads a 1 dB point of 24.98 dBm (3.2 minutes). The diode
form stops with a time step too small 0.4 ns into the step at 24.5 dBm, after the steps up to
24.0 dBm ran, so it gives no 1 dB point. The SPDT's diode form stopped the same way at ff_hot. Both
runs were made on commit 50b7025 with the decoder's circuit file, extracted core.

## Antenna match areas

The antenna match (circuits/ant_match.spice) puts the kit's coil sky130_fd_pr__ind_05_125 and a
MIM capacitor (sky130_fd_pr__cap_mim_m3_1) from each antenna port to VSS. The coil's model has no
drawn cell under its own name, and Magic extracts no inductance, so the match stays a schematic
block and is not drawn. Each top cell reserves the coil's and the capacitor's footprint beside its antenna
port instead, so that the chip's floorplan has room for them.

### The coil's size

The kit's primitive library (sky130_fd_pr) holds three drawn coils, sky130_fd_pr__rf_test_coil1
to coil3, which have no models of their own, and we found no statement in the kit's documentation
of which model goes with which layout. The kit's KLayout LVS deck gives it. Its section on inductor
derivations describes three coils by their turns and inner diameter (3 turns round 90 um, 5 round
125 um and 5 round 220 um), and its device extraction, which is commented out, names them
rf_ind_03_90, rf_ind_05_125 and rf_ind_05_220. So the name's two numbers are the turn count and
the inner diameter in um, and ind_05_125 is the only test coil with 5 turns round 125 um, test
coil 2. We measured that cell in the kit's library GDS with KLayout's Python module:

| Property | Test coil 2 |
|---|---|
| Shape | octagonal spiral on metal3, underpass on metal2 |
| Turns | 5 |
| Track and space | 10 um and 5 um |
| Inner diameter | 125 um |
| Outer size | 265 um across, both terminal tabs 5 um out on one side (270 x 265 um in the library's LEF) |
| Metal3 | 32,810 um2 of area, 6,650 um of edge |

As a check, the modified Wheeler expression for an octagonal spiral with n = 5, d_out = 265 um and
d_in = 125 um gives 6.06 nH and the current-sheet expression 6.15 nH, against 5.79 nH for the two
halves of the model (6.7 nH effective at 2.45 GHz, where its capacitance adds). Magic's metal3 to
substrate figures (12.37 aF/um2 and 40.99 aF/um of edge) put about 680 fF under the coil's metal3,
against 2 x 357 fF in the model. Both agree with the model to within 7 %, so we take the test
coil's outline as the footprint.

### Placing the areas

Each area is the coil's box with its tabs facing the switch, plus a band of 30 um between the coil
and the switch's drawing. The band takes the MIM capacitor, whose kit cell is about 12.9 x 11.4 um for
the SPDT's 11 um plate and 5.4 x 3.9 um for the DPDT's 3.5 um plate, between the coil's two leads,
which are 30 um apart. We chose 30 um, three track widths of the coil, to keep the switch's wiring
out of the coil's fringe field, where it would carry eddy currents and couple to the coil. No field
solver was run, so neither that coupling nor the leads are in any figure.

| Top cell | Port | Side | Marked area, x1 y1 x2 y2 (um) | Size (um) |
|---|---|---|---|---|
| spdt | ant | north of the core, east of the driver | -16.495 7.58 276.505 305.58 | 293.0 x 298.0 |
| dpdt | ant1 | west of the core | -416.65 -204.68 -118.65 60.32 | 298.0 x 265.0 |
| dpdt | ant2 | east of the core | 120.55 -204.68 418.55 60.32 | 298.0 x 265.0 |

The areas are marked with Magic's fill block, which is written to the GDS as the waffle-drop layer
of each metal (62/24 for metal1). It makes no mask, and the chip's metal fill must keep out from
under the coil anyway. The cell's boundary (prBoundary, 235/4) is enlarged to take the areas in.
The mark stops 2 um short of the switch, because Magic's DRC reads the fill block back as metal
obstruction and checks the metal spacing rules against it (doc/failures.md). We do not use the
kit's inductor marker (82/24), because the kit's LVS deck takes the metal under it out of the
nets; it belongs to the coil's own cell.

On the SPDT the ANT bar lies along the core's north edge, so its metal3 and metal4 already reach
the area where the coil's lead will land, and the top adds no wiring. On the DPDT each ANT bar ends
at its shunt column's plate, so the top carries it on to the core's edge by a metal4 lead 4 um
wide over the shunt's bank and rails, where the core has no other metal4. The leads are in the
top's extraction only. In the function bench at tt they move the window gains by under 0.005 dB
(TX -1.347 to -1.351 dB, RX -1.471 to -1.476 dB, extracted), from
`signoff run signoff/dpdt_top.toml -j 2 --only spec` on the top without them and the full run with
them. The rows of signoff/dpdt.toml read the core's own
extraction, so they do not see the leads.

The SPDT's area also rises past the driver, so MODE's pad now lies inside the boundary, reached
from the north through the 35 um channel west of the area.

| Top cell | Drawing | Boundary | Boundary area |
|---|---|---|---|
| spdt | 112.5 x 152.0 um | 327.96 x 410.90 um | 134,759 um2 |
| dpdt | 235.2 x 343.2 um | 835.20 x 363.37 um | 303,487 um2 |

`signoff run signoff/spdt_top.toml -j 2` and `signoff run signoff/dpdt_top.toml -j 2` end
SIGNOFF PASS on the cells with their areas: no DRC error in the KLayout deck or in Magic's full
rules, LVS matched, and function_top 4 of 4 windows at tt. The signoff/spdt.toml and
signoff/dpdt.toml runs were not repeated, since the drawn core and decoder are unchanged.

The pictures of the two top cells above are drawn by layout/plot.py from the GDS that
`make layout-top` and `make layout-dpdt-top` wrote on 590fee1 (drawn layout). The grey outline is
the boundary and the green one the fill block.
