* clkdiv4: divide-by-4 phase generator with mckd, psi and fck replicas

* static differential latch, open while en is high
.subckt clkdiv4_latch d db q qb en enb rst rstb vdd vss

* pass gates
XMpn1 x en d vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMpp1 x enb d vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XMpn2 xb en db vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMpp2 xb enb db vdd sg13_lv_pmos w=0.4u l=0.13u ng=1

* reset to q = 0
* Each side carries one active and one idle device of the pass-gate sizes, so x and
* xb see the same junctions and the edges from x and from xb stay matched.
XMrn x rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrpi x vdd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XMrp xb rstb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XMrni xb vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* keeper, weak against the pass gates
XMkn1 xb x vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1
XMkp1 xb x vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XMkn2 x xb vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1
XMkp2 x xb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1

* outputs
XMon1 qb x vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMop1 qb x vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMon2 q xb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMop2 q xb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends clkdiv4_latch

.subckt clkdiv4_inv in out vdd vss wn=0.4u wp=0.8u l=0.13u
XMn out in vss vss sg13_lv_nmos w=wn l=l ng=1
XMp out in vdd vdd sg13_lv_pmos w=wp l=l ng=1
.ends clkdiv4_inv

.subckt clkdiv4 mck rstb ph1 ph2 ph3 ph4 psi1 psi2 psi3 psi4 mckd fck vdd vss

* clock gate
* rstb low holds mck_b high, so the slaves are closed and the masters open while
* the slaves are reset. The pull-up is sized so that clk keeps the MCK duty cycle
* within about 10 ps at tt and at ss_cold.
XMgn1 mck_b mck gate_mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMgn2 gate_mid rstb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMgp1 mck_b mck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMgp2 mck_b rstb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
Xrst rstb rst vdd vss clkdiv4_inv

* clock drivers
Xclk mck_b clk vdd vss clkdiv4_inv wn=0.8u wp=1.6u
Xclkb clk clkb vdd vss clkdiv4_inv wn=0.8u wp=1.6u
Xwire_clk clk vss cparasitic c=5f
Xwire_clkb clkb vss cparasitic c=5f

* Johnson counter, D_A = /B and D_B = A
* The masters open on mck_b, a stage ahead of clkb. With clkb their outputs settled
* only 35 ps before the next slave edge at ss_cold.
Xmaster_a b_b b ma ma_b mck_b clk vss vdd vdd vss clkdiv4_latch
Xslave_a ma ma_b a a_b clk clkb rst rstb vdd vss clkdiv4_latch
Xmaster_b a a_b mb mb_b mck_b clk vss vdd vdd vss clkdiv4_latch
Xslave_b mb mb_b b b_b clk clkb rst rstb vdd vss clkdiv4_latch

* phase buffers, one inverter from a symmetric latch output each
* The dcde delay at ss depends strongly on its input edge, so these are sized for
* a sharp edge into it, and the mckd replica buffer is the same.
Xph1 a_b ph1 vdd vss clkdiv4_inv wn=1.2u wp=2.4u
Xph2 b_b ph2 vdd vss clkdiv4_inv wn=1.2u wp=2.4u
Xph3 a ph3 vdd vss clkdiv4_inv wn=1.2u wp=2.4u
Xph4 b ph4 vdd vss clkdiv4_inv wn=1.2u wp=2.4u

* mckd replica latch
* A slave latch whose inputs swap with the clock, so rep rises on every rising clk edge
* the way a slave x node does. Each pass gate has its own source inverter, as each
* slave input has its own master output.
Xsource_high1 vss high1 vdd vss clkdiv4_inv
Xsource_high2 vss high2 vdd vss clkdiv4_inv
Xsource_low1 vdd low1 vdd vss clkdiv4_inv
Xsource_low2 vdd low2 vdd vss clkdiv4_inv
XMrn1 rep clk high1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp1 rep clkb high1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XMrn2 rep clkb low1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp2 rep clk low1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XMrn3 rep_b clk low2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp3 rep_b clkb low2 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XMrn4 rep_b clkb high2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp4 rep_b clk high2 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XMrkn1 rep_b rep vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1
XMrkp1 rep_b rep vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XMrkn2 rep rep_b vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1
XMrkp2 rep rep_b vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xrep_qb rep rep_qb vdd vss clkdiv4_inv
Xrep_q rep_b rep_q vdd vss clkdiv4_inv

* junctions of the master pass gate that a slave output drives
XMrln1 rep_qb vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrlp1 rep_qb vdd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XMrln2 rep_q vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrlp2 rep_q vdd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1

* mckd path, a channel with a fixed load in place of its delay element's bank
* The route replica copies the channel's wire, gate driver, switch gate and sense
* line, so the latency from mckd to a sense line is the delay element's bank delay
* at the channel's code less dcde_replica's: 32.5 to 100 ps at code 16 over the
* corners (clkdiv4 bench). A delay element at code 16 here, with no route copy, left
* the route in the latency, 207 ps with typical transistors at 1.08 V and 85 C
* against 303 ps of mckd high, and no pulse reached the pump.
Xmckd_buffer rep_qb mckd_in vdd vss clkdiv4_inv wn=1.2u wp=2.4u
Xwire_mckd mckd_in vss cparasitic c=5f
Xmckd_delay mckd_in mckd_delayed vdd vss dcde_replica
Xmckd_driver mckd_delayed mckd_route vdd vss phase_driver
Xmckd_route mckd_route mckd vdd vss route_replica

* master taps, one on every master output
Xtap_a ma_b tap_a vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xtap_a_b ma tap_a_b vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xtap_b mb_b tap_b vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xtap_b_b mb tap_b_b vdd vss clkdiv4_inv wn=0.3u wp=0.6u

* psi replicas
* Each psi has its own chain from the master output that rises where that psi
* falls, so every psi fall passes the same edge of the same stages with the same
* load. With one chain a master and an inverter for the complement, psi4 fell
* 20 ps ahead of psi1 in the macro at tt, cut into the closing edge of Q_4 and
* moved channel 4's decision by about 17 mV.
Xpsi_delay1 tap_b_b rep1 vss vss vss vss vdd vdd vss dcde
Xpsi_delay2 tap_a rep2 vss vss vss vss vdd vdd vss dcde
Xpsi_delay3 tap_b rep3 vss vss vss vss vdd vdd vss dcde
Xpsi_delay4 tap_a_b rep4 vss vss vss vss vdd vdd vss dcde
Xslow1 rep1 rep1_b vdd vss clkdiv4_inv wn=0.3u wp=0.6u l=0.3u
Xslow2 rep2 rep2_b vdd vss clkdiv4_inv wn=0.3u wp=0.6u l=0.3u
Xslow3 rep3 rep3_b vdd vss clkdiv4_inv wn=0.3u wp=0.6u l=0.3u
Xslow4 rep4 rep4_b vdd vss clkdiv4_inv wn=0.3u wp=0.6u l=0.3u

* psi drivers
* The long middle stage and the two after it put every psi fall 47 ps (tt at 1.32 V
* and -40 C) to 207 ps (ss_hot) after the mckd fall of its slot, past the pulse
* gate's closing edge, and 101 ps or more ahead of the next mckd rise (clkdiv4 bench).
Xpsi_in1 rep1_b psi1_a vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xpsi_in2 rep2_b psi2_a vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xpsi_in3 rep3_b psi3_a vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xpsi_in4 rep4_b psi4_a vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xpsi_mid1 psi1_a psi1_b vdd vss clkdiv4_inv wn=0.3u wp=0.6u l=0.35u
Xpsi_mid2 psi2_a psi2_b vdd vss clkdiv4_inv wn=0.3u wp=0.6u l=0.35u
Xpsi_mid3 psi3_a psi3_b vdd vss clkdiv4_inv wn=0.3u wp=0.6u l=0.35u
Xpsi_mid4 psi4_a psi4_b vdd vss clkdiv4_inv wn=0.3u wp=0.6u l=0.35u
Xpsi_late1 psi1_b psi1_c vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xpsi_later1 psi1_c psi1_d vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xpsi1 psi1_d psi1 vdd vss clkdiv4_inv wn=0.5u wp=1u
Xpsi_late2 psi2_b psi2_c vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xpsi_later2 psi2_c psi2_d vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xpsi2 psi2_d psi2 vdd vss clkdiv4_inv wn=0.5u wp=1u
Xpsi_late3 psi3_b psi3_c vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xpsi_later3 psi3_c psi3_d vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xpsi3 psi3_d psi3 vdd vss clkdiv4_inv wn=0.5u wp=1u
Xpsi_late4 psi4_b psi4_c vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xpsi_later4 psi4_c psi4_d vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xpsi4 psi4_d psi4 vdd vss clkdiv4_inv wn=0.5u wp=1u

* frame clock, the mA copy, buffered from the psi4 chain
* The other chains carry the same first stage and its load, so the fck load
* reaches no chain's slow node. Four stages after it, tapering into a 5 um buffer,
* put the fck rise 28 ps (tt at 1.32 V and -40 C) to 167 ps (ss_cold) after the
* closing mckd fall of slot 4 (clkdiv4 bench). The detector's retimed enables then
* settle before channel 1's pulse at the slow corners, whose sense edge comes about
* 280 ps after fck there; with fck 200 ps or more after that fall, the enable rose
* under the first pulse of a window. Straight from the first stage fck rose 4 ps
* after the fall at tt.
Xfck_in rep4_b fck_a vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xfck_mid fck_a fck_b vdd vss clkdiv4_inv wn=0.3u wp=0.6u l=0.22u
Xfck_pre fck_b fck_c vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xfck_late fck_c fck_d vdd vss clkdiv4_inv wn=0.6u wp=1.2u
Xfck_later fck_d fck_e vdd vss clkdiv4_inv wn=1.5u wp=3u
Xfck fck_e fck vdd vss clkdiv4_inv wn=5u wp=10u
Xspare_in1 rep1_b spare1 vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xspare_in2 rep2_b spare2 vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xspare_in3 rep3_b spare3 vdd vss clkdiv4_inv wn=0.3u wp=0.6u
Xspare1 spare1 spare_out1 vdd vss clkdiv4_inv wn=0.3u wp=0.6u l=0.22u
Xspare2 spare2 spare_out2 vdd vss clkdiv4_inv wn=0.3u wp=0.6u l=0.22u
Xspare3 spare3 spare_out3 vdd vss clkdiv4_inv wn=0.3u wp=0.6u l=0.22u
.ends clkdiv4
