# bias_gen lines rang at 25 MHz

Symptom: in the stress bench every npn line moved by up to 250 mV peak to peak after en rose, and the unit tails read 15 to 30% off at every corner.

Cause: the NMOS lines' PMOS mirror has a loop through the 50 uA sink's collector, the shift follower and the PMOS gates. Widening the PMOS to w=40u l=2u put 4 pF on the gate node, whose pole fell below the loop's unity gain. The floor tails hang on that mirror, so the ringing reached the bus.

Fix: PMOS back to w=20u l=1u, the shift follower at 50 uA, and 2 pF on the sink's collector as the dominant pole. The servo's pair also got 1.2 kOhm of degeneration each side.
