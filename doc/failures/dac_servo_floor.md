# Emphasis line stuck above its floor

Symptom: in a hand operating-point run at tt, emph_dac gave 1.46 mA at codes 0, 1 and 2 alike, against 0.4 mA expected for code 0.

Cause: the servo pair took its inputs straight from the k and c nodes. At the low codes both sit within 30 mV of vcc, so the pair's emitters sat near 1.7 V and the bus could not fall below about 1.6 V before the right-hand device saturated. The line, one Vbe below the bus, then held the tails near 0.5 mA each.

Fix: a follower shifts each servo input down by one Vbe, so the pair's emitters sit near 0.9 V and the bus can fall to 1 V. The left collector got a diode to keep its Vce near 0.9 V. The same change went into swing_dac.
