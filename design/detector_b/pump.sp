* Charge pump steered at its cascode gates, outputs x and y to the crossing

.subckt chop_pump x y dump nbias pbias gap gbp gdp gan gbn gdn vdd vss

* source, 160 uA
* Kept short and narrow for a small ps node. A 256 by 2 um source put about
* 130 fF on ps, and the 30 mV that ps kept from one pulse a slot later moved
* the next pulse's charge by several percent, which the chop does not cancel.
XMps ps pbias vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16
XMpa x gap ps vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMpb y gbp ps vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMpd dump gdp ps vdd sg13_lv_pmos w=6u l=0.13u ng=1

* sink, 1.25 % under the ratio of 8 to the reference
* The source and sink currents meet in the dump node, and their difference
* flows into the vcm divider, so the ratio is held near 8 to keep vcm in place.
XMns ns nbias vss vss sg13_lv_nmos w=31.6u l=1u ng=8
XMna x gan ns vss sg13_lv_nmos w=3u l=0.13u ng=1
XMnb y gbn ns vss sg13_lv_nmos w=3u l=0.13u ng=1
XMnd dump gdn ns vss sg13_lv_nmos w=3u l=0.13u ng=1

* wiring
XWps ps vss cparasitic c=5f
XWns ns vss cparasitic c=5f
.ends chop_pump
