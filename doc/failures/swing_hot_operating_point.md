# Calibration path without an operating point at ss_hot

Symptom: at ss_hot (100 C) the first `op` of the swing characterisation deck failed in dynamic and true gmin stepping and in source stepping, and the transient operating point then ran for more than ten CPU minutes. ngspice reported that the devices' temperature limiting function received NaN. The replica block bench stalled the same way at ss_hot.

Cause: Newton starts every device's thermal node from zero at 100 C, and the npn13G2 self-heating model gives NaN on the way. The same circuit converges at 27 C in a few iterations.

Fix: every operating point of the characterisation is the last point of a two-point dc sweep of temp from 27 C, which converges in about 6 s at ss_hot. The swing transient starts from nodesets of the check point's node voltages. Its own operating point still needs true gmin stepping at ss_hot, so a hand run of that deck took 252 s of CPU there against 20 to 29 s at tt.
