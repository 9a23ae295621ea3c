# CML clock level from an emitter follower

**Symptom.** With the latch clock pair driven one Vbe below vcc, as an emitter follower from vcc
would place it, the tail device of cml_latch reached an internal base-collector forward bias of
0.53 V at 0.5 mA and 0.62 V at 1 mA at ss_cold (vcc 2.375 V). This came from DC operating points of
one latch on the schematic, with the clock high level held at vcc - 0.89 V. An emitter follower in
front of the clock driver pair fails the same way in that pair's own tail.

**Cause.** The npn line sits at Vbe(50 uA) + 0.25 V, about 1.08 V at ss_cold. Below vcc the stack
holds the data pair's Vbe, the clock pair's Vbe and the follower's Vbe, and 2.375 V leaves the tail
collector 0.45 to 0.55 V under its base.

**Fix.** clk_ef sets its output level with a common-mode resistor in its load, about 0.62 V below
vcc at tt and 0.70 V at ss_cold, and reaches its pair through a resistive level shift with a 1 mA
sink on each input. The buffer therefore contains no emitter follower, and each clock input sinks
1 mA from its source.
