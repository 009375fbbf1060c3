* wavealign top level on the revised phase path and the chopped detector
.subckt wavealign_b mck rstb ibias
+ c2_0 c2_1 c2_2 c2_3 c2_4 c3_0 c3_1 c3_2 c3_3 c3_4 c4_0 c4_1 c4_2 c4_3 c4_4
+ sel2 sel3 sel4 a1 an b1 bn cross rst stb pd fck fckq p
+ out1 out2 out3 out4 sense1 sense2 sense3 sense4 vdd vss

* divider and replicas
Xdivider mck rstb ph1 ph2 ph3 ph4 psi1 psi2 psi3 psi4 mckd fck fckq vdd vss clkdiv4_b

* delay elements, channel 1 is the reference at mid-code
Xdelay1 ph1 dly1 vss vss vss vss vdd vdd vss dcde_b
Xdelay2 ph2 dly2 c2_0 c2_1 c2_2 c2_3 c2_4 vdd vss dcde_b
Xdelay3 ph3 dly3 c3_0 c3_1 c3_2 c3_3 c3_4 vdd vss dcde_b
Xdelay4 ph4 dly4 c4_0 c4_1 c4_2 c4_3 c4_4 vdd vss dcde_b

* phase drivers into the routes
Xdriver1 dly1 out1 vdd vss phase_driver
Xdriver2 dly2 out2 vdd vss phase_driver
Xdriver3 dly3 out3 vdd vss phase_driver
Xdriver4 dly4 out4 vdd vss phase_driver

* detector
Xdetector mckd sense1 sense2 sense3 sense4 psi1 psi2 psi3 psi4 fck fckq
+ sel2 sel3 sel4 a1 an b1 bn cross rst stb pd ibias p vdd vss skew_detector_b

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
Xwire_fckq fckq vss cparasitic c=20f
.ends wavealign_b
