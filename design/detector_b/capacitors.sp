* Integrating capacitors and their reset to vcm

.subckt chop_capacitors ca cb vcm rst vdd vss
* 14 um square is about 290 fF, so that a 225 ps pulse at tt moves a
* capacitor by about 110 mV and the source cascode stays out of triode
XCa ca vss cap_cmim w=14u l=14u
XCb cb vss cap_cmim w=14u l=14u

* reset
Xri rst rstb vdd vss det_inv
Xra ca vcm rst rstb vdd vss det_tg wn=1u wp=2u
Xrb cb vcm rst rstb vdd vss det_tg wn=1u wp=2u

* wiring to the pump and latch
XWa ca vss cparasitic c=4f
XWb cb vss cparasitic c=4f
.ends chop_capacitors
