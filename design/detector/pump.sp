* Charge pump steered at its cascode gates

.subckt det_pump ca cb dump nbias pbias gap gbp gdp gan gbn gdn vdd vss

* source, 50 uA
* Short and narrow for a small junction on ps. At 80 by 2 um ps still sat 5 mV
* high when the next pulse came a slot later, and a channel whose pulse follows
* channel 1's by one slot decided differently from one that leads it by one slot.
XMps ps pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5
XMpa ca gap ps vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMpb cb gbp ps vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMpd dump gdp ps vdd sg13_lv_pmos w=4u l=0.13u ng=1

* sink, short for the same reason as the source
* The sink is 5 % narrower than the 2.5 ratio to the reference gives, because
* its cascodes switch faster than the source cascodes and a pulse of equal
* current carried about 12 % more charge at tt. Closer charge keeps the common
* level of the capacitors through the window.
XMns ns nbias vss vss sg13_lv_nmos w=9.5u l=1u ng=5
XMna ca gan ns vss sg13_lv_nmos w=2u l=0.13u ng=1
XMnb cb gbn ns vss sg13_lv_nmos w=2u l=0.13u ng=1
XMnd dump gdn ns vss sg13_lv_nmos w=2u l=0.13u ng=1

* wiring
XWps ps vss cparasitic c=5f
XWns ns vss cparasitic c=5f
.ends det_pump
