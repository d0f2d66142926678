Design review
=============

The plan was reviewed before any circuit (DR1 to DR13), read again without simulation after the
first circuits (S1 to S4), and reviewed once more before the core was drawn (DR14 to DR18, and
DR19, a case the specification asks for that the plan had left open). The second throw and the
antenna coils were reviewed before the DPDT's first circuit (DR20 to DR23), and D1 came from a
later check of the datasheets. Each row gives the failing case, its severity, the fix or the reason
for none, and the test or run that covers it with where it stands. "Schematic" and "extracted" say
which netlist a figure comes from.
Runs named "sign-off run" are ``signoff run signoff/spdt.toml`` in the CI run of 08b5d58; the crossings
and the diode form are recorded in ``doc/crossings.md`` and ``doc/layout.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and where it stands
   * - DR1
     - TX mode at ff_hot and 15 dBm: the off stacks start to conduct at 13.4 to 15.3 dBm by the
       plan's own figures, because the floating body's forward bias, uneven sharing and mismatch
       eat the 6 Vt margin.
     - High (P1dB)
     - ff_hot is the sizing corner. A hold bench measured one off device and each stack at
       ff_hot before the stacks were sized; the stacks stayed at three devices.
     - hold bench at ff_hot; p1db at every corner; p1db_mismatch, 10 samples at ff_hot.
       Extracted: 24.48 dBm worst (ff_hot), 24.47 to 24.49 dBm over the samples. Met.
   * - DR2
     - The device at the swinging end of a stack takes 0.48 to 0.58 of the stack's voltage,
       because every body has 30 to 45 fF to a DNW tied hard to VDD.
     - High (P1dB)
     - Each DNW is tied to VDD through 50 kohm of res_high_po, so it follows the bodies at RF.
       Uniform widths, no MIM capacitors.
     - p1db prints each off device's peak Vds share at 15 dBm. The swinging-end device of the
       TX shunt takes 0.54 at ff_hot on the schematic (0.60 with a hard tie), 0.49 extracted with
       Magic's wells and 0.57 at ss_cold in the diode form.
   * - DR3
     - A short transient measures the bodies at 0 V, while the body self-bias builds over
       Rb Cbody.
     - High (P1dB)
     - One transient per corner with the power stepped upward, each step held at least five bias
       time constants; two windows must agree within 0.02 dB or the run fails.
     - p1db settling check and body DC printed at 15 dBm; every step settles at every corner.
   * - DR4
     - A grid that stops before compression reports its top, and a failed point inside a loop
       repeats the previous waveform.
     - High (P1dB, model)
     - Search upward in 0.5 dB steps, stop one step past the first 1 dB crossing, print
       p1db_bounded, check each point's stop time and length.
     - tcltest cases (never compresses, expansion then compression, truncated file, repeated
       identical waveform, stopped run). The model bench exits non-zero when the core alone, the
       whole switch or the model never reaches its 1 dB point; its coarse sweep runs to 2 dB of
       compression, past every corner's knee. Met.
   * - DR5
     - Gate resistors make before they break: at ff both arms conduct for several ns on a MODE
       edge.
     - High (switching, LNA safety)
     - Each turn-on delayed by a res_high_po on a small internal node ahead of a strong output
       inverter; both turn-offs start from MODE.
     - switching bench prints bbm_gap_ns at the gates (own row, every corner, and bbm_gap_mismatch
       at ff_hot with 10 samples); crossings; hot-switch bench (15 dBm at TX while MODE toggles)
       records 0.39 V peak at the LNA input at tt, extracted (with the 10 kohm RF holds of the
       revision before). Gap 3.45 ns worst (ff_hot),
       3.33 to 3.51 ns over the samples, extracted. Met.
   * - DR6
     - With one tone, the TX-to-RX edge reads 0 ns, so t_switch judges one edge.
     - Medium
     - Each edge is timed with the tone of the new mode; the through port must sit below 10 % of
       its final envelope for 1 ns before the edge, or the run fails.
     - switching bench; tcltest case of a falling envelope. Met.
   * - DR7
     - Two tones at 2.45 GHz share one DFT bin, so the TX leak moves the RX reading by up to
       1.7 dB.
     - Medium
     - Each tone is on only in its mode's windows.
     - function bench; tcltest cases of two sources in phase and in antiphase. Met.
   * - DR8
     - Magic extracts no p-well or DNW junction diode, so the extracted netlist loses the
       junctions' nonlinearity.
     - High (P1dB, IL)
     - LVS reads a view of the circuits without the diodes; the schematic benches keep them.
       The extracted core is simulated once more with Magic's well capacitors replaced by the
       kit's pw2dn and ps2dn sized from the drawn wells.
     - LVS view and schematic benches as the fix says. The diode form at ss_cold reads
       P1dB 24.81 dBm against 25.20 dBm in Magic's form and il_rx 1.044 against 1.017 dB; at
       ff_hot its run stops above 24.0 dBm, short of its 1 dB point (doc/layout.md). Recorded.
   * - DR9
     - Capacitance-only extraction sees no wiring resistance: 80-finger devices strapped in local
       interconnect add 4 to 18 ohm.
     - High (IL)
     - Every finger strapped in metal, RF paths on wide upper metal, and the core extracted with
       ``parasitics = "rc"``, so the wiring resistance is inside every extracted figure.
     - sparam on the extracted core against sweeps/schematic.toml (the circuit files
       without wiring): the drawn wiring costs about 0.2 dB in TX mode and 0.3 dB in RX mode at
       every corner (doc/budget.md). Rows met; the RX rest term is over its 0.30 dB share.
   * - DR10
     - One BSIM instance per finger makes each extracted p1db run 15 to 60 min.
     - High (CI time)
     - Few wide fingers; the netlist form chosen from a timed run on one drawn stack (DR17).
     - Timed on the drawn RX series stack: 23.9 s (c), 768 s (rc), 2.8 s (merged); the
       merged form is kept (doc/layout.md). CI in a clean clone: 31 min 1 s on 8 cores, 15 min 49 s with KLU (7e79d85), 22 min 11 s with the model bench (8718cb8), 13 min 38 s with the cheaper figures and the DPDT (08b5d58, doc/compute.md).
   * - DR11
     - A standard ESD diode pair at the ANT pad conducts below about -0.6 V and clamps TX near
       4 dBm.
     - High (user's chip)
     - The README's port table states the compression point at the pin with the protection it
       names; transient benches load ANT with the pad's 100 fF; sparam prints return loss with
       the pad. The first advice, three kit diodes each way staying off within +-2.6 V, was
       wrong: the stack conducts well before 2.6 V.
     - sparam rl_ant_pad_db; 14.9 dB at ss_hot, extracted. ``make esd`` (three pw2nd of 100 um2
       in series each way at ANT): P1dB at the pin 19.95 dBm at ff_hot and 21.24 dBm at
       ss_cold on 08b5d58, extracted, against 24.48 and 25.22 dBm without.
   * - DR12
     - RX-mode return loss is 12 to 14 dB, not the 30 dB first written, and the off stacks'
       floating gates add a loading term.
     - Medium
     - Budgets rewritten (shunt at ANT at most 0.45 pF, loading term 0.20 dB in both modes).
     - sparam prints each budget term; every term within its budget (doc/budget.md).
   * - DR13
     - The corner reasons were wrong: res_high_po rises with temperature, and the
       break-before-make worst case is no sign-off corner.
     - Medium
     - Corner comments corrected; the crossings run once outside CI.
     - ``make crossings``, recorded in doc/crossings.md. Run on the drawn core: every row met at
       every crossing, dc_rf 15.6 mV worst at the converged tolerance, bbm_gap 2.59 ns worst at
       ff, 1.98 V, 85 C, res low.
   * - S1
     - The schematic had no DNW-to-substrate junction, so a DNW tied through 50 kohm followed the
       bodies freely and the stacks looked better shared than they are.
     - High (P1dB at ff_hot)
     - Every DNW carries the kit's ps2dn beside the p-well's pw2dn. The swinging-end share at
       ff_hot rose from 0.43 to 0.54 with it.
     - hold and p1db benches, schematic.
   * - S2
     - Extracted insertion loss would leave out wiring resistance.
     - High (IL)
     - As DR9: resistance extraction of the drawn core.
     - As DR9.
   * - S3
     - A res_high_po in series with an output inverter's pull-up charges the switch gates
       themselves, so the turn-on delay and the gate rise share one time constant.
     - High (switching, break-before-make)
     - The delay resistor drives the output inverter's own gates only.
     - switching bench and the bbm_gap rows, every corner; crossings.
   * - S4
     - DC-coupled 50 ohm ports hide whether the RF nodes are held at 0 V.
     - Medium (gate drive, off bias)
     - Hold resistors of 20 to 50 kohm; a bench with 5 pF DC blocks at TX and ANT holds 15 dBm in
       TX mode and prints the DC of TX, ANT and RX.
     - dcbias bench and the dc_rf row (at most 50 mV, every corner). The drawn core read up to
       127 mV at ss_cold with 20 kohm holds, so the RF holds went to 5 kohm and the 20 to 50 kohm
       bound was dropped. Those figures, and 45.6 mV with 5 kohm, were taken at the simulator's
       default tolerance and are mostly its error; at reltol 1e-5 the bench reads 3.8 mV at tt, 0.8 mV at
       ss_cold and 13.7 mV worst (ff_hot) in the CI run of 08b5d58 (Design failures).
   * - DR14
     - Once sw_core has its layout view, the netlist is flat and the sparam bench's arm-alone
       instances stop ngspice.
     - High (every small-signal row)
     - Arm-alone terms come from the schematic arms, which the deck includes and says so; benches
       probe only nets that the extracted netlist still names.
     - Sign-off run on the extracted core: every small-signal row printed at every corner. Met.
   * - DR15
     - A circuit fault no longer reaches the judged netlist once the core is drawn.
     - High (faults)
     - The layout script reads every size from circuits/, and each circuit fault has
       ``build = "make layout"``.
     - The rx_series dropped-zero fault carries ``build = "make layout"`` and is caught by il_rx
       in the sign-off run (3.70 dB at ss_hot). The model's fault, the TX series device typed
       with L 1.5 um, is drawn as typed (the finger pitch follows L) and caught by il_tx (3.22 dB
       at ss_hot). The model's TX gain falls with it: the model bench's core_sp deck on the
       patched core at tt gives G_TX_ON 0.376 (-2.48 dB) against 0.460 (-0.72 dB). The layout
       fault (the RX shunt gate drawn to the vcb rail) is refused by ``make layout``, whose
       extraction runs the match first.
   * - DR16
     - While P1dB is printed as a bound, no comparison (diode form, merged form, model, fault) can
       see a difference.
     - High
     - The search reaches the real 1 dB point at every corner and sample, and a collapsed step
       fails the run.
     - p1db and p1db_mismatch with p1db_bounded printed: 0 at every corner and sample, the
       search stopping one step past 1 dB below a 30 dBm top. Met.
   * - DR17
     - Finger-by-finger extraction multiplies a p1db run by about ten.
     - High (CI time)
     - One stack drawn and timed first in each netlist form.
     - Timed on the drawn RX series stack: 23.9 s (c), 768 s (rc), 2.8 s (merged); the
       merged form is kept (doc/layout.md). CI in a clean clone: 31 min 1 s on 8 cores, 15 min 49 s with KLU (7e79d85), 22 min 11 s with the model bench (8718cb8), 13 min 38 s with the cheaper figures and the DPDT (08b5d58, doc/compute.md).
   * - DR18
     - The drawn whole switch judged by one loose row: top-level routing on ANT or RX adds loss
       that no row sees.
     - High (IL)
     - The top adds no RF routing; its RF pins are the core's.
     - The top cell's RF ports are the core's plates. Its function row meets 4 of 4 windows at
       tt on the top's merged extraction. The DPDT's top carries each ANT bar to the edge of the
       core on a 4 um metal4 lead for the coil's reserved area; its function row on the top's
       merged extraction moved under 0.005 dB with the leads.
   * - DR19
     - Isolation's split into on-resistance, off-capacitance and resistor loading has only a hand
       figure, so a term over its share would go unseen while the total passes.
     - Medium (isolation, datasheet)
     - Each term measured on the arms alone, as insertion loss's are, with a budget per term.
     - ``make iso-terms`` at every corner on the circuit files and the drawn core
       (doc/budget.md). The wiring takes 8.8 to 9.8 dB against its 5.3 dB share; the divider's
       surplus covers it and the total keeps 38.5 dB against 23.2 dB. Met in total.
   * - DR20
     - TX to ANT1 at ss_cold and 15 dBm with TX and ANT1 DC-blocked: the off stacks' first devices
       on that DC node add to 1300 um against the SPDT's 550 um, so 5 kohm holds would read about
       63 mV against 50 mV.
     - High (dc_rf, DPDT)
     - The resistive holds stay in dpdt_core, each sized to the off width on its node: about
       2 kohm at TX and at each antenna, 5 kohm at RX. Note that the failing case's figures were
       taken at the simulator's default tolerance, under which the DC is mostly the simulator's
       error (Design failures); at reltol 1e-5 the SPDT reads 0.8 mV at ss_cold instead of 45.6 mV.
     - dpdt_dcbias in both SEL states at every corner: 5.3 mV worst (ff_hot), extracted, in the
       CI run of 4ab60fd; 11.0 mV on the circuit files, 24 mV there with 5 kohm holds. At the
       crossings on the circuit files: 1.1 mV at ss_cold_res_low, 1.8 to 2.0 mV at the other cold
       crossings, 12.6 mV worst (ff_hot_res_high); on the drawn core in doc/crossings.md. Met.
   * - DR21
     - The SPDT's sign-off used 145 to 183 CPU-minutes, and the DPDT's rows would need 330 or more
       at the SPDT's cost a figure, against 200 in all and 120 minutes on two cores.
     - High (CI time)
     - Each figure made cheaper, no row dropped: the p1db staircase steps 2 dB to 0.2 dB of
       compression, then 0.5 dB; the model bench's transistor staircase takes a reference step,
       then 0.5 dB steps from 1 dB under the fitted model's point; the merged core's couplings
       under 0.01 fF go to vss; every DPDT move in one switching transient a corner, and the
       DPDT's gap from a bench without tones.
     - The CPU table of each CI run (doc/compute.md). The CI run of 08b5d58 took 61.1 CPU-minutes
       with the DPDT on its circuit files, every locked figure within 0.02 dB or 0.05 ns of the run
       of 492d6d9. With the DPDT drawn, its merged core ties its resistors' substrate pins and its
       couplings to the supplies and enables to vss, and its transient decks use KLU. The CI runs
       of 4ab60fd and 3cb0ffa took 167 and 183 CPU-minutes, under 200, but 40 minutes of wall time
       on 8 cores against 30. The DC benches then stopped at 200 ns (SPDT) and 120 ns (DPDT)
       once their windows had settled, the p1db staircases' coarse steps start at 15 dBm, and
       the configurations sign off two at a time on half the cores each. The CI run of 9b74839,
       with the matched configurations added, took 148.9 CPU-minutes and 23 min 54 s on 8 cores.
       The CPU budget is met in every later run (188.3 CPU-minutes in that of 812df03), but the
       same work took up to 30 min 45 s there as the machine slowed (doc/compute.md). The 30
       minutes stand unmet in signoff/pending.
   * - DR22
     - A shunt coil's loss was budgeted at 10 log10 instead of 20 log10(1 + 25 G), half its value,
       and ind_03_90 would put RX mode at 2.18 dB.
     - Medium (il, matched configurations)
     - A coil term of 0.16 dB in both paths: ind_05_125 with a MIM plate (11 um for the SPDT,
       3.5 um at each DPDT antenna, whose port carries more than expected), ind_03_90 excluded.
       One run at 85 C with the coil's series resistance raised 23 % (``make matched-hot``).
     - The matched configurations' il rows (il_tx, il_rx in spdt_matched; il_tx1, il_tx2, il_rx1,
       il_rx2 in dpdt_matched), extracted cores with the schematic match, in the CI run of
       9b74839: 0.974 and 1.348 dB (SPDT, ss_hot), 1.408 and 1.582 dB (DPDT). The match's own
       term reads 0.163 dB. The recorded 85 C run with the coil 23 % up: 0.180 dB for the term,
       0.992 and 1.364 dB (SPDT), 1.427 and 1.600 dB (DPDT), every row met (doc/matching.md). Met.
   * - DR23
     - TX to ANT1 at ss_hot: ANT2 looks into its on shunt and reads 5.4 to 8 dB of return loss,
       under the 10 dB of a row held at both antennas.
     - Medium (rl_ant, DPDT)
     - The row is the active antenna's return loss in each of the four states, the port that
       the specification's row covers; the idle antenna's figure is printed and recorded.
     - dpdt_sparam: rl_ant 13.9 dB worst (ss_hot), extracted, in the CI run of 4ab60fd; the idle
       antenna 8.5 to 11.0 dB, printed (doc/dpdt.md). Met.
   * - D1
     - PA on at 15 dBm across a MODE edge: the single TX series device exceeds 1.8 V in the
       break.
     - Medium
     - None, no row covers it; the datasheet says PA off across MODE edges.
     - No committed bench reads it.
