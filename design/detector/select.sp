* Pulse select onto the two pump inputs

.subckt det_select q1 q2 q3 q4 int1 intn sel2 sel3 sel4 q1s qns vdd vss

* enables, static through a frame
* channel 1 has the same NAND and inverter as the others, with one input tied
* high, because the enables carry the kick of the pulse through the pass gates
* and a weaker driver on one path widens its pulse
* The NAND's series pull-down is 4 um, so an enable is on before the first pulse
* after fck: at ss_hot en1 rises 350 ps after fck and channel 1's pulse leaves its
* gate at 407 ps. With 2 um, and fck 35 ps later than now, en1 rose under that pulse
* in the first frame of a window and cut about a fifth of its charge.
Xn1 int1 vdd en1b vdd vss det_nand2 wn=4u wp=2u
Xn2 sel2 intn en2b vdd vss det_nand2 wn=4u wp=2u
Xn3 sel3 intn en3b vdd vss det_nand2 wn=4u wp=2u
Xn4 sel4 intn en4b vdd vss det_nand2 wn=4u wp=2u
Xi1 en1b en1 vdd vss det_inv wn=1u wp=2u
Xi2 en2b en2 vdd vss det_inv wn=1u wp=2u
Xi3 en3b en3 vdd vss det_inv wn=1u wp=2u
Xi4 en4b en4 vdd vss det_inv wn=1u wp=2u
Xh1 int1 hold1 vdd vss det_inv
Xhn intn holdn vdd vss det_inv

* pass gates, 3 um and 6 um so that q1s and qns rise in about 30 ps
* channel 1 has two dummies held off, so q1s carries the same load as qns
Xt1 q1 q1s en1 en1b vdd vss det_tg wn=3u wp=6u
Xd1 vss q1s vss vdd vdd vss det_tg wn=3u wp=6u
Xd2 vss q1s vss vdd vdd vss det_tg wn=3u wp=6u
Xt2 q2 qns en2 en2b vdd vss det_tg wn=3u wp=6u
Xt3 q3 qns en3 en3b vdd vss det_tg wn=3u wp=6u
Xt4 q4 qns en4 en4b vdd vss det_tg wn=3u wp=6u

* hold the pump inputs low in frames without a pulse
XMc1 q1s hold1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcn qns holdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* wiring to the steering
XW1 q1s vss cparasitic c=4f
XWn qns vss cparasitic c=4f
.ends det_select
