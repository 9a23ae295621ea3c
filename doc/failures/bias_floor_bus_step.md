# Emphasis floor moved every line

Symptom: with en stepping, the lines that en must not touch moved by 10% and recovered over 150 ns.

Cause: the floor sink first pulled from the bus only with en low, so the bus load stepped by 50 uA per path. A later version put 5 pF on the emphasis bus, and its charging current loaded the bus the same way.

Fix: a dummy path draws the same floor current from the bus with en high, and the emphasis bus has no capacitor of its own. The emphasis followers got a diode collector clamp in place of a resistor, so they no longer saturate while the line steps.
