# Crossed corners

The four locked corners move every device family of the kit together: ss goes with wcs resistors,
capacitors and npn13G2, ff with bcs, and tt with typ. The specification allows more than that. Both
supplies may sit anywhere within ±5% and the junction anywhere from 0 to 100 °C, and the kit gives
rppd, cap_cmim and npn13G2 their own corners, which need not follow the MOS process. Before the
corners count as closed, we run the shortest bench of each block once at three crossings that the
locked set leaves out. These runs are outside CI and gate nothing, and the locked corners stay as
they are.

## Crossings

| Crossing | MOS (lv and hv) and diodes | npn13G2 | rppd and cap_cmim | Junction | vdd | vcc |
|---|---|---|---|---|---|---|
| ss_cold_fastpassives | mos_ss, dio_ss | hbt_wcs | res_bcs, cap_bcs | 0 °C | 1.14 V | 2.375 V |
| ff_hot_lowsupply | mos_ff, dio_ff | hbt_bcs | res_bcs, cap_bcs | 100 °C | 1.14 V | 2.375 V |
| ff_cold_slowpassives | mos_ff, dio_ff | hbt_bcs | res_wcs, cap_wcs | 0 °C | 1.26 V | 2.625 V |

The first is slow and cold with the passives at the other end (rppd at 234 Ω/sq, cap_cmim 10% low),
so the CML loads are low while the npn13G2 are slow. The second is a fast process at the hot end of
the range on the low supplies. The third is the fast and cold breakdown corner with the passives
slow (rppd at 286 Ω/sq, cap_cmim 10% high).

## How the runs are made

The crossings are corners of a configuration of their own, `benches/crossed_corners.toml`, which
includes `signoff/lane.toml` and adds the three `[[corner]]` entries above. signoff then writes
each run's header, sets the bench's variables and assembles the cells exactly as for a locked
corner, and it prints every row of the lane whose bench ran, judged at the crossings. The file is
kept out of `signoff/`, because every configuration there is for CI to run whole. One bench at
one crossing:

```
signoff sim benches/crossed_corners.toml cml_tree --corner ff_cold_slowpassives -j 1
```

and every block's shortest bench at all three (13 benches, with the 8 mismatch samples of swing
and replica_cmp that their rows ask for):

```
make crossed CROSSED_JOBS=7
```

| Block | Bench |
|---|---|
| tx_pad | pad |
| tx_driver and pads, small signal | rl |
| tx_driver and bias_gen in every supply state | stress_supply |
| bias_gen, enable and power-up | stress_enable |
| swing_dac, emph_dac | swing_dac, emph_dac |
| replica, replica_cmp | replica, replica_cmp |
| the swing loop (DACs, replica, comparator, trained logic) | swing |
| CMOS serialiser and lvl_up | cmos_tree |
| CML serialiser, clk_ef and the tx_predriver load | cml_tree |
| output buffer, data path | buffer_tt |
| output buffer at its top emphasis index | stress_stage4 |

## Results

Every figure below is from the schematic (no block is drawn yet), one ngspice thread a run, on
2026-12-23. The 13 shortest benches come from one `make crossed CROSSED_JOBS=4` run on the tree of
commit 95ec50c, which gave stage 1 six tail units (below). The buffer, model and lane runs are
`signoff sim benches/crossed_corners.toml BENCH --corner ...` on the commit named in the table;
95ec50c, fae7ee5 and a4dee0d hold the same circuits and differ in bench tolerances and restarts,
which move no figure of a run that went through without them (the notes on the buffer boost
against the integration tolerance, the comparator pass stop and the model's tree deck). A limit is
the specification's where the lane holds a row on the figure, and otherwise the last column gives
the bench's own check and says so. A block is taken to work when its bench exits with 0.

| Bench | ss_cold_fastpassives | ff_hot_lowsupply | ff_cold_slowpassives | Held to |
|---|---|---|---|---|
| pad | 206.4 fF | 213.3 fF | 207.1 fF | row, at least 200 fF |
| rl | 9.662 dB, 92.5 Ω at DC, 462.2 fF a pad at 5 GHz | 10.115 dB, 94.6 Ω, 433.1 fF | 9.855 dB, 113.1 Ω, 409.2 fF | row, at least 10 dB, missed at two crossings (open at the locked corners too) |
| stress_supply | 0.6465 V largest lv terminal voltage | 0.7122 V | 0.8149 V | row, at most 1.32 V |
| stress_enable | 1.1464 V lv, bias_gen npn Vce 1.393 V, 1.5553 V through power-up | 1.1436 V, 1.2499 V, 1.4324 V | 1.2638 V, 1.4259 V, 1.5258 V | row, at most 1.32 V; bench, npn Vce at most 1.6 V and no kit warning |
| swing_dac | main 3.711, 6.152 and 8.533 mA at codes 0, 64 and 127, carry steps 0.61 to 0.68%, main over eight replica tails -0.16% at worst | 3.756, 6.206, 8.607 mA, steps 0.61 to 0.63%, -0.08% | 3.706, 6.137, 8.528 mA, steps 0.62 to 0.65%, -0.02% | no row |
| emph_dac | full scale 0.704 and floor 0.0186 of the main tail, 0.0186 with en low, steps 1.94 to 2.40% | 0.672, 0.0199, 0.0217 with en low, steps 1.81 to 2.21% | 0.574, 0.0147, 0.0148, steps 1.66 to 1.89% | no row |
| replica | main over eight replica +1.27%, reference drop 2.38% above the replica output | +1.08%, 3.32% above | -2.44%, 16.8% below | design review target 0.5%, missed as at the locked corners (`replica-current-match`) |
| replica_cmp, 8 samples | comparator offset -4.5 to +3.5 mV | -12.5 to +9.5 mV | -13.5 to +9.0 mV | row, within 20 mV |
| swing, 8 samples | 546.46 to 572.27 mVppd, codes 66 to 74 trained by the real logic | 549.94 to 591.30 mVppd, codes 68 to 77 | 632.61 to 664.95 mVppd, codes 35 to 41; sample 8 above the row | row, 540 to 660 mVppd, missed by one sample at ff_cold_slowpassives (`crossed-swing`); other mismatch draws fail the 540 mVppd limit at ff_hot_lowsupply with IREF behind 1 MOhm |
| cmos_tree | 0 of 256 bits in error, 0 glitches | 0 of 256, 0 | 0 of 256, 0 | margin rows, all met; bench, 0 errors, Vce 1.6 V, Vbc 0.5 V, 1.32 V on sg13_lv |
| cml_tree | 0 of 140 bits in error, 499.2 mVppd, npn Vce 1.469 V, internal Vbc 0.4096 V | 0 of 140, 478.7 mVppd, 1.3354 V, 0.3468 V | 0 of 140, 659.8 mVppd, 1.4725 V, 0.4544 V on the tx_predriver input pair (xpre.xqp3) | margin rows, all met; row `serialiser_internal_vbc`, at most 0.5 V |
| buffer_tt | swing 379.9 mVppd on bias_gen's own lines (no DAC, uncalibrated), boost 8.20 dB, 86.3 mA | 370.9 mVppd, 8.15 dB, 91.0 mA | 556.3 mVppd, 10.49 dB, 106.8 mA | no row |
| stress_stage4 | bound 629.7 mVppd, stage 4 internal Vbc 0.370 V, Vce 1.540 V, steering 0.849, compression 0.54 dB, 0 other devices | bound 637.1 mVppd, 0.5734 V, 1.228 V, 0.765, 0.46 dB, 0 other devices | bound 727.2 mVppd, 0.7146 V, 1.462 V, 0.902, 0.63 dB, 0 other devices (stage 1 pair at 0.451 V) | rows; internal Vbc missed at two crossings and steering at one (open at the locked corners too) |
| buffer, 32 indices of double mode (fae7ee5) | boost -0.3336 to 6.6027 dB, steps 0.1132 to 0.3677 dB | -0.3747 to 6.7002 dB, steps 0.1209 to 0.3638 dB | -0.1039 to 7.7700 dB, steps 0.0931 to 0.4622 dB | rows; the greatest boost misses 8 dB as at the locked corners |
| model (95ec50c) | swing drift 3.57%, trained code 69, balance codes 68.1, 72.5 and 86.6 at 0, 27 and 100 °C, 0 of 4 runs with loop_fault | 3.71%, 70, 51.0, 55.9 and 69.6, 0 of 4 | 2.09%, 37, 36.4, 39.8 and 49.4, 0 of 4 | rows, swing drift at most 5%, ramp 100 °C and step 5% |

The lane ran at all three crossings, on a4dee0d at ss_cold_fastpassives, fae7ee5 at
ff_cold_slowpassives and 95ec50c at ff_hot_lowsupply. It carried 0 of 128 bits in error at the
expected latency of 53 bits at each, with the codes that the real logic trained on each crossing's
plant (69, 37 and 70):

| Lane | ss_cold_fastpassives | ff_hot_lowsupply | ff_cold_slowpassives | Held to |
|---|---|---|---|---|
| far-end eye height and width | 218.56 mV, 0.737 UI | 233.66 mV, 0.768 UI | 281.11 mV, 0.681 UI | rows, 150 mV and 0.6 UI; the 0.7 UI stretch is missed at ff_cold_slowpassives |
| energy | 33.96 pJ/bit | 35.82 pJ/bit | 42.00 pJ/bit | row, 50 pJ/bit |
| model eye height against the transistor eye | 3.18% | 4.57% | 4.90% | row, at most 20% |
| devices past the lane's limits | 0 | 0 | 0 | row, 0 |
| CPU, lane process and model fit | 300 and 174 s | 879 and 151 s | 313 and 174 s | none |

128 bits prove no low error rate. The lane's safe-operating count holds the kit's npn13G2 warnings
and the sg13_lv terminals and no internal Vbc; the CML tree bench above holds that.

## What failed

On the tree of commit 95ec50c two things missed at a crossing that the locked corners do not
show, and three benches stopped. The return loss and the stage 4 rows also miss at crossings, as
they do at the locked corners (their own rows in `signoff/pending`).

- The stage 1 input pair passed 0.5 V of internal Vbc at ff_cold_slowpassives on 3e5702e (0.5005 V,
  below). Its tail was the bias line less a Vbe across 50 Ω, with only 0.10 V of the line's 0.25 V
  across the resistor and a third of that resistor in contacts, so it ran 24% above tt where slow
  rppd met a fast npn13G2. 95ec50c splits it into six units at 1 mA with 145 Ω each, which follow
  IREF times the rppd ratio more closely, and the pair reads 0.4544 V there. The locked corners'
  cml_tree largest internal Vbc moved from 0.4533 to 0.4545 V at ss_cold, and the buffer's least
  boost at ff_cold from -0.0148 to -0.0125 dB at the bench's old tolerances. The case is kept as
  the row `serialiser_internal_vbc` on the CML tree bench at every corner (see the note on the
  stage 1 input pair past 0.5 V of internal Vbc at fast npn with slow passives).
- The calibrated swing at ff_cold_slowpassives reads 664.95 mVppd in sample 8, 4.95 mVppd above
  the row. The six new devices moved the mismatch draws of every device after them in the netlist,
  and the same 8 seeds read 628.10 to 659.49 mVppd on 9ff5f8a. The row passes on centring there as
  at the locked corners, with the random part of the calibration over its budget
  (`replica-current-match`), and the case is listed as `crossed-swing`.
- The buffer bench stopped at ff_hot_lowsupply: six of its 34 transients ended on "timestep too
  small" in bias_gen's reference and servo, whose nodes stay flat, and its retry did not see the
  truncated tables. Gear integration then read 0.15 to 0.17 dB more boost than the trapezoidal
  runs, which showed that the bench's default tolerances set its boost figures to about 0.1 dB.
  The bench now runs at reltol 1e-4 and trtol 1, within 0.005 dB of 1 ps steps, and retries a
  missing or short run under Gear (fae7ee5; see the note on the buffer boost against the
  integration tolerance). All 34 runs at ff_hot_lowsupply then went through without a retry.
- The lane's model fit at ss_cold_fastpassives found no operating point for its tree deck under
  KLU on fae7ee5, and a tree deck that stops now reruns on the default solver (a4dee0d; see the
  note on the model's tree deck without an operating point under KLU).
- At a locked corner, the new draws also stopped the comparator's fine trip pass of swing sample 7
  at ff_cold on "timestep too small". The pass took the same decisions at five other tolerances,
  and a pass that stops is now run once more at reltol 5e-5 (fae7ee5; see the note on the
  comparator trip pass stop). With it the 8 ff_cold samples read 563.49 to 598.15 mVppd, and the
  other 7 samples read the same as without it.
- Also at a locked corner, the clean-clone CI run of ada2cde found no operating point for one of
  stress_supply's seven supply states at ss_hot (vdd and IREF up, en low), which the tree before
  95ec50c had solved. KLU solves it, and a state without an operating point is now solved again
  under KLU (see the note on the supply state without an operating point at ss_hot).

Several runs work and miss nothing they are held to, but stand out:

- The calibrated swing at ss_cold_fastpassives reaches down to 546.46 mVppd, 6.5 mVppd inside the
  540 mVppd row, with the code at 66 to 74 where the locked corners train to 45 to 73.
- The replica's reference drop sits 16.8% below the replica output at ff_cold_slowpassives, and the
  loop takes that up in the code (above).
- emph_dac at ff_hot_lowsupply gives a little more emphasis current with en low (0.0217 of the main
  tail) than at code 0 (0.0199), as on earlier trees. The other crossings read the same floor both
  ways.
- stress_enable reaches 1.5553 V of Vce on a bias_gen npn through power-up at
  ss_cold_fastpassives, 45 mV under the kit's 1.6 V.

## The run on 3e5702e

Every figure below is from the schematic (no block is drawn yet), from one `make crossed
CROSSED_JOBS=7` run on the tree of commit 3e5702e on 2026-12-23, one ngspice thread a run. A limit
is the specification's where the lane holds a row on the figure. Where there is none, the last
column gives the bench's own check and says so. A block is taken to work when its bench exits
with 0.

| Bench | ss_cold_fastpassives | ff_hot_lowsupply | ff_cold_slowpassives | Held to |
|---|---|---|---|---|
| pad | 206.4 fF | 213.3 fF | 207.1 fF | row, at least 200 fF |
| rl | 9.662 dB, 92.5 Ω at DC, 462.2 fF a pad at 5 GHz | 10.115 dB, 94.6 Ω, 433.1 fF | 9.855 dB, 113.1 Ω, 409.2 fF | row, at least 10 dB, missed at two crossings (open at the locked corners too) |
| stress_supply | 0.6465 V largest lv terminal voltage | 0.7122 V | 0.8150 V | row, at most 1.32 V |
| stress_enable | 1.1464 V lv, bias_gen npn Vce 1.3931 V, 1.5553 V through power-up | stopped (below) | 1.2668 V lv, Vce 1.4230 V, 1.5258 V through power-up | row, at most 1.32 V; bench, npn Vce at most 1.6 V and no kit warning |
| swing_dac | main 3.711, 6.152 and 8.533 mA at codes 0, 64 and 127, carry steps 0.61 to 0.68%, main over eight replica tails -0.16% at worst | 3.756, 6.206, 8.607 mA, steps 0.61 to 0.63%, -0.08% | 3.706, 6.137, 8.528 mA, steps 0.62 to 0.65%, -0.02% | no row |
| emph_dac | full scale 0.704 and floor 0.0186 of the main tail, 0.0186 with en low, steps 1.94 to 2.40% | 0.672, 0.0199, 0.0217 with en low, steps 1.81 to 2.21% | 0.574, 0.0147, 0.0148, steps 1.66 to 1.89% | no row |
| replica | main over eight replica +1.41%, reference drop 2.38% above the replica output | stopped (below) | -2.44%, reference 16.8% below | design review target 0.5%, missed as at the locked corners (`replica-current-match`) |
| replica_cmp, 8 samples | comparator offset -4.5 to +3.5 mV | -12.5 to +9.5 mV | -13.5 to +9.0 mV | row, within 20 mV |
| swing, 8 samples | 541.3 to 572.4 mVppd, codes trained by the real logic | stopped (below) | 628.1 to 659.5 mVppd | row, 540 to 660 mVppd |
| cmos_tree | 0 of 256 bits in error, 0 glitches, npn Vce 1.4515 V, internal Vbc 0.3666 V | 0 of 256, 0, 1.3409 V, 0.3238 V | 0 of 256, 0, 1.4786 V, 0.3963 V | margin rows; bench, 0 errors, Vce 1.6 V, Vbc 0.5 V, 1.32 V on sg13_lv |
| cml_tree | 0 of 140 bits in error, 499.8 mVppd, npn Vce 1.4691 V, internal Vbc 0.4097 V | 0 of 140, 478.8 mVppd, 1.3541 V, 0.3467 V | 0 of 140, 659.5 mVppd, 1.4724 V, 0.5005 V on the tx_predriver input pair, exit 1 | margin rows; bench, as cmos_tree |
| buffer_tt | swing 379.5 mVppd on bias_gen's own lines (no DAC, uncalibrated), boost 8.02 dB, 85.8 mA | 370.4 mVppd, 8.09 dB, 90.9 mA | 556.3 mVppd, 10.54 dB, 107.5 mA | no row |
| stress_stage4 | bound 628.8 mVppd, stage 4 internal Vbc 0.3609 V, Vce 1.5350 V, steering 0.838, compression 0.47 dB, 0 other devices | stopped (below) | bound 727.2 mVppd, Vbc 0.7166 V, Vce 1.4632 V, steering 0.903, compression 0.65 dB, 0 other devices (stage 1 pair at 0.497 V) | rows; internal Vbc and steering missed at the ff_cold_slowpassives bound (open at the locked corners too) |

The lane itself was also run at the two cold crossings (`signoff sim benches/crossed_corners.toml
lane --corner ss_cold_fastpassives,ff_cold_slowpassives -j 2`, same tree). It carried 0 of 128 bits
in error at the expected latency of 53 bits at both, with the codes that the real logic trained on
each crossing's plant (69 and 37). The far-end eye read 215.4 mV and 0.741 UI at
ss_cold_fastpassives and 276.5 mV and 0.668 UI at ff_cold_slowpassives, the energy 33.85 and
42.17 pJ/bit, and the model's eye height agreed within 4.54 and 5.21%. The lane's safe-operating
count was 0 at both. It counts the kit's own npn13G2 warnings and sg13_lv terminals and holds no
internal Vbc, so it does not see the stage 1 pair above. The 0.7 UI stretch row on eye width
missed at ff_cold_slowpassives (it gates nothing).

### What failed on 3e5702e

On the tree of commit 3e5702e one block misses a limit it is held to at a crossing, and four
benches stopped at ff_hot_lowsupply. The return loss and the stage 4 rows also miss at crossings,
as they do at the locked corners.

- cml_tree at ff_cold_slowpassives reads 0.5005 V of internal Vbc on the input pair of its
  tx_predriver load (xpre.xqp1), against the 0.5 V that the bench holds every npn13G2 to, with every
  bit right. stress_stage4 reads 0.497 V on the same pair there. This crossing puts slow rppd with a
  fast npn13G2. bias_gen's line for stage 1 then gives a unit tail 0.978 mA, against 0.902 mA at
  most at the locked corners, while the stage's loads are at their highest. A sixth input device
  per side brought it to 0.4782 V, but moved the buffer's least boost at ff_cold from -0.0148 to
  +0.0117 dB, past its row, so it was not kept. The case was listed as `crossed-predriver-vbc` in
  `signoff/pending` until the fix of 95ec50c (above, and the note on the stage 1 input pair past
  0.5 V of internal Vbc at fast npn with slow passives).
- stress_enable stopped at ff_hot_lowsupply on "timestep too small" at 463.9 ns of its vdd-first
  power-up, on the unit tail of ibias3, after a NaN in the kit's self-heating limiter. The circuit
  was settling smoothly there. The stop was numerical, and the bench now integrates with reltol
  5e-4 (see the note on the bias enable stress stop).
- replica, swing and stress_stage4 found no operating point at ff_hot_lowsupply. The replica deck
  had no start for the comparator's held decision, which has two stable states, and the loop
  characterisation that starts swing and stress_stage4 found none at 27 °C with ff devices, which
  no locked corner solves from scratch. A sweep of temp from 0 °C to 100 °C converges at every
  step, with the supply current and the self-heating falling smoothly, so the circuit has its
  operating point there. stress_stage4 then stopped in its calibration, because the bias_gen copies
  that stand in for the DACs reach the end of their servo range below about 36 µA of IREF at this
  crossing, far under the chip's 50 µA. The three starts are mended in the benches (see the note on
  the benches without an operating point at ff_hot_lowsupply).
- rl misses the 10 dB of return loss at ss_cold_fastpassives (9.662 dB) and ff_cold_slowpassives
  (9.855 dB), and stress_stage4 misses the stage 4 internal Vbc (0.7166 V) and steering (0.903)
  at the ff_cold_slowpassives bound. These rows are open at the locked corners as well, under
  their own rows in `signoff/pending`.

Several runs work and miss nothing they are held to, but stand out:

- The calibrated swing at ss_cold_fastpassives reaches down to 541.3 mVppd, 1.3 mV inside the
  540 mVppd row, and at ff_cold_slowpassives up to 659.5 mVppd, 0.5 mV inside 660 mVppd. At these
  crossings the loop trains to codes 69 and 37 where the locked corners train to 47 to 68.
- The replica's reference drop sits 16.8% below the replica output at ff_cold_slowpassives, and the
  loop takes that up in the code (above).
- emph_dac at ff_hot_lowsupply gives a little more emphasis current with en low (0.0217 of the main
  tail) than at code 0 (0.0199), as on earlier trees. The other crossings read the same floor both
  ways.
- stress_enable reaches 1.5553 V of Vce on a bias_gen npn through power-up at
  ss_cold_fastpassives, 45 mV under the kit's 1.6 V.




### After the mends

The mends change benches and no circuit. Each changed bench was run before and after at locked
corners (replica, stress_stage4 and stress_enable at all four, swing without samples at tt and
ss_hot) and printed the same figures to the printed digit, but for the en-edge peaks of
stress_enable, which move by at most 15 mV toward a reference run with a 20 ps step limit (both
notes give the comparisons).
The benches that stopped were run again at ff_hot_lowsupply with
`signoff sim benches/crossed_corners.toml BENCH --corner ff_hot_lowsupply -j 1`, on the schematic of
commit 8e06bb8 (replica and stress_stage4), 07f0dcc (stress_enable) and 1c98c1a (swing, its 8
samples with `-j 8`), which hold the same circuits.

| Bench | ff_hot_lowsupply | Held to |
|---|---|---|
| replica | main over eight replica +1.26%, reference drop 3.32% above the replica output | design review target 0.5%, missed as at the locked corners |
| swing, 8 samples | 544.1 to 591.7 mVppd, main over eight replica -4.99 to +0.67% | row, 540 to 660 mVppd |
| stress_stage4 | bound 635.9 mVppd, stage 4 internal Vbc 0.5698 V, Vce 1.2254 V, steering 0.761, compression 0.44 dB, 0 other devices | rows; internal Vbc missed (open at the locked corners too) |
| stress_enable | 1.1436 V lv, bias_gen npn Vce 1.2500 V, 1.4324 V through power-up, 0 kit warnings, 0 floating lines | row, at most 1.32 V; bench, Vce at most 1.6 V |

stress_enable with reltol 5e-4 reads 1.1464 and 1.2638 V of lv terminal voltage at
ss_cold_fastpassives and ff_cold_slowpassives, and 1.5553 and 1.5258 V of bias_gen npn Vce through
power-up, against 1.1464, 1.2668, 1.5553 and 1.5258 V above.

## Earlier runs

The crossings were first run by hand-written headers on commits 9297361, 6ac552c and 8634fe8
(2026-12-21). They found and mended the resistive-shift clk_ef, which put the CML tree's final
selector at 0.5614 V of internal Vbc at ss_cold_fastpassives (the follower clk_ef read 0.4079 V),
and two "timestep too small" stops of cml_tree and buffer_tt at ff_hot_lowsupply, which were
numerical and went away with Gear integration (see the note on the CML clock follower). On 6ac552c
swing_dac at ff_cold_slowpassives gave 10.62 mA at code 127, 1.51 times code 64, with three stage 2
main tails above the 3.5 mA ICmax of one npn13G2. The matched units and the npn copy of IREF have
since brought that to 8.53 mA and 1.39 times (above). The replica's reference drop sat 29.9% below
its output there, and reads 16.8% below now. On 8634fe8 the tx_predriver's input pair first read
0.5004 V at ff_cold_slowpassives.

## What was not run

- channel was not run, because it holds no kit device.
- No crossing was run at typical MOS with the passives or the npn13G2 alone at a corner.
- The locked corners were not run whole on the new trees here; the buffer ran at all four, the
  swing with its samples at all four and cml_tree at ss_cold, and the rest is left to the whole
  check.
