# Lane at ss_hot with the DACs, replica and comparator in lane_top

**Symptom.** With swing_dac, emph_dac, replica and replica_cmp in lane_top at static codes (swing 46
on both DACs, emphasis 31 and 31, replica input one, comparator clock low),
`signoff sim signoff/lane.toml lane --corner C` (schematic, 2026-12-21, 128 bits) was error-free
with every locked row met at tt (eye 245.1 mV and 0.783 UI, 35.22 pJ/bit, 1679 CPU-s), ss_cold
(217.2 mV, 0.744 UI, 1741 CPU-s) and ff_cold (281.7 mV, 0.789 UI, 39.10 pJ/bit, 1769 CPU-s), all on
a machine running eight to nine ngspice jobs. At ss_hot the operating point failed dynamic gmin
stepping and took about 32 minutes of true gmin stepping, and the run passed the bench's 40-minute
limit in the transient.

**Cause.** Not settled. The same lane without the new blocks also needs true gmin stepping at ss_hot,
and finished it in about 13 minutes on a lighter machine, so the new blocks at least double the time
to a hard operating point. The swing bench met the same thing in the calibration path alone, and
reaches ss_hot there by a dc sweep of temperature from 27 °C with node sets for the transient.

**Fix.** The blocks are taken out of lane_top until the lane's start reaches ss_hot in time, for
example from node sets of a temperature sweep as the swing bench does. The energy of the lane at tt
then leaves out the 4.1 pJ/bit that they added in the tt run above. Pending as `lane-dac-blocks`.

## Back in lane_top at the trained codes

The lane bench now trains the real logic on the loop plant of its own corner (the swing bench's
characterisation without slopes, then the logic in Icarus) and holds the DACs at the codes it ends
on, with emphasis index 31 of the emphasis table in double mode, the replica at one and the
comparator clock low. With the square clocks and the 0.2 ohm supplies of CI, `signoff sim
signoff/lane.toml lane --corner C` on e9d9b8b (schematic, 2026-12-21, eight to ten ngspice jobs on
the machine) gave:

| Figure | ss_hot | ss_cold |
|---|---|---|
| swing and replica codes | 88, 88 | 61, 61 |
| bit errors / bits compared | 0 / 128 | 0 / 128 |
| far-end eye height, width | 225.6 mV, 0.778 UI | 227.9 mV, 0.745 UI |
| energy | 33.57 pJ/bit | 32.82 pJ/bit |
| devices past their limits | 0 | 0 |
| spread of the far-end mean over whole PRBS7 periods | 1.42 mV | 0.64 mV |
| pads at t = 0 | -0.16 mV | 0.0 mV |
| full operating point | true gmin stepping, 13.8 wall-minutes | plain Newton iterations |
| CPU of the bench: loop training, lane, model part | 56, 1455, 632 s | 47, 696, 381 s |

The ss_hot operating point is still where the time goes. The lane part at ss_hot (partial points,
operating point and transient) took 1455 CPU-s against 1215 s for the lane without the new blocks
in the CI run of ad3a7c1 (see the note on the lane's start without gmin stepping).
