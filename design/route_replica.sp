* route_replica: copy of a channel's route, gate driver, switch gate and sense line

.subckt route_replica in out vdd vss

* wire at the zero-skew size
* The phase_driver ahead of it is a full one, so the wire keeps the route's own
* impedance and the driver sees the channel's load.
Xrw in far vss rsil w=0.5u l=60u b=0
Xcw far vss cap_cmim w=5.477u l=5.477u

* gate driver, as in every channel
XMan mid far vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMap mid far vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMbn gate mid vss vss sg13_lv_nmos w=6u l=0.13u ng=4
XMbp gate mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* sampling-switch gate
* Source and drain sit on vdd instead of the 0.9 V input, which moves the switch's
* turn-on along the gate edge by a few tens of mV and keeps a stiff node under it.
XMsw vdd gate vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5

* sense line
* rsil of about 150 ohm a piece stands in for the metal line, because a design cell
* takes no Rparasitic.
Xrs1 gate s1 vss rsil w=0.5u l=10u b=0
Xcs1 s1 vss cparasitic c=15f
Xrs2 s1 out vss rsil w=0.5u l=10u b=0
Xcs2 out vss cparasitic c=15f
.ends route_replica
