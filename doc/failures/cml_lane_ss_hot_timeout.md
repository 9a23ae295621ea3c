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
