* cmos_tree: 32:8 CMOS serialiser with level shifters
.subckt cmos_tree
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ ck312 ck312b ck625 ck625b
+ qp0 qn0 qp1 qn1 qp2 qn2 qp3 qn3 qp4 qn4 qp5 qn5 qp6 qn6 qp7 qn7
+ ibias_lvl vcc vdd vss

* The tree's latches are bistable, so an operating point needs source stepping or nodesets.

* Clock phase
* Every clock source rises at 2 ns + k periods, ck312 and ck625 together. A ser_slice closes its
* input latches when its clk rises, then sends d0 while clk is high and d1 while it is low. Both
* CMOS stages take the complement clock on clk, so each captures when its true clock falls:
*   word to 32:16   word launched 0.6 ns after ck312 rises, captured when ck312 falls, 1.0 ns later
*   32:16 to 16:8   launched on each ck312 edge (a ck625 rise), captured when ck625 falls, 0.8 ns later
*   16:8 to 8:4     launched on each ck625 edge (a 1.25 GHz rise), captured by the 8:4 latches when
*                   the 1.25 GHz clock next rises, 0.8 ns later
* So word bit k leaves the 16:8 stage on stream k mod 8, 1.8 ns after its word launch plus
* (k div 8) slots of 0.8 ns. All eight streams change together at each ck625 edge.

* clock buffers
* Both domains get the same two inverters per phase, and the 625 MHz phases carry a dummy load for
* the eight slices they lack, so the two domains switch together at every corner. The first
* inverter is small, to keep the 50 ohm source edge sharp, and the second drives 16 slices and
* 60 fF of wire with a fan-out near 7.
XMb312_n b312 ck312 vss vss sg13_lv_nmos w=1u l=0.13u
XMb312_p b312 ck312 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMc312_n c312 b312 vss vss sg13_lv_nmos w=4u l=0.13u
XMc312_p c312 b312 vdd vdd sg13_lv_pmos w=8u l=0.13u
XMb312b_n b312b ck312b vss vss sg13_lv_nmos w=1u l=0.13u
XMb312b_p b312b ck312b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMc312b_n c312b b312b vss vss sg13_lv_nmos w=4u l=0.13u
XMc312b_p c312b b312b vdd vdd sg13_lv_pmos w=8u l=0.13u
XMb625_n b625 ck625 vss vss sg13_lv_nmos w=1u l=0.13u
XMb625_p b625 ck625 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMc625_n c625 b625 vss vss sg13_lv_nmos w=4u l=0.13u
XMc625_p c625 b625 vdd vdd sg13_lv_pmos w=8u l=0.13u
XMb625b_n b625b ck625b vss vss sg13_lv_nmos w=1u l=0.13u
XMb625b_p b625b ck625b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMc625b_n c625b b625b vss vss sg13_lv_nmos w=4u l=0.13u
XMc625b_p c625b b625b vdd vdd sg13_lv_pmos w=8u l=0.13u

* dummy clock load of eight slices on each 625 MHz phase
* A slice puts 1.6u of NMOS and 1.75u of PMOS gate on its clk pin and the reverse on clkb, so eight
* take 12.8u and 14u, here as gates with their channels on the rails.
XMd625_n vss c625 vss vss sg13_lv_nmos w=14u l=0.13u ng=8
XMd625_p vdd c625 vdd vdd sg13_lv_pmos w=12.8u l=0.13u ng=8
XMd625b_n vss c625b vss vss sg13_lv_nmos w=12.8u l=0.13u ng=8
XMd625b_p vdd c625b vdd vdd sg13_lv_pmos w=14u l=0.13u ng=8

* 32:16 at 312.5 MHz, slice t takes word bits t and t+16
* balanced outputs, 1.5u and 2.4u, for rise and fall delays within 20% at every corner
XS32_0 w0 w16 c312b c312 s16_0 s16b_0 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_1 w1 w17 c312b c312 s16_1 s16b_1 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_2 w2 w18 c312b c312 s16_2 s16b_2 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_3 w3 w19 c312b c312 s16_3 s16b_3 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_4 w4 w20 c312b c312 s16_4 s16b_4 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_5 w5 w21 c312b c312 s16_5 s16b_5 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_6 w6 w22 c312b c312 s16_6 s16b_6 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_7 w7 w23 c312b c312 s16_7 s16b_7 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_8 w8 w24 c312b c312 s16_8 s16b_8 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_9 w9 w25 c312b c312 s16_9 s16b_9 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_10 w10 w26 c312b c312 s16_10 s16b_10 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_11 w11 w27 c312b c312 s16_11 s16b_11 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_12 w12 w28 c312b c312 s16_12 s16b_12 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_13 w13 w29 c312b c312 s16_13 s16b_13 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_14 w14 w30 c312b c312 s16_14 s16b_14 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u
XS32_15 w15 w31 c312b c312 s16_15 s16b_15 vcc vdd vss ser_slice wnout=1.5u wpout=2.4u

* 16:8 at 625 MHz, slice s takes streams s and s+8
XS16_0 s16_0 s16_8 c625b c625 s8_0 s8b_0 vcc vdd vss ser_slice
XS16_1 s16_1 s16_9 c625b c625 s8_1 s8b_1 vcc vdd vss ser_slice
XS16_2 s16_2 s16_10 c625b c625 s8_2 s8b_2 vcc vdd vss ser_slice
XS16_3 s16_3 s16_11 c625b c625 s8_3 s8b_3 vcc vdd vss ser_slice
XS16_4 s16_4 s16_12 c625b c625 s8_4 s8b_4 vcc vdd vss ser_slice
XS16_5 s16_5 s16_13 c625b c625 s8_5 s8b_5 vcc vdd vss ser_slice
XS16_6 s16_6 s16_14 c625b c625 s8_6 s8b_6 vcc vdd vss ser_slice
XS16_7 s16_7 s16_15 c625b c625 s8_7 s8b_7 vcc vdd vss ser_slice

* level shifters
XLVL_0 s8_0 s8b_0 qp0 qn0 ibias_lvl vcc vdd vss lvl_up
XLVL_1 s8_1 s8b_1 qp1 qn1 ibias_lvl vcc vdd vss lvl_up
XLVL_2 s8_2 s8b_2 qp2 qn2 ibias_lvl vcc vdd vss lvl_up
XLVL_3 s8_3 s8b_3 qp3 qn3 ibias_lvl vcc vdd vss lvl_up
XLVL_4 s8_4 s8b_4 qp4 qn4 ibias_lvl vcc vdd vss lvl_up
XLVL_5 s8_5 s8b_5 qp5 qn5 ibias_lvl vcc vdd vss lvl_up
XLVL_6 s8_6 s8b_6 qp6 qn6 ibias_lvl vcc vdd vss lvl_up
XLVL_7 s8_7 s8b_7 qp7 qn7 ibias_lvl vcc vdd vss lvl_up

* clock wires, estimated at 0.2 fF/um along the slices each clock serves
XCW_b312 b312 vss cparasitic c=3f
XCW_b312b b312b vss cparasitic c=3f
XCW_b625 b625 vss cparasitic c=3f
XCW_b625b b625b vss cparasitic c=3f
XCW_ck312 ck312 vss cparasitic c=10f
XCW_ck312b ck312b vss cparasitic c=10f
XCW_ck625 ck625 vss cparasitic c=10f
XCW_ck625b ck625b vss cparasitic c=10f
XCW_c312 c312 vss cparasitic c=60f
XCW_c312b c312b vss cparasitic c=60f
XCW_c625 c625 vss cparasitic c=30f
XCW_c625b c625b vss cparasitic c=30f
* dummy wire, so each 625 MHz phase carries 60 fF like the 312.5 MHz ones
XCW_d625 c625 vss cparasitic c=30f
XCW_d625b c625b vss cparasitic c=30f

* word wires
XCW_w0 w0 vss cparasitic c=10f
XCW_w1 w1 vss cparasitic c=10f
XCW_w2 w2 vss cparasitic c=10f
XCW_w3 w3 vss cparasitic c=10f
XCW_w4 w4 vss cparasitic c=10f
XCW_w5 w5 vss cparasitic c=10f
XCW_w6 w6 vss cparasitic c=10f
XCW_w7 w7 vss cparasitic c=10f
XCW_w8 w8 vss cparasitic c=10f
XCW_w9 w9 vss cparasitic c=10f
XCW_w10 w10 vss cparasitic c=10f
XCW_w11 w11 vss cparasitic c=10f
XCW_w12 w12 vss cparasitic c=10f
XCW_w13 w13 vss cparasitic c=10f
XCW_w14 w14 vss cparasitic c=10f
XCW_w15 w15 vss cparasitic c=10f
XCW_w16 w16 vss cparasitic c=10f
XCW_w17 w17 vss cparasitic c=10f
XCW_w18 w18 vss cparasitic c=10f
XCW_w19 w19 vss cparasitic c=10f
XCW_w20 w20 vss cparasitic c=10f
XCW_w21 w21 vss cparasitic c=10f
XCW_w22 w22 vss cparasitic c=10f
XCW_w23 w23 vss cparasitic c=10f
XCW_w24 w24 vss cparasitic c=10f
XCW_w25 w25 vss cparasitic c=10f
XCW_w26 w26 vss cparasitic c=10f
XCW_w27 w27 vss cparasitic c=10f
XCW_w28 w28 vss cparasitic c=10f
XCW_w29 w29 vss cparasitic c=10f
XCW_w30 w30 vss cparasitic c=10f
XCW_w31 w31 vss cparasitic c=10f

* 32:16 to 16:8 wires
XCW_s16_0 s16_0 vss cparasitic c=10f
XCW_s16_1 s16_1 vss cparasitic c=10f
XCW_s16_2 s16_2 vss cparasitic c=10f
XCW_s16_3 s16_3 vss cparasitic c=10f
XCW_s16_4 s16_4 vss cparasitic c=10f
XCW_s16_5 s16_5 vss cparasitic c=10f
XCW_s16_6 s16_6 vss cparasitic c=10f
XCW_s16_7 s16_7 vss cparasitic c=10f
XCW_s16_8 s16_8 vss cparasitic c=10f
XCW_s16_9 s16_9 vss cparasitic c=10f
XCW_s16_10 s16_10 vss cparasitic c=10f
XCW_s16_11 s16_11 vss cparasitic c=10f
XCW_s16_12 s16_12 vss cparasitic c=10f
XCW_s16_13 s16_13 vss cparasitic c=10f
XCW_s16_14 s16_14 vss cparasitic c=10f
XCW_s16_15 s16_15 vss cparasitic c=10f

* slice to level shifter wires
XCW_s8_0 s8_0 vss cparasitic c=5f
XCW_s8b_0 s8b_0 vss cparasitic c=5f
XCW_s8_1 s8_1 vss cparasitic c=5f
XCW_s8b_1 s8b_1 vss cparasitic c=5f
XCW_s8_2 s8_2 vss cparasitic c=5f
XCW_s8b_2 s8b_2 vss cparasitic c=5f
XCW_s8_3 s8_3 vss cparasitic c=5f
XCW_s8b_3 s8b_3 vss cparasitic c=5f
XCW_s8_4 s8_4 vss cparasitic c=5f
XCW_s8b_4 s8b_4 vss cparasitic c=5f
XCW_s8_5 s8_5 vss cparasitic c=5f
XCW_s8b_5 s8b_5 vss cparasitic c=5f
XCW_s8_6 s8_6 vss cparasitic c=5f
XCW_s8b_6 s8b_6 vss cparasitic c=5f
XCW_s8_7 s8_7 vss cparasitic c=5f
XCW_s8b_7 s8b_7 vss cparasitic c=5f

* level shifter to 8:4 wires
XCW_qp0 qp0 vss cparasitic c=10f
XCW_qn0 qn0 vss cparasitic c=10f
XCW_qp1 qp1 vss cparasitic c=10f
XCW_qn1 qn1 vss cparasitic c=10f
XCW_qp2 qp2 vss cparasitic c=10f
XCW_qn2 qn2 vss cparasitic c=10f
XCW_qp3 qp3 vss cparasitic c=10f
XCW_qn3 qn3 vss cparasitic c=10f
XCW_qp4 qp4 vss cparasitic c=10f
XCW_qn4 qn4 vss cparasitic c=10f
XCW_qp5 qp5 vss cparasitic c=10f
XCW_qn5 qn5 vss cparasitic c=10f
XCW_qp6 qp6 vss cparasitic c=10f
XCW_qn6 qn6 vss cparasitic c=10f
XCW_qp7 qp7 vss cparasitic c=10f
XCW_qn7 qn7 vss cparasitic c=10f
.ends cmos_tree
