* decoupling: on-chip cap_cmim on both supplies behind the package path
.subckt decoupling vcc vdd vss

* 2.4 nF on vcc and 1.2 nF on vdd in 60 pF squares
XCVCC vcc vss cap_cmim w=200u l=200u m=40
XCVDD vdd vss cap_cmim w=200u l=200u m=20
.ends decoupling
