* Control retiming on the four frame edges, cleared and stopped by pd

.subckt chop_retime fck fckq a1 an b1 bn cross rst stb sel2 sel3 sel4 pd
+ a1_r an_r b1_r bn_r cross_r crossb_r rst_r stb_r sel2_r sel3_r sel4_r vdd vss

* clock pairs, one for each edge
* pd holds every pair with its slave open and its master shut, so the flops
* stay cleared and no clock toggles in power-down.
Xcl pd clrb vdd vss det_inv wn=1u wp=2u
Xfr1 fck pd fr_b vdd vss det_nor2 wn=2u wp=8u
Xfr2 fr_b fr_i vdd vss det_inv wn=2u wp=4u
Xff1 fck clrb ff_i vdd vss det_nand2 wn=3u wp=3u
Xff2 ff_i ff_b vdd vss det_inv wn=1.5u wp=3u
Xqr1 fckq pd qr_b vdd vss det_nor2 wn=1u wp=4u
Xqr2 qr_b qr_i vdd vss det_inv wn=1u wp=2u
Xqf1 fckq clrb qf_i vdd vss det_nand2 wn=1u wp=1u
Xqf2 qf_i qf_b vdd vss det_inv wn=0.5u wp=1u
Xfp1 fck clrb fp_i vdd vss det_nand2 wn=2u wp=2u
Xfp2 fp_i fp_b vdd vss det_inv wn=1u wp=2u

* engine levels taken on fck falling for the fck-rising flops
* The engine moves its levels about 150 ps after fck rises, and at ss_hot the
* fck-rising clock pair reaches its flops about 280 ps after fck, so those flops
* took the new level a frame early. Each takes a copy held since fck fell.
Xpan an fp_b fp_i clrb an_h vdd vss chop_dffr
Xpbn bn fp_b fp_i clrb bn_h vdd vss chop_dffr
Xpc0 cross fp_b fp_i clrb cross_h vdd vss chop_dffr
Xpsr stb fp_b fp_i clrb stb_h vdd vss chop_dffr
Xpf2 sel2 fp_b fp_i clrb sel2_h vdd vss chop_dffr
Xpf3 sel3 fp_b fp_i clrb sel3_h vdd vss chop_dffr
Xpf4 sel4 fp_b fp_i clrb sel4_h vdd vss chop_dffr

* selects of the two pulse gates
Xa1 a1 ff_b ff_i clrb a1_r vdd vss chop_dffr
Xan an_h fr_b fr_i clrb an_r vdd vss chop_dffr
Xb1 b1 ff_b ff_i clrb b1_r vdd vss chop_dffr
Xbn bn_h fr_b fr_i clrb bn_r vdd vss chop_dffr

* crossing, turned two slots before slot n of frame 3 and back in frame 7
* The chain taps c0, c1 and c2 follow cross on fck rising, fckq rising and fck
* falling, and the channel picks the tap that settles a slot clear of both
* its last straight and its first crossed pulse.
Xc0 cross_h fr_b fr_i clrb c0 vdd vss chop_dffr
Xc1 c0 qr_b qr_i clrb c1 vdd vss chop_dffr
Xc2 c1 ff_b ff_i clrb c2 vdd vss chop_dffr
Xk2 sel2_r c0 t2b vdd vss det_nand2 wn=1u wp=1u
Xk3 sel3_r c1 t3b vdd vss det_nand2 wn=1u wp=1u
Xk4 c2 c2b vdd vss det_inv wn=0.5u wp=1u
Xk5 t2b t3b c2b cross_r vdd vss chop_nand3 wn=3u wp=3u
Xk6 cross_r crossb_r vdd vss det_inv wn=2u wp=4u

* reset of Cs_a and Cs_b, on at fckq falling in the strobe frame and off at
* fck falling in the reset frame
Xrs rst qf_b qf_i clrb rst_s vdd vss chop_dffr
Xrf rst ff_b ff_i clrb rst_f vdd vss chop_dffr
Xr1 rst_s rst_f rstb_r vdd vss det_nand2 wn=1u wp=1u
Xr2 rstb_r rst_r vdd vss det_inv wn=1u wp=2u

* strobe, on at fckq rising in the strobe frame and off at the next fck rising
Xss stb qr_b qr_i clrb stb_s vdd vss chop_dffr
Xsr stb_h fr_b fr_i clrb stb_f vdd vss chop_dffr
Xs1 stb_f stb_fb vdd vss det_inv wn=0.5u wp=1u
Xs2 stb_s stb_fb stbb_r vdd vss det_nand2 wn=1u wp=1u
Xs3 stbb_r stb_r vdd vss det_inv wn=1u wp=2u

* channel, changed at a decision boundary only
Xf2 sel2_h fr_b fr_i clrb sel2_r vdd vss chop_dffr
Xf3 sel3_h fr_b fr_i clrb sel3_r vdd vss chop_dffr
Xf4 sel4_h fr_b fr_i clrb sel4_r vdd vss chop_dffr
.ends chop_retime

.subckt chop_nand3 a b c out vdd vss wn=1u wp=1u
XMPA out a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB out b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPC out c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMNA out a m1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNC m2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends chop_nand3
