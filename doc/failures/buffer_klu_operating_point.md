# Buffer bench stops on one index under KLU

**Symptom.** In the whole-check run of fee91fe (schematic, unit cells) the buffer bench at tt wrote 33
of its 34 pad tables and stopped: the transient operating point of double-mode index 20 failed
("Transient op failed, timestep too small") after dynamic and true gmin stepping, with the rppd
models of swing_dac's servo resistors warning of their voltage limits on the way. ss_hot, ss_cold and
ff_cold completed. Every boost row at tt then failed, although they are met.

**Cause.** Each index is a transient whose operating point is solved from scratch under KLU, and an
HBT operating point can fail under KLU. Why index 20 alone fails was not looked into.

**Fix.** The bench removes its old pad tables before the run, and when the deck stops with some
tables missing it runs those indices once more in a second deck with the default solver. A table
still missing after that fails the bench. `signoff sim signoff/lane.toml buffer --corner tt` on
3779ead reran index 20 that way and read -0.22 to 7.24 dB, with steps of 0.12 to 0.40 dB, in 203
CPU-s.
