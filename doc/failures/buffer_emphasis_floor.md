# Boost above 0 dB at index 0

Symptom: with a floor of 2 units (1/16 of the main tail on each path), the buffer bench at tt gave +0.31 dB at codes (0, 0), against a least boost of 0 dB or less.

Cause: the floor current switches the emphasis pairs at every edge like any other code. With both paths at 1/16 the ideal boost is 1.1 dB, and the stages and the pads took only 0.8 dB of it.

Fix: a floor of 1 unit per path (1/32 of the main tail), which gives -0.06 dB at codes (0, 0). The floor cannot go to zero, because an emphasis pair without current lets its emitters rise towards vcc and its tails' Vce past 1.6 V.
