# Model's tree deck without an operating point under KLU

**Symptom.** On commit fae7ee5 the lane bench at the crossing ss_cold_fastpassives (slow MOS and
npn13G2, fast rppd and cap_cmim, 0 °C, low supplies) stopped in its model fit: the serialiser deck
(`model/tree.sp`, the 8:1 tree on PRBS7 loaded by stage 1) reported singular matrices at an rppd
of one stream's source (`xt.xm0.xa2.xrn`), then "Transient op failed, timestep too small" and
"trouble with xbias.xqref" at the initial time point. The lane exited with 1 and printed no eye,
energy or model figure there (`signoff sim benches/crossed_corners.toml lane --corner
ss_cold_fastpassives,ff_cold_slowpassives -j 2`, schematic). On 3e5702e, before stage 1 had six
tail units, the same crossing had completed; ff_cold_slowpassives completed on fae7ee5.

**Cause.** An npn13G2 operating point that KLU does not find, as in the buffer bench's index 20 at
tt (see the note on the buffer bench stop under KLU). Why the new stage 1 tails tip this one deck
was not looked into.

**Fix.** A tree deck that stops is run once more on the default solver, and a second stop fails
the bench (benches/model.py). By hand, the same deck on the default solver ran through in 26 CPU-s.
The deck's own comment records that KLU and the default solver start the latches in other states,
which the settle bits flush, and that they then agreed to 0.15 mV. Tests plant one stop and two.
