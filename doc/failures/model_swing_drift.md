# Swing drift past 5% in the model's drift run

**Symptom.** With the loop characterised at the corner and the real logic trained and drifted on it,
`signoff sim signoff/lane.toml model --corner C` (model on the schematic blocks, 2026-12-21, tree of
the merge that put the replica's reference on its input) printed `swing_drift_pct` of 5.17% at tt,
8.50% at ss_cold and 4.58% at ff_cold against 5%. The ss_hot run had not finished when this note was
written.

| Corner | Trained swing, code | At 100 °C before the step | Worst, after the 5% supply step at 100 °C |
|---|---|---|---|
| tt (trained at 27 °C) | 594.8 mVppd, 46 | 610.6 mVppd (+2.7%) | 625.5 mVppd (+5.17%), vdd 1.20 to 1.26 V |
| ss_cold (trained at 0 °C) | 609.9 mVppd, 60 | 643.2 mVppd (+5.5%) | 661.8 mVppd (+8.50%), vdd 1.14 to 1.197 V |
| ff_cold (trained at 0 °C) | 569.2 mVppd, 24 | 581.7 mVppd (+2.2%) | 595.3 mVppd (+4.58%), vdd 1.26 to 1.323 V |

**Cause.** Two parts, both larger than the drift budget of the architecture (2.0% for the supply
step, 0.9% for the termination's TC, 0.6% of dither). The loop holds the replica on its reference
while the main path's swing rises 2.2 to 5.5% from the training temperature to 100 °C, so the main
and replica gains do not track over temperature (the swing bench already reads the main swing 1 to
7% off twice the replica output at the balance on nominal devices). On top of that, a 5% step of vdd
moves the swing by about 2.5% before the loop answers, which is the swing DAC's sensitivity to vdd.

**Fix.** Not made yet. The replica must track the main path's gain over temperature (its devices
and resistors at the main path's densities, with no trimmed single-device eighths), and the swing
DAC's units need a supply rejection of about 2% for 5% of vdd (a cascode on the unit array). The row
`swing_drift` stays pending with these figures.

**Later runs.** With the drift ramp at one code every 4 rounds (82374ff, `model_bench_cpu.md`),
`signoff sim signoff/lane.toml model --corner C` printed 4.84% at tt, 3.49% at ss_hot, 8.81% at
ss_cold and 4.08% at ff_cold on 2026-12-21. The same plants at 8 rounds a code read the same at tt,
ss_cold and ff_cold, and 3.43% at ss_hot, where the worst point lies on the ramp near 0 °C.
