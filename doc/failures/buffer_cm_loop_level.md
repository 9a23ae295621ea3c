# Stage 4 common-mode loop railed at its first try

Symptom. The first common-mode loop (an npn pair with 10 kOhm loads at 100 uA per side, a follower and
one pull-down npn per side under a cascode) left the stage 4 base common mode 17 mV above its target at
ss_cold with the pull-downs carrying almost nothing (hand operating-point run of stage 1, tx_driver and
pads, schematic). The stage 4 tail ran at 34 mA in the same run.

Cause. The pair's output sat 1 V below vcc at balance, but the follower and the pull-down needed about
1.9 V there, so the pair had to be driven far off balance. A single resistively loaded pair has a gain of
its load drop over 2 Vt (about 10), so most of that came back as input error. The tail shortfall came from
the replica's PMOS mirror: 2 um wide at 1 um long it needed 0.9 V of Vsg at ss_cold, which left the NMOS
that sinks its reference in triode and the replica fed 21 uA instead of 25 uA.

Fix. A second differential stage (a pair whose two collectors on one side pull from the follower bases
through the 1 kOhm shift resistors) after a degenerated first stage, and a PMOS mirror of 10 um at 0.5 um.
The same run then gave a base common mode within 1 mV of its target at ss_cold and 2 mV at ff_cold, and
a tail of 39.1 mA at ss_cold and 45.1 mA at ff_cold.
