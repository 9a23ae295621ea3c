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
