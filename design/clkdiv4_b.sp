* clkdiv4_b: divide-by-4 phase generator with the revised mckd, psi, fck and fckq replicas

* static differential latch, open while en is high
.subckt clkdiv4_b_latch d db q qb en enb rst rstb vdd vss won=0.4u wop=0.8u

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
XMon1 qb x vss vss sg13_lv_nmos w=won l=0.13u ng=1
XMop1 qb x vdd vdd sg13_lv_pmos w=wop l=0.13u ng=1
XMon2 q xb vss vss sg13_lv_nmos w=won l=0.13u ng=1
XMop2 q xb vdd vdd sg13_lv_pmos w=wop l=0.13u ng=1
.ends clkdiv4_b_latch

.subckt clkdiv4_b_inv in out vdd vss wn=0.4u wp=0.8u l=0.13u
XMn out in vss vss sg13_lv_nmos w=wn l=l ng=1
XMp out in vdd vdd sg13_lv_pmos w=wp l=l ng=1
.ends clkdiv4_b_inv

* phase retimer, a clocked-inverter latch open while clk is high, with its buffer
* The rising phase edge is set by clk through the NMOS of the transmission gate, whose
* source e already sits at vss, so each channel's edge comes from the shared clock and
* not from a slow latch node. ph follows d.
.subckt clkdiv4_b_retime d ph clk clkb setb reset vdd vss

* input inverter and transmission gate
* The PMOS side is wide because the falling phase must reach the masters through
* their pass gates before the next clk rise at ss_cold.
XMdn e d vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMdp e d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMcn y clk e vss sg13_lv_nmos w=2u l=0.13u ng=1
XMcp y clkb e vdd sg13_lv_pmos w=3u l=0.13u ng=1

* reset, one device active and one idle per retimer
XMsp y setb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrn y reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* keeper, a clocked inverter from ph that holds y while clk is low
* It lets go as clk rises, so it neither fights the phase edge nor adds its
* mismatch to it.
XMkn1 keep_n ph vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMkn2 y clkb keep_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMkp1 keep_p ph vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMkp2 y clk keep_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* phase buffer
* The pull-up makes the rising phase edge, so it is 0.2 um long to cut its length
* mismatch to about 0.9 % of its current.
XMbn ph y vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMbp ph y vdd vdd sg13_lv_pmos w=3.6u l=0.2u ng=1
.ends clkdiv4_b_retime

* replica chain of a master output, with the mckd delay so that it follows the mckd
* fall over the corners; out has the polarity of the master output behind the tap
.subckt clkdiv4_b_chain tap out vdd vss lslow=0.13u
Xdelay tap delayed vdd vss mckd_delay
Xlate1 delayed late1 vdd vss clkdiv4_b_inv wn=1u wp=2u
Xlate2 late1 late2 vdd vss clkdiv4_b_inv wn=1u wp=2u
Xslow late2 out vdd vss clkdiv4_b_inv wn=0.3u wp=0.6u l=lslow
.ends clkdiv4_b_chain

.subckt clkdiv4_b_psi rep psi vdd vss
* The long first stage adds delay that spreads less over the corners than small
* gates do, which moves the falls later at ff_cold at little cost at ss_cold.
Xdelay1 rep delay1 vdd vss clkdiv4_b_inv wn=0.3u wp=0.6u l=0.3u
Xdelay2 delay1 delay2 vdd vss clkdiv4_b_inv wn=0.3u wp=0.6u
Xpsi delay2 psi vdd vss clkdiv4_b_inv wn=0.5u wp=1u
.ends clkdiv4_b_psi

.subckt clkdiv4_b mck rstb ph1 ph2 ph3 ph4 psi1 psi2 psi3 psi4 mckd fck fckq vdd vss

* clock gate
* rstb low holds mck_b high, so the retimers hold and the masters stay open while
* the retimers are reset.
XMgn1 mck_b mck gate_mid vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMgn2 gate_mid rstb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMgp1 mck_b mck vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMgp2 mck_b rstb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
Xrst rstb rst vdd vss clkdiv4_b_inv

* clock drivers
Xclk mck_b clk vdd vss clkdiv4_b_inv wn=2u wp=4u
Xclkb clk clkb vdd vss clkdiv4_b_inv wn=1.2u wp=2.4u
Xwire_clk clk vss cparasitic c=5f
Xwire_clkb clkb vss cparasitic c=5f

* Johnson counter, D_A = /B and D_B = A
* The retimers are the slaves. The masters open on mck_b, a stage ahead of clk.
Xmaster_a ph4 ph2 ma ma_b mck_b clk vss vdd vdd vss clkdiv4_b_latch won=0.8u wop=1.6u
Xmaster_b ph1 ph3 mb mb_b mck_b clk vss vdd vdd vss clkdiv4_b_latch won=0.8u wop=1.6u
Xretime1 ma ph1 clk clkb rstb vss vdd vss clkdiv4_b_retime
Xretime2 mb ph2 clk clkb rstb vss vdd vss clkdiv4_b_retime
Xretime3 ma_b ph3 clk clkb vdd rst vdd vss clkdiv4_b_retime
Xretime4 mb_b ph4 clk clkb vdd rst vdd vss clkdiv4_b_retime

* mckd replica retimer
* y_rep falls through the same transmission gate from a low e_rep on every clk
* rise and is pulled up again while clk is low. Idle devices give y_rep and mckd_in
* the junctions and gates that y and ph carry in a retimer, and it has the same
* keeper.
XMrdn e_rep vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrdp e_rep vdd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMrcn y_rep clk e_rep vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrcp y_rep clkb e_rep vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMrup y_rep clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMrsp y_rep vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrrn y_rep vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMrkn1 keep_n_rep mckd_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrkn2 y_rep clkb keep_n_rep vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrkp1 keep_p_rep mckd_in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrkp2 y_rep clk keep_p_rep vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrbn mckd_in y_rep vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMrbp mckd_in y_rep vdd vdd sg13_lv_pmos w=3.6u l=0.2u ng=1
XMrgn1 vss mckd_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrgp1 vdd mckd_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMrln1 mckd_in vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrlp1 mckd_in vdd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1

* mckd path, a channel with a fixed delay in place of its delay element
Xwire_mckd mckd_in vss cparasitic c=5f
Xmckd_delay mckd_in mckd_delayed vdd vss mckd_delay
Xmckd_driver mckd_delayed mckd_route vdd vss phase_driver
Xmckd_route mckd_route mckd vdd vss route_replica

* master taps
* Every master output drives two taps, so the four stay equally loaded.
Xtap_ma ma tap_ma vdd vss clkdiv4_b_inv wn=0.3u wp=0.6u
Xtap_ma_b ma_b tap_ma_b vdd vss clkdiv4_b_inv wn=0.3u wp=0.6u
Xtap_mb mb tap_mb vdd vss clkdiv4_b_inv wn=0.3u wp=0.6u
Xtap_mb_b mb_b tap_mb_b vdd vss clkdiv4_b_inv wn=0.3u wp=0.6u
Xtap_fck ma tap_fck vdd vss clkdiv4_b_inv wn=0.3u wp=0.6u
Xtap_fckq mb tap_fckq vdd vss clkdiv4_b_inv wn=0.3u wp=0.6u
Xtap_idle_a ma_b tap_idle_a vdd vss clkdiv4_b_inv wn=0.3u wp=0.6u
Xtap_idle_b mb_b tap_idle_b vdd vss clkdiv4_b_inv wn=0.3u wp=0.6u

* psi replicas, one chain for each master output
* Each psi falls on a rising master output through the same chain, so all four
* falls see the same edges. With psi1 and psi4 taken from an inverted copy of the
* psi2 and psi3 chains, their falls came about 100 ps later at ss_cold.
Xchain_ma tap_ma rep_ma vdd vss clkdiv4_b_chain
Xchain_ma_b tap_ma_b rep_ma_b vdd vss clkdiv4_b_chain
Xchain_mb tap_mb rep_mb vdd vss clkdiv4_b_chain
Xchain_mb_b tap_mb_b rep_mb_b vdd vss clkdiv4_b_chain
Xpsi1 rep_mb psi1 vdd vss clkdiv4_b_psi
Xpsi2 rep_ma_b psi2 vdd vss clkdiv4_b_psi
Xpsi3 rep_mb_b psi3 vdd vss clkdiv4_b_psi
Xpsi4 rep_ma psi4 vdd vss clkdiv4_b_psi

* fck and fckq, the mA and mB replicas
* Their own chains end in a long stage and a small one ahead of the buffer, so that
* fck rises at least 40 ps after the closing mckd fall of slot 4 at ff_cold and
* still before the next mckd rise at ss_cold.
Xchain_fck tap_fck rep_fck vdd vss clkdiv4_b_chain lslow=0.3u
Xchain_fckq tap_fckq rep_fckq vdd vss clkdiv4_b_chain lslow=0.3u
Xfck_delay rep_fck fck_delay vdd vss clkdiv4_b_inv wn=0.3u wp=0.6u
Xfckq_delay rep_fckq fckq_delay vdd vss clkdiv4_b_inv wn=0.3u wp=0.6u

* fck and fckq buffers
* Each line carries up to eight flop clocks, the engine input and 20 fF of wire,
* about 80 fF with the buffer's own drains. The slow edge of the delay stage must be
* sharpened too, so the buffer has three stages tapering by about three. A two-stage
* buffer left a 96 ps fck rise at ss_hot, which lets the flops on fck race the
* engine outputs.
Xfck_drive1 fck_delay fck_drive1 vdd vss clkdiv4_b_inv wn=1u wp=2u
Xfck_drive2 fck_drive1 fck_drive2 vdd vss clkdiv4_b_inv wn=3u wp=6u
Xfck fck_drive2 fck vdd vss clkdiv4_b_inv wn=10u wp=20u
Xfckq_drive1 fckq_delay fckq_drive1 vdd vss clkdiv4_b_inv wn=1u wp=2u
Xfckq_drive2 fckq_drive1 fckq_drive2 vdd vss clkdiv4_b_inv wn=3u wp=6u
Xfckq fckq_drive2 fckq vdd vss clkdiv4_b_inv wn=10u wp=20u
.ends clkdiv4_b
