# Comparator transient stops at the level-shift followers

Symptom. With the follower level shift in replica_cmp, the trip bench's transient stopped with "timestep too small" on a few mismatch draws, each time 1 to 8 ns after a rising clock edge, while the latch regenerates (schematic, hand runs and `signoff sim ... --samples 8 -j 1`):

| Cell and bench | Run | Node named |
|---|---|---|
| diode-connected npn13G2 setting the followers' collectors | tt samples 1 and 5 | `xcmp.xqcol` |
| collector resistor, no tap capacitors, crossing switches without mismatch (hand) | tt sample 4 | `xcmp.xqfa0.s1` |
| 0.2 pF on each tap, cross-coupled devices moved last in a copy of the cell (hand) | tt sample 4 | `xcmp.xqfa0.s1` |
| as committed, bench of 18d3b9e (Gear, 1 TΩ from every node to ground) | ss_hot samples 1 and 3 | `xcmp.sum_a`, `xcmp.xqfa0.s1` |

`s1` is the kit model's internal substrate node, 400 Ω and 21.5 fF from the device's substrate pin.

Cause. Not found. An iteration limit of 100 (`itl4`) stopped the ss_hot decks at the same instants, so Newton does not merely run short of iterations there. We did not look into the device equations.

Fix. The diode became a 15 kΩ rppd resistor with 0.1 pF, and each tap got 0.2 pF of cap_cmim, after which the second deck ran to the end. A 1 TΩ shunt at every node (`rshunt`, 0.15 µV at the 100 kΩ sums) let the third deck run, and clock edges of 1 ns or a reltol of 1e-4 each let both ss_hot decks run. The bench keeps the 200 ps clock and runs with Gear, `rshunt=1e12` and `reltol=1e-4`, which raised its CPU from about 31 s to 44 to 56 s a sample. On b7ccb14 every sample completed at every corner (`comparator_offset_samples.md`).
