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
| stage 4 internal Vbc, top emphasis (stress_stage4) | 0.5819 V (a) | 0.6751 V (b) | 0.5052 V (a) | 0.5447 V (a) | at most 0.5 V (open) |
| stage 4 peak steering, top emphasis (stress_stage4) | 0.853 (a) | 0.806 (b) | 0.910 (a) | 0.852 (a) | at most 0.88 (open) |
| stage 4 compression, top emphasis (stress_stage4) | 0.54 dB (a) | 0.49 dB (b) | 0.67 dB (a) | 0.50 dB (a) | at most 1 dB |
| stage 4 terminal Vce, top emphasis (stress_stage4) | 1.425 V (a) | | 1.537 V (a) | 1.482 V (a) | at most 1.6 V |
| other buffer devices past a limit, top emphasis (stress_stage4) | 0 (a) | 0 (b) | 0 (a) | 3 (a), stage 2 tails at 1.619 V | 0 (open) |
| differential return loss, 10 MHz to 5 GHz (rl) | | 8.34 dB | | | at least 10 dB (open) |
| lv terminal voltage, supplies in any order (stress_supply) | | | | 1.21 V | at most 1.32 V |
| lv terminal voltage, bias enable low then high (stress_enable) | | | | 1.27 V | at most 1.32 V |
| low-frequency swing, uncalibrated (buffer_tt) | 604.0 mVppd (a) | | | | 600 mVppd after calibration (open) |
| boost at 5 GHz over DC, fixed setting (buffer_tt) | 7.34 dB (a) | | | | 0 to 8 dB in 1 dB steps (open) |
| stage 1 half a bit after its crossing, share of its settled level (buffer_tt) | 0.755 (a) | | | | |

(a) The benches as they now stand (lines from bias_gen, stage 1 driven by a cml_sel, Vce taken at the
terminals), run on this tree's tx_driver on 2026-12-20 and 21.
(b) The earlier stress_stage4, with bench lines from controlled sources and Vce inside the device. The
bench as it now stands stops at ss_hot on "timestep too small" at 36.9 ns, the first 100 Mb/s edge.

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
| buffer_tt | cml_sel, stage 1, tx_driver and bias_gen, PRBS7, 1010 at two rates | 240 s |
| stress_stage4 | cml_sel, stage 1, tx_driver and bias_gen at the top emphasis setting | 485 s |
| rl | ac of cml_sel, stage 1, tx_driver, bias_gen and pads, 10 MHz to 5 GHz | 58 s (ss_hot) |
| stress_supply | tx_driver and bias_gen in every supply state (ff_cold) | 9 s |
| stress_enable | bias_gen with its loads, en low then high (ff_cold) | 45 s |
| pad, channel, tables | ac runs | under 3 s each |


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
