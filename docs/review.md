# Review table

Each finding of the plan's design review, the test or run that covers it here, and where it
stands. "Met" means met on the schematic at the four sign-off corners in the sign-off run of
2026-12-24; nothing is drawn or extracted yet.

| Finding | Covered by | Where it stands |
|---|---|---|
| DR1 P1dB has no margin at ff_hot | hold bench at ff_hot (one off device, each stack), run before the stacks were kept; p1db row at every corner; p1db_mismatch, 10 samples at ff_hot | One off device holds 2.0 V peak at ff_hot; neither stack compresses up to 24 dBm. P1dB is above the bench's top at every corner and sample. Met. |
| DR2 stacks share the swing unevenly | p1db prints each off device's peak Vds share at 15 dBm; hold bench compared a hard DNW tie with the 50 kohm tie | The 50 kohm tie with the ps2dn junction gives 0.54 for the swinging-end device at ff_hot (hard tie 0.60), and was kept. Uniform widths; no MIM caps needed. Handled. |
| DR3 body self-bias needs time | p1db: one transient, 60 periods a step, two windows within 0.02 dB or the run fails; body DC printed at 15 dBm | Every step settles at every corner; body DC within 60 mV at 15 dBm. Handled. |
| DR4 compression search has no defined ends | post script: search upward in 0.5 dB steps from 4 dBm, bounded top, p1db_bounded printed, stop time and repeated waveforms checked; tcltest cases (never compresses, expansion then compression, truncated file, repeated identical waveform) | Handled for the transistors. The model bench that must exit non-zero when bounded is not built yet (pending). |
| DR5 gate resistors make before they break | ctrl_driver with each turn-on delayed on its own node; switching bench prints bbm_gap_ns at the gates, own row at every corner; the crossings at ff, 1.98 V (85 C and -40 C, res high and low) and ss, 1.62 V, 85 C, res low run once outside CI | Gap 2.8 ns or more at the corners, 2.2 ns at the worst crossing. The hot-switch bench (15 dBm at TX while MODE toggles, tt) records 0.38 V peak at the LNA input in the 20 ns after an edge, against 6 mV in steady TX mode; no row limits it. |
| DR6 one tone can't time the TX-to-RX edge | switching bench times each edge with the tone of the new mode; the post fails if the through port is not below 10 % for 1 ns before the edge; tcltest case of a falling envelope | Handled. |
| DR7 two tones share one DFT bin | function bench turns each tone on only in its mode's windows; tcltest cases of two sources in phase and in antiphase | Handled; function and function_tt met. |
| DR8 Magic extracts no p-well/DNW junction | the schematic carries pw2dn per p-well and ps2dn per DNW | Schematic done; the drawn core's handling waits for the layout (pending). |
| DR9 extraction sees no wiring resistance | layout script's report of each RF path's resistance, inserted in the benches that judge the drawn core | Not built yet (pending). |
| DR10 sign-off can't finish once drawn | compute budget in docs/budget.md; one p1db run timed at typical | Schematic p1db: 3 min 20 s at tt alone (4 min 51 s with the earlier 24 dBm top); whole run 10 min on 8 cores. The extracted core's cost is for the layout. |
| DR11 the chip's ANT ESD can clamp the swing | ESD rule in the port table; transient benches load ANT with the 100 fF pad; sparam prints return loss with the pad | Handled; return loss with the pad 15.5 dB at ss_hot. |
| DR12 return-loss and loading arithmetic | sparam prints each insertion-loss term of both modes | Handled; every term within its budget (docs/budget.md). |
| DR13 corner reasons were wrong | crossings run once outside CI for the switching bench | Run for the driver: the worst gap is at res low, not res high, and the slowest switching at ss_cold. The other benches' crossings are not run yet (pending). |
