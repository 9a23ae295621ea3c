# CML clock level from an emitter follower

**Symptom.** With the latch clock pair driven one Vbe below vcc, as an emitter follower from vcc
would place it, the tail device of cml_latch reached an internal base-collector forward bias of
0.53 V at 0.5 mA and 0.62 V at 1 mA at ss_cold (vcc 2.375 V). This came from DC operating points of
one latch on the schematic, with the clock high level held at vcc - 0.89 V. An emitter follower in
front of the clock driver pair fails the same way in that pair's own tail.

**Cause.** The npn line sits at Vbe(50 uA) + 0.25 V, about 1.08 V at ss_cold. Below vcc the stack
holds the data pair's Vbe, the clock pair's Vbe and the follower's Vbe, and 2.375 V leaves the tail
collector 0.45 to 0.55 V under its base. The bench clock sits at vcc - 0.35 V, so a follower from it
puts the clk_ef pair's emitters near 0.27 V at the crossing at ss_cold, far below what a degenerated
npn tail can take.

**Fix in place.** Each clock input drives its own emitter follower (1 mA on ib_clk, 90 ohm in the
sink collector), and the follower outputs drive the clk_ef pair directly. The pair's tail is a wide
sg13_lv NMOS (80 um, 0.3 um long) mirrored 8:1 from a diode-connected NMOS that takes its current
through rppd from vcc. The tail then works with 0.27 V across it at ss_cold, where it still gives
2.0 mA. The loads and the reference resistor are both rppd, so the common-mode drop of the clock
follows vcc - Vgs and not the resistor corner. That drop is 0.68 V at ss_cold, 0.73 V at ss_hot,
0.82 V at tt and 0.93 V at ff_cold (one clk_ef at 5 GHz, hand runs of the schematic). The loads are
3 um wide because the tail reaches 3.3 mA at ff_cold. Each clock pin now draws only the follower's
base current, and the latches and selectors are unchanged.

The NMOS terminals stay below 0.75 V at every corner, because the gate sits at one Vgs and the drain
at the pair's common emitter. The mirror runs from vcc alone, so the clocks keep switching in the
lane's start with vdd at zero.

The cml_tree bench (bias_gen lines, npn limits of every device in the tree and its clock buffers,
and every sg13_lv device against 1.32 V, checked from t = 0, schematic, `signoff sim signoff/lane.toml
cml_tree --corner C`) passes with it:

| Corner | Bit errors / bits | Largest terminal Vce | Largest internal Vbc | sg13_lv past 1.32 V | CPU |
|---|---|---|---|---|---|
| ss_cold | 0 / 140 | 1.479 V (xt.xck5.xq1) | 0.452 V (xt.xf.xs.xq2) | 0 of 6 | 244 s |
| ff_cold | 0 / 140 | 1.434 V (xt.xck5.xqfn) | 0.361 V (xt.xf.xs.xq2) | 0 of 6 | 229 s |

The resistive-shift clk_ef that it replaces, run on the same tree in the same bench at ff_cold with
a hand-written copy of signoff's ff_cold header, read 0.528 V of internal Vbc in xt.xf.xs.xq6 and
failed the bench's own 0.5 V check (0 of 140 bits in error, 203 CPU-s against 229 s for the
follower version).

## First NMOS-tail version (tried, not kept)

The first version had a 40 um tail and a reference of 0.25 mA at tt. At ss_cold the tail was in
triode and gave 1.86 mA, so the clock's common-mode drop fell to 0.63 V and the final selector's
clock pair (xt.xf.xs.xq6) reached 0.495 V of internal Vbc in the tree bench, 5 mV from the limit.
With the tail and reference twice as wide and 8% more reference current, the same device has 0.45 V.
The load resistors of that version were 2 um wide and would have carried 1.6 mA/um at ff_cold.

## Follower with a divider up to vcc (tried, not kept)

We tried a clk_ef whose inputs each drive a 1 mA follower (sink on ib_clk, 100 ohm in the sink's
collector). Each follower reaches its pair base through a divider up to vcc: 1.36 kOhm from the
follower with 0.49 pF cap_cmim across it, and 2.64 kOhm to vcc with 0.16 pF from the base to vss.
The resistor ratio matches the capacitor ratio, so the pair sees two thirds of the input swing at DC
and at the clock rate alike, and the divider lifts the pair's base level above the follower output.
The tail was four 0.5 mA devices. The output stage was unchanged.

The cml_tree bench passed with it:

| Corner | Bit errors / bits | Largest terminal Vce | Largest internal Vbc | CPU |
|---|---|---|---|---|
| ss_cold | 0 / 140 | 1.439 V | 0.457 V | 190 s |
| ff_cold | 0 / 140 | 1.410 V | 0.495 V | 243 s |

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

So the divider version kept the device rules in the tree bench, but the lane could not start with it
at ff_cold, and it was taken out.

## Timestep at ff MOS, 100 °C and low supply

At the crossing with ff MOS and bcs npn13G2 and passives at 100 °C and 1.14 V and 2.375 V (see the
crossed corners document), the cml_tree bench with the follower clk_ef stopped on "timestep too
small" at 0.3075 ns in xt.xck2.xq1, a pair device of the 2.5 GHz clk_ef. The resistive-shift clk_ef
had passed there. The run was made with `signoff sim signoff/lane.toml cml_tree --corner ff_cold
--at temp=100 --at vdd=1.14 --at vcc=2.375` on commit 3764034, which builds exactly that header.
The figures below come from the same command with the Gear change on top of that commit, before
the bias_gen change of the note on bias_gen at power-up.

The stop is numerical. The bench starts from its operating point and has no supply ramp (an earlier
note blamed one, but the ramp had left the bench before this run). The 2.5 GHz clock makes its first
edge at 0.38 ns, so nothing drives xt.xck2 at 0.31 ns, and xq1 sits off with 0.39 V of Vbe. Saved
at every step up to the stop, no node of that clk_ef moved by more than 11 mV, while the substrate
node of xq1 swung in sign from step to step, as the trapezoidal rule does on a stiff node. The
operating point had needed true gmin stepping after dynamic gmin stepping failed, and the kit's
self-heating limiter reported a NaN on the way. The same deck ran through the first 0.4 ns with a
1 ps step limit, and with Gear integration at the bench's own 5 ps limit.

The bench now runs with Gear integration. At the crossing it then reads 0 errors in 140 bits,
478.0 mVppd, 23.1 ps edges at most, 35.7 mA, a largest Vce of 1.3485 V and a largest internal Vbc
of 0.3385 V, with 0 kit warnings and 0 of 6 sg13_lv devices past 1.32 V (309.5 CPU-s, schematic).
At tt the Gear run reads 568.5 mVppd, 26.9 ps, 1.4279 V and 0.4035 V of internal Vbc (795 CPU-s),
against 0.4022 V recorded for the trapezoidal run at tt, so the integration method moves the device
figures by about 1 mV. On commit 6ac552c, with the bias_gen change, the crossing reads 477.6 mVppd,
23.1 ps, 35.67 mA, 1.3484 V and 0.3381 V, again with 0 errors, 0 kit warnings and 0 sg13_lv devices
past 1.32 V.
