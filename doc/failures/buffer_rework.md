# Reworked stages 3 and 4 not yet in the lane

Symptom. The rework of `doc/output_budget.md` (commit 26f625b) meets the stage 4 rows at the two
corners where its stress run finished, but misses the boost and the return loss, and its lane runs did not
finish at every corner before this tree was closed. tx_driver on this tree is therefore the version the
lane was last run on, and the benches below run against it.

The rework puts the stage 4 bases on a common-mode loop (a two-stage npn amplifier that pulls current
through 1 kOhm, bypassed by 40 pF, ahead of the followers) with the target 0.22 V below the pad common
mode at tt, makes the tail 1600 sg13_lv fingers at 0.13 um whose gate comes from a replica held at the tail
node's voltage, drives the emphasis filters from followers, puts 80 and 50 ohm in the stage 2 and stage 3
tail collectors, and cuts the stage 3 load drop to 0.14 V. stress_stage4 as it now stands (schematic) gave:

| Figure | ss_cold (a) | ff_cold | Limit |
|---|---|---|---|
| stage 4 internal Vbc | 0.4964 V | 0.4955 V | 0.5 V |
| stage 4 terminal Vce | 1.579 V | 1.528 V | 1.6 V |
| steering | 0.826 | 0.774 | 0.88 |
| compression | 0.83 dB | 0.74 dB | 1 dB |
| other buffer devices past a limit | 0 | 0 | 0 |
| stage 4 tail | 38.7 mA | 45.9 mA | 40 mA drawn |
| full-scale boost | 7.26 dB | 7.32 dB | 8 dB |

(a) With the offset 3% lower (commit 52dbfbd). The last 3% moved ff_cold from 0.5004 V to 0.4955 V.

`rl` gave 8.67 dB at ss_hot with an earlier version of the loop amplifier (8.34 dB before the rework).
tt and ss_hot were not run on the final version. The common-mode loop and the tail loop were not given
an ac stability run; the stress transients show no ringing of their nodes at ss_cold or ff_cold.

Cause. The boost falls short because stage 3 compresses the peak with only 0.14 V of load drop (see
`buffer_boost_top.md`), and the return loss because the pad, the wiring and the stage 4 junctions take
most of the capacitance 10 dB allows (see `buffer_pad_capacitance.md`).

Fix. Not fixed on this tree. The next steps are a lane run of commit 26f625b at every corner, its stress
runs at tt and ss_hot, and a stage 3 load drop of about 0.17 V with the loop's offset retuned.

The lane at ss_cold on commit 26f625b did not start: its operating point failed (gmin stepping, source
stepping and the transient operating point all stopped on "timestep too small", first at the npn
reference of bias_gen), so the lane deck with the rework needs its start-up solved before anything else.

The lane at ss_hot on the same commit had not finished when the bench's 40-minute time-out stopped it
(36 CPU-minutes of ngspice, against 12 to 20 for the first lane at the other corners), so the rework also
makes the lane slower, probably through the slow common-mode and tail loop nodes.

The next step named above, a stage 3 drop of about 0.17 V, was taken in the third attempt
(`buffer_output_third_attempt.md`) with 0.164 V, twelve followers per side at 0.83 mA and a 24 um termination
body. Its stress runs at tt and ss_hot are the rework's first there: the internal Vbc read 0.523 V at tt and
0.516 V at ss_hot, and at ss_hot the stage 2 pair reached 0.552 V and the loop amplifier's xqcb a terminal
Vce of 1.631 V. The buffer bench lost 12 of its 34 settings at ss_hot to the operating point and to
"timestep too small" on bias_gen devices, where this tree's tx_driver runs all of them.
