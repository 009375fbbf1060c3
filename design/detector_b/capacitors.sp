* Integrating capacitors and their reset to vcm

.subckt chop_capacitors ca cb vcm rst vdd vss
* 10.6 um square is about 170 fF, and the comparator input, the crossing, x or y
* and the wiring add about 90 fF on each side
XCa ca vss cap_cmim w=10.6u l=10.6u
XCb cb vss cap_cmim w=10.6u l=10.6u

* reset
Xri rst rstb vdd vss det_inv
Xra ca vcm rst rstb vdd vss det_tg wn=1u wp=2u
Xrb cb vcm rst rstb vdd vss det_tg wn=1u wp=2u

* wiring to the pump and latch
XWa ca vss cparasitic c=4f
XWb cb vss cparasitic c=4f
.ends chop_capacitors
