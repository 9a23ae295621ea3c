* lane_top: 32:1 data path, output buffer, pads, bias, DACs, replica and decoupling
.subckt lane_top w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ ck312 ck312b ck625 ck625b c1p c1n c2p c2n c5p c5n padp padn iref en
+ swing0 swing1 swing2 swing3 swing4 swing5 swing6 rep0 rep1 rep2 rep3 rep4 rep5 rep6
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_b0 code_b1 code_b2 code_b3 code_b4 en_a en_b
+ one cross cmp_clk cmp_out vcc vdd vss

* supply current probes
* Each block takes its supplies through a zero-volt source so the lane bench can split the energy by
* block. The decoupling stays on vcc and vdd.
Vvcc_bias vcc vcc_bias 0
Vvdd_bias vdd vdd_bias 0
Vvcc_cmos vcc vcc_cmos 0
Vvdd_cmos vdd vdd_cmos 0
Vvcc_cml vcc vcc_cml 0
Vvdd_cml vdd vdd_cml 0
Vvcc_pre vcc vcc_pre 0
Vvdd_pre vdd vdd_pre 0
Vvcc_drv vcc vcc_drv 0
Vvdd_drv vdd vdd_drv 0
Vvcc_pad vcc vcc_pad 0
Vvdd_pad vdd vdd_pad 0
Vvcc_swing vcc vcc_swing 0
Vvdd_swing vdd vdd_swing 0
Vvcc_emph vcc vcc_emph 0
Vvdd_emph vdd vdd_emph 0
Vvcc_rep vcc vcc_rep 0
Vvdd_rep vdd vdd_rep 0

* bias
* bias_gen's imain line is only swing_dac's reference here, sink_line holds the replica's reference
* sinks, and its emphasis lines are unused
Xbias iref ib_tree ib_clk ib_lvl ib_pre ib_ref spare_a spare_b ibias3 ibias4 sink_line en vcc_bias vdd_bias vss bias_gen

* swing and emphasis DACs
Xswing swing0 swing1 swing2 swing3 swing4 swing5 swing6 rep0 rep1 rep2 rep3 rep4 rep5 rep6
+ ib_ref imain irep imain_copy vcc_swing vdd_swing vss swing_dac
Xemph code_a0 code_a1 code_a2 code_a3 code_a4 code_b0 code_b1 code_b2 code_b3 code_b4 en_a en_b
+ imain_copy iemph_a iemph_b vcc_emph vdd_emph vss emph_dac

* replica and its comparator, both on the replica's probes
Xreplica one irep ibias3 ibias4 sink_line vrepp vrepn vrefp vrefn vcc_rep vdd_rep vss replica
Xcmp vrepp vrepn vrefp vrefn cross cmp_clk cmp_out vcc_rep vdd_rep vss replica_cmp

* CMOS 32:8 and level shift
Xcmos w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ ck312 ck312b ck625 ck625b
+ sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 sp6 sn6 sp7 sn7
+ ib_lvl vcc_cmos vdd_cmos vss cmos_tree

* CML 8:1
Xcml sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 sp6 sn6 sp7 sn7
+ c1p c1n c2p c2n c5p c5n serp sern ib_tree ib_clk vcc_cml vdd_cml vss cml_tree

* output buffer
Xpre serp sern prep pren ib_pre vcc_pre vdd_pre vss tx_predriver
Xdrv prep pren corep coren imain iemph_a iemph_b ibias3 ibias4 vcc_drv vdd_drv vss tx_driver

* pads
Xpadp padp corep vcc_pad vdd_pad vss tx_pad
Xpadn padn coren vcc_pad vdd_pad vss tx_pad

* decoupling
Xdecap vcc vdd vss decoupling
.ends lane_top
