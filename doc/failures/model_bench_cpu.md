# Model bench CPU

**Symptom.** In the clean-clone CI run of ad3a7c1 the model bench took 522 CPU-s at tt, 609 to 636 s at
the cold corners and 1021 s at ss_hot, with eight runs at once on 8 cores, and CI took 43.7 minutes
against 30. A planted fault on a model row reruns this bench at every corner, and the lane bench
runs the same data-path decks and fits, so a second saved there is saved three times in CI.

**Where the time goes.** `signoff sim signoff/lane.toml model --corner tt` on 3764034, with the
machine's load at 6 to 9 on 8 cores, took 500 CPU-s. Each part's share below is read from the run
folder's file times (one process at a time, so wall time is CPU time here), and the tree and off-mode
record were then run again by hand from the same folder with `rusage`.

| Part | Time at tt |
|---|---|
| loop characterisation (12 operating points) | 45 s |
| training and drift in Icarus (one pass, 7.7 ms of logic at about 74 us a CPU-s) | 105 s |
| tree deck | 87 s (by hand 95 s, of which 27 s true gmin stepping and 78 s transient) |
| buffer records, off, single, double | 79, 73, 75 s |
| fits of the source, stage 1, paths and buffer | 26 s |
| ac runs, near and far | 8, 14 s |

**What was changed.**

- The tree deck solves with KLU. By hand on the same deck the run fell from 95 to 50 CPU-s, and the
  operating point from 27 to 6 s (it still completes by true gmin stepping). KLU leaves the latches
  in other start states, so the output differs by up to 0.57 V before 3.0 ns and by 0.15 mV at most
  from there, where the fit window begins after the 12 settle bits. The serialiser error read 11.48%
  against 11.51% at tt. The tree takes no warm start at any corner, so KLU meets no nodesets.
- The buffer records solve with KLU at the corners that start them without nodesets (27 °C and
  below). By hand on the tt off-mode record the run fell from 77 to 64 CPU-s and every probe agreed
  within 1 nV. Above 27 °C the records start from nodesets, and by hand the ss_hot off-mode record
  with its 853 nodesets and KLU stopped at once ("KLU mode cannot create a new element", then
  "doAnalyses: out of memory"), as the lane met in `lane_ss_hot_start.md`. Those records keep the
  default solver. The ac runs gained nothing from KLU (5.7 against
  6.5 s and 10.7 against 9.2 s, near and far) and keep the default.
- The post response's least-squares rows are built from one hat-filtered copy of the summing current
  in place of a Toeplitz product, and the one-pole filters start from their known state without
  `lfilter_zi`. The rows agree with the Toeplitz product within 3e-15. The fits took 13.7 s in place of
  24 to 26 s on the records of the tt run, but the buffer fit then ends at a slightly different point
  of a flat optimum (stage 1's knee 0.1972 against 0.1986 V, its delay 3.43 against 2.99 ps), and the
  buffer errors read 2.63, 3.39 and 3.30% against 2.63, 3.38 and 3.30%.
- The drift ramp moves the balance code one code every 4 rounds in place of 8, so the trip codes lag
  it by about a quarter of a code in place of an eighth. The code holds for 8 rounds at 0 °C and at
  100 °C before the ramp and before the step, so the lag is gone wherever the worst point lies at the
  step. The table compares the Icarus runs at 4 and 8 rounds a code on the plants of the runs listed
  under Results. Where the worst point lies at the step the figure did not move. At ss_hot it lies on
  the cold side of the ramp, where the code lags, and the figure rose by 0.03 to 0.06 points, which is
  the extra eighth of a code of lag (about 0.1% of swing at most). The tt drift took 68 CPU-s in place
  of about 105 s, and the ss_hot drift with the fault 138 s in place of 281 s.

| Plant | Swing drift, 8 rounds a code | Swing drift, 4 rounds a code | Worst point |
|---|---|---|---|
| tt | 4.8399% | 4.8399% | at the step, code 66 |
| ff_cold | 4.0781% | 4.0781% | at the step, code 50 |
| ss_cold | 8.8078% | 8.8078% | at the step, code 91 |
| ss_hot | 3.4298% | 3.4932% | on the ramp near 0 °C |
| tt with the replica load fault | 14.458% | 14.458% | at the step, code 81 |
| ff_cold with the fault | 17.917% | 17.917% | at the step, code 78 |
| ss_hot with the fault | 14.050% | 14.083% | on the ramp near 0 °C |
| budget slopes of `doc/plots/make_loop_plots.py`, comparator +3% or -3% | 2.4478% | 2.4478% | at the step, code 71 |

**Results.** `signoff sim signoff/lane.toml model --corner CORNER` on 82374ff (67d9001 only adds
the fault), model fitted to the schematic blocks, one run at a time with the machine's load at 7 to
10 on 8 cores. The runs with the fault were made on a copy with `tests/faults/replica_load_rhigh.patch`
applied. Before is our own run of 3764034 at tt and the CI run of ad3a7c1 at the other corners (eight
runs at once there).

| Corner | Before | After | After, with the replica load fault |
|---|---|---|---|
| tt | 500 CPU-s (522 s in CI) | 385 s | 334 s |
| ff_cold | 609 to 636 s (either cold corner, CI) | 397 s | 338 s |
| ss_cold | 609 to 636 s (either cold corner, CI) | 399 s | 460 s |
| ss_hot | 1021 s (CI) | 764 s | 971 s |

The buffer errors, serialiser error and eyes moved by less than 0.03 points and 0.03 mV at tt against
the run of 3764034. At ss_hot the data-path decks still fall back on true gmin stepping after their
warm start, and the far-end ac run alone took 160 s.

**What was not changed.** The characterisation deck belongs to the swing loop's characteriser and
still solves 12 operating points with the default solver. The ss_hot start of the data-path decks is
left as it is. The Icarus run's speed is set by the logic testbench and its clocks.

**Three temperatures.** The loop plant is now characterised at 0, 27 and 100 °C with a point pair
for each supply step at 0 and 100 °C (34 points at tt, 26 at the other corners, against 12), and
the drift is one run without a step and then one run for each step at each end of the ramp (8 at
tt, 4 elsewhere). Only the data-path fit is left to the lane bench and `make model`. The model
bench (`signoff sim signoff/lane.toml model --corner CORNER`, one run at a time, tt on 18aa9a5 and
the others on ec7da95) printed `cpu_s` of 205 s at tt, 192 s at ss_hot, 137 s at ss_cold and
141 s at ff_cold. At tt the characterisation took 87 s of that, the run without a step 17 s, each
run stepped at 0 °C about 7 s and each stepped at 100 °C 18 to 20 s. With the replica load fault
(`tests/faults/replica_load_rhigh.patch`) the tt run took 292 s, because its balance moves 42
codes over the ramp and the ramp is stretched to follow it.
