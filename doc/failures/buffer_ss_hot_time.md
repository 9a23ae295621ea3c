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

## CPU of the buffer and stage 4 stress benches

Symptom. In the clean-clone CI run of ad3a7c1 the buffer bench took 620 CPU-s at tt and 677 to 748 s at
the other corners, and stress_stage4 452, 456 and 377 s at tt, ss_cold and ff_cold, which with the lane and
the model kept CI above 30 minutes on 8 cores.

Cause. The buffer bench's 100 Mb/s period is flat for most of its 20 ns, and the 40 ps step limit put about
520 of the 950 points of each emphasis setting there. Each setting also kept every node of the deck in
memory. stress_stage4 ran five 10 ns bits at 100 Mb/s at its 4 ps limit, over half of its run, where the
last two bits repeat the first two once the levels have settled.

Fix. The buffer bench steps up to 200 ps, saves only the pads and frees each setting's plot once written.
On four settings at tt (indices 0, 16, 31 and single mode's top) the boosts moved by at most 0.005 dB against
the 40 ps runs. A 10 ps run of the same settings differs from the 40 ps one by 0.01 to 0.04 dB, and a 20 ps
run by 0.05 to 0.10 dB the other way, so the boost figures carry up to a tenth of a dB of integration error
either way, against which the 200 ps limit adds 0.005 dB at most. stress_stage4 runs three slow bits (one to recover from
the PRBS, then one period) and fails when a settled level still drifts by more than 0.2% of the swing
between the halves of its window. It read a drift of 0.04 to 0.44 mV. Its stage 4 figures at tt, ss_cold and
ff_cold agree with the CI run to three digits.

| CPU-s (one ngspice thread, load 6 to 10 on 8 cores) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| buffer, CI run of ad3a7c1 | 620 | 677 to 748 | 677 to 748 | 677 to 748 |
| buffer, this tree before the change (`signoff sim ... buffer`) | 659.8 | | | |
| buffer, after (`signoff sim ... buffer`) | 399.4 | 480.3 | 434.2 | 462.6 |
| stress_stage4 transient, CI run of ad3a7c1 | 452 | stopped | 456 | 377 |
| stress_stage4 transient, after (`signoff sim ... stress_stage4`) | 313.6 | 314.9 | 298.5 | 316.0 |

The boosts of the runs after the change: -0.212 to 7.068 dB at tt, -0.494 to 6.583 dB at ss_hot, -0.234
to 7.242 dB at ss_cold and -0.091 to 7.088 dB at ff_cold, steps of 0.109 to 0.391 dB.
