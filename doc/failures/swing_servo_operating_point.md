# No operating point for the mismatch samples after the swing DAC rework

## Symptom

With the six-device main copy and the unit-array resistors in swing_dac (commit 9d5561a), the first operating point of the loop characterisation failed dynamic and true gmin stepping and source stepping at tt sample 1 and at ff_cold sample 1, and went on to a transient operating point that ran for more than five CPU minutes. ss_hot sample 1 converged through its temperature sweep. A hand DC deck of the same cells converged at code 64 and failed at codes 48 and 80 on tt seed 1, and the characterisation deck on nominal devices converged at code 48 after dynamic gmin stepping.

## Cause

Not isolated. Going back to the previous swing_dac alone made the tt sample 1 deck converge, and neither the new reference, the new cascode base nor the old replica comparator or emph_dac did. The servo loops of the two DAC lines are the likeliest place, because the copy now carries about 11 mA on a 35 Ohm Rc, close to where its cascodes saturate.

## Fix

- Nodesets of the two servos at their balanced levels, as shares of vcc, let the tt sample 1 deck converge after true gmin stepping in a hand run, but the same starts in the bench still failed at tt and ff_cold sample 1.
- The characterisation now solves its first point once on nominal devices (the sample's header with the kit's mismatch sections swapped for the nominal ones) and starts the sample's deck from all of those node voltages. The tt sample 1 deck then converged at every point after dynamic gmin stepping, in 87 CPU seconds for the whole characterisation on a loaded machine.

At ss_hot the nominal start made every point of the temperature sweep slow (two points in four CPU minutes at sample 4), while sample 1 had converged through all six points in 70 s from the idle and servo starts. The nominal start is therefore used at or below 27 °C only.

The nominal run only gives the starting guess. Every reading still comes from the sample's own deck, which the swing transient checks against its own reading of the check point.
