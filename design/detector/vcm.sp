* Common-mode level for the reset and the dump node

.subckt det_vcm vcm pdb vdd vss

* about 30 kohm each, 20 uA, and a footer that opens in power-down
XRt vdd vcm vss rppd w=1u l=114u b=0
XRb vcm foot vss rppd w=1u l=112u b=0
XMf foot pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCv vcm vss cap_cmim w=20u l=20u
.ends det_vcm
