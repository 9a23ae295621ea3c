# Swing DAC, replica and divider in matched units, not yet on the tree

Symptom. Under mismatch the main swing and twice the replica output differ by -15.7 to +11.6% over the
corners, so several swing samples end in cal_fail or outside 540 to 660 mVppd (`swing_mismatch_samples.md`).

Cause. Hand Monte Carlo runs of one DC deck (schematic, tt, code 64 on both DACs, seeds 1 to 20, mismatch
switched off instance by instance with `mm_ok=0` in copies of the cells) split the ratio. Every npn13G2
instance draws its emitter area with 10% sigma whatever its size, so a device at 2 mA over 50 ohm carries
about 4% sigma of current, and every rppd instance draws its sheet resistance with 1.5% sigma whatever its
size.

| Share of main over replica, sigma (tt, 20 seeds) | Sigma |
|---|---|
| whole ratio | 8.2% |
| main tails over their one copy device in swing_dac | 5.4% |
| replica tail over its copy (one device each) | 4.0% |
| the two DAC lines' copy currents (single Rk and Rc, two-device servo) | 2.2% |
| mismatch in tx_driver, tx_predriver and tx_pad alone | 2.6% (stage 2 main tails 2.2%, stage 3 1.1%) |
| mismatch in swing_dac alone | 6.0% |

The 2.6% of the main path's own cells is a floor for the loop, because nothing outside tx_driver sees its
three stage 2 tails or its stage 3 resistors.

What was tried. A rework of the four cells (commit 5485387 and its notes, kept off the tree): the main
copy in swing_dac is six devices identical to the stage 2 tails, Rk and both Rc are arrays of one rppd
unit, the servo pairs and their followers are four devices each, the DAC reference sink has a cascode,
the replica's stage 2 tail is four devices over 1.25 kOhm (copied exactly in swing_dac) and its loads
are eight of the main path's own resistors in series, replica_cmp's divider resistors are 16 pieces
each, and the code window's reset values go from 24 and 104 to 12 and 112 for the 6% higher DAC gain.
The swing bench on that rework (schematic, 8 mismatch samples) read:

| Corner | Samples |
|---|---|
| tt | all eight calibrate, 554.6 to 624.6 mVppd (main over replica -4.2 to +5.6%, sigma 3.3%) |
| ff_cold | samples 1 to 7: 528.8 to 589.9 mVppd, sample 4 below 540 (termination 43.3 ohm, reference 251.7 mV, which the replica does not see); sample 8 not finished |
| ss_hot | sample 1 617.1, sample 5 669.6 mVppd; sample 2 passed the bench's 15 minutes on an intermediate start code; samples 3, 4 and 6 to 8 not finished |
| ss_cold | not run |

The rework needed new starts in the loop characterisation (mismatch samples at or below 27 °C start
from the circuit solved on nominal devices), and the lane, model and buffer benches were not run on it,
so it did not go into the tree's CI run. The crossing switches of replica_cmp cannot move in front of
the divider taps, because the taps sit at 1.5 to 2.3 V and the cell has no vcc port to drive switches
that pass them.

Fix. Not on the tree. The next steps are the lane, model and buffer benches on the rework at every
corner, the ss_cold swing samples, and the main path's share: more degeneration or more devices in
tx_driver's stage 2 tails and stage 3 resistors.
