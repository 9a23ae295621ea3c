# Buffer boost set by the integration tolerance

**Symptom.** At the crossing ff_hot_lowsupply (fast devices at 100 °C on the low supplies) the
buffer bench of commit 95ec50c stopped: six of its 34 transients (double-mode indices 24, 25, 26, 29,
30 and 31) ended with "timestep too small" between 1.8 and 3.6 ns, each on a device of bias_gen's
reference and servo (xqref, xqsa, xqcpre, xqh0d). The bench's retry did not start, because an
aborted transient still writes its pad table up to the point where it stopped. Rerun with Gear
integration, indices 29 to 31 stopped again at 1.21 ns on xqref. In a run of index 29 that completed
(Gear, reltol 5e-4), iref, ref_line and the servo bus stayed flat to 0.1 mV from start to end, so
the stops are numerical. But the runs that completed both ways disagreed: at indices 20, 23, 27 and
28, Gear with reltol 5e-4 read 0.15 to 0.17 dB more boost than the bench's trapezoidal runs.

**Cause.** The time step at the 10 Gb/s edges is set by the truncation error, and at ngspice's
default tolerances (reltol 1e-3, trtol 7) it is too coarse for a boost figure. Hand runs of the
buffer deck of 95ec50c at ff_cold, indices 0 and 31, one ngspice thread each (schematic):

| Integration | Boost at index 0 | Boost at index 31 | CPU at index 31 |
|---|---|---|---|
| trapezoidal, reltol 1e-3, trtol 7 (the bench before) | -0.0125 dB | 7.5185 dB | 6.4 s |
| trapezoidal, reltol 1e-4 | -0.0349 dB | 7.6039 dB | 11.3 s |
| trapezoidal, reltol 1e-4, step limit 20 ps | -0.0358 dB | 7.6037 dB | not timed |
| trapezoidal, reltol 1e-5 | -0.0310 dB | 7.6219 dB | not timed |
| trapezoidal, reltol 1e-4, trtol 1 (the bench now) | -0.0310 dB | 7.6206 dB | 13.4 s |
| trapezoidal, step limit 1 ps | -0.0308 dB | 7.6255 dB | 176 s |
| Gear, reltol 1e-3 | +0.3281 dB | 7.7169 dB | not timed |
| Gear, reltol 1e-4 | +0.0539 dB | 7.6476 dB | not timed |
| Gear, reltol 1e-5 | -0.0123 dB | 7.6317 dB | not timed |
| Gear, reltol 1e-4, trtol 1 (the retry now) | -0.0079 dB | 7.6333 dB | 16.8 s |
| Gear, step limit 1 ps | -0.0305 dB | 7.6250 dB | not timed |

With a 1 ps step limit both methods agree within 0.0005 dB, and that is taken as the answer. The
bench's old setting read the greatest boost 0.107 dB low and the least 0.018 dB high at ff_cold. The
step limit of 200 ps is not the cause: 20 ps changed nothing at reltol 1e-4. The earlier check of
the step limit (200 against 40 ps at tt, at most 0.005 dB) held the tolerances at their defaults,
so it could not show this.

**Fix.** The buffer deck runs at reltol 1e-4 and trtol 1, within 0.005 dB of the 1 ps runs at both
indices, for about twice the CPU (418 s at ff_cold against 198 s). A run whose table is missing or
ends short of the stop time is now rerun with the default solver and Gear at the same tolerances,
which reads 0.004 and 0.013 dB above the trapezoidal runs at indices 0 and 31. A table still missing
or short fails the bench. With the new tolerances every one of the 34 runs at ff_hot_lowsupply ran
through on the first deck, and no retry was needed there. The bench at ff_cold now reads -0.031 to
7.6206 dB with steps of 0.1219 to 0.421 dB (`signoff sim signoff/lane.toml buffer --corner ff_cold`
on 95ec50c with the new bench, committed as fae7ee5). The rows are the same; the least boost at ff_cold
has 0.031 dB of margin where 0.0125 dB was printed, and the greatest boost is still short of 8 dB.

**Not studied.** buffer_tt, stress_stage4 (peak, compression and boost at the top index) and the
lane's eye run their transients at other settings (the lane at a 5 ps step limit under KLU), and
their figures were not checked against tighter tolerances.
