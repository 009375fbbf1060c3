* Pump bias from the bench current

.subckt det_bias ibias pd pdb nbias pbias vcp vcn vdd vss

* nmos reference, 20 uA, cascoded like the sink so that both see the same drain voltage
XMsw ibias pdb nbias vss sg13_lv_nmos w=4u l=0.13u ng=1
XMrc nbias vcn nr vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMref nr nbias vss vss sg13_lv_nmos w=16u l=4u ng=4
XMoff nbias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* pmos reference, cascoded like the source
XMnpc pbias vcn np vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMnp np nbias vss vss sg13_lv_nmos w=16u l=4u ng=4
XMprc pbias vcp pr vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMpref pr pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpoff pbias pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* cascode gate levels, 50 uA each
* vcn is fed from the vcp branch and not from pbias, because a loop through the
* cascoded references has a second operating point with no current
XMncp vcp nbias vss vss sg13_lv_nmos w=40u l=4u ng=10
XMcp vcp vcp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMpcn vcn vcp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMcn vcn vcn vss vss sg13_lv_nmos w=0.9u l=2u ng=1

* power-down parking
* With nbias off, vcp and vcn drift to the rails through the diodes in
* subthreshold, and the decoupling makes that tens of uA for hundreds of ns.
* The switches park them at once, at the rail where the decoupling sees no bias.
XMcpoff vcp pdb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XMcnoff vcn pd vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* decoupling
* The cascode drivers dump their gate charge into vcp and draw it from vcn. The
* levels are held with MOS capacitors of about 40 pF each, because with a few pF
* a channel 2 pulse still meets the disturbance of the channel 1 pulse one slot
* before it, which moved Cs_a - Cs_b by about 20 mV at zero skew.
XCnb nbias vss cap_cmim w=20u l=20u
XCpb vdd pbias cap_cmim w=20u l=20u
XDcn vss vcn vss vss sg13_lv_nmos w=10u l=10u ng=1 m=40
XDcp vdd vcp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=40
.ends det_bias
