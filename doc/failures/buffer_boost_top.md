# Full-scale boost short of 8 dB

Symptom. With the emphasis at twice the calibrated main tail, stress_stage4 (schematic, swing at 660 mVppd) gives a boost at 5 GHz of 7.4 dB at ss_cold, 7.6 dB at ff_cold, 7.4 dB at tt and 6.6 dB at ss_hot. buffer_tt with the lines from bias_gen gives 7.3 to 7.4 dB at tt, ss_cold and ff_cold and 7.0 dB at ss_hot.

Cause. Boost is the ratio of two fundamentals, and the fundamental of any waveform is at most 4/pi times its peak, as it is for the square low-frequency pattern. So a boost of B dB needs a pad peak of at least 10^(B/20) times the low-frequency amplitude, 2.51 for 8 dB, and more once the 5 GHz waveform is not square. A pad peak of 2.6 therefore leaves 0.3 dB for edges and droop. The stress runs reach a pad peak of 2.45 to 2.62 while stage 2 already reaches 2.9 to 3.0, and stages 3 and 4 lose the rest (peak shortfall 1.2 to 1.4 dB against the low-frequency gain, of which 0.5 to 0.7 dB is compression of the 5 GHz fundamental).

Fix. Not fixed. More emphasis current only pushes stage 4 further past the limits above. Reaching 8 dB needs a stage 4 that takes a settled peak of about 2.7 times at ss_cold within its Vbc, Vce and steering limits, which above all means the full 40 mA tail there.
