# ENSPEX

ENSPEX is a 10 Gb/s NRZ current-mode transmitter lane for the host-side electrical interface of an
optical module, on IHP SG13G2. A 64-bit word at 156.25 MHz is serialised in three steps (RTL, 1.2 V
CMOS, 2.5 V npn13G2 CML) and driven into a 14 dB host channel by a four-stage CML output buffer with
inductorless analog pre-emphasis. The emphasis is a continuous high-pass path, not an FIR tap: two
rppd and cap_cmim high-pass filters, fed from stage 1, drive emphasis pairs whose collectors share the
stage 2 loads (after Tanaka et al., "A 32-Gb/s Inductorless Output Buffer Circuit with Adjustable
Pre-emphasis in 65-nm CMOS", Sections 2 and 3).

```
 tx_data[63:0] @156.25 MHz ─ RTL 64:32 @312.5 MHz (bench PWL sources in the lane deck)
        │ 32
 cmos_tree   ser_slice x16 (32:16, 312.5 MHz) ─ ser_slice x8 (16:8, 625 MHz) ─ lvl_up x8
        │ 8 x 1.25 Gb/s, CML levels
 cml_tree    cml_mux2 x4 (1.25 GHz) ─ x2 (2.5 GHz) ─ x1 (5 GHz, half rate)      clk_ef x3
        │ 10 Gb/s
 buffer      tx_predriver (stage 1) ─ tx_driver (stage 2 + emphasis A/B, stage 3, stage 4, 50 ohm)
        │
 tx_pad x2 ─ host_channel (RLGC ladder + T line) ─ tx_pad x2 + 100 ohm differential far end
 bias_gen    IREF 50 uA ─ npn and NMOS bias lines with an always-on floor
```

This is the first lane: every block of the data path is a first-cut transistor circuit. The swing
DAC, the emphasis DAC, the replica, its comparator, the SystemVerilog, the bit-by-bit model and the
drawn layout of tx_driver are not built yet; they stand in `signoff/pending`, which CI prints.

## Results

Every figure below is from the schematic (no block is drawn yet) and was printed by
`signoff sim signoff/lane.toml BENCH --corner CORNER` on 2026-12-20, on the tree of the commit that
added this table. The lane run is a transistor transient of 25.6 ns: PRBS7 words enter as a 32-bit
word at 312.5 MHz, and 128 bits after two words of settling are compared at the far end of the
channel. ngspice's devices are silent in transient, so these runs carry no noise, and 128 error-free
bits prove no low error rate.

| Figure (bench) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| bit errors / bits compared (lane) | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0, at least 127 |
| far-end eye height, double emphasis (lane) | 250.7 mV | 205.1 mV | 245.3 mV | 275.9 mV | 150 mV at the slow corners |
| far-end eye width (lane) | 0.784 UI | 0.741 UI | 0.745 UI | 0.785 UI | 0.6 UI at the slow corners (0.7 stretch) |
| energy, both supplies and the bench-fed pins (lane) | 31.1 pJ/bit | 27.9 pJ/bit | 28.8 pJ/bit | 34.1 pJ/bit | 50 pJ/bit at tt |
| devices past their limits (lane) | 0 | 0 | 0 | 0 | 0 |
| pad capacitance at 5 GHz (pad) | 209 fF | 217 fF | 210 fF | 203 fF | at least 200 fF |
| channel loss at 5 GHz, pads excluded (channel) | 14.24 dB | | | | 14.0 to 14.5 dB |
| channel pulse against the transform of S21 (channel) | 0.024% | | | | at most 5% |
| stage 4 internal Vbc, top emphasis (stress_stage4) | | | 0.5001 V | 0.512 V | at most 0.5 V (open) |
| stage 4 peak steering, top emphasis (stress_stage4) | | | 0.912 | 0.869 | at most 0.88 (open) |
| stage 4 compression, top emphasis (stress_stage4) | | | 0.66 dB | 0.54 dB | at most 1 dB |
| lv terminal voltage, supplies in any order (stress_supply) | | | | 1.21 V | at most 1.32 V |
| lv terminal voltage, bias enable low then high (stress_enable) | | | | 1.27 V | at most 1.32 V |
| low-frequency swing, uncalibrated (buffer_tt) | 604 mVppd | | | | 600 mVppd after calibration (open) |
| boost at 5 GHz over DC, fixed setting (buffer_tt) | 7.36 dB | | | | 0 to 8 dB in 1 dB steps (open) |

The eye figures come from the schematic of every stage. The specification binds the eye on the
extracted output stages, which wait for the tx_driver layout (`tx_driver-layout` in the pending list).
The energy includes 1.2 to 1.3 pJ/bit that the bench's clock and data sources deliver into the pins,
mostly the 1 mA that each CML clock input sinks.

CPU time of each bench, one ngspice thread, on a loaded 8-core machine (at tt unless the row names its corners):

| Bench | What it runs | CPU |
|---|---|---|
| lane | three operating-point passes and the 25.6 ns lane transient | 676 s (723 to 1197 s at the other corners, run side by side) |
| cmos_tree | 32:8 tree with lvl_up, 256 bits | 140 s |
| cml_tree | 8:1 tree with its clock buffers and stage 1, 140 bits | 33 s |
| buffer_tt | stage 1 and tx_driver, PRBS7, 1010 at two rates | 77 s |
| stress_stage4 | tx_driver at the top emphasis setting (ss_cold, ff_cold) | 37 s |
| stress_supply | tx_driver and bias_gen in every supply state (ff_cold) | 9 s |
| stress_enable | bias_gen with its loads, en low then high (ff_cold), every kit warning logged | 267 s on a loaded machine |
| pad, channel, tables | ac runs | under 3 s each |


### Lane with real bench sources (outside CI)

CI's lane still drives its clocks with PULSE sources (18 to 60 ps edges at the CML clocks) and feeds
each supply through 0.2 ohm. With `LANE_REAL_SOURCES=1` the bench drives every clock as a sine through
50 ohm (20 to 80% in 0.205 of a period, 41 ps at 5 GHz) and feeds each supply pin pair through 0.2 ohm
and 1 nH of package, with the on-chip cap_cmim decoupling of lane_top. `LANE_C5_DUTY` (high share)
and `LANE_C5_JITTER_PS` (rms, seeded PWL delay of the sine) then shape the 5 GHz clock. These sources
stay out of CI because the ss_hot run with them stopped at signoff's 40-minute time-out on a loaded
machine (`doc/failures/lane_real_sources.md`).

Schematic figures of `signoff sim signoff/lane.toml lane --corner CORNER` with these sources, run on
2026-12-21 with the bench of commit 4ff8239 (where they were the default) and its raw files read again
by the analysis of commit f3d033b, 128 bits compared:

| Figure | ff_cold | tt | Limit |
|---|---|---|---|
| bit errors / bits compared | 0 / 128 | 0 / 128 | 0, at least 127 |
| far-end eye height | 274.8 mV | 250.1 mV | 150 mV at the slow corners |
| far-end eye width | 0.787 UI | 0.786 UI | 0.6 UI at the slow corners |
| energy | 34.14 pJ/bit | 31.11 pJ/bit | 50 pJ/bit at tt |
| devices past their limits | 0 | 0 | 0 |
| vcc ripple over the compared bits, peak to peak | 0.34 mV | 0.17 mV | |
| vdd ripple over the compared bits, peak to peak | 1.16 mV | 0.97 mV | |
| far-end centre drift, first to last compared bit | -19.0 mV | -17.3 mV | |
| CPU | 1687 s | 1425 s | |

The drift is fitted with 8 bits of pattern memory taken out, and it reads -17 to -19 mV although the
pads start balanced at both corners, so it still carries the channel's long tail of the pattern and does not yet
show settling (`doc/failures/lane_ss_hot_start.md`). The runs with a 52% duty cycle and with 3 ps rms
of jitter on the 5 GHz clock were not made: no slot was left before the deadline of this work.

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
| `make channel` | regenerates the channel netlist and its plot |
| `make tables` | regenerates the device tables in `doc/tables` at four corners |

`.ci/run` installs what the project uses and calls `make check`.

## Bias in this first cut

Every bias comes from IREF (50 uA) through bias_gen. An npn line sits at Vbe(50 uA) + 0.25 V, and
each tail sets its own current with its emitter resistor. The emphasis and main currents are fixed
lines in double-emphasis mode until the DACs exist.

| Line | Feeds | Current |
|---|---|---|
| ib_tree (npn) | 42 CML latches and selectors | 0.3 to 1.0 mA each by stage |
| ib_clk (npn) | three clk_ef | 4 mA each |
| ib_pre (npn) | stage 1 | 6 mA |
| imain (npn) | stage 2 main tail | 6 mA, fixed until the swing DAC exists |
| iemph_a, iemph_b (npn) | emphasis paths A (30 ps) and B (100 ps) | 6 mA each, equal to the main tail, fixed in double-emphasis mode |
| ibias3 (npn) | stage 3 and its followers | 28 mA |
| ib_lvl (NMOS) | eight lvl_up | 0.5 mA each |
| ibias4 (NMOS) | stage 4 tail | 40 mA |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one leaf subcircuit per file, each a cell of `signoff/lane.toml` |
| `netlists/` | parents: `cmos_tree`, `cml_mux2`, `cml_tree`, `lane_top` |
| `channel/` | the channel generator and the netlist it writes |
| `benches/` | ngspice decks and bench scripts run by signoff |
| `enspex/` | the ngspice runner, the PRBS7 source, the channel transform and the lane measurements |
| `tests/` | unit tests of the measurement code; `tests/cases/` holds inputs the project wrote |
| `doc/` | the design review record, device tables, plots and the notes on design failures (`doc/failures/`) |
