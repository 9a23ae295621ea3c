* replica: stages 2 to 4 at one eighth with a static input, and the reference drop IREF x R
.subckt replica one irep ibias3 ibias4 iref_line vrepp vrepn vrefp vrefn vcc vdd vss

* Every device of the main path appears at one eighth of its count, and every gain-setting
* resistor at eight times its value, built from tx_driver's own 5u x 5.27u gain unit, so the
* ratios hold at every corner. Where the main count is not a multiple of eight (stage 3 pair,
* tails and followers), the replica keeps at least two devices a side or one device at an
* eighth of the current. The emphasis pairs are left out, because at DC they only lower
* stage 2's common mode.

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
* loads, 144 Ohm, two gain units in parallel
XRL2P0 top2 stage2p vss rppd w=5u l=5.27u
XRL2P1 top2 stage2p vss rppd w=5u l=5.27u
XRL2N0 top2 stage2n vss rppd w=5u l=5.27u
XRL2N1 top2 stage2n vss rppd w=5u l=5.27u
XRC2 vcc top2 vss rppd w=8.34u l=0.5u
XQ2P stage2n inp emit2 vss npn13G2
XQ2N stage2p inn emit2 vss npn13G2
* tail, three units of the main tail, copied in swing_dac
XQ2T0 emit2 irep tail2_0 vss npn13G2
XR2T0 tail2_0 vss vss rppd w=2u l=9u
XQ2T1 emit2 irep tail2_1 vss npn13G2
XR2T1 tail2_1 vss vss rppd w=2u l=9u
XQ2T2 emit2 irep tail2_2 vss npn13G2
XR2T2 tail2_2 vss vss rppd w=2u l=9u

*** stage 3
* loads, 384 Ohm, three strings of four gain units
XRL3P0_0 vcc load3p_0_1 vss rppd w=5u l=5.27u
XRL3P0_1 load3p_0_1 load3p_0_2 vss rppd w=5u l=5.27u
XRL3P0_2 load3p_0_2 load3p_0_3 vss rppd w=5u l=5.27u
XRL3P0_3 load3p_0_3 stage3p vss rppd w=5u l=5.27u
XRL3P1_0 vcc load3p_1_1 vss rppd w=5u l=5.27u
XRL3P1_1 load3p_1_1 load3p_1_2 vss rppd w=5u l=5.27u
XRL3P1_2 load3p_1_2 load3p_1_3 vss rppd w=5u l=5.27u
XRL3P1_3 load3p_1_3 stage3p vss rppd w=5u l=5.27u
XRL3P2_0 vcc load3p_2_1 vss rppd w=5u l=5.27u
XRL3P2_1 load3p_2_1 load3p_2_2 vss rppd w=5u l=5.27u
XRL3P2_2 load3p_2_2 load3p_2_3 vss rppd w=5u l=5.27u
XRL3P2_3 load3p_2_3 stage3p vss rppd w=5u l=5.27u
XRL3N0_0 vcc load3n_0_1 vss rppd w=5u l=5.27u
XRL3N0_1 load3n_0_1 load3n_0_2 vss rppd w=5u l=5.27u
XRL3N0_2 load3n_0_2 load3n_0_3 vss rppd w=5u l=5.27u
XRL3N0_3 load3n_0_3 stage3n vss rppd w=5u l=5.27u
XRL3N1_0 vcc load3n_1_1 vss rppd w=5u l=5.27u
XRL3N1_1 load3n_1_1 load3n_1_2 vss rppd w=5u l=5.27u
XRL3N1_2 load3n_1_2 load3n_1_3 vss rppd w=5u l=5.27u
XRL3N1_3 load3n_1_3 stage3n vss rppd w=5u l=5.27u
XRL3N2_0 vcc load3n_2_1 vss rppd w=5u l=5.27u
XRL3N2_1 load3n_2_1 load3n_2_2 vss rppd w=5u l=5.27u
XRL3N2_2 load3n_2_2 load3n_2_3 vss rppd w=5u l=5.27u
XRL3N2_3 load3n_2_3 stage3n vss rppd w=5u l=5.27u
* pair, two a side against the main path's sixteen
XQ3P0 stage3n stage2p emit3p vss npn13G2
XQ3P1 stage3n stage2p emit3p vss npn13G2
XQ3N0 stage3p stage2n emit3n vss npn13G2
XQ3N1 stage3p stage2n emit3n vss npn13G2
* degeneration, 768 Ohm, three strings of eight gain units
XR3D0_0 emit3p degen3_0_1 vss rppd w=5u l=5.27u
XR3D0_1 degen3_0_1 degen3_0_2 vss rppd w=5u l=5.27u
XR3D0_2 degen3_0_2 degen3_0_3 vss rppd w=5u l=5.27u
XR3D0_3 degen3_0_3 degen3_0_4 vss rppd w=5u l=5.27u
XR3D0_4 degen3_0_4 degen3_0_5 vss rppd w=5u l=5.27u
XR3D0_5 degen3_0_5 degen3_0_6 vss rppd w=5u l=5.27u
XR3D0_6 degen3_0_6 degen3_0_7 vss rppd w=5u l=5.27u
XR3D0_7 degen3_0_7 emit3n vss rppd w=5u l=5.27u
XR3D1_0 emit3p degen3_1_1 vss rppd w=5u l=5.27u
XR3D1_1 degen3_1_1 degen3_1_2 vss rppd w=5u l=5.27u
XR3D1_2 degen3_1_2 degen3_1_3 vss rppd w=5u l=5.27u
XR3D1_3 degen3_1_3 degen3_1_4 vss rppd w=5u l=5.27u
XR3D1_4 degen3_1_4 degen3_1_5 vss rppd w=5u l=5.27u
XR3D1_5 degen3_1_5 degen3_1_6 vss rppd w=5u l=5.27u
XR3D1_6 degen3_1_6 degen3_1_7 vss rppd w=5u l=5.27u
XR3D1_7 degen3_1_7 emit3n vss rppd w=5u l=5.27u
XR3D2_0 emit3p degen3_2_1 vss rppd w=5u l=5.27u
XR3D2_1 degen3_2_1 degen3_2_2 vss rppd w=5u l=5.27u
XR3D2_2 degen3_2_2 degen3_2_3 vss rppd w=5u l=5.27u
XR3D2_3 degen3_2_3 degen3_2_4 vss rppd w=5u l=5.27u
XR3D2_4 degen3_2_4 degen3_2_5 vss rppd w=5u l=5.27u
XR3D2_5 degen3_2_5 degen3_2_6 vss rppd w=5u l=5.27u
XR3D2_6 degen3_2_6 degen3_2_7 vss rppd w=5u l=5.27u
XR3D2_7 degen3_2_7 emit3n vss rppd w=5u l=5.27u
* 0.5 mA a side
XQ3TP coll3p ibias3 tail3p vss npn13G2
XQ3TN coll3n ibias3 tail3n vss npn13G2
* the main path's 0.1 V of tail collector drop (200 Ohm at 0.5 mA)
XR3CP emit3p coll3p vss rppd w=1u l=0.5u
XR3CN emit3n coll3n vss rppd w=1u l=0.5u
XR3TP tail3p vss vss rppd w=1u l=1.18u
XR3TN tail3n vss vss rppd w=1u l=1.18u

* followers, 1.25 mA a side on two devices
XQFP0 vcc stage3p base4p vss npn13G2
XQFP1 vcc stage3p base4p vss npn13G2
XQFN0 vcc stage3n base4n vss npn13G2
XQFN1 vcc stage3n base4n vss npn13G2
XQFTP base4p ibias3 tailfp vss npn13G2
XQFTN base4n ibias3 tailfn vss npn13G2
XRFTP tailfp vss vss rppd w=2u l=0.69u
XRFTN tailfn vss vss rppd w=2u l=0.69u

*** stage 4, four a side with the main path's own 144 Ohm emitter resistors (two gain units)
XQ4P0 vrepn base4p emit4p0 vss npn13G2
XR4P0A emit4p0 tail4 vss rppd w=5u l=5.27u
XR4P0B emit4p0 tail4 vss rppd w=5u l=5.27u
XQ4P1 vrepn base4p emit4p1 vss npn13G2
XR4P1A emit4p1 tail4 vss rppd w=5u l=5.27u
XR4P1B emit4p1 tail4 vss rppd w=5u l=5.27u
XQ4P2 vrepn base4p emit4p2 vss npn13G2
XR4P2A emit4p2 tail4 vss rppd w=5u l=5.27u
XR4P2B emit4p2 tail4 vss rppd w=5u l=5.27u
XQ4P3 vrepn base4p emit4p3 vss npn13G2
XR4P3A emit4p3 tail4 vss rppd w=5u l=5.27u
XR4P3B emit4p3 tail4 vss rppd w=5u l=5.27u
XQ4N0 vrepp base4n emit4n0 vss npn13G2
XR4N0A emit4n0 tail4 vss rppd w=5u l=5.27u
XR4N0B emit4n0 tail4 vss rppd w=5u l=5.27u
XQ4N1 vrepp base4n emit4n1 vss npn13G2
XR4N1A emit4n1 tail4 vss rppd w=5u l=5.27u
XR4N1B emit4n1 tail4 vss rppd w=5u l=5.27u
XQ4N2 vrepp base4n emit4n2 vss npn13G2
XR4N2A emit4n2 tail4 vss rppd w=5u l=5.27u
XR4N2B emit4n2 tail4 vss rppd w=5u l=5.27u
XQ4N3 vrepp base4n emit4n3 vss npn13G2
XR4N3A emit4n3 tail4 vss rppd w=5u l=5.27u
XR4N3B emit4n3 tail4 vss rppd w=5u l=5.27u

* 5 mA tail, 100 fingers of the main tail's 800
XM4 tail4 ibias4 vss vss sg13_lv_nmos w=200u l=0.5u ng=100
XRBL tail4 vss vss rppd w=0.5u l=11u

*** loads, 400 Ohm a side and 800 Ohm across
XRTP vcc vrepp vss rppd w=5u l=7.423u
XRTN vcc vrepn vss rppd w=5u l=7.423u
* 800 Ohm across, two load units in series, so it tracks the loads and the reference
XRLOAD0 vrepp load_mid vss rppd w=5u l=7.423u
XRLOAD1 load_mid vrepn vss rppd w=5u l=7.423u

*** reference, 8 x IREF through 800 Ohm, its sign set by one
* Each sink is bias_gen's reference device and resistor on bias_gen's sink_line, whose follower
* runs at the master follower's density, so the sinks carry what XQREF carries at every
* temperature. On the imain line they ran 3.9 to 7.5% high over 0 to 100 C at ss. Eight sinks keep
* the comparator's divider current (about 4 uA a side, moving with the common mode) near 1% of the
* reference current. 2.2 kOhm above centres the reference on the replica's common mode.
XRREFA vcc ref_top vss rppd w=1u l=8.36u
* two equal legs of 800 Ohm at the loads' length, so the drop follows the loads at every corner
* (at w=1u the contacts' own TC took 6% of each leg). 800 Ohm makes up the sinks' lower current
* and puts the far-end swing of ss_hot and ff_cold about equally far inside 540 to 660 mVppd.
XRREFP ref_top vrefp vss rppd w=2.5u l=7.423u
XRREFN ref_top vrefn vss rppd w=2.5u l=7.423u

* The reference must change sign with one, so that the four-state mean cancels the replica's
* offset. Two groups of sinks take turns, one on each leg, each switched at its emitter resistor's
* foot where the NMOS sees no more than the floating emitter. An off sink keeps its base on the
* line, so its emitter floats one weak Vbe down and its Vce stays near that of an on sink.
* 20 um switches add about 29 Ohm at tt (26 to 37 Ohm over the corners), which the emitter
* resistors give back, 0.11 um shorter than bias_gen's.

* sinks on vrefn while one is high, a positive drop
XQREFN0 vrefn iref_line ref_emitter_n0 vss npn13G2
XRREFEN0 ref_emitter_n0 ref_foot_n0 vss rppd w=1u l=19.03u
XMREFN0 ref_foot_n0 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN1 vrefn iref_line ref_emitter_n1 vss npn13G2
XRREFEN1 ref_emitter_n1 ref_foot_n1 vss rppd w=1u l=19.03u
XMREFN1 ref_foot_n1 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN2 vrefn iref_line ref_emitter_n2 vss npn13G2
XRREFEN2 ref_emitter_n2 ref_foot_n2 vss rppd w=1u l=19.03u
XMREFN2 ref_foot_n2 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN3 vrefn iref_line ref_emitter_n3 vss npn13G2
XRREFEN3 ref_emitter_n3 ref_foot_n3 vss rppd w=1u l=19.03u
XMREFN3 ref_foot_n3 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN4 vrefn iref_line ref_emitter_n4 vss npn13G2
XRREFEN4 ref_emitter_n4 ref_foot_n4 vss rppd w=1u l=19.03u
XMREFN4 ref_foot_n4 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN5 vrefn iref_line ref_emitter_n5 vss npn13G2
XRREFEN5 ref_emitter_n5 ref_foot_n5 vss rppd w=1u l=19.03u
XMREFN5 ref_foot_n5 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN6 vrefn iref_line ref_emitter_n6 vss npn13G2
XRREFEN6 ref_emitter_n6 ref_foot_n6 vss rppd w=1u l=19.03u
XMREFN6 ref_foot_n6 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u
XQREFN7 vrefn iref_line ref_emitter_n7 vss npn13G2
XRREFEN7 ref_emitter_n7 ref_foot_n7 vss rppd w=1u l=19.03u
XMREFN7 ref_foot_n7 one_buffer vss vss sg13_lv_nmos w=20u l=0.13u

* sinks on vrefp while one is low, a negative drop
XQREFP0 vrefp iref_line ref_emitter_p0 vss npn13G2
XRREFEP0 ref_emitter_p0 ref_foot_p0 vss rppd w=1u l=19.03u
XMREFP0 ref_foot_p0 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP1 vrefp iref_line ref_emitter_p1 vss npn13G2
XRREFEP1 ref_emitter_p1 ref_foot_p1 vss rppd w=1u l=19.03u
XMREFP1 ref_foot_p1 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP2 vrefp iref_line ref_emitter_p2 vss npn13G2
XRREFEP2 ref_emitter_p2 ref_foot_p2 vss rppd w=1u l=19.03u
XMREFP2 ref_foot_p2 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP3 vrefp iref_line ref_emitter_p3 vss npn13G2
XRREFEP3 ref_emitter_p3 ref_foot_p3 vss rppd w=1u l=19.03u
XMREFP3 ref_foot_p3 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP4 vrefp iref_line ref_emitter_p4 vss npn13G2
XRREFEP4 ref_emitter_p4 ref_foot_p4 vss rppd w=1u l=19.03u
XMREFP4 ref_foot_p4 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP5 vrefp iref_line ref_emitter_p5 vss npn13G2
XRREFEP5 ref_emitter_p5 ref_foot_p5 vss rppd w=1u l=19.03u
XMREFP5 ref_foot_p5 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP6 vrefp iref_line ref_emitter_p6 vss npn13G2
XRREFEP6 ref_emitter_p6 ref_foot_p6 vss rppd w=1u l=19.03u
XMREFP6 ref_foot_p6 one_bar vss vss sg13_lv_nmos w=20u l=0.13u
XQREFP7 vrefp iref_line ref_emitter_p7 vss npn13G2
XRREFEP7 ref_emitter_p7 ref_foot_p7 vss rppd w=1u l=19.03u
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
