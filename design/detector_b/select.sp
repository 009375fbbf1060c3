* Select of sense and psi onto the two shared pulse gates

.subckt chop_select sense1 sense2 sense3 sense4 psi1 psi2 psi3 psi4 a1 an b1 bn sel2 sel3 sel4
+ sense_a psi_a sense_b psi_b vdd vss

* enables of gate a
Xa1i a1 ea1b vdd vss det_inv wn=1u wp=2u
Xa1t ea1b ea1 vdd vss det_inv wn=1u wp=2u
Xa2n an sel2 ea2b vdd vss det_nand2 wn=2u wp=2u
Xa2t ea2b ea2 vdd vss det_inv wn=1u wp=2u
Xa3n an sel3 ea3b vdd vss det_nand2 wn=2u wp=2u
Xa3t ea3b ea3 vdd vss det_inv wn=1u wp=2u
Xa4n an sel4 ea4b vdd vss det_nand2 wn=2u wp=2u
Xa4t ea4b ea4 vdd vss det_inv wn=1u wp=2u

* enables of gate b
Xb1i b1 eb1b vdd vss det_inv wn=1u wp=2u
Xb1t eb1b eb1 vdd vss det_inv wn=1u wp=2u
Xb2n bn sel2 eb2b vdd vss det_nand2 wn=2u wp=2u
Xb2t eb2b eb2 vdd vss det_inv wn=1u wp=2u
Xb3n bn sel3 eb3b vdd vss det_nand2 wn=2u wp=2u
Xb3t eb3b eb3 vdd vss det_inv wn=1u wp=2u
Xb4n bn sel4 eb4b vdd vss det_nand2 wn=2u wp=2u
Xb4t eb4b eb4 vdd vss det_inv wn=1u wp=2u

* sense pass gates, the only per-channel devices on a timing edge
Xsa1 sense1 sense_a ea1 ea1b vdd vss chop_tg_timing
Xsa2 sense2 sense_a ea2 ea2b vdd vss chop_tg_timing
Xsa3 sense3 sense_a ea3 ea3b vdd vss chop_tg_timing
Xsa4 sense4 sense_a ea4 ea4b vdd vss chop_tg_timing
Xsb1 sense1 sense_b eb1 eb1b vdd vss chop_tg_timing
Xsb2 sense2 sense_b eb2 eb2b vdd vss chop_tg_timing
Xsb3 sense3 sense_b eb3 eb3b vdd vss chop_tg_timing
Xsb4 sense4 sense_b eb4 eb4b vdd vss chop_tg_timing

* psi pass gates, edges away from the pulse
Xpa1 psi1 psi_a ea1 ea1b vdd vss det_tg wn=1u wp=2u
Xpa2 psi2 psi_a ea2 ea2b vdd vss det_tg wn=1u wp=2u
Xpa3 psi3 psi_a ea3 ea3b vdd vss det_tg wn=1u wp=2u
Xpa4 psi4 psi_a ea4 ea4b vdd vss det_tg wn=1u wp=2u
Xpb1 psi1 psi_b eb1 eb1b vdd vss det_tg wn=1u wp=2u
Xpb2 psi2 psi_b eb2 eb2b vdd vss det_tg wn=1u wp=2u
Xpb3 psi3 psi_b eb3 eb3b vdd vss det_tg wn=1u wp=2u
Xpb4 psi4 psi_b eb4 eb4b vdd vss det_tg wn=1u wp=2u

* pull-downs of an idle gate
* Between a break and the next make the gate inputs float with whatever the
* old channel left on them, so each gate's inputs are pulled low while neither
* of its selects is on. pd clears both selects, which holds both gates low.
Xia a1 an idle_a vdd vss det_nor2 wn=0.5u wp=2u
Xib b1 bn idle_b vdd vss det_nor2 wn=0.5u wp=2u
XMca sense_a idle_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMda psi_a idle_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMcb sense_b idle_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMdb psi_b idle_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* wiring to the pulse gates
XWsa sense_a vss cparasitic c=3f
XWsb sense_b vss cparasitic c=3f
.ends chop_select

* mckd onto one pulse gate through a copy of the sense pass gate, held on
* Three more pass gates held off and a pull-down held off load mckd_g exactly as
* the four sense pass gates and the pull-down load a gate's sense input, so both
* inputs of a gate see the same delay.
.subckt chop_mckd_pass mckd mckd_g vdd vss
Xon mckd mckd_g vdd vss vdd vss chop_tg_timing
Xd1 vss mckd_g vss vdd vdd vss chop_tg_timing
Xd2 vss mckd_g vss vdd vdd vss chop_tg_timing
Xd3 vss mckd_g vss vdd vdd vss chop_tg_timing
XMdp mckd_g vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XWm mckd_g vss cparasitic c=3f
.ends chop_mckd_pass
