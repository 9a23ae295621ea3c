# CML clock level from an emitter follower

**Symptom.** With the latch clock pair driven one Vbe below vcc, as an emitter follower from vcc
would place it, the tail device of cml_latch reached an internal base-collector forward bias of
0.53 V at 0.5 mA and 0.62 V at 1 mA at ss_cold (vcc 2.375 V). This came from DC operating points of
one latch on the schematic, with the clock high level held at vcc - 0.89 V. An emitter follower in
front of the clock driver pair fails the same way in that pair's own tail.

**Cause.** The npn line sits at Vbe(50 uA) + 0.25 V, about 1.08 V at ss_cold. Below vcc the stack
holds the data pair's Vbe, the clock pair's Vbe and the follower's Vbe, and 2.375 V leaves the tail
collector 0.45 to 0.55 V under its base. The bench clock sits at vcc - 0.35 V, so a follower from it
puts the clk_ef pair's emitters near 0.17 V at the crossing at ss_cold, far below what an npn tail
or an sg13_lv tail in saturation can take.

**Fix in place.** clk_ef sets its pair's level with a resistive shift and a 1 mA sink on each input,
so it has no follower and each clock input sinks 1 mA from its source.

## Follower with a divider up to vcc (tried, not kept)

We tried a clk_ef whose inputs each drive a 1 mA follower (sink on ib_clk, 100 ohm in the sink's
collector). Each follower reaches its pair base through a divider up to vcc: 1.36 kOhm from the
follower with 0.49 pF cap_cmim across it, and 2.64 kOhm to vcc with 0.16 pF from the base to vss.
The resistor ratio matches the capacitor ratio, so the pair sees two thirds of the input swing at DC
and at the clock rate alike, and the divider lifts the pair's base level above the follower output.
The tail was four 0.5 mA devices. The output stage was unchanged.

The cml_tree bench (bias_gen lines, npn limits of every device in the tree and its clock buffers,
checked from t = 0, schematic) passed with it:

| Corner | Bit errors / bits | Largest terminal Vce | Largest internal Vbc | CPU |
|---|---|---|---|---|
| ss_cold | 0 / 140 | 1.439 V | 0.457 V | 190 s |
| ff_cold | 0 / 140 | 1.410 V | 0.495 V | 243 s |

The largest internal Vbc at both corners is in a latch or selector of the 2:1 stage, not in clk_ef.
On the way there, three versions failed:

- The follower through the cap alone, with a divider from vcc to vss: full swing on the pair gave an
  internal Vbc of 0.57 V at ss_cold. A static clock also left every clock pair balanced at the
  operating point, so every latch sat with its hold pair regenerating at half current, and the
  lane's operating point at ss_hot with vdd at zero fell back to a transient operating point that
  had not finished after 20 CPU-minutes.
- At 1 mA per tail device the collector drop put the clk_ef tail's internal Vbc at 0.475 V at
  ss_cold, and 200 ohm in the sink collectors put the sinks at 0.476 V.
- With the divider across the cap, the lane's operating point with vdd at zero converged at ss_hot
  by dynamic gmin stepping, but at ff_cold gmin and source stepping both failed and the transient
  operating point had not finished after 7 minutes. The same deck with the resistive-shift clk_ef
  converged by dynamic gmin stepping in under 2 minutes. At ss_hot the lane's final operating point
  was still in dynamic gmin stepping after 6 minutes.

So the follower version keeps the device rules in the tree bench, but the lane cannot start with it
at ff_cold, and it was taken out. The next step is to find which node of the follower version
stalls the operating point (for example by running the ff_cold start deck with one clk_ef at a
time replaced), or to give the lane's start an operating point with the CML clocks held steady.
