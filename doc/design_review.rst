Design review record
====================

The plan of the lane was reviewed before design work by reviewers who had no part in it. Each finding
below is a case that was worked through the plan and failed, with the fix taken and the test or run that
now covers it. Where the covering part is not built yet, the finding stands in ``signoff/pending`` under the
key given in the last column, and this table says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A top emphasis ratio of 1.5 gives 7.96 dB before any loss, and the pad pole alone takes 0.4 dB at
       5 GHz. A ratio of 2 makes the first step of a linear 16-code ladder 1.08 dB.
     - blocks boost rows
     - Full-scale emphasis set from the slow-corner loss plus 0.3 dB, a 5-bit DAC per path, and a
       generated table of code pairs spaced in dB. Boost is taken from the 1010 fundamentals at 10 Gb/s
       and at 100 Mb/s.
     - ``buffer.boost_*`` rows and the table read-back case of the logic bench. emph_dac gives each
       path (0.5 + code) / 32 of the main tail, and ``benches/emph_table.py`` writes the table from
       buffer-bench runs at tt, and the buffer bench reads -0.05 to 7.01 dB over it in steps of 0.11
       to 0.38 dB on the schematic.
       The other corners are not run yet, and ``boost_max`` waits for the output stage rework
       (pending ``lane:spec:boost_*``).
   * - DR2
     - At the emphasised peak the stage 4 off device's Vce plus the on device's Vbc equals the pad swing
       plus the base-to-tail drop, whatever the common mode. The first plan needed 1.91 V against 1.9 V.
     - blocks safe operation at ss_cold
     - A 0.5 V limit on the internal base-collector junction, 32 devices per side, 5.4 ohm per side, a
       fixed 40 mA tail, and a peak of at most 2.6 times the low-frequency amplitude at ss_cold.
     - ``lane.soa_devices`` at every corner, and the stage 4 stress bench (``stress_stage4``) at ss_cold
       and ff_cold with the top emphasis setting (rows ``stage4_internal_vbc`` and ``stage4_vce``).
       Still open: the internal Vbc reads 0.5001 V at ss_cold and 0.512 V at ff_cold on the schematic,
       so ``stage4_internal_vbc`` stands in ``signoff/pending``.
   * - DR3
     - With 4 ohm plus re/m, 160 mV per base steers 94 to 98% of the stage 4 tail, so the peak is
       compressed by 1.1 to 2 dB and Vce(off) reaches 1.61 V at ff_cold.
     - degrades linearity
     - Stage 3 sized for about 112 mV per base at the peak (83% steering, 0.88 at most).
     - ``stress_stage4``: peak steering ratio (row ``stage4_steering``) and compression (row
       ``stage4_compression``). Compression reads 0.54 to 0.67 dB. Steering reads 0.869 at ff_cold
       but 0.912 at ss_cold, so ``stage4_steering`` stands in ``signoff/pending``.
   * - DR4
     - Two chopped one-bit decisions disagree for every error smaller than the comparator offset, so a
       summed vote leaves a dead band as wide as the offset (about 2.5% of swing at 1 sigma).
     - blocks swing
     - The logic finds the trip code in each of the four states and sets the code at their mean.
     - Logic cases with a +3% and a -3% model comparator offset, a drift run with those offsets, and
       ``swing.swing_mvppd``. replica_cmp is built with its crossing switch, and its bench prints the
       trip with straight and crossed inputs, their half difference and their mean. An 8-sample tt
       run shows divider offsets that the crossing cannot remove, because it sits behind the taps
       (pending ``replica_cmp-offset``). The logic is not built yet (pending ``logic``).
   * - DR5
     - npn13G2 emitter area has a 10% sigma per instance, so the replica's stage 4 pair alone has an
       offset of 6 to 10% of swing.
     - blocks swing
     - A static replica input of one or zero, cancelled with the crossed comparator in the four-state
       mean, and matched arrays written as separate instances.
     - ``replica.replica_offset_pct`` per sample (-0.02% at tt, nominal devices) and
       ``swing.swing_mvppd``, which waits for the logic.
   * - DR6
     - A replica with one stage 4 device instead of a true 1/8 copy has the wrong emitter impedance and
       settles the swing at 650 to 690 mV.
     - blocks swing
     - Every replicated device at one eighth of the main instances, every resistor at eight times.
     - ``replica.current_error_pct``, the replica's output current against the main path's at code
       64: -0.70% at tt, +1.13% at ss_cold and -2.72% at ff_cold on the schematic, so the finding
       stays open (pending ``replica-current-match``). ``swing_dac.replica_ratio_error_nominal_pct``,
       the main tail against eight times the replica tail: -0.11 to -0.46% over the four corners.
   * - DR7
     - A comparator stuck low walks the swing code to full scale in 0.24 ms, and an override write gets
       there at once, saturating stage 4.
     - saturates the lane
     - Stage 4 tail fixed, swing code held in a window proven safe at every corner, a freeze with
       loop_fault at the edge or after 256 one-signed decisions, override writes clamped.
     - Logic cases with the comparator stuck at 0 and 1 and overrides of 0 and full scale. Not built
       yet (pending ``logic``).
   * - DR8
     - With every tail off in reset, stage outputs rise to VCC and lv NMOS tail drains settle at 1.6 to
       1.7 V at ff_cold.
     - breaks the lv device rule
     - An always-on bias floor in bias_gen; en gates data and codes only.
     - ``stress_enable`` at every corner (en low, then high, both supply orders), row ``bias_enable_lv``:
       1.267 V at ff_cold and 1.146 to 1.205 V at the others on the schematic (commit 5383b97). The
       planted fault ``floor_cascode_tap`` (both emphasis floor followers on the cascode tap) takes the
       row to 1.417 to 1.639 V at every corner. The failing case itself, en switching off the NMOS
       lines, reads 1.313 V at ff_cold and passes, because en rises 0.6 us after the supplies while the
       lvl_up emitters are still climbing (``doc/failures/bias_enable_window.md``).
   * - DR9
     - The high-pass node of an emphasis path jumps about 300 mV per edge, six times the pair's linear
       range, so a sum of pulse responses misses up to 1.4 times the stage 2 current.
     - blocks model agreement
     - Each emphasis path is modelled as a high-pass state followed by its pair's tanh, fitted from
       buffer step responses.
     - ``model.buffer_model_error_pct``, the model's buffer against the transistor buffer over PRBS7 in
       each mode (printed, not yet a locked row): 2.1 to 3.9% of swing at the four corners, fitted to
       the schematic. ``lane.model_eye_error_pct`` waits for the lane bench to call the model (pending
       ``lane:spec:model_eye_agreement``).
   * - DR10
     - The swing budget had the rppd spread with the wrong sign and half a DAC step of dither, and
       summed to 10.3%.
     - no margin on swing
     - A 7-bit swing DAC and the budget recomputed (9.1%).
     - ``swing.swing_mvppd`` at ss_hot and ff_cold and a logic case with the target between two codes.
       swing_dac steps 0.62 to 0.71% of the nominal tail at every carry of its code at tt
       (``swing_dac.step_min_pct``, ``step_max_pct``); the swing bench waits for the logic.
   * - DR11
     - The drift budget left out the rppd TC, which the replica cannot see, and reached 4.8% against 5%.
     - no margin on drift
     - Open-loop supply sensitivity of 2% at most and a 7-bit dither, 3.5% in all.
     - ``model.swing_drift_pct`` with the supply step at 100 C after the ramp. Not built yet (pending
       ``model``).
   * - DR12
     - The kit's ESD diodes give about 45 fF and its bondpad model is empty, so the pad cannot reach
       200 fF.
     - blocks pad capacitance
     - tx_pad adds the kit's ``cparasitic`` element for the pad's own capacitance.
     - ``pad.cpad_ff`` at every corner: 203 to 217 fF on the schematic.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - With a replica offset of 4% of swing, two states trip above the trained code and two below, so
       tracking only dithers inside that band. Stage 4's re rises with temperature and lowers the swing
       by about 6% from 0 to 100 C, of which 4% stays uncorrected.
     - blocks drift with real offsets
     - The replica gets its own code. While tracking, the loop follows each state's trip code there and
       sets the main code to the mean of the four. The drift run uses mismatch offsets.
     - Not built yet (pending ``loop-tracking-deadband``).
   * - R2-2
     - Boost compares fundamentals, so 8 dB needs a settled peak of about 2.7 to 3 times the
       low-frequency level, which would push stage 4's internal Vbc past 0.5 V at ss_cold.
     - boost against safe operation
     - Stage 4 is checked at the settled peak of the full-scale setting with PRBS7.
     - ``stress_stage4`` at ss_cold and ff_cold. The case holds: with both paths at the main tail
       current the full-scale boost reads 6.6 to 7.6 dB while the internal Vbc is already at its
       limit, so the boost rows and ``stage4_internal_vbc`` stay open.
   * - R2-3
     - With VCC up and VDD still at 0 V the bias floor is off, and stage 4's tail node rises to about
       1.6 V across an lv NMOS whose gate is at 0 V.
     - breaks the lv device rule at power-up
     - A bleed powered from VCC alone holds the stage 4 tail node below 1.32 V.
     - ``stress_supply`` at every corner in every supply, IREF and en state through bias_gen, row
       ``supply_order_lv``: 0.797 V at ff_cold with the bleed and 0.801 V without it (commit d7f06ca),
       because bias_gen keeps stage 3 on whenever vcc is up. The planted fault ``no_tail_bleed``
       removes the bleed and is not caught in any reachable state (``lane:faults:no_tail_bleed``).

Arithmetic slips in the plan's power and CPU tables were corrected before design work.

Logic cases for the findings
----------------------------

The logic bench (``signoff sim signoff/lane.toml logic --corner tt``) runs the RTL in Icarus with the
loop closed around the plant equations (model, not transistors). Its cases cover the logic's part of
these findings. The analog parts named in the tables above stay pending with their blocks.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Finding
     - Logic case
     - What it shows
   * - DR1
     - ``emphasis_table_monotonic``
     - The 32 code pairs read back through EMPH never fall and the top entry is the largest. The
       table is still a linear placeholder (pending ``emph_table``).
   * - DR4
     - ``comparator_offset_plus``, ``comparator_offset_minus``
     - With a comparator offset of +3% and -3% of swing, the trained swing lands within half a step
       plus 0.5% of the zero-offset result.
   * - DR7
     - ``comparator_stuck_low``, ``comparator_stuck_high``, ``override_zero``,
       ``override_full_scale``
     - A stuck comparator raises ``loop_fault`` and freezes the code inside the window, and override
       writes of 0 and 127 are clamped to the window. The planted fault ``no_override_clamp`` removes
       the clamp.
   * - DR8
     - ``reset_during_data`` and the Icarus reset test
     - Reset during data puts every output at its reset value at once, and bring-up then restarts
       from the PRBS seed. No output is unknown in reset or after it.
   * - DR10
     - ``target_between_codes``
     - With the reference halfway between two codes, the tracked code stays within one step.
   * - R2-1
     - ``tracking_with_replica_offset``
     - With a replica offset of 4% of swing and stage 4 gain falling 6% from 0 to 100 C, each
       state's trip code follows the ramp on the replica's own code, and the main code ends within
       one step of the balance.

Repairs after the first lane
----------------------------

The first lane was read and rerun. Each failing case below was found there, and each row names the test
or run that now covers it, or says plainly what is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ``stress_stage4`` took Vce from the internal junction voltages, so ngspice's own check saw the
       stage 2 main tails at 1.614 to 1.619 V at ff_cold while the row read 0 devices.
     - hides a device rule
     - Terminal Vce and Vbe from the saved nets of every npn13G2 in stage 1 and tx_driver (read from the
       netlist), internal Vbc for the 0.5 V rule, and every sg13_lv device's terminal pairs. The rework
       80 ohm of rppd in each stage 2 main tail collector, and the replica copies them.
     - ``buffer_other_limits`` and ``stage4_vce``; the tests of ``npn_terminals`` and
       ``terminal_extremes``. Both rows read 0 devices and at most 1.537 V at all four corners in
       ``stress_stage4`` on bench commit f165fd8.
   * - F2
     - The stage 4 and buffer rows ran at the cold corners only, and stage 4 failed hot.
     - hides a device rule
     - The ``corners`` restriction dropped from every stage 4 and buffer row.
     - The rows at every corner.
   * - F3
     - The buffer benches fed the tails from controlled sources and drove stage 1 from 50 ohm with 25 ps
       edges.
     - optimistic stage 1 and bias
     - Lines from bias_gen (extra bias_gen copies with their own IREF stand in for the swing and emphasis
       DACs at the top setting), and stage 1 driven by a cml_sel selected by a clk_ef through 500 ohm.
     - ``stress_stage4``, ``buffer_tt`` and ``rl``.
   * - R3-4
     - The figure code of the lane and of the stress benches had no test, and single mutations (a
       supply current of the wrong sign, the eye at the near-end pads, MOS devices left out of the
       safe-operating count, an eye on 32 bits, no maxwarns guard, errors from the coarse phase scan,
       a doubled bit rate, a latency search of 20 bits, a Vce of the wrong sign, an eye dropping the
       last 8 bits, latency scored on a quarter of the overlap, Vbc warnings ignored) passed the suite.
       ``stress_supply`` listed its devices by hand.
     - figures unchecked
     - Every figure of ``lane.analyse``, ``stress_enable`` and ``stress_supply`` is tested on a short
       synthetic raw file and log with a known answer. ``stress_supply`` and the lane read their
       sg13_lv devices from the netlist through ``enspex.measure.mos_devices``.
     - ``tests/test_lane.py``, ``tests/test_measure.py``, ``tests/test_stress_enable.py`` and
       ``tests/test_stress_supply.py``. Each mutation, applied alone to a copy, fails at least one of
       them.
   * - R3-5
     - A safe-operating count of zero could mean that the check was off: the warnings were read without
       looking at the deck, and ``stress_enable`` ran with ngspice's default of 5 warnings of a kind.
     - check can be off
     - ``enspex.measure.kit_warnings`` reads the deck's options and fails without ``warn=1`` or
       ``maxwarns``, and when any kind (Vbe, internal Vbc, Vce) reaches maxwarns. The lane runs with
       2,000,000 and ``stress_enable`` with 5,000,000. With the guard on, ``stress_enable`` showed that
       its bench tails and stage 4 write about 100,000 Vce lines in the first 300 ns of power-up, and
       that 56 bias_gen devices passed Vce 1.6 V between 96 and 693 ns of the vcc-first power-up at
       ff_cold (``stress_enable.bias_npn_warnings``, a figure without a row). Diodes above the line and
       master followers and cascodes on the servo devices and the dummy tail now hold every bias_gen
       device below 1.6 V in both supply orders at all four corners (largest 1.561 V at ss_cold,
       ``stress_enable.bias_vce_powerup_max_v``, commit 6ac552c).
     - ``test_kit_warnings_*`` and ``test_analyse_fails_without_the_check_or_at_maxwarns`` in the lane
       and stress tests.
   * - R3-6
     - The planted fault ``no_tail_bleed`` claimed a tail above 1.32 V with vdd or IREF down.
     - fault misdescribed
     - Its header now says that ``stress_supply`` does not catch it in any state bias_gen reaches.
     - ``stress_supply`` at every corner on a copy with the patch applied: 0.652 to 0.801 V, within the
       row, against 0.652 to 0.797 V without the patch (commit d7f06ca).
   * - R3-9
     - At ss_hot the far-end mean moved from -17.9 to -7.5 mV across the compared bits, because the
       operating point resolved the data path and charged the channel before the run.
     - lopsided eye at ss_hot
     - The lane prints ``far_centre_drift_mv``, the change of the eye centre from the first to the last
       compared bit, fitted with 8 bits of pattern memory taken out, and ``far_mean_span_mv``, the
       spread of the far-end mean over whole PRBS7 periods, which only settling can move.
     - ``test_analyse_far_end_drift``, ``test_analyse_far_mean_settled_on_a_periodic_stream`` and the
       ``period_means`` tests. The span reads 1.22 mV at tt, 0.66 mV at ss_cold and 0.21 mV at
       ff_cold in the lane runs of fe3294c (tt on ff4e306). Still open: at ss_hot the operating point
       needs true gmin stepping, and nothing in the start forces the balanced state it found in the
       runs of e9d9b8b. Optran, a power-up from 0 V with ``uic``, nodesets from a settling transient
       and several solver options were tried and none avoided it
       (``doc/failures/lane_ss_hot_start.md``, ``doc/failures/lane_power_up_start.md``). On the lane's
       own sources every corner takes true gmin stepping, the pads start 0.30 to 0.32 V apart at tt,
       ss_hot and ss_cold, and the span reads 4.15 to 5.68 mV there and 0.26 mV at ff_cold (the (CI)
       run of 34db00b), so the compared bits still see the channel settle (pending
       ``lane-start-state``).
   * - R3-10
     - The bench clocks had 18 to 60 ps edges, exactly 50% duty and no jitter.
     - timing too ideal
     - Every bench that holds a tree or the lane takes its clocks from ``benches/sources.spice``: the CML
       clocks as sines through 50 ohm (20 to 80% in 0.205 of a period, 41 ps at 5 GHz), the CMOS
       clocks with a CMOS buffer's 60 ps edges through 50 ohm. The 5 GHz clock can take a duty-cycle
       offset and seeded jitter in runs outside CI (``make lane-duty``, ``make lane-jitter``).
     - ``tests/test_lane.py`` checks the sources in ngspice (grid, swing, 60 ps edges, duty, jitter).
       The (CI) run of 34db00b met every lane row at all four corners on these sources. With 52%
       duty and with 3 ps rms of seeded jitter the lane was error-free over 128 bits at tt and
       ss_cold (runs of 19fcbc1, README section Bench sources and serialiser timing).
   * - R3-11
     - The supplies reached the chip through 0.2 ohm alone, so supply noise was never exercised.
     - supply noise untested
     - Each supply reaches the chip through 0.2 ohm and 1 nH (``package_path``) to the on-chip cap_cmim
       decoupling (``netlists/decoupling.spice``), in the lane and in both tree benches. The lane
       prints the vcc and vdd ripple over the compared bits.
     - ``test_analyse_supply_ripple_inside_the_compared_window``. In the (CI) run of 34db00b the ripple
       reads 0.12 to 0.54 mV on vcc and 1.03 to 1.67 mV on vdd over the four corners.
   * - T-1
     - clk_ef has no emitter follower. Each clock input reaches its pair through a resistive shift
       and sinks 1 mA from the bench source, because a follower from the bench level leaves the
       pair's npn tail far past 0.5 V of internal Vbc at ss_cold.
     - architecture not met
     - Each clock input drives its own emitter follower, and the followers drive the clk_ef pair
       directly. The pair's tail is a wide sg13_lv NMOS mirrored from rppd fed by vcc, which works
       with the 0.27 V left at ss_cold and holds the clock level to the ratio of two rppd. Its NMOS
       terminals stay below 0.75 V at every corner. An earlier follower with a divider up to vcc
       stalled the lane's operating point at ff_cold (see the note on the CML clock follower).
     - ``cml_tree`` at all four corners (largest internal Vbc 0.452 V at ss_cold), which now also
       checks every sg13_lv device against 1.32 V, and ``lane`` at tt, ff_cold and ss_cold (0 of 128
       bits in error); in the clean-clone CI run of ad3a7c1, the lane at all four corners (0 of 128
       bits in error, 202.6 mV at ss_hot) with the lane transient on KLU.
   * - T-2
     - clk_ef, lvl_up, ser_slice and the latch and selector internals carried no estimated wire load.
     - optimistic timing
     - cparasitic loads of 0.5 to 2 fF on their internal nodes.
     - ``cml_tree`` at ss_cold and ``lane`` at ff_cold (0 of 128 bits in error). The lane at ss_hot
       passed signoff's 40-minute limit (see the note on the ss_hot lane run).
   * - T-3
     - lvl_up's outputs crossed 47 to 62 mV above their common mode at tt, so both were briefly high
       at each edge.
     - duty distortion at the 8:4 input
     - The 16:8 slice outputs rise faster than they fall, so the lvl_up switches overlap.
     - ``cmos_tree`` figures ``cross_offset_min_mv`` and ``cross_offset_max_mv``.
   * - T-4
     - The tree benches took their npn and NMOS lines from controlled sources, and the CML tree's
       streams came from 50 ohm where lvl_up drives them from about 640 ohm.
     - optimistic bias and edges
     - Both benches take every line from bias_gen. The CML tree's streams come from lvl_up's own
       rppd load with a switched 0.47 mA sink and 18 fF. The cmos_tree bench takes its operating
       point with the tree's vdd at zero and ramps it, with bias_gen on its own vdd, because
       bias_gen's reference needs about 0.5 us to settle from zero.
     - ``cml_tree`` and ``cmos_tree`` at all four corners.

Findings of the loop and lane runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - The replica's IREF sinks always pulled vrefn, so the reference drop kept its sign with the
       replica input at zero, and the two zero states of the calibration could never trip.
     - blocks calibration
     - The sinks are split into two groups on two equal legs, switched at their emitter feet by
       ``one`` and its complement, so the drop is +IREF x R at one and -IREF x R at zero.
     - The loop characterisation refuses a reference that keeps its sign (``swing`` and ``model``
       benches). Nominal swing after calibration 569.5 to 638.3 mVppd at the four corners.
   * - L-2
     - Under mismatch the main path and the replica differ by up to 9% at tt, and sample 5 trains
       to trip codes below the window, so calibration ends in ``cal_fail``.
     - blocks swing
     - None yet.
     - ``swing`` at tt with 8 samples: 540.2 to 641.9 mVppd in 7 samples. Pending ``swing`` and
       ``replica-current-match``.
   * - L-3
     - The loop holds the replica while the main swing rises 2.2 to 5.5% from the training
       temperature to 100 °C, and a 5% vdd step moves the swing 2.5% before the loop answers.
     - blocks swing drift
     - None yet (``doc/failures/model_swing_drift.md``).
     - ``model.swing_drift_pct``: 4.85% at tt and 8.90% at ss_cold in the CI run of 9b67812. Pending
       ``swing_drift``. The patch ``tests/faults/replica_load_rhigh.patch`` draws the replica's load
       across in rhigh and took the row to 14.2 to 21.2% at every corner in that run, but it is not
       a planted fault yet, because signoff refuses a fault whose row fails without it (pending
       ``fault-circuit-model``).
   * - L-4
     - With the DACs, replica and comparator in lane_top, the ss_hot operating point needs about
       32 minutes of true gmin stepping and the lane passes its time limit.
     - lane at ss_hot
     - The blocks are back in lane_top at the codes that the real logic trains on the corner's loop
       plant, and the lane bench has a 90-minute limit. The ss_hot start still takes true gmin
       stepping.
     - ``lane`` at all four corners with the blocks (0 of 128 bits in error, runs of e9d9b8b,
       aeeee3b and b36d138). Pending ``lane-start-state`` and ``ci-time``.
   * - L-5
     - At crossed corners cml_tree passes 0.5 V of internal Vbc (0.561 V, slow MOS with fast
       passives at 0 °C) and buffer_tt stops on a timestep (fast MOS at 100 °C and low supply).
     - device rule at a crossing
     - clk_ef's follower tails (cml_tree at 0.408 V). The timestep stops at fast MOS, 100 °C and low
       supply were numerical, on idle devices, and cml_tree and buffer_tt now integrate with Gear.
       Stage 1's tail as six units at 1 mA (95ec50c) for the stage 1 pair at fast npn13G2 with
       slow passives.
     - Every block's shortest bench at the three crossings (``doc/crossed_corners.md``, commit
       6ac552c). rl reads 9.71 and 9.75 dB at two crossings and the replica's current match misses,
       both rows already pending at the locked corners. On the reworked trees (commit 8634fe8)
       cmos_tree passes at all three crossings and every margin row is met there, while cml_tree,
       which now checks its stage 1 load too, reads 0.5004 V of internal Vbc on the tx_predriver input
       pair at ff_cold_slowpassives, a fast npn13G2 with slow passives that no locked corner combines
       (then pending ``crossed-predriver-vbc``, ``doc/failures/predriver_vbc_fast_npn_slow_passives.md``).
       ``make crossed`` on commit 3e5702e, through signoff with the crossings as corners of
       ``benches/crossed_corners.toml``, still reads 0.5005 V there. Four benches stopped at
       ff_hot_lowsupply for numerical reasons (replica, swing and stress_stage4 without an operating
       point, stress_enable on a timestep), and their starts and tolerance are mended in the
       benches (``doc/failures/crossing_ff_hot_starts.md``, ``doc/failures/bias_enable_timestep.md``).
       On 95ec50c stage 1's tail is six units at 1 mA that follow the rppd ratio, and ``make
       crossed`` reads 0.4544 V on the pair, held since by the row ``serialiser_internal_vbc``. The
       moved mismatch draws put one swing sample at ff_cold_slowpassives at 664.95 mVppd (pending
       ``crossed-swing``) and stopped one comparator pass at ff_cold, now retried. The buffer bench
       stopped at ff_hot_lowsupply and its boosts proved to move about 0.1 dB with the integration
       tolerance, now held at reltol 1e-4 and trtol 1 (``doc/failures/buffer_boost_accuracy.md``),
       and the lane ran at all three crossings with 0 of 128 bits in error.

Output stage budget review
--------------------------

The rework of stages 3 and 4 (``doc/output_budget.md``) changes the architecture, so its budget went to a
reviewer who had no part in it and got only the requirements and the budget. The review was worked by
hand from the device tables and the kit's model cards. Each finding is listed with what the schematic
of the rework (commit 26f625b) then showed. That rework is not yet on the tree, because its lane runs did
not finish at every corner, so the rows named here still run on the first lane's tx_driver.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A stage 3 load drop of 0.14 V lets each output swing at most 0.14 V, so the 0.112 to 0.128 V of
       drive at the peak steers 80 to 97% of the stage 3 tail.
     - costs boost and compression
     - None yet. The stage 3 drop stays at 0.14 V, because the loop can only pull the follower bases
       down. ``doc/failures/buffer_boost_top.md`` records the cost.
     - ``stress_stage4`` compression 0.83 dB at ss_cold and 0.74 dB at ff_cold; ``boost_max`` pending.
   * - B2
     - Drive and collector resistance rise at ss_hot, so an rppd-scaled offset of 0.2 V leaves the
       internal Vbc at 0.505 V there.
     - blocks safe operation at ss_hot
     - Offset raised to 0.22 V at tt (0.24 V at ss).
     - ``stress_stage4`` at every corner (rows ``stage4_internal_vbc``, ``stage4_vce``).
   * - B3
     - A one-stage amplifier with a loop gain of 2 to 3.5 leaves 40 to 60 mV at the stage 4 bases.
     - blocks safe operation
     - Two-stage amplifier, loop gain about 40; base common mode within 2 mV of its target.
     - Hand operating points at ss_cold and ff_cold; ``doc/failures/buffer_cm_loop_level.md``.
   * - B4
     - With both amplifier inputs at the stage 4 base level the pair's Vce reaches 1.61 to 1.69 V.
     - blocks safe operation
     - 3 kOhm in each collector of the pair (without them the schematic read 1.74 and 1.78 V at ss_cold).
     - ``buffer_other_limits`` at every corner.
   * - B5
     - A pull-down on the stage 4 base carrying 6.7 mA at ss_hot saturates.
     - blocks safe operation at ss_hot
     - The pull-down moved ahead of the followers, where 1 kOhm needs at most 0.3 mA.
     - ``buffer_other_limits``.
   * - B6
     - At ss_cold the tail gate needs about 0.8 V, above what a PMOS-input amplifier can give.
     - tail short at ss_cold
     - 1600 fingers at 0.13 um instead of 800 at 0.5 um. The tail reads 38.7 mA at ss_cold.
     - ``stress_stage4`` tail figure; ``doc/failures/buffer_stage4_window.md``.
   * - B7
     - 660 mVppd at ff_cold needs 36 mA of a 40 mA tail (0.91), and one replica finger adds 7.6% at
       1 sigma.
     - steering at ff_cold
     - None needed on nominal devices: the tail reads 45.9 mA at ff_cold and the steering 0.774. The
       replica mismatch is not run yet.
     - ``stage4_steering`` at every corner; no mismatch run of the tail.
   * - B8
     - The triode tail raises the common-mode loop gain at ss_cold, so the phase margin falls to about 30°.
     - loop stability at ss_cold
     - Dominant pole of 4 MHz on the shift node (1 kOhm against 40 pF).
     - The stress transients show no ringing of the loop nodes at ss_cold or ff_cold; no stb run.
   * - B9
     - With the common-mode loop closed the tail node is soft, and the tail loop keeps its sign only
       while the replica's current source has less than 44 uS of output conductance.
     - tail loop sign at ss_cold
     - The replica source is a PMOS of 10 um at 0.5 um (a few uS).
     - Stress transients at ss_cold and ff_cold; no stb run.
   * - B10
     - A 24 um termination carries 1.2 mA/um at the peak.
     - rppd rule
     - The termination stays at 40 um.
     - None needed.
   * - B11
     - The pad capacitance at ss_hot misses 10 dB of return loss within this budget.
     - blocks return loss
     - None. ``rl`` reads 8.67 dB at ss_hot; ``doc/failures/buffer_pad_capacitance.md``.
     - ``return_loss`` pending.
   * - B12
     - The filter follower's output impedance is about 21 ohm, not 13 ohm.
     - none
     - Kept at four devices per side.
     - ``buffer_tt`` stage 1 first-bit figure.

Of this budget only the stage 2 tail collector resistors (80 ohm each) are on the tree. With them
``stress_stage4`` reads no buffer device outside stage 4 past a limit at tt, ss_cold and ff_cold, and the
lane runs error-free at those three corners. The stage 4 rows at ss_hot still have no figure, because the
bench stops on a timestep there.


Review of the second lane
-------------------------

The lane as landed after the logic, model and corners work was read and rerun by reviewers, one for each
of the output stage, the calibration path, the serialiser's timing with real clocks, the figures and CI,
and the logic and model, and the changed plan was then read once more by a reviewer who had no part in
it (CR rows). Each row names the test or row that covers it, or the pending key under which it is still
open. SR9 and CR2 (stage 4 at 660 mVppd and 8 dB, and the return loss) stay with the output stage rework
under the stage 4 rows, ``output-stage-rework`` and ``return_loss``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - With sine clocks through 50 ohm at ss_hot the 312.5 MHz CMOS clock switched 503 ps after its
       source (an rppd and cap_cmim delay and twice the 625 MHz load) against 231 ps, and the skewed
       32:16 outputs (PMOS 3.2 um, NMOS 0.8 um) fell about 105 ps after they rose, so the 16:8 latch
       missed the falls. The lane missed 28 of 108 bits at ss_hot and ss_cold.
     - data errors at the slow corners
     - One two-inverter buffer for every CMOS clock phase, with a dummy load of eight slices on each
       625 MHz phase and no RC. The 32:16 slices take a balanced output stage (``wnout`` 1.5 um,
       ``wpout`` 2.4 um), and the 16:8 slices keep the skew that lvl_up needs. The bench's CMOS clocks
       have a CMOS buffer's 60 ps edges (``cmos_clock``).
     - ``cmos_tree`` rows ``setup_word``, ``hold_word``, ``setup_slice`` and ``hold_slice`` at all four
       corners on the lane's sources (least 527 ps of setup at ss_cold and 906 ps of hold at ff_cold
       against 240 ps, schematic, commit 56fee18), and the lane's ``prbs_errors`` at every corner.
   * - SR2
     - The CML 8:4 latches closed on the falling edge of their 1.25 GHz clock, 400 ps after the
       streams were launched, and the streams crossed 20 ps before that with square clocks. With the
       sines the lane slipped one 1.25 GHz slot.
     - one-slot slip of the pattern
     - The 1.25 GHz clock's pins are swapped at its clock buffer, so the 8:4 stage captures on the
       rising edge, 800 ps after the launch. The pipeline grows by 4 bits (53 bits from the word's
       launch in the lane) and the bit order stays.
     - ``cmos_tree`` rows ``setup_handoff_cmos`` and ``hold_handoff_cmos`` (least 332 ps at ss_hot and
       241 ps at ff_cold) and ``cml_tree`` rows ``setup_handoff_cml`` and ``hold_handoff_cml`` (least
       289 and 223 ps), against 120 ps at all four corners, schematic, commit 56fee18. The 8:4 to 4:2
       and 4:2 to 2:1 boundaries are rows too.
   * - SR3
     - The lane's latency search spanned 120 bits on a 77-bit overlap, so random bits scored a median
       of 51 errors in 128 at some latency, and the faults of SR1 and SR2 read as 28 errors at a
       latency 3.9 ns later.
     - a timing fault read as a latency
     - Only the stage sum of 53 bits plus or minus 8 bits is searched, on the same 128 compared bits,
       and the bench prints the errors by bit position modulo 8 with ``latency_bits`` beside
       ``expected_latency_bits``. No switch selects ideal sources in the lane.
     - ``tests/test_lane.py``: slipped streams read as errors at their positions and at the expected
       latency, a late falling edge on two 32:16 slices reads as errors at the positions it hits,
       random bits read about half wrong, and ``bits_checked`` counts the compared bits. A slip of all
       eight streams together reads as a latency 8 bits late, which the printed latency shows. The
       lane read latency 53 at all four corners (runs of 19fcbc1).
   * - SR10
     - Six slips in the stage 4 stress figures, the lane's bit count printed as the sent length, and
       the swing bench's settling and mismatch checks loosened each passed the whole suite.
     - unmeasured rows
     - The stress figures are functions of the waveform tables in ``enspex/stress.py``, tested with known
       answers and the worst device in either order, and the swing checks have known-answer tests.
     - ``tests/test_stress.py``, ``tests/test_swing.py`` and ``tests/test_lane.py``. Each slip is a
       patch in ``tests/slips``, and the table below records the tests that catch it. Every one of the
       nine is caught.
   * - CR4
     - The ss_hot lane alone had 14 CPU-minutes of gmin stepping and 13 minutes of fit before its
       transient, a 40-minute single run, and the bench CPU table left out several benches and the
       faults.
     - CI past 30 minutes
     - The model bench in CI runs only the loop plant, training and drift that its rows judge, and
       the lane runs the model's data-path fit in a second process beside its transient. Every bench
       has a CPU budget at each corner in the README. The ss_hot operating point still falls back on
       true gmin stepping, because Newton does not converge on the lane deck even from its own
       solution.
     - The README's CPU table against its budgets, and the (CI) run of 34db00b: 18.5 minutes on
       8 cores with an empty HOME, the ss_hot lane 1085 CPU-s (779 s in the lane process and 306 s of
       fit beside it) against 25 CPU-minutes. The gmin stepping stays open under ``lane-start-state``.
   * - SR4
     - Main and replica tails were single instances, and the kit draws npn13G2 area mismatch once per
       instance, so main and replica were 15 to 22% apart on some samples (695 and 714 mVppd, four
       samples in cal_fail at ff_cold).
     - blocks swing
     - Every tail and its copy is an array of one unit (npn13G2 over 1.2 kOhm of rppd, 0.25 mA): 24
       units for the stage 2 main tail and its copy in swing_dac, 3 for the replica's tail and its copy.
       The gain resistors are arrays of one 5 x 5.27 um rppd unit, the replica's at eight times the
       main value, and the stage 3 pair is 16 devices a side against the replica's 2. The swing is read
       across the far-end load behind the channel's 3.68 ohm a line, and each sample prints
       ``current_error_pct``.
     - ``swing`` with 8 samples at every corner (whole-check run of d9a8179, schematic): all 32 samples
       inside 540 to 660 mVppd (589.1 to 621.9 at tt, 611.1 to 648.9 at ss_hot, 611.4 to 639.6 at
       ss_cold, 563.2 to 596.3 at ff_cold), ``current_error_pct`` -3.6 to +2.1%. The random part is
       still over its budget and stays open under ``replica-current-match``
       (``doc/failures/swing_random_lines.md``).
   * - SR5
     - The latch's cross-coupled devices were 2 x 0.26 um and the divider took 1/4.3 of the replica,
       so a latch millivolt was 4.3 mV there, one tt sample did not trip within +-64 mV, and the swing
       bench's plant set the comparator offset to zero.
     - blocks swing
     - Summing taps at one half (200 kOhm legs), four npn13G2 followers a side into the latch's range,
       crossing switches behind them, a 16 x 2 um pair with 8 x 2 um cross-coupled devices and 1 pF on
       each input. The swing bench runs the trip search for each sample on the comparator as the first
       kit instance of its own circuit, checks the comparator's nodes within 50 uV, and puts the
       sample's offset into the plant.
     - Row ``comparator_offset`` (8 samples at every corner within +-20 mV: -12.5 to +9.0 mV, whole-check run of fee91fe, schematic),
       ``tests/test_replica_cmp.py``, and the swing bench's ``comparator_offset_mv`` and
       ``comparator_check_uv`` per sample. The latch reads about 3 mV sigma at tt rather than 2 mV
       (``doc/failures/comparator_latch_offset.md``).
   * - SR6
     - At ff_cold the nominal balance was 23.55 against a window floor of 24. Trained at 0 C, a 5% vdd
       step drove the logic into loop_fault, but the drift run stepped only at 100 C, dropped
       loop_fault and printed 4.02%.
     - blocks swing drift
     - swing_dac's reference is an npn copy of IREF and its DAC cascode follows a copy of the unit
       diode, so the main line reads 6.09 to 6.27 mA at code 64 over the corners, and the window resets
       to 12 to 116. Every in-range supply step runs at both ends of the ramp, and a run in which
       loop_fault rises gives no drift figure.
     - ``swing.balance_code`` (44.5 to 74.4 over the 32 samples, whole-check run of d9a8179), row
       ``drift_loop_fault`` at every corner (0 at all four, whole-check run of d9a8179, schematic) and
       ``tests/test_drift.py``, ``tests/test_model_bench.py``.
   * - SR7
     - At tt the 27 C slopes predicted a balance of 65.23 at 100 C against 63.59 from a direct run, and
       the plant ran the replica from the main DAC line.
     - blocks swing drift
     - The plant is characterised at 0, 27 and 100 C and interpolated piecewise, and each DAC line and
       IREF has its own temperature and supply slopes, the supply slopes taken at the step's own end
       points.
     - ``test_stored_plant_meets_the_direct_fit`` and ``test_stored_plant_from_27_c_slopes_misses_the_direct_fit``
       on stored tt readings, and ``swing_drift`` at every corner (3.23% at tt, 2.07% at ss_hot, 2.79% at
       ss_cold and 3.53% at ff_cold, whole-check run of d9a8179, schematic). The ss_cold drift (6.21% in
       the run of a6f4b17) came from the reference sinks' copy of IREF on the imain follower line, and
       the sinks now sit on a follower line of their own (``doc/failures/reference_sink_line.md``). The
       fault ``replica_load_rhigh`` takes the tt drift to 10.74%, but at ss_hot every drift run faults
       and the bench ends without a figure, so signoff does not count the catch; it is listed under
       ``lane:faults:replica_load_rhigh``.
   * - SR8
     - The model's buffer records and ac runs took stage 2 and both emphasis tails from bias_gen's
       fixed lines while the lane ran the DACs at the trained codes and index 31, and the eyes differed
       by 8.47 to 13.64% (CI run of 34db00b).
     - model compared at another bias
     - The records and ac runs take lane_top's own bias_gen, swing_dac and emph_dac at the codes the
       lane's training found and the table's pair at index 31. The codes reach the fit process on its
       command line, and the comparison fails when the fit's codes differ from the lane's.
     - ``model_eye_agreement`` at every corner (2.49, 4.97, 2.56 and 4.07% at tt, ss_hot, ss_cold and
       ff_cold, whole-check run of d9a8179, schematic), the swing-code case of ``tests/test_model_bench.py`` (the model fitted at codes 20
       and 60 follows the main DAC current within 2%, and fails for an ignored or doubled code) and
       ``tests/test_lane.py``.
   * - SR11
     - Dropping the rounding term of the four-state mean trained every code one step low inside the
       bench's one-code tolerance, and the synchroniser replaced by a wire passed.
     - calibration one step low, unsynchronised input
     - Cases that need the exact code at all four corners' budget figures, whole-step replica and
       comparator offsets that must train the zero-offset code, trained codes of 12 and 116 at the
       window's edges and a balance beyond it that must fail, and a check on the Yosys netlist
       (``read_slang``) that cmp_out loads one flop on D whose Q loads one flop on the same clock.
     - The ``calibrate_*``, ``offset_*``, ``window_edge_*`` and ``synchroniser_structure`` cases of the
       logic bench (0 failures in 31 cases, commit e35c39a) and the slips ``mean_rounding_dropped`` and
       ``sync_as_wire`` in the table below.
   * - SR12
     - The planted supply fault ``no_tail_bleed`` tripped only in a lines-off state where ideal sources
       held every bias line at 0 V, which bias_gen never reaches.
     - fault caught in an unreachable state
     - ``stress_supply`` drives the buffer from bias_gen in seven supply, IREF and en states and three
       power-up orders (one of them vcc rising with IREF open and en low), with no ideal line sources,
       and both supply rows run at all four corners. No reachable state needs the bleed, so
       ``no_tail_bleed`` stays in as a listed miss, and the fault ``floor_cascode_tap`` (both emphasis
       floor followers on the cascode tap) covers the reachable states.
     - ``supply_order_lv`` and ``bias_enable_lv`` at every corner, and ``floor_cascode_tap`` caught by
       ``bias_enable_lv`` at every corner (1.417 to 1.639 V against 1.32 V, 1.146 to 1.267 V without it,
       copy of commit 5383b97). ``no_tail_bleed`` is open under ``lane:faults:no_tail_bleed``.
   * - CR1
     - The wall is reached near 635 to 640 mVppd at ss_cold, loop_fault froze the code anywhere in the
       old window, overrides reached the whole window, and the stress bench ran a fixed 660 mVppd.
     - stage 4 rating left in reachable states
     - ``stress_stage4`` computes its own bound from the corner's nominal plant (swing at the balance,
       plus 3.21% for three sigma of the random budget, one DAC step and 2% for the open-loop supply
       step) and runs index 31 there. After training the code and any override are held within 28 codes
       of the trained code, and the emphasis index falls to 25 on loop_fault and above that window.
     - The stage 4 rows at every corner at the computed bound (680.6, 709.1, 706.9 and 651.5 mVppd at the
       pads, whole-check run of d9a8179, schematic), the bound's tests in ``tests/test_stress.py`` and the slips ``bound_*``, and the logic
       cases ``override_*`` and ``emphasis_cap_*`` with the fault ``no_override_clamp``. The 28-code
       window is the code travel of the calibrated lane over temperature, so above it the cap acts only
       21% of swing up at code 35; open under ``swing-window`` and the stage 4 rows.
   * - CR3
     - At ss_hot the termination is 57.2 ohm, so its spread against the 53.68 ohm load is +7.0%, one step
       at code 35 is 0.76%, and the main path's own resistors had no line: the budget summed to 11%.
     - blocks swing
     - The gain resistors are built from 26 um^2 units and the random lines are measured per sample.
       The reference drop carries bias_gen's single reference device (about 1.3% sigma), a line the
       budget does not hold.
     - ``swing`` at 8 samples a corner: every sample inside its limits, but the swing spreads by
       14.2 mVppd sigma at ss_hot, about 6.8% at 3 sigma against the 2.2% the budget leaves
       (whole-check run of d9a8179, schematic, ``doc/failures/swing_random_lines.md``). Open under
       ``replica-current-match``.
   * - CR5
     - A 5% step down from the slow corners gave vdd 1.083 V and vcc 2.256 V, and up at ff_cold 1.323 V,
       on a slope extrapolated from a 2% step.
     - drift figure outside the specification
     - Steps up at the slow corners, down at ff_cold and both ways at tt, each at 0 and 100 C, with the
       plant's supply slopes taken at the step's end points.
     - ``test_supply_steps_*`` and ``test_ramp_plant_supply_slopes_at_the_step_end_points``, and the
       rows ``drift_supply_step``, ``swing_drift`` and ``drift_loop_fault`` at every corner.

Planted slips in the figure code
--------------------------------

Each slip of the stage 4 stress, lane and swing figure code named in the plan's review is kept as a patch
under ``tests/slips``. ``make slips`` (``tests/slips/run_slips.py``) copies the tree to a temporary folder,
applies one patch there, runs the unit tests and records which of them fail. It first runs the unpatched
copy, which must pass. The table is from ``make slips`` on commit 106fdf1, which exited 0, with the lane's row from a run of
``tests/slips/run_slips.py`` after the lane's tests of ``bits_checked`` were added, in which every slip was caught.
The swing bound, emphasis, mean and synchroniser slips were added later. ``make slips`` on commit
a6f4b17 caught all fifteen slips of that tree. The swing bench then read its swing from two operating
points in place of a transient, so the settle slip went with the transient, and the level and
trip-search slips were added. ``make slips`` on commit 8896035 caught all seventeen slips, each by the
tests named here.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Slip
     - Patch
     - Caught by
   * - Stage 4 internal Vbc taken as its mean over the run
     - ``vbc_mean``
     - ``test_internal_vbc_is_the_largest_sample_not_the_mean``, ``test_every_figure_of_a_known_case``
       and ``test_peak_limit_counts_at_ss_cold_only`` in ``tests/test_stress.py``
   * - Stage 4 Vce read from the terminal Vbe
     - ``vce_from_vbe``
     - ``test_stage4_vce_and_vbe_take_the_worst_device_in_either_order`` (both orders) and
       ``test_every_figure_of_a_known_case``
   * - sg13_lv devices left out of the count of other devices past a limit
     - ``lv_dropped``
     - ``test_others_count_the_lv_devices_in_either_order`` and ``test_others_count_each_rule_once``
   * - Steering counted on the positive side only
     - ``steering_one_side``
     - ``test_steering_is_the_worst_sample_on_either_side``
   * - Compression taken the wrong way round
     - ``compression_inverted``
     - ``test_compression_is_positive_when_the_pads_fall_short``, ``test_every_figure_of_a_known_case``
       and ``test_peak_limit_counts_at_ss_cold_only``
   * - Internal Vbc of the other devices held to 1.0 V
     - ``others_vbc_one_volt``
     - ``test_others_hold_internal_vbc_to_half_a_volt`` and ``test_others_count_each_rule_once``
   * - Lane prints the length of the sent sequence as the bits checked
     - ``bits_checked_sent_length``
     - ``test_analyse_counts_the_compared_bits_not_the_sent_length``, ``test_analyse_clean_eye``,
       ``test_analyse_random_bits_read_about_half_wrong`` and the slipped-stream cases in
       ``tests/test_lane.py``
   * - Swing read at the pads in place of across the far-end load
     - ``levels_at_pads``
     - ``test_swing_is_read_across_the_far_end_load_at_the_trained_codes`` and
       ``test_hot_levels_are_read_at_the_deck_temperature`` in ``tests/test_swing.py``
   * - Swing mismatch check limit doubled (10 uV to 20 uV)
     - ``check_limit_doubled``
     - ``test_same_draw_holds_the_runs_within_ten_microvolts`` (each reading)
   * - Comparator trip search with its fine window one coarse step off the change
     - ``fine_window_wrong_side``
     - ``test_search_known_trips_both_orders`` and ``test_search_trip_either_side_of_a_coarse_level``
       in ``tests/test_replica_cmp.py``
   * - Comparator trip search with its fine step doubled
     - ``fine_step_doubled``
     - ``test_search_known_trips_both_orders`` and ``test_search_trip_either_side_of_a_coarse_level``
   * - Stage 4 swing bound with the random lines summed instead of taken as a root sum of squares
     - ``bound_random_summed``
     - ``test_random_share_is_the_root_sum_of_squares`` in ``tests/test_stress.py``
   * - Stage 4 swing bound with the DAC step subtracted
     - ``bound_step_subtracted``
     - ``test_swing_bound_adds_every_part`` and ``test_swing_bound_of_the_budget``
   * - Stage 4 swing bound with half the open-loop supply step
     - ``bound_supply_halved``
     - ``test_swing_bound_adds_every_part`` and ``test_swing_bound_of_the_budget``
   * - Top emphasis index's current taken on one path
     - ``emphasis_one_path``
     - ``test_emphasis_ratio_of_the_top_index_and_the_floor``
   * - Four-state mean without its rounding term
     - ``mean_rounding_dropped``
     - ``test_calibration_trains_the_exact_code``, ``test_rounding_slip_is_caught`` and
       ``test_train_and_drift_at_defaults``
   * - Comparator synchroniser replaced by a wire
     - ``sync_as_wire``
     - ``test_synchroniser_of_the_rtl`` and ``test_synchroniser_as_wire_is_caught``

The slip runs are not part of CI. A slip that no test catches stays in the table as a listed miss, and
``run_slips.py`` lists it by name, so the run fails on any other slip that passes and on a listed miss
that a test now catches.
