* Detector inputs that load the phase path in the clkdiv4_b and dcde_b testbenches

* select's sense pass gate, also held on in the mckd path
* The pmos is 0.2 um long for matching, as in the select.
.subckt phase_pass_gate a b en enb vdd vss
XMN b en a vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP b enb a vdd sg13_lv_pmos w=8u l=0.2u ng=2
.ends phase_pass_gate

* a sense line into the detector
* One pass gate is on and the other gate's one is off, and three more off gates of
* the other channels hang on the pulse gate input, as in the select.
.subckt phase_sense_select sense gated vdd vss
Xon sense gated vdd vss vdd vss phase_pass_gate
Xoff_line sense vss vss vdd vdd vss phase_pass_gate
Xoff_gate1 vss gated vss vdd vdd vss phase_pass_gate
Xoff_gate2 vss gated vss vdd vdd vss phase_pass_gate
Xoff_gate3 vss gated vss vdd vdd vss phase_pass_gate
Xwire gated vss cparasitic c=3f
.ends phase_sense_select

* pulse gate, q = mckd and sense and psi
* The NAND3 stack is 12 um, and sense sits next to the output.
.subckt phase_pulse_gate mckd sense psi q vdd vss
XMP1 qb mckd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMP2 qb sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP3 qb psi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 qb sense n1 vss sg13_lv_nmos w=12u l=0.13u ng=1
XMN2 n1 mckd n2 vss sg13_lv_nmos w=12u l=0.13u ng=1
XMN3 n2 psi vss vss sg13_lv_nmos w=12u l=0.13u ng=1
XMP4 q qb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XMN4 q qb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xwq q vss cparasitic c=14f
.ends phase_pulse_gate

* held-on copy of the sense pass gate at the end of the mckd path, with both gates
.subckt phase_mckd_select mckd gated vdd vss
Xon mckd gated vdd vss vdd vss phase_pass_gate
Xwire gated vss cparasitic c=20f
.ends phase_mckd_select

.subckt phase_inv in out vdd vss wn=0.5u wp=1u l=0.13u
XMn out in vss vss sg13_lv_nmos w=wn l=l ng=1
XMp out in vdd vdd sg13_lv_pmos w=wp l=l ng=1
.ends phase_inv
