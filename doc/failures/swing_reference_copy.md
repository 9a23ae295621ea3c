# Reference drop that carries one device's mismatch

Symptom: in the ss_hot mismatch run of the swing bench on commit 9f6223f (schematic), sample 3
read 663.7 mVppd, past the 660 mVppd limit, although its main pad current was only 1.1% under
eight times the replica's (current_error_pct, against 2.2 to 3.7% in the other samples). Its
reference drop read 359.2 mV against 348.0 to 351.3 mV in samples 1 and 2.

Cause: the swing of every sample follows its reference drop and its current error within 0.3%
(swing over reference times one plus the current error reads 1.862 to 1.868 V/V in samples 1
to 3). The drop is eight sinks' current through the reference leg, and every sink copies
bias_gen's reference device through the npn line, so that device's own Vbe mismatch moves all
sixteen sinks together. A hand Monte Carlo of 100 unit tails (npn13G2 over 1.2 kOhm, tt, one
deck) read 1.09% sigma of current, about 3.4 mV of Vbe, so over the sinks' 0.25 V of
degeneration the reference device alone gives about 1.4% sigma on the drop, which the four-state
mean cannot take out and no number of sinks averages. The swing budget has no line for it.

Fix: none yet. The drop needs a reference current that does not pass through one device, for
example more degeneration in bias_gen's reference device and in the sinks, or the drop taken
from IREF itself. bias_gen is outside this rework.
