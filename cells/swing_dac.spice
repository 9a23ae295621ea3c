* swing_dac: 7-bit main tail and replica tail lines of stage 2
.subckt swing_dac code0 code1 code2 code3 code4 code5 code6 rcode0 rcode1 rcode2 rcode3 rcode4 rcode5
+ rcode6 iref_line imain irep imain_copy vcc vdd vss

* Each line is servoed so that a copy of its tails carries a fixed multiple of a CMOS DAC
* current. The copy is built from the tails' own unit, so the line follows the DAC linearly
* whatever the corner, and only the ratio R_k / R_c sets the scale.

*** unit reference
* 50 uA from a copy of bias_gen's reference device and resistor on its npn line, as the replica's
* reference sinks, turned round by a PMOS mirror into 50 fingers of the unit device. From the NMOS
* lvl line the DAC ran 9% low at ss_cold and 7% high at ff_cold against IREF, which moved the
* balance code with the corner.
XQRIN ref_pmos iref_line ref_emitter vss npn13G2
XRRIN ref_emitter vss vss rppd w=1u l=19.14u
* wide and long PMOS: a low Vsg keeps the sink's collector within 0.45 V of its base at ss_cold
XMRPD ref_pmos ref_pmos vdd vdd sg13_lv_pmos w=640u l=4u ng=32
XMRPM unit_gate ref_pmos vdd vdd sg13_lv_pmos w=640u l=4u ng=32
XCREF ref_pmos vss cap_cmim w=10u l=10u
* unit is w=1u l=4u at 1 uA, long for about 2% sigma a unit and a sigma of 0.3 LSB at the MSB step
XMRD unit_gate unit_gate unit_source vss sg13_lv_nmos w=50u l=4u ng=50
* The diode gets the units' source switch at its own width per unit. Without it each unit's few mV
* of switch drop, which grows at the slow corners and with low vdd, came off the units alone.
XSRD unit_source vdd vss vss sg13_lv_nmos w=25u l=0.13u
XCUNIT unit_gate vss cap_cmim w=10u l=10u

*** cascode bases
* The copy cascode sits at 0.84 of vcc, so its tail units keep about 0.9 V of Vce and their Vbc
* stays under 0.4 V at code 127 and ss_cold (0.47 V at 0.8 of vcc).
XRCB1 vcc cas_hi vss rppd w=1u l=15.26u
XRCB2 cas_hi vss vss rppd w=1u l=80.09u
XCCBH cas_hi vss cap_cmim w=15u l=15u
* The DAC cascode base is one Vbe above a copy of the unit diode, so the unit drains sit 20 to 40 mV
* under the diode's own Vgs at every corner. From a divider at 0.5 of vcc they sat 0.09 V under
* it at ss_cold and 0.15 V over it at ff_cold, which put 3 to 4% on the DAC.
* About 50 uA from vcc, where Vgs moves a few mV for 15% of current.
XRTRK vcc cas_lo vss rppd w=0.5u l=50.3u
XQTRK cas_lo cas_lo track_gate vss npn13G2
XMTRK track_gate track_gate track_source vss sg13_lv_nmos w=50u l=4u ng=50
XSTRK track_source vdd vss vss sg13_lv_nmos w=25u l=0.13u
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
* Rk and both Rc are arrays of one 4u x 4u unit (277 Ohm, about 0.4% sigma), so their ratios hold
* over corners and temperature.
* Rk: 19 units in series, twice over, 2.63 kOhm, 0.42 V at code 64
* two cascodes, so neither passes 1 V of Vce at ff_cold
XQKM2 k_main cas_hi k_main_mid vss npn13G2
XQKM k_main_mid cas_lo sum_main vss npn13G2
XRKM0_0 vcc rk_main_0_1 vss rppd w=4u l=4u
XRKM0_1 rk_main_0_1 rk_main_0_2 vss rppd w=4u l=4u
XRKM0_2 rk_main_0_2 rk_main_0_3 vss rppd w=4u l=4u
XRKM0_3 rk_main_0_3 rk_main_0_4 vss rppd w=4u l=4u
XRKM0_4 rk_main_0_4 rk_main_0_5 vss rppd w=4u l=4u
XRKM0_5 rk_main_0_5 rk_main_0_6 vss rppd w=4u l=4u
XRKM0_6 rk_main_0_6 rk_main_0_7 vss rppd w=4u l=4u
XRKM0_7 rk_main_0_7 rk_main_0_8 vss rppd w=4u l=4u
XRKM0_8 rk_main_0_8 rk_main_0_9 vss rppd w=4u l=4u
XRKM0_9 rk_main_0_9 rk_main_0_10 vss rppd w=4u l=4u
XRKM0_10 rk_main_0_10 rk_main_0_11 vss rppd w=4u l=4u
XRKM0_11 rk_main_0_11 rk_main_0_12 vss rppd w=4u l=4u
XRKM0_12 rk_main_0_12 rk_main_0_13 vss rppd w=4u l=4u
XRKM0_13 rk_main_0_13 rk_main_0_14 vss rppd w=4u l=4u
XRKM0_14 rk_main_0_14 rk_main_0_15 vss rppd w=4u l=4u
XRKM0_15 rk_main_0_15 rk_main_0_16 vss rppd w=4u l=4u
XRKM0_16 rk_main_0_16 rk_main_0_17 vss rppd w=4u l=4u
XRKM0_17 rk_main_0_17 rk_main_0_18 vss rppd w=4u l=4u
XRKM0_18 rk_main_0_18 k_main vss rppd w=4u l=4u
XRKM1_0 vcc rk_main_1_1 vss rppd w=4u l=4u
XRKM1_1 rk_main_1_1 rk_main_1_2 vss rppd w=4u l=4u
XRKM1_2 rk_main_1_2 rk_main_1_3 vss rppd w=4u l=4u
XRKM1_3 rk_main_1_3 rk_main_1_4 vss rppd w=4u l=4u
XRKM1_4 rk_main_1_4 rk_main_1_5 vss rppd w=4u l=4u
XRKM1_5 rk_main_1_5 rk_main_1_6 vss rppd w=4u l=4u
XRKM1_6 rk_main_1_6 rk_main_1_7 vss rppd w=4u l=4u
XRKM1_7 rk_main_1_7 rk_main_1_8 vss rppd w=4u l=4u
XRKM1_8 rk_main_1_8 rk_main_1_9 vss rppd w=4u l=4u
XRKM1_9 rk_main_1_9 rk_main_1_10 vss rppd w=4u l=4u
XRKM1_10 rk_main_1_10 rk_main_1_11 vss rppd w=4u l=4u
XRKM1_11 rk_main_1_11 rk_main_1_12 vss rppd w=4u l=4u
XRKM1_12 rk_main_1_12 rk_main_1_13 vss rppd w=4u l=4u
XRKM1_13 rk_main_1_13 rk_main_1_14 vss rppd w=4u l=4u
XRKM1_14 rk_main_1_14 rk_main_1_15 vss rppd w=4u l=4u
XRKM1_15 rk_main_1_15 rk_main_1_16 vss rppd w=4u l=4u
XRKM1_16 rk_main_1_16 rk_main_1_17 vss rppd w=4u l=4u
XRKM1_17 rk_main_1_17 rk_main_1_18 vss rppd w=4u l=4u
XRKM1_18 rk_main_1_18 k_main vss rppd w=4u l=4u
* Rc: 16 strings of 4 units, 69 Ohm, so the copy carries 38 times the DAC current
XRCM0_0 vcc rc_main_0_1 vss rppd w=4u l=4u
XRCM0_1 rc_main_0_1 rc_main_0_2 vss rppd w=4u l=4u
XRCM0_2 rc_main_0_2 rc_main_0_3 vss rppd w=4u l=4u
XRCM0_3 rc_main_0_3 c_main vss rppd w=4u l=4u
XRCM1_0 vcc rc_main_1_1 vss rppd w=4u l=4u
XRCM1_1 rc_main_1_1 rc_main_1_2 vss rppd w=4u l=4u
XRCM1_2 rc_main_1_2 rc_main_1_3 vss rppd w=4u l=4u
XRCM1_3 rc_main_1_3 c_main vss rppd w=4u l=4u
XRCM2_0 vcc rc_main_2_1 vss rppd w=4u l=4u
XRCM2_1 rc_main_2_1 rc_main_2_2 vss rppd w=4u l=4u
XRCM2_2 rc_main_2_2 rc_main_2_3 vss rppd w=4u l=4u
XRCM2_3 rc_main_2_3 c_main vss rppd w=4u l=4u
XRCM3_0 vcc rc_main_3_1 vss rppd w=4u l=4u
XRCM3_1 rc_main_3_1 rc_main_3_2 vss rppd w=4u l=4u
XRCM3_2 rc_main_3_2 rc_main_3_3 vss rppd w=4u l=4u
XRCM3_3 rc_main_3_3 c_main vss rppd w=4u l=4u
XRCM4_0 vcc rc_main_4_1 vss rppd w=4u l=4u
XRCM4_1 rc_main_4_1 rc_main_4_2 vss rppd w=4u l=4u
XRCM4_2 rc_main_4_2 rc_main_4_3 vss rppd w=4u l=4u
XRCM4_3 rc_main_4_3 c_main vss rppd w=4u l=4u
XRCM5_0 vcc rc_main_5_1 vss rppd w=4u l=4u
XRCM5_1 rc_main_5_1 rc_main_5_2 vss rppd w=4u l=4u
XRCM5_2 rc_main_5_2 rc_main_5_3 vss rppd w=4u l=4u
XRCM5_3 rc_main_5_3 c_main vss rppd w=4u l=4u
XRCM6_0 vcc rc_main_6_1 vss rppd w=4u l=4u
XRCM6_1 rc_main_6_1 rc_main_6_2 vss rppd w=4u l=4u
XRCM6_2 rc_main_6_2 rc_main_6_3 vss rppd w=4u l=4u
XRCM6_3 rc_main_6_3 c_main vss rppd w=4u l=4u
XRCM7_0 vcc rc_main_7_1 vss rppd w=4u l=4u
XRCM7_1 rc_main_7_1 rc_main_7_2 vss rppd w=4u l=4u
XRCM7_2 rc_main_7_2 rc_main_7_3 vss rppd w=4u l=4u
XRCM7_3 rc_main_7_3 c_main vss rppd w=4u l=4u
XRCM8_0 vcc rc_main_8_1 vss rppd w=4u l=4u
XRCM8_1 rc_main_8_1 rc_main_8_2 vss rppd w=4u l=4u
XRCM8_2 rc_main_8_2 rc_main_8_3 vss rppd w=4u l=4u
XRCM8_3 rc_main_8_3 c_main vss rppd w=4u l=4u
XRCM9_0 vcc rc_main_9_1 vss rppd w=4u l=4u
XRCM9_1 rc_main_9_1 rc_main_9_2 vss rppd w=4u l=4u
XRCM9_2 rc_main_9_2 rc_main_9_3 vss rppd w=4u l=4u
XRCM9_3 rc_main_9_3 c_main vss rppd w=4u l=4u
XRCM10_0 vcc rc_main_10_1 vss rppd w=4u l=4u
XRCM10_1 rc_main_10_1 rc_main_10_2 vss rppd w=4u l=4u
XRCM10_2 rc_main_10_2 rc_main_10_3 vss rppd w=4u l=4u
XRCM10_3 rc_main_10_3 c_main vss rppd w=4u l=4u
XRCM11_0 vcc rc_main_11_1 vss rppd w=4u l=4u
XRCM11_1 rc_main_11_1 rc_main_11_2 vss rppd w=4u l=4u
XRCM11_2 rc_main_11_2 rc_main_11_3 vss rppd w=4u l=4u
XRCM11_3 rc_main_11_3 c_main vss rppd w=4u l=4u
XRCM12_0 vcc rc_main_12_1 vss rppd w=4u l=4u
XRCM12_1 rc_main_12_1 rc_main_12_2 vss rppd w=4u l=4u
XRCM12_2 rc_main_12_2 rc_main_12_3 vss rppd w=4u l=4u
XRCM12_3 rc_main_12_3 c_main vss rppd w=4u l=4u
XRCM13_0 vcc rc_main_13_1 vss rppd w=4u l=4u
XRCM13_1 rc_main_13_1 rc_main_13_2 vss rppd w=4u l=4u
XRCM13_2 rc_main_13_2 rc_main_13_3 vss rppd w=4u l=4u
XRCM13_3 rc_main_13_3 c_main vss rppd w=4u l=4u
XRCM14_0 vcc rc_main_14_1 vss rppd w=4u l=4u
XRCM14_1 rc_main_14_1 rc_main_14_2 vss rppd w=4u l=4u
XRCM14_2 rc_main_14_2 rc_main_14_3 vss rppd w=4u l=4u
XRCM14_3 rc_main_14_3 c_main vss rppd w=4u l=4u
XRCM15_0 vcc rc_main_15_1 vss rppd w=4u l=4u
XRCM15_1 rc_main_15_1 rc_main_15_2 vss rppd w=4u l=4u
XRCM15_2 rc_main_15_2 rc_main_15_3 vss rppd w=4u l=4u
XRCM15_3 rc_main_15_3 c_main vss rppd w=4u l=4u

* copy: the 24 units of the stage 2 main tail again, under six cascodes at 1 mA
XQCCM0 c_main cas_hi cc_main vss npn13G2
XQCCM1 c_main cas_hi cc_main vss npn13G2
XQCCM2 c_main cas_hi cc_main vss npn13G2
XQCCM3 c_main cas_hi cc_main vss npn13G2
XQCCM4 c_main cas_hi cc_main vss npn13G2
XQCCM5 c_main cas_hi cc_main vss npn13G2
* unit: 0.25 mA over 1.2 kOhm, 0.3 V of degeneration for about 1% sigma a unit
XQCPM0 cc_main imain ce_main0 vss npn13G2
XRCPM0 ce_main0 vss vss rppd w=2u l=9u
XQCPM1 cc_main imain ce_main1 vss npn13G2
XRCPM1 ce_main1 vss vss rppd w=2u l=9u
XQCPM2 cc_main imain ce_main2 vss npn13G2
XRCPM2 ce_main2 vss vss rppd w=2u l=9u
XQCPM3 cc_main imain ce_main3 vss npn13G2
XRCPM3 ce_main3 vss vss rppd w=2u l=9u
XQCPM4 cc_main imain ce_main4 vss npn13G2
XRCPM4 ce_main4 vss vss rppd w=2u l=9u
XQCPM5 cc_main imain ce_main5 vss npn13G2
XRCPM5 ce_main5 vss vss rppd w=2u l=9u
XQCPM6 cc_main imain ce_main6 vss npn13G2
XRCPM6 ce_main6 vss vss rppd w=2u l=9u
XQCPM7 cc_main imain ce_main7 vss npn13G2
XRCPM7 ce_main7 vss vss rppd w=2u l=9u
XQCPM8 cc_main imain ce_main8 vss npn13G2
XRCPM8 ce_main8 vss vss rppd w=2u l=9u
XQCPM9 cc_main imain ce_main9 vss npn13G2
XRCPM9 ce_main9 vss vss rppd w=2u l=9u
XQCPM10 cc_main imain ce_main10 vss npn13G2
XRCPM10 ce_main10 vss vss rppd w=2u l=9u
XQCPM11 cc_main imain ce_main11 vss npn13G2
XRCPM11 ce_main11 vss vss rppd w=2u l=9u
XQCPM12 cc_main imain ce_main12 vss npn13G2
XRCPM12 ce_main12 vss vss rppd w=2u l=9u
XQCPM13 cc_main imain ce_main13 vss npn13G2
XRCPM13 ce_main13 vss vss rppd w=2u l=9u
XQCPM14 cc_main imain ce_main14 vss npn13G2
XRCPM14 ce_main14 vss vss rppd w=2u l=9u
XQCPM15 cc_main imain ce_main15 vss npn13G2
XRCPM15 ce_main15 vss vss rppd w=2u l=9u
XQCPM16 cc_main imain ce_main16 vss npn13G2
XRCPM16 ce_main16 vss vss rppd w=2u l=9u
XQCPM17 cc_main imain ce_main17 vss npn13G2
XRCPM17 ce_main17 vss vss rppd w=2u l=9u
XQCPM18 cc_main imain ce_main18 vss npn13G2
XRCPM18 ce_main18 vss vss rppd w=2u l=9u
XQCPM19 cc_main imain ce_main19 vss npn13G2
XRCPM19 ce_main19 vss vss rppd w=2u l=9u
XQCPM20 cc_main imain ce_main20 vss npn13G2
XRCPM20 ce_main20 vss vss rppd w=2u l=9u
XQCPM21 cc_main imain ce_main21 vss npn13G2
XRCPM21 ce_main21 vss vss rppd w=2u l=9u
XQCPM22 cc_main imain ce_main22 vss npn13G2
XRCPM22 ce_main22 vss vss rppd w=2u l=9u
XQCPM23 cc_main imain ce_main23 vss npn13G2
XRCPM23 ce_main23 vss vss rppd w=2u l=9u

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
XQSBM0 bus_cas_main shift_k_main servo_main vss npn13G2
XQSBM1 bus_cas_main shift_k_main servo_main vss npn13G2
XQSBM2 bus_cas_main shift_k_main servo_main vss npn13G2
XQSBM3 bus_cas_main shift_k_main servo_main vss npn13G2
* The bus sits a Vbe above the units' 0.3 V of degeneration, so at code 127 and ss_cold the bare
* pair read 1.9 V of Vce. A cascode on the copy's base line takes it.
XQSCM bus_main cas_hi bus_cas_main vss npn13G2
XRSTM servo_main vss vss rppd w=0.5u l=38u
XRBUSM vcc bus_main vss rppd w=0.5u l=67u
XCBUSM bus_main vss cap_cmim w=52u l=52u

* follower with 2 kOhm in its collector, 0.2 to 0.4 V with its bleed and the units' base current,
* so its Vce stays under 1.5 V at ff_cold. A diode there let it saturate at code 127 and ss_cold.
XRFDM vcc follow_main vss rppd w=0.5u l=3.36u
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
* Rk as the main line's, and Rc of four strings of 8 units (554 Ohm, eight times the main Rc),
* so the copy carries an eighth of the main copy's current at the same code.
XQKR2 k_rep cas_hi k_rep_mid vss npn13G2
XQKR k_rep_mid cas_lo sum_rep vss npn13G2
XRKR0_0 vcc rk_rep_0_1 vss rppd w=4u l=4u
XRKR0_1 rk_rep_0_1 rk_rep_0_2 vss rppd w=4u l=4u
XRKR0_2 rk_rep_0_2 rk_rep_0_3 vss rppd w=4u l=4u
XRKR0_3 rk_rep_0_3 rk_rep_0_4 vss rppd w=4u l=4u
XRKR0_4 rk_rep_0_4 rk_rep_0_5 vss rppd w=4u l=4u
XRKR0_5 rk_rep_0_5 rk_rep_0_6 vss rppd w=4u l=4u
XRKR0_6 rk_rep_0_6 rk_rep_0_7 vss rppd w=4u l=4u
XRKR0_7 rk_rep_0_7 rk_rep_0_8 vss rppd w=4u l=4u
XRKR0_8 rk_rep_0_8 rk_rep_0_9 vss rppd w=4u l=4u
XRKR0_9 rk_rep_0_9 rk_rep_0_10 vss rppd w=4u l=4u
XRKR0_10 rk_rep_0_10 rk_rep_0_11 vss rppd w=4u l=4u
XRKR0_11 rk_rep_0_11 rk_rep_0_12 vss rppd w=4u l=4u
XRKR0_12 rk_rep_0_12 rk_rep_0_13 vss rppd w=4u l=4u
XRKR0_13 rk_rep_0_13 rk_rep_0_14 vss rppd w=4u l=4u
XRKR0_14 rk_rep_0_14 rk_rep_0_15 vss rppd w=4u l=4u
XRKR0_15 rk_rep_0_15 rk_rep_0_16 vss rppd w=4u l=4u
XRKR0_16 rk_rep_0_16 rk_rep_0_17 vss rppd w=4u l=4u
XRKR0_17 rk_rep_0_17 rk_rep_0_18 vss rppd w=4u l=4u
XRKR0_18 rk_rep_0_18 k_rep vss rppd w=4u l=4u
XRKR1_0 vcc rk_rep_1_1 vss rppd w=4u l=4u
XRKR1_1 rk_rep_1_1 rk_rep_1_2 vss rppd w=4u l=4u
XRKR1_2 rk_rep_1_2 rk_rep_1_3 vss rppd w=4u l=4u
XRKR1_3 rk_rep_1_3 rk_rep_1_4 vss rppd w=4u l=4u
XRKR1_4 rk_rep_1_4 rk_rep_1_5 vss rppd w=4u l=4u
XRKR1_5 rk_rep_1_5 rk_rep_1_6 vss rppd w=4u l=4u
XRKR1_6 rk_rep_1_6 rk_rep_1_7 vss rppd w=4u l=4u
XRKR1_7 rk_rep_1_7 rk_rep_1_8 vss rppd w=4u l=4u
XRKR1_8 rk_rep_1_8 rk_rep_1_9 vss rppd w=4u l=4u
XRKR1_9 rk_rep_1_9 rk_rep_1_10 vss rppd w=4u l=4u
XRKR1_10 rk_rep_1_10 rk_rep_1_11 vss rppd w=4u l=4u
XRKR1_11 rk_rep_1_11 rk_rep_1_12 vss rppd w=4u l=4u
XRKR1_12 rk_rep_1_12 rk_rep_1_13 vss rppd w=4u l=4u
XRKR1_13 rk_rep_1_13 rk_rep_1_14 vss rppd w=4u l=4u
XRKR1_14 rk_rep_1_14 rk_rep_1_15 vss rppd w=4u l=4u
XRKR1_15 rk_rep_1_15 rk_rep_1_16 vss rppd w=4u l=4u
XRKR1_16 rk_rep_1_16 rk_rep_1_17 vss rppd w=4u l=4u
XRKR1_17 rk_rep_1_17 rk_rep_1_18 vss rppd w=4u l=4u
XRKR1_18 rk_rep_1_18 k_rep vss rppd w=4u l=4u
XRCR0_0 vcc rc_rep_0_1 vss rppd w=4u l=4u
XRCR0_1 rc_rep_0_1 rc_rep_0_2 vss rppd w=4u l=4u
XRCR0_2 rc_rep_0_2 rc_rep_0_3 vss rppd w=4u l=4u
XRCR0_3 rc_rep_0_3 rc_rep_0_4 vss rppd w=4u l=4u
XRCR0_4 rc_rep_0_4 rc_rep_0_5 vss rppd w=4u l=4u
XRCR0_5 rc_rep_0_5 rc_rep_0_6 vss rppd w=4u l=4u
XRCR0_6 rc_rep_0_6 rc_rep_0_7 vss rppd w=4u l=4u
XRCR0_7 rc_rep_0_7 c_rep vss rppd w=4u l=4u
XRCR1_0 vcc rc_rep_1_1 vss rppd w=4u l=4u
XRCR1_1 rc_rep_1_1 rc_rep_1_2 vss rppd w=4u l=4u
XRCR1_2 rc_rep_1_2 rc_rep_1_3 vss rppd w=4u l=4u
XRCR1_3 rc_rep_1_3 rc_rep_1_4 vss rppd w=4u l=4u
XRCR1_4 rc_rep_1_4 rc_rep_1_5 vss rppd w=4u l=4u
XRCR1_5 rc_rep_1_5 rc_rep_1_6 vss rppd w=4u l=4u
XRCR1_6 rc_rep_1_6 rc_rep_1_7 vss rppd w=4u l=4u
XRCR1_7 rc_rep_1_7 c_rep vss rppd w=4u l=4u
XRCR2_0 vcc rc_rep_2_1 vss rppd w=4u l=4u
XRCR2_1 rc_rep_2_1 rc_rep_2_2 vss rppd w=4u l=4u
XRCR2_2 rc_rep_2_2 rc_rep_2_3 vss rppd w=4u l=4u
XRCR2_3 rc_rep_2_3 rc_rep_2_4 vss rppd w=4u l=4u
XRCR2_4 rc_rep_2_4 rc_rep_2_5 vss rppd w=4u l=4u
XRCR2_5 rc_rep_2_5 rc_rep_2_6 vss rppd w=4u l=4u
XRCR2_6 rc_rep_2_6 rc_rep_2_7 vss rppd w=4u l=4u
XRCR2_7 rc_rep_2_7 c_rep vss rppd w=4u l=4u
XRCR3_0 vcc rc_rep_3_1 vss rppd w=4u l=4u
XRCR3_1 rc_rep_3_1 rc_rep_3_2 vss rppd w=4u l=4u
XRCR3_2 rc_rep_3_2 rc_rep_3_3 vss rppd w=4u l=4u
XRCR3_3 rc_rep_3_3 rc_rep_3_4 vss rppd w=4u l=4u
XRCR3_4 rc_rep_3_4 rc_rep_3_5 vss rppd w=4u l=4u
XRCR3_5 rc_rep_3_5 rc_rep_3_6 vss rppd w=4u l=4u
XRCR3_6 rc_rep_3_6 rc_rep_3_7 vss rppd w=4u l=4u
XRCR3_7 rc_rep_3_7 c_rep vss rppd w=4u l=4u
XQCCR c_rep cas_hi cc_rep vss npn13G2

* copy: the replica's three stage 2 tail units again
XQCPR0 cc_rep irep ce_rep0 vss npn13G2
XRCPR0 ce_rep0 vss vss rppd w=2u l=9u
XQCPR1 cc_rep irep ce_rep1 vss npn13G2
XRCPR1 ce_rep1 vss vss rppd w=2u l=9u
XQCPR2 cc_rep irep ce_rep2 vss npn13G2
XRCPR2 ce_rep2 vss vss rppd w=2u l=9u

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
XQSBR0 bus_cas_rep shift_k_rep servo_rep vss npn13G2
XQSBR1 bus_cas_rep shift_k_rep servo_rep vss npn13G2
XQSBR2 bus_cas_rep shift_k_rep servo_rep vss npn13G2
XQSBR3 bus_cas_rep shift_k_rep servo_rep vss npn13G2
XQSCR bus_rep cas_hi bus_cas_rep vss npn13G2
XRSTR servo_rep vss vss rppd w=0.5u l=38u
XRBUSR vcc bus_rep vss rppd w=0.5u l=67u
XCBUSR bus_rep vss cap_cmim w=52u l=52u

XRFDR vcc follow_rep vss rppd w=0.5u l=3.36u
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
