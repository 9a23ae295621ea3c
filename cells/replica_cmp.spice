* replica_cmp: replica against reference, divider taps, crossing switch and clocked latch on vdd
.subckt replica_cmp inp inn refp refn cross clk out vdd vss

* Each tap sums one replica output with the opposite reference output, so tap_a - tap_b is
* ((inp - inn) - (refp - refn)) / 4.3, at about 0.7 V of common mode for the lv input pair.
* out is high when the plus input wins: with cross low that means the replica exceeds the
* reference, and with cross high the opposite.

*** divider taps, 200 kOhm from each input and 87 kOhm to vss
* The ratio of the replica's resistors to the reference's sets the trip as a gain, which the
* four-state mean does not remove. Each 200 kOhm is 16 wide pieces, so that ratio stays near 0.4%
* where one narrow piece gave about 2.5%.
XRAP0 inp div_ap_1 vss rppd w=2u l=98.5u
XRAP1 div_ap_1 div_ap_2 vss rppd w=2u l=98.5u
XRAP2 div_ap_2 div_ap_3 vss rppd w=2u l=98.5u
XRAP3 div_ap_3 div_ap_4 vss rppd w=2u l=98.5u
XRAP4 div_ap_4 div_ap_5 vss rppd w=2u l=98.5u
XRAP5 div_ap_5 div_ap_6 vss rppd w=2u l=98.5u
XRAP6 div_ap_6 div_ap_7 vss rppd w=2u l=98.5u
XRAP7 div_ap_7 div_ap_8 vss rppd w=2u l=98.5u
XRAP8 div_ap_8 div_ap_9 vss rppd w=2u l=98.5u
XRAP9 div_ap_9 div_ap_10 vss rppd w=2u l=98.5u
XRAP10 div_ap_10 div_ap_11 vss rppd w=2u l=98.5u
XRAP11 div_ap_11 div_ap_12 vss rppd w=2u l=98.5u
XRAP12 div_ap_12 div_ap_13 vss rppd w=2u l=98.5u
XRAP13 div_ap_13 div_ap_14 vss rppd w=2u l=98.5u
XRAP14 div_ap_14 div_ap_15 vss rppd w=2u l=98.5u
XRAP15 div_ap_15 tap_a vss rppd w=2u l=98.5u
XRAN0 refn div_an_1 vss rppd w=2u l=98.5u
XRAN1 div_an_1 div_an_2 vss rppd w=2u l=98.5u
XRAN2 div_an_2 div_an_3 vss rppd w=2u l=98.5u
XRAN3 div_an_3 div_an_4 vss rppd w=2u l=98.5u
XRAN4 div_an_4 div_an_5 vss rppd w=2u l=98.5u
XRAN5 div_an_5 div_an_6 vss rppd w=2u l=98.5u
XRAN6 div_an_6 div_an_7 vss rppd w=2u l=98.5u
XRAN7 div_an_7 div_an_8 vss rppd w=2u l=98.5u
XRAN8 div_an_8 div_an_9 vss rppd w=2u l=98.5u
XRAN9 div_an_9 div_an_10 vss rppd w=2u l=98.5u
XRAN10 div_an_10 div_an_11 vss rppd w=2u l=98.5u
XRAN11 div_an_11 div_an_12 vss rppd w=2u l=98.5u
XRAN12 div_an_12 div_an_13 vss rppd w=2u l=98.5u
XRAN13 div_an_13 div_an_14 vss rppd w=2u l=98.5u
XRAN14 div_an_14 div_an_15 vss rppd w=2u l=98.5u
XRAN15 div_an_15 tap_a vss rppd w=2u l=98.5u
XRAG tap_a vss vss rppd w=0.5u l=172u
XRBN0 inn div_bn_1 vss rppd w=2u l=98.5u
XRBN1 div_bn_1 div_bn_2 vss rppd w=2u l=98.5u
XRBN2 div_bn_2 div_bn_3 vss rppd w=2u l=98.5u
XRBN3 div_bn_3 div_bn_4 vss rppd w=2u l=98.5u
XRBN4 div_bn_4 div_bn_5 vss rppd w=2u l=98.5u
XRBN5 div_bn_5 div_bn_6 vss rppd w=2u l=98.5u
XRBN6 div_bn_6 div_bn_7 vss rppd w=2u l=98.5u
XRBN7 div_bn_7 div_bn_8 vss rppd w=2u l=98.5u
XRBN8 div_bn_8 div_bn_9 vss rppd w=2u l=98.5u
XRBN9 div_bn_9 div_bn_10 vss rppd w=2u l=98.5u
XRBN10 div_bn_10 div_bn_11 vss rppd w=2u l=98.5u
XRBN11 div_bn_11 div_bn_12 vss rppd w=2u l=98.5u
XRBN12 div_bn_12 div_bn_13 vss rppd w=2u l=98.5u
XRBN13 div_bn_13 div_bn_14 vss rppd w=2u l=98.5u
XRBN14 div_bn_14 div_bn_15 vss rppd w=2u l=98.5u
XRBN15 div_bn_15 tap_b vss rppd w=2u l=98.5u
XRBP0 refp div_bp_1 vss rppd w=2u l=98.5u
XRBP1 div_bp_1 div_bp_2 vss rppd w=2u l=98.5u
XRBP2 div_bp_2 div_bp_3 vss rppd w=2u l=98.5u
XRBP3 div_bp_3 div_bp_4 vss rppd w=2u l=98.5u
XRBP4 div_bp_4 div_bp_5 vss rppd w=2u l=98.5u
XRBP5 div_bp_5 div_bp_6 vss rppd w=2u l=98.5u
XRBP6 div_bp_6 div_bp_7 vss rppd w=2u l=98.5u
XRBP7 div_bp_7 div_bp_8 vss rppd w=2u l=98.5u
XRBP8 div_bp_8 div_bp_9 vss rppd w=2u l=98.5u
XRBP9 div_bp_9 div_bp_10 vss rppd w=2u l=98.5u
XRBP10 div_bp_10 div_bp_11 vss rppd w=2u l=98.5u
XRBP11 div_bp_11 div_bp_12 vss rppd w=2u l=98.5u
XRBP12 div_bp_12 div_bp_13 vss rppd w=2u l=98.5u
XRBP13 div_bp_13 div_bp_14 vss rppd w=2u l=98.5u
XRBP14 div_bp_14 div_bp_15 vss rppd w=2u l=98.5u
XRBP15 div_bp_15 tap_b vss rppd w=2u l=98.5u
XRBG tap_b vss vss rppd w=0.5u l=172u
* 0.5 pF holds the taps against the latch's kickback, with a 24 ns time constant against the
* 410 ns clock period
XCTA tap_a vss cap_cmim w=18.3u l=18.3u
XCTB tap_b vss cap_cmim w=18.3u l=18.3u

*** crossing switch
XMXP cross_bar cross vdd vdd sg13_lv_pmos w=1u l=0.13u
XMXN cross_bar cross vss vss sg13_lv_nmos w=0.5u l=0.13u
XMAPN tap_a cross_bar plus vss sg13_lv_nmos w=1u l=0.13u
XMAPP tap_a cross plus vdd sg13_lv_pmos w=2u l=0.13u
XMBMN tap_b cross_bar minus vss sg13_lv_nmos w=1u l=0.13u
XMBMP tap_b cross minus vdd sg13_lv_pmos w=2u l=0.13u
XMBPN tap_b cross plus vss sg13_lv_nmos w=1u l=0.13u
XMBPP tap_b cross_bar plus vdd sg13_lv_pmos w=2u l=0.13u
XMAMN tap_a cross minus vss sg13_lv_nmos w=1u l=0.13u
XMAMP tap_a cross_bar minus vdd sg13_lv_pmos w=2u l=0.13u

*** latch
XMT tail clk vss vss sg13_lv_nmos w=4u l=0.13u
* 8 um by 1 um for a pair offset near 2 mV sigma (3.9 mV um per device)
XMIP xa plus tail vss sg13_lv_nmos w=8u l=1u
XMIN xb minus tail vss sg13_lv_nmos w=8u l=1u
XMLNA outa outb xa vss sg13_lv_nmos w=2u l=0.26u
XMLNB outb outa xb vss sg13_lv_nmos w=2u l=0.26u
XMLPA outa outb vdd vdd sg13_lv_pmos w=2u l=0.26u
XMLPB outb outa vdd vdd sg13_lv_pmos w=2u l=0.26u
XMPOA outa clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPOB outb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPXA xa clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPXB xb clk vdd vdd sg13_lv_pmos w=1u l=0.13u

*** set-reset latch holds the decision while the latch precharges
* Three inverters isolate each latch output, because a set-reset stage loads outa and outb
* unequally by its held state. Loaded directly it gave 8 mV of hysteresis, and behind one
* inverter it still flipped decisions within 0.7 mV of the trip.
XMIAP1 buffer_a1 outa vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMIAN1 buffer_a1 outa vss vss sg13_lv_nmos w=0.3u l=0.13u
XMIAP2 buffer_a2 buffer_a1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIAN2 buffer_a2 buffer_a1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIAP3 set_a buffer_a2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIAN3 set_a buffer_a2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIBP1 buffer_b1 outb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMIBN1 buffer_b1 outb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMIBP2 buffer_b2 buffer_b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIBN2 buffer_b2 buffer_b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIBP3 set_b buffer_b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIBN3 set_b buffer_b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMHP1 hold_top set_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMHP2 hold hold_bar hold_top vdd sg13_lv_pmos w=2u l=0.13u
XMHN1 hold set_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMHN2 hold hold_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBP1 hold_bar_top set_a vdd vdd sg13_lv_pmos w=2u l=0.13u
XMBP2 hold_bar hold hold_bar_top vdd sg13_lv_pmos w=2u l=0.13u
XMBN1 hold_bar set_a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBN2 hold_bar hold vss vss sg13_lv_nmos w=0.5u l=0.13u

* output buffer
XMOP1 out_bar hold vdd vdd sg13_lv_pmos w=1u l=0.13u
XMON1 out_bar hold vss vss sg13_lv_nmos w=0.5u l=0.13u
XMOP2 out out_bar vdd vdd sg13_lv_pmos w=2u l=0.13u
XMON2 out out_bar vss vss sg13_lv_nmos w=1u l=0.13u

*** wiring
XCWA outa vss cparasitic c=2f
XCWB outb vss cparasitic c=2f
XCWO out vss cparasitic c=20f
XCWP plus vss cparasitic c=5f
XCWM minus vss cparasitic c=5f

.ends replica_cmp
