# Crossed corners

The four locked corners move every device family of the kit together: ss goes with wcs resistors,
capacitors and npn13G2, ff with bcs, and tt with typ. The specification allows more than that. Both
supplies may sit anywhere within ±5% and the junction anywhere from 0 to 100 °C, and the kit gives
rppd, cap_cmim and npn13G2 their own corners, which need not follow the MOS process. Before the
corners count as closed, we ran the short benches of each block once at three crossings that the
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

`signoff sim` runs only the locked corners, so each crossing got a header written exactly like the
one that `signoff sim` writes for a locked corner. We read that header and the environment of a
command bench from a run of stress_supply at ff_cold and at ss_cold. The header is a title line, the
sections of `cornerMOSlv.lib`, `cornerMOShv.lib`, `cornerRES.lib`, `cornerCAP.lib`, `cornerHBT.lib`
and `cornerDIO.lib`, the bondpad library, `.option seed=1`, `.temp` and the two supply parameters.
The diode section follows the MOS process, as in the locked headers. For example, ff_hot_lowsupply:

```
* ff_hot_lowsupply
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 100
.param vdd=1.14
.param vcc=2.375
```

Each bench's cell netlist was put together the way signoff puts it together (the bench's cells from
`cells/`, without comments or blank lines, each under its own name). The bench command then ran
from the project root with the variables that signoff sets for a command bench: `SIGNOFF_HEADER`,
`SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_CORNER` (the crossing's name), `SIGNOFF_PROCESS`,
`SIGNOFF_RES`, `SIGNOFF_CAP`, `SIGNOFF_HBT`, `SIGNOFF_TEMP`, `SIGNOFF_VDD`, `SIGNOFF_VCC`, an empty
`SIGNOFF_SEED`, `PDK`, `PDK_ROOT` and `SPICE_USERINIT_DIR` on a copy of signoff's start-up file. The
pad bench is a deck, so its run deck was assembled as signoff assembles one: header, cells, the
deck's body and the supply parameters. To check the set-up, the same runner was given the ss_cold
sections and reproduced signoff's own ss_cold figures exactly (pad 210.435 fF, stress_supply
0.9245 V).

Each run was made once, with one ngspice thread, on the circuits and benches of commit 9297361.

## Results

Every figure below is from the schematic (no block is drawn yet) and was printed on 2026-12-21 by
`build/venv/bin/python benches/BENCH.py` (for pad, ngspice on the assembled `benches/pad.sp`) with
the crossing's header and cells as above. A limit is the specification's where the project holds a
row on the figure. Where there is none, the last column gives the bench's own check or the design
target recorded for the block, and says so.

| Bench | Crossing | Figures | Pass, or the limit missed |
|---|---|---|---|
| pad | ss_cold_fastpassives | pad capacitance 206.4 fF | pass (at least 200 fF) |
| pad | ff_hot_lowsupply | 213.3 fF | pass |
| pad | ff_cold_slowpassives | 207.1 fF | pass |
| stress_supply | ss_cold_fastpassives | largest lv terminal voltage 0.9159 V, 0 devices past it | pass (at most 1.32 V, which CI holds at ff_cold only) |
| stress_supply | ff_hot_lowsupply | 1.2135 V, 0 devices past it | pass |
| stress_supply | ff_cold_slowpassives | 1.2198 V, 0 devices past it | pass |
| rl | ss_cold_fastpassives | worst return loss 9.709 dB at 5 GHz, 92.44 Ω at DC, 459.5 fF per pad at 5 GHz | missed, at least 10 dB (row open) |
| rl | ff_hot_lowsupply | 10.098 dB at 5 GHz, 94.54 Ω, 434.2 fF | pass |
| rl | ff_cold_slowpassives | 9.740 dB at 5 GHz, 112.98 Ω, 416.0 fF | missed, at least 10 dB (row open) |
| swing_dac | ss_cold_fastpassives | main tail 3.430, 5.767, 8.146 mA at codes 0, 64, 127 (0.595 to 1.413 of code 64), carry steps 0.62 to 0.71%, main over eight replica tails -1.17% worst and -0.71% at code 64 | works, no row |
| swing_dac | ff_hot_lowsupply | 3.909, 6.575, 9.303 mA (0.595 to 1.415), 0.62 to 0.68%, -0.57% and +0.16% | works, no row |
| swing_dac | ff_cold_slowpassives | 4.158, 7.026, 10.621 mA (0.592 to 1.512), 0.62 to 1.47%, -2.92% and +0.16% | works, no row; top of range and largest step out of line (below) |
| emph_dac | ss_cold_fastpassives | full scale 0.967 and floor 0.036 of the main tail on both paths, same floor with en low, carry steps 2.70 to 3.24%, full scale at swing codes 0 and 127 +3.0% and -2.1% against code 64 | works, no row |
| emph_dac | ff_hot_lowsupply | 0.994 and 0.041, 0.043 with en low, 2.73 to 3.23%, +3.3% and -2.3% | works, no row |
| emph_dac | ff_cold_slowpassives | 1.014 and 0.038, 0.038 with en low, 2.93 to 3.33%, +3.3% and -3.1% | works, no row |
| replica_cmp | ss_cold_fastpassives | trip -3 mV straight and crossed, comparator offset 0 mV, divider offset -3 mV, no mixed band, 2 mV steps, nominal devices | works, no row |
| replica_cmp | ff_hot_lowsupply | -1 and -1 mV, 0 mV, -1 mV | works, no row |
| replica_cmp | ff_cold_slowpassives | -1 and -1 mV, 0 mV, -1 mV | works, no row |
| replica | ss_cold_fastpassives | replica against main output current +3.23%, replica offset -0.025%, reference drop 274.2 mV, reference over replica +7.07% | works; misses the 0.5% current match of the design review |
| replica | ff_hot_lowsupply | +0.42%, -0.022%, 275.9 mV, -4.23% | works, within 0.5% |
| replica | ff_cold_slowpassives | -3.90%, -0.016%, 319.9 mV, -30.59% | works; misses the 0.5% current match |
| cml_tree | ss_cold_fastpassives | 0 errors in 140 bits, 499.2 mVppd, 20 to 80% edges 26.1 ps at most, 31.96 mA, largest npn Vce 1.3821 V, largest internal Vbc 0.5614 V (xt.xf.xs.xq6), 0 kit warnings | failed, bench exits 1 on its own 0.5 V internal Vbc check |
| cml_tree | ff_hot_lowsupply | 0 in 140, 472.0 mVppd, 24.1 ps, 31.12 mA, 1.4122 V, 0.4837 V, 0 warnings | pass |
| cml_tree | ff_cold_slowpassives | 0 in 140, 662.7 mVppd, 26.5 ps, 36.17 mA, 1.2632 V, 0.4682 V, 0 warnings | pass |
| buffer_tt | ss_cold_fastpassives | uncalibrated swing 437.66 mVppd, boost 7.010 dB, stage 1 first bit 0.786, PRBS7 peak 2.565 of half the swing, 85.52 mA from vcc, 250.7 fF at the driver side of each pad | works, no row on these figures |
| buffer_tt | ff_hot_lowsupply | no figure | failed, ngspice stopped on "timestep too small" at 39.7 ns in the cml_sel ahead of stage 1 (xsel.xq5) |
| buffer_tt | ff_cold_slowpassives | 914.21 mVppd, 6.794 dB, 0.721, 2.340, 109.90 mA, 199.8 fF | works, no row on these figures |
| cmos_tree | ss_cold_fastpassives | 0 errors in 256 bits, 0 glitches, delay 341.3 to 344.4 ps, 32:16 delay 464.3 to 561.5 ps, swing 237.7 to 259.7 mV, high level 28.2 mV under vcc at most, crossing offset 4.4 to 27.6 mV, lvl_up NMOS 1.1757 V, lvl_up npn Vce 1.4295 V and Vbc -0.340 V, 0.620 mA from vdd, 4.165 mA from vcc | pass (the bench's own error and glitch check; lvl_up devices within 1.32 V and 1.6 V) |
| cmos_tree | ff_hot_lowsupply | 0 in 256, 0 glitches, 221.7 to 225.3 ps, 304.5 to 380.0 ps, 273.9 to 294.9 mV, 15.4 mV, 5.4 to 23.8 mV, 1.1579 V, 1.3103 V and -0.303 V, 0.673 mA, 4.635 mA | pass |
| cmos_tree | ff_cold_slowpassives | 0 in 256, 0 glitches, 194.9 to 197.5 ps, 299.1 to 362.4 ps, 342.3 to 365.7 mV, 17.4 mV, 7.5 to 28.2 mV, 1.2816 V, 1.4780 V and -0.288 V, 0.788 mA, 4.786 mA | pass; lvl_up NMOS 1.2816 V is 38 mV under the 1.32 V that the lane holds sg13_lv devices to |
| stress_enable | ff_cold_slowpassives | largest sg13_lv terminal voltage 1.2667 V (xb.xmenp) with either supply first, 0 devices past 1.32 V, bias_gen npn Vce 1.4747 V at most, no floating line, line unit currents -3.7 to +1.6% off nominal, 56 kit npn warnings logged | pass (at most 1.32 V, which CI holds at ff_cold only) |

A block is taken to work when its bench exits with 0. Every run exited with 0 except cml_tree at
ss_cold_fastpassives, which fails its own device check, and buffer_tt at ff_hot_lowsupply, which
stopped in ngspice (both below).

### Every printed figure

The table holds every figure that each run printed, under the bench's own names. The cpu_s figures
are from a machine shared with other runs.

| Bench | Figure | ss_cold_fastpassives | ff_hot_lowsupply | ff_cold_slowpassives |
|---|---|---|---|---|
| pad | ylow_im | 0.006485 | 0.006702 | 0.006507 |
| pad | yhigh_im | 0.006598 | 0.006854 | 0.006645 |
| pad | cpad_low_ff | 206.4 | 213.3 | 207.1 |
| pad | cpad_high_ff | 210 | 218.2 | 211.5 |
| pad | cpad_ff | 206.4 | 213.3 | 207.1 |
| stress_supply | lv_state_vcc1_vdd0_iref0_v | 0.5240 | 0.6362 | 0.7069 |
| stress_supply | lv_state_vcc1_vdd1_iref0_v | 0.5378 | 0.6770 | 0.7679 |
| stress_supply | lv_state_vcc0_vdd1_iref1_v | 0.3303 | 0.2137 | 0.2583 |
| stress_supply | lv_state_vcc0_vdd1_iref0_v | 0.3303 | 0.2137 | 0.2583 |
| stress_supply | lv_state_vcc1_vdd1_iref1_v | 0.6161 | 0.5361 | 0.5156 |
| stress_supply | lv_vcc_first_v | 0.6453 | 0.7174 | 0.8201 |
| stress_supply | lv_vdd_first_v | 0.6367 | 0.5410 | 0.5474 |
| stress_supply | lv_lines_off_vdd0_v | 0.9159 | 1.2135 | 1.2198 |
| stress_supply | lv_lines_off_vdd1_v | 0.9159 | 1.2135 | 1.2198 |
| stress_supply | lv_terminal_max_v | 0.9159 | 1.2135 | 1.2198 |
| stress_supply | lv_limit_misses | 0 | 0 | 0 |
| stress_supply | lv_devices | 1 | 1 | 1 |
| rl | return_loss_db | 9.709 | 10.098 | 9.740 |
| rl | return_loss_5ghz_db | 9.709 | 10.098 | 9.740 |
| rl | worst_frequency_ghz | 5.000 | 5.000 | 5.000 |
| rl | resistance_dc_ohm | 92.44 | 94.54 | 112.98 |
| rl | pad_cap_5ghz_ff | 459.5 | 434.2 | 416.0 |
| rl | cpu_s | 2.7 | 5.8 | 2.9 |
| swing_dac | main_code0_ma | 3.4297 | 3.9085 | 4.1575 |
| swing_dac | main_nominal_ma | 5.7673 | 6.5747 | 7.0259 |
| swing_dac | main_code127_ma | 8.1461 | 9.3031 | 10.6214 |
| swing_dac | range_low | 0.5947 | 0.5945 | 0.5917 |
| swing_dac | range_high | 1.4125 | 1.4150 | 1.5118 |
| swing_dac | step_max_pct | 0.7064 | 0.6773 | 1.4717 |
| swing_dac | step_min_pct | 0.6221 | 0.6234 | 0.6201 |
| swing_dac | replica_ratio_error_pct | -1.1704 | -0.5742 | -2.9165 |
| swing_dac | replica_ratio_error_nominal_pct | -0.7078 | 0.1562 | 0.1571 |
| swing_dac | cpu_s | 12.1 | 30.1 | 15.1 |
| emph_dac | full_ratio_a | 0.9670 | 0.9944 | 1.0143 |
| emph_dac | full_ratio_b | 0.9670 | 0.9944 | 1.0143 |
| emph_dac | floor_ratio_a | 0.0364 | 0.0407 | 0.0379 |
| emph_dac | floor_ratio_b | 0.0364 | 0.0407 | 0.0379 |
| emph_dac | off_ratio_a | 0.0364 | 0.0433 | 0.0379 |
| emph_dac | off_ratio_b | 0.0364 | 0.0433 | 0.0379 |
| emph_dac | step_max_pct | 3.2440 | 3.2290 | 3.3331 |
| emph_dac | step_min_pct | 2.6975 | 2.7278 | 2.9310 |
| emph_dac | full_ratio_code0_pct | 3.0049 | 3.3461 | 3.2956 |
| emph_dac | full_ratio_code127_pct | -2.1303 | -2.3392 | -3.1071 |
| emph_dac | cpu_s | 21.1 | 62.0 | 32.3 |
| replica_cmp | trip_straight_mv | -3.00 | -1.00 | -1.00 |
| replica_cmp | trip_crossed_mv | -3.00 | -1.00 | -1.00 |
| replica_cmp | comparator_offset_mv | 0.00 | 0.00 | 0.00 |
| replica_cmp | divider_offset_mv | -3.00 | -1.00 | -1.00 |
| replica_cmp | mixed_band_mv | 0.00 | 0.00 | 0.00 |
| replica_cmp | resolution_mv | 2.00 | 2.00 | 2.00 |
| replica_cmp | cpu_s | 39.0 | 37.1 | 38.9 |
| replica | main_one_mv | 248.050 | 286.930 | 479.690 |
| replica | replica_one_mv | 256.074 | 288.142 | 460.973 |
| replica | replica_zero_mv | -256.202 | -288.269 | -461.120 |
| replica | reference_mv | 274.175 | 275.940 | 319.948 |
| replica | current_error_pct | 3.2348 | 0.4224 | -3.9019 |
| replica | replica_offset_pct | -0.0250 | -0.0220 | -0.0159 |
| replica | main_offset_pct | 0.0000 | 0.0000 | 0.0000 |
| replica | reference_over_replica_pct | 7.0687 | -4.2347 | -30.5929 |
| replica | cpu_s | 3.0 | 13.2 | 4.5 |
| cml_tree | bit_errors | 0 | 0 | 0 |
| cml_tree | bits_checked | 140 | 140 | 140 |
| cml_tree | latency_shift_bits | 0 | 0 | 0 |
| cml_tree | eye_phase_ps | 28.8 | 25.2 | 27.3 |
| cml_tree | swing_mvppd | 499.2 | 472.0 | 662.7 |
| cml_tree | rise_20_80_ps | 25.3 | 22.9 | 26.1 |
| cml_tree | fall_20_80_ps | 24.7 | 22.0 | 25.9 |
| cml_tree | edge_20_80_max_ps | 26.1 | 24.1 | 26.5 |
| cml_tree | icc_ma | 31.96 | 31.12 | 36.17 |
| cml_tree | npn_checked | 337 | 337 | 337 |
| cml_tree | npn_vce_max_v | 1.3821 | 1.4122 | 1.2632 |
| cml_tree | npn_vbc_internal_max_v | 0.5614 | 0.4837 | 0.4682 |
| cml_tree | npn_kit_warnings | 0 | 0 | 0 |
| cml_tree | cpu_s | 145.6 | 186.8 | 193.7 |
| cml_tree | cpu_s_per_ns | 8.00 | 10.27 | 10.64 |
| buffer_tt | (run) |  | stopped, no figure |  |
| buffer_tt | swing_mvppd | 437.66 |  | 914.21 |
| buffer_tt | boost_db | 7.010 |  | 6.794 |
| buffer_tt | fundamental_fast_mv | 622.11 |  | 1282.58 |
| buffer_tt | fundamental_slow_mv | 277.56 |  | 586.64 |
| buffer_tt | stage1_first_bit_ratio | 0.786 |  | 0.721 |
| buffer_tt | prbs_peak_ratio | 2.565 |  | 2.340 |
| buffer_tt | supply_ma | 85.52 |  | 109.90 |
| buffer_tt | driver_pad_cap_ff | 250.7 |  | 199.8 |
| buffer_tt | simulated_ns | 69.70 |  | 69.70 |
| buffer_tt | cpu_s | 196.9 |  | 193.7 |
| cmos_tree | stream_errors | 0 | 0 | 0 |
| cmos_tree | bits_checked | 256 | 256 | 256 |
| cmos_tree | stream_glitches | 0 | 0 | 0 |
| cmos_tree | delay_min_ps | 341.251 | 221.657 | 194.91 |
| cmos_tree | delay_max_ps | 344.409 | 225.25 | 197.458 |
| cmos_tree | delay_32to16_min_ps | 464.292 | 304.457 | 299.1 |
| cmos_tree | delay_32to16_max_ps | 561.474 | 380.031 | 362.415 |
| cmos_tree | swing_min_mv | 237.652 | 273.927 | 342.304 |
| cmos_tree | swing_max_mv | 259.742 | 294.862 | 365.706 |
| cmos_tree | high_drop_max_mv | 28.2032 | 15.3901 | 17.4202 |
| cmos_tree | cross_offset_min_mv | 4.41918 | 5.38972 | 7.51147 |
| cmos_tree | cross_offset_max_mv | 27.5652 | 23.7928 | 28.1783 |
| cmos_tree | lvl_nmos_max_v | 1.1757 | 1.15788 | 1.28158 |
| cmos_tree | lvl_npn_vce_max_v | 1.42945 | 1.31026 | 1.47803 |
| cmos_tree | lvl_npn_vbc_max_v | -0.339574 | -0.303119 | -0.28841 |
| cmos_tree | idd_ma | 0.620344 | 0.672768 | 0.788207 |
| cmos_tree | icc_ma | 4.16477 | 4.63511 | 4.78572 |
| cmos_tree | mos_count | 912 | 912 | 912 |
| cmos_tree | cpu_s | 281.884 | 309.667 | 284.839 |
| cmos_tree | cpu_per_ns_s | 8.46497 | 9.29932 | 8.55372 |
| stress_enable | lv_vmax_v |  |  | 1.26673 |
| stress_enable | lv_devices_over |  |  | 0 |
| stress_enable | bias_vce_max_v |  |  | 1.47473 |
| stress_enable | bias_vbc_max_v |  |  | 0.0966296 |
| stress_enable | lines_floating |  |  | 0 |
| stress_enable | ib_tree_v |  |  | 1.05689 |
| stress_enable | ib_tree_unit_ma |  |  | 0.976742 |
| stress_enable | ib_tree_error_pct |  |  | -3.48468 |
| stress_enable | ib_clk_v |  |  | 1.05778 |
| stress_enable | ib_clk_unit_ma |  |  | 0.980548 |
| stress_enable | ib_clk_error_pct |  |  | -3.10857 |
| stress_enable | ib_pre_v |  |  | 1.05708 |
| stress_enable | ib_pre_unit_ma |  |  | 0.977544 |
| stress_enable | ib_pre_error_pct |  |  | -3.40538 |
| stress_enable | imain_v |  |  | 1.05682 |
| stress_enable | imain_unit_ma |  |  | 0.976451 |
| stress_enable | imain_error_pct |  |  | -3.51344 |
| stress_enable | iemph_a_v |  |  | 1.05689 |
| stress_enable | iemph_a_unit_ma |  |  | 0.976758 |
| stress_enable | iemph_a_error_pct |  |  | -3.48311 |
| stress_enable | iemph_b_v |  |  | 1.05689 |
| stress_enable | iemph_b_unit_ma |  |  | 0.97676 |
| stress_enable | iemph_b_error_pct |  |  | -3.48292 |
| stress_enable | ibias3_v |  |  | 1.05635 |
| stress_enable | ibias3_unit_ma |  |  | 0.974421 |
| stress_enable | ibias3_error_pct |  |  | -3.71398 |
| stress_enable | ib_lvl_v |  |  | 0.515637 |
| stress_enable | ib_lvl_unit_ma |  |  | 0.833773 |
| stress_enable | ib_lvl_error_pct |  |  | 1.59975 |
| stress_enable | ibias4_v |  |  | 0.515638 |
| stress_enable | ibias4_unit_ma |  |  | 0.833777 |
| stress_enable | ibias4_error_pct |  |  | 1.60018 |
| stress_enable | iemph_a_floor_ratio |  |  | 0.0718744 |
| stress_enable | iemph_b_floor_ratio |  |  | 0.0718742 |
| stress_enable | line_ripple_mv |  |  | 0.0789489 |
| stress_enable | other_lines_en_shift_pct |  |  | 0.0938496 |
| stress_enable | iref_v |  |  | 1.34907 |
| stress_enable | bias_vcc_ma |  |  | 2.60113 |
| stress_enable | bias_vdd_ma |  |  | 0.417592 |
| stress_enable | bias_npn_warnings |  |  | 56 |
| stress_enable | lv_vmax_vcc_first_v |  |  | 1.26673 |
| stress_enable | lv_vmax_vdd_first_v |  |  | 1.26673 |
| stress_enable | lv_devices |  |  | 73 |
| stress_enable | cpu_seconds |  |  | 131.004 |

## What failed

- cml_tree at ss_cold_fastpassives. The tree serialises without error (0 in 140 bits), but the
  internal base-collector voltage of xt.xf.xs.xq6 reaches 0.5614 V against the bench's own limit of
  0.5 V, so the bench exits with 1. The other two crossings read 0.4837 V and 0.4682 V. This is
  mended by the clk_ef of the next section.
- buffer_tt at ff_hot_lowsupply. ngspice stopped on "timestep too small" at 39.7 ns, the third edge
  of the 100 Mb/s 1010, in xsel.xq5 of the cml_sel ahead of stage 1, so the bench printed no figure.
  A run that stops is a failure, not a pass. The stress_stage4 bench stops the same way at ss_hot,
  at the first 100 Mb/s edge.
- rl at ss_cold_fastpassives (9.709 dB) and ff_cold_slowpassives (9.740 dB) misses the
  specification's 10 dB of return loss, both at 5 GHz with 459.5 fF and 416.0 fF per pad. The row
  is open at the locked corners as well, with 8.34 dB recorded at ss_hot.
- replica at ss_cold_fastpassives (+3.23%) and ff_cold_slowpassives (-3.90%) misses the 0.5% current
  match that the design review asks for, by more than at the three locked corners where the bench
  has run (-0.70% at tt, +1.13% at ss_cold, -2.72% at ff_cold). At ff_cold_slowpassives the
  reference drop sits 30.6% below the replica output, so the loop would have to move the swing code
  far from 64.

Four runs work and miss nothing they are held to, but stand out:

- swing_dac at ff_cold_slowpassives gives 10.621 mA at code 127, 1.51 times code 64 against 1.41
  and 1.42 at the other two crossings, and its largest carry step is 1.47% against 0.71% at most
  there. At code 127 each of the three stage 2 main tails carries about 3.54 mA, above the 3.5 mA
  ICmax of one npn13G2. Code 127 is outside the logic's swing window (24 to 104).
- buffer_tt reads an uncalibrated swing of 437.66 mVppd at ss_cold_fastpassives and 914.21 mVppd at
  ff_cold_slowpassives, 0.73 and 1.52 times the 600 mVppd target (604 mVppd at tt). The swing bench
  would say whether calibration brings both into 540 to 660 mVppd, and it was not run.
- emph_dac at ff_hot_lowsupply gives a little more emphasis current with en low (0.043 of the main
  tail) than at code 0 (0.041). The other crossings read the same floor both ways.
- stress_enable at ff_cold_slowpassives logs 56 kit warnings on bias_gen's npn13G2, although the bench
  exits with 0 and holds no row on the count. Their count at the locked corners is not recorded.

## cml_tree after the clk_ef change

The failing device is the clock pair of the last selector. Its internal Vbc is set by how far the
clock's high level sits below vcc, and the old clk_ef took that drop from a tail of fixed current
through rppd loads. With fast passives the loads were 10% low, so the clock sat about 60 mV higher
than at ss_cold while the npn13G2 stayed slow. The clk_ef that now gives each clock input its own
emitter follower mirrors its NMOS tail from a current that flows through rppd from vcc, so the drop
follows the ratio of two rppd and no longer the resistor corner (see the note on the CML clock
follower). The crossing was run again in the same way as above, on commit ca941a5, with the cells
that the bench lists (cml_latch, cml_sel, clk_ef, tx_predriver, bias_gen).

| Bench | Crossing | Figures | Pass, or the limit missed |
|---|---|---|---|
| cml_tree | ss_cold_fastpassives | 0 errors in 140 bits, 499.8 mVppd, 20 to 80% edges 25.5 ps at most, 35.11 mA, largest npn Vce 1.4893 V (xt.xck5.xq1), largest internal Vbc 0.4079 V (xt.xf.xs.xq6), 0 kit warnings, 0 of 6 sg13_lv devices past 1.32 V, 178.8 CPU-s | pass |
| cml_tree | ff_cold_slowpassives | 0 errors in 140 bits, 659.0 mVppd, 26.7 ps, 39.08 mA, largest npn Vce 1.4385 V (xt.xck5.xqfn), largest internal Vbc 0.4423 V (xt.xf.xs.xq2), 0 kit warnings, 0 of 6 sg13_lv devices past 1.32 V, 152.9 CPU-s | pass |
| cml_tree | ff_hot_lowsupply | no figure | failed, ngspice stopped on "timestep too small" at 0.31 ns, the end of the bench's supply ramp, in xt.xck2.xq1 (a clk_ef pair device) |

The same bench at the locked corners on this clk_ef, from `signoff sim signoff/lane.toml cml_tree
--corner C`, for comparison: largest internal Vbc 0.4517 V at ss_cold, 0.4022 V at tt and 0.3613 V at
ff_cold. The crossing is now milder than ss_cold. At ff_hot_lowsupply, where the old clk_ef passed
(0.4837 V), the new one stops the run at the end of the supply ramp, so that crossing is open again.
Its cause was not looked into yet. No other bench was run again at any crossing.

## What was not run

- lane, model, swing, buffer and stress_stage4 were not run at any crossing. They are the long
  benches, left out to keep within the time set for this work.
- stress_enable, bias_gen's own bench, ran at ff_cold_slowpassives only, the crossing closest to the
  ff_cold corner at which CI holds its row. It was not run at the other two crossings for lack of time.
- channel was not run, because it holds no kit device.
- No crossing was run with mismatch samples, and none at typical MOS with the passives or the
  npn13G2 alone at a corner.
