* replica_cmp: replica against reference, divider taps, follower level shift, crossing switch and clocked latch
.subckt replica_cmp inp inn refp refn cross clk out vcc vdd vss

* Each sum node averages one replica output with the opposite reference output, so sum_a - sum_b
* is ((inp - inn) - (refp - refn)) / 2 at the inputs' common mode, about 1 V below vcc. Followers
* take the sums one Vbe down into the latch's input range as tap_a and tap_b. out is high when
* the plus input wins: with cross low that means the replica exceeds the reference, and with cross
* high the opposite.

*** divider, 200 kOhm legs
* 770 um^2 each keeps the ratio error of a pair near 0.1%, which the crossing cannot remove
* because it scales the replica against the reference
XRAP inp sum_a vss rppd w=1u l=770u
XRAN refn sum_a vss rppd w=1u l=770u
XRBN inn sum_b vss rppd w=1u l=770u
XRBP refp sum_b vss rppd w=1u l=770u
* 0.25 pF gives the 100 kOhm sums a 25 ns time constant against the 410 ns clock period
XCSA sum_a vss cap_cmim w=12.9u l=12.9u
XCSB sum_b vss cap_cmim w=12.9u l=12.9u

*** level shift
* The followers' collectors hang 0.5 to 1 V below vcc on their own current, so their Vce stays
* under 1.3 V and their bases no more than 0.05 V above the collectors at every corner. The
* resistor replaced a diode-connected npn13G2, which stopped the transient on two tt samples.
XRCOL vcc follower_top vss rppd w=1u l=57.7u
XCCOL follower_top vss cap_cmim w=8.2u l=8.2u
* four followers a side halve the Vbe spread of one, 5 to 8 uA each
XQFA0 follower_top sum_a tap_a vss npn13G2
XQFA1 follower_top sum_a tap_a vss npn13G2
XQFA2 follower_top sum_a tap_a vss npn13G2
XQFA3 follower_top sum_a tap_a vss npn13G2
XQFB0 follower_top sum_b tap_b vss npn13G2
XQFB1 follower_top sum_b tap_b vss npn13G2
XQFB2 follower_top sum_b tap_b vss npn13G2
XQFB3 follower_top sum_b tap_b vss npn13G2
* 30 kOhm sinks at 0.55 to 0.95 V of tap
XREA tap_a vss vss rppd w=1u l=115u
XREB tap_b vss vss rppd w=1u l=115u
* 0.2 pF slows the latch's kickback at the emitters. Without it a follower's internal node
* stopped the transient with "timestep too small" on one tt draw.
XCTA tap_a vss cap_cmim w=11.5u l=11.5u
XCTB tap_b vss cap_cmim w=11.5u l=11.5u

*** crossing switch
XMXP cross_bar cross vdd vdd sg13_lv_pmos w=1u l=0.13u
XMXN cross_bar cross vss vss sg13_lv_nmos w=0.5u l=0.13u
XMAPN tap_a cross_bar plus vss sg13_lv_nmos w=2u l=0.13u
XMAPP tap_a cross plus vdd sg13_lv_pmos w=4u l=0.13u
XMBMN tap_b cross_bar minus vss sg13_lv_nmos w=2u l=0.13u
XMBMP tap_b cross minus vdd sg13_lv_pmos w=4u l=0.13u
XMBPN tap_b cross plus vss sg13_lv_nmos w=2u l=0.13u
XMBPP tap_b cross_bar plus vdd sg13_lv_pmos w=4u l=0.13u
XMAMN tap_a cross minus vss sg13_lv_nmos w=2u l=0.13u
XMAMP tap_a cross_bar minus vdd sg13_lv_pmos w=4u l=0.13u
* 1 pF holds each latch input against the input pair's pull on its gate when the clock rises, so
* the switches' resistance, which differs between the sides, leaves little differential input
* during the decision. With them the switches' mismatch moved a tt sample's offset by less than
* the bench's 1 mV step.
XCHP plus vss cap_cmim w=25.8u l=25.8u
XCHM minus vss cap_cmim w=25.8u l=25.8u

*** latch
XMT tail clk vss vss sg13_lv_nmos w=4u l=0.13u
* 16 um by 2 um, 0.7 mV sigma each (3.9 mV um)
XMIP xa plus tail vss sg13_lv_nmos w=16u l=2u
XMIN xb minus tail vss sg13_lv_nmos w=16u l=2u
* 8 um by 2 um, because at 4 um by 1 um the latch read 3.7 mV sigma: the input pair gives
* the cross-coupled devices' offset little gain before they regenerate
XMLNA outa outb xa vss sg13_lv_nmos w=8u l=2u
XMLNB outb outa xb vss sg13_lv_nmos w=8u l=2u
XMLPA outa outb vdd vdd sg13_lv_pmos w=8u l=2u
XMLPB outb outa vdd vdd sg13_lv_pmos w=8u l=2u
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
