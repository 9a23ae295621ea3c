# replica_cmp stops at ss_cold, replica and buffer_tt at ss_hot

**Symptom.** Three block benches stopped while we measured the CPU of every bench (schematic,
2026-12-21). `signoff sim signoff/lane.toml replica_cmp --corner ss_cold` on 1825040 stopped after
6.5 CPU-s with "Timestep too small" at 15.16 us of its sweep, on node `clk`. `signoff sim
signoff/lane.toml replica --corner ss_hot` on 98b1a40 found no operating point after 462 CPU-s:
dynamic and true gmin stepping, source stepping and the transient op all failed, the last one on
bias_gen's `xqref`. `signoff sim signoff/lane.toml buffer_tt --corner ss_hot` on aca9ec4 (bench code
as on 98b1a40) stopped after 232 CPU-s with "Timestep too small" at 39.7 ns on the selector's
`xsel.xq2`, after true gmin stepping. replica and replica_cmp completed at the other three corners,
in 3 to 27 CPU-s, and buffer_tt at tt in 87 CPU-s.

**Cause.** Not looked into. The replica failure at ss_hot has the same fallbacks as the lane's
operating point there (see the note on the lane's ss_hot start).

**Fix.** None yet. These benches belong to the replica, comparator and buffer work, and their CPU
budget assumes they complete at every corner.

**replica_cmp since.** The comparator was rebuilt with a follower level shift (`comparator_offset_samples.md`), and its bench now runs with Gear integration, a reltol of 1e-4 and 1 TΩ from every node to ground (`comparator_follower_stops.md`). `signoff sim signoff/lane.toml replica_cmp --corner CORNER --samples 8 -j 1` on b7ccb14 completed every sample at all four corners, ss_cold included, in 44 to 56 CPU-s a sample.

**Replica at ss_hot, later.** On the matched-unit cells (commit aeda5ea and after) the replica
bench at ss_hot again found no operating point with a plain op at 100 C (dynamic and true gmin
stepping and source stepping failed, and the transient op ran past 6 CPU minutes before it was
stopped). It now reaches each state by a dc sweep of temp from 27 C, as swing_dac and the loop
characterisation do, and completes in 15.6 CPU-s: `signoff sim signoff/lane.toml replica --corner
ss_hot` reads current_error_pct +0.18 and replica_offset_pct 0.0001 (schematic). At tt, ss_cold
and ff_cold the bench reads -0.69, -0.20 and -1.72%.
