# Swing samples past their CPU budget on the unit cells

**Symptom.** On the calibration path in matched units a swing sample took 315 to 358 CPU-s of
characterisation and 168 to 229 CPU-s of transient at ss_hot, against 240 s for the whole sample,
and up to 245 s at ss_cold against 90 s (swing bench, schematic, branch commits 9f6223f and 3207cdf).
The comparator's trip search adds 44 to 57 s to every sample.

**Attempts.**

| Change | Result (swing, ss_hot, samples 1 and 2) |
|---|---|
| points start from the check point's 27 °C row, where each hot sweep begins, in place of its 100 °C row (d941831) | characterisation 130 to 247 CPU-s, transient 107 to 176 s, same swings |
| runs of 100 ns in place of 200 ns (fcc3f45, taken back) | transient 115 to 178 CPU-s, swings within 0.03 mV, so the time is not in the runs |

**Fix.** Only the first change is kept. Since halving the runs left the time as it was, it must go
into the transient's operating point and its first 50 ns, which is not looked into yet. The whole check's swing samples
took 78 to 389 CPU-s each in the run of fee91fe.
