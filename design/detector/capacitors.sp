* Integrating capacitors and their reset to vcm

.subckt det_capacitors ca cb vcm rst vdd vss
* 6.6 um square is 67 fF, and the pump drains, the comparator input and the
* wiring add about 25 fF on each side
XCa ca vss cap_cmim w=6.6u l=6.6u
XCb cb vss cap_cmim w=6.6u l=6.6u

* reset
Xri rst rstb vdd vss det_inv
Xra ca vcm rst rstb vdd vss det_tg wn=1u wp=2u
Xrb cb vcm rst rstb vdd vss det_tg wn=1u wp=2u

* wiring to the pump and latch
XWa ca vss cparasitic c=4f
XWb cb vss cparasitic c=4f
.ends det_capacitors
