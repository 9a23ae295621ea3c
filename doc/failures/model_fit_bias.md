# Model fitted at a bias the lane never runs

**Symptom.** The model-to-lane eye difference (`model_eye_error_pct`) grew from 1.1 to 3.3% to 4.8 to
11.4% when swing_dac and emph_dac went into lane_top, and the CI run of 34db00b read 8.47, 13.64, 9.82
and 12.51% at tt, ss_hot, ss_cold and ff_cold. The model's eye was low where the trained swing code
was high (ss_hot, code 88) and high where it was low (ff_cold, code 25).

**Cause.** The model's buffer records and ac runs took stage 2 and both emphasis tails from bias_gen's
fixed lines, while the lane ran swing_dac at the code that training found on the corner's loop plant
and emph_dac at the emphasis table's pair for index 31 (codes 31 and 31) in double mode.

**Fix.** The record and ac decks (`benches/model_decks.py`) now instantiate bias_gen, swing_dac and
emph_dac wired as in lane_top, with static code sources at a `Bias` (swing code, replica code and the
emphasis pair) and both enables high. bias_gen's imain line is left open, as it is only the replica's
reference in the lane. The lane bench trains the logic first, then starts the fit process with the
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

**Results.** `signoff sim signoff/lane.toml lane --corner CORNER`, bench code of cc9b7d6, schematic,
the lane and fit processes pinned together to one core of a machine shared with other runs:

| Figure | tt | ff_cold |
|---|---|---|
| swing and replica codes, emphasis codes | 47, 47, 31, 31 | 25, 25, 31, 31 |
| transistor eye height and width | 235.7 mV, 0.737 UI | 248.8 mV, 0.796 UI |
| model eye height | 247.5 mV | 256.2 mV |
| model eye error (34db00b in CI) | 4.99% (8.47%) | 2.98% (12.51%) |
| model buffer against transistor buffer, off, single, double | 2.44, 3.24, 3.27% | 2.00, 2.93, 3.56% |
| buffer record swing, off mode | 578.6 mVppd | 550.3 mVppd |
| CPU: loop training, lane process, fit process, all | 8, 214, 104, 318 s | 9, 249, 113, 361 s |

At tt we lined the model's far-end waveform up with the lane's over the compared bits (by hand, from
the run folders). The lane reads 0.995 times the model plus an offset that falls from 18 to 11 mV
across the 128 bits, and what is left after a one-period running mean of the difference is 2.2 mV rms
and 6.0 mV at most. The offset is the lane still settling from its start state (its far-end centre
drifts by -26.6 mV), which the model, steady at the first bit before t = 0, does not have. Removing it
from the lane opens the lane's eye from 235.7 to 239.5 mV, so about a third of the remaining 11.8 mV
is the start state and the rest is the shape of the edges.
