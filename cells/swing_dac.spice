* swing_dac: 7-bit main tail and replica tail lines of stage 2
.subckt swing_dac code0 code1 code2 code3 code4 code5 code6 rcode0 rcode1 rcode2 rcode3 rcode4 rcode5
+ rcode6 ib_lvl imain irep imain_copy vcc vdd vss

* Each line is servoed so that a copy of its tail devices carries a fixed multiple of a CMOS DAC
* current. The copy is the tails' own devices and emitter resistors, so the line follows the DAC
* linearly whatever the corner, and only the resistor ratio R_k / R_c sets the scale.

*** unit reference
* 50 uA from the lvl_up line, turned round by a PMOS mirror into 50 fingers of the unit device
* The sink copies the lvl diode, so its drain is held near the diode's own Vgs by a cascode
* whose gate sits two diode drops up. With its drain at vdd less a PMOS Vsg the DAC ran 9% high at
* ff_cold and low at the ss corners, and moved 2.5% for 5% of vdd. At ss_cold the cascode runs
* out of headroom and the sink sits near its Vgs anyway.
XMRIN ref_drain ib_lvl vss vss sg13_lv_nmos w=2u l=0.5u
XMRC ref_pmos cas_gate ref_drain vss sg13_lv_nmos w=8u l=0.5u
XMRPB cas_gate ref_pmos vdd vdd sg13_lv_pmos w=80u l=4u ng=4
XMRCD cas_gate cas_gate cas_mid vss sg13_lv_nmos w=8u l=0.5u
XMRDD cas_mid cas_mid vss vss sg13_lv_nmos w=2u l=0.5u
* long PMOS, so the output's Vsd, which follows vdd, moves its current little
XMRPD ref_pmos ref_pmos vdd vdd sg13_lv_pmos w=80u l=4u ng=4
XMRPM unit_gate ref_pmos vdd vdd sg13_lv_pmos w=80u l=4u ng=4
* unit is w=1u l=4u at 1 uA, long for about 2% sigma a unit and a sigma of 0.3 LSB at the MSB step
XMRD unit_gate unit_gate unit_source vss sg13_lv_nmos w=50u l=4u ng=50
* The diode gets the units' source switch at its own width per unit. Without it each unit's few mV
* of switch drop, which grows at the slow corners and with low vdd, came off the units alone.
XSRD unit_source vdd vss vss sg13_lv_nmos w=25u l=0.13u
XCUNIT unit_gate vss cap_cmim w=10u l=10u

*** cascode bases, 0.8 and 0.5 of vcc
* The copy cascode sits high so its tail devices keep 1 V of Vce. The DAC cascode puts the unit
* drains near the diode's own 0.35 to 0.4 V. At 0.62 of vcc they sat near 0.7 V, and the units ran
* 3 to 11% above the diode's current, most at ff_cold.
XRCB1 vcc cas_hi vss rppd w=1u l=18.96u
XRCB2 cas_hi cas_lo vss rppd w=1u l=28.33u
XRCB3 cas_lo vss vss rppd w=1u l=48.06u
XCCBH cas_hi vss cap_cmim w=15u l=15u
XCCBL cas_lo vss cap_cmim w=15u l=15u

*** main DAC, 96 units of floor and 1 to 64 units by code, 0.6 to 1.39 of nominal (160 uA at code 64)
* Source switches are as wide as their unit count, so every unit sees the same few mV of drop.
XMMF sum_main unit_gate main_floor vss sg13_lv_nmos w=96u l=4u ng=96
XSMF main_floor vdd vss vss sg13_lv_nmos w=48u l=0.13u
XMM0 sum_main unit_gate main_s0 vss sg13_lv_nmos w=1u l=4u ng=1
XSM0 main_s0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMM1 sum_main unit_gate main_s1 vss sg13_lv_nmos w=2u l=4u ng=2
XSM1 main_s1 code1 vss vss sg13_lv_nmos w=1u l=0.13u
XMM2 sum_main unit_gate main_s2 vss sg13_lv_nmos w=4u l=4u ng=4
XSM2 main_s2 code2 vss vss sg13_lv_nmos w=2u l=0.13u
XMM3 sum_main unit_gate main_s3 vss sg13_lv_nmos w=8u l=4u ng=8
XSM3 main_s3 code3 vss vss sg13_lv_nmos w=4u l=0.13u
XMM4 sum_main unit_gate main_s4 vss sg13_lv_nmos w=16u l=4u ng=16
XSM4 main_s4 code4 vss vss sg13_lv_nmos w=8u l=0.13u
XMM5 sum_main unit_gate main_s5 vss sg13_lv_nmos w=32u l=4u ng=32
XSM5 main_s5 code5 vss vss sg13_lv_nmos w=16u l=0.13u
XMM6 sum_main unit_gate main_s6 vss sg13_lv_nmos w=64u l=4u ng=64
XSM6 main_s6 code6 vss vss sg13_lv_nmos w=32u l=0.13u

*** main line servo
* Rk and both Rc are built from one 2u x 1.88u unit, about 280 Ohm, so their ratios hold over
* corners and temperature, and each spreads its rsh mismatch over many instances.
* Rk: two strings of 18 units, 2.5 kOhm, 0.4 V at code 64
XQKM k_main cas_lo sum_main vss npn13G2
XRKM0_0 vcc rk_main_0_1 vss rppd w=2u l=1.88u
XRKM0_1 rk_main_0_1 rk_main_0_2 vss rppd w=2u l=1.88u
XRKM0_2 rk_main_0_2 rk_main_0_3 vss rppd w=2u l=1.88u
XRKM0_3 rk_main_0_3 rk_main_0_4 vss rppd w=2u l=1.88u
XRKM0_4 rk_main_0_4 rk_main_0_5 vss rppd w=2u l=1.88u
XRKM0_5 rk_main_0_5 rk_main_0_6 vss rppd w=2u l=1.88u
XRKM0_6 rk_main_0_6 rk_main_0_7 vss rppd w=2u l=1.88u
XRKM0_7 rk_main_0_7 rk_main_0_8 vss rppd w=2u l=1.88u
XRKM0_8 rk_main_0_8 rk_main_0_9 vss rppd w=2u l=1.88u
XRKM0_9 rk_main_0_9 rk_main_0_10 vss rppd w=2u l=1.88u
XRKM0_10 rk_main_0_10 rk_main_0_11 vss rppd w=2u l=1.88u
XRKM0_11 rk_main_0_11 rk_main_0_12 vss rppd w=2u l=1.88u
XRKM0_12 rk_main_0_12 rk_main_0_13 vss rppd w=2u l=1.88u
XRKM0_13 rk_main_0_13 rk_main_0_14 vss rppd w=2u l=1.88u
XRKM0_14 rk_main_0_14 rk_main_0_15 vss rppd w=2u l=1.88u
XRKM0_15 rk_main_0_15 rk_main_0_16 vss rppd w=2u l=1.88u
XRKM0_16 rk_main_0_16 rk_main_0_17 vss rppd w=2u l=1.88u
XRKM0_17 rk_main_0_17 k_main vss rppd w=2u l=1.88u
XRKM1_0 vcc rk_main_1_1 vss rppd w=2u l=1.88u
XRKM1_1 rk_main_1_1 rk_main_1_2 vss rppd w=2u l=1.88u
XRKM1_2 rk_main_1_2 rk_main_1_3 vss rppd w=2u l=1.88u
XRKM1_3 rk_main_1_3 rk_main_1_4 vss rppd w=2u l=1.88u
XRKM1_4 rk_main_1_4 rk_main_1_5 vss rppd w=2u l=1.88u
XRKM1_5 rk_main_1_5 rk_main_1_6 vss rppd w=2u l=1.88u
XRKM1_6 rk_main_1_6 rk_main_1_7 vss rppd w=2u l=1.88u
XRKM1_7 rk_main_1_7 rk_main_1_8 vss rppd w=2u l=1.88u
XRKM1_8 rk_main_1_8 rk_main_1_9 vss rppd w=2u l=1.88u
XRKM1_9 rk_main_1_9 rk_main_1_10 vss rppd w=2u l=1.88u
XRKM1_10 rk_main_1_10 rk_main_1_11 vss rppd w=2u l=1.88u
XRKM1_11 rk_main_1_11 rk_main_1_12 vss rppd w=2u l=1.88u
XRKM1_12 rk_main_1_12 rk_main_1_13 vss rppd w=2u l=1.88u
XRKM1_13 rk_main_1_13 rk_main_1_14 vss rppd w=2u l=1.88u
XRKM1_14 rk_main_1_14 rk_main_1_15 vss rppd w=2u l=1.88u
XRKM1_15 rk_main_1_15 rk_main_1_16 vss rppd w=2u l=1.88u
XRKM1_16 rk_main_1_16 rk_main_1_17 vss rppd w=2u l=1.88u
XRKM1_17 rk_main_1_17 k_main vss rppd w=2u l=1.88u
* Rc: sixteen strings of 2 units, 35 Ohm, so the copy carries 72 times the DAC current
XRCM0_0 vcc rc_main_0_1 vss rppd w=2u l=1.88u
XRCM0_1 rc_main_0_1 c_main vss rppd w=2u l=1.88u
XRCM1_0 vcc rc_main_1_1 vss rppd w=2u l=1.88u
XRCM1_1 rc_main_1_1 c_main vss rppd w=2u l=1.88u
XRCM2_0 vcc rc_main_2_1 vss rppd w=2u l=1.88u
XRCM2_1 rc_main_2_1 c_main vss rppd w=2u l=1.88u
XRCM3_0 vcc rc_main_3_1 vss rppd w=2u l=1.88u
XRCM3_1 rc_main_3_1 c_main vss rppd w=2u l=1.88u
XRCM4_0 vcc rc_main_4_1 vss rppd w=2u l=1.88u
XRCM4_1 rc_main_4_1 c_main vss rppd w=2u l=1.88u
XRCM5_0 vcc rc_main_5_1 vss rppd w=2u l=1.88u
XRCM5_1 rc_main_5_1 c_main vss rppd w=2u l=1.88u
XRCM6_0 vcc rc_main_6_1 vss rppd w=2u l=1.88u
XRCM6_1 rc_main_6_1 c_main vss rppd w=2u l=1.88u
XRCM7_0 vcc rc_main_7_1 vss rppd w=2u l=1.88u
XRCM7_1 rc_main_7_1 c_main vss rppd w=2u l=1.88u
XRCM8_0 vcc rc_main_8_1 vss rppd w=2u l=1.88u
XRCM8_1 rc_main_8_1 c_main vss rppd w=2u l=1.88u
XRCM9_0 vcc rc_main_9_1 vss rppd w=2u l=1.88u
XRCM9_1 rc_main_9_1 c_main vss rppd w=2u l=1.88u
XRCM10_0 vcc rc_main_10_1 vss rppd w=2u l=1.88u
XRCM10_1 rc_main_10_1 c_main vss rppd w=2u l=1.88u
XRCM11_0 vcc rc_main_11_1 vss rppd w=2u l=1.88u
XRCM11_1 rc_main_11_1 c_main vss rppd w=2u l=1.88u
XRCM12_0 vcc rc_main_12_1 vss rppd w=2u l=1.88u
XRCM12_1 rc_main_12_1 c_main vss rppd w=2u l=1.88u
XRCM13_0 vcc rc_main_13_1 vss rppd w=2u l=1.88u
XRCM13_1 rc_main_13_1 c_main vss rppd w=2u l=1.88u
XRCM14_0 vcc rc_main_14_1 vss rppd w=2u l=1.88u
XRCM14_1 rc_main_14_1 c_main vss rppd w=2u l=1.88u
XRCM15_0 vcc rc_main_15_1 vss rppd w=2u l=1.88u
XRCM15_1 rc_main_15_1 c_main vss rppd w=2u l=1.88u

* copy, the three main tails twice over with their own 50 Ohm, one cascode each
* A single copy device put its own 4% sigma of area on the main line, and six bring that to
* 1.8%. The main tails carry half of the copy's current, 36 times the DAC current.
XQCCM0 c_main cas_hi cc_main0 vss npn13G2
XQCPM0 cc_main0 imain ce_main0 vss npn13G2
XRCPM0 ce_main0 vss vss rppd w=4u l=0.5u
XQCCM1 c_main cas_hi cc_main1 vss npn13G2
XQCPM1 cc_main1 imain ce_main1 vss npn13G2
XRCPM1 ce_main1 vss vss rppd w=4u l=0.5u
XQCCM2 c_main cas_hi cc_main2 vss npn13G2
XQCPM2 cc_main2 imain ce_main2 vss npn13G2
XRCPM2 ce_main2 vss vss rppd w=4u l=0.5u
XQCCM3 c_main cas_hi cc_main3 vss npn13G2
XQCPM3 cc_main3 imain ce_main3 vss npn13G2
XRCPM3 ce_main3 vss vss rppd w=4u l=0.5u
XQCCM4 c_main cas_hi cc_main4 vss npn13G2
XQCPM4 cc_main4 imain ce_main4 vss npn13G2
XRCPM4 ce_main4 vss vss rppd w=4u l=0.5u
XQCCM5 c_main cas_hi cc_main5 vss npn13G2
XQCPM5 cc_main5 imain ce_main5 vss npn13G2
XRCPM5 ce_main5 vss vss rppd w=4u l=0.5u

* servo pair, 40 uA; the bus is the dominant pole
* Followers shift both inputs down one Vbe, so the bus can fall to 1 V at the floor codes, where
* k and c sit near vcc. The diode keeps the left collector's Vce near 0.9 V. Followers and pair
* are four devices each, which halves their offset against the 0.38 V drop.
XQLCM0 vcc c_main shift_c_main vss npn13G2
XQLCM1 vcc c_main shift_c_main vss npn13G2
XQLCM2 vcc c_main shift_c_main vss npn13G2
XQLCM3 vcc c_main shift_c_main vss npn13G2
XRLCM shift_c_main vss vss rppd w=1u l=134u
XQLKM0 vcc k_main shift_k_main vss npn13G2
XQLKM1 vcc k_main shift_k_main vss npn13G2
XQLKM2 vcc k_main shift_k_main vss npn13G2
XQLKM3 vcc k_main shift_k_main vss npn13G2
XRLKM shift_k_main vss vss rppd w=1u l=134u
XQSDM vcc vcc servo_top_main vss npn13G2
XQSAM0 servo_top_main shift_c_main servo_main vss npn13G2
XQSAM1 servo_top_main shift_c_main servo_main vss npn13G2
XQSAM2 servo_top_main shift_c_main servo_main vss npn13G2
XQSAM3 servo_top_main shift_c_main servo_main vss npn13G2
XQSBM0 bus_main shift_k_main servo_main vss npn13G2
XQSBM1 bus_main shift_k_main servo_main vss npn13G2
XQSBM2 bus_main shift_k_main servo_main vss npn13G2
XQSBM3 bus_main shift_k_main servo_main vss npn13G2
XRSTM servo_main vss vss rppd w=0.5u l=38u
XRBUSM vcc bus_main vss rppd w=0.5u l=67u
XCBUSM bus_main vss cap_cmim w=52u l=52u

* follower with a diode in its collector, so its Vce stays near 0.9 V at ff_cold
XQFDM vcc vcc follow_main vss npn13G2
XQFM follow_main bus_main imain vss npn13G2
XRBLM imain vss vss rppd w=0.5u l=19u
XCLM imain vss cap_cmim w=26u l=26u

*** replica DAC, the main DAC on its own code
XMRF sum_rep unit_gate rep_floor vss sg13_lv_nmos w=96u l=4u ng=96
XSRF rep_floor vdd vss vss sg13_lv_nmos w=48u l=0.13u
XMR0 sum_rep unit_gate rep_s0 vss sg13_lv_nmos w=1u l=4u ng=1
XSR0 rep_s0 rcode0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMR1 sum_rep unit_gate rep_s1 vss sg13_lv_nmos w=2u l=4u ng=2
XSR1 rep_s1 rcode1 vss vss sg13_lv_nmos w=1u l=0.13u
XMR2 sum_rep unit_gate rep_s2 vss sg13_lv_nmos w=4u l=4u ng=4
XSR2 rep_s2 rcode2 vss vss sg13_lv_nmos w=2u l=0.13u
XMR3 sum_rep unit_gate rep_s3 vss sg13_lv_nmos w=8u l=4u ng=8
XSR3 rep_s3 rcode3 vss vss sg13_lv_nmos w=4u l=0.13u
XMR4 sum_rep unit_gate rep_s4 vss sg13_lv_nmos w=16u l=4u ng=16
XSR4 rep_s4 rcode4 vss vss sg13_lv_nmos w=8u l=0.13u
XMR5 sum_rep unit_gate rep_s5 vss sg13_lv_nmos w=32u l=4u ng=32
XSR5 rep_s5 rcode5 vss vss sg13_lv_nmos w=16u l=0.13u
XMR6 sum_rep unit_gate rep_s6 vss sg13_lv_nmos w=64u l=4u ng=64
XSR6 rep_s6 rcode6 vss vss sg13_lv_nmos w=32u l=0.13u

*** replica line servo
* Rk as the main line's, and Rc of two strings of 4 units (560 Ohm), so the copy carries 4.5 times
* the DAC current, an eighth of the main tails' 36.
XQKR k_rep cas_lo sum_rep vss npn13G2
XRKR0_0 vcc rk_rep_0_1 vss rppd w=2u l=1.88u
XRKR0_1 rk_rep_0_1 rk_rep_0_2 vss rppd w=2u l=1.88u
XRKR0_2 rk_rep_0_2 rk_rep_0_3 vss rppd w=2u l=1.88u
XRKR0_3 rk_rep_0_3 rk_rep_0_4 vss rppd w=2u l=1.88u
XRKR0_4 rk_rep_0_4 rk_rep_0_5 vss rppd w=2u l=1.88u
XRKR0_5 rk_rep_0_5 rk_rep_0_6 vss rppd w=2u l=1.88u
XRKR0_6 rk_rep_0_6 rk_rep_0_7 vss rppd w=2u l=1.88u
XRKR0_7 rk_rep_0_7 rk_rep_0_8 vss rppd w=2u l=1.88u
XRKR0_8 rk_rep_0_8 rk_rep_0_9 vss rppd w=2u l=1.88u
XRKR0_9 rk_rep_0_9 rk_rep_0_10 vss rppd w=2u l=1.88u
XRKR0_10 rk_rep_0_10 rk_rep_0_11 vss rppd w=2u l=1.88u
XRKR0_11 rk_rep_0_11 rk_rep_0_12 vss rppd w=2u l=1.88u
XRKR0_12 rk_rep_0_12 rk_rep_0_13 vss rppd w=2u l=1.88u
XRKR0_13 rk_rep_0_13 rk_rep_0_14 vss rppd w=2u l=1.88u
XRKR0_14 rk_rep_0_14 rk_rep_0_15 vss rppd w=2u l=1.88u
XRKR0_15 rk_rep_0_15 rk_rep_0_16 vss rppd w=2u l=1.88u
XRKR0_16 rk_rep_0_16 rk_rep_0_17 vss rppd w=2u l=1.88u
XRKR0_17 rk_rep_0_17 k_rep vss rppd w=2u l=1.88u
XRKR1_0 vcc rk_rep_1_1 vss rppd w=2u l=1.88u
XRKR1_1 rk_rep_1_1 rk_rep_1_2 vss rppd w=2u l=1.88u
XRKR1_2 rk_rep_1_2 rk_rep_1_3 vss rppd w=2u l=1.88u
XRKR1_3 rk_rep_1_3 rk_rep_1_4 vss rppd w=2u l=1.88u
XRKR1_4 rk_rep_1_4 rk_rep_1_5 vss rppd w=2u l=1.88u
XRKR1_5 rk_rep_1_5 rk_rep_1_6 vss rppd w=2u l=1.88u
XRKR1_6 rk_rep_1_6 rk_rep_1_7 vss rppd w=2u l=1.88u
XRKR1_7 rk_rep_1_7 rk_rep_1_8 vss rppd w=2u l=1.88u
XRKR1_8 rk_rep_1_8 rk_rep_1_9 vss rppd w=2u l=1.88u
XRKR1_9 rk_rep_1_9 rk_rep_1_10 vss rppd w=2u l=1.88u
XRKR1_10 rk_rep_1_10 rk_rep_1_11 vss rppd w=2u l=1.88u
XRKR1_11 rk_rep_1_11 rk_rep_1_12 vss rppd w=2u l=1.88u
XRKR1_12 rk_rep_1_12 rk_rep_1_13 vss rppd w=2u l=1.88u
XRKR1_13 rk_rep_1_13 rk_rep_1_14 vss rppd w=2u l=1.88u
XRKR1_14 rk_rep_1_14 rk_rep_1_15 vss rppd w=2u l=1.88u
XRKR1_15 rk_rep_1_15 rk_rep_1_16 vss rppd w=2u l=1.88u
XRKR1_16 rk_rep_1_16 rk_rep_1_17 vss rppd w=2u l=1.88u
XRKR1_17 rk_rep_1_17 k_rep vss rppd w=2u l=1.88u
XRCR0_0 vcc rc_rep_0_1 vss rppd w=2u l=1.88u
XRCR0_1 rc_rep_0_1 rc_rep_0_2 vss rppd w=2u l=1.88u
XRCR0_2 rc_rep_0_2 rc_rep_0_3 vss rppd w=2u l=1.88u
XRCR0_3 rc_rep_0_3 c_rep vss rppd w=2u l=1.88u
XRCR1_0 vcc rc_rep_1_1 vss rppd w=2u l=1.88u
XRCR1_1 rc_rep_1_1 rc_rep_1_2 vss rppd w=2u l=1.88u
XRCR1_2 rc_rep_1_2 rc_rep_1_3 vss rppd w=2u l=1.88u
XRCR1_3 rc_rep_1_3 c_rep vss rppd w=2u l=1.88u
XQCCR c_rep cas_hi cc_rep vss npn13G2

* copy, the replica's four stage 2 tails again, each 1.25 kOhm in four pieces
XQCPR0 cc_rep irep ce_rep0 vss npn13G2
XRCPR0A ce_rep0 ce_rep0_a vss rppd w=2u l=2.14u
XRCPR0B ce_rep0_a ce_rep0_b vss rppd w=2u l=2.14u
XRCPR0C ce_rep0_b ce_rep0_c vss rppd w=2u l=2.14u
XRCPR0D ce_rep0_c vss vss rppd w=2u l=2.14u
XQCPR1 cc_rep irep ce_rep1 vss npn13G2
XRCPR1A ce_rep1 ce_rep1_a vss rppd w=2u l=2.14u
XRCPR1B ce_rep1_a ce_rep1_b vss rppd w=2u l=2.14u
XRCPR1C ce_rep1_b ce_rep1_c vss rppd w=2u l=2.14u
XRCPR1D ce_rep1_c vss vss rppd w=2u l=2.14u
XQCPR2 cc_rep irep ce_rep2 vss npn13G2
XRCPR2A ce_rep2 ce_rep2_a vss rppd w=2u l=2.14u
XRCPR2B ce_rep2_a ce_rep2_b vss rppd w=2u l=2.14u
XRCPR2C ce_rep2_b ce_rep2_c vss rppd w=2u l=2.14u
XRCPR2D ce_rep2_c vss vss rppd w=2u l=2.14u
XQCPR3 cc_rep irep ce_rep3 vss npn13G2
XRCPR3A ce_rep3 ce_rep3_a vss rppd w=2u l=2.14u
XRCPR3B ce_rep3_a ce_rep3_b vss rppd w=2u l=2.14u
XRCPR3C ce_rep3_b ce_rep3_c vss rppd w=2u l=2.14u
XRCPR3D ce_rep3_c vss vss rppd w=2u l=2.14u

XQLCR0 vcc c_rep shift_c_rep vss npn13G2
XQLCR1 vcc c_rep shift_c_rep vss npn13G2
XQLCR2 vcc c_rep shift_c_rep vss npn13G2
XQLCR3 vcc c_rep shift_c_rep vss npn13G2
XRLCR shift_c_rep vss vss rppd w=1u l=134u
XQLKR0 vcc k_rep shift_k_rep vss npn13G2
XQLKR1 vcc k_rep shift_k_rep vss npn13G2
XQLKR2 vcc k_rep shift_k_rep vss npn13G2
XQLKR3 vcc k_rep shift_k_rep vss npn13G2
XRLKR shift_k_rep vss vss rppd w=1u l=134u
XQSDR vcc vcc servo_top_rep vss npn13G2
XQSAR0 servo_top_rep shift_c_rep servo_rep vss npn13G2
XQSAR1 servo_top_rep shift_c_rep servo_rep vss npn13G2
XQSAR2 servo_top_rep shift_c_rep servo_rep vss npn13G2
XQSAR3 servo_top_rep shift_c_rep servo_rep vss npn13G2
XQSBR0 bus_rep shift_k_rep servo_rep vss npn13G2
XQSBR1 bus_rep shift_k_rep servo_rep vss npn13G2
XQSBR2 bus_rep shift_k_rep servo_rep vss npn13G2
XQSBR3 bus_rep shift_k_rep servo_rep vss npn13G2
XRSTR servo_rep vss vss rppd w=0.5u l=38u
XRBUSR vcc bus_rep vss rppd w=0.5u l=67u
XCBUSR bus_rep vss cap_cmim w=52u l=52u

XQFDR vcc vcc follow_rep vss npn13G2
XQFR follow_rep bus_rep irep vss npn13G2
XRBLR irep vss vss rppd w=0.5u l=19u
XCLR irep vss cap_cmim w=26u l=26u

*** copy of the main DAC current for emph_dac
* A third array on the main code sinks from a PMOS diode, and the mirror puts the same current into
* 32 fingers of the unit device, so an emph_dac unit carries 1/32 of the main DAC current.
XMCF copy_sum unit_gate copy_floor vss sg13_lv_nmos w=96u l=4u ng=96
XSCF copy_floor vdd vss vss sg13_lv_nmos w=48u l=0.13u
XMC0 copy_sum unit_gate copy_s0 vss sg13_lv_nmos w=1u l=4u ng=1
XSC0 copy_s0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMC1 copy_sum unit_gate copy_s1 vss sg13_lv_nmos w=2u l=4u ng=2
XSC1 copy_s1 code1 vss vss sg13_lv_nmos w=1u l=0.13u
XMC2 copy_sum unit_gate copy_s2 vss sg13_lv_nmos w=4u l=4u ng=4
XSC2 copy_s2 code2 vss vss sg13_lv_nmos w=2u l=0.13u
XMC3 copy_sum unit_gate copy_s3 vss sg13_lv_nmos w=8u l=4u ng=8
XSC3 copy_s3 code3 vss vss sg13_lv_nmos w=4u l=0.13u
XMC4 copy_sum unit_gate copy_s4 vss sg13_lv_nmos w=16u l=4u ng=16
XSC4 copy_s4 code4 vss vss sg13_lv_nmos w=8u l=0.13u
XMC5 copy_sum unit_gate copy_s5 vss sg13_lv_nmos w=32u l=4u ng=32
XSC5 copy_s5 code5 vss vss sg13_lv_nmos w=16u l=0.13u
XMC6 copy_sum unit_gate copy_s6 vss sg13_lv_nmos w=64u l=4u ng=64
XSC6 copy_s6 code6 vss vss sg13_lv_nmos w=32u l=0.13u
* Long and wide, so the two PMOS see nearly the same Vsd and the copy stays within 1% over the code range
XMCPD copy_sum copy_sum vdd vdd sg13_lv_pmos w=240u l=3u ng=12
XMCPM imain_copy copy_sum vdd vdd sg13_lv_pmos w=240u l=3u ng=12
XMCD imain_copy imain_copy copy_source vss sg13_lv_nmos w=32u l=4u ng=32
* source switch as in the arrays, so an emph_dac unit and its diode see the same drop
XSCD copy_source vdd vss vss sg13_lv_nmos w=16u l=0.13u

*** wiring
XCWM imain vss cparasitic c=40f
XCWR irep vss cparasitic c=30f
XCWC imain_copy vss cparasitic c=40f
XCWU unit_gate vss cparasitic c=20f

.ends swing_dac
