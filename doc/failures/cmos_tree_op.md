# cmos_tree: no operating point

**Symptom.** The tt bench of the CMOS tree stopped before its transient. Newton, gmin stepping and source stepping all failed (`gmin stepping failed`, then `Transient op failed, timestep too small`). Raising itl1, gminsteps and srcsteps or adding rshunt did not help.

**Cause.** The first slice used C2MOS latches, whose storage nodes float in one clock phase, so the DC solution hangs on leakage. A single slice needed gmin stepping and 24 did not converge. Static latches (transmission gate with a clocked feedback gate) removed the floating nodes, but 24 slices of bistable loops plus eight level shifters still had no solution that ngspice found.

**Fix.** The slice now uses static latches, which also hold their data with the clocks stopped. The bench starts from zero with the supplies ramped over 0.2 ns and `uic`, skips the first two words and sets the bench's NMOS line reference to its diode voltage with `.ic`. Any deck that includes the tree needs the same start.

**Later change.** With bias_gen in the bench in place of its own line references, a start from zero
no longer works, because bias_gen's reference needs about 0.5 us to settle. Two operating points
merged into nodesets (vdd at zero, and the tree without its CML loads) converged at tt, but at ss_hot
the second fell back to a transient operating point that had not finished after 7 minutes. The
bench now takes its operating point with the tree's vdd at zero and ramps it over 0.2 ns, with
bias_gen on its own vdd source that is up from the start. With bias_gen's vdd ramped too, its NMOS
line climbed from the vdd-off floor for more than 10 ns at ss_hot, and lvl_up's swing grew from
0.10 to 0.33 V during the compared words.
