# swing_dac bench without an operating point at ss_hot

Symptom: with the tails built from units, `signoff sim signoff/lane.toml swing_dac --corner ss_hot`
(schematic, before commit aeda5ea) found no operating point at code 15 after dynamic and true gmin
stepping and a transient op ("timestep too small"), and the bench failed. The codes before and
after it solved, each after true gmin stepping, and the run took several CPU minutes.

Cause: the bench solved every code with a plain op at 100 C. Newton starts the devices' thermal
nodes from nothing there, which is the start that the loop characterisation and the swing
transient already avoid at ss_hot.

Fix: above 27 C the bench reaches each code by a dc sweep of temp from 27 C and reads the sweep's
last point, as the loop characterisation does.
