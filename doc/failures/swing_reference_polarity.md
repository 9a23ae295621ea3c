# Replica reference that does not follow the replica input

Symptom: the swing bench stops at its characterisation in every tt mismatch sample, because the reference drop reads +309 to +311 mV with the replica input at one and the same at zero. A hand run of the same operating points (schematic, tt, sample 1) gave a tap difference of -151 mV at code 48 with the input at zero, so the comparator can never trip in the two zero states.

Cause: the replica's eight IREF sinks always pull vrefn, so vrefp - vrefn is positive whatever `one` is. The comparator subtracts the reference from the replica output at its taps, and the logic and the loop plant both expect the reference to change sign with the replica's input, so that the one and zero states see the replica offset with opposite signs. With a fixed reference the zero states find no crossing, and calibration would end in `cal_fail`.

Fix: none yet in the cells. The reference must follow `one` inside the replica, for example by steering the sinks between two equal resistor legs, or the comparator must cross the reference inputs alone with `one`. The characterisation refuses a reference that keeps its sign, so the swing bench fails until the cell is changed.
