# Random lines of the swing calibration above their budget

The calibrated swing is the reference drop (eight sinks' copies of IREF through a reference leg)
times the ratio of the main pad current to eight times the replica's at the balance code. Both
factors carry mismatch, and the swing budget of the architecture (Calibration and emphasis
control, the swing error table) allows the random lines together about 0.73% sigma at ss_hot.

**Symptom.** In the whole-check run of fee91fe (schematic) the swing row missed on two of its 32
samples, ss_hot sample 8 at 681.6 mVppd and ff_cold sample 6 at 531.8 mVppd. Over the samples
`current_error_pct` read -5.1 to +2.4%, about 2.3% sigma, and the reference drop moved with bias_gen's
single reference device (Reference drop that carries one device's mismatch).

**How the lines were split.** We ran the swing bench's own characterisation by hand
(`enspex.characterise` on the swing circuit, one fit at 100 °C, VCC 2.375 V, VDD 1.14 V, started
from the nominal check point) on the cells of 8896035 (schematic), with the ss_hot header's
`_mismatch` sections and `.option seed=N`. With every instance drawing, seed N is the swing bench's
sample N, and the runs read sample 6's -5.10% and sample 8's +2.42% again. For the split, copies of
the cells in the run folder carried `mm_ok=0` on every kit instance outside one group, so each row
below is one group drawing alone over seeds 1 to 6. An instance with `mm_ok=0` takes no draw, so a
group does not see the draws it has in the run with every instance, and the rows only add as
variances. The last column is the spread of the reference drop times one plus the current error,
which the swing follows.

| Group drawing (ss_hot, 8896035, seeds 1 to 6) | current_error_pct, sigma | Reference drop, sigma | Swing, sigma |
|---|---|---|---|
| every instance (seeds 1 to 8) | 2.36% | 1.43% | 3.23% |
| swing_dac servo pairs, followers, Rk and Rc of both lines, and the rest of swing_dac outside the tail copies | 1.02% | 0 | 1.04% |
| bias_gen's reference device XQREF and its 5 kOhm resistor | 0.09% | 0.85% | 0.94% |
| replica stage 4 pair, four a side | 0.52% | 0 | 0.53% |
| bias_gen's master follower, the imain followers and their bleeds | 0.06% | 0.47% | 0.53% |
| replica tail units and their copy, three each | 0.51% | 0 | 0.52% |
| stage 3, followers and stage 4 of the main path, with their tails | 0.43% | 0 | 0.44% |
| main tail units and their copy, 24 each | 0.37% | 0 | 0.38% |
| tx_driver gain resistors and the replica's strings and loads | 0.32% | 0 | 0.33% |
| replica stage 3 and follower tails | 0.29% | 0 | 0.29% |
| reference legs, stage 1 and the back termination | 0.08% | 0.23% | 0.21% |
| MOS devices everywhere (DAC arrays, switches, comparator) | 0.19% | 0.02% | 0.18% |
| reference sinks and their resistors | 0 | 0.16% | 0.16% |
| replica stage 3 pair, two a side | 0.14% | 0 | 0.14% |
| everything else (stage 2 pairs, emphasis paths, comparator bipolars, bias_gen's other lines, replica input) | 0.12% | 0.08% | 0.18% |
| replica followers, two a side | 0.03% | 0 | 0.03% |

The rows add to 1.5% sigma of current error and 1.0% of reference drop, against 2.36% and 1.43%
with every instance drawing. Six and eight samples leave each sigma uncertain by about a third, but
the gap is larger than that, so part of the spread comes from draws acting together, which this
split does not show. Several groups also shift the mean (the replica stage 4 pair by about +0.4%
of current error, the reference device by about -0.5% of drop).

**Cause.** The largest share of the current error was the two swing_dac lines. Each servo compares
the DAC current through Rk with the tail copy's through Rc at about 0.42 V of drop, through four
followers and a pair of four devices a side. Every npn13G2 draws about 3.2 mV of Vbe at 100 °C, so
each line was off by about 0.8% sigma, and the main and replica lines draw apart. The reference
drop is led by bias_gen's reference device, whose draw moves every line, and by the master
follower against the imain followers that the sinks' bases sit on.

**Fix.** None is kept. Sixteen followers and a pair of sixteen devices a side in both swing_dac
servos (02d671f) halved their share and took the current error to about 1% sigma, but left runs
without an operating point, so the cells are back at four devices (4583414). Seeds 1 to 16 of the
same hand run on 02d671f read:

| Every instance drawing (ss_hot, schematic) | current_error_pct | Reference drop | Main current at the balance, sigma | Swing, sigma |
|---|---|---|---|---|
| 8896035, seeds 1 to 8 | -5.10 to +2.42%, 2.36% sigma | 345.6 to 357.7 mV, 1.43% sigma | 3.26% | 3.23% |
| 02d671f, seeds 1 to 8 | -3.38 to +0.08%, 1.20% sigma | 345.6 to 360.1 mV, 1.53% sigma | 2.36% | 2.32% |
| 02d671f, seeds 1 to 16 | -3.38 to +0.08%, 0.96% sigma | 339.6 to 362.7 mV, 1.89% sigma | 2.41% | 2.41% |

A netlist change redraws every instance, so the samples of one commit are not those of another.
The swing bench on 02d671f (`signoff sim signoff/lane.toml swing --corner ss_hot --samples 8 -j 2`,
schematic) reads the same current errors and drops as the hand run, sample for sample:

| ss_hot sample | Swing, mVppd | current_error_pct | reference_mv | Start, characterisation, comparator, training, levels (CPU-s) |
|---|---|---|---|---|
| 1 | 621.02 | -3.384 | 346.43 | 21.7, 89.1, 37.6, 3.1, 44.6 |
| 2 | 664.00 | +0.075 | 357.21 | 20.0, 83.3, 48.1, 2.7, 53.4 |
| 3 | 646.85 | -0.194 | 348.75 | 25.2, 82.2, 37.5, 2.7, 28.8 |
| 4 | 631.08 | -1.865 | 345.64 | 19.0, 86.0, 49.6, 3.3, 61.4 |
| 5 | 644.79 | -1.409 | 350.97 | 20.0, 97.5, 37.4, 3.4, 33.1 |
| 6 | 626.90 | -2.844 | 347.09 | 19.0, 78.2, 32.6, 2.1, 33.3 |
| 7 | 649.23 | -1.073 | 354.37 | 20.3, 66.9, 43.5, 2.8, 41.7 |
| 8 | 654.67 | -2.085 | 360.08 | 21.8, 96.5, 40.9, 3.5, 28.5 |

Sample 2 is still past 660 mVppd, with the second highest drop and the highest current error. The
swing spread is 14.7 mV sigma (2.3%). At ff_cold (same command and commit) the samples read 537.33,
573.01, 561.92, 542.36, 553.09, 540.64, 562.77 and 565.97 mVppd, so sample 1 misses at the low end.
There current_error_pct reads -2.07 to +1.31% (1.28% sigma) and the reference drop 266.2 to 276.8 mV
(1.46% sigma), and a sample took 3.7 to 6.3 CPU-s of start, 19.1 to 35.3 s of characterisation,
33.0 to 47.2 s of comparator search, 2.0 to 3.0 s of training and 9.5 to 13.6 s of levels.

On the tree of 6e9bc7a (the same cells as 02d671f, `--samples 8 -j 3`) the tt samples read 574.36,
608.73, 595.88, 579.23, 592.39, 576.77, 598.78 and 602.16 mVppd, all within the limits, with
current_error_pct -2.77 to +0.42% (1.21% sigma) and the reference drop 300.3 to 312.1 mV (1.45%
sigma). A tt sample took 12.2 to 15.2 CPU-s of start, 51.0 to 87.2 s of characterisation, 31.1 to
33.9 s of comparator search, 2.1 to 3.7 s of training and 27.2 to 40.8 s of levels.
At ss_cold on the same tree, samples 1 and 3 to 8 read 601.66, 622.11, 602.97, 616.91, 603.33,
624.21 and 627.89 mVppd (current_error_pct -3.04 to -0.16%, drop 329.0 to 340.3 mV). Sample 2
trained, but its swing levels found no operating point (a timestep too small at 0 °C in the
comparator's follower XQFA0), so the row was not measured there.

The machine was shared with other runs, so the CPU times above run high. Seeds 1 and 2 of the hand
run, one process after the other in the same window, took 53.7 and 73.0 CPU-s of characterisation
on 8896035 and 83.1 and 74.3 CPU-s on 02d671f, so the 96 added devices cost it roughly a fifth.

The replica bench on nominal devices (02d671f) reads current_error_pct +0.25% at ss_hot (+0.28% on
8896035), -0.12% at ss_cold and -1.56% at ff_cold. Both lines' copies carry about 1.4% less current
at code 64, so at ss_hot the reference sits 6.1% above the replica there in place of 4.5%, and the
balance codes move up by about one code. The swing_dac and emph_dac benches found their operating
points at tt (replica_ratio_error_pct -0.06%, range 0.601 to 1.390).

At tt the replica bench finds no operating point on 02d671f. Its plain op fails dynamic and true
gmin stepping and source stepping and falls back on a transient op, which was stopped after more
than ten CPU-minutes, where 8896035 converged in 54 CPU-s. The same deck on copies of the cells
(tt, nominal) shows that the pair's count decides it.

| Servo followers and pair devices, each a side | Operating point of the replica deck at tt |
|---|---|
| 4 and 4 (8896035) | dynamic gmin stepping, 54 CPU-s |
| 5 and 5, 6 and 6 | dynamic gmin stepping, 24 and 25 CPU-s |
| 16 and 4, 16 and 6 | dynamic gmin stepping, 27 and 24 CPU-s |
| 8 and 8, 12 and 12, 16 and 16, 4 and 16 | transient op, stopped |
| 16 and 8 | gmin stepping failed, stopped in source stepping |
| 16 and 16, with the followers' and pairs' bias raised fourfold | transient op, stopped |

So the pairs went back to six devices a side (2aff230). On that tree the replica bench found its
operating point at every corner (current_error_pct -0.57% at tt, +0.26% at ss_hot, -0.11% at
ss_cold, -1.56% at ff_cold, 19.5 CPU-s at tt), and the ss_hot swing samples 1 to 7 read 631.30,
656.05, 652.40, 628.37, 636.72, 626.67 and 638.70 mVppd. But sample 8 found no operating point in
its characterisation (the 27 °C start of its sweep stopped with a timestep too small at the main
line's cascode XQKM2), so the pairs went to sixteen a side again (6e9bc7a). There the ss_cold
sample 2 failed as described above, and the servos went back to four devices (4583414). Each
failure is an operating point of a large deck that a small change of the netlist or of the draws
tips either way, so the larger servos need starts that converge before they can return.

**Still open.** With the larger servos the random part read about 2.4% sigma at ss_hot against
0.73%, and the reference drop was the larger factor. On the cells as they are (4583414) the split
above holds, and the swing row misses as in the whole-check run of fee91fe.

- The reference device cannot become an array of units within bias_gen as it is. Four units at
  12.5 µA would carry IREF at a quarter of the density, and the line would fall by Vt ln 4. A hand
  deck (tt, schematic) found that unit resistors of w=1u l=90u hold the line at 50 °C, but move it
  by +5.9 mV at 0 °C and -6.0 mV at 100 °C. The stage 3 tails of tx_driver, with 0.1 V of
  degeneration, would then move by up to 6% over temperature, and the other fixed tails on the npn
  lines by less. Only a bias_gen whose lines do not rest on one device's Vbe removes this line.
- The master follower against the imain followers drops out if the sinks' bases move to the
  reference device's own base line.
- The replica's stage 4 pair (four a side), its tail against its copy (three units each) and the
  main tail against its copy are counts that the one-eighth scaling fixes. Together they leave
  about 0.8% sigma of current error.
