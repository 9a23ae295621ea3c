# Eye width read short near a weak bit

Symptom: the eye test with a weak zero at -0.01 V read a width of 0.571 UI where the waveform was built for 0.58 UI.

Cause: the ends of the open region were interpolated linearly between points of the 64-point phase grid. The margin is the smaller of the worst one and the worst zero, so it bends where the weak bit takes over, and the bend sat inside one grid step.

Fix: the grid now only brackets each end, and the end itself is found by bisection on the waveform. The test case stays in tests/test_measure.py.
