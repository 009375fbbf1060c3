* Cascode gate drivers of the pump

.subckt det_steering q1s qns gap gbp gdp gan gbn gdn vcp vcn vdd vss

* each pulse is first buffered to a full swing, then split into a true and a
* complement copy with aligned edges, a pass gate standing in for the extra
* inverter and a weak cross-coupled pair pulling the two crossings together
Xb1 q1s q1x vdd vss det_inv wn=3u wp=6u
Xa1 q1x q1a vdd vss det_inv wn=2u wp=4u
Xa2 q1a q1c vdd vss det_inv wn=4u wp=8u
Xp1 q1x q1p vdd vss vdd vss det_tg wn=2u wp=4u
Xt1 q1p q1t vdd vss det_inv wn=4u wp=8u
Xk1 q1t q1c vdd vss det_inv wn=0.5u wp=1u
Xk2 q1c q1t vdd vss det_inv wn=0.5u wp=1u
Xbn qns qnx vdd vss det_inv wn=3u wp=6u
Xan qnx qna vdd vss det_inv wn=2u wp=4u
Xa2n qna qnc vdd vss det_inv wn=4u wp=8u
Xpn qnx qnp vdd vss vdd vss det_tg wn=2u wp=4u
Xtn qnp qnt vdd vss det_inv wn=4u wp=8u
Xk1n qnt qnc vdd vss det_inv wn=0.5u wp=1u
Xk2n qnc qnt vdd vss det_inv wn=0.5u wp=1u

* source side, low level vcp turns a cascode on
* The cascodes are kept small (4 um pmos, 2 um nmos) so that these drivers
* can swing their gates within the pulse at ss_hot.
XMPa gap q1t vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMNa gap q1t vcp vss sg13_lv_nmos w=4u l=0.13u ng=1
XMPb gbp qnt vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMNb gbp qnt vcp vss sg13_lv_nmos w=4u l=0.13u ng=1

* source dump, a NAND split into two stacks of opposite order so that both
* inputs see the same delay
XMPd1 gdp q1c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMPd2 gdp qnc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMNd1 gdp q1c sd1 vss sg13_lv_nmos w=4u l=0.13u ng=1
XMNd2 sd1 qnc vcp vss sg13_lv_nmos w=4u l=0.13u ng=1
XMNd3 gdp qnc sd2 vss sg13_lv_nmos w=4u l=0.13u ng=1
XMNd4 sd2 q1c vcp vss sg13_lv_nmos w=4u l=0.13u ng=1

* sink side, high level vcn turns a cascode on
XMPe gbn q1c vcn vcn sg13_lv_pmos w=4u l=0.13u ng=1
XMNe gbn q1c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPf gan qnc vcn vcn sg13_lv_pmos w=4u l=0.13u ng=1
XMNf gan qnc vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* sink dump, a NOR with the same split
XMPg1 sg1 q1t vcn vcn sg13_lv_pmos w=4u l=0.13u ng=1
XMPg2 gdn qnt sg1 vcn sg13_lv_pmos w=4u l=0.13u ng=1
XMPg3 sg2 qnt vcn vcn sg13_lv_pmos w=4u l=0.13u ng=1
XMPg4 gdn q1t sg2 vcn sg13_lv_pmos w=4u l=0.13u ng=1
XMNg1 gdn q1t vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNg2 gdn qnt vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* gate wiring
XWap gap vss cparasitic c=3f
XWbp gbp vss cparasitic c=3f
XWdp gdp vss cparasitic c=3f
XWan gan vss cparasitic c=3f
XWbn gbn vss cparasitic c=3f
XWdn gdn vss cparasitic c=3f
.ends det_steering
