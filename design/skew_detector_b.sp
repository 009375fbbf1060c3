* Chopped charge-pump skew detector of wavealign, per-gate selects

* parts, included here so that the cell netlist is complete on its own
.include detector/gates.sp
.include detector/latch.sp
.include detector/vcm.sp
.include detector_b/gates.sp
.include detector_b/retime.sp
.include detector_b/select.sp
.include detector_b/pulse_gate.sp
.include detector_b/steering.sp
.include detector_b/bias.sp
.include detector_b/pump.sp
.include detector_b/crossing.sp
.include detector_b/capacitors.sp

.subckt skew_detector_b mckd sense1 sense2 sense3 sense4 psi1 psi2 psi3 psi4 fck fckq sel2 sel3 sel4
+ a1 an b1 bn cross rst stb pd ibias p vdd vss
Xpd pd pdb vdd vss det_inv wn=1u wp=2u

* controls retimed on fck and fckq
Xrt fck fckq a1 an b1 bn cross rst stb sel2 sel3 sel4 pd
+ a1_r an_r b1_r bn_r cross_r crossb_r rst_r stb_r sel2_r sel3_r sel4_r vdd vss chop_retime

* selects onto the two shared pulse gates
* Gate a takes channel 1 under a1 and channel n under an, gate b channel n
* under bn and channel 1 under b1.
Xsel sense1 sense2 sense3 sense4 psi1 psi2 psi3 psi4 a1_r an_r b1_r bn_r sel2_r sel3_r sel4_r
+ sense_a psi_a sense_b psi_b vdd vss chop_select

* mckd through copies of the sense pass gate, one for each gate
Xma mckd mckd_a vdd vss chop_mckd_pass
Xmb mckd mckd_b vdd vss chop_mckd_pass

* pulse gates, side by side, mckd on the same pin
Xga mckd_a sense_a psi_a qta qba vdd vss chop_pulse_gate
Xgb mckd_b sense_b psi_b qtb qbb vdd vss chop_pulse_gate

* cascode drivers, a pulse on gate a sources into x and sinks from y
Xst qta qba qtb qbb gap gbp gdp gan gbn gdn vcp vcn vdd vss chop_steering

* pump, crossing, capacitors and comparator
Xb ibias pd pdb nbias pbias vcp vcn vdd vss chop_bias
Xp x y vcm nbias pbias gap gbp gdp gan gbn gdn vdd vss chop_pump
Xx x y ca cb cross_r crossb_r vdd vss chop_crossing
Xc ca cb vcm rst_r vdd vss chop_capacitors
Xv vcm pdb vdd vss det_vcm
Xl ca cb stb_r pd p vdd vss det_latch
.ends skew_detector_b
