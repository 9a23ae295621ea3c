# Output stage, third attempt: boost, stage 4 junctions and return loss

Symptom. The first lane's stages 3 and 4 (this tree) miss the full-scale boost at every corner, the stage 4
internal Vbc at every corner, the steering at ss_cold and the return loss at three corners. The rework of
commit 26f625b (`buffer_rework.md`) met the stage 4 rows at the cold corners but lost boost in stage 3 and
kept the return loss short. This third attempt starts from that rework and takes the next steps that its
notes name.

Changes against commit 26f625b, all in tx_driver:

- stage 3 loads from 35 to 41 ohm, a common-mode drop of 0.164 V instead of 0.14 V, so that stage 3 steers
  less of its tail at the peak (0.68 instead of 0.80), and the emitter bridge from 62 to 77 ohm to keep the
  gain at 0.8;
- twelve followers per side at 0.83 mA in place of six at 1.67 mA, the same current, for a lower output
  impedance against the stage 4 base-collector feedback and an 18 mV lower Vbe, which gives back the
  level-shift range that the larger stage 3 drop takes at ff_cold;
- the back termination body 24 um wide instead of 40 um (20 mA a side on average, 0.83 mA/um).

The common-mode loop, its offset and the replica-regulated tail are those of the rework. The netlist is
commit 1d157e6, and the next commit takes tx_driver back. It was run as a hand copy through the benches'
own code (`stress_stage4`, `rl`, `buffer`, schematic with the estimated wire loads, 2026-12-21). It is not
on the tree, because the rework's lane operating point did not start at ss_cold, this attempt's buffer runs
at ss_hot lost settings to the operating point, and the lane was not run on it.

Results:

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| stage 4 internal Vbc (stress_stage4) | 0.523 V | 0.516 V | 0.521 V | 0.524 V | 0.5 V |
| stage 4 terminal Vce (stress_stage4) | 1.536 V | 1.458 V | 1.598 V | 1.544 V | 1.6 V |
| steering (stress_stage4) | 0.805 | 0.786 | 0.855 | 0.802 | 0.88 |
| compression (stress_stage4) | 0.61 dB | 0.72 dB | 0.64 dB | 0.55 dB | 1 dB |
| other buffer devices past a limit (stress_stage4) | 0 | 17 | 0 | 0 | 0 |
| pad peak over the low-frequency amplitude (stress_stage4) | 2.61 | 2.46 | 2.65 | 2.65 | |
| boost at the top setting, 660 mVppd (stress_stage4) | 7.45 dB | 6.72 dB | 7.61 dB | 7.61 dB | |
| full-scale boost, index 31 (buffer) | 7.28 dB | 6.88 dB at index 30 (a) | not run | not run | 8 dB |
| least boost, index 0 (buffer) | -0.04 dB | -0.15 dB | not run | not run | 0 dB |
| return loss, 10 MHz to 5 GHz (rl) | 10.41 dB | 9.27 dB | 9.71 dB | 11.23 dB | 10 dB |
| pad capacitance at 5 GHz, per pad (rl) | 407 fF | 447 fF | 425 fF | 378 fF | |

(a) At ss_hot 12 of the buffer bench's 34 settings stopped, including index 31. Two stopped on an operating
point that gmin stepping, source stepping and the transient operating point all failed (first at bias_gen's
npn reference xqref), and ten on "timestep too small" 14 ps into a 10 Gb/s edge between 1.2 and 2.9 ns, on
bias_gen and emph_dac devices. A rerun of those ten with the bench's former 40 ps step limit stopped at the
same instants, so the 200 ps limit is not the cause. The tree's tx_driver runs all 34 there, so the rework's
loops make the deck fragile at ss_hot, as the lane found at ss_cold (`buffer_rework.md`). The buffer bench
took 745 CPU-s at tt against 399 s for this tree's tx_driver.

A variant of this attempt with a fourth tail device in each emphasis path (full scale about 2.6 times the
main tail in place of 2) gave 8.26 dB at index 31 at tt, but +0.08 dB at index 0, because the floor grows
with the full scale, and steps of 0.10 to 0.51 dB (buffer, hand run, 718 CPU-s). Its stage 4 rows were not
run, since the top setting's peak then grows past the bound below.

A second variant with 40 stage 4 devices per side (180 ohm each, still 4.5 ohm per side, commit c55adcf,
taken back in the next commit) meets the stage 4 rows at every corner, at a return loss close to this
tree's, because the twelve followers and the 24 um termination pay for the eight extra devices (hand runs
of the same benches, schematic):

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| stage 4 internal Vbc | 0.494 V | 0.487 V | 0.490 V | 0.496 V | 0.5 V |
| stage 4 terminal Vce | 1.527 V | 1.447 V | 1.590 V | 1.535 V | 1.6 V |
| steering | 0.807 | 0.788 | 0.853 | 0.804 | 0.88 |
| compression | 0.60 dB | 0.70 dB | 0.63 dB | 0.54 dB | 1 dB |
| other buffer devices past a limit | 0 | 17 | 1 | 0 | 0 |
| boost at the top setting, 660 mVppd | 7.41 dB | 6.66 dB | 7.54 dB | 7.58 dB | |
| full-scale boost, index 31 (buffer) | 7.17 dB | 6.75 dB at index 30 (b) | not run | not run | 8 dB |
| return loss (rl) | 9.71 dB | 8.57 dB | 9.01 dB | 10.58 dB | 10 dB |

(b) At ss_hot 8 of the 34 settings stopped as in (a), one on the operating point and seven on "timestep
too small" 14 ps into a 10 Gb/s edge, index 31 among them.

The other devices are those of the 32-device attempt: the stage 2 pair at 0.538 V of internal Vbc at
ss_hot, and the loop amplifier's xqcb at a terminal Vce of 1.641 V at ss_hot and 1.606 V at ss_cold. The
stage 4 tail in these runs is the bench's sum over the first 32 devices of a side, so the bench's tail figure
reads 32/40 of the real one, and its steering, a ratio within each side, is unaffected.

Against the rework, the boost at the top setting rose by 0.3 dB at the cold corners (7.26 and 7.32 dB
before), the return loss by 0.6 dB at ss_hot (8.67 dB with an earlier loop), and the internal Vbc rose by
24 to 29 mV at the cold corners (0.496 V before), so the attempt trades the stage 4 junction row for part of
the boost and still misses both. The 17 other devices at ss_hot are the 16 stage 2 pair devices at an
internal Vbc of 0.552 V and the loop amplifier's xqcb at a terminal Vce of 1.631 V. The rework was never run
at ss_hot before. Its filter followers drive the emphasis pairs harder than stage 1 did, so stage 2 peaks at
3.00 times its low-frequency level there (2.86 on this tree) and its collectors fall further.

Cause. Two bounds that no sizing of this topology meets together at every corner.

Stage 4 at the peak. The on device's internal Vbc and the off device's terminal Vce add up to twice the
pad's peak swing, the base drive, the on device's collector drop and the base-to-tail drop, whatever the
common mode of the bases (first review, DR2), so the base offset that the loop sets can trade one for the
other but cannot lower their sum. The limits allow 2.1 V. At ss_cold, where Vbe is highest, the sum read
2.075 V in the rework with a pad peak of 2.54 times the low-frequency amplitude, and 2.119 V here with 2.65,
about 40 mV for each 0.1 of peak. The stress bench's boost at the top setting rose from 7.26 to 7.61 dB over
the same step, about 3.2 dB for each unit of peak, so 8 dB at 660 mVppd needs a peak near 2.77 and a sum near
2.17 V at ss_cold, 70 mV past the two limits together. More stage 4 devices lower the collector drop and the
drive, at a cost the return loss cannot take. A hand run with 40 devices per side (180 ohm each, still
4.5 ohm per side) read 0.490 V and 1.590 V at ss_cold with the same peak of 2.65, a sum of 2.080 V, and the
return loss at ss_hot fell to 8.57 dB (491 fF per pad, 44 fF more), about 0.9 mV of sum for each fF.

Return loss. At ss_hot, 10 dB at 5 GHz allows 396 fF per pad (termination 55.8 ohm). The pad takes 217 fF,
the wiring estimate 44 fF and the 24 um termination body about 6 fF, which leaves 129 fF for stage 4. Its 32
devices per side bring about 102 fF of collector junctions with the bases held still (the hand ac runs of
`buffer_pad_capacitance.md`), so the base-collector feedback through the followers may add 27 fF. Here it
is near 64 fF (447 fF per pad against about 383 fF with the bases held). The hand runs of that note put it
at 49 fF with twelve followers at 1.67 mA and 35 fF with twenty-four at 0.83 mA, so 27 fF needs more than
thirty followers per side, whose own junctions then load stage 3, and the lower Vbe that this attempt took
from 0.83 mA followers costs about 16 fF against 1.67 mA. Fewer stage 4 devices save about 5.5 fF each at
ss_hot (the 40-device run above), feedback included, and cost the sum that the first bound has no room for.

Fix. Not fixed. With three attempts recorded for boost_max, return_loss, stage4_internal_vbc and
stage4_steering (`buffer_boost_top.md`, `buffer_pad_capacitance.md`, `buffer_stage4_hot.md`,
`buffer_stage4_window.md`, `buffer_rework.md` and this note), the rows stay pending with the tree's figures.
Meeting them needs a change that lowers the stage 4 sum at ss_cold or the pad capacitance at ss_hot beyond
what the device count and the followers can give, which is a question for the specification's swing range
and pad, not for the sizing of stages 3 and 4.

For the stage 4 rows alone, the 40-device variant is the best starting point we have. Before it can replace
this tree's tx_driver, the stage 2 pair needs more headroom at ss_hot, the loop amplifier's xqcb a lower
Vce, the deck's operating point at ss_hot must stop failing, the replica must follow stages 2 to 4, and the
lane must start at every corner.
