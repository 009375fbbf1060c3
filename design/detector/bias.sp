* Pump bias from the bench current

.subckt det_bias ibias pd pdb nbias pbias vcp vcn vdd vss

* power-down sequence
* The decoupling of vcp and vcn is switched off before the levels are parked
* and back on only once the levels have returned, so it keeps its charge through
* power-down. pdd follows pd's rise within a few ns and its fall about 60 ns
* late, through 38 kohm into 2.4 pF. hold is pd or pdd and park is pd and pdd.
* pdb is not used.
* The late hold is needed because nbias overshoots by about 20 mV when the
* mirror drains come back up, and vcp follows it. Tied back 15 ns after pd, the
* decoupling took 1.6 mV of that and needed 100 frames to lose it.
Xdi pd pdi vdd vss det_inv wn=0.5u wp=1u
XMdp pdr pdi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMdn pdn pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XRd pdr pdn vss rppd w=0.5u l=72u b=0
XCd pdr vss cap_cmim w=20u l=20u m=4
Xdo pdr pddb vdd vss det_inv wn=0.5u wp=1u
Xdb pddb pdd vdd vss det_inv wn=0.5u wp=1u
Xho pd pdd holdb vdd vss det_nor2 wn=0.5u wp=2u
Xhi holdb hold vdd vss det_inv wn=1u wp=2u
Xpa pd pdd parkb vdd vss det_nand2 wn=1u wp=1u
Xpi parkb park vdd vss det_inv wn=1u wp=2u

* nmos reference, 20 uA, cascoded like the sink so that both see the same drain voltage
* Every mirror device has the length of the pump device it sets.
* nbias is not pulled down in power-down. With the bench current opened and vcn
* parked at vss, nothing drives it and it holds its level.
* While the decoupling is still held after pd falls, the bench current waits
* for vcn, so it comes back together with the diode's cascode. Switched on park
* alone, it ran into nbias for the 5 ns that vcn takes to rise, and nbias
* overshot by 20 mV. Once the decoupling is back it follows park alone, because
* a switch on vcn in steady state closes a loop with a state of no current.
Xvo vcn vonb vdd vss det_inv wn=0.5u wp=0.5u
Xvx vonb hold swxb vdd vss det_nand2 wn=1u wp=1u
Xvi swxb swx vdd vss det_inv wn=0.5u wp=1u
Xvg park swx swon vdd vss det_nor2 wn=1u wp=2u
* The switch passes the bench current with its gate at vdd and its source at
* nbias, which is 0.50 V at ss, 1.08 V and -40 C, so it has little overdrive
* there. At 32 um it stays in triode at 20 uA, and the ibias pin sits 15 mV
* above nbias at that corner, where 4 um needed the pin at 1.81 V.
XMsw ibias swon nbias vss sg13_lv_nmos w=32u l=0.13u ng=4
XMrc nbias vcn nr vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMref nr nbias vss vss sg13_lv_nmos w=4u l=1u ng=2

* pmos reference, cascoded like the source
* pbias holds its level in the same way, with vcp parked at vdd
XMnpc pbias vcn np vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMnp np nbias vss vss sg13_lv_nmos w=4u l=1u ng=2
XMprc pbias vcp pr vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMpref pr pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* cascode gate levels, 50 uA each
* vcn is fed from the vcp branch and not from pbias, because a loop through the
* cascoded references has a second operating point with no current
XMncs vcp parkb ncp vss sg13_lv_nmos w=8u l=0.13u ng=2
XMncp ncp nbias vss vss sg13_lv_nmos w=10u l=1u ng=5
XMcp vcp vcp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMpcn vcn vcp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMcn vcn vcn vss vss sg13_lv_nmos w=0.9u l=2u ng=1

* parking
* vcp at vdd and vcn at vss turn every cascode of the pump off, so the held
* nbias and pbias draw no current
XMcpoff vcp parkb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XMcnoff vcn park vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* decoupling
* The cascode drivers dump their gate charge into vcp and draw it from vcn. The
* levels are held with about 40 pF each, because with a few pF a channel 2 pulse
* still meets the disturbance of the channel 1 pulse one slot before it, which
* moved Cs_a - Cs_b by about 20 mV at zero skew. The held part is MIM and not
* MOS, because a 40 pF lv MOS capacitor leaks about 0.4 uA through its gate and
* loses its level within a us of power-down. vcp's part goes to vdd, like the
* sources of the pmos cascodes it drives.
XCnb nbias vss cap_cmim w=20u l=20u
XCpb vdd pbias cap_cmim w=20u l=20u
XMcps vcp holdb cph vss sg13_lv_nmos w=20u l=0.13u ng=4
XMcns vcn hold cnh vdd sg13_lv_pmos w=40u l=0.13u ng=8
XCcn cnh vss cap_cmim w=40u l=40u m=17
XCcp vdd cph cap_cmim w=40u l=40u m=17
.ends det_bias
