# Stage 4 at ss_cold, Vce and steering over the limit

Symptom. With the exact 800-finger tail and the emphasis paths at 6 mA each, stress_stage4 at ss_cold (schematic) gave a largest stage 4 Vce of 1.62 V and a peak steering ratio of 0.886, while the internal Vbc was only 0.36 V.

Cause. At ss_cold the tail node sat at 0.15 V, so the NMOS tail was in triode and gave 33 mA, and the off device's Vce rose with every millivolt the tail node lost.

Fix. The stage 3 loads went from 60 to 47.5 Ohm (0.19 V common-mode drop instead of 0.24 V), which lifts the stage 4 bases by about 50 mV, and the degeneration was cut to keep the gain. With 6 mA per path this gave 1.54 V, 0.880 and 0.47 V at ss_cold. The bench now sets the top emphasis to twice the calibrated main tail, as emph_dac will, and there the steering at ss_cold is 0.91 again (tail 35 mA). Split stage 4 tails with a 9 Ohm bridge, tried by hand, lowered the internal Vbc by 0.05 V at the same steering, so they were not kept. Holding 40 mA at ss_cold needs about 0.25 V across the tail, which the Vbc limit does not leave.

Rework (commit 26f625b, not in the lane yet). The tail is 1600 sg13_lv fingers of 2 um at 0.13 um, whose gate comes from a PMOS-input
amplifier on vdd that holds a one-finger replica (fed 25 uA) at the tail node's voltage. stress_stage4
(schematic) gave a tail of 38.7 mA at ss_cold with about 0.1 V across it, a steering of 0.826 and a largest
Vce of 1.579 V there. The tail is still 3% short at ss_cold, because the amplifier's output cannot rise
much above its input level plus a PMOS Vgs, and 15% high at ff_cold (45.9 mA), because the NMOS that sinks
the replica's reference sits at a higher drain voltage than bias_gen's reference device there. The high
tail at ff_cold lowers the pad common mode and with it the off device's Vce (1.523 V), so we left it.

On this tree's tx_driver, stress_stage4 at all four corners (commit f165fd8, schematic) reads a steering of
0.853 at tt, 0.806 at ss_hot, 0.910 at ss_cold and 0.852 at ff_cold, with a tail of 39.7, 37.8, 35.1 and
42.7 mA. The third attempt (`buffer_output_third_attempt.md`) kept the rework's replica-regulated tail and read
0.805, 0.786, 0.855 and 0.802 with 42.9, 39.8, 38.6 and 45.9 mA, so its tail meets this row at every corner,
but that tx_driver misses the internal Vbc and is not on the tree.
