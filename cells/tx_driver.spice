* tx_driver: output buffer stages 2 to 4 with emphasis paths A and B and the back termination
.subckt tx_driver inp inn padp padn imain iemph_a iemph_b ibias3 ibias4 vcc vdd vss

*** stage 2, the summing node

* loads
* 18 Ohm keeps the on side within 0.4 V of vcc when main and full-scale emphasis (18 mA) meet at a peak,
* because the stage 2 and stage 3 devices both take their base high near vcc. w for 18 mA.
XRL2P top2 stage2p vss rppd w=18u l=0.977u
XRL2N top2 stage2n vss rppd w=18u l=0.977u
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

* main tail on imain, three at 2 mA, 50 Ohm from the npn line
* 2 mA stays below the 2.7 mA peak-fT current at 1.2 V (npn13G2 device table, tt).
XQ2T0 coll2a imain tail2a vss npn13G2
XQ2T1 coll2b imain tail2b vss npn13G2
XQ2T2 coll2c imain tail2c vss npn13G2
XR2T0 tail2a vss vss rppd w=4u l=0.5u
XR2T1 tail2b vss vss rppd w=4u l=0.5u
XR2T2 tail2c vss vss rppd w=4u l=0.5u

* tail collector resistors
* The pair's emitters sit a Vbe below stage 1's high level, so at ff_cold the tails alone read a
* terminal Vce of 1.62 V. 80 Ohm takes 0.16 V of it at 2 mA.
XR2C0 emit2 coll2a vss rppd w=4u l=1u
XR2C1 emit2 coll2b vss rppd w=4u l=1u
XR2C2 emit2 coll2c vss rppd w=4u l=1u

*** emphasis paths

* filter drivers
* Followers take the filters off stage 1, whose 40 Ohm loads against the 94 Ohm filter input lost
* 30% of each edge and recovered only with the 116 ps of path B. Four per side at 0.83 mA.
XQHP0 vcc inp drivep vss npn13G2
XQHP1 vcc inp drivep vss npn13G2
XQHP2 vcc inp drivep vss npn13G2
XQHP3 vcc inp drivep vss npn13G2
XQHN0 vcc inn driven vss npn13G2
XQHN1 vcc inn driven vss npn13G2
XQHN2 vcc inn driven vss npn13G2
XQHN3 vcc inn driven vss npn13G2

* driver tails, two at 1.67 mA per side, 80 Ohm collector resistors for Vce at ff_cold
XQHTP0 drivep_c0 ibias3 drivep_e0 vss npn13G2
XQHTP1 drivep_c1 ibias3 drivep_e1 vss npn13G2
XQHTN0 driven_c0 ibias3 driven_e0 vss npn13G2
XQHTN1 driven_c1 ibias3 driven_e1 vss npn13G2
XRHTP0 drivep_e0 vss vss rppd w=4u l=0.786u
XRHTP1 drivep_e1 vss vss rppd w=4u l=0.786u
XRHTN0 driven_e0 vss vss rppd w=4u l=0.786u
XRHTN1 driven_e1 vss vss rppd w=4u l=0.786u
XRHCP0 drivep drivep_c0 vss rppd w=4u l=1u
XRHCP1 drivep drivep_c1 vss rppd w=4u l=1u
XRHCN0 driven driven_c0 vss rppd w=4u l=1u
XRHCN1 driven driven_c1 vss rppd w=4u l=1u

* high-pass bias, 0.3 V below vcc
* The two sides of each filter return here in antiphase, so the node needs no decoupling.
XRHT vcc bias_hpf vss rppd w=1u l=2.038u
XRHB bias_hpf vss vss rppd w=1u l=16.654u

* path A filter, 30 ps (150 Ohm x 200 fF)
* On a 0.49 V stage 1 edge the filter node peaks at 0.21 V differential (0.30 V in path B),
* which still switches the pair fully.
XCAP drivep hpf_ap cap_cmim w=11.55u l=11.55u
XCAN driven hpf_an cap_cmim w=11.55u l=11.55u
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
XCBP drivep hpf_bp cap_cmim w=16.33u l=16.33u
XCBN driven hpf_bn cap_cmim w=16.33u l=16.33u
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

* loads, 41 Ohm for a 0.164 V common-mode drop at 4 mA per side
* With 0.14 V the pair steered 80% of its tail at the peak and compressed it. 0.164 V brings that to 68%,
* and the followers' lower Vbe below keeps the loop's shift positive at ff_cold.
XRL3P vcc stage3p vss rppd w=6u l=0.6775u
XRL3N vcc stage3n vss rppd w=6u l=0.6775u

* pair, six per side so the peak current stays near 1 mA a device
XQ3P0 stage3n stage2p emit3p vss npn13G2
XQ3P1 stage3n stage2p emit3p vss npn13G2
XQ3P2 stage3n stage2p emit3p vss npn13G2
XQ3P3 stage3n stage2p emit3p vss npn13G2
XQ3P4 stage3n stage2p emit3p vss npn13G2
XQ3P5 stage3n stage2p emit3p vss npn13G2
XQ3N0 stage3p stage2n emit3n vss npn13G2
XQ3N1 stage3p stage2n emit3n vss npn13G2
XQ3N2 stage3p stage2n emit3n vss npn13G2
XQ3N3 stage3p stage2n emit3n vss npn13G2
XQ3N4 stage3p stage2n emit3n vss npn13G2
XQ3N5 stage3p stage2n emit3n vss npn13G2

* degeneration between the emitters, 77 Ohm for a gain of 0.8 on the 41 Ohm loads
* Split tails keep the degeneration free of DC drop, so the tails keep their headroom at ss_cold.
XR3D emit3p emit3n vss rppd w=4u l=0.914u

* tails, two at 2 mA per side
XQ3TP0 coll3p0 ibias3 tail3p0 vss npn13G2
XQ3TP1 coll3p1 ibias3 tail3p1 vss npn13G2
XQ3TN0 coll3n0 ibias3 tail3n0 vss npn13G2
XQ3TN1 coll3n1 ibias3 tail3n1 vss npn13G2
XR3TP0 tail3p0 vss vss rppd w=4u l=0.5u
XR3TP1 tail3p1 vss vss rppd w=4u l=0.5u
XR3TN0 tail3n0 vss vss rppd w=4u l=0.5u
XR3TN1 tail3n1 vss vss rppd w=4u l=0.5u
* 50 Ohm in each tail collector keeps the terminal Vce under 1.5 V at ff_cold
XR3CP0 emit3p coll3p0 vss rppd w=4u l=0.5u
XR3CP1 emit3p coll3p1 vss rppd w=4u l=0.5u
XR3CN0 emit3n coll3n0 vss rppd w=4u l=0.5u
XR3CN1 emit3n coll3n1 vss rppd w=4u l=0.5u

* level shift into the followers
* The common-mode loop pulls up to 0.3 mA through 1 kOhm to set the stage 4 bases. The follower input
* is high impedance, so the resistor costs no gain. 40 pF carries the edges past it and is the
* dominant pole of the loop (4 MHz, crossing near 100 MHz).
XRSHP stage3p followp vss rppd w=1u l=3.58u
XRSHN stage3n follown vss rppd w=1u l=3.58u
XCSHP stage3p followp cap_cmim w=163.3u l=163.3u
XCSHN stage3n follown cap_cmim w=163.3u l=163.3u

* followers into stage 4, twelve per side at 0.83 mA
* Twelve devices lower the output impedance that stage 4's base-collector capacitance sees from the pads.
* Half the current each gives 18 mV less Vbe, which the larger stage 3 drop takes back.
XQFP0 vcc followp base4p vss npn13G2
XQFP1 vcc followp base4p vss npn13G2
XQFP2 vcc followp base4p vss npn13G2
XQFP3 vcc followp base4p vss npn13G2
XQFP4 vcc followp base4p vss npn13G2
XQFP5 vcc followp base4p vss npn13G2
XQFP6 vcc followp base4p vss npn13G2
XQFP7 vcc followp base4p vss npn13G2
XQFP8 vcc followp base4p vss npn13G2
XQFP9 vcc followp base4p vss npn13G2
XQFP10 vcc followp base4p vss npn13G2
XQFP11 vcc followp base4p vss npn13G2
XQFN0 vcc follown base4n vss npn13G2
XQFN1 vcc follown base4n vss npn13G2
XQFN2 vcc follown base4n vss npn13G2
XQFN3 vcc follown base4n vss npn13G2
XQFN4 vcc follown base4n vss npn13G2
XQFN5 vcc follown base4n vss npn13G2
XQFN6 vcc follown base4n vss npn13G2
XQFN7 vcc follown base4n vss npn13G2
XQFN8 vcc follown base4n vss npn13G2
XQFN9 vcc follown base4n vss npn13G2
XQFN10 vcc follown base4n vss npn13G2
XQFN11 vcc follown base4n vss npn13G2

* follower tails on the npn line, 184 Ohm for 0.83 mA
XQFTP0 base4p ibias3 tailfp0 vss npn13G2
XQFTP1 base4p ibias3 tailfp1 vss npn13G2
XQFTP2 base4p ibias3 tailfp2 vss npn13G2
XQFTP3 base4p ibias3 tailfp3 vss npn13G2
XQFTP4 base4p ibias3 tailfp4 vss npn13G2
XQFTP5 base4p ibias3 tailfp5 vss npn13G2
XQFTP6 base4p ibias3 tailfp6 vss npn13G2
XQFTP7 base4p ibias3 tailfp7 vss npn13G2
XQFTP8 base4p ibias3 tailfp8 vss npn13G2
XQFTP9 base4p ibias3 tailfp9 vss npn13G2
XQFTP10 base4p ibias3 tailfp10 vss npn13G2
XQFTP11 base4p ibias3 tailfp11 vss npn13G2
XQFTN0 base4n ibias3 tailfn0 vss npn13G2
XQFTN1 base4n ibias3 tailfn1 vss npn13G2
XQFTN2 base4n ibias3 tailfn2 vss npn13G2
XQFTN3 base4n ibias3 tailfn3 vss npn13G2
XQFTN4 base4n ibias3 tailfn4 vss npn13G2
XQFTN5 base4n ibias3 tailfn5 vss npn13G2
XQFTN6 base4n ibias3 tailfn6 vss npn13G2
XQFTN7 base4n ibias3 tailfn7 vss npn13G2
XQFTN8 base4n ibias3 tailfn8 vss npn13G2
XQFTN9 base4n ibias3 tailfn9 vss npn13G2
XQFTN10 base4n ibias3 tailfn10 vss npn13G2
XQFTN11 base4n ibias3 tailfn11 vss npn13G2
XRFTP0 tailfp0 vss vss rppd w=2u l=1.150u
XRFTP1 tailfp1 vss vss rppd w=2u l=1.150u
XRFTP2 tailfp2 vss vss rppd w=2u l=1.150u
XRFTP3 tailfp3 vss vss rppd w=2u l=1.150u
XRFTP4 tailfp4 vss vss rppd w=2u l=1.150u
XRFTP5 tailfp5 vss vss rppd w=2u l=1.150u
XRFTP6 tailfp6 vss vss rppd w=2u l=1.150u
XRFTP7 tailfp7 vss vss rppd w=2u l=1.150u
XRFTP8 tailfp8 vss vss rppd w=2u l=1.150u
XRFTP9 tailfp9 vss vss rppd w=2u l=1.150u
XRFTP10 tailfp10 vss vss rppd w=2u l=1.150u
XRFTP11 tailfp11 vss vss rppd w=2u l=1.150u
XRFTN0 tailfn0 vss vss rppd w=2u l=1.150u
XRFTN1 tailfn1 vss vss rppd w=2u l=1.150u
XRFTN2 tailfn2 vss vss rppd w=2u l=1.150u
XRFTN3 tailfn3 vss vss rppd w=2u l=1.150u
XRFTN4 tailfn4 vss vss rppd w=2u l=1.150u
XRFTN5 tailfn5 vss vss rppd w=2u l=1.150u
XRFTN6 tailfn6 vss vss rppd w=2u l=1.150u
XRFTN7 tailfn7 vss vss rppd w=2u l=1.150u
XRFTN8 tailfn8 vss vss rppd w=2u l=1.150u
XRFTN9 tailfn9 vss vss rppd w=2u l=1.150u
XRFTN10 tailfn10 vss vss rppd w=2u l=1.150u
XRFTN11 tailfn11 vss vss rppd w=2u l=1.150u

*** stage 4, linear

* 40 per side at 0.5 mA, 0.9 mA at the emphasised peak
* Eight more than the first lane's 32 lower the collector drop and the drive at the peak, which takes
* the internal Vbc plus the off device's Vce under the 2.1 V the two limits allow at ss_cold.
* 180 Ohm each is 4.5 Ohm per side, and w keeps the peak under 0.8 mA/um.
XQ4P0 padn base4p emit4p0 vss npn13G2
XR4P0 emit4p0 tail4 vss rppd w=1.4u l=0.703u
XQ4P1 padn base4p emit4p1 vss npn13G2
XR4P1 emit4p1 tail4 vss rppd w=1.4u l=0.703u
XQ4P2 padn base4p emit4p2 vss npn13G2
XR4P2 emit4p2 tail4 vss rppd w=1.4u l=0.703u
XQ4P3 padn base4p emit4p3 vss npn13G2
XR4P3 emit4p3 tail4 vss rppd w=1.4u l=0.703u
XQ4P4 padn base4p emit4p4 vss npn13G2
XR4P4 emit4p4 tail4 vss rppd w=1.4u l=0.703u
XQ4P5 padn base4p emit4p5 vss npn13G2
XR4P5 emit4p5 tail4 vss rppd w=1.4u l=0.703u
XQ4P6 padn base4p emit4p6 vss npn13G2
XR4P6 emit4p6 tail4 vss rppd w=1.4u l=0.703u
XQ4P7 padn base4p emit4p7 vss npn13G2
XR4P7 emit4p7 tail4 vss rppd w=1.4u l=0.703u
XQ4P8 padn base4p emit4p8 vss npn13G2
XR4P8 emit4p8 tail4 vss rppd w=1.4u l=0.703u
XQ4P9 padn base4p emit4p9 vss npn13G2
XR4P9 emit4p9 tail4 vss rppd w=1.4u l=0.703u
XQ4P10 padn base4p emit4p10 vss npn13G2
XR4P10 emit4p10 tail4 vss rppd w=1.4u l=0.703u
XQ4P11 padn base4p emit4p11 vss npn13G2
XR4P11 emit4p11 tail4 vss rppd w=1.4u l=0.703u
XQ4P12 padn base4p emit4p12 vss npn13G2
XR4P12 emit4p12 tail4 vss rppd w=1.4u l=0.703u
XQ4P13 padn base4p emit4p13 vss npn13G2
XR4P13 emit4p13 tail4 vss rppd w=1.4u l=0.703u
XQ4P14 padn base4p emit4p14 vss npn13G2
XR4P14 emit4p14 tail4 vss rppd w=1.4u l=0.703u
XQ4P15 padn base4p emit4p15 vss npn13G2
XR4P15 emit4p15 tail4 vss rppd w=1.4u l=0.703u
XQ4P16 padn base4p emit4p16 vss npn13G2
XR4P16 emit4p16 tail4 vss rppd w=1.4u l=0.703u
XQ4P17 padn base4p emit4p17 vss npn13G2
XR4P17 emit4p17 tail4 vss rppd w=1.4u l=0.703u
XQ4P18 padn base4p emit4p18 vss npn13G2
XR4P18 emit4p18 tail4 vss rppd w=1.4u l=0.703u
XQ4P19 padn base4p emit4p19 vss npn13G2
XR4P19 emit4p19 tail4 vss rppd w=1.4u l=0.703u
XQ4P20 padn base4p emit4p20 vss npn13G2
XR4P20 emit4p20 tail4 vss rppd w=1.4u l=0.703u
XQ4P21 padn base4p emit4p21 vss npn13G2
XR4P21 emit4p21 tail4 vss rppd w=1.4u l=0.703u
XQ4P22 padn base4p emit4p22 vss npn13G2
XR4P22 emit4p22 tail4 vss rppd w=1.4u l=0.703u
XQ4P23 padn base4p emit4p23 vss npn13G2
XR4P23 emit4p23 tail4 vss rppd w=1.4u l=0.703u
XQ4P24 padn base4p emit4p24 vss npn13G2
XR4P24 emit4p24 tail4 vss rppd w=1.4u l=0.703u
XQ4P25 padn base4p emit4p25 vss npn13G2
XR4P25 emit4p25 tail4 vss rppd w=1.4u l=0.703u
XQ4P26 padn base4p emit4p26 vss npn13G2
XR4P26 emit4p26 tail4 vss rppd w=1.4u l=0.703u
XQ4P27 padn base4p emit4p27 vss npn13G2
XR4P27 emit4p27 tail4 vss rppd w=1.4u l=0.703u
XQ4P28 padn base4p emit4p28 vss npn13G2
XR4P28 emit4p28 tail4 vss rppd w=1.4u l=0.703u
XQ4P29 padn base4p emit4p29 vss npn13G2
XR4P29 emit4p29 tail4 vss rppd w=1.4u l=0.703u
XQ4P30 padn base4p emit4p30 vss npn13G2
XR4P30 emit4p30 tail4 vss rppd w=1.4u l=0.703u
XQ4P31 padn base4p emit4p31 vss npn13G2
XR4P31 emit4p31 tail4 vss rppd w=1.4u l=0.703u
XQ4N0 padp base4n emit4n0 vss npn13G2
XR4N0 emit4n0 tail4 vss rppd w=1.4u l=0.703u
XQ4N1 padp base4n emit4n1 vss npn13G2
XR4N1 emit4n1 tail4 vss rppd w=1.4u l=0.703u
XQ4N2 padp base4n emit4n2 vss npn13G2
XR4N2 emit4n2 tail4 vss rppd w=1.4u l=0.703u
XQ4N3 padp base4n emit4n3 vss npn13G2
XR4N3 emit4n3 tail4 vss rppd w=1.4u l=0.703u
XQ4N4 padp base4n emit4n4 vss npn13G2
XR4N4 emit4n4 tail4 vss rppd w=1.4u l=0.703u
XQ4N5 padp base4n emit4n5 vss npn13G2
XR4N5 emit4n5 tail4 vss rppd w=1.4u l=0.703u
XQ4N6 padp base4n emit4n6 vss npn13G2
XR4N6 emit4n6 tail4 vss rppd w=1.4u l=0.703u
XQ4N7 padp base4n emit4n7 vss npn13G2
XR4N7 emit4n7 tail4 vss rppd w=1.4u l=0.703u
XQ4N8 padp base4n emit4n8 vss npn13G2
XR4N8 emit4n8 tail4 vss rppd w=1.4u l=0.703u
XQ4N9 padp base4n emit4n9 vss npn13G2
XR4N9 emit4n9 tail4 vss rppd w=1.4u l=0.703u
XQ4N10 padp base4n emit4n10 vss npn13G2
XR4N10 emit4n10 tail4 vss rppd w=1.4u l=0.703u
XQ4N11 padp base4n emit4n11 vss npn13G2
XR4N11 emit4n11 tail4 vss rppd w=1.4u l=0.703u
XQ4N12 padp base4n emit4n12 vss npn13G2
XR4N12 emit4n12 tail4 vss rppd w=1.4u l=0.703u
XQ4N13 padp base4n emit4n13 vss npn13G2
XR4N13 emit4n13 tail4 vss rppd w=1.4u l=0.703u
XQ4N14 padp base4n emit4n14 vss npn13G2
XR4N14 emit4n14 tail4 vss rppd w=1.4u l=0.703u
XQ4N15 padp base4n emit4n15 vss npn13G2
XR4N15 emit4n15 tail4 vss rppd w=1.4u l=0.703u
XQ4N16 padp base4n emit4n16 vss npn13G2
XR4N16 emit4n16 tail4 vss rppd w=1.4u l=0.703u
XQ4N17 padp base4n emit4n17 vss npn13G2
XR4N17 emit4n17 tail4 vss rppd w=1.4u l=0.703u
XQ4N18 padp base4n emit4n18 vss npn13G2
XR4N18 emit4n18 tail4 vss rppd w=1.4u l=0.703u
XQ4N19 padp base4n emit4n19 vss npn13G2
XR4N19 emit4n19 tail4 vss rppd w=1.4u l=0.703u
XQ4N20 padp base4n emit4n20 vss npn13G2
XR4N20 emit4n20 tail4 vss rppd w=1.4u l=0.703u
XQ4N21 padp base4n emit4n21 vss npn13G2
XR4N21 emit4n21 tail4 vss rppd w=1.4u l=0.703u
XQ4N22 padp base4n emit4n22 vss npn13G2
XR4N22 emit4n22 tail4 vss rppd w=1.4u l=0.703u
XQ4N23 padp base4n emit4n23 vss npn13G2
XR4N23 emit4n23 tail4 vss rppd w=1.4u l=0.703u
XQ4N24 padp base4n emit4n24 vss npn13G2
XR4N24 emit4n24 tail4 vss rppd w=1.4u l=0.703u
XQ4N25 padp base4n emit4n25 vss npn13G2
XR4N25 emit4n25 tail4 vss rppd w=1.4u l=0.703u
XQ4N26 padp base4n emit4n26 vss npn13G2
XR4N26 emit4n26 tail4 vss rppd w=1.4u l=0.703u
XQ4N27 padp base4n emit4n27 vss npn13G2
XR4N27 emit4n27 tail4 vss rppd w=1.4u l=0.703u
XQ4N28 padp base4n emit4n28 vss npn13G2
XR4N28 emit4n28 tail4 vss rppd w=1.4u l=0.703u
XQ4N29 padp base4n emit4n29 vss npn13G2
XR4N29 emit4n29 tail4 vss rppd w=1.4u l=0.703u
XQ4N30 padp base4n emit4n30 vss npn13G2
XR4N30 emit4n30 tail4 vss rppd w=1.4u l=0.703u
XQ4N31 padp base4n emit4n31 vss npn13G2
XR4N31 emit4n31 tail4 vss rppd w=1.4u l=0.703u
XQ4P32 padn base4p emit4p32 vss npn13G2
XR4P32 emit4p32 tail4 vss rppd w=1.4u l=0.703u
XQ4P33 padn base4p emit4p33 vss npn13G2
XR4P33 emit4p33 tail4 vss rppd w=1.4u l=0.703u
XQ4P34 padn base4p emit4p34 vss npn13G2
XR4P34 emit4p34 tail4 vss rppd w=1.4u l=0.703u
XQ4P35 padn base4p emit4p35 vss npn13G2
XR4P35 emit4p35 tail4 vss rppd w=1.4u l=0.703u
XQ4P36 padn base4p emit4p36 vss npn13G2
XR4P36 emit4p36 tail4 vss rppd w=1.4u l=0.703u
XQ4P37 padn base4p emit4p37 vss npn13G2
XR4P37 emit4p37 tail4 vss rppd w=1.4u l=0.703u
XQ4P38 padn base4p emit4p38 vss npn13G2
XR4P38 emit4p38 tail4 vss rppd w=1.4u l=0.703u
XQ4P39 padn base4p emit4p39 vss npn13G2
XR4P39 emit4p39 tail4 vss rppd w=1.4u l=0.703u
XQ4N32 padp base4n emit4n32 vss npn13G2
XR4N32 emit4n32 tail4 vss rppd w=1.4u l=0.703u
XQ4N33 padp base4n emit4n33 vss npn13G2
XR4N33 emit4n33 tail4 vss rppd w=1.4u l=0.703u
XQ4N34 padp base4n emit4n34 vss npn13G2
XR4N34 emit4n34 tail4 vss rppd w=1.4u l=0.703u
XQ4N35 padp base4n emit4n35 vss npn13G2
XR4N35 emit4n35 tail4 vss rppd w=1.4u l=0.703u
XQ4N36 padp base4n emit4n36 vss npn13G2
XR4N36 emit4n36 tail4 vss rppd w=1.4u l=0.703u
XQ4N37 padp base4n emit4n37 vss npn13G2
XR4N37 emit4n37 tail4 vss rppd w=1.4u l=0.703u
XQ4N38 padp base4n emit4n38 vss npn13G2
XR4N38 emit4n38 tail4 vss rppd w=1.4u l=0.703u
XQ4N39 padp base4n emit4n39 vss npn13G2
XR4N39 emit4n39 tail4 vss rppd w=1.4u l=0.703u

*** stage 4 operating point

* common-mode sense, 2 kOhm from each pad and each stage 4 base
XRSPP padp pad_cm vss rppd w=0.5u l=3.72u
XRSPN padn pad_cm vss rppd w=0.5u l=3.72u
XRSBP base4p base_cm vss rppd w=0.5u l=3.72u
XRSBN base4n base_cm vss rppd w=0.5u l=3.72u

* offset, 100 uA through 2.2 kOhm puts the target 0.22 V below the pad common mode
* It scales with rppd (0.24 V at ss, 0.20 V at ff). The stress runs leave it about 15 mV either way.
XROFF pad_cm cm_target vss rppd w=0.5u l=1.937u
XQOFF cm_target ibias3 offset_e vss npn13G2
XROFFE offset_e vss vss rppd w=0.5u l=4.19u

* error amplifier, 100 uA per side into 4 kOhm with 470 Ohm degeneration
* The 0.4 V load drop leaves the pull-down pair below it about 1 V of Vce at every corner.
XQCA amp_ca base_cm amp_ea vss npn13G2
XQCB amp_cb cm_target amp_eb vss npn13G2
* 3 kOhm in each collector keeps the pair's Vce under 1.5 V
XRCCA amp_a amp_ca vss rppd w=0.5u l=5.5u
XRCCB amp_b amp_cb vss rppd w=0.5u l=5.5u
XRCEA amp_ea amp_t vss rppd w=0.5u l=0.63u
XRCEB amp_eb amp_t vss rppd w=0.5u l=0.63u
XRCA vcc amp_a vss rppd w=0.5u l=7.42u
XRCB vcc amp_b vss rppd w=0.5u l=7.42u
XMCT amp_t ibias4 vss vss sg13_lv_nmos w=8u l=0.5u ng=4

* pull-down pair, 0.6 mA, one side into each follower base and the other into vcc
XQEP followp amp_b pull_e vss npn13G2
XQEN follown amp_b pull_e vss npn13G2
XQF0 vcc amp_a pull_e vss npn13G2
XQF1 vcc amp_a pull_e vss npn13G2
XQET pull_e ibias3 pull_t vss npn13G2
XRET pull_t vss vss rppd w=1u l=0.92u

* tail, 40 mA from 1600 fingers at minimum length
* In triode at the slow corners, with about 0.07 V across it at ss_cold.
XM4 tail4 gate4 vss vss sg13_lv_nmos w=3200u l=0.13u ng=1600

* tail replica, one finger at 25 uA
* The amplifier holds the replica's drain at the tail node, so the tail carries 1600 times the
* replica's current whether it is in triode (ss_cold) or in saturation (ff_cold).
XMR replica gate4 vss vss sg13_lv_nmos w=2u l=0.13u
XMRB pmirror ibias4 vss vss sg13_lv_nmos w=2u l=0.5u
XMPD0 pmirror pmirror vdd vdd sg13_lv_pmos w=10u l=0.5u
XMPD1 pmirror pmirror vdd vdd sg13_lv_pmos w=10u l=0.5u
XMPR replica pmirror vdd vdd sg13_lv_pmos w=10u l=0.5u

* tail amplifier, PMOS pair on vdd, 25 uA per side
XMPT0 tail_amp pmirror vdd vdd sg13_lv_pmos w=10u l=0.5u
XMPT1 tail_amp pmirror vdd vdd sg13_lv_pmos w=10u l=0.5u
XMOA tail_da replica tail_amp vdd sg13_lv_pmos w=10u l=0.5u
XMOB gate4 tail4 tail_amp vdd sg13_lv_pmos w=10u l=0.5u
XMLA tail_da tail_da vss vss sg13_lv_nmos w=2u l=0.5u
XMLB gate4 tail_da vss vss sg13_lv_nmos w=2u l=0.5u

* tail bleed
* With vdd or IREF down, the followers lift the tail to 1.43 V at ff_cold. 700 Ohm draws enough
* through stage 4 to hold it near 1.2 V, and adds 0.2 to 0.8 mA to the tail in normal operation.
XRBL tail4 vss vss rppd w=2u l=5.115u

* back termination, 50 Ohm
* 24 um carries the 20 mA average of a side at 0.83 mA/um and saves 10 fF of body against 40 um.
XRTP vcc padp vss rppd w=24u l=4.347u
XRTN vcc padn vss rppd w=24u l=4.347u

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
XCWFP followp vss cparasitic c=10f
XCWFN follown vss cparasitic c=10f
XCWDP drivep vss cparasitic c=10f
XCWDN driven vss cparasitic c=10f
XCWCM base_cm vss cparasitic c=5f
XCWPM pad_cm vss cparasitic c=5f
XCWAA amp_a vss cparasitic c=5f
XCWAB amp_b vss cparasitic c=5f
XCWG4 gate4 vss cparasitic c=30f
XCWRP replica vss cparasitic c=2f
XCWCT cm_target vss cparasitic c=5f
XCWPE pull_e vss cparasitic c=5f
XCWAT amp_t vss cparasitic c=5f
XCWTA tail_amp vss cparasitic c=5f
XCWTD tail_da vss cparasitic c=3f
XCWPM0 pmirror vss cparasitic c=5f
XCWT tail4 vss cparasitic c=50f
XCWPP padp vss cparasitic c=40f
XCWPN padn vss cparasitic c=40f

.ends tx_driver
