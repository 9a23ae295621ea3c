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
and emphasis DACs, the replica and its comparator are transistor circuits in the lane with static
codes. The SystemVerilog, the bit-by-bit model and the drawn layout of tx_driver are not built yet;
they stand in `signoff/pending`, which CI prints.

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

## Swing and emphasis DACs, replica and comparator

The stage 2 tails take their base lines from two CMOS current DACs. Each line is held by a servo: a
copy of one tail device (the same npn13G2 and emitter resistor) sits in a loop that makes its current
a fixed multiple of the DAC current, so the tail current follows the DAC code linearly at every corner.
The DACs mirror 1 uA units (sg13_lv, w = 1 um, l = 4 um) from the lvl_up bias line. swing_dac has a
floor of 96 units and 7 binary bits, so its range is 0.6 to 1.4 times the nominal tail, and a second
array on its own code (`rep`) feeds the replica's tail. A third array on the main code puts a copy of
the main DAC current into `imain_copy`, and emph_dac builds both emphasis lines from that copy, so each
path carries (1 + code) / 32 of the main tail and the boost follows the swing. en_a and en_b low leave
the 1-unit floor, because an emphasis pair with no current lets its tails' Vce rise past 1.6 V.

The replica copies stages 2 to 4 at one eighth with a static input (`one`), loads of 400 ohm a side
and 800 ohm across, and a reference of eight IREF sinks through 720 ohm (300 mV at tt with the
comparator's divider on it). replica_cmp sums each replica output with the opposite reference output
on rppd taps, crosses its inputs with `cross`, and decides on a clocked latch on vdd.

| Cell | Ports besides vcc, vdd, vss |
|---|---|
| swing_dac | code0..code6, rcode0..rcode6, ib_lvl, imain, irep, imain_copy |
| emph_dac | code_a0..code_a4, code_b0..code_b4, en_a, en_b, imain_copy, iemph_a, iemph_b |
| replica | one, irep, ibias3, ibias4, iref_line, vrepp, vrepn, vrefp, vrefn |
| replica_cmp | inp, inn, refp, refn, cross, clk, out |

The lane deck holds the codes statically until the logic trains them: swing code 46 on both DACs
(where the replica meets its reference at tt in the replica bench), emphasis codes 31 on both paths,
`one` high, `cross` low and the comparator clock low. The boost table in `rtl/emph_table.sv` is
generated by `benches/emph_table.py` from buffer-bench runs of the candidate pairs in
`benches/emph_candidates.csv` at tt (its docstring gives the two commands). On the present tx_driver
the candidates on the diagonal already give steps of 0.38 dB or less, so the table is the diagonal.

Figures below are from the schematic, printed by `signoff sim signoff/lane.toml BENCH --corner CORNER`.

| Figure (bench) | tt | ss_hot |
|---|---|---|
| main tail at codes 0, 64 and 127 (swing_dac) | 3.81, 6.41, 9.11 mA | 3.50, 5.89, 8.30 mA |
| step at the carries of the code, least and most (swing_dac) | 0.62 to 0.71% | 0.62 to 0.69% |
| main over eight times the replica tail, worst code and code 64 (swing_dac) | -0.56%, -0.11% | -0.98%, -0.46% |
| emphasis full scale and floor over the main tail (emph_dac) | 0.990, 0.038 | |
| full-scale ratio at swing codes 0 and 127 against code 64 (emph_dac) | +3.2%, -2.3% | |
| replica against the main path at DC, code 64 (replica) | +0.24% | |
| replica offset, half the sum at one and zero (replica) | -0.02% | |
| main swing where the replica meets the reference (replica) | 598.4 mVppd | |
| boost at 5 GHz over DC, index 0 and index 31 (buffer candidates) | -0.06, 7.02 dB | |
| boost step, least and most (buffer candidates) | 0.11, 0.38 dB | |

The buffer bench drives stage 1 from 300 ohm with 30 ps edges, as the last selector of the tree
does, and runs the 32 table indices in double mode, then path A alone at codes 0 and 31.

## Bias in this first cut

Every bias comes from IREF (50 uA) through bias_gen. An npn line sits at Vbe(50 uA) + 0.25 V, and
each tail sets its own current with its emitter resistor. The emphasis and main currents are fixed
lines in double-emphasis mode until the DACs exist.

| Line | Feeds | Current |
|---|---|---|
| ib_tree (npn) | 42 CML latches and selectors | 0.3 to 1.0 mA each by stage |
| ib_clk (npn) | three clk_ef | 4 mA each |
| ib_pre (npn) | stage 1 | 6 mA |
| imain (npn) | the replica's IREF sinks in the lane (stage 2 now takes its tail from swing_dac) | 50 uA each |
| iemph_a, iemph_b (npn) | the block benches that have not moved to emph_dac | 6 mA each, equal to the main tail |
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
