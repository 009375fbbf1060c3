* Comparator for ca against cb, and the latch that holds p

.subckt det_latch ca cb clk pd p vdd vss

* StrongARM with an nmos input pair, outputs precharged high while clk is low
* The pair is 8 um by 1.5 um for about 1 mV of offset sigma, and nmos because
* a pmos pair has almost no gate drive near 0.55 V at ss_cold.
XMt tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM1 x1 ca tail vss sg13_lv_nmos w=8u l=1.5u ng=2
XM2 x2 cb tail vss sg13_lv_nmos w=8u l=1.5u ng=2
XM3 o1 o2 x1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XM4 o2 o1 x2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XM5 o1 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM6 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM7 o1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM8 o2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM9 x1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM10 x2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* each output sees one inverter, whatever the state of the SR latch, because
* the latch gates behind it load o1 and o2 differently in each state and gave
* the comparator a few mV of offset
Xb1 o1 set vdd vss det_inv wn=1u wp=2u
Xb2 o2 clear vdd vss det_inv wn=1u wp=2u

* SR latch, set from o1, cleared from o2 or pd
* rst never reaches it, because p must still hold when the engine reads it
* after the next reset frame has begun
Xs1 clear pd qb q vdd vss det_nor3
Xs2 set q qb vdd vss det_nor2
Xo1 q pbuf vdd vss det_inv wn=1u wp=2u
Xo2 pbuf p vdd vss det_inv wn=2u wp=4u
.ends det_latch
