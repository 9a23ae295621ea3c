# Stage 4 stress bench stopped on its own window check

Symptom. In the clean-clone CI run of commit da9d040, stress_stage4 stopped at tt, ss_cold and ff_cold
with "window 7.39e-08..7.69e-08 s is outside the run", so none of the stage 4 rows had a figure.

Cause. The run stopped at the last edge of the 100 Mb/s bits, and the settling window of the last bit
ended on that same instant. The stop time is written to the deck with seven digits, and the end of the
window is a sum of floating-point durations, so the last time point of the run can fall a rounding step
short of it, and the window check then refuses the window.

Fix. The last slow bit is now held for another 1 ns, so the run stops 1 ns after the last edge that is
measured, and `slow_edges` refuses a pattern whose last edge is not ahead of the end of the run
(`tests/test_stress_stage4.py`). The ff_cold run after the fix read every figure
(`signoff sim signoff/lane.toml stress_stage4 --corner ff_cold`, schematic).
