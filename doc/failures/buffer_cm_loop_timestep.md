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
