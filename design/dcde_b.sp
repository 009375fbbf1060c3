* dcde_b: 5-bit delay element, sized for channel matching

.subckt dcde_b in out c0 c1 c2 c3 c4 vdd vss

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
* The pull-down sets part of the bank current together with the series rhigh
* (about 1.7 kohm at tt, losing 2300 ppm/K), and the two temperature slopes cancel,
* so ss_cold and ss_hot give the same step. The pull-down is 2 by 0.26 um, four
* times the area of a minimum device, because its threshold set 1.6 ps of a
* channel's delay spread at 1 by 0.13 um. rhigh has 5 % sheet mismatch over 1 um2
* and is drawn 4 by 5.2 um, which leaves it about 0.6 ps at code 16.
XM1n drive in vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XM1p drive in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XR1 drive bank vss rhigh w=4u l=5.2u b=0

* capacitor bank
* Each unit is an NMOS capacitor on the bank whose channel is held at vss by a small
* inverter when selected and at vdd when not, so an unselected unit cannot invert.
* A series switch on the bank side is avoided because it passes no charge above
* vdd - vt, where the bank starts its fall.
* A 0.15u x 0.345u unit gives 1.33 to 1.38 ps at the slow corners with the stronger
* pull-down. Units of 0.13 um length carried about as much fixed overlap as switched
* charge, and that fixed part put about 180 ps of delay at code 0 into the phase
* latency at ss_hot.
XMs0n u0 e0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMs0p u0 e0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMc0 u0 bank u0 vss sg13_lv_nmos w=0.15u l=0.345u ng=1 m=1
XMs1n u1 e1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMs1p u1 e1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2
XMc1 u1 bank u1 vss sg13_lv_nmos w=0.15u l=0.345u ng=1 m=2
XMs2n u2 e2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
XMs2p u2 e2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4
XMc2 u2 bank u2 vss sg13_lv_nmos w=0.15u l=0.345u ng=1 m=4
XMs3n u3 e3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8
XMs3p u3 e3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8
XMc3 u3 bank u3 vss sg13_lv_nmos w=0.15u l=0.345u ng=1 m=8
XMs4n u4 e4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16
XMs4p u4 e4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16
* Bit 4 draws its 16 units one by one, because copies made with m share one width
* and length draw, and 4 nm on the 0.15 um unit moved a channel's delay at code 16
* by about 0.8 ps.
XMc4a u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4b u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4c u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4d u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4e u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4f u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4g u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4h u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4i u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4j u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4k u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4l u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4m u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4n u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4o u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1
XMc4p u4 bank u4 vss sg13_lv_nmos w=0.15u l=0.345u ng=1

* output inverter
* The pull-up makes the rising edge on a slow bank, so its current sets much of the
* channel's spread. It is 0.2 um long, where length mismatch moves its current by
* about 0.9 % against 2.2 % at 0.13 um. The small pull-down lets it turn out on early
* along the bank fall, which keeps the latency under its 200 ps.
XM2n out bank vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM2p out bank vdd vdd sg13_lv_pmos w=4.6u l=0.2u ng=1

.ends dcde_b
