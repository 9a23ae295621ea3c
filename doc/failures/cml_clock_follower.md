# CML clock level from an emitter follower

**Symptom.** With the latch clock pair driven one Vbe below vcc, as an emitter follower from vcc
would place it, the tail device of cml_latch reached an internal base-collector forward bias of
0.53 V at 0.5 mA and 0.62 V at 1 mA at ss_cold (vcc 2.375 V). This came from DC operating points of
one latch on the schematic, with the clock high level held at vcc - 0.89 V. An emitter follower in
front of the clock driver pair fails the same way in that pair's own tail.

**Cause.** The npn line sits at Vbe(50 uA) + 0.25 V, about 1.08 V at ss_cold. Below vcc the stack
holds the data pair's Vbe, the clock pair's Vbe and the follower's Vbe, and 2.375 V leaves the tail
collector 0.45 to 0.55 V under its base. The bench clock sits at vcc - 0.35 V, so a follower from
it puts the clk_ef pair's emitters near 0.17 V at the crossing at ss_cold, far below what an npn tail
or an sg13_lv tail in saturation can take.

**First fix.** clk_ef set its pair's level with a resistive shift and a 1 mA sink on each input, so
it had no follower and each clock input sank 1 mA from its source.

**Fix.** A follower now buffers each clock input at 1 mA, and reaches the pair through a 0.49 pF
cap_cmim. A divider from vcc (0.655 vcc, 1.4 kOhm Thevenin) sets the pair's base level, so the
follower's Vbe no longer comes out of the stack, and the clock inputs carry only base current. The
output stage and its common-mode resistor are unchanged, so the latches see the same clock level as
before. Two details came out of the cml_tree bench at ss_cold (schematic):

- With the full input swing on the pair, its internal Vbc reached 0.57 V. A 0.16 pF cap_cmim from
  each pair base to vss now passes two thirds of the swing, and the bias moved from 0.71 to 0.655 vcc.
- With 200 ohm in each follower sink's collector, the sink's internal Vbc read 0.476 V. The resistor
  is now 100 ohm.

The coupling settles with a time constant of about 1 ns. When a clock starts, the first edges carry
an offset that decays with it, which is the largest internal Vbc of the run at ss_cold.
