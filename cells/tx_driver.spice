* tx_driver: output buffer stages 2 to 4 with emphasis paths A and B and the back termination
.subckt tx_driver inp inn padp padn imain iemph_a iemph_b ibias3 ibias4 vcc vdd vss

*** stage 2, the summing node

* loads, 18 Ohm, 16 gain units in parallel
* 18 Ohm keeps the on side within 0.4 V of vcc when main and full-scale emphasis (18 mA) meet at a peak,
* because the stage 2 and stage 3 devices both take their base high near vcc.
* Every gain-setting resistor of stages 2 to 4 is an array of one 5u x 5.27u unit (288 Ohm,
* about 0.3% sigma), so the stage gains are unit counts at every corner, and the replica's
* resistors are series strings of the same unit.
XRL2P0 top2 stage2p vss rppd w=5u l=5.27u
XRL2P1 top2 stage2p vss rppd w=5u l=5.27u
XRL2P2 top2 stage2p vss rppd w=5u l=5.27u
XRL2P3 top2 stage2p vss rppd w=5u l=5.27u
XRL2P4 top2 stage2p vss rppd w=5u l=5.27u
XRL2P5 top2 stage2p vss rppd w=5u l=5.27u
XRL2P6 top2 stage2p vss rppd w=5u l=5.27u
XRL2P7 top2 stage2p vss rppd w=5u l=5.27u
XRL2P8 top2 stage2p vss rppd w=5u l=5.27u
XRL2P9 top2 stage2p vss rppd w=5u l=5.27u
XRL2P10 top2 stage2p vss rppd w=5u l=5.27u
XRL2P11 top2 stage2p vss rppd w=5u l=5.27u
XRL2P12 top2 stage2p vss rppd w=5u l=5.27u
XRL2P13 top2 stage2p vss rppd w=5u l=5.27u
XRL2P14 top2 stage2p vss rppd w=5u l=5.27u
XRL2P15 top2 stage2p vss rppd w=5u l=5.27u
XRL2N0 top2 stage2n vss rppd w=5u l=5.27u
XRL2N1 top2 stage2n vss rppd w=5u l=5.27u
XRL2N2 top2 stage2n vss rppd w=5u l=5.27u
XRL2N3 top2 stage2n vss rppd w=5u l=5.27u
XRL2N4 top2 stage2n vss rppd w=5u l=5.27u
XRL2N5 top2 stage2n vss rppd w=5u l=5.27u
XRL2N6 top2 stage2n vss rppd w=5u l=5.27u
XRL2N7 top2 stage2n vss rppd w=5u l=5.27u
XRL2N8 top2 stage2n vss rppd w=5u l=5.27u
XRL2N9 top2 stage2n vss rppd w=5u l=5.27u
XRL2N10 top2 stage2n vss rppd w=5u l=5.27u
XRL2N11 top2 stage2n vss rppd w=5u l=5.27u
XRL2N12 top2 stage2n vss rppd w=5u l=5.27u
XRL2N13 top2 stage2n vss rppd w=5u l=5.27u
XRL2N14 top2 stage2n vss rppd w=5u l=5.27u
XRL2N15 top2 stage2n vss rppd w=5u l=5.27u
* 3 Ohm lowers stage 2 by 20 to 54 mV with the emphasis setting, which stage 3's Vbc needs
XRC2 vcc top2 vss rppd w=66.7u l=0.5u

* main pair, eight per side at 0.75 mA so the collector drop stays near 0.09 V
XQ2P0 stage2n inp emit2 vss npn13G2
XQ2P1 stage2n inp emit2 vss npn13G2
XQ2P2 stage2n inp emit2 vss npn13G2
XQ2P3 stage2n inp emit2 vss npn13G2
XQ2P4 stage2n inp emit2 vss npn13G2
XQ2P5 stage2n inp emit2 vss npn13G2
XQ2P6 stage2n inp emit2 vss npn13G2
XQ2P7 stage2n inp emit2 vss npn13G2
XQ2N0 stage2p inn emit2 vss npn13G2
XQ2N1 stage2p inn emit2 vss npn13G2
XQ2N2 stage2p inn emit2 vss npn13G2
XQ2N3 stage2p inn emit2 vss npn13G2
XQ2N4 stage2p inn emit2 vss npn13G2
XQ2N5 stage2p inn emit2 vss npn13G2
XQ2N6 stage2p inn emit2 vss npn13G2
XQ2N7 stage2p inn emit2 vss npn13G2

* main tail on imain, 24 units at 0.25 mA over 1.2 kOhm, 6 mA in all
* The unit is copied 24 times in swing_dac and 3 times for the replica, so the eighth is a count.
* The 0.3 V drop keeps each unit's area mismatch near 1% of its current.
XQ2T0 emit2 imain tail2_0 vss npn13G2
XR2T0 tail2_0 vss vss rppd w=2u l=9u
XQ2T1 emit2 imain tail2_1 vss npn13G2
XR2T1 tail2_1 vss vss rppd w=2u l=9u
XQ2T2 emit2 imain tail2_2 vss npn13G2
XR2T2 tail2_2 vss vss rppd w=2u l=9u
XQ2T3 emit2 imain tail2_3 vss npn13G2
XR2T3 tail2_3 vss vss rppd w=2u l=9u
XQ2T4 emit2 imain tail2_4 vss npn13G2
XR2T4 tail2_4 vss vss rppd w=2u l=9u
XQ2T5 emit2 imain tail2_5 vss npn13G2
XR2T5 tail2_5 vss vss rppd w=2u l=9u
XQ2T6 emit2 imain tail2_6 vss npn13G2
XR2T6 tail2_6 vss vss rppd w=2u l=9u
XQ2T7 emit2 imain tail2_7 vss npn13G2
XR2T7 tail2_7 vss vss rppd w=2u l=9u
XQ2T8 emit2 imain tail2_8 vss npn13G2
XR2T8 tail2_8 vss vss rppd w=2u l=9u
XQ2T9 emit2 imain tail2_9 vss npn13G2
XR2T9 tail2_9 vss vss rppd w=2u l=9u
XQ2T10 emit2 imain tail2_10 vss npn13G2
XR2T10 tail2_10 vss vss rppd w=2u l=9u
XQ2T11 emit2 imain tail2_11 vss npn13G2
XR2T11 tail2_11 vss vss rppd w=2u l=9u
XQ2T12 emit2 imain tail2_12 vss npn13G2
XR2T12 tail2_12 vss vss rppd w=2u l=9u
XQ2T13 emit2 imain tail2_13 vss npn13G2
XR2T13 tail2_13 vss vss rppd w=2u l=9u
XQ2T14 emit2 imain tail2_14 vss npn13G2
XR2T14 tail2_14 vss vss rppd w=2u l=9u
XQ2T15 emit2 imain tail2_15 vss npn13G2
XR2T15 tail2_15 vss vss rppd w=2u l=9u
XQ2T16 emit2 imain tail2_16 vss npn13G2
XR2T16 tail2_16 vss vss rppd w=2u l=9u
XQ2T17 emit2 imain tail2_17 vss npn13G2
XR2T17 tail2_17 vss vss rppd w=2u l=9u
XQ2T18 emit2 imain tail2_18 vss npn13G2
XR2T18 tail2_18 vss vss rppd w=2u l=9u
XQ2T19 emit2 imain tail2_19 vss npn13G2
XR2T19 tail2_19 vss vss rppd w=2u l=9u
XQ2T20 emit2 imain tail2_20 vss npn13G2
XR2T20 tail2_20 vss vss rppd w=2u l=9u
XQ2T21 emit2 imain tail2_21 vss npn13G2
XR2T21 tail2_21 vss vss rppd w=2u l=9u
XQ2T22 emit2 imain tail2_22 vss npn13G2
XR2T22 tail2_22 vss vss rppd w=2u l=9u
XQ2T23 emit2 imain tail2_23 vss npn13G2
XR2T23 tail2_23 vss vss rppd w=2u l=9u

*** emphasis paths

* high-pass bias, 0.3 V below vcc
* The two sides of each filter return here in antiphase, so the node needs no decoupling.
XRHT vcc bias_hpf vss rppd w=1u l=2.038u
XRHB bias_hpf vss vss rppd w=1u l=16.654u

* path A filter, 30 ps (150 Ohm x 200 fF)
* On a 0.49 V stage 1 edge the filter node peaks at 0.21 V differential (0.30 V in path B),
* which still switches the pair fully.
XCAP inp hpf_ap cap_cmim w=11.55u l=11.55u
XCAN inn hpf_an cap_cmim w=11.55u l=11.55u
XRAP hpf_ap bias_hpf vss rppd w=1.4u l=0.538u
XRAN hpf_an bias_hpf vss rppd w=1.4u l=0.538u

* path A pair, six per side for 1 mA each at the 6 mA full scale
XQAP0 stage2n hpf_ap emit_a vss npn13G2
XQAP1 stage2n hpf_ap emit_a vss npn13G2
XQAP2 stage2n hpf_ap emit_a vss npn13G2
XQAP3 stage2n hpf_ap emit_a vss npn13G2
XQAP4 stage2n hpf_ap emit_a vss npn13G2
XQAP5 stage2n hpf_ap emit_a vss npn13G2
XQAN0 stage2p hpf_an emit_a vss npn13G2
XQAN1 stage2p hpf_an emit_a vss npn13G2
XQAN2 stage2p hpf_an emit_a vss npn13G2
XQAN3 stage2p hpf_an emit_a vss npn13G2
XQAN4 stage2p hpf_an emit_a vss npn13G2
XQAN5 stage2p hpf_an emit_a vss npn13G2

* path A tail, three at 2 mA, 6 mA in the path at full scale
* 50 Ohm sets full scale on the standard line. A lower line gives a lower setting.
XQAT0 emit_a iemph_a tail_a0 vss npn13G2
XQAT1 emit_a iemph_a tail_a1 vss npn13G2
XQAT2 emit_a iemph_a tail_a2 vss npn13G2
XRAT0 tail_a0 vss vss rppd w=4u l=0.5u
XRAT1 tail_a1 vss vss rppd w=4u l=0.5u
XRAT2 tail_a2 vss vss rppd w=4u l=0.5u

* path B filter, 100 ps (250 Ohm x 400 fF)
XCBP inp hpf_bp cap_cmim w=16.33u l=16.33u
XCBN inn hpf_bn cap_cmim w=16.33u l=16.33u
XRBP hpf_bp bias_hpf vss rppd w=1.4u l=1.077u
XRBN hpf_bn bias_hpf vss rppd w=1.4u l=1.077u

* path B pair and tail, as path A
XQBP0 stage2n hpf_bp emit_b vss npn13G2
XQBP1 stage2n hpf_bp emit_b vss npn13G2
XQBP2 stage2n hpf_bp emit_b vss npn13G2
XQBP3 stage2n hpf_bp emit_b vss npn13G2
XQBP4 stage2n hpf_bp emit_b vss npn13G2
XQBP5 stage2n hpf_bp emit_b vss npn13G2
XQBN0 stage2p hpf_bn emit_b vss npn13G2
XQBN1 stage2p hpf_bn emit_b vss npn13G2
XQBN2 stage2p hpf_bn emit_b vss npn13G2
XQBN3 stage2p hpf_bn emit_b vss npn13G2
XQBN4 stage2p hpf_bn emit_b vss npn13G2
XQBN5 stage2p hpf_bn emit_b vss npn13G2
XQBT0 emit_b iemph_b tail_b0 vss npn13G2
XQBT1 emit_b iemph_b tail_b1 vss npn13G2
XQBT2 emit_b iemph_b tail_b2 vss npn13G2
XRBT0 tail_b0 vss vss rppd w=4u l=0.5u
XRBT1 tail_b1 vss vss rppd w=4u l=0.5u
XRBT2 tail_b2 vss vss rppd w=4u l=0.5u

*** stage 3, linear

* loads, 48 Ohm, six gain units in parallel, for a 0.19 V common-mode drop at 4 mA per side
XRL3P0 vcc stage3p vss rppd w=5u l=5.27u
XRL3P1 vcc stage3p vss rppd w=5u l=5.27u
XRL3P2 vcc stage3p vss rppd w=5u l=5.27u
XRL3P3 vcc stage3p vss rppd w=5u l=5.27u
XRL3P4 vcc stage3p vss rppd w=5u l=5.27u
XRL3P5 vcc stage3p vss rppd w=5u l=5.27u
XRL3N0 vcc stage3n vss rppd w=5u l=5.27u
XRL3N1 vcc stage3n vss rppd w=5u l=5.27u
XRL3N2 vcc stage3n vss rppd w=5u l=5.27u
XRL3N3 vcc stage3n vss rppd w=5u l=5.27u
XRL3N4 vcc stage3n vss rppd w=5u l=5.27u
XRL3N5 vcc stage3n vss rppd w=5u l=5.27u

* pair, sixteen per side at 0.25 mA, eight times the replica's two, so the devices' own emitter
* and base resistances scale with the current as the loads do
XQ3P0 stage3n stage2p emit3p vss npn13G2
XQ3P1 stage3n stage2p emit3p vss npn13G2
XQ3P2 stage3n stage2p emit3p vss npn13G2
XQ3P3 stage3n stage2p emit3p vss npn13G2
XQ3P4 stage3n stage2p emit3p vss npn13G2
XQ3P5 stage3n stage2p emit3p vss npn13G2
XQ3P6 stage3n stage2p emit3p vss npn13G2
XQ3P7 stage3n stage2p emit3p vss npn13G2
XQ3P8 stage3n stage2p emit3p vss npn13G2
XQ3P9 stage3n stage2p emit3p vss npn13G2
XQ3P10 stage3n stage2p emit3p vss npn13G2
XQ3P11 stage3n stage2p emit3p vss npn13G2
XQ3P12 stage3n stage2p emit3p vss npn13G2
XQ3P13 stage3n stage2p emit3p vss npn13G2
XQ3P14 stage3n stage2p emit3p vss npn13G2
XQ3P15 stage3n stage2p emit3p vss npn13G2
XQ3N0 stage3p stage2n emit3n vss npn13G2
XQ3N1 stage3p stage2n emit3n vss npn13G2
XQ3N2 stage3p stage2n emit3n vss npn13G2
XQ3N3 stage3p stage2n emit3n vss npn13G2
XQ3N4 stage3p stage2n emit3n vss npn13G2
XQ3N5 stage3p stage2n emit3n vss npn13G2
XQ3N6 stage3p stage2n emit3n vss npn13G2
XQ3N7 stage3p stage2n emit3n vss npn13G2
XQ3N8 stage3p stage2n emit3n vss npn13G2
XQ3N9 stage3p stage2n emit3n vss npn13G2
XQ3N10 stage3p stage2n emit3n vss npn13G2
XQ3N11 stage3p stage2n emit3n vss npn13G2
XQ3N12 stage3p stage2n emit3n vss npn13G2
XQ3N13 stage3p stage2n emit3n vss npn13G2
XQ3N14 stage3p stage2n emit3n vss npn13G2
XQ3N15 stage3p stage2n emit3n vss npn13G2

* degeneration between the emitters, 96 Ohm (three gain units) for a gain of 0.8
* Split tails keep the degeneration free of DC drop, so the tails keep their headroom at ss_cold.
XR3D0 emit3p emit3n vss rppd w=5u l=5.27u
XR3D1 emit3p emit3n vss rppd w=5u l=5.27u
XR3D2 emit3p emit3n vss rppd w=5u l=5.27u

* tails, two at 2 mA per side
XQ3TP0 coll3p0 ibias3 tail3p0 vss npn13G2
XQ3TP1 coll3p1 ibias3 tail3p1 vss npn13G2
XQ3TN0 coll3n0 ibias3 tail3n0 vss npn13G2
XQ3TN1 coll3n1 ibias3 tail3n1 vss npn13G2
* tail collector resistors
* The pair's sixteen devices a side run at 0.25 mA, so its emitters sit a low Vbe under stage 2's
* high level, and at ff_cold the bare tails read 1.66 V of Vce. 50 Ohm takes 0.1 V of it at 2 mA.
XR3CP0 emit3p coll3p0 vss rppd w=4u l=0.5u
XR3CP1 emit3p coll3p1 vss rppd w=4u l=0.5u
XR3CN0 emit3n coll3n0 vss rppd w=4u l=0.5u
XR3CN1 emit3n coll3n1 vss rppd w=4u l=0.5u
XR3TP0 tail3p0 vss vss rppd w=4u l=0.5u
XR3TP1 tail3p1 vss vss rppd w=4u l=0.5u
XR3TN0 tail3n0 vss vss rppd w=4u l=0.5u
XR3TN1 tail3n1 vss vss rppd w=4u l=0.5u

* followers into stage 4, six per side at 1.67 mA
* The follower's output impedance sets how much stage 4's base-collector capacitance adds at the pads.
* Six devices split the model's 28.5 Ohm emitter resistance and keep that to about 70 fF per side.
XQFP0 vcc stage3p base4p vss npn13G2
XQFP1 vcc stage3p base4p vss npn13G2
XQFP2 vcc stage3p base4p vss npn13G2
XQFP3 vcc stage3p base4p vss npn13G2
XQFP4 vcc stage3p base4p vss npn13G2
XQFP5 vcc stage3p base4p vss npn13G2
XQFN0 vcc stage3n base4n vss npn13G2
XQFN1 vcc stage3n base4n vss npn13G2
XQFN2 vcc stage3n base4n vss npn13G2
XQFN3 vcc stage3n base4n vss npn13G2
XQFN4 vcc stage3n base4n vss npn13G2
XQFN5 vcc stage3n base4n vss npn13G2
XQFTP0 base4p ibias3 tailfp0 vss npn13G2
XQFTP1 base4p ibias3 tailfp1 vss npn13G2
XQFTP2 base4p ibias3 tailfp2 vss npn13G2
XQFTP3 base4p ibias3 tailfp3 vss npn13G2
XQFTP4 base4p ibias3 tailfp4 vss npn13G2
XQFTP5 base4p ibias3 tailfp5 vss npn13G2
XQFTN0 base4n ibias3 tailfn0 vss npn13G2
XQFTN1 base4n ibias3 tailfn1 vss npn13G2
XQFTN2 base4n ibias3 tailfn2 vss npn13G2
XQFTN3 base4n ibias3 tailfn3 vss npn13G2
XQFTN4 base4n ibias3 tailfn4 vss npn13G2
XQFTN5 base4n ibias3 tailfn5 vss npn13G2
XRFTP0 tailfp0 vss vss rppd w=4u l=0.786u
XRFTP1 tailfp1 vss vss rppd w=4u l=0.786u
XRFTP2 tailfp2 vss vss rppd w=4u l=0.786u
XRFTP3 tailfp3 vss vss rppd w=4u l=0.786u
XRFTP4 tailfp4 vss vss rppd w=4u l=0.786u
XRFTP5 tailfp5 vss vss rppd w=4u l=0.786u
XRFTN0 tailfn0 vss vss rppd w=4u l=0.786u
XRFTN1 tailfn1 vss vss rppd w=4u l=0.786u
XRFTN2 tailfn2 vss vss rppd w=4u l=0.786u
XRFTN3 tailfn3 vss vss rppd w=4u l=0.786u
XRFTN4 tailfn4 vss vss rppd w=4u l=0.786u
XRFTN5 tailfn5 vss vss rppd w=4u l=0.786u

*** stage 4, linear

* 32 per side at 0.63 mA, 1.1 mA at the emphasised peak
* fT is still near 320 GHz at 1.1 mA (npn13G2 device table, tt).
* 144 Ohm each (two gain units in parallel) is 4.5 Ohm per side.
XQ4P0 padn base4p emit4p0 vss npn13G2
XR4P0A emit4p0 tail4 vss rppd w=5u l=5.27u
XR4P0B emit4p0 tail4 vss rppd w=5u l=5.27u
XQ4P1 padn base4p emit4p1 vss npn13G2
XR4P1A emit4p1 tail4 vss rppd w=5u l=5.27u
XR4P1B emit4p1 tail4 vss rppd w=5u l=5.27u
XQ4P2 padn base4p emit4p2 vss npn13G2
XR4P2A emit4p2 tail4 vss rppd w=5u l=5.27u
XR4P2B emit4p2 tail4 vss rppd w=5u l=5.27u
XQ4P3 padn base4p emit4p3 vss npn13G2
XR4P3A emit4p3 tail4 vss rppd w=5u l=5.27u
XR4P3B emit4p3 tail4 vss rppd w=5u l=5.27u
XQ4P4 padn base4p emit4p4 vss npn13G2
XR4P4A emit4p4 tail4 vss rppd w=5u l=5.27u
XR4P4B emit4p4 tail4 vss rppd w=5u l=5.27u
XQ4P5 padn base4p emit4p5 vss npn13G2
XR4P5A emit4p5 tail4 vss rppd w=5u l=5.27u
XR4P5B emit4p5 tail4 vss rppd w=5u l=5.27u
XQ4P6 padn base4p emit4p6 vss npn13G2
XR4P6A emit4p6 tail4 vss rppd w=5u l=5.27u
XR4P6B emit4p6 tail4 vss rppd w=5u l=5.27u
XQ4P7 padn base4p emit4p7 vss npn13G2
XR4P7A emit4p7 tail4 vss rppd w=5u l=5.27u
XR4P7B emit4p7 tail4 vss rppd w=5u l=5.27u
XQ4P8 padn base4p emit4p8 vss npn13G2
XR4P8A emit4p8 tail4 vss rppd w=5u l=5.27u
XR4P8B emit4p8 tail4 vss rppd w=5u l=5.27u
XQ4P9 padn base4p emit4p9 vss npn13G2
XR4P9A emit4p9 tail4 vss rppd w=5u l=5.27u
XR4P9B emit4p9 tail4 vss rppd w=5u l=5.27u
XQ4P10 padn base4p emit4p10 vss npn13G2
XR4P10A emit4p10 tail4 vss rppd w=5u l=5.27u
XR4P10B emit4p10 tail4 vss rppd w=5u l=5.27u
XQ4P11 padn base4p emit4p11 vss npn13G2
XR4P11A emit4p11 tail4 vss rppd w=5u l=5.27u
XR4P11B emit4p11 tail4 vss rppd w=5u l=5.27u
XQ4P12 padn base4p emit4p12 vss npn13G2
XR4P12A emit4p12 tail4 vss rppd w=5u l=5.27u
XR4P12B emit4p12 tail4 vss rppd w=5u l=5.27u
XQ4P13 padn base4p emit4p13 vss npn13G2
XR4P13A emit4p13 tail4 vss rppd w=5u l=5.27u
XR4P13B emit4p13 tail4 vss rppd w=5u l=5.27u
XQ4P14 padn base4p emit4p14 vss npn13G2
XR4P14A emit4p14 tail4 vss rppd w=5u l=5.27u
XR4P14B emit4p14 tail4 vss rppd w=5u l=5.27u
XQ4P15 padn base4p emit4p15 vss npn13G2
XR4P15A emit4p15 tail4 vss rppd w=5u l=5.27u
XR4P15B emit4p15 tail4 vss rppd w=5u l=5.27u
XQ4P16 padn base4p emit4p16 vss npn13G2
XR4P16A emit4p16 tail4 vss rppd w=5u l=5.27u
XR4P16B emit4p16 tail4 vss rppd w=5u l=5.27u
XQ4P17 padn base4p emit4p17 vss npn13G2
XR4P17A emit4p17 tail4 vss rppd w=5u l=5.27u
XR4P17B emit4p17 tail4 vss rppd w=5u l=5.27u
XQ4P18 padn base4p emit4p18 vss npn13G2
XR4P18A emit4p18 tail4 vss rppd w=5u l=5.27u
XR4P18B emit4p18 tail4 vss rppd w=5u l=5.27u
XQ4P19 padn base4p emit4p19 vss npn13G2
XR4P19A emit4p19 tail4 vss rppd w=5u l=5.27u
XR4P19B emit4p19 tail4 vss rppd w=5u l=5.27u
XQ4P20 padn base4p emit4p20 vss npn13G2
XR4P20A emit4p20 tail4 vss rppd w=5u l=5.27u
XR4P20B emit4p20 tail4 vss rppd w=5u l=5.27u
XQ4P21 padn base4p emit4p21 vss npn13G2
XR4P21A emit4p21 tail4 vss rppd w=5u l=5.27u
XR4P21B emit4p21 tail4 vss rppd w=5u l=5.27u
XQ4P22 padn base4p emit4p22 vss npn13G2
XR4P22A emit4p22 tail4 vss rppd w=5u l=5.27u
XR4P22B emit4p22 tail4 vss rppd w=5u l=5.27u
XQ4P23 padn base4p emit4p23 vss npn13G2
XR4P23A emit4p23 tail4 vss rppd w=5u l=5.27u
XR4P23B emit4p23 tail4 vss rppd w=5u l=5.27u
XQ4P24 padn base4p emit4p24 vss npn13G2
XR4P24A emit4p24 tail4 vss rppd w=5u l=5.27u
XR4P24B emit4p24 tail4 vss rppd w=5u l=5.27u
XQ4P25 padn base4p emit4p25 vss npn13G2
XR4P25A emit4p25 tail4 vss rppd w=5u l=5.27u
XR4P25B emit4p25 tail4 vss rppd w=5u l=5.27u
XQ4P26 padn base4p emit4p26 vss npn13G2
XR4P26A emit4p26 tail4 vss rppd w=5u l=5.27u
XR4P26B emit4p26 tail4 vss rppd w=5u l=5.27u
XQ4P27 padn base4p emit4p27 vss npn13G2
XR4P27A emit4p27 tail4 vss rppd w=5u l=5.27u
XR4P27B emit4p27 tail4 vss rppd w=5u l=5.27u
XQ4P28 padn base4p emit4p28 vss npn13G2
XR4P28A emit4p28 tail4 vss rppd w=5u l=5.27u
XR4P28B emit4p28 tail4 vss rppd w=5u l=5.27u
XQ4P29 padn base4p emit4p29 vss npn13G2
XR4P29A emit4p29 tail4 vss rppd w=5u l=5.27u
XR4P29B emit4p29 tail4 vss rppd w=5u l=5.27u
XQ4P30 padn base4p emit4p30 vss npn13G2
XR4P30A emit4p30 tail4 vss rppd w=5u l=5.27u
XR4P30B emit4p30 tail4 vss rppd w=5u l=5.27u
XQ4P31 padn base4p emit4p31 vss npn13G2
XR4P31A emit4p31 tail4 vss rppd w=5u l=5.27u
XR4P31B emit4p31 tail4 vss rppd w=5u l=5.27u
XQ4N0 padp base4n emit4n0 vss npn13G2
XR4N0A emit4n0 tail4 vss rppd w=5u l=5.27u
XR4N0B emit4n0 tail4 vss rppd w=5u l=5.27u
XQ4N1 padp base4n emit4n1 vss npn13G2
XR4N1A emit4n1 tail4 vss rppd w=5u l=5.27u
XR4N1B emit4n1 tail4 vss rppd w=5u l=5.27u
XQ4N2 padp base4n emit4n2 vss npn13G2
XR4N2A emit4n2 tail4 vss rppd w=5u l=5.27u
XR4N2B emit4n2 tail4 vss rppd w=5u l=5.27u
XQ4N3 padp base4n emit4n3 vss npn13G2
XR4N3A emit4n3 tail4 vss rppd w=5u l=5.27u
XR4N3B emit4n3 tail4 vss rppd w=5u l=5.27u
XQ4N4 padp base4n emit4n4 vss npn13G2
XR4N4A emit4n4 tail4 vss rppd w=5u l=5.27u
XR4N4B emit4n4 tail4 vss rppd w=5u l=5.27u
XQ4N5 padp base4n emit4n5 vss npn13G2
XR4N5A emit4n5 tail4 vss rppd w=5u l=5.27u
XR4N5B emit4n5 tail4 vss rppd w=5u l=5.27u
XQ4N6 padp base4n emit4n6 vss npn13G2
XR4N6A emit4n6 tail4 vss rppd w=5u l=5.27u
XR4N6B emit4n6 tail4 vss rppd w=5u l=5.27u
XQ4N7 padp base4n emit4n7 vss npn13G2
XR4N7A emit4n7 tail4 vss rppd w=5u l=5.27u
XR4N7B emit4n7 tail4 vss rppd w=5u l=5.27u
XQ4N8 padp base4n emit4n8 vss npn13G2
XR4N8A emit4n8 tail4 vss rppd w=5u l=5.27u
XR4N8B emit4n8 tail4 vss rppd w=5u l=5.27u
XQ4N9 padp base4n emit4n9 vss npn13G2
XR4N9A emit4n9 tail4 vss rppd w=5u l=5.27u
XR4N9B emit4n9 tail4 vss rppd w=5u l=5.27u
XQ4N10 padp base4n emit4n10 vss npn13G2
XR4N10A emit4n10 tail4 vss rppd w=5u l=5.27u
XR4N10B emit4n10 tail4 vss rppd w=5u l=5.27u
XQ4N11 padp base4n emit4n11 vss npn13G2
XR4N11A emit4n11 tail4 vss rppd w=5u l=5.27u
XR4N11B emit4n11 tail4 vss rppd w=5u l=5.27u
XQ4N12 padp base4n emit4n12 vss npn13G2
XR4N12A emit4n12 tail4 vss rppd w=5u l=5.27u
XR4N12B emit4n12 tail4 vss rppd w=5u l=5.27u
XQ4N13 padp base4n emit4n13 vss npn13G2
XR4N13A emit4n13 tail4 vss rppd w=5u l=5.27u
XR4N13B emit4n13 tail4 vss rppd w=5u l=5.27u
XQ4N14 padp base4n emit4n14 vss npn13G2
XR4N14A emit4n14 tail4 vss rppd w=5u l=5.27u
XR4N14B emit4n14 tail4 vss rppd w=5u l=5.27u
XQ4N15 padp base4n emit4n15 vss npn13G2
XR4N15A emit4n15 tail4 vss rppd w=5u l=5.27u
XR4N15B emit4n15 tail4 vss rppd w=5u l=5.27u
XQ4N16 padp base4n emit4n16 vss npn13G2
XR4N16A emit4n16 tail4 vss rppd w=5u l=5.27u
XR4N16B emit4n16 tail4 vss rppd w=5u l=5.27u
XQ4N17 padp base4n emit4n17 vss npn13G2
XR4N17A emit4n17 tail4 vss rppd w=5u l=5.27u
XR4N17B emit4n17 tail4 vss rppd w=5u l=5.27u
XQ4N18 padp base4n emit4n18 vss npn13G2
XR4N18A emit4n18 tail4 vss rppd w=5u l=5.27u
XR4N18B emit4n18 tail4 vss rppd w=5u l=5.27u
XQ4N19 padp base4n emit4n19 vss npn13G2
XR4N19A emit4n19 tail4 vss rppd w=5u l=5.27u
XR4N19B emit4n19 tail4 vss rppd w=5u l=5.27u
XQ4N20 padp base4n emit4n20 vss npn13G2
XR4N20A emit4n20 tail4 vss rppd w=5u l=5.27u
XR4N20B emit4n20 tail4 vss rppd w=5u l=5.27u
XQ4N21 padp base4n emit4n21 vss npn13G2
XR4N21A emit4n21 tail4 vss rppd w=5u l=5.27u
XR4N21B emit4n21 tail4 vss rppd w=5u l=5.27u
XQ4N22 padp base4n emit4n22 vss npn13G2
XR4N22A emit4n22 tail4 vss rppd w=5u l=5.27u
XR4N22B emit4n22 tail4 vss rppd w=5u l=5.27u
XQ4N23 padp base4n emit4n23 vss npn13G2
XR4N23A emit4n23 tail4 vss rppd w=5u l=5.27u
XR4N23B emit4n23 tail4 vss rppd w=5u l=5.27u
XQ4N24 padp base4n emit4n24 vss npn13G2
XR4N24A emit4n24 tail4 vss rppd w=5u l=5.27u
XR4N24B emit4n24 tail4 vss rppd w=5u l=5.27u
XQ4N25 padp base4n emit4n25 vss npn13G2
XR4N25A emit4n25 tail4 vss rppd w=5u l=5.27u
XR4N25B emit4n25 tail4 vss rppd w=5u l=5.27u
XQ4N26 padp base4n emit4n26 vss npn13G2
XR4N26A emit4n26 tail4 vss rppd w=5u l=5.27u
XR4N26B emit4n26 tail4 vss rppd w=5u l=5.27u
XQ4N27 padp base4n emit4n27 vss npn13G2
XR4N27A emit4n27 tail4 vss rppd w=5u l=5.27u
XR4N27B emit4n27 tail4 vss rppd w=5u l=5.27u
XQ4N28 padp base4n emit4n28 vss npn13G2
XR4N28A emit4n28 tail4 vss rppd w=5u l=5.27u
XR4N28B emit4n28 tail4 vss rppd w=5u l=5.27u
XQ4N29 padp base4n emit4n29 vss npn13G2
XR4N29A emit4n29 tail4 vss rppd w=5u l=5.27u
XR4N29B emit4n29 tail4 vss rppd w=5u l=5.27u
XQ4N30 padp base4n emit4n30 vss npn13G2
XR4N30A emit4n30 tail4 vss rppd w=5u l=5.27u
XR4N30B emit4n30 tail4 vss rppd w=5u l=5.27u
XQ4N31 padp base4n emit4n31 vss npn13G2
XR4N31A emit4n31 tail4 vss rppd w=5u l=5.27u
XR4N31B emit4n31 tail4 vss rppd w=5u l=5.27u

* fixed 40 mA tail on the NMOS line
* 800 fingers of the reference's own 2 um, so no narrow-width offset. At ss_cold the tail node
* sits near 0.15 V and the device gives about 35 mA in triode.
XM4 tail4 ibias4 vss vss sg13_lv_nmos w=1600u l=0.5u ng=800

* tail bleed
* With vdd or IREF down, the followers lift the tail to 1.43 V at ff_cold. 700 Ohm draws enough
* through stage 4 to hold it near 1.2 V, and adds 0.2 to 0.8 mA to the tail in normal operation.
XRBL tail4 vss vss rppd w=2u l=5.115u

* back termination, 50 Ohm, w for 40 mA
XRTP vcc padp vss rppd w=40u l=7.423u
XRTN vcc padn vss rppd w=40u l=7.423u

* wiring
XCW2P stage2p vss cparasitic c=20f
XCW2N stage2n vss cparasitic c=20f
XCWAP hpf_ap vss cparasitic c=5f
XCWAN hpf_an vss cparasitic c=5f
XCWBP hpf_bp vss cparasitic c=5f
XCWBN hpf_bn vss cparasitic c=5f
XCW3P stage3p vss cparasitic c=10f
XCW3N stage3n vss cparasitic c=10f
XCW4P base4p vss cparasitic c=30f
XCW4N base4n vss cparasitic c=30f
XCWT tail4 vss cparasitic c=50f
XCWPP padp vss cparasitic c=40f
XCWPN padn vss cparasitic c=40f

.ends tx_driver
