# Reference sinks that drifted off IREF

**Symptom.** In the whole-check run of a6f4b17 (schematic) the model bench read a swing drift of
6.21% at ss_cold against 5%. The note "Swing drift past 5% in the model's drift run" (section
Three-temperature plant) traced the rest of the drift to the replica's reference drop, which rose
about 4.6% from 0 to 100 °C at the slow corners while its rppd TC was cancelled by the replica's own
loads.

**Cause.** The sixteen reference sinks copy bias_gen's reference device XQREF, but their bases sat
on the imain follower line, and XQREF's base sits on ref_line under the master follower. In the lane
and in the characterisation imain only serves swing_dac's reference and the sinks, so its five
followers run far below the master's density and stand higher on the bus. The gap grows with
temperature, and the sinks' current with it. Hand DC runs on 8896035 and 93a98f3 (nominal devices,
bias_gen, swing_dac at code 64, emph_dac off, the replica and its comparator, no main path,
schematic) show it:

| Figure (hand DC) | imain line, ss | sink_line, ss | imain line, tt | sink_line, tt |
|---|---|---|---|---|
| sinks' base line over ref_line at 0, 27, 100 °C | 13.1, 16.4, 25.3 mV | 0.13, 0.08, −0.16 mV | 8.4, 10.7, 16.8 mV | 0.14, 0.10, −0.11 mV |
| reference drop at 0, 27, 100 °C (753 Ohm legs) | 331.7, 336.1, 348.9 mV | 317.7, 318.7, 322.4 mV | 299.6, 302.9, 312.6 mV | 290.6, 291.6, 295.0 mV |
| rise of the drop from 0 to 100 °C | +5.20% | +1.46% | +4.35% | +1.51% |

What is left on sink_line is the rppd TC of the legs, which the replica's loads follow.

**Attempts.**

| Change | Result |
|---|---|
| sinks on ref_line itself, feet floating | each change of `one` moved ref_line by −44 and +92 mV and ib_tree by −13.9 and +4.9 mV (hand transient at tt made on that branch, set up as below) |
| sinks on ref_line behind 2 kOhm and 10 pF, feet driven by inverters, legs of 800 Ohm (c4fc207, 335cd79) | ib_tree moved −0.1 and +0.8 mV, and the model bench at ss_cold read 2.17%, but the characterisation's operating points became very slow. That model run took 2077 CPU-s against 321 s for the fix below, and at ss_hot a swing sample's characterisation fell from dynamic to true gmin stepping and solved none of its first 6 points in 6 minutes (a run on that branch, not repeated here) |
| a follower of its own, sink_line, at the master's density (93a98f3) | model bench at ss_cold 2.04%, legs still 753 Ohm |
| the same with legs of 800 Ohm (27275a4) | the figures below |

We did not look further into why the ref_line version's operating points were slow. Its sinks hang
sixteen bases behind 2 kOhm on the servo's own input, and the new follower keeps them off it
altogether, at the cost of thirteen devices. The ref_line version's 2 kOhm also costs the sinks
0.47% of current from 0 to 100 °C at ss as the beta falls, which is most of why its ss_cold drift
reads lower than the fix's 2.79%.

**Fix.** bias_gen has a new output, sink_line, driven from the bus by one follower with the master's
bleed and a dummy tail. The master follower carries the bases of its dummy (1.46 mA at tt), XQREF
and XQNREF, and the new one those of its own dummy and the eight sinks that are on at any time. A
dummy of 1.31 mA at tt balances the two, less than the sinks' extra 0.3 mA because the 50 µA sinks
have more beta than a dummy at 1.3 mA. A dummy of about 1.2 mA left sink_line 0.9 to 1.0 mV above
ref_line at ss (hand DC, as above), the chosen one within 0.2 mV. The dummy has the master dummy's
cascodes, so it heats alike, and the line has imain's 2 pF. The replica's sinks sit on it directly,
with their feet floating as before. Since the sinks no longer run 4 to 8% high, the reference legs
went from 753 to 800 Ohm (the value the ref_line version had chosen) to keep the trained swing where
it was.

`signoff sim signoff/lane.toml model --corner C` on 27275a4, model fitted to the schematic blocks,
one run a corner with two at a time:

| Corner | swing_drift | drift_loop_fault | Runs | Trained code | Balance code at 0, 27, 100 °C | Worst run |
|---|---|---|---|---|---|---|
| tt | 3.23% | 0 | 8 | 54 | 49.74, 53.47, 64.33 | vcc down at 100 °C, −3.23% |
| ss_hot | 2.07% | 0 | 4 | 68 | 53.70, 56.93, 67.08 | vcc up at 100 °C, +2.07% |
| ss_cold | 2.79% | 0 | 4 | 54 | 53.70, 56.93, 67.08 | vcc up at 100 °C, +2.79% |
| ff_cold | 3.53% | 0 | 4 | 47 | 46.39, 50.96, 63.65 | vcc down at 100 °C, −3.53% |

The whole-check run of a6f4b17 had read 2.97%, 4.12%, 6.21% and 2.05%. The slow corners gain because
the copy no longer rises with temperature. At tt and ff_cold the copy's small rise had hidden part
of a fall, about −1.3% at tt and −2.0% at ff_cold on the ramp to 100 °C, which is now in plain view
and takes those corners up by 0.3 and 1.5 points. We have not split that fall into the termination's
TC (0.9% in the architecture's drift budget) and the main path's own tracking yet. A copy that
drifted on purpose to hide it would add as much at the slow corners.

**Swing and characterisation time.** `signoff sim signoff/lane.toml swing --corner C --samples 0`
(nominal devices, schematic) on 8896035 and on 27275a4, the two side by side on a shared machine:

| Corner | Swing, 8896035 | Swing, 27275a4 | characterise_cpu_s | comparator_cpu_s | level_cpu_s |
|---|---|---|---|---|---|
| ss_hot | 638.91 mVppd (code 72) | 628.04 mVppd (code 68) | 62.8, 70.0 s | 49.8, 43.6 s | 28.0, 32.6 s |
| ss_cold | 613.78 mVppd (code 52) | 623.32 mVppd (code 54) | 35.6, 31.2 s | 36.5, 46.0 s | 24.7, 22.3 s |
| ff_cold | 555.57 mVppd (code 42) | 575.41 mVppd (code 47) | 20.0, 24.4 s | 46.2, 47.8 s | 14.0, 13.3 s |

The characterisation costs what it did, within the spread of a loaded machine. The nominal swing now
sits 32 mV under 660 mVppd at ss_hot and 35 mV over 540 mVppd at ff_cold, where it sat 21 and 16 mV
inside before. The replica bench at ss_hot (nominal devices) read a reference drop of 341.36 mV
against 348.85 mV and a current error of 0.263% against 0.277% on 8896035. No mismatch samples were
run. The new devices draw their mismatch inside bias_gen, ahead of swing_dac, the main path and the
replica in the deck, so every later draw moves and the samples are not those of earlier runs.

**Change-over of the sinks.** A hand transient at tt (nominal devices, 27 °C, bias_gen, swing_dac at
code 64, emph_dac off, the replica without its comparator, schematic, `one` stepped up at 1 µs and
down at 2 µs with 50 ps edges) gives the largest excursions over both edges:

| Sinks' base line | ref_line | iref | ib_tree | bus | base line itself | drop within 0.1% |
|---|---|---|---|---|---|---|
| imain line (8896035) | −0.54, +0.52 mV | −0.02, +0.03 mV | −0.29, +0.35 mV | −0.59, +0.59 mV | −11.4, +6.4 mV | 204, 164 ns |
| sink_line, feet floating (27275a4) | −0.61, +0.36 mV | −0.01, +0.06 mV | −0.49, +0.32 mV | −0.68, +0.40 mV | −13.5, +7.0 mV | 196, 158 ns |
| sink_line, feet driven by inverters (335cd79's sinks without the 2 kOhm and 10 pF) | −0.80, +0.68 mV | −0.05, +0.09 mV | −0.66, +0.52 mV | −0.90, +0.74 mV | −17.9, +19.7 mV | 109, 30 ns |

The dedicated follower kicks the bias lines about as much as the imain line did, within 0.2 mV.
Inverter-driven feet settle the drop sooner but kick the lines harder, and 196 ns is well inside the
comparator's 410 ns period, so the feet stay floating.

**Device limits.** `signoff sim signoff/lane.toml stress_enable --corner ss_cold` on 27275a4
(schematic) read an sg13_lv terminal voltage of 1.147 V, no npn warning, and a largest bias_gen Vce
of 1.417 V with the bias enabled and 1.569 V through power-up, both on the emphasis floor devices,
against 1.409 and 1.561 V in the whole-check run of a6f4b17. The new devices reached 0.97 V of Vce
at most in either supply order. The swing decks of 27275a4 at ss_hot, ss_cold and ff_cold, rerun by
hand with the kit's npn checks on, flagged only emph_dac's XQKA and XQKB (1.63 V at ss_cold and 1.72
V at ff_cold with both emphasis paths off), which the same deck of 8896035 flags alike at ff_cold.

**Lane and fault.** `signoff sim signoff/lane.toml lane --corner tt` on 69a9596 (schematic) trained
codes 54 and 54, as the model did, and read 0 bit errors in 128, an eye of 260.2 mV and 0.731 UI, 0
devices past their limits and 37.83 pJ/bit (37.34 pJ/bit in the whole-check run of a6f4b17), with
681.6 CPU-s in the lane process and 400.8 s in the fit. The model bench at tt on a copy of 69a9596
with the replica's load across drawn in rhigh (the deliberate test bug kept among the project's
fault patches) read a swing drift of 10.74% and one run with loop_fault, so both drift rows catch it
now that the design meets them.

The same lane bench at ss_hot on 69a9596 trained codes 68 and 68 and read 0 bit errors, an eye of
242.9 mV and 0.738 UI, 0 devices past their limits, 34.81 pJ/bit and a model eye 4.97% off the
transistor eye. Its lane process took 2044 CPU-s, against 1169 s in the whole-check run of a6f4b17
and the 25 CPU-minutes a run may take, and its fit 430 s. Its operating point fell from dynamic to
true gmin stepping, as it does on main. The machine ran six to eight other ngspice jobs at the time,
and no run of main's lane was made beside it, so we cannot yet say how much of the rise is the new
follower. By hand, that run's own deck with `.op` in place of its transient spent between 630 and
990 CPU-s in dynamic gmin stepping before it failed, against 275 s for the same step in the split of
the a6f4b17 deck in the note "Lane bench at ss_hot, the longest single run", and true gmin stepping
had not finished after 21.7 CPU-minutes in all, when the run was stopped. That points at the
operating point, but the two were not run on the same machine at the same load.
