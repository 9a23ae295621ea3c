* swing_dac: 7-bit main tail and replica tail lines of stage 2
.subckt swing_dac code0 code1 code2 code3 code4 code5 code6 rcode0 rcode1 rcode2 rcode3 rcode4 rcode5
+ rcode6 ib_lvl imain irep imain_copy vcc vdd vss

* Each line is servoed so that a copy of one tail device carries a fixed multiple of a CMOS DAC
* current. The copy is the tail's own device and emitter resistor, so the line follows the DAC
* linearly whatever the corner, and only the resistor ratio R_k / R_c sets the scale.

*** unit reference
* 50 uA from the lvl_up line, turned round by a PMOS mirror into 50 fingers of the unit device
XMRIN ref_pmos ib_lvl vss vss sg13_lv_nmos w=2u l=0.5u
XMRPD ref_pmos ref_pmos vdd vdd sg13_lv_pmos w=20u l=1u
XMRPM unit_gate ref_pmos vdd vdd sg13_lv_pmos w=20u l=1u
* unit is w=1u l=4u at 1 uA, long for about 2% sigma a unit and a sigma of 0.3 LSB at the MSB step
XMRD unit_gate unit_gate vss vss sg13_lv_nmos w=50u l=4u ng=50
XCUNIT unit_gate vss cap_cmim w=10u l=10u

*** cascode bases, 0.8 and 0.62 of vcc
* The copy cascode sits high so its tail device keeps 1 V of Vce, and the DAC cascode low so the
* NMOS drains stay below 1.32 V at ff_cold.
XRCB1 vcc cas_hi vss rppd w=1u l=18.96u
XRCB2 cas_hi cas_lo vss rppd w=1u l=17.04u
XRCB3 cas_lo vss vss rppd w=1u l=59.35u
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
XQKM k_main cas_lo sum_main vss npn13G2
* 2.5 kOhm and 220 Ohm: 0.4 V at nominal on both, so the copy carries 11.4 times the DAC current
XRKM vcc k_main vss rppd w=1u l=9.35u
XRCM vcc c_main vss rppd w=4u l=3.09u
XQCCM c_main cas_hi cc_main vss npn13G2
XQCPM cc_main imain ce_main vss npn13G2
XRCPM ce_main vss vss rppd w=4u l=0.5u

* servo pair, 40 uA; the bus is the dominant pole
* Followers shift both inputs down one Vbe, so the bus can fall to 1 V at the floor codes, where
* k and c sit near vcc. The diode keeps the left collector's Vce near 0.9 V.
XQLCM vcc c_main shift_c_main vss npn13G2
XRLCM shift_c_main vss vss rppd w=0.5u l=134u
XQLKM vcc k_main shift_k_main vss npn13G2
XRLKM shift_k_main vss vss rppd w=0.5u l=134u
XQSDM vcc vcc servo_top_main vss npn13G2
XQSAM servo_top_main shift_c_main servo_main vss npn13G2
XQSBM bus_main shift_k_main servo_main vss npn13G2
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
* The replica tail is one device at 0.75 mA over 167 Ohm, which puts its line at the main line's
* level, so both servos see the same bus and the same offset.
* 4.2 times the DAC current, an eighth of the main line's three tails (trimmed at tt by 1%)
XQKR k_rep cas_lo sum_rep vss npn13G2
XRKR vcc k_rep vss rppd w=1u l=9.35u
XRCR vcc c_rep vss rppd w=2u l=4.17u
XQCCR c_rep cas_hi cc_rep vss npn13G2
XQCPR cc_rep irep ce_rep vss npn13G2
XRCPR ce_rep vss vss rppd w=2u l=1.015u

XQLCR vcc c_rep shift_c_rep vss npn13G2
XRLCR shift_c_rep vss vss rppd w=0.5u l=134u
XQLKR vcc k_rep shift_k_rep vss npn13G2
XRLKR shift_k_rep vss vss rppd w=0.5u l=134u
XQSDR vcc vcc servo_top_rep vss npn13G2
XQSAR servo_top_rep shift_c_rep servo_rep vss npn13G2
XQSBR bus_rep shift_k_rep servo_rep vss npn13G2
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
