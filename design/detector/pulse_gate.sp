* Pulse gate, q = mckd and sense and psi

.subckt det_pulse_gate mckd sense psi q vdd vss

* NAND3, 6 um stack for a fall of about 20 ps at tt
* sense sits next to the output, so the opening edge finds the stack below it
* already discharged
XMP1 qb mckd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMP2 qb sense vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMP3 qb psi vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMN1 qb sense n1 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMN2 n1 mckd n2 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMN3 n2 psi vss vss sg13_lv_nmos w=6u l=0.13u ng=1

* output, sized for the select pass gate and the steering inputs behind it
XMP4 q qb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
XMN4 q qb vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XWq q vss cparasitic c=4f
.ends det_pulse_gate
