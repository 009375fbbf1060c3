* phase_driver: tapered inverter pair from the dcde to the phase route

.subckt phase_driver in out vdd vss

* first stage, fan-out of about 3 from the dcde output inverter
XM1n mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XM1p mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* output stage
* The 12u pull-up (about 180 ohm in triode at tt) is well under the 830 ohm route
* wire, so the route skew stays mostly a wire RC.
XM2n out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=4
XM2p out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

.ends phase_driver
