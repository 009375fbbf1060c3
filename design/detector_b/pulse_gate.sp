* Pulse gate, q = mckd and sense and psi, in both polarities

.subckt chop_pulse_gate mckd sense psi qt qb vdd vss

* NAND3, 12 um stack, so that a pulse of about 100 ps at the gate comes out whole
* sense sits next to the output, so the opening edge finds the stack below it
* already discharged. The sense and psi pmos only restore qb after mckd has
* closed the pulse, so they are small and load sense less. The mckd pmos
* makes the closing edge and is as strong as the stack.
XMP1 qb mckd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XMP2 qb sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP3 qb psi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 qb sense n1 vss sg13_lv_nmos w=12u l=0.13u ng=1
XMN2 n1 mckd n2 vss sg13_lv_nmos w=12u l=0.13u ng=1
XMN3 n2 psi vss vss sg13_lv_nmos w=12u l=0.13u ng=1

* true copy for the source side, which the cascode drivers invert once more
XMP4 qt qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMN4 qt qb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XWt qt vss cparasitic c=4f
XWb qb vss cparasitic c=2f
.ends chop_pulse_gate
