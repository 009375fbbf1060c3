* Output crossing of the pump, x and y onto Cs_a and Cs_b

.subckt chop_crossing x y ca cb cross crossb vdd vss

* break-before-make enables
* One side switches off on the first edge of cross or crossb, and the other
* side turns on a gate later, because each enable waits for its own kind on
* the other side to be off.
Xnx cross straight_b cross_b vdd vss det_nand2 wn=4u wp=4u
Xox crossb straight cross_on vdd vss det_nor2 wn=2u wp=12u
Xns crossb cross_b straight_b vdd vss det_nand2 wn=4u wp=4u
Xos cross cross_on straight vdd vss det_nor2 wn=2u wp=12u

* pass gates, mirrored about the axis between Cs_a and Cs_b
* 6 um and 12 um drop about 70 mV at 160 uA, which the source cascode needs
* for its headroom at the top of the excursion. Wider ones would let x and y
* carry more of C across each change of state.
Xxa x ca straight straight_b vdd vss det_tg wn=6u wp=12u
Xyb y cb straight straight_b vdd vss det_tg wn=6u wp=12u
Xxb x cb cross_on cross_b vdd vss det_tg wn=6u wp=12u
Xya y ca cross_on cross_b vdd vss det_tg wn=6u wp=12u

* wiring from the pump
XWx x vss cparasitic c=3f
XWy y vss cparasitic c=3f
.ends chop_crossing
