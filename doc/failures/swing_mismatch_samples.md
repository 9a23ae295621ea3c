# Swing over the mismatch samples

**Symptom.** `signoff run signoff/lane.toml` (schematic, clean clone of commit da9d040, 2026-12-21)
ran the swing bench on 8 mismatch samples at each corner. At tt, 7 samples calibrated to 540.2 to
641.9 mVppd and sample 5 ended in `cal_fail` (trip codes 15, 15, 28, 28, below the window's 24). At
ss_cold every sample calibrated, 553.5 to 653.7 mVppd. At ss_hot sample 2 read 691.3 mVppd, sample 7
ended in `cal_fail` (trip codes 116, 116, 106, 106, above the window's 104), and the transient of
sample 5 found no initial point in bias_gen's reference device. At ff_cold the loop characterisation
of the mismatch samples found no operating point at all (gmin and source stepping failed at 27 °C in
bias_gen's reference device), although the same deck converges in about 64 s on nominal devices.

**Cause.** The spread of the calibrated swing is the main path against the replica, up to 9% under
mismatch at tt, which the four-state mean does not remove because it is a gain error, not an
offset. Samples near the window's edges then leave it. The failed operating points sit in bias_gen's
servo with the mismatch of its reference device, and were not looked into further.

**Fix.** None yet. The replica must match the main path within about 1% (its devices at the main
path's densities and counts), and the ff_cold start needs the same temperature-sweep start that the
characterisation uses at ss_hot, checked under mismatch. The swing bench gets 15 minutes a sample,
so a stalled operating point fails the sample instead of holding CI. Row `swing` pending.

## Second attempt

The replica, swing DAC and divider were rebuilt from matched units (`doc/failures/swing_replica_mismatch.md`), the DAC reference was made to follow the lvl diode (`doc/failures/dac_reference_corners.md`), and the window's reset values went to 12 and 112. The characterisation of a sample starts from the same circuit on nominal devices (`doc/failures/swing_servo_operating_point.md`).

`signoff sim signoff/lane.toml swing --corner tt --samples 8 -j 1` (schematic, tree of commit 8cf5ba3, 2026-12-21) calibrated every sample, to 574.08, 611.60, 580.64, 554.57, 624.62, 594.57, 613.46 and 586.11 mVppd for samples 1 to 8. The main swing over twice the replica output at the balance read -4.2 to +5.6% (sigma 3.3%), and the replica offset -26 to +52 mV. Sample 5, which ended in `cal_fail` before, trips at codes 46 and 42.

At ff_cold (`--samples 8 -j 1`, same tree) samples 1 to 7 read 546.59, 581.20, 556.19, 528.78, 589.92, 568.22 and 582.19 mVppd, every one calibrated, with balance codes 22.5 to 40.7 inside the new window. Sample 4 misses the 540 mVppd minimum. Its termination reads 43.29 Ohm and its reference 251.7 mV against 261 to 265 mV in the other samples, so its low swing comes from the main path's own termination and from the reference sinks, neither of which the replica sees.

At ss_hot sample 1 calibrated to 617.13 mVppd with trip codes 117 and 95 (balance 106.4, inside the window's 112). Sample 2 ran out of the bench's 15 minutes on the bench code of that moment, and samples 3 and 4 were stopped by hand while the characterisation's start was changed, so they say nothing about the circuit. Sample 5 calibrated to 669.58 mVppd (trip codes 97 and 89, reference 339.9 mV, termination 53.80 Ohm, main over replica -0.9%), above the 660 mVppd maximum. Samples 6 to 8 at ss_hot and sample 8 at ff_cold were stopped unfinished at the time limit of this work, and ss_cold was not run on this tree.

So the row still misses at ff_cold sample 4 and ss_hot sample 5. The nominal corners of this tree sit near 566 and 637 mVppd by hand DC runs, about 4.5% inside each end, and the samples spread by 3.3% sigma, of which about 2.6% comes from tx_driver's own stage 2 tails, stage 3 resistors and termination.

The transient's start at the trained codes (commit 8cf5ba3) did not shorten ss_hot: sample 1 took 377.5 CPU seconds in its transient with the old start, and sample 5 passed 6.5 CPU minutes there with the new one, on a machine loaded to about 8.
