* two-stage cell for the terminal resolver tests
.subckt demo inp inn outp outn ibias vcc vdd vss
* load
XRL vcc outp vss rppd w=2u l=1u
XQ1 outn inp emit vss npn13G2
XQ2 outp inn emit
+ vss npn13G2
XQT emit ibias tail vss npn13G2 $ tail device
XM1 tail vdd vss vss sg13_lv_nmos w=2u l=0.13u
.ends demo
.subckt other a b vss
XQ9 a b vss vss npn13G2
.ends other
