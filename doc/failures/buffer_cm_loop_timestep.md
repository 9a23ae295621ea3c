# Stage 4 stress bench stops on a timestep at 36.9 ns

Symptom. stress_stage4 (schematic) stopped with "timestep too small" at 36.9 ns, the first edge of the
100 Mb/s pattern: twice at ss_cold on the reworked tx_driver (on the tail of the common-mode loop's
pull-down pair), and once at ss_hot on the first lane's tx_driver (on an input device of the bench's
clk_ef). The same bench ran through at tt, ss_cold and ff_cold on the first lane's tx_driver and at
ss_cold and ff_cold on the rework after the change below.

Cause. Not found. We first took it for the pull-down pair, whose tail had only 0.43 V across it at ss_cold
with 10 kOhm loads and collector diodes, and moved to 4 kOhm loads without diodes (about 1 V of Vce),
after which ss_cold ran through. The later stop at ss_hot without the loop at all, at the same instant on
another device, points to the bench: the first edge after 10 ns of quiet, driven through the cml_sel and
clk_ef that now stand ahead of stage 1.

Fix. Not fixed. A hand rerun of the ss_hot deck with Gear integration stopped at the same instant on the
same clk_ef device, so the integration method is not the cause; the stop sits exactly on the source's
corner after 10.7 ns without an edge, which points at the breakpoint handling. The rows that the bench
feeds are not measured at ss_hot until it runs there, and they stand in the pending list with that reason.
The next things to try are ngspice's minbreak option and edge times off the 10 ns grid.

Second look at ss_hot. With KLU (now in the bench) the stress deck's operating point at ss_hot converges
by dynamic gmin stepping in about 5 s, where the default solver needed about 90 s of true gmin stepping,
but the run still stops at 36.9 ns with the 4 ps step limit (`signoff sim signoff/lane.toml stress_stage4
--corner ss_hot`, this time on a clk_ef pair device). Hand runs of the same deck with a 20 ps step limit
stop already at the first edge (2.014 ns), and they still stop there with Gear, reltol 1e-4, rshunt 1e12,
abstol 1e-10 with vntol 1e-5, itl4 50, gmin 1e-15 or trtol 1. With the clk_ef replaced by its dc output
levels the stop comes at the same instant on a bias_gen device, so the clk_ef is not the cause.

With a 10 ps step limit the whole ss_hot run finishes in 190 CPU-s (transient deck only, loaded machine)
and reads an internal Vbc of 0.665 V, a terminal Vce of 1.249 V, a steering of 0.805, a compression of
0.49 dB, no other buffer device past a limit (the stage 2 pair closest at 0.499 V of internal Vbc) and a
boost of 6.31 dB. The same 10 ps limit at ff_cold moved the steering from 0.852 to 0.870, the
compression from 0.50 to 0.48 dB and the peak shortfall from 1.17 to 1.41 dB against the 4 ps run, so it
does not measure the same thing, and the bench keeps 4 ps. These ss_hot figures are hand runs of the
bench's own code with the step limit changed, not bench figures. Edge times off the 10 ns grid and
ngspice's minbreak option were not tried.

Cause found. The step that failed was always the first one after a corner of the bench's PWL source.
At ss_hot on this tree the last accepted point lay exactly on the corner at 36.900 ns, and every retry of
the next step failed, from the first-order restart that ngspice makes at a breakpoint (a tenth of the step
before it) down through cuts by 8 to 5e-24 s, below the minimum step of 1e-11 times the 4 ps limit. The
same deck with `.option trtol=1` took exactly the same 9773 points and stopped at the same instant, so the
truncation error never set a step in this run. The 4 ps limit set every step, and the corners were the
only events in it. We did not find which device equation refuses the restart; the device that ngspice
names changes with the deck (clk_ef, bias_gen, now the cml_sel input device xsel.xq1).

Fix. stress_stage4 drives its data source from a B-source `pwl()` of time, which sets no breakpoints, so
the 4 ps limit alone sets every step, across the edges too. A hand run of the ss_hot deck to 40 ns then
ran through, and its pad waveform differed from the PWL run's before 36.9 ns by at most 5.7 mV on an edge
(0.7 mV rms) and by 0.16 mV at the peak. `signoff sim signoff/lane.toml stress_stage4 --corner ss_hot`
(schematic, bench code of commit f165fd8, this tree's tx_driver) then read every figure:

| Figure | ss_hot | Limit |
|---|---|---|
| stage 4 internal Vbc | 0.664 V | 0.5 V |
| stage 4 terminal Vce | 1.248 V | 1.6 V |
| steering | 0.806 | 0.88 |
| compression | 0.49 dB | 1 dB |
| other buffer devices past a limit | 0 (stage 2 pair closest at 0.498 V of internal Vbc) | 0 |
| stage 4 tail | 37.8 mA | 40 mA drawn |
| boost at the top setting, 660 mVppd | 6.34 dB | |

The same bench at tt read 0.582 V, 1.425 V, 0.853 and 0.54 dB, as the CI run of ad3a7c1 did with the PWL
source to three digits.
