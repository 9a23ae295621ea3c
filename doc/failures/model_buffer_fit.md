# Model buffer missed the transistor pads

Symptom: the first fits of the model's buffer missed the transistor pads by 5 to 40% of swing over PRBS7 at tt, and the double-mode record itself stopped in ngspice.

Causes and fixes, in the order they were met:

- Stage 1 was modelled with one slow creep. Its output rises to about 55% of its level within the input edge and creeps the rest over 100 ps or more, because both high-pass filters load it, and the fit fell into a local minimum 130 mV off. Stage 1 now has two creeps, each with its own share and time constant, and its fit starts from three creep shares and keeps the best.
- The post response was solved with rows every 4 ps and taps every 1 ps, which left its upper band free, so the model rang by about 40 mV at each edge. The response is now piecewise linear between knots every 2 ps, with rows every 2 ps.
- With the parameters in seconds and volts, least squares stopped early on some synthetic known-answer cases (a pole of 8 ps came back as 5.8 ps). Every fit now runs on its parameters scaled to their bounds.
- Fitted on its own probe, stage 1 put its zero crossings up to about a picosecond off. The main pair switches at those crossings, and a picosecond is 6% of swing on a double-mode edge at the pads, so the double mode read 6.7%. Stage 1's knee, fast pole and delay are now refined on the pads together with the summing node, as are the delays with which each pair's current arrives. The worst error over PRBS7 then read 2.5, 3.3 and 3.3% (off, single, double) on the tables of the tt run.
- The double-mode transistor record with 1 ps and 2 ps steps stopped with "timestep too small" in a stage 4 device at 15.6 ns. The records now use the buffer bench's own 2 ps and 4 ps, with which they complete.
