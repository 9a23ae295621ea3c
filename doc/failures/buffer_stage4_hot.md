# Stage 4 internal Vbc over 0.5 V at tt, ss_hot and ff_cold

Symptom. stress_stage4 (schematic, emphasis at twice the main tail, swing raised to 660 mVppd) gives a largest stage 4 internal Vbc of 0.57 V at tt, 0.68 V at ss_hot and 0.51 V at ff_cold, against 0.50 V at ss_cold.

Cause. The stage 4 bases sit one follower Vbe below the stage 3 loads, which hang from vcc, so they rise by about 0.2 V against the pad common mode from 0 to 100 C as Vbe falls. The npn line currents also fall by about 15% over that range, which lowers the stage 3 drop further. The collectors are set by the termination and the fixed tail and do not follow. A fixed level that keeps the tail NMOS out of deep triode at ss_cold is therefore too high when hot.

Fix. Fixed in the rework of commit 26f625b, which is not in the lane yet (`buffer_rework.md`). Stage 3 and the stages before it have too little Vbc room to take a temperature-dependent shift. We tried, by hand, a common-mode loop that senses the stage 4 base and pad common modes and pulls the bases down through 50 Ohm (bypassed by 4 pF) after the followers. A single npn pair gives it a loop gain near 1, so the base-to-pad offset still spread from -0.24 V at ss_cold to -0.12 V at ss_hot, where -0.19 V is needed everywhere. A loop with a second gain stage would be the next try.

The rework closes the loop around the followers instead of after them. A two-stage error amplifier compares
the stage 4 base common mode with the pad common mode less an rppd offset, and pulls current through
1 kOhm between each stage 3 output and its followers' bases, bypassed by 40 pF (`doc/output_budget.md`).
The follower input is high impedance, so the shift costs no gain, and the loop gain of about 40 holds the
base common mode within 2 mV of its target (hand operating point at ss_cold and ff_cold). With the bench
fed from bias_gen and stage 1 driven by cml_sel, stress_stage4 (schematic) then read an internal Vbc of
0.4964 V at ss_cold with an offset of 0.21 V at tt, and 0.5004 V at ff_cold, where the offset is smallest
because it scales with rppd. The offset went up by 3% for ff_cold, which then read 0.4955 V.

On this tree's tx_driver, stress_stage4 now runs at every corner (`buffer_cm_loop_timestep.md`) and reads
an internal Vbc of 0.582 V at tt, 0.664 V at ss_hot, 0.505 V at ss_cold and 0.545 V at ff_cold (commit
f165fd8, schematic). The third attempt (`buffer_output_third_attempt.md`) kept the rework's loop and read
0.516 to 0.524 V at every corner, because its larger pad peak took the margin the loop had made.
