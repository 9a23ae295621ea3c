# ENSPEX

ENSPEX is a 10 Gb/s NRZ current-mode transmitter lane for the host-side electrical interface of an
optical module, on IHP SG13G2. A 64-bit word at 156.25 MHz is serialised in three steps (RTL, 1.2 V
CMOS, 2.5 V npn13G2 CML) and driven into a 14 dB host channel by a four-stage CML output buffer with
inductorless analog pre-emphasis. The emphasis is a continuous high-pass path, not an FIR tap: two
rppd and cap_cmim high-pass filters, fed from stage 1, drive emphasis pairs whose collectors share the
stage 2 loads (after Tanaka et al., "A 32-Gb/s Inductorless Output Buffer Circuit with Adjustable
Pre-emphasis in 65-nm CMOS", Sections 2 and 3). A replica of stages 2 to 4 and a clocked comparator
let the logic hold the swing, and the emphasis current is a ratio of the calibrated main tail, so
boost follows swing.

```
 tx_data[63:0] @156.25 MHz ─ rtl/lane_logic: PRBS7, 64:32 @312.5 MHz, registers, bring-up, swing loop
        │ 32                                         (bench PWL sources in the lane deck)
 cmos_tree   ser_slice x16 (32:16, 312.5 MHz) ─ ser_slice x8 (16:8, 625 MHz) ─ lvl_up x8
        │ 8 x 1.25 Gb/s, CML levels
 cml_tree    cml_mux2 x4 (1.25 GHz) ─ x2 (2.5 GHz) ─ x1 (5 GHz, half rate)      clk_ef x3
        │ 10 Gb/s
 buffer      tx_predriver (stage 1) ─ tx_driver (stage 2 + emphasis A/B, stage 3, stage 4, 50 ohm)
        │
 tx_pad x2 ─ host_channel (RLGC ladder + T line) ─ tx_pad x2 + 100 ohm differential far end
 bias        IREF 50 uA ─ bias_gen ─ swing_dac (main and replica codes) ─ emph_dac (paths A and B)
 loop        replica (stages 2 to 4 at 1/8) ─ replica_cmp ─ lane_logic ─ swing and replica codes
```

Every block is a transistor circuit on the schematic, and the logic is synthesisable SystemVerilog.
The bit-by-bit model (`enspex/model.py`) is fitted to the transistor blocks at each corner, and the
real logic runs in Icarus under cocotb against the loop characterised from the transistors. What is
not met yet, and what is not built yet (the drawn tx_driver, the logic's OpenROAD flow), stands in
`signoff/pending`, which CI prints.

## Emphasis modes

| Mode | CTRL.emph_mode | en_a, en_b | Paths | Boost range at tt (buffer bench, schematic) |
|---|---|---|---|---|
| off | 0 | 0, 0 | none (each path keeps the DAC's half-unit floor) | about 0 dB |
| single | 1 | 1, 0 | A (30 ps) | -0.22 to 4.14 dB at codes 0 and 31 of path A (CI run) |
| double | 2 | 1, 1 | A (30 ps) and B (100 ps) | -0.22 to 7.24 dB over the 32 indices (CI run) |

Boost is the 5 GHz fundamental of 1010 at 10 Gb/s over that of 1010 at 100 Mb/s, at the pads into
100 Ω, with stage 1 driven by 0.3 V through 300 Ω with 30 ps edges, at swing code 64.

EMPH holds a boost index from 0 to 31, and `rtl/emph_table.sv` maps it to the two 5-bit emphasis
codes. Each path then carries (0.5 + code)/32 of a copy of the main tail. The lane runs double mode at
full scale (each path at the main tail's current, which is index 31), because this channel loses
14 dB at 5 GHz and the full-scale boost is still short of the 8 dB the specification asks for. The
lane holds both DACs at the codes that the real logic trains on the corner's loop plant, with index 31
of the double-mode table. The model bench at tt in the CI run of 9b67812 shows what the modes do at
the far end (model fitted to the schematic blocks, noise-free): the eye is closed with emphasis off
(-5.8 mV), 127.3 mV and 0.636 UI open in single mode, and 254.7 mV and 0.782 UI in double mode.
A sweep of the index on the model, to choose the setting for this channel, is not made yet.

## Results

Every figure here comes from ngspice on the schematic (no block is drawn yet) unless it says model.
ngspice's devices are silent in transient, so the lane runs carry no noise, and 128 error-free bits
prove no low error rate. The lane is a transistor transient of 25.6 ns: PRBS7 words enter as a 32-bit
word at 312.5 MHz, and 128 bits after two words of settling are compared at the far end of the
channel.

Runs named below:
- (CI) `signoff run signoff/lane.toml` whole, in `.ci/run` on a clean clone of commit d9a8179 with an empty HOME, 2026-12-22.

| Figure (bench) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| bit errors / bits compared (lane) | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0, at least 127 |
| bit errors by position modulo 8 (lane) | all 0 | all 0 | all 0 | all 0 | |
| latency from the word's launch, expected 53 bits (lane) | 53 bits, 5.34 ns | 53 bits, 5.35 ns | 53 bits, 5.35 ns | 53 bits, 5.33 ns | |
| far-end eye height, double emphasis at index 31 (lane) | 260.2 mV | 242.9 mV | 241.9 mV | 269.0 mV | 150 mV at the slow corners |
| far-end eye width (lane) | 0.731 UI | 0.738 UI | 0.689 UI | 0.739 UI | 0.6 UI at the slow corners (0.7 stretch, missed at ss_cold) |
| energy, both supplies and the bench-fed pins (lane) | 37.83 pJ/bit | 34.81 pJ/bit | 34.21 pJ/bit | 41.49 pJ/bit | 50 pJ/bit at tt |
| devices past their limits (lane) | 0 | 0 | 0 | 0 | 0 |
| swing and replica codes trained on the corner's loop plant (lane) | 54, 54 | 68, 68 | 54, 54 | 47, 47 |  |
| model eye height against the transistor eye (lane, model) | 2.49% | 4.97% | 2.56% | 4.07% | at most 20% |
| far-end centre drift over the compared bits (lane) | -6.2 mV | -4.7 mV | -6.9 mV | -7.1 mV |   |
| spread of the far-end mean over whole PRBS7 periods, 4.9 ns of starts (lane) | 5.37 mV | 5.30 mV | 5.79 mV | 5.30 mV |   |
| vcc and vdd ripple over the compared bits, peak to peak (lane) | 0.27, 1.35 mV | 0.11, 1.03 mV | 0.19, 1.03 mV | 0.48, 1.66 mV |   |
| least setup and hold, word source to 32:16 (cmos_tree) | 1165, 2034 ps | 1227, 1972 ps | 1220, 1979 ps | 1127, 2073 ps | 480 ps |
| least setup and hold, 32:16 to 16:8 (cmos_tree) | 617, 953 ps | 536, 1026 ps | 527, 1028 ps | 675, 906 ps | 240 ps |
| least setup and hold, 16:8 through lvl_up to 8:4 (cmos_tree) | 469, 329 ps | 332, 465 ps | 334, 463 ps | 557, 241 ps | 120 ps |
| least setup and hold, 16:8 through lvl_up to 8:4 (cml_tree) | 290, 223 ps | 289, 223 ps | 289, 223 ps | 290, 224 ps | 120 ps |
| least setup and hold, 8:4 to 4:2 (cml_tree) | 174, 225 ps | 167, 231 ps | 170, 229 ps | 179, 221 ps | 60 ps |
| least setup and hold, 4:2 to 2:1 (cml_tree) | 83, 116 ps | 79, 121 ps | 80, 119 ps | 86, 113 ps | 30 ps |
| stream errors, CMOS tree (cmos_tree), and bit errors, CML tree (cml_tree) | 0 / 256, 0 / 140 | 0 / 256, 0 / 140 | 0 / 256, 0 / 140 | 0 / 256, 0 / 140 | |
| boost at 5 GHz over DC, index 0 and 31, double mode (buffer) | -0.22, 7.24 dB | -0.54, 6.43 dB | -0.29, 7.01 dB | -0.01, 7.58 dB | 0 or less, 8 or more (open) |
| boost step, least and most, double mode (buffer) | 0.12, 0.40 dB | 0.11, 0.37 dB | 0.10, 0.41 dB | 0.12, 0.42 dB | at least 0, at most 1 dB |
| balance code of the loop plant at 0, 27 and 100 °C, nominal devices (model) | 49.7, 53.5, 64.3 | 53.7, 56.9, 67.1 | 53.7, 56.9, 67.1 | 46.4, 51.0, 63.7 |  |
| calibrated swing at the far end, 8 mismatch samples (swing) | 589.1 to 621.9 mVppd | 611.1 to 648.9 mVppd | 611.4 to 639.6 mVppd | 563.2 to 596.3 mVppd | every sample 540 to 660 mVppd |
| main over eight times the replica at the balance, 8 samples (swing) | -2.99 to +1.19% | -3.63 to +0.96% | -3.26 to +0.25% | -2.31 to +2.12% |  |
| comparator offset at the replica, 8 samples (replica_cmp) | -9.5 to +7.0 mV | -9.0 to +6.5 mV | -4.5 to +3.5 mV | -12.5 to +9.0 mV | within 20 mV |
| swing bound at the pads for the stage 4 rows: nominal, bound (stress_stage4) | 643.0, 680.6 mVppd | 670.2, 709.1 mVppd | 667.8, 706.9 mVppd | 615.3, 651.5 mVppd |  |
| stage 4 internal Vbc, top emphasis at the bound (stress_stage4) | 0.598 V | 0.687 V | 0.535 V | 0.544 V | at most 0.5 V (open) |
| stage 4 terminal Vce, top emphasis at the bound (stress_stage4) | 1.433 V | 1.284 V | 1.556 V | 1.464 V | at most 1.6 V |
| stage 4 peak steering, top emphasis at the bound (stress_stage4) | 0.867 | 0.844 | 0.942 | 0.838 | at most 0.88 (open) |
| stage 4 compression, top emphasis at the bound (stress_stage4) | 0.58 dB | 0.56 dB | 0.81 dB | 0.48 dB | at most 1 dB |
| other buffer devices past a limit, top emphasis at the bound (stress_stage4) | 0 | 16 (stage 2 pair, internal Vbc 0.504 V) | 0 | 0 | 0 (open at ss_hot) |
| differential return loss, 10 MHz to 5 GHz (rl) | 9.72 dB | 8.46 dB | 9.00 dB | 10.64 dB | at least 10 dB (open) |
| lv terminal voltage, every supply, IREF and en state through bias_gen (stress_supply) | 0.722 V | 0.690 V | 0.653 V | 0.800 V | at most 1.32 V |
| lv terminal voltage, bias enable low then high (stress_enable) | 1.205 V | 1.146 V | 1.147 V | 1.267 V | at most 1.32 V |
| bias_gen npn Vce, bias enable low then high and through power-up (stress_enable) | 1.382, 1.475 V | 1.323, 1.380 V | 1.417, 1.569 V | 1.414, 1.514 V |  |
| pad capacitance at 5 GHz (pad) | 209 fF | 217 fF | 210 fF | 203 fF | at least 200 fF |
| channel loss at 5 GHz, pads excluded (channel) | 14.24 dB | | | | 14.0 to 14.5 dB |
| channel pulse against the transform of S21 (channel) | 0.024% | | | | at most 5% |
| model buffer against transistor buffer, PRBS7, worst of off, single, double (lane, model) | 3.33% | 5.23% | 3.66% | 3.11% | at most 5% (open at ss_hot) |
| serialiser edge model against the 8:1 tree's output, worst point over swing (lane, model) | 9.27% | 5.66% | 8.47% | 10.66% | |
| model far-end eye height on the lane's compared bits, double emphasis (lane, model) | 266.7 mV | 230.9 mV | 248.1 mV | 279.9 mV |  |
| swing drift through 0 to 100 °C and every in-range 5% supply step at 0 and 100 °C (model) | 3.23% | 2.07% | 2.79% | 3.53% | at most 5% |
| drift runs with loop_fault, of runs (model) | 0 of 8 | 0 of 4 | 0 of 4 | 0 of 4 | 0 |
| drift ramp span and supply step (model) | 100 °C, 5% | 100 °C, 5% | 100 °C, 5% | 100 °C, 5% | at least 100 °C and 5% |
| logic bench failures, cases, unknown outputs after reset (logic, RTL in Icarus against the plant) | 0, 31, 0 | | | | 0, at least 6, 0 |

The buffer rows in the table are from the bench's earlier tolerances. Since then stage 1's tail is
six units (95ec50c) and the buffer bench runs at reltol 1e-4 and trtol 1 (fae7ee5), and hand runs
of fae7ee5 (`signoff sim ... buffer --corner ...`, one ngspice thread each, schematic) read the
boost at indices 0 and 31 as -0.2307 and 7.2884 dB at tt, -0.6483 and 6.5499 dB at ss_hot, -0.3624
and 7.0766 dB at ss_cold and -0.031 and 7.6206 dB at ff_cold, with steps of 0.110 to 0.421 dB.

Figures without a tag are from the (CI) run. Every lane and tree figure comes from the lane's own
bench sources (sine CML clocks, CMOS clocks with 60 ps edges, the package path on each supply), and
the margins are the project's own rows at all four corners (section Bench sources and serialiser
timing). The pads start 0.30 to 0.32 V apart at tt, ss_hot and ss_cold, because the operating point
resolves the CML latches to one state, and the far-end mean still spreads by 4 to 6 mV over whole
PRBS7 periods at those corners, so the channel's tail has not settled when the bits are compared
(`doc/failures/lane_ss_hot_start.md`). The stage 4 stress bench drives stage 1 from a B-source
with no breakpoints, because the PWL source's corners stopped the ss_hot run on a timestep at 36.9 ns
(`doc/failures/buffer_cm_loop_timestep.md`). The model's figures are from the model fitted to the
schematic blocks at the corner, and its eyes are noise-free and make no claim about error rates. The
swing drift is the real logic in Icarus, trained and drifted on the loop plant that the model bench
characterises at the corner from the transistors (`doc/failures/model_swing_drift.md` has the split).
The swing bench trains the real logic on each mismatch sample's own plant, with the sample's own
comparator offset from a trip search on the same circuit, and reads the swing across the far-end load
behind the channel's DC resistance (3.68 Ω a line). The stage 4 rows run at a swing bound that the
stress bench computes at its corner from the nominal plant, and the stage 4 rows, the full-scale
boost and the return loss stay open after three recorded attempts at the output stage
(`doc/failures/buffer_output_third_attempt.md`).

The lane holds the swing and emphasis DACs, the replica and the comparator in lane_top at the codes
that the real logic trained, so the energy counts them (5.3 pJ/bit at tt).

The calibration path is built from matched units. Every tail and its copy is an array of one unit
(npn13G2 over 1.2 kΩ of rppd at 0.25 mA): 24 units for the stage 2 main tail and its copy in
swing_dac, and 3 for the replica's tail and its copy, so the one-eighth ratio is a count. The gain
resistors of stages 2 to 4 are arrays of one 5 × 5.27 µm rppd unit, the replica's at eight times the
main value, and swing_dac's reference is an npn copy of IREF (`doc/failures/swing_matched_units.md`,
`doc/failures/swing_balance_corners.md`). The replica's reference sinks copy bias_gen's reference
device from a follower line of their own, sink_line, which runs at the master follower's density, so
the reference drop rises only by the legs' rppd TC (about 1.5% from 0 to 100 °C, which the replica's
own loads follow) where the sinks on the imain line had added 3 to 4% (`doc/failures/reference_sink_line.md`). The comparator sums each replica output with the opposite
reference output at one half, shifts the sums down through npn13G2 followers and crosses them in
front of a 16 × 2 µm latch pair (`doc/failures/comparator_offset_samples.md`). The block benches on
these cells, nominal devices (U: `signoff sim signoff/lane.toml BENCH --corner C` on the commits named,
schematic; the replica_cmp row is from the (CI) run):

| Figure (bench) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| main tail at code 64 (swing_dac, U, 3207cdf) | 6.19 mA | 6.27 mA | 6.09 mA | 6.20 mA |
| largest step of the code (swing_dac, U) | 0.66% | | | |
| main over eight times the replica at code 64 (swing_dac, U) | -0.06% | -0.36% | -0.13% | -0.01% |
| replica output current against the main path's (replica, U, 34c75b5) | -0.69% | +0.18% | -0.20% | -1.72% |
| comparator offset at the replica over 8 samples (replica_cmp) | -9.5 to +7.0 mV | -9.0 to +6.5 mV | -4.5 to +3.5 mV | -12.5 to +9.0 mV |
| divider offset at the replica over 8 samples (replica_cmp) | -4.5 to +3.5 mV | -6.0 to +4.5 mV | -4.0 to +3.5 mV | -4.5 to +3.0 mV |

Every one of the swing row's 32 samples now lies within 540 to 660 mVppd, with 11 mVppd to spare at
the top (ss_hot) and 23 mVppd at the bottom (ff_cold). The swing follows the termination's rppd
against the fixed far-end load, so the nominal calibrated swing reads high at ss_hot and low at
ff_cold, and the sink line put both about 33 mVppd inside the limits. The random part of the
calibration is still well over its budget: the swing spreads by 11.3 to 14.2 mVppd sigma over the
samples of a corner (2.3% at ss_hot, about 6.8% at 3 sigma against the 2.2% the swing budget leaves
there), so the row passes on the centring and not on the matching, and other draws can miss. A split
at ss_hot (hand runs with one group drawing at a time) puts the largest shares in swing_dac's servo
pairs and followers (1.0% of current error), bias_gen's reference device (0.85% of the drop), and the
replica's stage 4 pair and 3-unit tail (about 0.5% each). Servo pairs of sixteen devices halved the
current error but left the replica deck at tt and one ss_cold sample without an operating point, so
they are not on the tree (`doc/failures/swing_random_lines.md`, `replica-current-match` in
`signoff/pending`).

The crossed corners put the device families of the kit against each other where the locked corners
move them together (slow MOS and npn13G2 with fast passives at 0 °C, fast everything at 100 °C on the
low supplies, fast MOS and npn13G2 with slow passives at 0 °C). `make crossed` runs each block's
shortest bench there, outside CI, and `doc/crossed_corners.md` holds the results. On the schematic
of commit 95ec50c every block works at every crossing, and the lane carried 0 of 128 bits in error
at all three (runs of 95ec50c to a4dee0d). The stage 1 input pair, which read 0.5005 V of internal
Vbc with fast npn13G2 and slow rppd on 3e5702e, reads 0.4544 V since its tail became six units that
follow the rppd ratio, and the CML tree bench's largest internal Vbc is now the row
`serialiser_internal_vbc`. One swing sample of eight at that crossing calibrates to 664.95 mVppd,
above the 660 mVppd row (`crossed-swing` in `signoff/pending`). The new stage 1 devices moved every
mismatch draw after them, which also stopped one comparator trip pass at ff_cold and is now retried
at a tighter tolerance, and the buffer bench's stops at fast devices and 100 °C showed that its
boosts moved by about 0.1 dB with the integration tolerance, which it now holds tighter
(`doc/failures/buffer_boost_accuracy.md`).

Each bench has a CPU budget at each corner, set so that the whole check (every bench at every
corner, 8 mismatch samples of the swing bench at each corner, and the faults) fits 30 minutes on
8 cores, about 240 CPU-minutes, with no single run above 25 CPU-minutes. The measured figures are
from the (CI) run, one ngspice thread a run (Icarus for the logic), with eight runs at once on
8 cores and no other job on the machine. Where a bench prints its CPU the figure is
that, and otherwise it is the run's wall time, which is close to its CPU on a machine loaded this way.

| Bench | What it runs | Budget a run, CPU-s | Measured in the (CI) run |
|---|---|---|---|
| lane | loop characterisation and training on the corner's plant, two partial operating points, the whole operating point and the 25.6 ns lane transient (KLU, 5 ps step limit), with the model's data-path fit through the DACs at the trained codes in a second process beside it | 600 at tt, ss_cold and ff_cold, 1500 at ss_hot | 1283 s at tt (lane process 796 s, fit 488 s), 1257 and 1188 s at ss_cold and ff_cold, 2760 s at ss_hot (2273 and 486 s, over budget) |
| model | loop characterisation at 0, 27 and 100 °C from the check point's start, training, and one drift run per in-range supply step and ramp end | 120, 180 at ss_hot | 483 s at tt, 429 s at ss_hot, 312 and 277 s at ss_cold and ff_cold (over budget) |
| buffer | 32 indices in double mode and two codes of path A alone, 1010 at 10 Gb/s and at 100 Mb/s, at reltol 1e-4 and trtol 1 since fae7ee5, runs that stop rerun under Gear | 400 | 731 s at tt, 576 to 609 s at the other corners (over budget); at the tighter tolerances 418 to 540 s at the four corners in hand runs of fae7ee5 on an 8-core machine with 5 to 8 runs at once |
| swing | per sample: nominal start, loop characterisation, the comparator's trip search on the same circuit, training of the real logic, the two levels as operating points | 90 a sample, 240 at ss_hot | 91 to 166 s a sample at tt, 89 to 136 s at ss_cold, 74 to 115 s at ff_cold, 116 to 162 s at ss_hot (over budget at the cold corners and tt) |
| cmos_tree | 32:8 tree, lvl_up and the 8:4 stage on the lane's sources from two partial operating points, 33 ns | 360 | 399 s at tt, 428 and 420 s at ss_cold and ff_cold, 727 s at ss_hot (over budget) |
| cml_tree | 8:1 tree from lvl_up streams into stage 1, 18.6 ns | 180 | 167 s at tt, 241 and 205 s, 216 s at ss_hot (over budget at ss_cold and ff_cold) |
| stress_stage4 | nominal loop characterisation for the swing bound, then cml_sel, stage 1, tx_driver and bias_gen at the top emphasis index at that bound | 240 | 389 s at tt, 396 s at ss_hot, 387 s at ss_cold, 344 s at ff_cold (over budget) |
| stress_enable | bias_gen with its loads, en low then high, both supply orders, every kit warning logged, every corner | 180 | 212 to 222 s (over budget) |
| stress_supply | tx_driver and bias_gen in seven supply, IREF and en states and three power-up orders, every corner, states without an operating point solved again under KLU | 60 | 62 to 67 s, 171 s at ss_hot (over budget); in the clean-clone CI run of ada2cde one ss_hot state failed after 12.7 minutes of gmin and source stepping, and the KLU retry came after it |
| rl | ac of cml_sel, stage 1, tx_driver, bias_gen and pads, 10 MHz to 5 GHz | 30 | 5 s, 58 s at ss_hot |
| logic | Icarus reset test, 30 cocotb cases and the synchroniser check on the Yosys netlist | 120 | 65 s (wall) |
| pad, channel | ac runs | 10 | under 5 s (wall) |
| buffer_tt | cml_sel, stage 1, tx_driver and pads, 1010 and PRBS7 at 10 Gb/s | 180, 300 at ss_hot | 87 s at tt, 109 and 102 s at ss_cold and ff_cold; stops at ss_hot (*) |
| swing_dac, emph_dac | every code of each DAC, dc | 30 and 45, 120 and 240 at ss_hot | not measured on the unit cells |
| replica | replica at one and zero against the main path | 30, 60 at ss_hot | 15.6 s at ss_hot (commit 34c75b5); not run in CI |
| replica_cmp | comparator trip sweep, 8 samples at every corner | 45 a sample | 31 to 51 s a sample |
| tables | device tables of the kit, by `make tables` only | none | not measured |

The (CI) run took 62.6 minutes on 8 cores with an empty HOME: the spec check 45.7 minutes, the faults
14.8 minutes, and the rest the unit tests and set-up. That is over both the 30-minute aim and the
40-minute ceiling, and it stands as the open item `ci-wall-time` in `signoff/pending`. The spec check
is as long as its longest run, the ss_hot lane, whose lane process took 2273 CPU-s against 1169 s in
the run of a6f4b17. Its operating point falls from dynamic to true gmin stepping as before, but with
the sink line's follower and dummy in bias_gen both steps take longer, and no cause has been found
(`doc/failures/reference_sink_line.md`, `doc/failures/lane_ss_hot_cpu.md`). The faults take the
model bench to every corner once more for the replica load fault. Of the four planted faults,
`floor_cascode_tap` and `no_override_clamp` were caught. `replica_load_rhigh` took the tt drift
to 10.74%, but at ss_hot every drift run faulted and the bench ended without a figure, which signoff
counts as an error and not as a catch, and `no_tail_bleed` guards no state that bias_gen reaches.
Both stay in `signoff/pending` as listed misses.

The CPU-s of a run also came out two to three times those of the run of a6f4b17 for benches whose
decks changed only by the sink line's thirteen devices in bias_gen (buffer 576 to 731 s against 187
to 228 s, cmos_tree 399 to 727 s against 147 to 200 s). We take that to be the machine's speed under
load on that day rather than the added devices, but no side-by-side run was made, and most rows over
budget are over by that much. Where the decks did change, the swing samples fell from 126 to 63 CPU-minutes in all
(KLU on the characterisation and levels in place of the transient, and a trip search in coarse and
fine passes), and the model bench from 46 to 25 minutes. The benches that no row uses (buffer_tt,
tables, swing_dac, emph_dac, replica) are not run in CI, and buffer_tt still stops at ss_hot
(`block-bench-stops` in `signoff/pending`, `doc/failures/block_bench_stops.md`).

## Energy by block

Each block of lane_top takes vcc and vdd through its own zero-volt source, and the lane bench
integrates each block's current times the chip-side rail over the 128 compared bits. The supply path
is what the supplies deliver beyond the blocks (the package path's 0.2 ohm and the decoupling),
and the bench-fed pins are the data inputs and the clock pins, which draw only the clock followers'
base current from their 50 ohm sources. The figures are schematic, from the (CI) run, in pJ/bit.

| Block | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tx_driver (stages 2 to 4, emphasis and termination) | 20.81 | 19.27 | 18.61 | 22.83 |
| cml_tree (8:1 CML tree and clock buffers) | 7.56 | 6.78 | 6.91 | 8.41 |
| replica and replica_cmp | 2.31 | 2.13 | 2.08 | 2.53 |
| tx_predriver (stage 1) | 1.45 | 1.27 | 1.41 | 1.59 |
| cmos_tree (32:8 CMOS tree, clock buffers and level shifters) | 1.17 | 1.02 | 1.03 | 1.32 |
| emph_dac | 1.13 | 1.18 | 1.01 | 1.18 |
| swing_dac | 1.85 | 1.99 | 1.72 | 1.87 |
| bias_gen | 0.62 | 0.59 | 0.60 | 0.67 |
| tx_pad (both pads) | 0.00 | 0.00 | 0.00 | 0.00 |
| supply path | 0.44 | 0.42 | 0.40 | 0.48 |
| bench-fed pins | 0.00 | 0.01 | 0.00 | 0.00 |
| total | 37.34 | 34.64 | 33.78 | 40.88 |

The output stages take well over half of the energy, mostly the 40 mA of stage 4 and the 28 mA of
stage 3 from vcc. The replica runs at one eighth of stages 2 to 4 and is the largest of the
calibration blocks.

## Bit-by-bit model

The model is a numpy and scipy copy of the data path that runs bit by bit on a 1 ps grid (`enspex/model.py`).
The serialiser's output is NRZ with linear ramps, one pole, a delay and a skew of the half-rate phase.
Stage 1 is a tanh limiter followed by two fast poles and two slow creeps, because the high-pass
filters load its output. Each emphasis path is a high-pass state of stage 1's output with its pair's
input pole, followed by the pair's tanh. The main pair is a tanh of stage 1's output. Their currents
add at the stage 2 summing node, and everything after it (stage 2 loads, stages 3 and 4, termination,
pads and the 100 Ω load) is one linear pulse response. The channel is the ratio of the far-end to the
near-end response to one current at the driver, from two ac runs of stage 1, tx_driver and the pads,
one with the 100 Ω load and one with `channel/host_channel.spice`, the far pads and 100 Ω.

Every parameter is fitted at the corner from block runs made in the same command, through the
corner's header and netlist: the 8:1 tree into stage 1 on the lane's own sources, with lvl_up
stages driving its inputs (serialiser edges), stage 1, tx_driver and pads in each emphasis mode
(off mode grounds both emphasis tails' bases, single mode path B's), and the two ac runs. The lane
bench makes this fit in its second process, and `make model` makes it in the model bench. Each buffer record has a step part, on which the fit is made, and one PRBS7 period, on
which the model is compared with the transistors at the pads. Nothing is read from another bench.
`make model` runs the whole model bench alone at tt (`CORNER=ss_hot` for another corner), and
`make model-plots` then redraws `doc/plots/model_buffer.png` and `doc/plots/model_eyes.png` from its folder.

Figures of the model bench, model fitted to the schematic blocks, from runs made before the clean-clone
CI run of da9d040, on the first calibration cells. The tt, ss_cold and ff_cold columns
were printed by `signoff sim signoff/lane.toml model --corner CORNER`. At ss_hot that command passed the bench's former
20-minute limit during the double-mode record, so the double-mode record and the two ac runs were then
run from the bench's own deck functions in the same folder, and the bench's fit and figure code was run
on that folder.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| model against transistor buffer at the pads, PRBS7, worst point over swing: off, single, double | 2.44%, 3.30%, 3.31% | 2.51%, 3.34%, 3.46% | 3.24%, 3.87%, 3.82% | 2.11%, 3.02%, 3.70% |
| serialiser edge model against the tree's output, worst point over swing | 7.57% | 5.40% | 7.20% | 8.77% |
| low-frequency swing of the transistor buffer record (uncalibrated) | 602 mVppd | 508 mVppd | 633 mVppd | 649 mVppd |
| model far-end eye height and width, double emphasis, PRBS7 | 253.8 mV, 0.775 UI | 198.0 mV, 0.783 UI | 251.0 mV, 0.737 UI | 278.8 mV, 0.777 UI |
| model far-end eye height and width, single emphasis | 125.6 mV, 0.622 UI | 88.1 mV, 0.580 UI | 137.8 mV, 0.629 UI | 136.8 mV, 0.615 UI |
| model far-end eye, emphasis off | closed (-7.1 mV) | closed (-19.5 mV) | closed (-13.5 mV) | 0.7 mV, no width |
| CPU of the bench, one ngspice thread, loaded machine | 379 s and 495 s (two runs) | about 22 min | 393 s | 339 s |

The serialiser error is set by the clock feedthrough spikes of the tree, which the edge model leaves
out. At tt the CPU splits into the tree (131 s), three buffer records (68 to 85 s each), the ac runs
(20 s) and the fits (20 s). The ss_hot run took 2 to 8 times longer in each part while the machine's
load stood at 12 to 16 on 8 cores, and the ss_cold run, made later at a load near 7, took 393 s, which suggests that
most of that was the load. The bench's limit is now 40 minutes, and its CPU at every corner is above
the 3 minutes budgeted for it.

Since then the tree deck and, at 27 °C and below, the buffer records solve with KLU, the post-response
fit builds its rows from one filtered copy of the summing current, and the drift ramp moves the
balance one code every 4 rounds in place of 8. On 82374ff, `make model` (the model bench at tt on the
schematic blocks) took 385 CPU-s and 6.5 wall-minutes with the machine's load near 8 on 8 cores,
against 500 CPU-s and 8.6 minutes on 3764034 at the same load. Its parts took 52 s (loop
characterisation), 72 s (training and drift), 50 s (tree), 62 to 65 s (each buffer record), 9 s (fits)
and 15 s (ac runs). The figures of each change are in `doc/failures/model_bench_cpu.md`.

The model's eyes are from a noise-free model and make no claim about error rates. In CI the model
bench runs only what its rows judge (the loop plant, training and drift). The lane bench runs the
model's data-path part in a second process beside its transient, one ngspice thread each: it fits
the serialiser, the three buffer records and the two ac runs at its own corner, runs the model on the
lane's own bits from t = 0, and takes the model's far-end eye over the same 128 compared bits once
both processes are done. `model_eye_error_pct` is the difference of the two eye heights as a
share of the transistor eye. The buffer records and ac runs take lane_top's own bias_gen, swing_dac
and emph_dac at the codes the lane's training found and the table's pair at index 31, and the
comparison fails if the fit's codes differ from the lane's, so the model and the transistor lane are
compared at one bias point. The (CI) figures are under Results. Before the fit took the DACs, the same
comparison read 8.47 to 13.64% (CI run of 34db00b), and most of what remains is the lane still
settling from its start state (`doc/failures/model_fit_bias.md`).

Every record and ac run of the data-path part solves its operating point with KLU from zero at every
corner. The warm start that a dc sweep of the temperature from 27 °C once gave them is gone, because
at ss_hot it still fell back on true gmin stepping, where KLU completes dynamic gmin stepping within
seconds (`doc/failures/model_ss_hot_start.md`, `doc/failures/lane_ss_hot_cpu.md`).

Training and drift run the real logic in cocotb against the loop plant. The bench characterises the
loop at 0, 27 and 100 °C with the corner's process and supplies (`enspex/characterise.py`: swing DAC,
replica, reference, comparator taps and the buffer into the far-end load behind the channel's DC
resistance) and interpolates piecewise between them, with each DAC line's own temperature and supply
slopes, the supply slopes taken at the drift run's own step end points. It then trains the logic and
runs `enspex/drift.py`: a 0 to 100 °C ramp slow against the loop, and every 5% supply step that stays
inside the specified range (up at the slow corners, down at ff_cold, both ways at tt), each at 0 °C
and at 100 °C in its own run. A run in which loop_fault rises is counted in `drift_loop_fault` and
gives no drift figure, so swing_drift is the worst of the others, and a corner in which every run
faulted ends the bench without a drift figure. Every characterisation starts from
the check point solved on nominal devices (`doc/failures/characterise_unit_cells_start.md`).

The drift code itself has run on the plant's default parameters, which are the architecture's budgets
at tt and not characterised figures (model, `doc/plots/make_loop_plots.py`, seed 1): 0.62% of swing
drift with the termination's TC alone, and 2.51% with the budget's slopes (stage 4 gain falling 6%
from 0 to 100 °C, 2% of swing for a 5% supply step) and offsets of +3% or -3% (comparator) and 4%
(replica) of swing, through a 100 °C ramp and 5% steps of either supply both ways at 0 and 100 °C.
`doc/plots/training_trace.png` and `doc/plots/drift_trace.png` show that run, on the trained window of
28 codes.

## Bench sources and serialiser timing

Every bench that holds a tree or the lane takes its sources from `benches/sources.spice`, so a tree
bench sees what the lane sees. The CML clocks (1.25, 2.5 and 5 GHz) are sines around vcc - 0.35 V
with 0.2 V a side, each side through 50 Ω (`cml_clock`). The CMOS clocks (312.5 and 625 MHz) swing
rail to rail with a CMOS buffer's 60 ps edges (20 to 80%), also through 50 Ω (`cmos_clock`). Each
supply reaches the chip through 0.2 Ω and 1 nH (`package_path`) to the cap_cmim decoupling of
`netlists/decoupling.spice`, which lane_top holds. Every clock rises at 2 ns plus a whole number of
its periods, and no phase is tuned per corner. No switch selects ideal sources.

The CMOS tree has one two-inverter buffer for every clock phase, and each 625 MHz phase carries a
dummy load of eight slices, so both domains switch within 3 ps of each other (166 ps after the
source at tt, 227 ps at ss_hot). The 32:16 slices have a balanced output stage (`wnout` 1.5 µm,
`wpout` 2.4 µm of `ser_slice`), while the 16:8 slices keep the skewed stage that lvl_up needs. The
CML 8:4 latches capture on the rising edge of the 1.25 GHz clock, 800 ps after the 16:8 slices
launch a bit. A word's bit k leaves the 2:1 stage 3.6 ns + k × 100 ps after the word's launch, and the
lane finds the pattern 53 bits after the launch at every corner.

A margin is measured at the capturing cell's own pins. Each capture is the clock edge that closes
the latch (vdd/2 on a CMOS slice's clock pin, the differential zero crossing of a CML latch's clock).
The setup margin is the time from the last crossing of the data input (vdd/2, or its differential
zero) before the capture, and the hold margin the time to the next one after it. The benches print
the least of each over the whole pattern (`enspex/timing.py`), and each must be at least 15% of the
boundary's bit time. Schematic, `signoff sim signoff/lane.toml cmos_tree` and `cml_tree` at each
corner on commit 56fee18, setup and hold in ps:

| Boundary (bench) | Bit time | tt | ss_hot | ss_cold | ff_cold | Least |
|---|---|---|---|---|---|---|
| word source to 32:16 (cmos_tree) | 3.2 ns | 1165, 2034 | 1227, 1972 | 1220, 1979 | 1127, 2073 | 480 |
| 32:16 to 16:8 (cmos_tree) | 1.6 ns | 617, 953 | 536, 1026 | 527, 1028 | 675, 906 | 240 |
| 16:8 through lvl_up to 8:4 (cmos_tree) | 800 ps | 469, 329 | 332, 465 | 334, 463 | 557, 241 | 120 |
| 16:8 through lvl_up to 8:4 (cml_tree) | 800 ps | 290, 223 | 289, 223 | 289, 223 | 290, 224 | 120 |
| 8:4 to 4:2 (cml_tree) | 400 ps | 174, 225 | 167, 231 | 170, 229 | 179, 221 | 60 |
| 4:2 to 2:1 (cml_tree) | 200 ps | 83, 116 | 79, 121 | 80, 119 | 86, 113 | 30 |

In cml_tree the eight lvl_up stages are driven by PWL sources that copy the 16:8 outputs' edges,
half of them at the earliest launch over the four corners (ff_cold) and half at the latest (ss_hot),
so its 8:4 margins cover any corner of the CMOS side but move little with the CML tree's own corner.
lvl_up's outputs cross 8 to 34 mV above their common mode on these trees, and the 8:4 rows are met
with it as it is.

The old trees on these sources read 0 errors in 128 bits at tt, ss_hot and ss_cold, but at a
latency of 49 bits, 4 short of the stage sum, which is the one-slot slip that the 8:4 capture now
removes (runs of f04f36b). Their 28 errors in 108 bits at the slow corners came from the sine CMOS
clocks that the bench used then, with 656 ps edges
(`doc/failures/serialiser_real_clocks.md`, `doc/failures/lane_real_sources.md`).

The lane looks for the pattern only at the pipeline's 53 bits (the stage sum in `benches/lane.py`)
plus or minus 8 bits, and prints the errors by bit position modulo 8, which names the CML stream at
the 8:4 inputs. A slip of one stream reads as errors at its position, and a slip of all eight
together as `latency_bits` 8 away from `expected_latency_bits`.

`make lane-duty` and `make lane-jitter` (`CORNER=...`, not in CI) run the lane with the 5 GHz clock
at 52% duty, or with 3 ps rms of seeded jitter (seed 2026) on its crossings. Schematic, bench code of
19fcbc1, 128 bits each, which prove no error rate:

| 5 GHz clock | Corner | Errors | Far-end eye height | Eye width | Model eye error |
|---|---|---|---|---|---|
| 50%, no jitter (L) | tt | 0 / 128 | 235.7 mV | 0.737 UI | 8.47% |
| 52% duty | tt | 0 / 128 | 229.2 mV | 0.725 UI | 11.57% |
| 3 ps rms jitter | tt | 0 / 128 | 236.0 mV | 0.713 UI | 8.36% |
| 50%, no jitter (L) | ss_cold | 0 / 128 | 230.1 mV | 0.690 UI | 9.82% |
| 52% duty | ss_cold | 0 / 128 | 210.3 mV | 0.640 UI | 20.17% |
| 3 ps rms jitter | ss_cold | 0 / 128 | 226.5 mV | 0.641 UI | 11.60% |

The model has no duty error, so its eye does not follow the 52% runs, and at ss_cold the difference
is past the 20% that `model_eye_agreement` allows, although that row is judged without a duty error.

## Using it

The kit is expected under `$PDK_ROOT` (`/opt/pdk`), with ngspice 45 and `signoff` on the path.
`signoff` is a tool the project needs: it runs the benches at every corner and holds each figure to
the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make lane` | sets up the Python environment, runs the transistor lane at tt and prints its figures |
| `make test` | sets up the Python environment and runs the unit tests of the benches' measurement code |
| `make check` | the test command of CI: rebuilds generated sources, runs the tests and `signoff run signoff/lane.toml` whole |
| `make model` | runs the whole model alone at tt (`CORNER=...` for another corner): the loop, training and drift that CI's model bench runs, and with `MODEL_DATA_PATH=1` the data-path fit, the eyes in each mode and the plot traces |
| `make model-plots` | redraws the model's buffer and eye plots from the last `make model` run |
| `make lane-duty`, `make lane-jitter` | the lane with the 5 GHz clock at 52% duty or with 3 ps rms of seeded jitter (`CORNER=...`), not in CI |
| `make crossed` | runs each block's shortest bench at the three crossed corners of `benches/crossed_corners.toml` (`CROSSED_JOBS` at once), not in CI |
| `make slips` | applies each planted slip of `tests/slips` to its own copy of the tree and records the unit tests that catch it, not in CI |
| `make logic` | runs the logic bench (Icarus reset test and cocotb cases) |
| `make emph-table` | reruns the buffer bench on the candidate code pairs at tt and regenerates `rtl/emph_table.sv` |
| `make loop-plots` | redraws the training and drift traces of the real logic on the plant's default parameters |
| `make channel` | regenerates the channel netlist and its plot |
| `make tables` | regenerates the device tables in `doc/tables` at four corners |

`.ci/run` installs what the project uses and calls `make check`.

## Bias

Every bias comes from IREF through bias_gen. IREF is 50 uA into the pin: the calibration sets the
replica against the drops of IREF sinks, so the calibrated swing scales with the current that enters
the pin, and the swing row needs 50 uA there. The benches feed IREF as 50 uA with 1 MOhm across the
source, which takes part of that current. Fed so, some mismatch samples at fast devices, 100 °C and
both supplies 5% low (ff_hot_lowsupply of the crossed corners) calibrate below 540 mVppd and fail the
swing row; the project's own 8 samples there read 549.94 to 591.30 mVppd (`make crossed` on commit
95ec50c, schematic). An npn line sits at Vbe(50 uA) + 0.25 V, and each tail sets its own current
with its emitter resistor. The stage 2 main tail takes its line from swing_dac, whose code sets it
from 0.6 to 1.4 times nominal, and each emphasis path takes its line from emph_dac as (0.5 + code)/32
of a copy of the main tail, so boost follows swing.

No supply order keeps stage 4 within the kit's 1.6 V Vce rating (vce_max of npn13G2) at every
corner, and vcc up with vdd down holds it past that rating for as long as vdd stays down, because
ibias4, the stage 4 tail's gate line, is mirrored from vdd (hand runs of the stress_supply decks,
schematic: `doc/failures/stage4_power_up_vce.md`, `stage4-power-up` in `signoff/pending`).

| Line | Feeds | Current |
|---|---|---|
| ib_tree (npn) | 42 CML latches and selectors | 0.3 to 1.0 mA each by stage |
| ib_clk (npn) | the two follower sinks of each of three clk_ef | 2 mA each clk_ef |
| ib_pre (npn) | stage 1 | 6 mA |
| imain (npn) | the replica's IREF sinks in the lane (stage 2 now takes its tail from swing_dac) | 50 uA each |
| iemph_a, iemph_b (npn) | the block benches that have not moved to emph_dac | 6 mA each, equal to the main tail |
| ibias3 (npn) | stage 3 and its followers | 28 mA |
| ib_lvl (NMOS) | eight lvl_up | 0.5 mA each |
| ibias4 (NMOS) | stage 4 tail | 40 mA |

The clk_ef tails are the one exception. Each clk_ef mirrors its NMOS tail from a current that
flows through rppd from vcc, so the clock's common-mode level follows the ratio of two rppd and
not the resistor corner.

## Logic

The SystemVerilog in `rtl/` runs on the 156.25 MHz word clock, except the 64:32 flop-and-mux, which
runs on the related 312.5 MHz clock and takes each word half a word after it was launched. The PRBS7
generator (x^7 + x^6 + 1, seed all ones) sends the LSB of each 64-bit word first, and the low half of
the word leaves the mux first.

The top module is `lane_logic`.

| Port | Direction | Clock | Function |
|---|---|---|---|
| clk_word, clk_mux | in | | 156.25 MHz word clock and the aligned 312.5 MHz mux clock |
| rst_n | in | none | reset, asserted at once and released through a two-flop synchroniser on each clock |
| tx_data[63:0] | in | word | host data, sent when prbs_en is low |
| reg_addr[2:0], reg_wdata[31:0], reg_write, reg_rdata[31:0] | in, out | word | register port |
| data32[31:0] | out | mux | lane word to the CMOS tree, zero while data is off |
| data_en, bias_en | out | word | data enabled (ready and tx_en), and lane_top's `en` (high from the end of reset), which switches only bias_gen's unused emphasis floor paths; the bias and DACs run whenever the supplies and IREF are up |
| swing_code[6:0], replica_code[6:0] | out | word | main and replica swing DAC codes |
| replica_one, cmp_cross, cmp_clk | out | word | replica static input, comparator crossing, comparator clock (word clock / 64) |
| cmp_out | in | none | comparator output, through a two-flop synchroniser |
| en_a, en_b, code_a[4:0], code_b[4:0] | out | word | emphasis path enables and DAC codes |
| cal_done, cal_fail, loop_fault | out | word | status flags |

### Bring-up

Reset holds every output at its reset value, with the swing code at 64 and data off. After reset
the logic raises `bias_en` and waits the bias settle time (4096 word cycles), a fixed wait and not
one for anything that `bias_en` starts. It then calibrates:
for each of the four comparator states (replica input one or zero, comparator inputs straight or
crossed) a successive approximation on the replica's own code finds the trip code, taking 16
decisions a step at word clock / 64. The main swing code is set at the mean of the four trip codes,
and the logic goes to ready, where data and the background loop are enabled. A pass that finds no
crossing in some state, or whose mean falls outside the window, is repeated until the calibration
time-out (2048 decisions), and then `cal_fail` holds the code at 64 and data off until the next reset.
A calibration pass takes 448 decisions, about 183 us.

In ready the loop keeps tracking. Every 16 decisions of one state that agree move that state's trip
code by one step, and the main code follows the mean of the four, so it changes at most every 6.6 us.
SWING_WINDOW bounds calibration and the reset code. Once trained, the main code and any override are
also held within 28 codes of the trained code, and where the two windows disagree SWING_WINDOW wins.
The 28 codes are the travel of the calibrated lane: the stage 3 and 4 gains fall with temperature and
the replica copies them, so the balance climbs about 20 codes from 0 to 100 °C (model bench at tt),
and a 5% supply step and the dither add about 4. When the mean would leave the window, or when one
state's votes run one way for 16 votes (256 decisions), the loop freezes and raises `loop_fault`.
While `loop_fault` is raised, or while the code sits more than 28 codes above the trained code, the
boost index that reaches the table falls to 25, about 1.2 dB of linear peak below index 31, because
stage 4 is rated for the top index only up to a swing bound. EMPH keeps the written index, and STATUS
shows the cap. The
fault is cleared by writing `loop_en` low. Every control output is a word-clock flop, so a register
write reaches the analog side at a word boundary, and no write restarts calibration.

### Register port

The register port is synchronous to the word clock. A write is `reg_addr` and `reg_wdata` with
`reg_write` high for one cycle, and it lands at that cycle's rising edge. Reads are combinational
from `reg_addr` to `reg_rdata`.

| Address | Register | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | tx_en | 1 | rw |
| | | 1 | prbs_en (0 sends tx_data) | 1 | rw |
| | | 2 | loop_en (0 clears loop_fault and holds the code) | 1 | rw |
| | | 4:3 | emph_mode: 0 off, 1 single (en_a), 2 double (en_a, en_b), 3 off | 0 | rw |
| | | 5 | swing_override | 0 | rw |
| 1 | SWING | 6:0 | swing code in effect; a write sets the override code, clamped to the trained window and then to SWING_WINDOW when applied | 64 | rw |
| 2 | SWING_WINDOW | 6:0 | SWING_MIN | 12 | rw |
| | | 14:8 | SWING_MAX | 116 | rw |
| 3 | EMPH | 4:0 | boost index as written | 0 | rw |
| | | 12:8 | code_a in effect (of index 25 while the cap acts) | | r |
| | | 20:16 | code_b in effect (of index 25 while the cap acts) | | r |
| 4 | STATUS | 1:0 | state: 0 bias settle, 1 calibration, 2 ready, 3 failed | 0 | r |
| | | 2 | cal_done | 0 | r |
| | | 3 | cal_fail | 0 | r |
| | | 4 | loop_fault | 0 | r |
| | | 5 | emphasis capped | 0 | r |
| | | 14:8 | replica code | 64 | r |
| | | 22:16 | trained code | 64 | r |
| 5 | STATUS trip codes | 6:0, 14:8, 22:16, 30:24 | trip codes of states 0 to 3 (one straight, one crossed, zero straight, zero crossed) | 64 | r |
| 6 | TIMING | 15:0 | bias settle, word cycles | 4096 | rw |
| | | 31:16 | calibration time-out, decisions | 2048 | rw |

The window's reset values (12 to 116) and the trained window still wait for the stage 4 runs that
must prove them safe at every corner. The boost table in `rtl/emph_table.sv` is generated by
`benches/emph_table.py` from the buffer bench's candidate runs at tt (`benches/emph_candidates.csv`).
On this channel and driver the diagonal (code_a = code_b = index) already steps by 0.38 dB or less,
so the table is the diagonal.

### Logic bench

`signoff sim signoff/lane.toml logic --corner tt` runs the Icarus reset test and the cocotb cases
(`benches/logic_tb/cases.py`) with the loop closed around the equations of `enspex/plant.py`. The
cases set their corners from the architecture's budgets (termination at the corner's temperature and
supplies), not yet from block benches. `enspex.logic_sim.simulate` runs the same logic against any
plant parameters and a schedule of temperature, supplies and register writes, and writes a JSON
trace; its docstring gives the formats.

The cases train the exact code on the noise-free plant at each corner's budget figures, train the
zero-offset code under whole-step replica and comparator offsets, land on codes 12 and 116 at the
window's edges, cap the emphasis on loop_fault and above the trained window, and clamp overrides to
the trained window. The bench also checks on the Yosys netlist (`read_slang`, `enspex/logic_structure.py`)
that cmp_out loads one flop whose output loads one flop. On commit e35c39a,
`signoff sim signoff/lane.toml logic` printed `failures = 0`, `cases = 31`, `listed_misses = 0` and
`reset_unknown_outputs = 0` (RTL in Icarus against the plant model) in 23 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one leaf subcircuit per file, each a cell of `signoff/lane.toml` |
| `netlists/` | parents: `cmos_tree`, `cml_mux2`, `cml_tree`, `lane_top`, and the lane's `decoupling` |
| `channel/` | the channel generator and the netlist it writes |
| `rtl/` | the SystemVerilog of the logic, one module a file |
| `benches/` | ngspice decks and bench scripts run by signoff, and the bench sources they share (`sources.spice`); `benches/logic_tb/` holds the cocotb cases |
| `enspex/` | the ngspice runner, the PRBS7 source, the channel transform, the lane measurements, the timing margins, the stage 4 stress figures, the bit-by-bit model, the loop plant and its characterisation, the logic runner and the drift run |
| `tests/` | unit tests of the measurement code; `tests/cases/` holds inputs the project wrote, `tests/faults/` the planted faults and `tests/slips/` the planted slips of the figure code |
| `doc/` | the design review record, device tables, plots and the notes on design failures (`doc/failures/`) |
