# Full-scale boost short of 8 dB

Symptom. With the emphasis at twice the calibrated main tail, stress_stage4 (schematic, swing at 660 mVppd) gives a boost at 5 GHz of 7.4 dB at ss_cold, 7.6 dB at ff_cold, 7.4 dB at tt and 6.6 dB at ss_hot. buffer_tt with the lines from bias_gen gives 7.3 to 7.4 dB at tt, ss_cold and ff_cold and 7.0 dB at ss_hot.

Cause. Boost is the ratio of two fundamentals, and the fundamental of any waveform is at most 4/pi times its peak, as it is for the square low-frequency pattern. So a boost of B dB needs a pad peak of at least 10^(B/20) times the low-frequency amplitude, 2.51 for 8 dB, and more once the 5 GHz waveform is not square. A pad peak of 2.6 therefore leaves 0.3 dB for edges and droop. The stress runs reach a pad peak of 2.45 to 2.62 while stage 2 already reaches 2.9 to 3.0, and stages 3 and 4 lose the rest (peak shortfall 1.2 to 1.4 dB against the low-frequency gain, of which 0.5 to 0.7 dB is compression of the 5 GHz fundamental).

Fix. Not fixed. More emphasis current only pushes stage 4 further past the limits above. Reaching 8 dB needs a stage 4 that takes a settled peak of about 2.7 times at ss_cold within its Vbc, Vce and steering limits, which above all means the full 40 mA tail there.

Rework (commit 26f625b, not in the lane yet). With the full tail at every corner (stage 4 common-mode loop and replica-regulated tail), stage 1
driving only stage 2 and the filter followers, and the bench fed from bias_gen with stage 1 driven by
cml_sel, stress_stage4 (schematic) reads 7.26 dB at ss_cold and 7.32 dB at ff_cold. Stage 2 reaches a peak
of 3.07 to 3.09 times its low-frequency level, but the pads reach only 2.54 to 2.55 (peak shortfall 1.59 to
1.68 dB, compression 0.74 to 0.83 dB). The rework cut the stage 3 load drop from 0.19 to 0.14 V so that the
common-mode loop only ever pulls down, and a resistor-loaded pair swings each output by at most its load
drop, so stage 3 now steers 80% or more of its tail at the peak and compresses it. Still not fixed. The next
step is a stage 3 load drop of about 0.17 V with the loop's offset retuned, or a stage 3 tail of 10 mA with
the same drop.

Third attempt (hand runs, not on the tree, `buffer_output_third_attempt.md`). The rework with a stage 3 drop
of 0.164 V and twelve followers per side at 0.83 mA reached a pad peak of 2.65 at the cold corners, a boost
at the top setting of 7.61 dB there (stress_stage4) and a full-scale boost of 7.28 dB at tt (buffer), against
7.07 dB for this tree. The larger peak raised the stage 4 internal Vbc to 0.521 V with a terminal Vce of
1.598 V at ss_cold, so the peak that 8 dB needs does not fit between the two limits there. The row stays
pending after three attempts, with this tree's figures of 7.07, 6.58, 7.24 and 7.09 dB (buffer, commit
f165fd8, schematic).
