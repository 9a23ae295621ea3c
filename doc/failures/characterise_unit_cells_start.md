# Loop characterisation on the unit cells needs a start

**Symptom.** On the merged tree with the calibration path in matched units and the comparator's
follower level shift, the model bench at tt found no operating point for its first point (code 48,
replica input one, solved at 0 °C from the comparator's idle nodesets alone). Dynamic and true gmin
stepping, source stepping and the transient op all failed, on `xcmp.xqfa0` at 0 °C. With the same
start the 27 °C points of code 48 failed too, while the check point (code 80) solved from scratch.

**Cause.** Not looked into beyond that. The deck holds about twice the devices of the first cells
(24 tail units, 16-device stage 3 pairs, resistor arrays), and Newton from the idle nodesets
wanders far enough that the rppd models warn of their voltage limits thousands of times.

**Fix.** Every characterisation first solves the check point on nominal devices at the deck's
temperature (`check_point_starts`, which the swing bench already used for its mismatch samples)
and starts every point from it. A hot deck starts from the check point's 27 °C row, where each of
its sweeps begins. Reaching the 0 °C points of the 27 °C deck by a sweep from 27 °C as well was
tried and taken back: in the whole-check run of commit fee91fe the tt model bench had solved 12 of
its 34 points after 16.5 CPU-minutes, so those points are again solved at their own temperature.
On one ss_hot swing sample pair that took the characterisation from 315 to 358 CPU-s a sample to
130 to 247 s (`signoff sim signoff/lane.toml swing --corner ss_hot --samples 2`, schematic). The
model bench at tt took 756 CPU-s with the start (commit 156b860), against 205 s on the first cells,
and the ss_cold model bench took 594 CPU-s in the run of fee91fe, so the model bench is the second
longest run of the check after the ss_hot lane.
