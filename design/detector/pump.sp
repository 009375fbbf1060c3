* Charge pump steered at its cascode gates

.subckt det_pump ca cb dump nbias pbias gap gbp gdp gan gbn gdn vdd vss

* source, 50 uA, long and wide so that it stays saturated with about 0.2 V
XMps ps pbias vdd vdd sg13_lv_pmos w=80u l=2u ng=20
XMpa ca gap ps vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMpb cb gbp ps vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMpd dump gdp ps vdd sg13_lv_pmos w=4u l=0.13u ng=1

* sink
* The sink is 5 % narrower than the 2.5 ratio to the reference gives, because
* its cascodes switch faster than the source cascodes and a pulse of equal
* current carried about 12 % more charge at tt. Closer charge keeps the common
* level of the capacitors through the window.
XMns ns nbias vss vss sg13_lv_nmos w=38u l=4u ng=10
XMna ca gan ns vss sg13_lv_nmos w=2u l=0.13u ng=1
XMnb cb gbn ns vss sg13_lv_nmos w=2u l=0.13u ng=1
XMnd dump gdn ns vss sg13_lv_nmos w=2u l=0.13u ng=1

* wiring
XWps ps vss cparasitic c=5f
XWns ns vss cparasitic c=5f
.ends det_pump
