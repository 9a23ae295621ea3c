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

**Fix.** A follower now buffers each clock input at 1 mA and reaches its pair base through a
divider up to vcc (1.36 kOhm from the follower, 2.64 kOhm to vcc), with a 0.49 pF cap_cmim across
the lower resistor and 0.16 pF from the base to vss. The divider lifts the pair's base level above
the follower output, so the follower's Vbe no longer comes out of the stack, and the clock inputs
carry only base current. The output stage and its common-mode resistor are unchanged, so the
latches see the same clock level as before. Three details came out of the runs (schematic):

- With the full input swing on the pair, its internal Vbc reached 0.57 V at ss_cold in the cml_tree
  bench. The divider passes two thirds of the swing, at DC and at the clock rate alike, because its
  resistor ratio matches its capacitor ratio.
- The first version coupled the follower through the cap alone and biased the pair from a divider
  between vcc and vss. A static clock then left every clock pair balanced at the operating point,
  so every latch sat with its hold pair regenerating at half current. The lane's operating point at
  ss_hot with vdd at zero no longer converged by gmin stepping, and ngspice fell back to a
  transient operating point that had not finished after 20 CPU-minutes. With the resistor across the
  cap, a static clock steers the pair and the same operating point converges by dynamic gmin
  stepping in about a minute.
- At 1 mA per device the collector drop put the clk_ef tail's internal Vbc at 0.475 V at ss_cold, and
  200 ohm in the follower sinks' collectors put theirs at 0.476 V. The tail is now four 0.5 mA devices
  and the sink resistors are 100 ohm.
