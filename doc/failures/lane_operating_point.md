# Lane deck without an operating point

**Symptom.** With every block on transistors at tt, ngspice found no operating point for the lane deck. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and the run stopped at the first time point. Options such as more iterations, more gmin or source steps, KLU, a larger gmin, `rshunt`, nodesets on the CML latch outputs and other `optran` settings did not help.

**Cause.** Each tree converges alone, but by a different method. The CMOS tree (dynamic C2MOS latches) needs source stepping or a shunt on its storage nodes, and the CML tree needs gmin stepping. ngspice applies one method to the whole matrix at a time, so each method fails on the other tree. A power-up ramp is no way out either, because bias_gen's servo settles in hundreds of nanoseconds.

**Fix.** The lane bench builds its start state from two operating points that do converge. The first is the whole lane with vdd at zero, which sets the CML tree, the buffer, the pads and the channel. The second is a lane_top that holds only bias_gen, the CMOS tree and the decoupling, at full supplies. The transient then starts from both with `uic`, and device stress is judged only after the settling words, because the first few hundred picoseconds after a `uic` start are not an operating state.
