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
signoff/lane.toml lane --corner C` on e9d9b8b (schematic, 2026-12-21, two of these runs at a time
among eight to ten ngspice jobs on the machine) gave:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| swing and replica codes | 47, 47 | 88, 88 | 61, 61 | 25, 25 |
| bit errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| far-end eye height, width | 243.2 mV, 0.784 UI | 225.6 mV, 0.778 UI | 227.9 mV, 0.745 UI | 249.8 mV, 0.798 UI |
| energy | 36.20 pJ/bit | 33.57 pJ/bit | 32.82 pJ/bit | 39.55 pJ/bit |
| devices past their limits | 0 | 0 | 0 | 0 |
| model eye against the transistor eye | 4.67% | 11.81% | 10.91% | 11.03% |
| spread of the far-end mean over whole PRBS7 periods | 0.74 mV | 1.42 mV | 0.64 mV | 0.45 mV |
| full operating point | plain Newton | true gmin stepping, 13.8 wall-minutes | plain Newton | plain Newton |
| CPU of the bench: loop training, lane, model part | 22, 625, 276 s | 56, 1455, 632 s | 47, 696, 381 s | 35, 821, 350 s |
| wall time of the bench | 25 min | 42.5 min | 21 min | 22 min |

tt ran on aeeee3b and ff_cold on b36d138, with the same bench. At tt the DACs, replica and
comparator take 4.24 pJ/bit (0.87 swing DAC, 1.09 emphasis DAC, 2.29 replica and comparator).

The ss_hot operating point is still where the time goes. The lane part at ss_hot (partial points,
operating point and transient) took 1455 CPU-s against 1215 s for the lane without the new blocks
in the CI run of ad3a7c1 (see the note on the lane's start without gmin stepping).
