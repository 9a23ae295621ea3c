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

RESULTS_TABLE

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

BIAS_TABLE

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
