wavealign skew detector, hold of p and power-down

* one decision at +3 ps of channel 2 skew, the next reset frame, then pd
.param skew_ps = 3
.param slot = 625
.param frame = 2500
.param tfck = 400
.param edge = 30
.param tslot1 = 'tfck + 212.5'

.subckt bench_drive in out vdd vss size=1
R1 in n1 100
XP1 n2 n1 vdd vdd sg13_lv_pmos w={2u*size} l=0.13u ng=1
XN1 n2 n1 vss vss sg13_lv_nmos w={1u*size} l=0.13u ng=1
XP2 out n2 vdd vdd sg13_lv_pmos w={4u*size} l=0.13u ng=1
XN2 out n2 vss vss sg13_lv_nmos w={2u*size} l=0.13u ng=1
.ends bench_drive

Vdd vdd 0 {vdd}
Vss vss 0 0
* the detector has its own supply so that its current can be measured
Vdut vdut 0 {vdd}

Vmck mck_s 0 PULSE(0 {vdd} '(tslot1 - edge/2)*1p' {edge*1p} {edge*1p} '(slot/2 - edge)*1p' {slot*1p})
Xmck mck_s mckd vdd vss bench_drive size=4
Vfck fck_s 0 PULSE(0 {vdd} '(tfck - edge/2)*1p' {edge*1p} {edge*1p} '(2*slot - edge)*1p' {frame*1p})
Xfck fck_s fck vdd vss bench_drive size=4
Vsense1 sense1_s 0 PULSE(0 {vdd} '(762.5 - edge/2)*1p' {edge*1p} {edge*1p} '(2*slot - edge)*1p' {frame*1p})
Xsense1 sense1_s sense1 vdd vss bench_drive
Vpsi1 psi1_s 0 PULSE(0 {vdd} '(2275.0 - edge/2)*1p' {edge*1p} {edge*1p} '(2*slot - edge)*1p' {frame*1p})
Xpsi1 psi1_s psi1 vdd vss bench_drive
Vsense2 sense2_s 0 PULSE(0 {vdd} '(1387.5 + skew_ps - edge/2)*1p' {edge*1p} {edge*1p} '(2*slot - edge)*1p' {frame*1p})
Xsense2 sense2_s sense2 vdd vss bench_drive
Vpsi2 psi2_s 0 PULSE(0 {vdd} '(400.0 - edge/2)*1p' {edge*1p} {edge*1p} '(2*slot - edge)*1p' {frame*1p})
Xpsi2 psi2_s psi2 vdd vss bench_drive
Vsense3 sense3_s 0 PULSE(0 {vdd} '(2012.5 - edge/2)*1p' {edge*1p} {edge*1p} '(2*slot - edge)*1p' {frame*1p})
Xsense3 sense3_s sense3 vdd vss bench_drive
Vpsi3 psi3_s 0 PULSE(0 {vdd} '(1025.0 - edge/2)*1p' {edge*1p} {edge*1p} '(2*slot - edge)*1p' {frame*1p})
Xpsi3 psi3_s psi3 vdd vss bench_drive
Vsense4 sense4_s 0 PULSE(0 {vdd} '(137.5 - edge/2)*1p' {edge*1p} {edge*1p} '(2*slot - edge)*1p' {frame*1p})
Xsense4 sense4_s sense4 vdd vss bench_drive
Vpsi4 psi4_s 0 PULSE(0 {vdd} '(1650.0 - edge/2)*1p' {edge*1p} {edge*1p} '(2*slot - edge)*1p' {frame*1p})
Xpsi4 psi4_s psi4 vdd vss bench_drive

* engine controls, 150 ps after each fck edge
Vrst rst_s 0 PWL(0.0p {1*vdd} 3035.0p {1*vdd} 3065.0p {0*vdd} 28035.0p {0*vdd} 28065.0p {1*vdd})
Xrst rst_s rst vdd vss bench_drive
Vint1 int1_s 0 PWL(0.0p {0*vdd} 3035.0p {0*vdd} 3065.0p {1*vdd} 13035.0p {1*vdd} 13065.0p {0*vdd} 15535.0p {0*vdd} 15565.0p {1*vdd} 25535.0p {1*vdd} 25565.0p {0*vdd})
Xint1 int1_s int1 vdd vss bench_drive
Vintn intn_s 0 PWL(0.0p {0*vdd} 3035.0p {0*vdd} 3065.0p {1*vdd} 23035.0p {1*vdd} 23065.0p {0*vdd})
Xintn intn_s intn vdd vss bench_drive
Vstb stb_s 0 PWL(0.0p {0*vdd} 25535.0p {0*vdd} 25565.0p {1*vdd} 28035.0p {1*vdd} 28065.0p {0*vdd})
Xstb stb_s stb vdd vss bench_drive
Vsel2 sel2_s 0 PWL(0.0p {1*vdd})
Xsel2 sel2_s sel2 vdd vss bench_drive
Vsel3 sel3_s 0 PWL(0.0p {0*vdd})
Xsel3 sel3_s sel3 vdd vss bench_drive
Vsel4 sel4_s 0 PWL(0.0p {0*vdd})
Xsel4 sel4_s sel4 vdd vss bench_drive
Vpd pd_s 0 PWL(0.0p {0*vdd} 33035.0p {0*vdd} 33065.0p {1*vdd})
Xpd pd_s pd vdd vss bench_drive

* bias current from a bench mirror on the bench supply, so that it stops at
* its compliance when the detector opens ibias and never reaches vdut
Iref bref 0 20u
XMr1 bref bref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMr2 ibias_m bref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
Vbias ibias_m ibias 0

* retiming flops and the SR latch start as in a reset frame, rst_r high
.ic v(xdut.xrt.xf1.c)=0
.ic v(xdut.xrt.xf2.c)={vdd}
.ic v(xdut.xrt.xf3.c)={vdd}
.ic v(xdut.xrt.xf4.c)={vdd}
.ic v(xdut.xrt.xf5.c)={vdd}
.ic v(xdut.xrt.xf6.c)={vdd}
.ic v(xdut.xrt.xf7.c)={vdd}
.ic v(xdut.xl.q)=0 v(xdut.xl.qb)={vdd}

Xdut mckd sense1 sense2 sense3 sense4 psi1 psi2 psi3 psi4 fck sel2 sel3 sel4 rst int1 intn stb pd ibias p vdut vss skew_detector
XPl pl p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNl pl p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* p after the strobe, through the next reset frame, and after pd
.meas tran p_read find v(p) at=30420.0p
.meas tran p_held min v(p) from=30420.0p to=32880.0p
.meas tran p_after_pd find v(p) at=34050.0p
.meas tran nbias_on find v(xdut.nbias) at=27900.0p
.meas tran nbias_pd find v(xdut.nbias) at=60400.0p

* cascode gate levels through the window, change in mV
.meas tran vcp_start find v(xdut.vcp) at=5400.0p
.meas tran vcp_end find v(xdut.vcp) at=27900.0p
.meas tran vcn_start find v(xdut.vcn) at=5400.0p
.meas tran vcn_end find v(xdut.vcn) at=27900.0p
.meas tran vcp_window_mv param='(vcp_end - vcp_start)*1e3'
.meas tran vcn_window_mv param='(vcn_end - vcn_start)*1e3'

* detector supply current through a window and in power-down
.meas tran idd_window avg i(Vdut) from=5400.0p to=27900.0p
.meas tran idd_pd avg i(Vdut) from=55400.0p to=60400.0p
.meas tran detector_power_mw param='-idd_window*vdd*1e3'
.meas tran pd_power_uw param='-idd_pd*vdd*1e6'

* what the bench mirror still gives into ibias in power-down
.meas tran ibias_window avg i(Vbias) from=5400.0p to=27900.0p
.meas tran ibias_pd avg i(Vbias) from=55400.0p to=60400.0p
.meas tran ibias_window_ua param='ibias_window*1e6'
.meas tran ibias_pd_ua param='ibias_pd*1e6'

.save v(p) v(xdut.nbias) v(xdut.vcp) v(xdut.vcn) i(Vdut) i(Vbias)
.tran 2.5p 60420.0p
.end
