# cmos_tree: no operating point

**Symptom.** The tt bench of the CMOS tree stopped before its transient. Newton, gmin stepping and source stepping all failed (`gmin stepping failed`, then `Transient op failed, timestep too small`). Raising itl1, gminsteps and srcsteps or adding rshunt did not help.

**Cause.** The first slice used C2MOS latches, whose storage nodes float in one clock phase, so the DC solution hangs on leakage. A single slice needed gmin stepping and 24 did not converge. Static latches (transmission gate with a clocked feedback gate) removed the floating nodes, but 24 slices of bistable loops plus eight level shifters still had no solution that ngspice found.

**Fix.** The slice now uses static latches, which also hold their data with the clocks stopped. The bench starts from zero with the supplies ramped over 0.2 ns and `uic`, skips the first two words and sets the bench's NMOS line reference to its diode voltage with `.ic`. Any deck that includes the tree needs the same start.
