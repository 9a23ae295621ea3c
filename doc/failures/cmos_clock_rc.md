# cmos_tree: RC clock delay pushed the 16:8 output out of its window

**Symptom.** With a 2 kOhm rppd and 54 fF cap_cmim low-pass ahead of every clock inverter, the 16:8 and lvl_up delay rose to 417 ps at tt and 564 ps at ss_hot. The tt bench then had 129 stream errors, because the data changed after the 8:4 capture instant.

**Cause.** The low-pass was meant to add delay that moves less over the corners than gate delay. The inverter behind it, driven by a slow edge, added more delay than expected, and the delay still spread by 1.8 times from ff_cold to ss_hot, against 2.0 times for plain gates. The gain did not pay for the delay.

**Fix.** The 625 MHz clocks drive one inverter each, taking the opposite phase, and the RC stays only on the 312.5 MHz clocks, where it moves the 32:16 output into its 0.2 to 0.6 ns window.
