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

**Three-temperature plant.** The drift run's plant was then characterised at 0, 27 and 100 °C
with the corner's process and supplies and interpolated piecewise, in place of 5 °C and 2% steps
extrapolated from the corner's own temperature. The 27 °C slopes had put the tt balance at 65.23
against 63.59 from a direct 100 °C fit. Each DAC line now has its own temperature and supply
terms, so the replica no longer runs on the main line's slopes, and the supply slopes are taken
at the drift run's own step end points. Every 5% step that stays inside the specified range is
run, at 0 °C and at 100 °C: up from the low supplies at the slow corners, down from the high ones
at ff_cold, and both ways at tt. A run in which loop_fault rises is counted in
`drift_loop_fault` and gives no drift figure, so `swing_drift_pct` is the largest excursion of
the runs without a fault, and the bench fails when every run faulted.

`signoff sim signoff/lane.toml model --corner CORNER`, model on the schematic blocks, one run at
a time on 2026-12-21 (tt on 18aa9a5, the other corners on ec7da95, whose only change is how a
point off the deck's own temperature is solved, which tt does not meet):

| Corner | swing_drift | drift_loop_fault | Runs | Balance code at 0, 27, 100 °C | Worst run |
|---|---|---|---|---|---|
| tt | 3.65% | 0 | 8 | 40.83, 46.58, 63.59 | vcc up at 100 °C, +3.65% |
| ss_hot | 4.65% | 0 | 4 | 60.60, 67.30, 87.54 | on the ramp, before the step, −4.65% |
| ss_cold | 7.12% | 0 | 4 | 60.60, 67.30, 87.54 | vcc up at 100 °C, +7.12% |
| ff_cold | 2.49% | 0 | 4 | 24.16, 29.73, 45.65 | vcc down at 100 °C, −2.49% |

Between the three temperatures the plant is interpolated. By hand, fits at 13.5 and 63.5 °C on
the tt run's header and cells (schematic blocks, 18aa9a5) gave balance codes of 43.661 and
54.868, where the plant of the stored tt readings gives 43.656 and 54.674, and the swing at those
codes within 0.06%.

ss_cold still fails. From the plants of these runs, the swing at the balance code rises from
604.4 mVppd at 0 °C to 631.6 mVppd at 100 °C (+4.5%) at the slow corners, while the main path
stays within 0.2 points of the replica (main over twice the replica −7.66, −7.55 and −7.72% at 0,
27 and 100 °C). The rise is the reference drop, which grows by 4.57% over the range. R_ref's rppd
TC gives 1.7% of it and is cancelled by the replica's own rppd loads. The rest (about +0.027% per
°C) is the reference sinks' copy of IREF, which the loop cannot see. Trained at 0 °C and stepped
up at 100 °C, the two add to 7.1%. At tt the copy drifts by about +0.019% per °C and at ff_cold by
+0.010% per °C. The fix is a reference copy of IREF that holds within about 1% over the range,
which is a change to the replica's reference sinks and bias_gen, not to the loop.

**Sinks on a follower of their own.** The reference sinks now sit on a bias_gen follower that runs
at the master follower's density, so they copy XQREF over temperature (note "Reference sinks that
drifted off IREF"). `signoff sim signoff/lane.toml model --corner C` on 27275a4 (model on the
schematic blocks, 2026-12-22) read 3.23% at tt, 2.07% at ss_hot, 2.79% at ss_cold and 3.53% at
ff_cold, with no run raising loop_fault.
