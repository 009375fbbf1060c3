* Charge-pump skew detector of wavealign

* parts, included here so that the cell netlist is complete on its own
.include detector/gates.sp
.include detector/pulse_gate.sp
.include detector/select.sp
.include detector/steering.sp
.include detector/bias.sp
.include detector/pump.sp
.include detector/capacitors.sp
.include detector/vcm.sp
.include detector/retime.sp
.include detector/latch.sp

.subckt skew_detector mckd sense1 sense2 sense3 sense4 psi1 psi2 psi3 psi4 fck sel2 sel3 sel4 rst int1 intn stb pd ibias p vdd vss
Xpd pd pdb vdd vss det_inv wn=1u wp=2u

* controls retimed on fck
Xrt fck rst int1 intn stb sel2 sel3 sel4 pd rst_r int1_r intn_r stb_r sel2_r sel3_r sel4_r vdd vss det_retime

* pulse gates, mckd on the same pin in every channel
Xg1 mckd sense1 psi1 q1 vdd vss det_pulse_gate
Xg2 mckd sense2 psi2 q2 vdd vss det_pulse_gate
Xg3 mckd sense3 psi3 q3 vdd vss det_pulse_gate
Xg4 mckd sense4 psi4 q4 vdd vss det_pulse_gate

* select and steering
Xsel q1 q2 q3 q4 int1_r intn_r sel2_r sel3_r sel4_r q1s qns vdd vss det_select
Xst q1s qns gap gbp gdp gan gbn gdn vcp vcn vdd vss det_steering

* pump, capacitors and comparator
Xb ibias pd pdb nbias pbias vcp vcn vdd vss det_bias
Xp ca cb vcm nbias pbias gap gbp gdp gan gbn gdn vdd vss det_pump
Xc ca cb vcm rst_r vdd vss det_capacitors
Xv vcm pdb vdd vss det_vcm
Xl ca cb stb_r pd p vdd vss det_latch
.ends skew_detector
