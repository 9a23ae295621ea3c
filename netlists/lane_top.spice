* lane_top: 32:1 data path, output buffer, pads, bias and decoupling
.subckt lane_top w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ ck312 ck312b ck625 ck625b c1p c1n c2p c2n c5p c5n padp padn iref en vcc vdd vss

* bias
Xbias iref ib_tree ib_clk ib_lvl ib_pre imain iemph_a iemph_b ibias3 ibias4 en vcc vdd vss bias_gen

* CMOS 32:8 and level shift
Xcmos w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ ck312 ck312b ck625 ck625b
+ sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 sp6 sn6 sp7 sn7
+ ib_lvl vcc vdd vss cmos_tree

* CML 8:1
Xcml sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 sp6 sn6 sp7 sn7
+ c1p c1n c2p c2n c5p c5n serp sern ib_tree ib_clk vcc vdd vss cml_tree

* output buffer
Xpre serp sern prep pren ib_pre vcc vdd vss tx_predriver
Xdrv prep pren corep coren imain iemph_a iemph_b ibias3 ibias4 vcc vdd vss tx_driver

* pads
Xpadp padp corep vcc vdd vss tx_pad
Xpadn padn coren vcc vdd vss tx_pad

* decoupling, 2.4 nF on vcc and 1.2 nF on vdd in 60 pF squares
XCVCC vcc vss cap_cmim w=200u l=200u m=40
XCVDD vdd vss cap_cmim w=200u l=200u m=20
.ends lane_top
