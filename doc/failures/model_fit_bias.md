# Model fitted at a bias the lane never runs

**Symptom.** The model-to-lane eye difference (`model_eye_error_pct`) grew from 1.1 to 3.3% to 4.8 to
11.4% when swing_dac and emph_dac went into lane_top, and the CI run of 34db00b read 8.47, 13.64, 9.82
and 12.51% at tt, ss_hot, ss_cold and ff_cold. The model's eye was low where the trained swing code
was high (ss_hot, code 88) and high where it was low (ff_cold, code 25).

**Cause.** The model's buffer records and ac runs took stage 2 and both emphasis tails from bias_gen's
fixed lines, while the lane ran swing_dac at the code that training found on the corner's loop plant
and emph_dac at the emphasis table's pair for index 31 (codes 31 and 31) in double mode.

**Fix.** The record and ac decks (`benches/model_decks.py`) now take lane_top's own bias_gen,
swing_dac and emph_dac instances, with their nets renamed for the records, static code sources at a
`Bias` (swing code, replica code and the emphasis pair) and both enables high. So they follow lane_top
when the cells change, and a lane_top port on them that the records do not drive fails the deck.
bias_gen's imain line is left open, as it is only the replica's reference in the lane. The lane bench trains the logic first, then starts the fit process with the
four codes on its command line (`lane.py fit DIR SWING REPLICA CODE_A CODE_B`) and runs the transient
at the same codes. The fit writes its codes into its figures, and the comparison fails when they
differ from the lane's. With `MODEL_DATA_PATH=1` the model bench fits the data path at the codes that
its own training found, with the emphasis pair of index 31. Off and single mode still ground the
unused emphasis tails' bases at tx_driver, so the fit sees each path on its own.

**Tests.** The decks are checked to hold the bias's codes bit by bit and to wire the DACs as lane_top
does. `tests/cases/model_swing_codes.npz` (written by `benches/model_code_case.py` at tt on f23d55f,
schematic) holds off-mode records at swing codes 20 and 60 and the main DAC current at those codes and
at twice them (4.610 and 6.239 mA, 5.421 and 8.797 mA). The model fitted on each record alone reads
471.2 and 631.1 mVppd, a ratio of 1.339 against the DAC's 1.353 (1.0% low, from the compression of
stages 3 and 4). The test allows 2%. An ignored code (ratio 1) or a doubled one (ratio 1.623) fails it.

**Results.** `signoff sim signoff/lane.toml lane --corner CORNER`, bench code of cc9b7d6, schematic
(the decks of a00f8b5 are the same text at every corner, and a tt rerun on af58941 printed the same eyes,
errors and codes in 315 CPU-s), the lane and fit processes pinned together to one core of a machine shared
with other runs. The model's eye widths were not printed by the bench. They come from the bench's own
fit and eye functions run by hand on the records in each run folder, which gave the printed heights
again.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| swing and replica codes, emphasis codes | 47, 47, 31, 31 | 88, 88, 31, 31 | 61, 61, 31, 31 | 25, 25, 31, 31 |
| transistor eye height and width | 235.7 mV, 0.737 UI | 230.0 mV, 0.729 UI | 230.1 mV, 0.690 UI | 248.8 mV, 0.796 UI |
| model eye height and width | 247.5 mV, 0.785 UI | 217.3 mV, 0.770 UI | 235.2 mV, 0.743 UI | 256.2 mV, 0.799 UI |
| model eye error (CI run of 34db00b) | 4.99% (8.47%) | 5.49% (13.64%) | 2.18% (9.82%) | 2.98% (12.51%) |
| model buffer against transistor buffer, off, single, double | 2.44, 3.24, 3.27% | 2.80, 3.78, 4.62% | 2.91, 3.56, 3.86% | 2.00, 2.93, 3.56% |
| buffer record swing, off mode | 578.6 mVppd | 626.6 mVppd | 591.8 mVppd | 550.3 mVppd |
| CPU: loop training, lane process, fit process, all | 8, 214, 104, 318 s | 16, 737, 400, 1137 s | 12, 243, 119, 362 s | 9, 249, 113, 361 s |

The ss_hot lane stays within its 25 CPU-minutes. Its fit process took 400 s against 306 s in the CI
run of 34db00b, and every one of its decks still falls back on true gmin stepping after the warm start
(`model_ss_hot_start.md`). At ss_hot the double-mode buffer error rose from 3.44 to 4.62% against the
5% limit, because the DACs at code 88 give that record 626.6 mVppd where bias_gen's lines gave about
508 mVppd, and stage 4 compresses more.

We lined the model's far-end waveform up with the lane's over the compared bits, by hand from the run
folders. At tt the lane reads 0.995 times the model plus an offset that falls from 18 to 11 mV across
the 128 bits, and at ss_hot 0.993 times the model plus an offset that rises from -22 to -6 mV. What is
left after a 32-bit running mean of the difference is 1.9 to 4.5 mV rms and 5.5 to 9.0 mV at most over
the four corners. The offset is the lane still settling from its start state (pending as
`lane-start-state`), which the model, steady at the first bit before t = 0, does not have. At tt,
taking the offset out of the lane opens its eye from 235.7 to 239.5 mV. At ss_hot it closes it from
229.4 mV (the printed 230.0 mV, read on a 1 ps grid) to 220.3 mV, within 1.3% of the model's
217.4 mV. So after the bias, most of what remains of the eye difference is the lane's start and not
the model's buffer.
