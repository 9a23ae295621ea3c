# Crossed corners

The four locked corners move every device family of the kit together: ss goes with wcs resistors,
capacitors and npn13G2, ff with bcs, and tt with typ. The specification allows more than that. Both
supplies may sit anywhere within ±5% and the junction anywhere from 0 to 100 °C, and the kit gives
rppd, cap_cmim and npn13G2 their own corners, which need not follow the MOS process. Before the
corners count as closed, we ran the shortest bench of each block once at three crossings that the
locked set leaves out. These runs are outside CI, gate nothing and leave the locked corners as they
are.

## Crossings

| Crossing | MOS (lv and hv) and diodes | npn13G2 | rppd and cap_cmim | Junction | vdd | vcc |
|---|---|---|---|---|---|---|
| ss_cold_fastpassives | mos_ss, dio_ss | hbt_wcs | res_bcs, cap_bcs | 0 °C | 1.14 V | 2.375 V |
| ff_hot_lowsupply | mos_ff, dio_ff | hbt_bcs | res_bcs, cap_bcs | 100 °C | 1.14 V | 2.375 V |
| ff_cold_slowpassives | mos_ff, dio_ff | hbt_bcs | res_wcs, cap_wcs | 0 °C | 1.26 V | 2.625 V |

The first is slow and cold with the passives at the other end (rppd at 234 Ω/sq, cap_cmim 10% low),
so the CML loads are low while the npn13G2 are slow. The second is a fast process
at the hot end of the range on the low supplies. The third is the fast and cold breakdown corner with
the passives slow (rppd at 286 Ω/sq, cap_cmim 10% high).

## How the runs were made

ff_hot_lowsupply differs from the locked ff_cold only in temperature and supplies, so it runs
through signoff itself:

```
signoff sim signoff/lane.toml BENCH --corner ff_cold --at temp=100 --at vdd=1.14 --at vcc=2.375
```

signoff then writes the header below, sets the bench's variables and assembles the cells as for any
corner. The other two crossings move the passives or the npn13G2 away from the MOS process, which
`--at` cannot do, so each got a header written exactly like the one that signoff writes. The header
is a title line, the sections of `cornerMOSlv.lib`, `cornerMOShv.lib`, `cornerRES.lib`,
`cornerCAP.lib`, `cornerHBT.lib` and `cornerDIO.lib`, the bondpad library, `.option seed=1`,
`.temp` and the two supply parameters. The diode section follows the MOS process, as in the locked
headers. For example, ff_hot_lowsupply as signoff writes it:

```
* ff_cold temp=100.0 vcc=2.375 vdd=1.14
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 100.0
.param vdd=1.14
.param vcc=2.375
```

For the hand-written crossings, each bench's cell netlist was put together the way signoff puts it
together (the bench's cells from `cells/`, without comments or blank lines, each under its own
name, with `params:` dropped from the subcircuit lines). The bench command then ran from the project
root with the variables that signoff sets for a command bench: `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`,
`SIGNOFF_DIR`, `SIGNOFF_CORNER` (the crossing's name), `SIGNOFF_PROCESS`, `SIGNOFF_RES`,
`SIGNOFF_CAP`, `SIGNOFF_HBT`, `SIGNOFF_TEMP`, `SIGNOFF_VDD`, `SIGNOFF_VCC`, an empty `SIGNOFF_SEED`,
`PDK`, `PDK_ROOT` and `SPICE_USERINIT_DIR` on a copy of signoff's start-up file. The pad bench is a
deck, so its run deck was assembled as signoff assembles one: header, cells, the deck's body and the
supply parameters. To check the set-up, the same runner was given the ss_cold sections and
reproduced signoff's own ss_cold figures exactly on the same tree (pad 210.435 fF, every figure of
stress_supply, 0.9245 V at most).

Each run was made once, with one ngspice thread, two runs at a time on a machine shared with other
work, on commit 6ac552c (buffer_tt on 7b310a6, below). That commit holds the Gear integration of
the cml_tree bench and the bias_gen change for power-up (see the note on the CML clock follower and
the note on bias_gen at power-up).

## Results

Every figure below is from the schematic (no block is drawn yet) and was printed on 2026-12-21 by
`build/venv/bin/python benches/BENCH.py` (for pad, ngspice on the assembled `benches/pad.sp`) at the
crossing, as above. A limit is the specification's where the project holds a row on the figure.
Where there is none, the last column gives the bench's own check or the design target recorded for
the block, and says so. A block is taken to work when its bench exits with 0.

| Bench | Crossing | Figures | Pass, or the limit missed |
|---|---|---|---|
| pad | ss_cold_fastpassives | pad capacitance 206.4 fF | pass (at least 200 fF) |
| pad | ff_hot_lowsupply | pad capacitance 213.3 fF | pass (at least 200 fF) |
| pad | ff_cold_slowpassives | pad capacitance 207.1 fF | pass (at least 200 fF) |
| stress_supply | ss_cold_fastpassives | largest lv terminal voltage 0.9159 V, 0 devices past it | pass (at most 1.32 V, which CI holds at ff_cold only) |
| stress_supply | ff_hot_lowsupply | largest lv terminal voltage 1.2135 V, 0 devices past it | pass (at most 1.32 V, which CI holds at ff_cold only) |
| stress_supply | ff_cold_slowpassives | largest lv terminal voltage 1.2198 V, 0 devices past it | pass (at most 1.32 V, which CI holds at ff_cold only) |
| rl | ss_cold_fastpassives | worst return loss 9.708 dB at 5 GHz, 92.44 Ω at DC, 459.5 fF per pad at 5 GHz | missed, at least 10 dB (row open) |
| rl | ff_hot_lowsupply | worst return loss 10.099 dB at 5 GHz, 94.55 Ω at DC, 434.1 fF per pad at 5 GHz | pass (at least 10 dB) |
| rl | ff_cold_slowpassives | worst return loss 9.748 dB at 5 GHz, 113.00 Ω at DC, 415.6 fF per pad at 5 GHz | missed, at least 10 dB (row open) |
| swing_dac | ss_cold_fastpassives | main tail 3.431, 5.770, 8.150 mA at codes 0, 64, 127 (0.595 to 1.413 of code 64), carry steps 0.62 to 0.71%, main over eight replica tails -1.17% worst and -0.71% at code 64 | works, no row |
| swing_dac | ff_hot_lowsupply | main tail 3.909, 6.575, 9.304 mA at codes 0, 64, 127 (0.595 to 1.415 of code 64), carry steps 0.62 to 0.68%, main over eight replica tails -0.57% worst and +0.16% at code 64 | works, no row |
| swing_dac | ff_cold_slowpassives | main tail 4.158, 7.026, 10.623 mA at codes 0, 64, 127 (0.592 to 1.512 of code 64), carry steps 0.62 to 1.47%, main over eight replica tails -2.92% worst and +0.16% at code 64 | works, no row |
| emph_dac | ss_cold_fastpassives | full scale 0.954 and floor 0.025 of the main tail (path B 0.954 and 0.025), 0.025 with en low, carry steps 2.62 to 3.24%, full scale at swing codes 0 and 127 +3.1% and -2.2% against code 64 | works, no row |
| emph_dac | ff_hot_lowsupply | full scale 0.979 and floor 0.029 of the main tail (path B 0.979 and 0.029), 0.031 with en low, carry steps 2.64 to 3.23%, full scale at swing codes 0 and 127 +3.4% and -2.4% against code 64 | works, no row |
| emph_dac | ff_cold_slowpassives | full scale 0.999 and floor 0.025 of the main tail (path B 0.999 and 0.025), 0.025 with en low, carry steps 2.88 to 3.32%, full scale at swing codes 0 and 127 +3.4% and -4.2% against code 64 | works, no row |
| replica_cmp | ss_cold_fastpassives | trip -3 mV straight and -3 mV crossed, comparator offset 0 mV, divider offset -3 mV, mixed band 0 mV, 2 mV steps | works, no row |
| replica_cmp | ff_hot_lowsupply | trip -1 mV straight and -1 mV crossed, comparator offset 0 mV, divider offset -1 mV, mixed band 0 mV, 2 mV steps | works, no row |
| replica_cmp | ff_cold_slowpassives | trip -1 mV straight and -1 mV crossed, comparator offset 0 mV, divider offset -1 mV, mixed band 0 mV, 2 mV steps | works, no row |
| replica | ss_cold_fastpassives | replica against main output current +3.97%, replica offset +0.000%, reference drop 273.7 mV, reference over replica +7.42% | works; misses the 0.5% current match of the design review |
| replica | ff_hot_lowsupply | replica against main output current +1.48%, replica offset +0.000%, reference drop 274.7 mV, reference over replica -3.98% | works; misses the 0.5% current match of the design review |
| replica | ff_cold_slowpassives | replica against main output current -2.61%, replica offset +0.000%, reference drop 320.4 mV, reference over replica -29.94% | works; misses the 0.5% current match of the design review |
| cml_tree, earlier tree | ss_cold_fastpassives | 0 errors in 140 bits, 499.4 mVppd, 20 to 80% edges 26.0 ps at most, 35.09 mA, largest npn Vce 1.4781 V, largest internal Vbc 0.4021 V, 0 kit warnings, 0 of 6 sg13_lv devices past 1.32 V | pass (the bench's own error, npn and sg13_lv checks) |
| cml_tree, earlier tree | ff_hot_lowsupply | 0 errors in 140 bits, 477.6 mVppd, 20 to 80% edges 23.1 ps at most, 35.67 mA, largest npn Vce 1.3484 V, largest internal Vbc 0.3381 V, 0 kit warnings, 0 of 6 sg13_lv devices past 1.32 V | pass (the bench's own error, npn and sg13_lv checks) |
| cml_tree, earlier tree | ff_cold_slowpassives | 0 errors in 140 bits, 658.8 mVppd, 20 to 80% edges 27.5 ps at most, 39.09 mA, largest npn Vce 1.4400 V, largest internal Vbc 0.4432 V, 0 kit warnings, 0 of 6 sg13_lv devices past 1.32 V | pass (the bench's own error, npn and sg13_lv checks) |
| buffer_tt | ss_cold_fastpassives | uncalibrated swing 433.34 mVppd, boost 7.061 dB, stage 1 first bit 0.786, PRBS7 peak 2.592 of half the swing, 86.47 mA from vcc, 250.8 fF at the driver side of each pad | works, no row on these figures |
| buffer_tt | ff_hot_lowsupply | uncalibrated swing 446.06 mVppd, boost 6.857 dB, stage 1 first bit 0.784, PRBS7 peak 2.542 of half the swing, 91.90 mA from vcc, 217.3 fF at the driver side of each pad | works, no row on these figures |
| buffer_tt | ff_cold_slowpassives | uncalibrated swing 895.74 mVppd, boost 6.938 dB, stage 1 first bit 0.720, PRBS7 peak 2.386 of half the swing, 110.72 mA from vcc, 199.7 fF at the driver side of each pad | works, no row on these figures |
| cmos_tree, earlier tree | ss_cold_fastpassives | 0 errors in 256 bits, 0 glitches, delay 341.2 to 344.4 ps, 32:16 delay 464.3 to 561.5 ps, swing 237.9 to 260.0 mV, lvl_up NMOS 1.1757 V, lvl_up npn Vce 1.4294 V and Vbc -0.336 V, 0.620 mA from vdd, 4.167 mA from vcc | pass (the bench's own error and glitch check; lvl_up devices within 1.32 V and 1.6 V) |
| cmos_tree, earlier tree | ff_hot_lowsupply | 0 errors in 256 bits, 0 glitches, delay 221.7 to 225.2 ps, 32:16 delay 304.5 to 380.0 ps, swing 274.3 to 295.3 mV, lvl_up NMOS 1.1579 V, lvl_up npn Vce 1.3102 V and Vbc -0.298 V, 0.673 mA from vdd, 4.635 mA from vcc | pass (the bench's own error and glitch check; lvl_up devices within 1.32 V and 1.6 V) |
| cmos_tree, earlier tree | ff_cold_slowpassives | 0 errors in 256 bits, 0 glitches, delay 194.9 to 197.5 ps, 32:16 delay 299.1 to 362.4 ps, swing 342.7 to 366.1 mV, lvl_up NMOS 1.2816 V, lvl_up npn Vce 1.4780 V and Vbc -0.287 V, 0.788 mA from vdd, 4.786 mA from vcc | pass (the bench's own error and glitch check; lvl_up devices within 1.32 V and 1.6 V) |
| stress_enable | ss_cold_fastpassives | largest sg13_lv terminal voltage 1.1465 V, 0 devices past 1.32 V, bias_gen npn Vce 1.3874 V at most in operation and 1.5496 V through power-up, 0 kit npn warnings on bias_gen, 0 floating lines, line unit currents -3.4 to -0.3% off the bench's copy | pass (at most 1.32 V, which CI holds at ff_cold only; no bias_gen npn past 1.6 V) |
| stress_enable | ff_hot_lowsupply | largest sg13_lv terminal voltage 1.1436 V, 0 devices past 1.32 V, bias_gen npn Vce 1.2470 V at most in operation and 1.4381 V through power-up, 0 kit npn warnings on bias_gen, 0 floating lines, line unit currents -1.6 to +0.4% off the bench's copy | pass (at most 1.32 V, which CI holds at ff_cold only; no bias_gen npn past 1.6 V) |
| stress_enable | ff_cold_slowpassives | largest sg13_lv terminal voltage 1.2668 V, 0 devices past 1.32 V, bias_gen npn Vce 1.4207 V at most in operation and 1.5232 V through power-up, 0 kit npn warnings on bias_gen, 0 floating lines, line unit currents -3.7 to +1.6% off the bench's copy | pass (at most 1.32 V, which CI holds at ff_cold only; no bias_gen npn past 1.6 V) |


The buffer_tt rows are from the bench with Gear integration (commit 7b310a6, whose circuits are
those of 6ac552c). On commit 6ac552c, still with the trapezoidal rule, buffer_tt stopped on
"timestep too small" at 39.7 ns at ff_hot_lowsupply, in xdrv.xq2n7 (a stage 2 device), at the
third edge of the 100 Mb/s 1010, and it printed no figure. The same deck with Gear runs through at
that crossing and reads 446.06 mVppd and 6.857 dB, against 446.65 mVppd and 6.861 dB for the
trapezoidal run of commit 3764034, which had not stopped there. We take the stop to be numerical,
like the one of cml_tree, and the bench's transient now uses Gear. The trapezoidal runs at the
other two crossings read 433.34 mVppd and 7.068 dB at ss_cold_fastpassives and 895.74 mVppd and
6.952 dB at ff_cold_slowpassives, against 433.34 mVppd and 7.061 dB, and 895.74 mVppd and
6.938 dB, with Gear.

### Reworked serialiser trees

The cmos_tree and cml_tree rows above are those of the earlier trees, on commit 6ac552c. Since then
the CMOS tree got matched clock buffers and balanced 32:16 slices, the CML 8:4 stage captures on the
rising edge of its 1.25 GHz clock, and both benches run on the lane's shared sources and decoupling
(see the note on serialiser timing with the lane's real sources). Both benches now print the least
setup and hold margin at each boundary and check every npn13G2 and sg13_lv device in the bench, so
cml_tree now also checks its tx_predriver load and bias_gen. We ran the two benches once more at
each crossing on commit 8634fe8 (schematic) on 2026-12-21, each with the cells that
`signoff/lane.toml` lists for it (cmos_tree now with cml_sel, cml_tree with lvl_up).
ff_hot_lowsupply ran through signoff:

```
signoff sim signoff/lane.toml cmos_tree --corner ff_cold --at temp=100 --at vdd=1.14 --at vcc=2.375 --out build/sim/cmos_ff_hot_lowsupply
signoff sim signoff/lane.toml cml_tree --corner ff_cold --at temp=100 --at vdd=1.14 --at vcc=2.375 --out build/sim/cml_ff_hot_lowsupply
```

At the other two crossings `build/venv/bin/python benches/cmos_tree.py` and
`build/venv/bin/python benches/cml_tree.py` ran from the project root with a hand-written header and
cell netlist, set up as described above. To check the set-up, the same runner was given the ss_cold
sections. Its header and cml_tree cell netlist were identical to the files that
`signoff sim signoff/lane.toml cml_tree --corner ss_cold --out build/sim/cml_ss_cold` wrote, its
cmos_tree cell netlist was identical to the one signoff wrote for ff_hot_lowsupply, and its
cml_tree run at ss_cold printed the same figures as signoff's run, all but the cpu time (0 of 140
bits in error, 636.0 mVppd, 289.2 and 223.0 ps at the hand-off, 0.4540 V of internal Vbc). Each run
was made once, with one ngspice thread, at most three at a time on a machine shared with other work.

Every boundary meets its row at every crossing. At ff_hot_lowsupply signoff itself judged all twelve
rows met on the schematic.

| Margin, setup / hold (ps) | ss_cold_fastpassives | ff_hot_lowsupply | ff_cold_slowpassives | Row, at least |
|---|---|---|---|---|
| word to 32:16 (cmos_tree) | 1211.2 / 1988.0 | 1151.1 / 2048.3 | 1131.4 / 2068.0 | 480 |
| 32:16 to 16:8 (cmos_tree) | 540.0 / 1016.6 | 649.2 / 930.8 | 668.3 / 911.6 | 240 |
| 16:8 to 8:4 (cmos_tree) | 354.3 / 443.2 | 506.4 / 290.8 | 546.4 / 251.6 | 120 |
| lvl_up to 8:4 (cml_tree) | 289.6 / 222.8 | 289.0 / 224.4 | 289.2 / 224.2 | 120 |
| 8:4 to 4:2 (cml_tree) | 173.7 / 225.6 | 176.5 / 222.9 | 175.8 / 223.9 | 60 |
| 4:2 to 2:1 (cml_tree) | 82.4 / 116.9 | 84.4 / 114.9 | 84.4 / 114.9 | 30 |

The least is the 16:8 to 8:4 hold at ff_cold_slowpassives, 251.6 ps. cml_tree feeds its 8:4 muxes
with the earliest and the latest CMOS launch of the four locked corners (221 and 531 ps after the
625 MHz edge, in the cmos_tree runs of commit 56fee18), so its margins barely move with the crossing. The 16:8 outputs of cmos_tree cross
230.2 to 510.2 ps after that edge at the three crossings, inside that spread.

The benches' own checks:

| Bench | Check | ss_cold_fastpassives | ff_hot_lowsupply | ff_cold_slowpassives | Limit |
|---|---|---|---|---|---|
| cmos_tree | stream bits in error, glitches | 0 of 256, 0 | 0 of 256, 0 | 0 of 256, 0 | 0 |
| cmos_tree | largest npn Vce | 1.4517 V | 1.3411 V | 1.4787 V | 1.6 V |
| cmos_tree | largest internal Vbc | 0.3752 V | 0.3237 V | 0.3963 V | 0.5 V |
| cmos_tree | kit npn warnings | 0 | 0 | 0 | 0 |
| cmos_tree | sg13_lv devices past 1.32 V | 0 of 954 | 0 of 954 | 0 of 954 | 0 |
| cmos_tree | exit | 0 | 0 | 0 | 0 |
| cml_tree | bits in error | 0 of 140 | 0 of 140 | 0 of 140 | 0 |
| cml_tree | largest npn Vce | 1.4692 V | 1.3544 V | 1.4725 V | 1.6 V |
| cml_tree | largest internal Vbc | 0.4095 V | 0.3466 V | 0.5004 V (xpre.xqp3), missed | 0.5 V |
| cml_tree | kit npn warnings | 0 | 0 | 0 | 0 |
| cml_tree | sg13_lv devices past 1.32 V | 0 of 74 | 0 of 74 | 0 of 74 | 0 |
| cml_tree | exit | 0 | 0 | 1 | 0 |

cmos_tree passes at every crossing. cml_tree passes at ss_cold_fastpassives and ff_hot_lowsupply,
and at ff_cold_slowpassives it fails its own 0.5 V check on internal Vbc in the input pair of its
tx_predriver load, which the bench of the earlier tree did not check (see What failed).

### Every printed figure

The table holds every figure that each run printed, under the bench's own names. The cpu figures
are from a machine shared with other runs. The cmos_tree and cml_tree rows are those of the
earlier trees (commit 6ac552c), and the reworked trees have a table of their own below.

| Bench | Figure | ss_cold_fastpassives | ff_hot_lowsupply | ff_cold_slowpassives |
|---|---|---|---|---|
| pad | ylow_im | 6.485338e-03 | 6.701738e-03 | 6.507499e-03 |
| pad | yhigh_im | 6.598298e-03 | 6.853848e-03 | 6.645413e-03 |
| pad | cpad_low_ff | 2.06435e+02 | 2.13323e+02 | 2.07140e+02 |
| pad | cpad_high_ff | 2.10030e+02 | 2.18165e+02 | 2.11530e+02 |
| pad | cpad_ff | 2.06435e+02 | 2.13323e+02 | 2.07140e+02 |
| stress_supply | lv_state_vcc1_vdd0_iref0_v | 0.5135 | 0.6272 | 0.7008 |
| stress_supply | lv_state_vcc1_vdd1_iref0_v | 0.5403 | 0.6732 | 0.7656 |
| stress_supply | lv_state_vcc0_vdd1_iref1_v | 0.3303 | 0.2137 | 0.2583 |
| stress_supply | lv_state_vcc0_vdd1_iref0_v | 0.3303 | 0.2137 | 0.2583 |
| stress_supply | lv_state_vcc1_vdd1_iref1_v | 0.6162 | 0.5363 | 0.5156 |
| stress_supply | lv_vcc_first_v | 0.6460 | 0.7154 | 0.8201 |
| stress_supply | lv_vdd_first_v | 0.6178 | 0.5485 | 0.6026 |
| stress_supply | lv_lines_off_vdd0_v | 0.9159 | 1.2135 | 1.2198 |
| stress_supply | lv_lines_off_vdd1_v | 0.9159 | 1.2135 | 1.2198 |
| stress_supply | lv_terminal_max_v | 0.9159 | 1.2135 | 1.2198 |
| stress_supply | lv_limit_misses | 0 | 0 | 0 |
| stress_supply | lv_devices | 1 | 1 | 1 |
| rl | return_loss_db | 9.708 | 10.099 | 9.748 |
| rl | return_loss_5ghz_db | 9.708 | 10.099 | 9.748 |
| rl | worst_frequency_ghz | 5.000 | 5.000 | 5.000 |
| rl | resistance_dc_ohm | 92.44 | 94.55 | 113.00 |
| rl | pad_cap_5ghz_ff | 459.5 | 434.1 | 415.6 |
| rl | cpu_s | 2.2 | 8.3 | 3.0 |
| swing_dac | main_code0_ma | 3.4314 | 3.9088 | 4.1578 |
| swing_dac | main_nominal_ma | 5.7702 | 6.5753 | 7.0263 |
| swing_dac | main_code127_ma | 8.1504 | 9.3040 | 10.6227 |
| swing_dac | range_low | 0.5947 | 0.5945 | 0.5917 |
| swing_dac | range_high | 1.4125 | 1.4150 | 1.5119 |
| swing_dac | step_max_pct | 0.7064 | 0.6774 | 1.4730 |
| swing_dac | step_min_pct | 0.6222 | 0.6234 | 0.6202 |
| swing_dac | replica_ratio_error_pct | -1.1731 | -0.5739 | -2.9202 |
| swing_dac | replica_ratio_error_nominal_pct | -0.7079 | 0.1565 | 0.1572 |
| swing_dac | cpu_s | 10.3 | 42.0 | 14.9 |
| emph_dac | full_ratio_a | 0.9537 | 0.9794 | 0.9988 |
| emph_dac | full_ratio_b | 0.9537 | 0.9794 | 0.9988 |
| emph_dac | floor_ratio_a | 0.0254 | 0.0286 | 0.0248 |
| emph_dac | floor_ratio_b | 0.0254 | 0.0286 | 0.0248 |
| emph_dac | off_ratio_a | 0.0254 | 0.0311 | 0.0248 |
| emph_dac | off_ratio_b | 0.0254 | 0.0311 | 0.0248 |
| emph_dac | step_max_pct | 3.2416 | 3.2256 | 3.3193 |
| emph_dac | step_min_pct | 2.6201 | 2.6382 | 2.8814 |
| emph_dac | full_ratio_code0_pct | 3.0535 | 3.3783 | 3.3786 |
| emph_dac | full_ratio_code127_pct | -2.1846 | -2.3892 | -4.2289 |
| emph_dac | cpu_s | 20.2 | 79.8 | 30.9 |
| replica_cmp | trip_straight_mv | -3.00 | -1.00 | -1.00 |
| replica_cmp | trip_crossed_mv | -3.00 | -1.00 | -1.00 |
| replica_cmp | comparator_offset_mv | 0.00 | 0.00 | 0.00 |
| replica_cmp | divider_offset_mv | -3.00 | -1.00 | -1.00 |
| replica_cmp | mixed_band_mv | 0.00 | 0.00 | 0.00 |
| replica_cmp | resolution_mv | 2.00 | 2.00 | 2.00 |
| replica_cmp | cpu_s | 43.9 | 34.8 | 38.5 |
| replica | main_one_mv | 245.062 | 281.923 | 469.530 |
| replica | replica_one_mv | 254.793 | 286.101 | 457.281 |
| replica | replica_zero_mv | -254.793 | -286.101 | -457.281 |
| replica | reference_mv | 273.709 | 274.715 | 320.366 |
| replica | current_error_pct | 3.9708 | 1.4820 | -2.6088 |
| replica | replica_offset_pct | 0.0000 | 0.0000 | 0.0000 |
| replica | main_offset_pct | 0.0000 | 0.0000 | 0.0000 |
| replica | reference_over_replica_pct | 7.4241 | -3.9797 | -29.9411 |
| replica | cpu_s | 4.5 | 20.2 | 6.0 |
| cml_tree, earlier tree | bit_errors | 0 | 0 | 0 |
| cml_tree, earlier tree | bits_checked | 140 | 140 | 140 |
| cml_tree, earlier tree | latency_shift_bits | 0 | 0 | 0 |
| cml_tree, earlier tree | eye_phase_ps | 21.3 | 18.8 | 19.6 |
| cml_tree, earlier tree | swing_mvppd | 499.4 | 477.6 | 658.8 |
| cml_tree, earlier tree | rise_20_80_ps | 25.1 | 22.5 | 26.9 |
| cml_tree, earlier tree | fall_20_80_ps | 24.8 | 22.2 | 26.7 |
| cml_tree, earlier tree | edge_20_80_max_ps | 26.0 | 23.1 | 27.5 |
| cml_tree, earlier tree | icc_ma | 35.09 | 35.67 | 39.09 |
| cml_tree, earlier tree | npn_checked | 337 | 337 | 337 |
| cml_tree, earlier tree | npn_vce_max_v | 1.4781 | 1.3484 | 1.4400 |
| cml_tree, earlier tree | npn_vbc_internal_max_v | 0.4021 | 0.3381 | 0.4432 |
| cml_tree, earlier tree | npn_kit_warnings | 0 | 0 | 0 |
| cml_tree, earlier tree | lv_checked | 6 | 6 | 6 |
| cml_tree, earlier tree | lv_overstressed | 0 | 0 | 0 |
| cml_tree, earlier tree | cpu_s | 120.4 | 207.6 | 148.8 |
| cml_tree, earlier tree | cpu_s_per_ns | 6.61 | 11.41 | 8.18 |
| buffer_tt | swing_mvppd | 433.34 | 446.06 | 895.74 |
| buffer_tt | boost_db | 7.061 | 6.857 | 6.938 |
| buffer_tt | fundamental_fast_mv | 619.66 | 625.16 | 1278.12 |
| buffer_tt | fundamental_slow_mv | 274.84 | 283.90 | 574.97 |
| buffer_tt | stage1_first_bit_ratio | 0.786 | 0.784 | 0.720 |
| buffer_tt | prbs_peak_ratio | 2.592 | 2.542 | 2.386 |
| buffer_tt | supply_ma | 86.47 | 91.90 | 110.72 |
| buffer_tt | driver_pad_cap_ff | 250.8 | 217.3 | 199.7 |
| buffer_tt | simulated_ns | 69.70 | 69.70 | 69.70 |
| buffer_tt | cpu_s | 260.5 | 375.5 | 267.5 |
| cmos_tree, earlier tree | stream_errors | 0 | 0 | 0 |
| cmos_tree, earlier tree | bits_checked | 256 | 256 | 256 |
| cmos_tree, earlier tree | stream_glitches | 0 | 0 | 0 |
| cmos_tree, earlier tree | delay_min_ps | 341.246 | 221.657 | 194.906 |
| cmos_tree, earlier tree | delay_max_ps | 344.404 | 225.25 | 197.456 |
| cmos_tree, earlier tree | delay_32to16_min_ps | 464.292 | 304.457 | 299.1 |
| cmos_tree, earlier tree | delay_32to16_max_ps | 561.474 | 380.031 | 362.415 |
| cmos_tree, earlier tree | swing_min_mv | 237.884 | 274.31 | 342.727 |
| cmos_tree, earlier tree | swing_max_mv | 259.987 | 295.259 | 366.134 |
| cmos_tree, earlier tree | high_drop_max_mv | 27.8734 | 14.614 | 16.584 |
| cmos_tree, earlier tree | cross_offset_min_mv | 4.12335 | 4.72023 | 6.87127 |
| cmos_tree, earlier tree | cross_offset_max_mv | 27.2801 | 23.1195 | 27.533 |
| cmos_tree, earlier tree | lvl_nmos_max_v | 1.1757 | 1.15788 | 1.28158 |
| cmos_tree, earlier tree | lvl_npn_vce_max_v | 1.42943 | 1.31021 | 1.47803 |
| cmos_tree, earlier tree | lvl_npn_vbc_max_v | -0.336235 | -0.297522 | -0.287054 |
| cmos_tree, earlier tree | idd_ma | 0.620345 | 0.672769 | 0.788208 |
| cmos_tree, earlier tree | icc_ma | 4.16657 | 4.63545 | 4.78592 |
| cmos_tree, earlier tree | mos_count | 912 | 912 | 912 |
| cmos_tree, earlier tree | cpu_s | 330.868 | 350.055 | 383.033 |
| cmos_tree, earlier tree | cpu_per_ns_s | 9.93597 | 10.5122 | 11.5025 |
| stress_enable | lv_vmax_v | 1.14646 | 1.14364 | 1.26679 |
| stress_enable | lv_devices_over | 0 | 0 | 0 |
| stress_enable | bias_vce_max_v | 1.38742 | 1.24698 | 1.42073 |
| stress_enable | bias_vbc_max_v | 0.330819 | 0.361117 | 0.286412 |
| stress_enable | bias_vce_powerup_max_v | 1.54962 | 1.43808 | 1.52324 |
| stress_enable | lines_floating | 0 | 0 | 0 |
| stress_enable | ib_tree_v | 1.0233 | 0.910342 | 1.05693 |
| stress_enable | ib_tree_unit_ma | 0.808153 | 0.7984 | 0.976915 |
| stress_enable | ib_tree_error_pct | -3.40166 | -0.460016 | -3.46761 |
| stress_enable | ib_clk_v | 1.02524 | 0.911462 | 1.05861 |
| stress_enable | ib_clk_unit_ma | 0.816742 | 0.803465 | 0.984103 |
| stress_enable | ib_clk_error_pct | -2.37497 | 0.171445 | -2.75726 |
| stress_enable | ib_pre_v | 1.02419 | 0.908981 | 1.05712 |
| stress_enable | ib_pre_unit_ma | 0.812104 | 0.792248 | 0.977748 |
| stress_enable | ib_pre_error_pct | -2.92945 | -1.22708 | -3.38521 |
| stress_enable | imain_v | 1.0242 | 0.908985 | 1.05716 |
| stress_enable | imain_unit_ma | 0.812121 | 0.792265 | 0.977922 |
| stress_enable | imain_error_pct | -2.92743 | -1.22495 | -3.36802 |
| stress_enable | iemph_a_v | 1.02381 | 0.908788 | 1.05703 |
| stress_enable | iemph_a_unit_ma | 0.810387 | 0.791378 | 0.977337 |
| stress_enable | iemph_a_error_pct | -3.13462 | -1.33554 | -3.42589 |
| stress_enable | iemph_b_v | 1.02381 | 0.908789 | 1.05703 |
| stress_enable | iemph_b_unit_ma | 0.810391 | 0.79138 | 0.977339 |
| stress_enable | iemph_b_error_pct | -3.13417 | -1.33529 | -3.4257 |
| stress_enable | ibias3_v | 1.02395 | 0.908379 | 1.05638 |
| stress_enable | ibias3_unit_ma | 0.811006 | 0.789531 | 0.974581 |
| stress_enable | ibias3_error_pct | -3.0606 | -1.56583 | -3.69819 |
| stress_enable | ib_lvl_v | 0.616223 | 0.516551 | 0.515646 |
| stress_enable | ib_lvl_unit_ma | 0.817418 | 0.735712 | 0.833819 |
| stress_enable | ib_lvl_error_pct | -0.292376 | 0.410908 | 1.60527 |
| stress_enable | ibias4_v | 0.616224 | 0.516616 | 0.515647 |
| stress_enable | ibias4_unit_ma | 0.817422 | 0.735946 | 0.833822 |
| stress_enable | ibias4_error_pct | -0.291901 | 0.442843 | 1.60573 |
| stress_enable | iemph_a_floor_ratio | 0.1722 | 0.120313 | 0.0725067 |
| stress_enable | iemph_b_floor_ratio | 0.172199 | 0.120313 | 0.0725065 |
| stress_enable | line_ripple_mv | 0.0406874 | 0.0628833 | 0.0814499 |
| stress_enable | other_lines_en_shift_pct | 0.0435498 | 0.0402154 | 0.0919226 |
| stress_enable | iref_v | 1.21765 | 1.10565 | 1.34195 |
| stress_enable | bias_vcc_ma | 2.24521 | 2.13804 | 2.6007 |
| stress_enable | bias_vdd_ma | 0.399896 | 0.415256 | 0.417615 |
| stress_enable | bias_npn_warnings | 0 | 0 | 0 |
| stress_enable | lv_vmax_vcc_first_v | 1.14646 | 1.14364 | 1.26678 |
| stress_enable | lv_vmax_vdd_first_v | 1.14646 | 1.14364 | 1.26679 |
| stress_enable | lv_devices | 75 | 75 | 75 |
| stress_enable | cpu_seconds | 190.067 | 175.29 | 193.717 |

### Every printed figure of the reworked trees

These are the runs of commit 8634fe8 (schematic) under Reworked serialiser trees, with the bench's
own names. The cpu figures are again from a shared machine.

| Bench | Figure | ss_cold_fastpassives | ff_hot_lowsupply | ff_cold_slowpassives |
|---|---|---|---|---|
| cmos_tree | stream_errors | 0 | 0 | 0 |
| cmos_tree | bits_checked | 256 | 256 | 256 |
| cmos_tree | stream_glitches | 0 | 0 | 0 |
| cmos_tree | clock_312_delay_min_ps | 211.218 | 147.652 | 129.705 |
| cmos_tree | clock_312_delay_max_ps | 212.16 | 151.478 | 131.72 |
| cmos_tree | clock_625_delay_min_ps | 210.55 | 148.023 | 129.991 |
| cmos_tree | clock_625_delay_max_ps | 211.834 | 151.365 | 131.768 |
| cmos_tree | delay_32to16_rise_min_ps | 216.368 | 131.013 | 111.945 |
| cmos_tree | delay_32to16_rise_max_ps | 219.856 | 139.003 | 117.864 |
| cmos_tree | delay_32to16_fall_min_ps | 253.897 | 147.329 | 128.425 |
| cmos_tree | delay_32to16_fall_max_ps | 258.962 | 153.794 | 133.405 |
| cmos_tree | delay_16to8_min_ps | 407.226 | 267.366 | 230.15 |
| cmos_tree | delay_16to8_max_ps | 510.166 | 330.956 | 285.028 |
| cmos_tree | edge_16to8_rise_ps | 61.2101 | 46.5896 | 37.3458 |
| cmos_tree | edge_16to8_fall_ps | 96.1242 | 70.1657 | 57.1391 |
| cmos_tree | delay_min_ps | 465.25 | 310.162 | 270.347 |
| cmos_tree | delay_max_ps | 467.798 | 312.929 | 272.287 |
| cmos_tree | setup_word_to_32_ps | 1211.19 | 1151.14 | 1131.44 |
| cmos_tree | hold_word_to_32_ps | 1987.97 | 2048.31 | 2068.03 |
| cmos_tree | setup_32_to_16_ps | 539.975 | 649.212 | 668.308 |
| cmos_tree | hold_32_to_16_ps | 1016.56 | 930.786 | 911.574 |
| cmos_tree | setup_16_to_84_ps | 354.276 | 506.386 | 546.42 |
| cmos_tree | hold_16_to_84_ps | 443.174 | 290.847 | 251.627 |
| cmos_tree | swing_min_mv | 250.935 | 277.34 | 345.286 |
| cmos_tree | swing_max_mv | 251.353 | 277.727 | 345.836 |
| cmos_tree | high_drop_max_mv | 12.3644 | 14.1341 | 16.9374 |
| cmos_tree | cross_offset_min_mv | 7.04864 | 23.6281 | 29.3307 |
| cmos_tree | cross_offset_max_mv | 14.1737 | 30.2974 | 35.4976 |
| cmos_tree | lvl_nmos_max_v | 1.17567 | 1.15761 | 1.28111 |
| cmos_tree | lvl_npn_vce_max_v | 1.42395 | 1.31183 | 1.4787 |
| cmos_tree | lvl_npn_vbc_max_v | -0.354222 | -0.319411 | -0.306707 |
| cmos_tree | npn_checked | 297 | 297 | 297 |
| cmos_tree | npn_vce_max_v | 1.45168 | 1.34109 | 1.4787 |
| cmos_tree | npn_vbc_internal_max_v | 0.375164 | 0.323727 | 0.39627 |
| cmos_tree | npn_kit_warnings | 0 | 0 | 0 |
| cmos_tree | lv_checked | 954 | 954 | 954 |
| cmos_tree | lv_overstressed | 0 | 0 | 0 |
| cmos_tree | idd_ma | 0.784731 | 0.853301 | 0.99785 |
| cmos_tree | icc_ma | 4.03558 | 4.4153 | 4.58535 |
| cmos_tree | mos_count | 924 | 924 | 924 |
| cmos_tree | cpu_s | 264.837 | 590.546 | 227.624 |
| cmos_tree | cpu_per_ns_s | 7.95307 | 17.7341 | 6.83557 |
| cml_tree | bit_errors | 0 | 0 | 0 |
| cml_tree | bits_checked | 140 | 140 | 140 |
| cml_tree | latency_shift_bits | 0 | 0 | 0 |
| cml_tree | eye_phase_ps | 23.5 | 20.7 | 21.3 |
| cml_tree | swing_mvppd | 499.6 | 478.7 | 659.4 |
| cml_tree | rise_20_80_ps | 25.9 | 23.1 | 27.3 |
| cml_tree | fall_20_80_ps | 25.7 | 23.0 | 27.3 |
| cml_tree | edge_20_80_max_ps | 26.6 | 23.8 | 27.8 |
| cml_tree | icc_ma | 28.99 | 29.64 | 32.62 |
| cml_tree | setup_16_to_84_ps | 289.6 | 289.0 | 289.2 |
| cml_tree | hold_16_to_84_ps | 222.8 | 224.4 | 224.2 |
| cml_tree | setup_84_to_42_ps | 173.7 | 176.5 | 175.8 |
| cml_tree | hold_84_to_42_ps | 225.6 | 222.9 | 223.9 |
| cml_tree | setup_42_to_21_ps | 82.4 | 84.4 | 84.4 |
| cml_tree | hold_42_to_21_ps | 116.9 | 114.9 | 114.9 |
| cml_tree | npn_checked | 463 | 463 | 463 |
| cml_tree | npn_vce_max_v | 1.4692 | 1.3544 | 1.4725 |
| cml_tree | npn_vbc_internal_max_v | 0.4095 | 0.3466 | 0.5004 |
| cml_tree | npn_kit_warnings | 0 | 0 | 0 |
| cml_tree | lv_checked | 74 | 74 | 74 |
| cml_tree | lv_overstressed | 0 | 0 | 0 |
| cml_tree | cpu_s | 111.9 | 105.5 | 76.1 |
| cml_tree | cpu_s_per_ns | 6.02 | 5.67 | 4.09 |


## What failed

On commit 6ac552c every bench ran through at every crossing and exited with 0 (rl and replica hold
no check of their own on the figures below). Two limits are missed:

- rl at ss_cold_fastpassives (9.708 dB) and ff_cold_slowpassives (9.748 dB) misses the
  specification's 10 dB of return loss, both at 5 GHz with 459.5 fF and 415.6 fF per pad. The row
  is open at the locked corners as well (8.342 dB at ss_hot).
- replica misses the 0.5% current match that the design review asks for at all three crossings
  (+3.97%, +1.48% and -2.61%). At ff_cold_slowpassives the reference drop sits 29.9% below the
  replica output, so the loop would have to move the swing code far from 64.

Four runs work and miss nothing they are held to, but stand out:

- swing_dac at ff_cold_slowpassives gives 10.623 mA at code 127, 1.51 times code 64 against 1.41
  and 1.42 at the other two crossings, and its largest carry step is 1.47% against 0.71% at most
  there. At code 127 each of the three stage 2 main tails carries about 3.54 mA, above the 3.5 mA
  ICmax of one npn13G2. Code 127 is outside the logic's swing window (24 to 104).
- buffer_tt reads an uncalibrated swing of 433.34 mVppd at ss_cold_fastpassives and 895.74 mVppd
  at ff_cold_slowpassives, against the 600 mVppd target. The swing bench would say whether
  calibration brings both into 540 to 660 mVppd, and it was not run.
- emph_dac at ff_hot_lowsupply gives a little more emphasis current with en low (0.031 of the main
  tail) than at code 0 (0.029). The other crossings read the same floor both ways.
- stress_enable at ss_cold_fastpassives reaches 1.5496 V of Vce on a bias_gen npn through power-up,
  51 mV under the kit's 1.6 V, on the floor path devices while vcc comes up last.

On the reworked trees of commit 8634fe8, cmos_tree passes at every crossing, and every margin row
is met. cml_tree fails at ff_cold_slowpassives, where the input pair of its tx_predriver load
reaches 0.5004 V of internal Vbc against the bench's 0.5 V, with every bit right. The locked corners
never put a fast npn13G2 with slow passives, and at this crossing the stage 1 tail current and the
rppd loads are both at their high end (see the note on the stage 1 input pair past 0.5 V of internal
Vbc at fast npn with slow passives).

## Earlier runs

The first set of these runs, on commit 9297361, found two failures. cml_tree failed its own 0.5 V
internal Vbc check at ss_cold_fastpassives (0.5614 V in xt.xf.xs.xq6), because the resistive-shift
clk_ef took its clock level from a fixed current through rppd loads. The follower clk_ef of commit
ca941a5 mended that (0.4079 V), but its cml_tree run at ff_hot_lowsupply stopped on "timestep too
small" at 0.31 ns. That stop was numerical and the bench now integrates with Gear (see the note on
the CML clock follower). buffer_tt stopped on "timestep too small" at 39.7 ns at ff_hot_lowsupply,
in xsel.xq5 of the cml_sel ahead of stage 1, with the resistive-shift clk_ef feeding that selector's
clock. With the follower clk_ef it ran through on commit 3764034, but it stopped again on commit
6ac552c, with the bias_gen change, at the same instant in a stage 2 device, until the bench moved to
Gear integration (above).

## What was not run

- lane, model, swing, buffer and stress_stage4 were not run at any crossing. They are the long
  benches, and the requirement asks for each block's shortest bench.
- channel was not run, because it holds no kit device.
- No crossing was run with mismatch samples, and none at typical MOS with the passives or the
  npn13G2 alone at a corner.
