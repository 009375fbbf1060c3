* wavealign top level
.subckt wavealign mck rstb ibias
+ c2_0 c2_1 c2_2 c2_3 c2_4 c3_0 c3_1 c3_2 c3_3 c3_4 c4_0 c4_1 c4_2 c4_3 c4_4
+ sel2 sel3 sel4 rst int1 intn stb pd fck p
+ out1 out2 out3 out4 sense1 sense2 sense3 sense4 vdd vss

* divider and replicas
Xdivider mck rstb ph1 ph2 ph3 ph4 psi1 psi2 psi3 psi4 mckd fck vdd vss clkdiv4

* delay elements, channel 1 is the reference at mid-code
Xdelay1 ph1 dly1 vss vss vss vss vdd vdd vss dcde
Xdelay2 ph2 dly2 c2_0 c2_1 c2_2 c2_3 c2_4 vdd vss dcde
Xdelay3 ph3 dly3 c3_0 c3_1 c3_2 c3_3 c3_4 vdd vss dcde
Xdelay4 ph4 dly4 c4_0 c4_1 c4_2 c4_3 c4_4 vdd vss dcde

* phase drivers into the routes
Xdriver1 dly1 out1 vdd vss phase_driver
Xdriver2 dly2 out2 vdd vss phase_driver
Xdriver3 dly3 out3 vdd vss phase_driver
Xdriver4 dly4 out4 vdd vss phase_driver

* detector
Xdetector mckd sense1 sense2 sense3 sense4 psi1 psi2 psi3 psi4 fck
+ sel2 sel3 sel4 rst int1 intn stb pd ibias p vdd vss skew_detector

* estimated wire loads between the blocks
Xwire_ph1 ph1 vss cparasitic c=10f
Xwire_ph2 ph2 vss cparasitic c=10f
Xwire_ph3 ph3 vss cparasitic c=10f
Xwire_ph4 ph4 vss cparasitic c=10f
Xwire_mckd mckd vss cparasitic c=20f
Xwire_psi1 psi1 vss cparasitic c=10f
Xwire_psi2 psi2 vss cparasitic c=10f
Xwire_psi3 psi3 vss cparasitic c=10f
Xwire_psi4 psi4 vss cparasitic c=10f
Xwire_fck fck vss cparasitic c=20f
.ends wavealign
