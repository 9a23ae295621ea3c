# Comparator transient stops at the level-shift followers

Symptom. With the follower level shift in replica_cmp, `signoff sim signoff/lane.toml replica_cmp --corner tt --samples 8 -j 1` (schematic) stopped on samples 1 and 5 with "timestep too small" at 12.7 µs, on the diode-connected npn13G2 that set the followers' collector node. After that device was replaced by a resistor, a hand run of the sample 4 deck of the next 8-sample run, with mismatch switched off in the crossing switches (`mm_ok=0`), stopped the same way at 37.3 µs on a follower's internal node (`xcmp.xqfa0.s1`).

Cause. The latch's kickback reaches the follower emitters through the crossing switches, and a positive kick cuts a follower off for a moment. The diode's thermal node and the follower's internal nodes then change faster than the integrator can follow. We did not look further into the device equations.

Fix. The followers' collectors hang from vcc on a 15 kΩ rppd resistor with 0.1 pF to vss, and each tap carries 0.2 pF of cap_cmim, which slows the kick at the emitters. The same hand deck with 200 fF on each tap ran to the end. The 8-sample runs at every corner on the committed cell are in `comparator_offset_samples.md`.
