# Comparator holding its last decision

Symptom: the first replica_cmp bench at tt tripped at +38 mV of replica error with straight inputs and never tripped with crossed inputs, where a nominal comparator should trip near 0 mV both ways.

Cause: the set-reset latch was made of NAND gates loaded directly on the latch outputs. The gate capacitance each output saw depended on the latch's held state, so the regeneration was biased towards the previous decision by about 8 mV at the latch inputs.

Fix: three inverters isolate each latch output from a NOR set-reset latch. Behind a single inverter the decisions still flipped within about 1 mV at the latch inputs, so the bench places the trip by counting the decisions on each side and prints the width of the mixed band.

The same bench stopped with "timestep too small" at a decision edge under trapezoidal integration. It uses Gear integration.
