* mckd_delay: fixed delay of the mckd path

* Two plain inverters. The delay element's own delay grows by about 1.9 times from
* ff_cold to the slow corners, more than the latency window of 50 to 90 ps allows, so
* a copy of its driver and output stage cannot place the latency at every corner.
* Small gates slow down more over the corners, which holds the latency at code 16
* within the window. The first stage sets most of that spread, so it is kept small.
.subckt mckd_delay in out vdd vss
XM1n mid in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XM1p mid in vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XM2n out mid vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XM2p out mid vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1
.ends mckd_delay
