# Stress bench stopped on a time step at start

Symptom: at tt, ss_hot and ff_cold the stress transient aborted with "timestep too small" within 50 ps of its start, on devices that changed from run to run.

Cause: the operating point of the whole deck went through dynamic gmin stepping and a NaN in the kit's self-heating limiter, and the transient could not leave the point it found.

Fix: the bench ramps vcc, vdd and IREF from zero over 20 ns with uic, which also tests start-up, and runs with reltol=1e-4 and Gear integration. The trapezoidal method still failed at ff_cold with the ramp.
