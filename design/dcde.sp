* dcde: 5-bit delay element, inverter pair with a switched MOS capacitor bank

.subckt dcde in out c0 c1 c2 c3 c4 vdd vss

* code-bit buffers
XMa0n c0b c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMa0p c0b c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMb0n e0 c0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb0p e0 c0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMa1n c1b c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMa1p c1b c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMb1n e1 c1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb1p e1 c1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMa2n c2b c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMa2p c2b c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMb2n e2 c2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb2p e2 c2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMa3n c3b c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMa3p c3b c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMb3n e3 c3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb3p e3 c3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMa4n c4b c4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMa4p c4b c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* bit 4 drives 16 unit inverters, about 25 fF of gate
XMb4n e4 c4b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb4p e4 c4b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bank driver
* The 1u pull-down stays in saturation over most of the bank swing and sets part of
* the step, which makes the step at ss_hot about 1.45 times that at ff_cold. The rppd
* in series (about 1.1 kohm) keeps the rest of the time constant nearly fixed.
XM1n drive in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM1p drive in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XR1 drive bank vss rppd w=0.5u l=2u b=0

* capacitor bank
* Each unit is an NMOS capacitor on the bank whose channel is held at vss by a small
* inverter when selected and at vdd when not, so an unselected unit cannot invert.
* A series switch on the bank side is avoided because it passes no charge above
* vdd - vt, where the bank starts its fall.
* A 0.58u x 0.13u unit gives about 1.2 ps at ss_hot and 0.83 ps at ff_cold.
XMs0n u0 e0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMs0p u0 e0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMc0 u0 bank u0 vss sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
XMs1n u1 e1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMs1p u1 e1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2
XMc1 u1 bank u1 vss sg13_lv_nmos w=0.58u l=0.13u ng=1 m=2
XMs2n u2 e2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
XMs2p u2 e2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4
XMc2 u2 bank u2 vss sg13_lv_nmos w=0.58u l=0.13u ng=1 m=4
XMs3n u3 e3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8
XMs3p u3 e3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8
XMc3 u3 bank u3 vss sg13_lv_nmos w=0.58u l=0.13u ng=1 m=8
XMs4n u4 e4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16
XMs4p u4 e4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16
XMc4 u4 bank u4 vss sg13_lv_nmos w=0.58u l=0.13u ng=1 m=16

* output inverter
XM2n out bank vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM2p out bank vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends dcde
