* dcde_replica: the delay element's two inverters with a fixed load in place of its bank

* The mckd path of the divider carries this in place of a channel's delay element, so
* the latency from mckd to a channel's sense line is the delay of the element's bank
* at the channel's code less that of this fixed load. With the bank driver's own
* devices the latency follows the element over the corners, from 32.5 ps at ff_cold
* to 100 ps at ss_hot at code 16 (clkdiv4 bench); no load of plain gates can keep it
* in a narrower window, because the element spreads by about three times there.

.subckt dcde_replica in out vdd vss

* bank driver, the delay element's own devices
XM1n drive in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM1p drive in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XR1 drive bank vss rppd w=0.5u l=2u b=0

* fixed load: eight bank units held off, their channels at vdd as in an unselected
* unit, which puts the latency at code 16 at 41 ps at tt
XMc vdd bank vdd vss sg13_lv_nmos w=0.58u l=0.13u ng=1 m=8

* output inverter
* The rise is the element's own. The pull-down is 0.7 um in place of 1 um, which
* delays mckd's fall and keeps mckd high for 314 to 321 ps at every corner, where
* the divider's replica latch left 270 ps at ss_hot. A narrower one left the output
* short of vss at ss_hot, and the next rise came early.
XM2n out bank vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XM2p out bank vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends dcde_replica
