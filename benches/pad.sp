* pad capacitance at 5 GHz

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* pad held at both ends of the lane's pad common mode, core side open
.param fmeas = 5e9
Vlow padl 0 dc {vcc - 1.1} ac 1
Xlow padl corel vcc vdd 0 tx_pad
Vhigh padh 0 dc {vcc - 0.6} ac 1
Xhigh padh coreh vcc vdd 0 tx_pad

* pad currents as voltages, 1 V per A into the pad
Hlow ilow 0 vlow -1
Hhigh ihigh 0 vhigh -1

* three points, because a find at the only point of a sweep is out of interval
.save v(ilow) v(ihigh)
.ac lin 3 4.5e9 5.5e9

* C = Im(Y)/(2 pi f) with 1 V of drive
.meas ac ylow_im find vi(ilow) at={fmeas}
.meas ac yhigh_im find vi(ihigh) at={fmeas}
.meas ac cpad_low_ff param='ylow_im/(6.283185307*fmeas)*1e15'
.meas ac cpad_high_ff param='yhigh_im/(6.283185307*fmeas)*1e15'
.meas ac cpad_ff param='min(cpad_low_ff, cpad_high_ff)'

.end
