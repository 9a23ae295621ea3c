* emph_dac: 5-bit emphasis tail lines of paths A and B, ratioed to the main DAC current
.subckt emph_dac code_a0 code_a1 code_a2 code_a3 code_a4 code_b0 code_b1 code_b2 code_b3 code_b4 en_a en_b
+ imain_copy iemph_a iemph_b vcc vdd vss

* Units mirror imain_copy, which carries the main DAC current in 32 fingers, and each path uses the
* main line's servo and resistors. So code c gives (0.5 + c) / 32 of the main tail on each path,
* and the ratio holds whatever swing code the loop picks. en low leaves the half-unit floor, which
* keeps the emphasis pair's emitters from floating up towards vcc. A whole unit put index 0 of the
* boost table at +0.04 dB at ff_cold.

*** cascode bases, 0.8 and 0.62 of vcc
XRCB1 vcc cas_hi vss rppd w=1u l=18.96u
XRCB2 cas_hi cas_lo vss rppd w=1u l=17.04u
XRCB3 cas_lo vss vss rppd w=1u l=59.35u
XCCBH cas_hi vss cap_cmim w=15u l=15u
XCCBL cas_lo vss cap_cmim w=15u l=15u

*** path A DAC, half a unit of floor and 1 to 16 units by code
* Source switches are as wide as their unit count, as in swing_dac.
* floor is the unit at twice its length, for half its current
XMAF sum_a imain_copy floor_a vss sg13_lv_nmos w=1u l=8u ng=1
XSAF floor_a vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMA0 sum_a imain_copy a_s0 vss sg13_lv_nmos w=1u l=4u ng=1
XSA0 a_s0 code_a0 enable_a vss sg13_lv_nmos w=0.5u l=0.13u
XMA1 sum_a imain_copy a_s1 vss sg13_lv_nmos w=2u l=4u ng=2
XSA1 a_s1 code_a1 enable_a vss sg13_lv_nmos w=1u l=0.13u
XMA2 sum_a imain_copy a_s2 vss sg13_lv_nmos w=4u l=4u ng=4
XSA2 a_s2 code_a2 enable_a vss sg13_lv_nmos w=2u l=0.13u
XMA3 sum_a imain_copy a_s3 vss sg13_lv_nmos w=8u l=4u ng=8
XSA3 a_s3 code_a3 enable_a vss sg13_lv_nmos w=4u l=0.13u
XMA4 sum_a imain_copy a_s4 vss sg13_lv_nmos w=16u l=4u ng=16
XSA4 a_s4 code_a4 enable_a vss sg13_lv_nmos w=8u l=0.13u
* shared enable, ten times the bit switches per unit, so it adds only a tenth of their drop
XEA enable_a en_a vss vss sg13_lv_nmos w=160u l=0.13u ng=10

*** path A servo, as the main line's
XQKA k_a cas_lo sum_a vss npn13G2
XRKA vcc k_a vss rppd w=1u l=9.35u
XRCA vcc c_a vss rppd w=4u l=3.09u
XQCCA c_a cas_hi cc_a vss npn13G2
XQCPA cc_a iemph_a ce_a vss npn13G2
XRCPA ce_a vss vss rppd w=4u l=0.5u
XQLCA vcc c_a shift_c_a vss npn13G2
XRLCA shift_c_a vss vss rppd w=0.5u l=134u
XQLKA vcc k_a shift_k_a vss npn13G2
XRLKA shift_k_a vss vss rppd w=0.5u l=134u
XQSDA vcc vcc servo_top_a vss npn13G2
XQSAA servo_top_a shift_c_a servo_a vss npn13G2
XQSBA bus_cas_a shift_k_a servo_a vss npn13G2
* At code 127 and ss_cold the bare pair read 1.74 V of Vce, so a cascode at 0.8 of vcc takes it.
XQSCA bus_a cas_hi bus_cas_a vss npn13G2
XRSTA servo_a vss vss rppd w=0.5u l=38u
XRBUSA vcc bus_a vss rppd w=0.5u l=67u
XCBUSA bus_a vss cap_cmim w=52u l=52u
XQFDA vcc vcc follow_a vss npn13G2
XQFA follow_a bus_a iemph_a vss npn13G2
XRBLA iemph_a vss vss rppd w=0.5u l=19u
XCLA iemph_a vss cap_cmim w=26u l=26u

*** path B DAC, as path A
XMBF sum_b imain_copy floor_b vss sg13_lv_nmos w=1u l=8u ng=1
XSBF floor_b vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMB0 sum_b imain_copy b_s0 vss sg13_lv_nmos w=1u l=4u ng=1
XSB0 b_s0 code_b0 enable_b vss sg13_lv_nmos w=0.5u l=0.13u
XMB1 sum_b imain_copy b_s1 vss sg13_lv_nmos w=2u l=4u ng=2
XSB1 b_s1 code_b1 enable_b vss sg13_lv_nmos w=1u l=0.13u
XMB2 sum_b imain_copy b_s2 vss sg13_lv_nmos w=4u l=4u ng=4
XSB2 b_s2 code_b2 enable_b vss sg13_lv_nmos w=2u l=0.13u
XMB3 sum_b imain_copy b_s3 vss sg13_lv_nmos w=8u l=4u ng=8
XSB3 b_s3 code_b3 enable_b vss sg13_lv_nmos w=4u l=0.13u
XMB4 sum_b imain_copy b_s4 vss sg13_lv_nmos w=16u l=4u ng=16
XSB4 b_s4 code_b4 enable_b vss sg13_lv_nmos w=8u l=0.13u
XEB enable_b en_b vss vss sg13_lv_nmos w=160u l=0.13u ng=10

*** path B servo
XQKB k_b cas_lo sum_b vss npn13G2
XRKB vcc k_b vss rppd w=1u l=9.35u
XRCB vcc c_b vss rppd w=4u l=3.09u
XQCCB c_b cas_hi cc_b vss npn13G2
XQCPB cc_b iemph_b ce_b vss npn13G2
XRCPB ce_b vss vss rppd w=4u l=0.5u
XQLCB vcc c_b shift_c_b vss npn13G2
XRLCB shift_c_b vss vss rppd w=0.5u l=134u
XQLKB vcc k_b shift_k_b vss npn13G2
XRLKB shift_k_b vss vss rppd w=0.5u l=134u
XQSDB vcc vcc servo_top_b vss npn13G2
XQSAB servo_top_b shift_c_b servo_b vss npn13G2
XQSBB bus_cas_b shift_k_b servo_b vss npn13G2
XQSCB bus_b cas_hi bus_cas_b vss npn13G2
XRSTB servo_b vss vss rppd w=0.5u l=38u
XRBUSB vcc bus_b vss rppd w=0.5u l=67u
XCBUSB bus_b vss cap_cmim w=52u l=52u
XQFDB vcc vcc follow_b vss npn13G2
XQFB follow_b bus_b iemph_b vss npn13G2
XRBLB iemph_b vss vss rppd w=0.5u l=19u
XCLB iemph_b vss cap_cmim w=26u l=26u

*** wiring
XCWA iemph_a vss cparasitic c=40f
XCWB iemph_b vss cparasitic c=40f
XCWC imain_copy vss cparasitic c=20f

.ends emph_dac
