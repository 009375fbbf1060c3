* Common-mode level for the reset and the dump node

.subckt det_vcm vcm pdb vdd vss

* about 30 kohm each, 20 uA, opened at both ends in power-down
* The top switch keeps vcm from charging the capacitor to vdd, so power-down
* ends without a tail of current and vcm is near its level when pd falls.
Xpd pdb pd vdd vss det_inv wn=0.5u wp=1u
XMh head pd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XRt head vcm vss rppd w=1u l=114u b=0
XRb vcm foot vss rppd w=1u l=112u b=0
XMf foot pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCv vcm vss cap_cmim w=20u l=20u
.ends det_vcm
