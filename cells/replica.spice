* replica: stages 2 to 4 at one eighth with a static input, and the reference drop IREF x R
.subckt replica one irep ibias3 ibias4 iref_line vrepp vrepn vrefp vrefn vcc vdd vss

* Every device of the main path appears at one eighth of its count, and every lumped resistor at
* eight times its value (same length, an eighth of the width). Where the main count is not a
* multiple of eight (stage 2 tail, stage 3 pair, tails and followers), one device carries the
* eighth of the current, and its emitter resistor is trimmed at tt to give that current. The
* emphasis pairs are left out, because at DC they only lower stage 2's common mode.

*** static input, 0.24 V differential near vcc like stage 1
XMINP one_bar one vdd vdd sg13_lv_pmos w=1u l=0.13u
XMINN one_bar one vss vss sg13_lv_nmos w=0.5u l=0.13u
* A second inverter, sized as the first, drives the vrefn sinks' switches, so the input's load
* does not grow. The 160 um of switch gate on each side only needs to settle between decisions.
XMIBP one_buffer one_bar vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIBN one_buffer one_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
* cascode base at 0.6 vcc, so the off cascode keeps its Vce under 1.5 V and the off switch's
* floating drain stays under 1.2 V at ff_cold (at 0.7 vcc it reached past 1.32 V at tt)
XRCAST vcc cas_in vss rppd w=1u l=192u
XRCASB cas_in vss vss rppd w=1u l=288u
XCCAS cas_in vss cap_cmim w=10u l=10u
* 0.1 V of common-mode drop keeps the off side's cascode below 1.6 V
XRINCM vcc top_in vss rppd w=1u l=7.5u
XRINP top_in inp vss rppd w=1u l=18.3u
XRINN top_in inn vss rppd w=1u l=18.3u
XQINP inn cas_in drain_p vss npn13G2
XQINN inp cas_in drain_n vss npn13G2
XMSWP drain_p one source_in vss sg13_lv_nmos w=2u l=0.13u
XMSWN drain_n one_bar source_in vss sg13_lv_nmos w=2u l=0.13u
* steered current, the cascode emitter level over 10 kOhm
XRSIN source_in vss vss rppd w=1u l=38.4u

*** stage 2
* Loads are eight of the main path's own resistors in series, so the ratio holds whatever the
* corner and the rsh mismatch of each averages over eight instances.
XRL2P0 top2 load2p_1 vss rppd w=18u l=0.977u
XRL2P1 load2p_1 load2p_2 vss rppd w=18u l=0.977u
XRL2P2 load2p_2 load2p_3 vss rppd w=18u l=0.977u
XRL2P3 load2p_3 load2p_4 vss rppd w=18u l=0.977u
XRL2P4 load2p_4 load2p_5 vss rppd w=18u l=0.977u
XRL2P5 load2p_5 load2p_6 vss rppd w=18u l=0.977u
XRL2P6 load2p_6 load2p_7 vss rppd w=18u l=0.977u
XRL2P7 load2p_7 stage2p vss rppd w=18u l=0.977u
XRL2N0 top2 load2n_1 vss rppd w=18u l=0.977u
XRL2N1 load2n_1 load2n_2 vss rppd w=18u l=0.977u
XRL2N2 load2n_2 load2n_3 vss rppd w=18u l=0.977u
XRL2N3 load2n_3 load2n_4 vss rppd w=18u l=0.977u
XRL2N4 load2n_4 load2n_5 vss rppd w=18u l=0.977u
XRL2N5 load2n_5 load2n_6 vss rppd w=18u l=0.977u
XRL2N6 load2n_6 load2n_7 vss rppd w=18u l=0.977u
XRL2N7 load2n_7 stage2n vss rppd w=18u l=0.977u
XRC20 vcc top2_1 vss rppd w=66.7u l=0.5u
XRC21 top2_1 top2_2 vss rppd w=66.7u l=0.5u
XRC22 top2_2 top2_3 vss rppd w=66.7u l=0.5u
XRC23 top2_3 top2_4 vss rppd w=66.7u l=0.5u
XRC24 top2_4 top2_5 vss rppd w=66.7u l=0.5u
XRC25 top2_5 top2_6 vss rppd w=66.7u l=0.5u
XRC26 top2_6 top2_7 vss rppd w=66.7u l=0.5u
XRC27 top2_7 top2 vss rppd w=66.7u l=0.5u
XQ2P stage2n inp emit2 vss npn13G2
XQ2N stage2p inn emit2 vss npn13G2
* tail, four devices at 0.19 mA over 1.25 kOhm, as the swing_dac replica copy
* The 0.25 V drop keeps each device's area mismatch near 1% of its current, where one device
* over 167 Ohm gave 2.7%, and puts the line at the main line's level, so both servos need the
* same bus and carry the same offset.
XQ2T0 coll2 irep tail2_0 vss npn13G2
XR2T0A tail2_0 tail2_0_a vss rppd w=2u l=2.14u
XR2T0B tail2_0_a tail2_0_b vss rppd w=2u l=2.14u
XR2T0C tail2_0_b tail2_0_c vss rppd w=2u l=2.14u
XR2T0D tail2_0_c vss vss rppd w=2u l=2.14u
XQ2T1 coll2 irep tail2_1 vss npn13G2
XR2T1A tail2_1 tail2_1_a vss rppd w=2u l=2.14u
XR2T1B tail2_1_a tail2_1_b vss rppd w=2u l=2.14u
XR2T1C tail2_1_b tail2_1_c vss rppd w=2u l=2.14u
XR2T1D tail2_1_c vss vss rppd w=2u l=2.14u
XQ2T2 coll2 irep tail2_2 vss npn13G2
XR2T2A tail2_2 tail2_2_a vss rppd w=2u l=2.14u
XR2T2B tail2_2_a tail2_2_b vss rppd w=2u l=2.14u
XR2T2C tail2_2_b tail2_2_c vss rppd w=2u l=2.14u
XR2T2D tail2_2_c vss vss rppd w=2u l=2.14u
XQ2T3 coll2 irep tail2_3 vss npn13G2
XR2T3A tail2_3 tail2_3_a vss rppd w=2u l=2.14u
XR2T3B tail2_3_a tail2_3_b vss rppd w=2u l=2.14u
XR2T3C tail2_3_b tail2_3_c vss rppd w=2u l=2.14u
XR2T3D tail2_3_c vss vss rppd w=2u l=2.14u
* tail collector, the main path's 0.16 V at 0.75 mA (213 Ohm)
XR2C emit2 coll2 vss rppd w=2u l=1.37u

*** stage 3
* loads and degeneration, eight of the main path's resistors in series each
XRL3P0 vcc load3p_1 vss rppd w=4.3u l=0.516u
XRL3P1 load3p_1 load3p_2 vss rppd w=4.3u l=0.516u
XRL3P2 load3p_2 load3p_3 vss rppd w=4.3u l=0.516u
XRL3P3 load3p_3 load3p_4 vss rppd w=4.3u l=0.516u
XRL3P4 load3p_4 load3p_5 vss rppd w=4.3u l=0.516u
XRL3P5 load3p_5 load3p_6 vss rppd w=4.3u l=0.516u
XRL3P6 load3p_6 load3p_7 vss rppd w=4.3u l=0.516u
XRL3P7 load3p_7 stage3p vss rppd w=4.3u l=0.516u
XRL3N0 vcc load3n_1 vss rppd w=4.3u l=0.516u
XRL3N1 load3n_1 load3n_2 vss rppd w=4.3u l=0.516u
XRL3N2 load3n_2 load3n_3 vss rppd w=4.3u l=0.516u
XRL3N3 load3n_3 load3n_4 vss rppd w=4.3u l=0.516u
XRL3N4 load3n_4 load3n_5 vss rppd w=4.3u l=0.516u
XRL3N5 load3n_5 load3n_6 vss rppd w=4.3u l=0.516u
XRL3N6 load3n_6 load3n_7 vss rppd w=4.3u l=0.516u
XRL3N7 load3n_7 stage3n vss rppd w=4.3u l=0.516u
XQ3P stage3n stage2p emit3p vss npn13G2
XQ3N stage3p stage2n emit3n vss npn13G2
XR3D0 emit3p degen3_1 vss rppd w=4u l=1.162u
XR3D1 degen3_1 degen3_2 vss rppd w=4u l=1.162u
XR3D2 degen3_2 degen3_3 vss rppd w=4u l=1.162u
XR3D3 degen3_3 degen3_4 vss rppd w=4u l=1.162u
XR3D4 degen3_4 degen3_5 vss rppd w=4u l=1.162u
XR3D5 degen3_5 degen3_6 vss rppd w=4u l=1.162u
XR3D6 degen3_6 degen3_7 vss rppd w=4u l=1.162u
XR3D7 degen3_7 emit3n vss rppd w=4u l=1.162u
* tails, 0.5 mA a side in two devices over 816 Ohm each
* A single tail a side over 377 Ohm put about 20 mV of offset on the replica output. The line is
* the main stage 3 tails' own, so 816 Ohm is the drop that 0.25 mA needs on it.
XQ3TP0 emit3p ibias3 tail3p0 vss npn13G2
XR3TP0A tail3p0 tail3p0_a vss rppd w=1u l=1.31u
XR3TP0B tail3p0_a vss vss rppd w=1u l=1.31u
XQ3TP1 emit3p ibias3 tail3p1 vss npn13G2
XR3TP1A tail3p1 tail3p1_a vss rppd w=1u l=1.31u
XR3TP1B tail3p1_a vss vss rppd w=1u l=1.31u
XQ3TN0 emit3n ibias3 tail3n0 vss npn13G2
XR3TN0A tail3n0 tail3n0_a vss rppd w=1u l=1.31u
XR3TN0B tail3n0_a vss vss rppd w=1u l=1.31u
XQ3TN1 emit3n ibias3 tail3n1 vss npn13G2
XR3TN1A tail3n1 tail3n1_a vss rppd w=1u l=1.31u
XR3TN1B tail3n1_a vss vss rppd w=1u l=1.31u

* followers, 1.25 mA a side in four devices
* One device a side put its Vbe and its emitter resistance mismatch, 6 mV, straight into stage 4.
XQFP0 vcc stage3p base4p vss npn13G2
XQFP1 vcc stage3p base4p vss npn13G2
XQFP2 vcc stage3p base4p vss npn13G2
XQFP3 vcc stage3p base4p vss npn13G2
XQFN0 vcc stage3n base4n vss npn13G2
XQFN1 vcc stage3n base4n vss npn13G2
XQFN2 vcc stage3n base4n vss npn13G2
XQFN3 vcc stage3n base4n vss npn13G2
XQFTP base4p ibias3 tailfp vss npn13G2
XQFTN base4n ibias3 tailfn vss npn13G2
XRFTP tailfp vss vss rppd w=2u l=0.69u
XRFTN tailfn vss vss rppd w=2u l=0.69u

*** stage 4, four a side with the main path's own 144 Ohm emitter resistors
XQ4P0 vrepn base4p emit4p0 vss npn13G2
XR4P0 emit4p0 tail4 vss rppd w=1.4u l=0.506u
XQ4P1 vrepn base4p emit4p1 vss npn13G2
XR4P1 emit4p1 tail4 vss rppd w=1.4u l=0.506u
XQ4P2 vrepn base4p emit4p2 vss npn13G2
XR4P2 emit4p2 tail4 vss rppd w=1.4u l=0.506u
XQ4P3 vrepn base4p emit4p3 vss npn13G2
XR4P3 emit4p3 tail4 vss rppd w=1.4u l=0.506u
XQ4N0 vrepp base4n emit4n0 vss npn13G2
XR4N0 emit4n0 tail4 vss rppd w=1.4u l=0.506u
XQ4N1 vrepp base4n emit4n1 vss npn13G2
XR4N1 emit4n1 tail4 vss rppd w=1.4u l=0.506u
XQ4N2 vrepp base4n emit4n2 vss npn13G2
XR4N2 emit4n2 tail4 vss rppd w=1.4u l=0.506u
XQ4N3 vrepp base4n emit4n3 vss npn13G2
XR4N3 emit4n3 tail4 vss rppd w=1.4u l=0.506u

* 5 mA tail, 100 fingers of the main tail's 800
XM4 tail4 ibias4 vss vss sg13_lv_nmos w=200u l=0.5u ng=100
XRBL tail4 vss vss rppd w=0.5u l=11u

*** loads, 400 Ohm a side and 800 Ohm across
* Every load and reference leg is built from one 400 Ohm unit (w=5u l=7.423u), four by four a
* side and four by two across, so the loads' rsh mismatch stays near 0.4% and their ratio to the
* reference holds over temperature.
XRTP0_0 vcc term_p_0_1 vss rppd w=5u l=7.423u
XRTP0_1 term_p_0_1 term_p_0_2 vss rppd w=5u l=7.423u
XRTP0_2 term_p_0_2 term_p_0_3 vss rppd w=5u l=7.423u
XRTP0_3 term_p_0_3 vrepp vss rppd w=5u l=7.423u
XRTP1_0 vcc term_p_1_1 vss rppd w=5u l=7.423u
XRTP1_1 term_p_1_1 term_p_1_2 vss rppd w=5u l=7.423u
XRTP1_2 term_p_1_2 term_p_1_3 vss rppd w=5u l=7.423u
XRTP1_3 term_p_1_3 vrepp vss rppd w=5u l=7.423u
XRTP2_0 vcc term_p_2_1 vss rppd w=5u l=7.423u
XRTP2_1 term_p_2_1 term_p_2_2 vss rppd w=5u l=7.423u
XRTP2_2 term_p_2_2 term_p_2_3 vss rppd w=5u l=7.423u
XRTP2_3 term_p_2_3 vrepp vss rppd w=5u l=7.423u
XRTP3_0 vcc term_p_3_1 vss rppd w=5u l=7.423u
XRTP3_1 term_p_3_1 term_p_3_2 vss rppd w=5u l=7.423u
XRTP3_2 term_p_3_2 term_p_3_3 vss rppd w=5u l=7.423u
XRTP3_3 term_p_3_3 vrepp vss rppd w=5u l=7.423u
XRTN0_0 vcc term_n_0_1 vss rppd w=5u l=7.423u
XRTN0_1 term_n_0_1 term_n_0_2 vss rppd w=5u l=7.423u
XRTN0_2 term_n_0_2 term_n_0_3 vss rppd w=5u l=7.423u
XRTN0_3 term_n_0_3 vrepn vss rppd w=5u l=7.423u
XRTN1_0 vcc term_n_1_1 vss rppd w=5u l=7.423u
XRTN1_1 term_n_1_1 term_n_1_2 vss rppd w=5u l=7.423u
XRTN1_2 term_n_1_2 term_n_1_3 vss rppd w=5u l=7.423u
XRTN1_3 term_n_1_3 vrepn vss rppd w=5u l=7.423u
XRTN2_0 vcc term_n_2_1 vss rppd w=5u l=7.423u
XRTN2_1 term_n_2_1 term_n_2_2 vss rppd w=5u l=7.423u
XRTN2_2 term_n_2_2 term_n_2_3 vss rppd w=5u l=7.423u
XRTN2_3 term_n_2_3 vrepn vss rppd w=5u l=7.423u
XRTN3_0 vcc term_n_3_1 vss rppd w=5u l=7.423u
XRTN3_1 term_n_3_1 term_n_3_2 vss rppd w=5u l=7.423u
XRTN3_2 term_n_3_2 term_n_3_3 vss rppd w=5u l=7.423u
XRTN3_3 term_n_3_3 vrepn vss rppd w=5u l=7.423u
XRLOAD0_0 vrepp load_across_0_1 vss rppd w=5u l=7.423u
XRLOAD0_1 load_across_0_1 load_across_0_2 vss rppd w=5u l=7.423u
XRLOAD0_2 load_across_0_2 load_across_0_3 vss rppd w=5u l=7.423u
XRLOAD0_3 load_across_0_3 vrepn vss rppd w=5u l=7.423u
XRLOAD1_0 vrepp load_across_1_1 vss rppd w=5u l=7.423u
XRLOAD1_1 load_across_1_1 load_across_1_2 vss rppd w=5u l=7.423u
XRLOAD1_2 load_across_1_2 load_across_1_3 vss rppd w=5u l=7.423u
XRLOAD1_3 load_across_1_3 vrepn vss rppd w=5u l=7.423u

*** reference, 8 x 0.91 IREF through 800 Ohm, its sign set by one
* Each sink is bias_gen's reference device on a standard npn line over a longer resistor, so it
* carries a fixed share of IREF.
* Eight of them keep the comparator's divider current (about 4 uA a side, moving with the common
* mode) near 1% of the reference current. 2.1 kOhm above centres the reference on the replica's
* common mode.
XRREFA vcc ref_top vss rppd w=1u l=8.04u
* two equal legs of 800 Ohm, four by two of the load unit
XRREFP0_0 ref_top leg_p_0_1 vss rppd w=5u l=7.423u
XRREFP0_1 leg_p_0_1 leg_p_0_2 vss rppd w=5u l=7.423u
XRREFP0_2 leg_p_0_2 leg_p_0_3 vss rppd w=5u l=7.423u
XRREFP0_3 leg_p_0_3 vrefp vss rppd w=5u l=7.423u
XRREFP1_0 ref_top leg_p_1_1 vss rppd w=5u l=7.423u
XRREFP1_1 leg_p_1_1 leg_p_1_2 vss rppd w=5u l=7.423u
XRREFP1_2 leg_p_1_2 leg_p_1_3 vss rppd w=5u l=7.423u
XRREFP1_3 leg_p_1_3 vrefp vss rppd w=5u l=7.423u
XRREFN0_0 ref_top leg_n_0_1 vss rppd w=5u l=7.423u
XRREFN0_1 leg_n_0_1 leg_n_0_2 vss rppd w=5u l=7.423u
XRREFN0_2 leg_n_0_2 leg_n_0_3 vss rppd w=5u l=7.423u
XRREFN0_3 leg_n_0_3 vrefn vss rppd w=5u l=7.423u
XRREFN1_0 ref_top leg_n_1_1 vss rppd w=5u l=7.423u
XRREFN1_1 leg_n_1_1 leg_n_1_2 vss rppd w=5u l=7.423u
XRREFN1_2 leg_n_1_2 leg_n_1_3 vss rppd w=5u l=7.423u
XRREFN1_3 leg_n_1_3 vrefn vss rppd w=5u l=7.423u

* The reference must change sign with one, so that the four-state mean cancels the replica's
* offset. Two groups of sinks take turns, one on each leg, each switched at its emitter resistor's
* foot where the NMOS sees no more than the floating emitter. An off sink keeps its base on the
* line, so its emitter floats one weak Vbe down and its Vce stays near that of an on sink.
* 20 um switches add about 29 Ohm at tt (26 to 37 Ohm over the corners). The emitter resistors are
* 10% longer than bias_gen's, which sets the reference drop at 290 mV on the 800 Ohm legs.

* sinks on vrefn while one is high, a positive drop
XQREFN0 vrefn iref_line ref_emitter_n0 vss npn13G2
XRREFEN0 ref_emitter_n0 ref_foot_n0 vss rppd w=1u l=21.2u
XMREFN0 ref_foot_n0 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN1 vrefn iref_line ref_emitter_n1 vss npn13G2
XRREFEN1 ref_emitter_n1 ref_foot_n1 vss rppd w=1u l=21.2u
XMREFN1 ref_foot_n1 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN2 vrefn iref_line ref_emitter_n2 vss npn13G2
XRREFEN2 ref_emitter_n2 ref_foot_n2 vss rppd w=1u l=21.2u
XMREFN2 ref_foot_n2 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN3 vrefn iref_line ref_emitter_n3 vss npn13G2
XRREFEN3 ref_emitter_n3 ref_foot_n3 vss rppd w=1u l=21.2u
XMREFN3 ref_foot_n3 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN4 vrefn iref_line ref_emitter_n4 vss npn13G2
XRREFEN4 ref_emitter_n4 ref_foot_n4 vss rppd w=1u l=21.2u
XMREFN4 ref_foot_n4 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN5 vrefn iref_line ref_emitter_n5 vss npn13G2
XRREFEN5 ref_emitter_n5 ref_foot_n5 vss rppd w=1u l=21.2u
XMREFN5 ref_foot_n5 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN6 vrefn iref_line ref_emitter_n6 vss npn13G2
XRREFEN6 ref_emitter_n6 ref_foot_n6 vss rppd w=1u l=21.2u
XMREFN6 ref_foot_n6 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN7 vrefn iref_line ref_emitter_n7 vss npn13G2
XRREFEN7 ref_emitter_n7 ref_foot_n7 vss rppd w=1u l=21.2u
XMREFN7 ref_foot_n7 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u

* sinks on vrefp while one is low, a negative drop
XQREFP0 vrefp iref_line ref_emitter_p0 vss npn13G2
XRREFEP0 ref_emitter_p0 ref_foot_p0 vss rppd w=1u l=21.2u
XMREFP0 ref_foot_p0 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP1 vrefp iref_line ref_emitter_p1 vss npn13G2
XRREFEP1 ref_emitter_p1 ref_foot_p1 vss rppd w=1u l=21.2u
XMREFP1 ref_foot_p1 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP2 vrefp iref_line ref_emitter_p2 vss npn13G2
XRREFEP2 ref_emitter_p2 ref_foot_p2 vss rppd w=1u l=21.2u
XMREFP2 ref_foot_p2 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP3 vrefp iref_line ref_emitter_p3 vss npn13G2
XRREFEP3 ref_emitter_p3 ref_foot_p3 vss rppd w=1u l=21.2u
XMREFP3 ref_foot_p3 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP4 vrefp iref_line ref_emitter_p4 vss npn13G2
XRREFEP4 ref_emitter_p4 ref_foot_p4 vss rppd w=1u l=21.2u
XMREFP4 ref_foot_p4 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP5 vrefp iref_line ref_emitter_p5 vss npn13G2
XRREFEP5 ref_emitter_p5 ref_foot_p5 vss rppd w=1u l=21.2u
XMREFP5 ref_foot_p5 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP6 vrefp iref_line ref_emitter_p6 vss npn13G2
XRREFEP6 ref_emitter_p6 ref_foot_p6 vss rppd w=1u l=21.2u
XMREFP6 ref_foot_p6 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP7 vrefp iref_line ref_emitter_p7 vss npn13G2
XRREFEP7 ref_emitter_p7 ref_foot_p7 vss rppd w=1u l=21.2u
XMREFP7 ref_foot_p7 one_bar vss vss sg13_lv_nmos w=20u l=0.13u

*** wiring
XCWIP inp vss cparasitic c=5f
XCWIN inn vss cparasitic c=5f
XCW2P stage2p vss cparasitic c=5f
XCW2N stage2n vss cparasitic c=5f
XCW3P stage3p vss cparasitic c=5f
XCW3N stage3n vss cparasitic c=5f
XCW4P base4p vss cparasitic c=10f
XCW4N base4n vss cparasitic c=10f
XCWOP vrepp vss cparasitic c=20f
XCWON vrepn vss cparasitic c=20f
XCWRP vrefp vss cparasitic c=20f
XCWRN vrefn vss cparasitic c=20f
XCWRT ref_top vss cparasitic c=10f
* switch gates run along their eight sinks
XCWOB one_bar vss cparasitic c=20f
XCWOF one_buffer vss cparasitic c=20f
XCWFN0 ref_foot_n0 vss cparasitic c=1f
XCWFN1 ref_foot_n1 vss cparasitic c=1f
XCWFN2 ref_foot_n2 vss cparasitic c=1f
XCWFN3 ref_foot_n3 vss cparasitic c=1f
XCWFN4 ref_foot_n4 vss cparasitic c=1f
XCWFN5 ref_foot_n5 vss cparasitic c=1f
XCWFN6 ref_foot_n6 vss cparasitic c=1f
XCWFN7 ref_foot_n7 vss cparasitic c=1f
XCWFP0 ref_foot_p0 vss cparasitic c=1f
XCWFP1 ref_foot_p1 vss cparasitic c=1f
XCWFP2 ref_foot_p2 vss cparasitic c=1f
XCWFP3 ref_foot_p3 vss cparasitic c=1f
XCWFP4 ref_foot_p4 vss cparasitic c=1f
XCWFP5 ref_foot_p5 vss cparasitic c=1f
XCWFP6 ref_foot_p6 vss cparasitic c=1f
XCWFP7 ref_foot_p7 vss cparasitic c=1f

.ends replica
