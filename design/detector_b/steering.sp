* Cascode gate drivers of the pump, the third stage from the select

.subckt chop_steering qta qca qtb qcb gap gbp gdp gan gbn gdn vcp vcn vdd vss

* source side, low level vcp turns a cascode on
* A pulse on gate a sources into x, one on gate b into y. Each driver is
* about half the cascode gate it drives, for a fan-out near two.
XMPa gap qta vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
XMNa gap qta vcp vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPb gbp qtb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
XMNb gbp qtb vcp vss sg13_lv_nmos w=3u l=0.13u ng=1

* source dump, a NAND split into two stacks of opposite order so that both
* inputs see the same delay
XMPd1 gdp qca vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
XMPd2 gdp qcb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
XMNd1 gdp qca sd1 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNd2 sd1 qcb vcp vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNd3 gdp qcb sd2 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNd4 sd2 qca vcp vss sg13_lv_nmos w=3u l=0.13u ng=1

* sink side, high level vcn turns a cascode on
* A pulse on gate a sinks from y, one on gate b from x. The pmos pulls up
* from vcn with little overdrive, so it is wider than the source side's.
XMPe gbn qca vcn vcn sg13_lv_pmos w=8u l=0.13u ng=1
XMNe gbn qca vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPf gan qcb vcn vcn sg13_lv_pmos w=8u l=0.13u ng=1
XMNf gan qcb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* sink dump, a NOR with the same split
XMPg1 sg1 qta vcn vcn sg13_lv_pmos w=8u l=0.13u ng=1
XMPg2 gdn qtb sg1 vcn sg13_lv_pmos w=8u l=0.13u ng=1
XMPg3 sg2 qtb vcn vcn sg13_lv_pmos w=8u l=0.13u ng=1
XMPg4 gdn qta sg2 vcn sg13_lv_pmos w=8u l=0.13u ng=1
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
