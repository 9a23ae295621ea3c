# Clock window of the latches and of clk_ef

**Symptom.** The first clk_ef (0.4 V clock swing, two pair devices a side, one tail device in
cml_sel) passed the tree bench at every corner, but a hand run of the tree at ss_cold found an
internal Vbc of 0.57 V in the clk_ef tails and 0.52 V in the tail of the last selector (schematic,
3 to 8 ns after start). At ff_cold the input level-shift sinks reached a Vce of 1.96 V in a run that
included the start-up ramp.

**Cause.** A tail sees the clock at its crossing, where its emitter node dips to the clock common
mode less one Vbe, and not at its high level. Half the clock swing is therefore lost from a window
that is only about 0.15 V wide at ss_cold. The sink collectors sat at the clock input level. A slip
in the clk_ef tail resistor (166 instead of 148 ohm) also left its current at 1.8 mA.

**Fix.** Clock swing 0.2 V, the clk_ef pair as four devices a side at 0.5 mA, the cml_sel tail as
two devices at half current, 550 ohm in series with each sink collector, and 148 ohm tail resistors.
The same hand run then gave at most 0.463 V internal Vbc at ss_cold, 0.481 V at ff_cold and a
largest Vce of 1.55 V at ff_cold.
