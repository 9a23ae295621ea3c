# DAC servo and line follower past their limits at code 127

Symptom: a hand device-rule check of the swing_dac bench deck (operating points at codes 0 and
127 with both emphasis paths at full code, schematic, nominal devices) read at ss_cold and code
127 a terminal Vce of 1.90 V on the main servo pair's bus side (XQSBM), 1.74 V on emph_dac's
(XQSBB), and 0.62 V of Vbc on the main line follower (XQFM), whose collector hung on a diode
from vcc.

Cause: the units' 0.3 V of degeneration lifts the main line, and with it the servo bus that
drives it, by about 0.25 V. At the slow cold corner and the top code the bus sits near 2.2 V
while the pair's emitters are two Vbe under the k node. In emph_dac the bus was already high
and the line 10% stronger at ss_cold once the DAC reference follows IREF.

Fix: a cascode on the copy's base line (0.84 of vcc) between each servo pair's bus side and its
bus, in both lines of swing_dac and both paths of emph_dac, and 2 kOhm in place of the diode in
the swing_dac line followers' collectors. The copy cascode moved from 0.8 to 0.84 of vcc, because
at 0.8 the copy units read 0.47 V of Vbc at code 127 and ss_cold.

Result: the same check reads at most 1.45 V of Vce (XQFR, ff_cold, code 0) and 0.42 V of terminal
Vbc (the reference sink XQRIN, ss_cold) in swing_dac, at most 1.57 V of Vce (XQKB, ff_cold, code 0,
as before) and 0.44 V of Vbc in emph_dac, at tt, ss_cold and ff_cold. ss_hot was not run by hand.
