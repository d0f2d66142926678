Design review of the plan: second round
=======================================

A second reading of the plan and the specification, done without simulation, raised the four
cases below. Each was then run on the shortest bench that shows it. The first round's findings
(DR1 to DR13) are tracked, with their tests and status, in the project's review table under docs.

.. list-table::
   :header-rows: 1
   :widths: 28 10 36 26

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - The schematic has no DNW-to-substrate junction, so a DNW tied through 50 kohm follows the
       bodies freely and the off stacks look better shared than they will be on silicon.
     - High (P1dB at ff_hot)
     - Every DNW carries the kit's ps2dn diode, sized from the DNW planned around its p-well,
       beside the pw2dn diode of the p-well. With it the swinging-end device of the TX shunt stack
       takes 0.54 of the stack's peak voltage at 15 dBm and ff_hot; the same run without the ps2dn
       diodes gives 0.43, so the case held, and a DNW tied hard to VDD gives 0.60. Neither stack
       reaches its 1 dB point below 24 dBm with the diodes in. The drawn core must keep
       the diode once: added back per drawn DNW unless Magic already extracts the DNW's area
       capacitance, which its SKY130 tech does.
     - hold bench at ff_hot (schematic); p1db and p1db_mismatch rows. The extracted form waits
       for the layout and is on the pending list.
   * - The extracted insertion-loss rows would leave out wiring resistance, since extraction
       gives capacitance only.
     - High (IL, isolation, once drawn)
     - Not built yet: the layout script must report the series resistance of each RF path and of
       the RX shunt's ground return, and every bench that judges the drawn core must insert those
       resistances in series, so that il_tx, il_rx and iso_tx include them.
     - The layout rows, on the pending list.
   * - A res_high_po in series with an output inverter's pull-up charges the switch gates
       themselves, so the turn-on delay and the gate rise share one time constant, and on the
       falling MODE edge the break is delayed too.
     - High (switching time, break-before-make at ff)
     - Each turn-on delay sits on a small internal node (a res_high_po into the output inverter's
       own gates) ahead of a low-resistance output inverter; both turn-offs start from MODE, one
       fast stage at most before the output. The gaps are 2.2 to 5.4 ns and the switching time at
       most 13.7 ns over the corners and the crossings run.
     - switching bench: t_switch and the project's bbm_gap row at every corner; crossings run
       once outside CI.
   * - DC-coupled 50 ohm ports hide whether the RF nodes are held at 0 V, and the hold resistors
       had no upper limit.
     - Medium (gate drive, off-device bias)
     - A bench with 5 pF DC blocks at TX and ANT, as the user's, holds 15 dBm in TX mode and
       prints the DC of TX, ANT and RX. The rectified body current shifts TX by about 14 mV at
       typical. The hold resistors are bounded to 20 to 50 kohm. Note that with both hold
       resistors deleted the nodes still sit near 30 mV, because the off stacks' inner-node
       resistors also return them to ground.
     - dcbias bench and the project's dc_rf row (at most 50 mV, every corner).
