# Stage 4 stress run stopped on a timestep at ss_cold

Symptom. stress_stage4 at ss_cold (schematic) stopped twice at 36.9 ns, the first edge of the 100 Mb/s
pattern, with "timestep too small" on the tail device of the common-mode loop's pull-down pair. The same
circuit ran through at ff_cold.

Cause. The first stage of the loop dropped 1 V in its 10 kOhm loads, and diodes in the pull-down
collectors took another 0.8 V, so at ss_cold the pull-down pair's emitters sat at 0.62 V and its tail
device had 0.43 V across it at rest. The common-mode step at each edge pushed it into saturation.

Fix. 4 kOhm loads (0.4 V drop) and no collector diodes, which puts the pull-down emitters near 1.2 V at
ss_cold. The follower bases stay above them by about 0.9 V at every corner, so the pull-down pair needs no
diode for its Vce either.
