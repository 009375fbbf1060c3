wavealign skew detector, one run of the offset search (a decision or a strobe)
.include ${header}
.include ${netlist}

.param skew_ps = ${skew_ps}

* timing in ps: the fck edge of engine frame e at tfck + (e - 1)*frame, slot 1 starts 212.5 ps later
.param slot = 625
.param frame = 2500
.param tfck = 400
.param edge = 30
.param tslot1 = 'tfck + 212.5'

* Bench sources: 30 ps edges through a source resistance. The phases see 100 ohm,
* about a kit inverter of 4 um, so an input of 20 fF adds 2 ps to the edge; the
* controls see the 1 kohm of the engine's cells, as in the trim bench.
.param rphase = 100

Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks and phases, given by their 50% instants
Vmck mck_s 0 PULSE(0 {vdd} '(tslot1 - edge/2)*1p' {edge*1p} {edge*1p} '(slot/2 - edge)*1p' {slot*1p})
* mckd and fck each drive several gates, so they see a quarter of the phases' resistance
Rmck mck_s mckd {rphase/4}
Vfck fck_s 0 PULSE(0 {vdd} '(tfck - edge/2)*1p' {edge*1p} {edge*1p} '(2*slot - edge)*1p' {frame*1p})
Rfck fck_s fck {rphase/4}
${phases}

* controls from the engine, 150 ps after each fck edge
${controls}

* bias current with a finite source impedance
Ibias 0 ibias 20u
Rbias ibias 0 10meg

* The retiming flops and the SR latch start in a set state, so that the
* operating point does not settle with a latch at mid-rail. A decision starts
* in the reset frame with rst_r high, because Cs_a and Cs_b float otherwise,
* and at ss_cold the operating point then fails to converge; a strobe run
* starts with rst_r low and Cs_a and Cs_b at given levels.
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
