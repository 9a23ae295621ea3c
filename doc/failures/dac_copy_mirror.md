# Emphasis ratio drifting with the swing code

Symptom: in a hand run at tt, the full-scale emphasis current was 0.94, 0.89 and 0.85 of the main tail at swing codes 0, 64 and 127, where the ratio should not move.

Cause: two things. The PMOS pair that turns the copy of the main DAC current round was short (l = 1 um) and ran with 0.2 V of Vsd difference, so its ratio fell as the current rose. The emphasis units also had the shared enable switch (w = 16 um) in series with their bit switches, which took up to 15 mV off their gate drive at full scale, while the copy diode had no switch at all.

Fix: the PMOS pair is l = 3 um, the enable switch is 160 um wide, and the copy diode has a source switch of the arrays' width per unit. The full-scale ratio now moves by +3.1% and -2.1% between swing codes 0 and 127 and the nominal code (emph_dac bench, tt).
