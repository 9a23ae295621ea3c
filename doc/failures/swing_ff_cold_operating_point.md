# No operating point for the ff_cold mismatch samples

Symptom: in the clean-clone CI run of commit da9d040 the loop characterisation of every ff_cold mismatch sample of the swing bench failed its first dc point at 27 °C, after 21 to 28 minutes of gmin stepping, source stepping and a transient operating point. ngspice named bias_gen's reference device (xbias.xqref) as the element that did not converge, and printed that the devices' temperature limiting function received NaN.

Cause: the NaN message is not the cause. It appears in the first Newton iteration of every deck we tried, on nominal devices at tt too and with bias_gen alone, and in the samples that converge. With the KLU solver the deck of sample 1 fails in 16 s, which made quick bisection possible. Without replica_cmp the deck converges for every sample we tried (1, 2, 3, 5), and it also converges with the comparator's divider, crossing switch and clocked latch alone. The trouble comes with the set-reset latch that holds the decision and the inverters after it. With the clock low that latch has two stable states, so the dc problem has no single answer there, and at ff_cold with mismatch Newton did not settle into either of them. A 1 MOhm bleed on out_bar let sample 1 converge but not samples 2, 3 and 5, so it was dropped.

Fix: the characterisation deck starts the comparator idle with its decision held at one (nodesets on the latch, the held decision and the synchroniser inverter). With these nodesets every sample tried with KLU (1, 2, 3, 5, 6, 7, 8) converged. The circuit is unchanged.

Result: `signoff sim signoff/lane.toml swing --corner ff_cold --samples 8 -j 2` (schematic, 2026-12-21) found an operating point in every sample. Samples 1, 2 and 7 calibrated to 559.4, 614.2 and 571.2 mVppd. Samples 3, 4, 5, 6 and 8 ended in a calibration failure on their plants, with trip codes (0, 0, 49, 49), (22, 22, 22, 22), (0, 0, 7, 7), (15, 15, 13, 13) and (40, 40, 5, 5). On nominal devices the ff_cold balance sits at code 24, the window's lower end, so a sample that needs a few codes less leaves the window, and large replica offsets (samples 3 and 8) push one state to code 0. The characterisation still took 246 to 377 CPU seconds a sample on a loaded machine, because every point went through gmin stepping, so a sample took 327 to 455 s against the 90 s it may take. A hand run of the sample 2 deck with a plain op at 0 °C in place of the sweep from 27 °C gave the same readings in 137 s against 377 s, and points below 27 °C are now solved at their own temperature (`doc/failures/characterise_point_continuation.md`).
