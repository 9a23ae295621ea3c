# Serialiser timing with the lane's real sources

**Symptom.** With every clock a sine through 50 ohm and each supply through the package path, the
lane missed 28 of 108 compared bits at ss_hot and ss_cold, and its best alignment sat 3.9 ns later
than at tt (latency 8.85 and 8.84 ns against 4.93 ns, runs of 91ea823, see the note on the lane with
real sources). At tt every bit was right.

**Cause.** Two timing faults in the trees, both of which grow with slow MOS.

The first was in the CMOS tree. The 312.5 MHz clocks went through an rppd and cap_cmim low-pass into
one inverter that drove 16 slices, while the 625 MHz clocks had one plain inverter for 8 slices, so
the two domains drifted apart over the corners. The 32:16 slices also had the skewed output stage
(PMOS 3.2u, NMOS 0.8u) that the 16:8 slices need for lvl_up, so every falling edge came about
100 ps after the rising ones. With the lane's full-sine CMOS clocks (328 and 656 ps from 20 to 80%)
the 16:8 latch closed before the late falls at the slow corners, which is the 25% of PRBS bits the
design review records under SR1. The design review's figures for that case (503 against 231 ps of
buffer delay at ss_hot) were not rerun here.

The second was the hand-off. The 8:4 latches closed on the falling edge of the 1.25 GHz clock, only
400 ps after the 625 MHz edge that launched the stream, and the streams arrive 250 to 530 ps after
that edge. At the slow corners the latch closed just after the stream crossed, and the slower sine
sources slipped the whole stream by one 1.25 GHz slot, which is the later alignment.

A hand run shows both on the old tree with the shared sources (`cmos_clock` with 60 ps edges,
`cml_clock`, the package path and the decoupling). It ran the cmos_tree bench's code of commit
56fee18 at ss_hot on the tree and slices of commit 1825040, with the 8:4 load on the falling edge as
it was then (schematic, `build/old/run_old.py`, not committed).

| cmos_tree figure at ss_hot | tree of 1825040 | tree of 56fee18 |
|---|---|---|
| 312.5 and 625 MHz buffer delay | 270 to 275 ps, 120 to 122 ps | 224 to 227 ps, 224 to 226 ps |
| 32:16 output delay, rising and falling | 255 to 264 ps, 355 to 365 ps | 226 to 233 ps, 257 to 266 ps |
| 32:16 to 16:8 setup and hold | 283 ps, 1208 ps | 536 ps, 1026 ps |
| 16:8 to 8:4 setup and hold | 15 ps, 756 ps | 332 ps, 465 ps |
| stream bits in error | 0 of 256 | 0 of 256 |

With 60 ps clock edges the old tree still meets the 240 ps row of the 32:16 to 16:8 boundary, but
only because the edges are fast. The 15 ps of 8:4 setup is the slip.

**Fix.** Both CMOS domains now use the same two-inverter buffer on each phase (1u/2u, then 4u/8u),
and each 625 MHz phase carries a dummy load of the eight slices' clock gates and 30 fF of wire, so
the two domains switch within 3 ps of each other at every corner. The 32:16 slices take a balanced
output stage (1.5u NMOS, 2.4u PMOS) through the new `wnout` and `wpout` parameters of ser_slice,
and the 16:8 slices keep the skewed default that lvl_up needs. The 8:4 latches capture on the rising
edge of the 1.25 GHz clock, half a period later, because cml_tree takes c1 with its pins swapped at
XCK1. The pipeline latency grows by 4 bits (400 ps), and the bit order is unchanged: a word's bit k
now leaves the 2:1 stage 3.6 ns plus k × 100 ps after the word's launch, plus the 2:1 selector's
delay.

Every boundary's least setup and hold margin is now a row of the tree benches, at least 15% of its
bit time. `signoff sim signoff/lane.toml cmos_tree --corner C` and `... cml_tree --corner C` on commit
56fee18 (schematic) read:

| Margin, setup / hold (ps) | tt | ss_hot | ss_cold | ff_cold | row |
|---|---|---|---|---|---|
| word to 32:16 (cmos_tree) | 1165 / 2034 | 1227 / 1972 | 1220 / 1979 | 1127 / 2073 | 480 |
| 32:16 to 16:8 (cmos_tree) | 617 / 953 | 536 / 1026 | 527 / 1028 | 675 / 906 | 240 |
| 16:8 to 8:4 (cmos_tree) | 469 / 329 | 332 / 465 | 334 / 463 | 557 / 241 | 120 |
| lvl_up to 8:4 (cml_tree) | 290 / 223 | 289 / 223 | 289 / 223 | 290 / 224 | 120 |
| 8:4 to 4:2 (cml_tree) | 174 / 225 | 167 / 231 | 170 / 229 | 179 / 221 | 60 |
| 4:2 to 2:1 (cml_tree) | 83 / 116 | 79 / 121 | 80 / 119 | 86 / 113 | 30 |

The cml_tree bench feeds half its 8:4 muxes at the earliest CMOS launch of the four corners and half
at the latest, so its 8:4 margins barely move with the corner. The lvl_up outputs still cross 7 to
35 mV above their common mode, which the 8:4 margins above already include, so lvl_up was left as
it is.
