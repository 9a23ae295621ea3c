# Circuit fault refused while its row still fails

Symptom. The fault `replica_load_rhigh` (`tests/faults/replica_load_rhigh.patch`, the replica's 800 ohm
load across drawn in rhigh instead of rppd) was entered as a `[[fault]]` on `spec:swing_drift`. In the
clean-clone CI run of 9b67812 its model runs read swing_drift at 14.5% (tt), 14.2% (ss_hot), 21.2%
(ss_cold) and 17.9% (ff_cold), against 5%, but signoff failed the fault check with "spec:swing_drift
fails without the fault too, so it can catch nothing", and the run ended SIGNOFF FAIL. The four model
runs of the fault also took about 20 of the run's 62 minutes.

Cause. Without the patch swing_drift already fails at ss_cold (8.90%), and signoff judges a fault by the
whole row, so a row that fails at one corner cannot catch anything. The fault was planted before the
part it guards was met.

Fix. The `[[fault]]` entry is taken out of `signoff/lane.toml`, and the patch stays in `tests/faults/`
under the pending item `fault-circuit-model`. It goes back in once swing_drift is met at every corner.

**Later run.** With the three-temperature plant and the drift runs of every step at both ends,
the model bench on a copy of ec7da95 with the patch applied (`signoff sim signoff/lane.toml model
--corner tt`, schematic blocks) read swing_drift 13.12% against 5% with drift_loop_fault 0, and
balance codes of 36.80, 46.58 and 78.91 at 0, 27 and 100 °C against 40.83, 46.58 and 63.59 without
it. The fault would be caught at tt, but swing_drift still fails at ss_cold without it (7.12% on
ec7da95), so the entry stays out.

**Entered, and not counted.** With swing_drift met at every corner (3.23, 2.07, 2.79 and 3.53%),
the `[[fault]]` went back into `signoff/lane.toml` on `spec:swing_drift`. In the clean-clone CI run of
d9a8179 the fault's model runs read:

| Corner | swing_drift with the patch | drift_loop_fault with the patch |
|---|---|---|
| tt | 10.74% | 1 of 8 |
| ss_hot | no figure | 4 of 4 |
| ss_cold | 2.04% | 2 of 4 |
| ff_cold | 1.54% | 2 of 4 |

At ss_hot every drift run raised loop_fault, so the bench printed drift_loop_fault = 4 and exited 1
without a drift figure, as it is written to do. signoff takes a corner whose command failed as an
error on every row of that bench, and an error is not a change from pass to fail, so it reported that
no item of spec:swing_drift went from pass to fail and the run ended SIGNOFF FAIL. At ss_cold and
ff_cold the loop faulted in half the runs, and the runs that stayed clean drifted less than without
the patch, so the fault shows mostly as loop_fault there.

The fault stays in `signoff/lane.toml` as a listed miss (`lane:faults:replica_load_rhigh` in
`signoff/pending`). Whether a corner in which every drift run faults should still print its figures
and leave the verdict to the rows (drift_loop_fault fails there in any case), and whether the fault
should then name `spec:drift_loop_fault`, which it moves at every corner, is not settled yet.
