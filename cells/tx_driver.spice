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
* The pair's emitters sit a Vbe below stage 1's high level, so at ff_cold with the swing at the top of
* its range the bare tails read a terminal Vce of 1.62 V. 80 Ohm takes 0.16 V of it at 2 mA.
XR2C0 emit2 coll2a vss rppd w=4u l=1u
XR2C1 emit2 coll2b vss rppd w=4u l=1u
XR2C2 emit2 coll2c vss rppd w=4u l=1u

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

* loads, 47.5 Ohm for a 0.19 V common-mode drop at 4 mA per side
XRL3P vcc stage3p vss rppd w=4.3u l=0.516u
XRL3N vcc stage3n vss rppd w=4.3u l=0.516u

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

* degeneration between the emitters, 93 Ohm for a gain of 0.8
* Split tails keep the degeneration free of DC drop, so the tails keep their headroom at ss_cold.
XR3D emit3p emit3n vss rppd w=4u l=1.162u

* tails, two at 2 mA per side
XQ3TP0 emit3p ibias3 tail3p0 vss npn13G2
XQ3TP1 emit3p ibias3 tail3p1 vss npn13G2
XQ3TN0 emit3n ibias3 tail3n0 vss npn13G2
XQ3TN1 emit3n ibias3 tail3n1 vss npn13G2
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
* 144 Ohm each is 4.5 Ohm per side, and w keeps the peak under 0.8 mA/um.
XQ4P0 padn base4p emit4p0 vss npn13G2
XR4P0 emit4p0 tail4 vss rppd w=1.4u l=0.506u
XQ4P1 padn base4p emit4p1 vss npn13G2
XR4P1 emit4p1 tail4 vss rppd w=1.4u l=0.506u
XQ4P2 padn base4p emit4p2 vss npn13G2
XR4P2 emit4p2 tail4 vss rppd w=1.4u l=0.506u
XQ4P3 padn base4p emit4p3 vss npn13G2
XR4P3 emit4p3 tail4 vss rppd w=1.4u l=0.506u
XQ4P4 padn base4p emit4p4 vss npn13G2
XR4P4 emit4p4 tail4 vss rppd w=1.4u l=0.506u
XQ4P5 padn base4p emit4p5 vss npn13G2
XR4P5 emit4p5 tail4 vss rppd w=1.4u l=0.506u
XQ4P6 padn base4p emit4p6 vss npn13G2
XR4P6 emit4p6 tail4 vss rppd w=1.4u l=0.506u
XQ4P7 padn base4p emit4p7 vss npn13G2
XR4P7 emit4p7 tail4 vss rppd w=1.4u l=0.506u
XQ4P8 padn base4p emit4p8 vss npn13G2
XR4P8 emit4p8 tail4 vss rppd w=1.4u l=0.506u
XQ4P9 padn base4p emit4p9 vss npn13G2
XR4P9 emit4p9 tail4 vss rppd w=1.4u l=0.506u
XQ4P10 padn base4p emit4p10 vss npn13G2
XR4P10 emit4p10 tail4 vss rppd w=1.4u l=0.506u
XQ4P11 padn base4p emit4p11 vss npn13G2
XR4P11 emit4p11 tail4 vss rppd w=1.4u l=0.506u
XQ4P12 padn base4p emit4p12 vss npn13G2
XR4P12 emit4p12 tail4 vss rppd w=1.4u l=0.506u
XQ4P13 padn base4p emit4p13 vss npn13G2
XR4P13 emit4p13 tail4 vss rppd w=1.4u l=0.506u
XQ4P14 padn base4p emit4p14 vss npn13G2
XR4P14 emit4p14 tail4 vss rppd w=1.4u l=0.506u
XQ4P15 padn base4p emit4p15 vss npn13G2
XR4P15 emit4p15 tail4 vss rppd w=1.4u l=0.506u
XQ4P16 padn base4p emit4p16 vss npn13G2
XR4P16 emit4p16 tail4 vss rppd w=1.4u l=0.506u
XQ4P17 padn base4p emit4p17 vss npn13G2
XR4P17 emit4p17 tail4 vss rppd w=1.4u l=0.506u
XQ4P18 padn base4p emit4p18 vss npn13G2
XR4P18 emit4p18 tail4 vss rppd w=1.4u l=0.506u
XQ4P19 padn base4p emit4p19 vss npn13G2
XR4P19 emit4p19 tail4 vss rppd w=1.4u l=0.506u
XQ4P20 padn base4p emit4p20 vss npn13G2
XR4P20 emit4p20 tail4 vss rppd w=1.4u l=0.506u
XQ4P21 padn base4p emit4p21 vss npn13G2
XR4P21 emit4p21 tail4 vss rppd w=1.4u l=0.506u
XQ4P22 padn base4p emit4p22 vss npn13G2
XR4P22 emit4p22 tail4 vss rppd w=1.4u l=0.506u
XQ4P23 padn base4p emit4p23 vss npn13G2
XR4P23 emit4p23 tail4 vss rppd w=1.4u l=0.506u
XQ4P24 padn base4p emit4p24 vss npn13G2
XR4P24 emit4p24 tail4 vss rppd w=1.4u l=0.506u
XQ4P25 padn base4p emit4p25 vss npn13G2
XR4P25 emit4p25 tail4 vss rppd w=1.4u l=0.506u
XQ4P26 padn base4p emit4p26 vss npn13G2
XR4P26 emit4p26 tail4 vss rppd w=1.4u l=0.506u
XQ4P27 padn base4p emit4p27 vss npn13G2
XR4P27 emit4p27 tail4 vss rppd w=1.4u l=0.506u
XQ4P28 padn base4p emit4p28 vss npn13G2
XR4P28 emit4p28 tail4 vss rppd w=1.4u l=0.506u
XQ4P29 padn base4p emit4p29 vss npn13G2
XR4P29 emit4p29 tail4 vss rppd w=1.4u l=0.506u
XQ4P30 padn base4p emit4p30 vss npn13G2
XR4P30 emit4p30 tail4 vss rppd w=1.4u l=0.506u
XQ4P31 padn base4p emit4p31 vss npn13G2
XR4P31 emit4p31 tail4 vss rppd w=1.4u l=0.506u
XQ4N0 padp base4n emit4n0 vss npn13G2
XR4N0 emit4n0 tail4 vss rppd w=1.4u l=0.506u
XQ4N1 padp base4n emit4n1 vss npn13G2
XR4N1 emit4n1 tail4 vss rppd w=1.4u l=0.506u
XQ4N2 padp base4n emit4n2 vss npn13G2
XR4N2 emit4n2 tail4 vss rppd w=1.4u l=0.506u
XQ4N3 padp base4n emit4n3 vss npn13G2
XR4N3 emit4n3 tail4 vss rppd w=1.4u l=0.506u
XQ4N4 padp base4n emit4n4 vss npn13G2
XR4N4 emit4n4 tail4 vss rppd w=1.4u l=0.506u
XQ4N5 padp base4n emit4n5 vss npn13G2
XR4N5 emit4n5 tail4 vss rppd w=1.4u l=0.506u
XQ4N6 padp base4n emit4n6 vss npn13G2
XR4N6 emit4n6 tail4 vss rppd w=1.4u l=0.506u
XQ4N7 padp base4n emit4n7 vss npn13G2
XR4N7 emit4n7 tail4 vss rppd w=1.4u l=0.506u
XQ4N8 padp base4n emit4n8 vss npn13G2
XR4N8 emit4n8 tail4 vss rppd w=1.4u l=0.506u
XQ4N9 padp base4n emit4n9 vss npn13G2
XR4N9 emit4n9 tail4 vss rppd w=1.4u l=0.506u
XQ4N10 padp base4n emit4n10 vss npn13G2
XR4N10 emit4n10 tail4 vss rppd w=1.4u l=0.506u
XQ4N11 padp base4n emit4n11 vss npn13G2
XR4N11 emit4n11 tail4 vss rppd w=1.4u l=0.506u
XQ4N12 padp base4n emit4n12 vss npn13G2
XR4N12 emit4n12 tail4 vss rppd w=1.4u l=0.506u
XQ4N13 padp base4n emit4n13 vss npn13G2
XR4N13 emit4n13 tail4 vss rppd w=1.4u l=0.506u
XQ4N14 padp base4n emit4n14 vss npn13G2
XR4N14 emit4n14 tail4 vss rppd w=1.4u l=0.506u
XQ4N15 padp base4n emit4n15 vss npn13G2
XR4N15 emit4n15 tail4 vss rppd w=1.4u l=0.506u
XQ4N16 padp base4n emit4n16 vss npn13G2
XR4N16 emit4n16 tail4 vss rppd w=1.4u l=0.506u
XQ4N17 padp base4n emit4n17 vss npn13G2
XR4N17 emit4n17 tail4 vss rppd w=1.4u l=0.506u
XQ4N18 padp base4n emit4n18 vss npn13G2
XR4N18 emit4n18 tail4 vss rppd w=1.4u l=0.506u
XQ4N19 padp base4n emit4n19 vss npn13G2
XR4N19 emit4n19 tail4 vss rppd w=1.4u l=0.506u
XQ4N20 padp base4n emit4n20 vss npn13G2
XR4N20 emit4n20 tail4 vss rppd w=1.4u l=0.506u
XQ4N21 padp base4n emit4n21 vss npn13G2
XR4N21 emit4n21 tail4 vss rppd w=1.4u l=0.506u
XQ4N22 padp base4n emit4n22 vss npn13G2
XR4N22 emit4n22 tail4 vss rppd w=1.4u l=0.506u
XQ4N23 padp base4n emit4n23 vss npn13G2
XR4N23 emit4n23 tail4 vss rppd w=1.4u l=0.506u
XQ4N24 padp base4n emit4n24 vss npn13G2
XR4N24 emit4n24 tail4 vss rppd w=1.4u l=0.506u
XQ4N25 padp base4n emit4n25 vss npn13G2
XR4N25 emit4n25 tail4 vss rppd w=1.4u l=0.506u
XQ4N26 padp base4n emit4n26 vss npn13G2
XR4N26 emit4n26 tail4 vss rppd w=1.4u l=0.506u
XQ4N27 padp base4n emit4n27 vss npn13G2
XR4N27 emit4n27 tail4 vss rppd w=1.4u l=0.506u
XQ4N28 padp base4n emit4n28 vss npn13G2
XR4N28 emit4n28 tail4 vss rppd w=1.4u l=0.506u
XQ4N29 padp base4n emit4n29 vss npn13G2
XR4N29 emit4n29 tail4 vss rppd w=1.4u l=0.506u
XQ4N30 padp base4n emit4n30 vss npn13G2
XR4N30 emit4n30 tail4 vss rppd w=1.4u l=0.506u
XQ4N31 padp base4n emit4n31 vss npn13G2
XR4N31 emit4n31 tail4 vss rppd w=1.4u l=0.506u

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
