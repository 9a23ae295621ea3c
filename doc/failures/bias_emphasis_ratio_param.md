# Emphasis line parameter dropped

Symptom: a version of bias_gen with `params: ka=1 kb=1`, which lowered the emphasis lines by (1 - ka) * 0.25 V through a parameter-sized sink, failed in every signoff run with an infinite resistor length at ka = 1.

Cause: signoff moves dot lines to the top of the cell file, so the `.if (ka < 0.999)` around the sink no longer removed it. A sink with no current needs an infinitely long resistor.

Fix: none yet. Both emphasis lines sit at the standard line level and the ratio to imain is set by the emphasis tails' emitter resistors in tx_driver. A fixed shift can be added once a value is chosen.
