* Cascode gate drivers of the pump

.subckt chop_steering qta qba qtb qbb gap gbp gdp gan gbn gdn vcp vcn vdd vss

* Each gate and dump is driven one stage from the pulse gate's output (qb) or
* from its inverter (qt), so the chain from a select to a cascode gate has at
* most three stages. The source dump therefore opens a stage before its cascode
* turns off and closes a stage before it turns on, and the sink dump the
* reverse. Every pulse meets the same overlap, so its charge cancels in the
* chop, and ps and ns recover well within a slot.

* source side, low level vcp turns a cascode on
* A pulse on gate a sources into x, one on gate b into y.
XMPa gap qta vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
XMNa gap qta vcp vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPb gbp qtb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
XMNb gbp qtb vcp vss sg13_lv_nmos w=3u l=0.13u ng=1

* source dump, a NAND of the active-low pulses split into two stacks of
* opposite order so that both inputs see the same delay
XMPd1 gdp qba vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
XMPd2 gdp qbb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
XMNd1 gdp qba sd1 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNd2 sd1 qbb vcp vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNd3 gdp qbb sd2 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNd4 sd2 qba vcp vss sg13_lv_nmos w=3u l=0.13u ng=1

* sink side, high level vcn turns a cascode on
* A pulse on gate a sinks from y, one on gate b from x. The pmos pulls up
* from vcn with little overdrive, so it is wider than the source side's.
XMPe gbn qba vcn vcn sg13_lv_pmos w=6u l=0.13u ng=1
XMNe gbn qba vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPf gan qbb vcn vcn sg13_lv_pmos w=6u l=0.13u ng=1
XMNf gan qbb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* sink dump, a NOR of the active-high pulses with the same split
XMPg1 sg1 qta vcn vcn sg13_lv_pmos w=6u l=0.13u ng=1
XMPg2 gdn qtb sg1 vcn sg13_lv_pmos w=6u l=0.13u ng=1
XMPg3 sg2 qtb vcn vcn sg13_lv_pmos w=6u l=0.13u ng=1
XMPg4 gdn qta sg2 vcn sg13_lv_pmos w=6u l=0.13u ng=1
XMNg1 gdn qta vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNg2 gdn qtb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* gate wiring
XWap gap vss cparasitic c=3f
XWbp gbp vss cparasitic c=3f
XWdp gdp vss cparasitic c=3f
XWan gan vss cparasitic c=3f
XWbn gbn vss cparasitic c=3f
XWdn gdn vss cparasitic c=3f
.ends chop_steering
