wavealign chopped detector with per-gate selects, one run of the offset search
.include ${header}
.include ${netlist}

.param skew_ps = ${skew_ps}
.param slot = 625
.param frame = 2500
.param edge = 30

* Bench sources: 30 ps edges through a source resistance. The phases see 100 ohm,
* about a kit inverter of 4 um, so an input of 20 fF adds 2 ps to the edge; the
* controls see the 1 kohm of the engine's cells, as in the trim bench.
.param rphase = 100

Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks, given by their 50% instants
* mckd, fck and fckq each drive several gates, so they see a quarter of the
* phases' resistance
${clocks}
Rmck mck_s mckd {rphase/4}
Rfck fck_s fck {rphase/4}
Rfckq fckq_s fckq {rphase/4}

* phases
${phases}

* controls from the engine, 150 ps after each fck rising edge
${controls}

* bias current with a finite source impedance
Ibias 0 ibias 20u
Rbias ibias 0 10meg

* The retiming flops and the SR latch start in a set state, so that the
* operating point does not settle with a latch at mid-rail. A decision starts
* in the strobe frame of the decision before with rst_r high, because Cs_a and
* Cs_b float otherwise; a strobe run starts with rst_r low and Cs_a and Cs_b at
* given levels.
${initial}

Xdut mckd sense1 sense2 sense3 sense4 psi1 psi2 psi3 psi4 fck fckq sel2 sel3 sel4
+ a1 an b1 bn cross rst stb pd ibias p vdd vss skew_detector_b

* engine input load on p
XPl pl p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNl pl p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

${measures}

.save ${saves}
.option reltol=1e-3
.tran ${tstep} ${tstop}
.end
