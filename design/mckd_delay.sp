* mckd_delay: fixed delay of the mckd path

* The delay element's bank driver and output inverter with a fixed load in place of
* the bank, so it slows down with the channel's delay element over the corners.
.subckt mckd_delay in out vdd vss
XM1n drive in vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XM1p drive in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XR1 drive bank vss rhigh w=4u l=5.2u b=0
XMc bank vss vss vss sg13_lv_nmos w=0.15u l=0.345u ng=1 m=4
XM2n out bank vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM2p out bank vdd vdd sg13_lv_pmos w=4.6u l=0.2u ng=1
.ends mckd_delay
