# Errors counted at the wrong phase of a closed eye

Symptom: a synthetic far-end waveform with one wrong bit, the last of the 128 compared, read 32 bit errors in the lane's analysis instead of 1.

Cause: with a wrong bit the eye opening is flat at its maximum over a range of phases (the wrong bit and the worst zero sit at the same level). `eye()` took the first phase of that range, which lay in the crossing region, and the bits were then read where every late edge counts as an error.

Fix: `eye()` now takes the middle of the widest run of phases at the maximum opening. On a waveform without exact ties this is the same phase as before. The case is `test_analyse_planted_error_in_the_last_compared_bit` in `tests/test_lane.py`.
