wavealign skew detector, one decision of the offset search
.include ${header}
.include ${netlist}

.param skew_ps = ${skew_ps}

* timing in ps: fck edge e at tfck + e*frame, slot 1 starts 212.5 ps later
.param slot = 625
.param frame = 2500
.param tfck = 400
.param edge = 30
.param tslot1 = 'tfck + 212.5'

* bench driver: a 30 ps source edge into a pair of kit inverters
.subckt bench_drive in out vdd vss size=1
R1 in n1 100
XP1 n2 n1 vdd vdd sg13_lv_pmos w={2u*size} l=0.13u ng=1
XN1 n2 n1 vss vss sg13_lv_nmos w={1u*size} l=0.13u ng=1
XP2 out n2 vdd vdd sg13_lv_pmos w={4u*size} l=0.13u ng=1
XN2 out n2 vss vss sg13_lv_nmos w={2u*size} l=0.13u ng=1
.ends bench_drive

Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks and phases, given by their 50% instants
Vmck mck_s 0 PULSE(0 {vdd} '(tslot1 - edge/2)*1p' {edge*1p} {edge*1p} '(slot/2 - edge)*1p' {slot*1p})
* mckd and fck each drive several gates, so their drivers are four times larger
Xmck mck_s mckd vdd vss bench_drive size=4
Vfck fck_s 0 PULSE(0 {vdd} '(tfck - edge/2)*1p' {edge*1p} {edge*1p} '(2*slot - edge)*1p' {frame*1p})
Xfck fck_s fck vdd vss bench_drive size=4
${phases}

* controls from the engine, 150 ps after each fck edge
${controls}

* bias current with a finite source impedance
Ibias 0 ibias 20u
Rbias ibias 0 10meg

* The retiming flops and the SR latch start in the state of a reset frame, so
* that the operating point does not settle with a latch at mid-rail. rst_r
* starts high because Cs_a and Cs_b float otherwise, and at ss_cold the
* operating point then fails to converge.
${initial}

Xdut mckd sense1 sense2 sense3 sense4 psi1 psi2 psi3 psi4 fck sel2 sel3 sel4 rst int1 intn stb pd ibias p vdd vss skew_detector

* engine input load on p
XPl pl p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNl pl p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

${measures}

.save ${saves}
.option reltol=1e-3
.tran ${tstep} ${tstop}
.end
