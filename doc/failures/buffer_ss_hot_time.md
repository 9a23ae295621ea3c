# Buffer bench twice as slow at ss_hot

Symptom. In the clean-clone CI run of commit da9d040 the buffer bench took 29 minutes at ss_hot and
11 minutes at the other corners (1478 CPU-s at ss_hot against 767 to 816 s at the cold corners in
earlier runs of the same bench).

Cause. Every one of the 34 emphasis settings is its own transient, and every transient starts with an
operating point. At ss_hot the first Newton iterations meet NaN in the npn13G2 thermal nodes, dynamic
gmin stepping fails and true gmin stepping then takes about 30 s. A hand run of the ss_hot deck
(`op` alone, default solver, loaded machine) took 33 s. With `.option gminsteps=10`, alone or with
`noopiter`, spice3 gmin stepping and then source stepping failed.

Fix. The deck solves with KLU. The same operating point then converges by dynamic gmin stepping in about
5 s. The bench at ss_hot (`signoff sim signoff/lane.toml buffer --corner ss_hot`, schematic, with the stage 2
tail collector resistors) then took 766.5 CPU-s on a machine with a load of about 9 on 8 cores. It read
-0.35 dB and 6.63 dB at index 0 and 31 (-0.36 and 6.55 dB before, without the resistors), and steps of
0.12 to 0.36 dB. KLU gave the same stage 4 stress figures as the default solver to four digits at ff_cold.
