# Lane deck without an operating point

**Symptom.** With every block on transistors at tt, ngspice found no operating point for the lane deck. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and the run stopped at the first time point. More iterations, more gmin or source steps, KLU, a larger gmin, `rshunt`, nodesets on the CML latch outputs and other `optran` settings did not help.

**Cause.** Each tree converges alone, but by a different method. The CMOS tree (dynamic C2MOS latches) needs source stepping, and the CML tree needs gmin stepping. ngspice applies one method to the whole circuit at a time, so each method fails on the other tree. A power-up ramp is no way out either, because bias_gen's servo takes hundreds of nanoseconds to settle.

**Fix.** The lane bench first solves two operating points that do converge: the whole lane with vdd at zero, which sets the CML tree, the buffer, the pads and the channel, and a lane_top holding only bias_gen, the CMOS tree and the decoupling at full supplies. Their node voltages go into the lane deck as nodesets, and from there the full operating point converges in plain Newton iterations. A first attempt started the transient from the same voltages with `uic`, but the NMOS bias lines then drifted by 90 mV over the whole run, because the stage 4 tail gates started from the vdd-off state.
