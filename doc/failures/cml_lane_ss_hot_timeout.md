# Lane at ss_hot past signoff's 40-minute limit

**Symptom.** After the tree cells gained their wire loads and the stronger ser_slice output PMOS,
`signoff sim signoff/lane.toml lane --corner ss_hot` stopped with "had not finished after 40
minutes". The same run at ff_cold finished error-free (0 of 128 bits, eye 275.3 mV and 0.786 UI,
34.15 pJ/bit, no device past its limits, schematic) but took 2008 CPU-seconds against 723 to 1197 s
recorded for the first lane.

**Cause.** Not settled. Both runs went side by side with eight to ten other ngspice runs on the
8-core machine, and a lane run of another branch at the same time also passed 35 CPU-minutes, so
part of the rise is contention. Whether the wire loads or the faster slice edges also cost time
steps was not measured.

**Next step.** Rerun the lane at ss_hot and tt on a quiet machine, and compare its CPU time with and
without the ser_slice change before the branch is merged.

## With the follower clk_ef

With the emitter-follower clk_ef (commit ca941a5), `signoff sim signoff/lane.toml lane --corner
ss_hot` again stopped with "had not finished after 60 minutes". Its final operating point took the
same path as in the clean-clone CI run (dynamic gmin stepping failed, true gmin stepping completed),
and the transient was still running at the limit. The run shared the 8 cores with four to five other
ngspice runs. The other corners finished error-free on the same tree, but each took more CPU than in
the CI run of da9d040:

| Corner | Eye height | Eye width | Energy | CPU, this tree | CPU, CI of da9d040 |
|---|---|---|---|---|---|
| tt | 251.8 mV | 0.782 UI | 32.15 pJ/bit | 1651 s | 1393 s |
| ff_cold | 276.1 mV | 0.785 UI | 35.72 pJ/bit | 1876 s | 1485 s |
| ss_cold | 246.4 mV | 0.744 UI | 29.34 pJ/bit | 1950 s | 1469 s |

A lane run of the resistive-shift clk_ef at tt, made in the same hour with the sine clocks, took
1581 s against 1393 s in CI, so part of the rise is the load on the machine. How much comes from
the follower clk_ef was not measured on a quiet machine.

**Next step.** Run the ss_hot lane alone on a quiet machine, and compare the tree's CPU with either
clk_ef at one corner before the branch is merged.

**Result.** With the lane transient on KLU (see the note on the ss_hot lane start), the clean-clone
CI run of ad3a7c1 finished the ss_hot lane with the follower clk_ef in 2031 CPU-s, 816 s of it the
model's data path, with 0 of 128 bits in error and a 202.6 mV eye.
