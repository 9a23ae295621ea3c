* replica: stages 2 to 4 at one eighth with a static input, and the reference drop IREF x R
.subckt replica one irep ibias3 ibias4 iref_line vrepp vrepn vrefp vrefn vcc vdd vss

* Every device of the main path appears at one eighth of its count, and every lumped resistor at
* eight times its value (same length, an eighth of the width). Where the main count is not a
* multiple of eight (stage 2 tail, stage 3 pair, tails and followers), one device carries the
* eighth of the current, and its emitter resistor is trimmed at tt to give that current. The
* emphasis pairs are left out, because at DC they only lower stage 2's common mode.

*** static input, 0.24 V differential near vcc like stage 1
XMINP one_bar one vdd vdd sg13_lv_pmos w=1u l=0.13u
XMINN one_bar one vss vss sg13_lv_nmos w=0.5u l=0.13u
* cascode base at 0.6 vcc, so the off cascode keeps its Vce under 1.5 V and the off switch's
* floating drain stays under 1.2 V at ff_cold (at 0.7 vcc it reached past 1.32 V at tt)
XRCAST vcc cas_in vss rppd w=1u l=192u
XRCASB cas_in vss vss rppd w=1u l=288u
XCCAS cas_in vss cap_cmim w=10u l=10u
* 0.1 V of common-mode drop keeps the off side's cascode below 1.6 V
XRINCM vcc top_in vss rppd w=1u l=7.5u
XRINP top_in inp vss rppd w=1u l=18.3u
XRINN top_in inn vss rppd w=1u l=18.3u
XQINP inn cas_in drain_p vss npn13G2
XQINN inp cas_in drain_n vss npn13G2
XMSWP drain_p one source_in vss sg13_lv_nmos w=2u l=0.13u
XMSWN drain_n one_bar source_in vss sg13_lv_nmos w=2u l=0.13u
* steered current, the cascode emitter level over 10 kOhm
XRSIN source_in vss vss rppd w=1u l=38.4u

*** stage 2
XRL2P top2 stage2p vss rppd w=2.25u l=0.977u
XRL2N top2 stage2n vss rppd w=2.25u l=0.977u
XRC2 vcc top2 vss rppd w=8.34u l=0.5u
XQ2P stage2n inp emit2 vss npn13G2
XQ2N stage2p inn emit2 vss npn13G2
* tail as the swing_dac replica copy, one device at 0.75 mA over 167 Ohm
XQ2T emit2 irep tail2 vss npn13G2
XR2T tail2 vss vss rppd w=2u l=1.015u

*** stage 3
XRL3P vcc stage3p vss rppd w=0.5375u l=0.516u
XRL3N vcc stage3n vss rppd w=0.5375u l=0.516u
XQ3P stage3n stage2p emit3p vss npn13G2
XQ3N stage3p stage2n emit3n vss npn13G2
XR3D emit3p emit3n vss rppd w=0.5u l=1.162u
* 0.5 mA a side
XQ3TP emit3p ibias3 tail3p vss npn13G2
XQ3TN emit3n ibias3 tail3n vss npn13G2
XR3TP tail3p vss vss rppd w=1u l=1.18u
XR3TN tail3n vss vss rppd w=1u l=1.18u

* followers, 1.25 mA a side
XQFP vcc stage3p base4p vss npn13G2
XQFN vcc stage3n base4n vss npn13G2
XQFTP base4p ibias3 tailfp vss npn13G2
XQFTN base4n ibias3 tailfn vss npn13G2
XRFTP tailfp vss vss rppd w=2u l=0.69u
XRFTN tailfn vss vss rppd w=2u l=0.69u

*** stage 4, four a side with the main path's own 144 Ohm emitter resistors
XQ4P0 vrepn base4p emit4p0 vss npn13G2
XR4P0 emit4p0 tail4 vss rppd w=1.4u l=0.506u
XQ4P1 vrepn base4p emit4p1 vss npn13G2
XR4P1 emit4p1 tail4 vss rppd w=1.4u l=0.506u
XQ4P2 vrepn base4p emit4p2 vss npn13G2
XR4P2 emit4p2 tail4 vss rppd w=1.4u l=0.506u
XQ4P3 vrepn base4p emit4p3 vss npn13G2
XR4P3 emit4p3 tail4 vss rppd w=1.4u l=0.506u
XQ4N0 vrepp base4n emit4n0 vss npn13G2
XR4N0 emit4n0 tail4 vss rppd w=1.4u l=0.506u
XQ4N1 vrepp base4n emit4n1 vss npn13G2
XR4N1 emit4n1 tail4 vss rppd w=1.4u l=0.506u
XQ4N2 vrepp base4n emit4n2 vss npn13G2
XR4N2 emit4n2 tail4 vss rppd w=1.4u l=0.506u
XQ4N3 vrepp base4n emit4n3 vss npn13G2
XR4N3 emit4n3 tail4 vss rppd w=1.4u l=0.506u

* 5 mA tail, 100 fingers of the main tail's 800
XM4 tail4 ibias4 vss vss sg13_lv_nmos w=200u l=0.5u ng=100
XRBL tail4 vss vss rppd w=0.5u l=11u

*** loads, 400 Ohm a side and 800 Ohm across
XRTP vcc vrepp vss rppd w=5u l=7.423u
XRTN vcc vrepn vss rppd w=5u l=7.423u
XRLOAD vrepp vrepn vss rppd w=1u l=2.92u

*** reference, 8 x IREF through 720 Ohm, 300 mV at tt with the comparator's divider on it
* Each sink is bias_gen's reference device and resistor on a standard npn line, so it carries IREF.
* Eight of them keep the comparator's divider current (about 4 uA a side, moving with the common
* mode) near 1% of the reference current. 2.1 kOhm above centres the reference on the replica's
* common mode.
XRREFA vcc vrefp vss rppd w=1u l=8.04u
XRREF vrefp vrefn vss rppd w=1u l=2.59u
XQREF0 vrefn iref_line ref_emitter0 vss npn13G2
XRREFE0 ref_emitter0 vss vss rppd w=1u l=19.14u
XQREF1 vrefn iref_line ref_emitter1 vss npn13G2
XRREFE1 ref_emitter1 vss vss rppd w=1u l=19.14u
XQREF2 vrefn iref_line ref_emitter2 vss npn13G2
XRREFE2 ref_emitter2 vss vss rppd w=1u l=19.14u
XQREF3 vrefn iref_line ref_emitter3 vss npn13G2
XRREFE3 ref_emitter3 vss vss rppd w=1u l=19.14u
XQREF4 vrefn iref_line ref_emitter4 vss npn13G2
XRREFE4 ref_emitter4 vss vss rppd w=1u l=19.14u
XQREF5 vrefn iref_line ref_emitter5 vss npn13G2
XRREFE5 ref_emitter5 vss vss rppd w=1u l=19.14u
XQREF6 vrefn iref_line ref_emitter6 vss npn13G2
XRREFE6 ref_emitter6 vss vss rppd w=1u l=19.14u
XQREF7 vrefn iref_line ref_emitter7 vss npn13G2
XRREFE7 ref_emitter7 vss vss rppd w=1u l=19.14u

*** wiring
XCWIP inp vss cparasitic c=5f
XCWIN inn vss cparasitic c=5f
XCW2P stage2p vss cparasitic c=5f
XCW2N stage2n vss cparasitic c=5f
XCW3P stage3p vss cparasitic c=5f
XCW3N stage3n vss cparasitic c=5f
XCW4P base4p vss cparasitic c=10f
XCW4N base4n vss cparasitic c=10f
XCWOP vrepp vss cparasitic c=20f
XCWON vrepn vss cparasitic c=20f
XCWRP vrefp vss cparasitic c=20f
XCWRN vrefn vss cparasitic c=20f

.ends replica
