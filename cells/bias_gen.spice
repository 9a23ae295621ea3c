* bias_gen
.subckt bias_gen iref ib_tree ib_clk ib_lvl ib_pre imain iemph_a iemph_b ibias3 ibias4 sink_line en vcc vdd vss

* Every npn line is a group of followers whose bases sit on one bus. A servo holds the bus so that
* the reference device carries IREF, and it feeds the bus from vcc, so follower base currents never
* come out of IREF.

* reference, 50 uA through 5 kOhm
XQREF iref ref_line ref_emitter vss npn13G2
XRREF ref_emitter vss vss rppd w=1u l=19.14u
XCREF iref vss cap_cmim w=58u l=58u
* 5 pF makes iref the dominant pole of the servo loop, so the lines need about 0.5 us to settle
* after power-up

* servo: compares iref with a divider tap and pulls the bus down
* The upper tap, at 0.775 of vcc, biases the cascodes. The two upper pieces together are 0.27 um
* shorter than the single piece they replaced, which pays for their extra pair of contacts.
XRDIVT vcc upper vss rppd w=1u l=21.52u
XRDIVM upper divider vss rppd w=1u l=24.43u
XRDIVB divider vss vss rppd w=1u l=50.09u
XQSA clamp iref servo_left vss npn13G2
XQSB servo_collector divider servo_right vss npn13G2
XRSA servo_left servo_tail vss rppd w=1u l=4.43u
XRSB servo_right servo_tail vss rppd w=1u l=4.43u
* 1.2 kOhm of degeneration holds the loop gain near 2, so the bus pole stays well above unity gain
XRST servo_tail vss vss rppd w=1u l=6.56u
* Both servo collectors are cascoded from the upper tap. With a diode from vcc the left collector
* floated up to vcc while IREF was down (2.07 V of Vce at ff_cold), and the right device took the
* bus's rise when vcc came up last (1.62 V at ss_cold).
XQCLAMP vcc upper clamp vss npn13G2
XQSBC bus upper servo_collector vss npn13G2
XRBUS vcc bus vss rppd w=1u l=17.97u
XCWBUS bus vss cparasitic c=30f

* master follower, its collector on a diode like every line follower
XQH0D vcc vcc h0_collector vss npn13G2
XQH0 h0_collector bus ref_line vss npn13G2
XQB0 ref_line ref_line bleed0 vss npn13G2
XRB0 bleed0 vss vss rppd w=0.5u l=120.51u
* The dummy tail draws the base current of a tail of about 1.5 mA from ref_line. Every line
* follower serves about as much, so all followers run at the same density whatever the beta.
XQDUMMY dummy_collector ref_line dummy_emitter vss npn13G2
XRDUMMYE dummy_emitter vss vss rppd w=4u l=0.92u
* The dummy loses its current when ref_line sags in power-up, and a diode and 300 Ohm from vcc then
* left it at 1.8 V of Vce. The cascode holds it near its operating Vce instead. Its Vce sets the
* dummy's self-heating and so its base current, so the cascode base is the upper tap and not the bus,
* which sits 0.4 V lower and moved every line by -0.4 mV at ff_cold.
XQDUMMYC1 dummy_cascode upper dummy_collector vss npn13G2
XQDUMMYC2 dummy_cascode upper dummy_collector vss npn13G2
XQDUMMYC3 dummy_cascode upper dummy_collector vss npn13G2
XQDUMMYD1 vcc vcc dummy_cascode vss npn13G2
XQDUMMYD2 vcc vcc dummy_cascode vss npn13G2
XQDUMMYD3 vcc vcc dummy_cascode vss npn13G2

* sink_line: the replica's reference sinks
* The sinks copy XQREF only while their bases sit at ref_line, so their follower carries the
* master's current whatever the beta. It has the master's bleed, and a dummy about 0.15 mA lighter
* than the master's, which makes room for the bases of the six sinks more than XQREF and XQNREF.
* The 50 uA sinks have more beta than a dummy at 1.3 mA, so that is less than their 0.3 mA. The
* sinks stay off ref_line itself, because there each change of the replica's input kicked the
* servo and every line.
XQH1D vcc vcc h1_collector vss npn13G2
XQH1 h1_collector bus sink_line vss npn13G2
XQB1 sink_line sink_line bleed1 vss npn13G2
XRB1 bleed1 vss vss rppd w=0.5u l=120.51u
XQSINKDUMMY sink_dummy_collector sink_line sink_dummy_emitter vss npn13G2
* 1.31 mA against the master dummy's 1.46 mA at tt, for sink_line within 0.2 mV of ref_line
XRSINKDUMMYE sink_dummy_emitter vss vss rppd w=4u l=1.15u
* cascodes and diodes as the master dummy's, so it heats alike
XQSINKDUMMYC1 sink_dummy_cascode upper sink_dummy_collector vss npn13G2
XQSINKDUMMYC2 sink_dummy_cascode upper sink_dummy_collector vss npn13G2
XQSINKDUMMYC3 sink_dummy_cascode upper sink_dummy_collector vss npn13G2
XQSINKDUMMYD1 vcc vcc sink_dummy_cascode vss npn13G2
XQSINKDUMMYD2 vcc vcc sink_dummy_cascode vss npn13G2
XQSINKDUMMYD3 vcc vcc sink_dummy_cascode vss npn13G2
* imain's 2 pF, which holds the line while the sinks change over
XCSINK sink_line vss cap_cmim w=37u l=37u

* Each line has one follower per 1.5 mA of tails (what the dummy draws), a diode from vcc to the
* followers' collectors, a diode bleed of 5 uA per follower and cap_cmim decoupling against kickback.
* Collector resistors lost their drop when the followers starved in power-up, which left vcc less the
* line (1.68 V at ff_cold) across them. The diode still drops about 0.5 V at next to no current.
* 200 Ohm under each diode is there for the operating point. Without it the ibias3 group kept the
* rl bench from converging at ff MOS with slow passives, and dynamic gmin stepping failed at tt.

* ib_tree: 16 followers for about 32 mA of tails
XQCTREE vcc vcc tree_diode vss npn13G2
XRCTREE tree_diode tree_collector vss rppd w=1u l=0.5u
XQTREE1 tree_collector bus ib_tree vss npn13G2
XQTREE2 tree_collector bus ib_tree vss npn13G2
XQTREE3 tree_collector bus ib_tree vss npn13G2
XQTREE4 tree_collector bus ib_tree vss npn13G2
XQTREE5 tree_collector bus ib_tree vss npn13G2
XQTREE6 tree_collector bus ib_tree vss npn13G2
XQTREE7 tree_collector bus ib_tree vss npn13G2
XQTREE8 tree_collector bus ib_tree vss npn13G2
XQTREE9 tree_collector bus ib_tree vss npn13G2
XQTREE10 tree_collector bus ib_tree vss npn13G2
XQTREE11 tree_collector bus ib_tree vss npn13G2
XQTREE12 tree_collector bus ib_tree vss npn13G2
XQTREE13 tree_collector bus ib_tree vss npn13G2
XQTREE14 tree_collector bus ib_tree vss npn13G2
XQTREE15 tree_collector bus ib_tree vss npn13G2
XQTREE16 tree_collector bus ib_tree vss npn13G2
XQBTREE ib_tree ib_tree tree_bleed vss npn13G2
XRBTREE tree_bleed vss vss rppd w=1u l=11.28u
XCTREE ib_tree vss cap_cmim w=52u l=52u

* ib_clk: 7 followers for three clk_ef
XQCCLK vcc vcc clk_diode vss npn13G2
XRCCLK clk_diode clk_collector vss rppd w=1u l=0.5u
XQCLK1 clk_collector bus ib_clk vss npn13G2
XQCLK2 clk_collector bus ib_clk vss npn13G2
XQCLK3 clk_collector bus ib_clk vss npn13G2
XQCLK4 clk_collector bus ib_clk vss npn13G2
XQCLK5 clk_collector bus ib_clk vss npn13G2
XQCLK6 clk_collector bus ib_clk vss npn13G2
XQCLK7 clk_collector bus ib_clk vss npn13G2
XQBCLK ib_clk ib_clk clk_bleed vss npn13G2
XRBCLK clk_bleed vss vss rppd w=1u l=28.46u
XCCLK ib_clk vss cap_cmim w=37u l=37u

* ib_pre: 5 followers for six tails of about 1 mA
XQCPRE vcc vcc pre_diode vss npn13G2
XRCPRE pre_diode pre_collector vss rppd w=1u l=0.5u
XQPRE1 pre_collector bus ib_pre vss npn13G2
XQPRE2 pre_collector bus ib_pre vss npn13G2
XQPRE3 pre_collector bus ib_pre vss npn13G2
XQPRE4 pre_collector bus ib_pre vss npn13G2
XQPRE5 pre_collector bus ib_pre vss npn13G2
XQBPRE ib_pre ib_pre pre_bleed vss npn13G2
XRBPRE pre_bleed vss vss rppd w=0.5u l=20.71u
XCPRE ib_pre vss cap_cmim w=37u l=37u

* imain: 5 followers for three tails of about 2 mA
XQCMAIN vcc vcc main_diode vss npn13G2
XRCMAIN main_diode main_collector vss rppd w=1u l=0.5u
XQMAIN1 main_collector bus imain vss npn13G2
XQMAIN2 main_collector bus imain vss npn13G2
XQMAIN3 main_collector bus imain vss npn13G2
XQMAIN4 main_collector bus imain vss npn13G2
XQMAIN5 main_collector bus imain vss npn13G2
XQBMAIN imain imain main_bleed vss npn13G2
XRBMAIN main_bleed vss vss rppd w=0.5u l=20.71u
XCMAIN imain vss cap_cmim w=37u l=37u

* ibias3: 20 followers for about 28 mA of stage 3 and follower tails
XQCB3 vcc vcc bias3_diode vss npn13G2
XRCB3 bias3_diode bias3_collector vss rppd w=1u l=0.5u
XQB3N1 bias3_collector bus ibias3 vss npn13G2
XQB3N2 bias3_collector bus ibias3 vss npn13G2
XQB3N3 bias3_collector bus ibias3 vss npn13G2
XQB3N4 bias3_collector bus ibias3 vss npn13G2
XQB3N5 bias3_collector bus ibias3 vss npn13G2
XQB3N6 bias3_collector bus ibias3 vss npn13G2
XQB3N7 bias3_collector bus ibias3 vss npn13G2
XQB3N8 bias3_collector bus ibias3 vss npn13G2
XQB3N9 bias3_collector bus ibias3 vss npn13G2
XQB3N10 bias3_collector bus ibias3 vss npn13G2
XQB3N11 bias3_collector bus ibias3 vss npn13G2
XQB3N12 bias3_collector bus ibias3 vss npn13G2
XQB3N13 bias3_collector bus ibias3 vss npn13G2
XQB3N14 bias3_collector bus ibias3 vss npn13G2
XQB3N15 bias3_collector bus ibias3 vss npn13G2
XQB3N16 bias3_collector bus ibias3 vss npn13G2
XQB3N17 bias3_collector bus ibias3 vss npn13G2
XQB3N18 bias3_collector bus ibias3 vss npn13G2
XQB3N19 bias3_collector bus ibias3 vss npn13G2
XQB3N20 bias3_collector bus ibias3 vss npn13G2
XQBB3 ibias3 ibias3 bias3_bleed vss npn13G2
XRBB3 bias3_bleed vss vss rppd w=1u l=8.77u
XCB3 ibias3 vss cap_cmim w=37u l=37u

* en inverter
XMENP enable_bar en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMENN enable_bar en vss vss sg13_lv_nmos w=0.5u l=0.13u

* emphasis bus A: 25 uA through 10.8 kOhm with en low puts the floor near 1/16. A dummy path takes
* the same current from the bus with en high, so the bus load, and with it every other line, does
* not move with en.
XRXA bus bus_a vss rppd w=0.5u l=20.86u
XQFLA bus_a divider floor_a_emitter vss npn13G2
XMFLAS floor_a_emitter enable_bar floor_a_tail vss sg13_lv_nmos w=4u l=0.13u
XMFLA floor_a_tail floor_gate vss vss sg13_lv_nmos w=1u l=0.5u
XQFLAD bus divider floor_a_dummy_emitter vss npn13G2
XMFLADS floor_a_dummy_emitter en floor_a_dummy_tail vss sg13_lv_nmos w=4u l=0.13u
XMFLAD floor_a_dummy_tail floor_gate vss vss sg13_lv_nmos w=1u l=0.5u

* iemph_a: 5 followers for three tails of about 2 mA
* A diode holds their collectors one Vbe below vcc, because the line steps by 0.27 V with en and a
* collector resistor let them saturate while the decoupling charged.
XQCEA vcc vcc emph_a_collector vss npn13G2
XQEA1 emph_a_collector bus_a iemph_a vss npn13G2
XQEA2 emph_a_collector bus_a iemph_a vss npn13G2
XQEA3 emph_a_collector bus_a iemph_a vss npn13G2
XQEA4 emph_a_collector bus_a iemph_a vss npn13G2
XQEA5 emph_a_collector bus_a iemph_a vss npn13G2
XQBEA iemph_a iemph_a emph_a_bleed vss npn13G2
XRBEA emph_a_bleed vss vss rppd w=0.5u l=20.71u
XCEA iemph_a vss cap_cmim w=37u l=37u

* emphasis bus B: same floor
XRXB bus bus_b vss rppd w=0.5u l=20.86u
XQFLB bus_b divider floor_b_emitter vss npn13G2
XMFLBS floor_b_emitter enable_bar floor_b_tail vss sg13_lv_nmos w=4u l=0.13u
XMFLB floor_b_tail floor_gate vss vss sg13_lv_nmos w=1u l=0.5u
XQFLBD bus divider floor_b_dummy_emitter vss npn13G2
XMFLBDS floor_b_dummy_emitter en floor_b_dummy_tail vss sg13_lv_nmos w=4u l=0.13u
XMFLBD floor_b_dummy_tail floor_gate vss vss sg13_lv_nmos w=1u l=0.5u

* iemph_b: same as iemph_a
XQCEB vcc vcc emph_b_collector vss npn13G2
XQEB1 emph_b_collector bus_b iemph_b vss npn13G2
XQEB2 emph_b_collector bus_b iemph_b vss npn13G2
XQEB3 emph_b_collector bus_b iemph_b vss npn13G2
XQEB4 emph_b_collector bus_b iemph_b vss npn13G2
XQEB5 emph_b_collector bus_b iemph_b vss npn13G2
XQBEB iemph_b iemph_b emph_b_bleed vss npn13G2
XRBEB emph_b_bleed vss vss rppd w=0.5u l=20.71u
XCEB iemph_b vss cap_cmim w=37u l=37u

* NMOS lines: 50 uA sink into a PMOS mirror on vdd
XQNREF nmos_mirror ref_line nmos_emitter vss npn13G2
XRNREF nmos_emitter vss vss rppd w=1u l=19.14u
XMPREF nmos_mirror mirror_gate vdd vdd sg13_lv_pmos w=20u l=1u
* The mirror gate sits one NMOS Vgs below the sink's collector instead of on it. A plain PMOS
* diode pulled the collector down to 0.47 V at ss_cold, 0.6 V under the npn's base.
XMSHIFT vdd nmos_mirror mirror_gate vss sg13_lv_nmos w=40u l=0.5u
XRSHIFT mirror_gate vss vss rppd w=0.5u l=19.31u
XCMIRROR nmos_mirror vss cap_cmim w=37u l=37u
* The sink's collector closes a loop through the shift follower and the PMOS gates, so 2 pF on
* it makes that node the dominant pole; without it the loop rang at 25 MHz.

* ib_lvl: 50 uA into the w=2u l=0.5u diode
XMPLVL ib_lvl mirror_gate vdd vdd sg13_lv_pmos w=20u l=1u
XMNLVL ib_lvl ib_lvl vss vss sg13_lv_nmos w=2u l=0.5u
XCLVL ib_lvl vss cap_cmim w=26u l=26u

* ibias4: four copies of the lvl reference in parallel for a lower-impedance line
XMP4N1 ibias4 mirror_gate vdd vdd sg13_lv_pmos w=20u l=1u
XMP4N2 ibias4 mirror_gate vdd vdd sg13_lv_pmos w=20u l=1u
XMP4N3 ibias4 mirror_gate vdd vdd sg13_lv_pmos w=20u l=1u
XMP4N4 ibias4 mirror_gate vdd vdd sg13_lv_pmos w=20u l=1u
* separate w=2u diodes, because a single w=8u device sits 30 mV lower
XMN4N1 ibias4 ibias4 vss vss sg13_lv_nmos w=2u l=0.5u
XMN4N2 ibias4 ibias4 vss vss sg13_lv_nmos w=2u l=0.5u
XMN4N3 ibias4 ibias4 vss vss sg13_lv_nmos w=2u l=0.5u
XMN4N4 ibias4 ibias4 vss vss sg13_lv_nmos w=2u l=0.5u
XC4 ibias4 vss cap_cmim w=52u l=52u

* vdd-off floor: with vdd down and vcc up, about 25 uA from vcc keeps each NMOS line alive, so
* the lv tails and bleeds on it still hold their drains low. With vdd up the shunt takes it. The
* blocking diode is a wide NMOS, because an npn's drop put 1.28 V on the shunt at ss_cold.
XRLVLOFF vcc lvl_off vss rppd w=0.5u l=97.3u
XMLVLOFF lvl_off vdd vss vss sg13_lv_nmos w=1u l=0.13u
XMLVLOFFD lvl_off lvl_off ib_lvl vss sg13_lv_nmos w=10u l=0.13u
XR4OFF vcc bias4_off vss rppd w=0.5u l=97.3u
XM4OFF bias4_off vdd vss vss sg13_lv_nmos w=1u l=0.13u
XM4OFFD bias4_off bias4_off ibias4 vss sg13_lv_nmos w=10u l=0.13u

* floor_gate: 50 uA reference for the emphasis floor tails
XMPFLOOR floor_gate mirror_gate vdd vdd sg13_lv_pmos w=20u l=1u
XMNFLOOR floor_gate floor_gate vss vss sg13_lv_nmos w=2u l=0.5u
XCFLOOR floor_gate vss cap_cmim w=10u l=10u

* wiring, about 0.2 fF/um of line
* ib_tree runs about 1.5 mm over the 42 latches and selectors of the CML tree, ib_lvl to eight
* lvl_up and the swing DAC, and the others a few hundred um each.
XCWLTREE ib_tree vss cparasitic c=300f
XCWLCLK ib_clk vss cparasitic c=60f
XCWLLVL ib_lvl vss cparasitic c=100f
XCWLPRE ib_pre vss cparasitic c=30f
XCWLMAIN imain vss cparasitic c=40f
XCWLSINK sink_line vss cparasitic c=40f
XCWLEA iemph_a vss cparasitic c=20f
XCWLEB iemph_b vss cparasitic c=20f
XCWLB3 ibias3 vss cparasitic c=60f
XCWLB4 ibias4 vss cparasitic c=60f

.ends bias_gen
