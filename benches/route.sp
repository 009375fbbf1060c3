* route: phase wire, gate driver, PMOS sampling switch and sense line (testbench only)

* The skew parameter moves the gate edge by the cmim area, 1.00 ps per unit at tt.
* The map (area in um2) was fitted at tt on the schematic, with the dcde at code 16,
* a phase_driver and one pulse-gate input on sense, over skew -16 to +16. It holds
* within 0.09 ps from -8 to +8 and within 0.37 ps at the ends (-16.37 and +15.67).
* The same runs put skew -8 at -13.2 ps at ss_hot, -11.3 at ss_cold and -4.8 at ff_cold.
.subckt route in gate sense vdd vss skew=0
.param area={30 + 0.509*skew}

* wire
* about 830 ohm of rsil, so that most of the skew is a wire RC
Xrw in far vss rsil w=0.5u l=60u b=0
Xcw far vss cap_cmim w={sqrt(area)*1u} l={sqrt(area)*1u}

* gate driver, the same in every channel
XMan mid far vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMap mid far vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMbn gate mid vss vss sg13_lv_nmos w=6u l=0.13u ng=4
XMbp gate mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* sampling switch and hold capacitor
* 10u PMOS is about 350 ohm at a 0.9 V input at tt, a 33 ps track time constant
* with the 96 fF hold capacitor (8-bit, 400 MS/s a channel)
Vsig source vss 0.9
Rsig source track 50
XMsw hold gate track vdd sg13_lv_pmos w=10u l=0.13u ng=5
Xch hold vss cap_cmim w=8u l=8u

* sense line back to the detector
Xrs1 gate s1 Rparasitic R=150
Xcs1 s1 vss cparasitic c=15f
Xrs2 s1 sense Rparasitic R=150
Xcs2 sense vss cparasitic c=15f
.ends route
