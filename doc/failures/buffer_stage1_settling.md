# Stage 1 settles slowly into the emphasis filters

Symptom. With stage 1 driven by a cml_sel, as in the lane, buffer_tt (schematic, tt) reads stage 1's
differential output half a bit after its crossing at 0.755 of its settled level, after 10 ns runs.

Cause. Stage 1 (40 ohm loads) drives both high-pass filters directly. Each filter input is 150 or 250 ohm
in series with 200 or 400 fF, so the first part of every edge divides as about 94 ohm against 40 ohm, and
the rest comes in with the time constant of 400 fF on 290 ohm (about 116 ps).

Fix. Not on this tree. The rework of commit 26f625b (`buffer_rework.md`) drives both filters from four
followers per side (3.3 mA of tails per side, 80 ohm collector resistors for their Vce at ff_cold), so
stage 1 sees only stage 2 and the follower bases. buffer_tt was not run on that commit, so its figure for
this row is not known.
