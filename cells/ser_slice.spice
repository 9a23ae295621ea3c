* ser_slice: CMOS retimed 2:1, d0 first
.subckt ser_slice d0 d1 clk clkb q qb vcc vdd vss params: wnout=0.8u wpout=3.2u

* Static latches, so that the slice holds its data with the clocks stopped and the tree has no
* floating node. Gates are 0.3u/0.6u at minimum length, twice the minimum width, and the feedback
* gates are minimum size so that the input gate overrides them at once.

* The second inverter of each latch drives little more than its transmission gates, so a fast edge
* on its input couples through its own gate-drain capacitance and would kick its output about 0.1 V
* past the rail at ff_cold. A cap_cmim on each of these nodes (9 fF, 13 fF on az with its larger
* inverter) keeps the kick near 40 mV. It slows only the data path inside an open latch.

* d0 latch, open while clk low
XMA1 d0 clkb ax vss sg13_lv_nmos w=0.3u l=0.13u
XMA2 d0 clk ax vdd sg13_lv_pmos w=0.3u l=0.13u
XMA3 ay ax vss vss sg13_lv_nmos w=0.5u l=0.13u
XMA4 ay ax vdd vdd sg13_lv_pmos w=1u l=0.13u
XMA5 az ay vss vss sg13_lv_nmos w=0.5u l=0.13u
XMA6 az ay vdd vdd sg13_lv_pmos w=1u l=0.13u
XMA7 az clk ax vss sg13_lv_nmos w=0.15u l=0.13u
XMA8 az clkb ax vdd sg13_lv_pmos w=0.15u l=0.13u
XCA az vss cap_cmim w=3u l=3u

* d1 latch, open while clk low
XMB1 d1 clkb bx vss sg13_lv_nmos w=0.3u l=0.13u
XMB2 d1 clk bx vdd sg13_lv_pmos w=0.3u l=0.13u
XMB3 by bx vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB4 by bx vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMB5 bz by vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB6 bz by vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMB7 bz clk bx vss sg13_lv_nmos w=0.15u l=0.13u
XMB8 bz clkb bx vdd sg13_lv_pmos w=0.15u l=0.13u
XCB bz vss cap_cmim w=2.5u l=2.5u

* d1 second latch, open while clk high
XMC1 by clk cx vss sg13_lv_nmos w=0.3u l=0.13u
XMC2 by clkb cx vdd sg13_lv_pmos w=0.3u l=0.13u
XMC3 cy cx vss vss sg13_lv_nmos w=0.5u l=0.13u
XMC4 cy cx vdd vdd sg13_lv_pmos w=1u l=0.13u
XMC5 cz cy vss vss sg13_lv_nmos w=0.5u l=0.13u
XMC6 cz cy vdd vdd sg13_lv_pmos w=1u l=0.13u
XMC7 cz clkb cx vss sg13_lv_nmos w=0.15u l=0.13u
XMC8 cz clk cx vdd sg13_lv_pmos w=0.15u l=0.13u
XCC cz vss cap_cmim w=2.5u l=2.5u

* true and complement muxes, d0 while clk high
* The gates that drive the muxes are 0.5u/1u and the mux gates 0.5u, which sets the clock to
* output delay (about 130 ps at tt with the output stage).
XMM1 az clk m vss sg13_lv_nmos w=0.5u l=0.13u
XMM2 az clkb m vdd sg13_lv_pmos w=0.5u l=0.13u
XMM3 cy clkb m vss sg13_lv_nmos w=0.5u l=0.13u
XMM4 cy clk m vdd sg13_lv_pmos w=0.5u l=0.13u
XMM5 ay clk mb vss sg13_lv_nmos w=0.5u l=0.13u
XMM6 ay clkb mb vdd sg13_lv_pmos w=0.5u l=0.13u
XMM7 cz clkb mb vss sg13_lv_nmos w=0.5u l=0.13u
XMM8 cz clk mb vdd sg13_lv_pmos w=0.5u l=0.13u

* outputs
* The default is skewed for lvl_up's 4u switch gates and 5 fF of wire. With the PMOS four times the
* NMOS, q and qb rise faster than they fall and cross above vdd/2, so one lvl_up switch turns on
* before the other turns off (a crossing at vdd/2 left both nearly off and both outputs rose).
* A slice that drives another slice takes a balanced stage through wnout and wpout, because the
* skewed one makes its falling edges late enough to miss the next latch.
XMO1 q mb vss vss sg13_lv_nmos w={wnout} l=0.13u
XMO2 q mb vdd vdd sg13_lv_pmos w={wpout} l=0.13u
XMO3 qb m vss vss sg13_lv_nmos w={wnout} l=0.13u
XMO4 qb m vdd vdd sg13_lv_pmos w={wpout} l=0.13u

* wire loads
XWAX ax vss cparasitic c=0.5f
XWAY ay vss cparasitic c=1f
XWBX bx vss cparasitic c=0.5f
XWBY by vss cparasitic c=1f
XWCX cx vss cparasitic c=0.5f
XWCY cy vss cparasitic c=1f
XWM m vss cparasitic c=1f
XWMB mb vss cparasitic c=1f
.ends ser_slice
