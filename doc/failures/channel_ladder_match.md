# Channel ladder mismatched below a few GHz

Symptom. The first host channel ladder kept a tenth of the line's delay, with all skin loss as parallel R-L branches in the series arm and all dielectric loss as R-C branches in the shunt arm. Its two-port evaluation in make_channel.py gave S11 of -13 dB between 0.3 and 1 GHz, against -30 dB for the continuous line, and S21 0.45 dB away from the line at 1 GHz. Keeping a fifth or a third of the delay only moved S11 to -14 and -15 dB.

Cause. With the external L and C cut to a tenth, the internal inductance of the skin branches (about 30% of the line's L at 300 MHz) and the extra capacitance of the dielectric branches are no longer small against them, and they do not track each other, so the ladder's impedance rises well above 50 ohm at low frequency.

Fix. Each loss is split evenly between the two arms, with its dual in the other arm (Z0^2 * Y as parallel R-L, Z / Z0^2 as series R-C), so Z / Y stays Z0^2 at every frequency while sqrt(Z * Y) keeps the loss. S11 is now below -29 dB up to 15 GHz and S21 is within 0.2 dB of the continuous line up to 10 GHz. tests/test_channel.py holds both.
