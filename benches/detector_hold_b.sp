wavealign chopped detector with per-gate selects, control margins, hold of p and power-down
.include ${header}
.include ${netlist}

.param skew_ps = ${skew_ps}
.param slot = 625
.param frame = 2500
.param edge = 30
.param rphase = 100

Vdd vdd 0 {vdd}
Vss vss 0 0
* the detector has its own supply so that its current can be measured
Vdut vdut 0 {vdd}

* clocks
${clocks}
Rmck mck_s mckd {rphase/4}
Rfck fck_s fck {rphase/4}
Rfckq fckq_s fckq {rphase/4}

* phases
${phases}

* controls from the engine, 150 ps after each fck rising edge, then pd
${controls}

* bias current from a bench mirror on the bench supply, so that it stops at
* its compliance when the detector opens ibias and never reaches vdut
Iref bref 0 20u
XMr1 bref bref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMr2 ibias_m bref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
Vbias ibias_m ibias 0

* retiming flops and the SR latch start as in the strobe frame before
${initial}

Xdut mckd sense1 sense2 sense3 sense4 psi1 psi2 psi3 psi4 fck fckq sel2 sel3 sel4
+ a1 an b1 bn cross rst stb pd ibias p vdut vss skew_detector_b
XPl pl p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNl pl p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* measurement references only, halfway through the swing of the dump gates
Bmidp midp 0 V=(v(vdut)+v(xdut.vcp))/2
Bmidn midn 0 V=v(xdut.vcn)/2

${measures}

.save ${saves}
.option reltol=1e-3
.tran ${tstep} ${tstop}
.end
