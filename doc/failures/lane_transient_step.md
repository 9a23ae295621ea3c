# Lane transient held at its step limit

**Symptom.** The lane transient took 1393 CPU-seconds at tt in the clean-clone CI run of da9d040,
and every corner was between 23 and 25 wall-minutes on the loaded machine.

**Cause.** A profile of the tt deck over its first 4 ns (`rusage all`, one ngspice thread, on a
machine running about eight jobs) showed that the time step sat at its 2 ps limit almost everywhere.
The run took 2407 time points in 4 ns (1.66 ps on average), none rejected, 3.2 Newton iterations a
point and 37 ms an iteration, of which 60% went into loading the devices and 24% into factoring.
Raising the limit showed how far the truncation error control alone would go:

| Step limit | Time points in 4 ns | Mean step | Iterations | Transient CPU |
|---|---|---|---|---|
| 2 ps | 2407 | 1.66 ps | 7595 | 279 s |
| 5 ps | 1267 | 3.16 ps | 4468 | 192 s |
| 10 ps | 953 | 4.20 ps | 3493 | 136 s |

**Fix.** We compared the first 8 ns of the same deck at 5 ps and 10 ps with the CI run's raw file at
2 ps. At 5 ps the pads differ by 4.8 mV rms (24.7 mV at most, on edges) and the far end by 1.75 mV
rms (5.1 mV at most). At 10 ps the pads differ by 16 mV rms and up to 97 mV, also between edges, so
that limit changes the waveform. The lane now runs with a 5 ps limit. The compared bits, the eye's
64 points a UI and the device checks are unchanged, and the lane runs at all four corners are the
check that the eye did not move.
