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

| Figure (bench) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| main tail at codes 0, 64 and 127, mA (swing_dac) | 3.81, 6.41, 9.11 | 3.50, 5.89, 8.30 | 3.47, 5.87, 8.50 | 4.12, 6.92, 9.82 |
| step at the carries of the code, least to most (swing_dac) | 0.62 to 0.71% | 0.62 to 0.69% | 0.62 to 0.83% | 0.62 to 0.70% |
| main over eight times the replica tail, worst code and code 64 (swing_dac) | -0.56, -0.11% | -0.98, -0.46% | -5.37, -0.29% | -0.74, -0.28% |
| emphasis full scale and floor over the main tail (emph_dac) | 0.990, 0.038 | | 0.967, 0.035 | 1.014, 0.040 |
| full-scale ratio at swing codes 0 and 127 against code 64 (emph_dac) | +3.2, -2.3% | | +3.1, -2.9% | +3.3, -2.2% |
| replica output current against the main path's, code 64 (replica) | -0.70% | | +1.13% | -2.72% |
| replica offset, half the sum at one and zero (replica) | -0.02% | | -0.02% | -0.02% |
| reference drop (replica) | 300.0 mV | | 326.0 mV | 269.2 mV |
| comparator and divider offset, nominal devices, at the replica output (replica_cmp) | 2, -1 mV | | | |
| comparator offset in 5 of 8 samples, the other 3 past ±64 mV (replica_cmp) | 1, 19, -9, 16, -10 mV | | | |
| divider offset in the same 5 samples (replica_cmp) | -8, 0, -4, 29, 7 mV | | | |
| boost at 5 GHz over DC, index 0 and index 31, double mode (buffer) | -0.05, 7.01 dB | | | |
| boost step, least and most, double mode (buffer) | 0.11, 0.38 dB | | | |
| boost at path A codes 0 and 31, single mode (buffer) | -0.05, 4.03 dB | | | |

The replica bench loads the main path with a 100 ohm rppd, like the replica's own 800 ohm, so its
outputs compare currents. The replica misses the 0.5% that the design review asks for (-0.70% at
tt, -2.72% at ff_cold). Which code gives the -5.4% worst case of swing_dac at ss_cold has not been
looked into. The comparator and divider offsets of the sample run are far above the swing budget
(`doc/failures/comparator_offset_samples.md`). The buffer bench took 735 CPU seconds at tt and has not been run at the other corners.

With these blocks in lane_top and the static codes above, `signoff sim signoff/lane.toml lane
--corner tt` (schematic, 128 bits compared, on the tree of commit 5e33e99, whose replica
terminations were 1.6% shorter than now) gave 0 bit errors, a far-end eye of 245.2 mV and
0.780 UI, 35.2 pJ/bit and no device past its limits. The energy rose by 4.1 pJ/bit over the first
lane. That run took 2111 CPU seconds on the loaded machine, against 676 s for the first lane; the
share of the new blocks in that rise has not been measured.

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
