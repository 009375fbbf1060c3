clkdiv4 testbench

.include $ROOT/benches/route.sp

* supplies, the divider on its own rail for the power figure
Vdivider vdd_divider 0 {vdd}
Vloads vdd 0 {vdd}

* MCK at 1.6 GHz, 30 ps edges through 100 ohm and two inverters
Vmck mck_source 0 pulse(0 {vdd} 0.2n 30p 30p 282.5p 625p)
Rmck mck_source mck_in 100
Xmck_in1 mck_in mck_mid vdd 0 bench_inv wn=2u wp=4u
Xmck_in2 mck_mid mck vdd 0 bench_inv wn=2u wp=4u

* reset released in the low half of MCK
Vrstb rstb_source 0 pwl(0 0 2.45n 0 2.48n {vdd})
Rrstb rstb_source rstb 1k

Xdivider mck rstb ph1 ph2 ph3 ph4 psi1 psi2 psi3 psi4 mckd fck vdd_divider 0 clkdiv4

* phase loads, a delay element at code 16 and its wire
Xwire1 ph1 0 cparasitic c=5f
Xwire2 ph2 0 cparasitic c=5f
Xwire3 ph3 0 cparasitic c=5f
Xwire4 ph4 0 cparasitic c=5f
Xdelay1 ph1 delayed1 0 0 0 0 vdd vdd 0 dcde
Xdelay2 ph2 delayed2 0 0 0 0 vdd vdd 0 dcde
Xdelay3 ph3 delayed3 0 0 0 0 vdd vdd 0 dcde
Xdelay4 ph4 delayed4 0 0 0 0 vdd vdd 0 dcde

* channel 1 at zero route skew, its sense line on a pulse gate, for the latency L(16, 0)
Xdriver1 delayed1 out1 vdd 0 phase_driver
Xroute1 out1 gate1 sense1 vdd 0 route skew=0
Xgate_sense1 sense1 vdd 0 pulse_gate

* detector loads
Xgates_mckd mckd vdd 0 pulse_gates
Xgate_psi1 psi1 vdd 0 pulse_gate
Xgate_psi2 psi2 vdd 0 pulse_gate
Xgate_psi3 psi3 vdd 0 pulse_gate
Xgate_psi4 psi4 vdd 0 pulse_gate
Xwire_psi1 psi1 0 cparasitic c=10f
Xwire_psi2 psi2 0 cparasitic c=10f
Xwire_psi3 psi3 0 cparasitic c=10f
Xwire_psi4 psi4 0 cparasitic c=10f

* fck, eight flop clock inputs, the engine input and wire
Xflop1 fck flop1 vdd 0 bench_inv wn=1u wp=2u
Xflop2 fck flop2 vdd 0 bench_inv wn=1u wp=2u
Xflop3 fck flop3 vdd 0 bench_inv wn=1u wp=2u
Xflop4 fck flop4 vdd 0 bench_inv wn=1u wp=2u
Xflop5 fck flop5 vdd 0 bench_inv wn=1u wp=2u
Xflop6 fck flop6 vdd 0 bench_inv wn=1u wp=2u
Xflop7 fck flop7 vdd 0 bench_inv wn=1u wp=2u
Xflop8 fck flop8 vdd 0 bench_inv wn=1u wp=2u
Xengine fck engine vdd 0 bench_inv wn=0.5u wp=1u
Xwire_fck fck 0 cparasitic c=20f

.subckt bench_inv in out vdd vss wn=0.5u wp=1u
XMn out in vss vss sg13_lv_nmos w=wn l=0.13u ng=1
XMp out in vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1
.ends bench_inv

* one NAND3 input of the detector's pulse gate, its sizes, the other two inputs high
.subckt pulse_gate a vdd vss
XMn1 y a s1 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMn2 s1 vdd s2 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMn3 s2 vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMp1 y a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMp2 y vdd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMp3 y vdd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
.ends pulse_gate

* the four pulse gates on mckd and their wire
.subckt pulse_gates a vdd vss
X1 a vdd vss pulse_gate
X2 a vdd vss pulse_gate
X3 a vdd vss pulse_gate
X4 a vdd vss pulse_gate
Xwire a vss cparasitic c=20f
.ends pulse_gates

* Against a 2 ps print step, 4 ps moves the divider error by 0.001 ps and the margins
* by at most 0.3 ps.
.option method=gear reltol=1e-4
.save v(vdd) v(ph1) v(ph2) v(ph3) v(ph4) v(psi1) v(psi2) v(psi3) v(psi4) v(mckd) v(fck) v(sense1) i(Vdivider)
.tran 4p 9.2n

.control
run
let half = v(vdd)[0]/2

* reset state and the first phase after release
meas tran reset_a_v find v(ph1) at=2.4n
meas tran reset_b_v find v(ph2) at=2.4n
meas tran ph1_first when v(ph1)=half rise=1 td=2.45n
meas tran ph2_first when v(ph2)=half rise=1 td=2.45n
let ph1_lead_ps = (ph2_first-ph1_first)*1e12

* phase edges over the second frame after release
let frame = 5.2e-9
meas tran ph1_rise when v(ph1)=half rise=1 td=$&frame
let t = frame+0.625e-9
meas tran ph2_rise when v(ph2)=half rise=1 td=$&t
let t = frame+1.25e-9
meas tran ph3_rise when v(ph3)=half rise=1 td=$&t
let t = frame+1.875e-9
meas tran ph4_rise when v(ph4)=half rise=1 td=$&t
let t = frame+2.5e-9
meas tran ph1_next when v(ph1)=half rise=1 td=$&t
let error2 = abs(ph2_rise-ph1_rise-625e-12)
let error3 = abs(ph3_rise-ph1_rise-1250e-12)
let error4 = abs(ph4_rise-ph1_rise-1875e-12)
let error5 = abs(ph1_next-ph1_rise-2500e-12)
let divider_error_ps = 1e12*max(max(error2,error3),max(error4,error5))

* the mckd pulse of each slot is the first one after that slot's phase edge
meas tran mckd_rise1 when v(mckd)=half rise=1 td=$&ph1_rise
meas tran mckd_fall1 when v(mckd)=half fall=1 td=$&mckd_rise1
meas tran mckd_rise2 when v(mckd)=half rise=1 td=$&ph2_rise
meas tran mckd_fall2 when v(mckd)=half fall=1 td=$&mckd_rise2
meas tran mckd_rise3 when v(mckd)=half rise=1 td=$&ph3_rise
meas tran mckd_fall3 when v(mckd)=half fall=1 td=$&mckd_rise3
meas tran mckd_rise4 when v(mckd)=half rise=1 td=$&ph4_rise
meas tran mckd_fall4 when v(mckd)=half fall=1 td=$&mckd_rise4
meas tran mckd_rise5 when v(mckd)=half rise=1 td=$&mckd_fall4
let mckd_high_ps = (mckd_fall1-mckd_rise1)*1e12

* psi and fck against the mckd fall of their slot and the next mckd rise
meas tran psi1_fall when v(psi1)=half fall=1 td=$&ph1_rise
meas tran psi2_fall when v(psi2)=half fall=1 td=$&ph2_rise
meas tran psi3_fall when v(psi3)=half fall=1 td=$&ph3_rise
meas tran psi4_fall when v(psi4)=half fall=1 td=$&ph4_rise
meas tran fck_rise when v(fck)=half rise=1 td=$&ph4_rise
let margin1 = psi1_fall-mckd_fall1
let margin2 = psi2_fall-mckd_fall2
let margin3 = psi3_fall-mckd_fall3
let margin4 = psi4_fall-mckd_fall4
let psi_margin_ps = 1e12*min(min(margin1,margin2),min(margin3,margin4))
let clear1 = mckd_rise2-psi1_fall
let clear2 = mckd_rise3-psi2_fall
let clear3 = mckd_rise4-psi3_fall
let clear4 = mckd_rise5-psi4_fall
let psi_clear_ps = 1e12*min(min(clear1,clear2),min(clear3,clear4))
let fck_margin_ps = (fck_rise-mckd_fall4)*1e12
let fck_clear_ps = (mckd_rise5-fck_rise)*1e12

* latency from mckd to channel 1's sense line at code 16 and zero route skew
meas tran sense1_rise when v(sense1)=half rise=1 td=$&ph1_rise
let latency_ps = (sense1_rise-mckd_rise1)*1e12

* divider supply over one whole frame
let t = frame+2.5e-9
meas tran divider_current avg i(Vdivider) from=$&frame to=$&t
let power_mw = -divider_current*v(vdd)[0]*1e3

echo "ph1_lead_ps = $&ph1_lead_ps"
echo "divider_error_ps = $&divider_error_ps"
echo "mckd_high_ps = $&mckd_high_ps"
echo "psi_margin_ps = $&psi_margin_ps"
echo "psi_clear_ps = $&psi_clear_ps"
echo "fck_margin_ps = $&fck_margin_ps"
echo "fck_clear_ps = $&fck_clear_ps"
echo "latency_ps = $&latency_ps"
echo "power_mw = $&power_mw"
.endc

.end
