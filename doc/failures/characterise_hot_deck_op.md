# Loop characterisation stalled at ss_hot on its 27 °C points

**Symptom.** The first model run with the three-temperature plant at ss_hot ran its
characterisation deck for more than 12 CPU-minutes and had printed 15 of its 26 points. From
point 10 on (the first 27 °C point) every point read "no such variable", and ngspice had gone
through dynamic and true gmin stepping, source stepping and a transient operating point at each.

**Cause.** `solve()` gave a 27 °C point a bare `op`, which runs at the temperature of the deck's
header. That had held while every deck ran at its own corner, but the ss_hot header sets 100 °C,
where an op from scratch finds no solution (the reason the hot points are reached by a sweep of
temp from 27 °C). The stepped points at 0 °C before it also printed gmin warnings, but by hand
they gave the same readings with a one-point sweep at 0 °C (5 CPU-s for three points) and with a
sweep from 27 °C (8 CPU-s).

**Fix.** `op` now serves only at the deck's own temperature when that is 27 °C. A deck above
27 °C reaches every point by a sweep of temp from 27 °C, and a deck at or below 27 °C solves its
points at or below 27 °C at their own temperature. With that the ss_hot characterisation printed
all 26 points without a failed step, and the whole model bench took 192 CPU-s there.
