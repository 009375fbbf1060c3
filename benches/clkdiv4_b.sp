clkdiv4_b testbench, with channel delay elements, routes and the detector's inputs

.include $ROOT/benches/route.sp
.include $ROOT/benches/phase_loads.sp

* supplies, the divider on its own rail for the power figure
Vdivider vdd_divider 0 {vdd}
Vloads vdd 0 {vdd}

* MCK at 1.6 GHz, 30 ps edges through 100 ohm and two inverters
Vmck mck_source 0 pulse(0 {vdd} 0.2n 30p 30p 282.5p 625p)
Rmck mck_source mck_in 100
Xmck_in1 mck_in mck_mid vdd 0 phase_inv wn=2u wp=4u
Xmck_in2 mck_mid mck vdd 0 phase_inv wn=2u wp=4u

* reset released in the low half of MCK
Vrstb rstb_source 0 pwl(0 0 2.45n 0 2.48n {vdd})
Rrstb rstb_source rstb 1k

Xdivider mck rstb ph1 ph2 ph3 ph4 psi1 psi2 psi3 psi4 mckd fck fckq vdd_divider 0 clkdiv4_b

* channels
* Channel 1 sits at code 16 and zero route skew, where the detector's benches take
* their edges. Channels 2 and 4 give the earliest sense edge (code 0, skew -9) and
* channel 3 the latest (code 31, skew +9).
Xwire1 ph1 0 cparasitic c=5f
Xwire2 ph2 0 cparasitic c=5f
Xwire3 ph3 0 cparasitic c=5f
Xwire4 ph4 0 cparasitic c=5f
Xdelay1 ph1 delayed1 0 0 0 0 vdd vdd 0 dcde_b
Xdelay2 ph2 delayed2 0 0 0 0 0 vdd 0 dcde_b
Xdelay3 ph3 delayed3 vdd vdd vdd vdd vdd vdd 0 dcde_b
Xdelay4 ph4 delayed4 0 0 0 0 0 vdd 0 dcde_b
Xdriver1 delayed1 out1 vdd 0 phase_driver
Xdriver2 delayed2 out2 vdd 0 phase_driver
Xdriver3 delayed3 out3 vdd 0 phase_driver
Xdriver4 delayed4 out4 vdd 0 phase_driver
Xroute1 out1 gate1 sense1 vdd 0 route skew=0
Xroute2 out2 gate2 sense2 vdd 0 route skew=-9
Xroute3 out3 gate3 sense3 vdd 0 route skew=9
Xroute4 out4 gate4 sense4 vdd 0 route skew=-9
Xselect1 sense1 sense_g1 vdd 0 phase_sense_select
Xselect2 sense2 sense_g2 vdd 0 phase_sense_select
Xselect3 sense3 sense_g3 vdd 0 phase_sense_select
Xselect4 sense4 sense_g4 vdd 0 phase_sense_select

* pulse gates
* mckd passes its held-on pass gate and meets two gates, as in the detector. The
* gates of channels 2 and 3 only load their sense lines.
Xmckd_select mckd mckd_g vdd 0 phase_mckd_select
Xgate1 mckd_g sense_g1 psi1 q1 vdd 0 phase_pulse_gate
Xgate4 mckd_g sense_g4 psi4 q4 vdd 0 phase_pulse_gate
Xgate2 0 sense_g2 psi2 q2 vdd 0 phase_pulse_gate
Xgate3 0 sense_g3 psi3 q3 vdd 0 phase_pulse_gate

* psi lines, each with two select pass gates and the frame gate behind them
Xpsi_load1 psi1 vdd 0 phase_psi_load
Xpsi_load2 psi2 vdd 0 phase_psi_load
Xpsi_load3 psi3 vdd 0 phase_psi_load
Xpsi_load4 psi4 vdd 0 phase_psi_load

.subckt phase_psi_load psi vdd vss
XMon_n psi vdd line vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMon_p psi vss line vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMoff_n psi vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMoff_p psi vdd vss vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xframe_gate line line_b vdd vss phase_inv wn=1u wp=1u
Xwire psi vss cparasitic c=10f
.ends phase_psi_load

* fck, eight retiming flops, the engine input and wire
Xflop1 fck flop1 vdd 0 phase_inv wn=1u wp=2u
Xflop2 fck flop2 vdd 0 phase_inv wn=1u wp=2u
Xflop3 fck flop3 vdd 0 phase_inv wn=1u wp=2u
Xflop4 fck flop4 vdd 0 phase_inv wn=1u wp=2u
Xflop5 fck flop5 vdd 0 phase_inv wn=1u wp=2u
Xflop6 fck flop6 vdd 0 phase_inv wn=1u wp=2u
Xflop7 fck flop7 vdd 0 phase_inv wn=1u wp=2u
Xflop8 fck flop8 vdd 0 phase_inv wn=1u wp=2u
Xengine fck engine vdd 0 phase_inv wn=0.5u wp=1u
Xwire_fck fck 0 cparasitic c=20f

* fckq, four retiming flops and wire
Xflopq1 fckq flopq1 vdd 0 phase_inv wn=1u wp=2u
Xflopq2 fckq flopq2 vdd 0 phase_inv wn=1u wp=2u
Xflopq3 fckq flopq3 vdd 0 phase_inv wn=1u wp=2u
Xflopq4 fckq flopq4 vdd 0 phase_inv wn=1u wp=2u
Xwire_fckq fckq 0 cparasitic c=20f

* The pulse-gate stacks and the hold capacitors float at the operating point.
.option rshunt=1e12
.save v(vdd) v(mck) v(ph1) v(ph2) v(ph3) v(ph4) v(psi1) v(psi2) v(psi3) v(psi4) v(mckd_g) v(fck) v(fckq)
+ v(sense_g1) v(sense_g2) v(sense_g3) v(sense_g4) v(q1) v(q4) i(Vdivider)
.tran 4p 10.5n

.control
run
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = v(vdd)[0]*9/10
let slot = 625e-12

* reset state and the first phase after release
meas tran ph1_first when v(ph1)=half rise=1 td=2.45n
meas tran ph2_first when v(ph2)=half rise=1 td=2.45n
let ph1_lead_ps = (ph2_first-ph1_first)*1e12

* slot 1 of the second frame after release starts on the mck rise that launches ph1
meas tran ph1_rise when v(ph1)=half rise=1 td=5.2n
let t = ph1_rise-600e-12
meas tran mck_rise when v(mck)=half rise=1 td=$&t
let t0 = mck_rise
let t = t0+slot
meas tran ph2_rise when v(ph2)=half rise=1 td=$&t
let t = t0+2*slot
meas tran ph3_rise when v(ph3)=half rise=1 td=$&t
let t = t0+3*slot
meas tran ph4_rise when v(ph4)=half rise=1 td=$&t
let t = t0+4*slot
meas tran ph1_next when v(ph1)=half rise=1 td=$&t
let error2 = abs(ph2_rise-ph1_rise-slot)
let error3 = abs(ph3_rise-ph1_rise-2*slot)
let error4 = abs(ph4_rise-ph1_rise-3*slot)
let error5 = abs(ph1_next-ph1_rise-4*slot)
let divider_error_ps = error2
if error3 > divider_error_ps
  let divider_error_ps = error3
end
if error4 > divider_error_ps
  let divider_error_ps = error4
end
if error5 > divider_error_ps
  let divider_error_ps = error5
end
let divider_error_ps = divider_error_ps*1e12

* sense at the pulse gates, one rise a frame
meas tran sense1_rise when v(sense_g1)=half rise=1 td=$&t0
let t = t0+slot
meas tran sense2_rise when v(sense_g2)=half rise=1 td=$&t
let t = t0+2*slot
meas tran sense3_rise when v(sense_g3)=half rise=1 td=$&t
let t = t0+3*slot
meas tran sense4_rise when v(sense_g4)=half rise=1 td=$&t
meas tran sense1_fall when v(sense_g1)=half fall=1 td=$&sense1_rise
let t = sense1_rise-400e-12
meas tran sense1_rise_time trig v(sense_g1) val=$&low rise=1 td=$&t targ v(sense_g1) val=$&high rise=1 td=$&t
meas tran sense1_fall_time trig v(sense_g1) val=$&high fall=1 td=$&sense1_rise targ v(sense_g1) val=$&low fall=1 td=$&sense1_rise

* mckd at the pulse gates
* The mckd path lags mck by more than a slot at the slow corners, so the pulse of
* slot n is found from the sense edge of channel n. The latency stays within
* 300 ps either way at every code.
let t = sense1_rise-300e-12
meas tran mckd_rise1 when v(mckd_g)=half rise=1 td=$&t
meas tran mckd_fall1 when v(mckd_g)=half fall=1 td=$&mckd_rise1
meas tran mckd_rise2 when v(mckd_g)=half rise=1 td=$&mckd_fall1
meas tran mckd_fall2 when v(mckd_g)=half fall=1 td=$&mckd_rise2
meas tran mckd_rise3 when v(mckd_g)=half rise=1 td=$&mckd_fall2
meas tran mckd_fall3 when v(mckd_g)=half fall=1 td=$&mckd_rise3
meas tran mckd_rise4 when v(mckd_g)=half rise=1 td=$&mckd_fall3
meas tran mckd_fall4 when v(mckd_g)=half fall=1 td=$&mckd_rise4
meas tran mckd_rise5 when v(mckd_g)=half rise=1 td=$&mckd_fall4
* mckd and sense are slow RC lines, and mckd_g falls short of the rails at the slow
* corners, so their 10 to 90 % times are taken on the swing that they reach.
* The low level is taken over half a clock period before the rise, because the rise
* itself starts more than 100 ps before its 50 % point at the slow corners.
let t = mckd_rise1-312e-12
meas tran mckd_low_v min v(mckd_g) from=$&t to=$&mckd_rise1
let t = mckd_fall1+100e-12
meas tran mckd_high_v max v(mckd_g) from=$&mckd_rise1 to=$&t
let mckd_10 = mckd_low_v+(mckd_high_v-mckd_low_v)/10
let mckd_90 = mckd_low_v+(mckd_high_v-mckd_low_v)*9/10
let t = mckd_rise1-300e-12
meas tran mckd_rise_time trig v(mckd_g) val=$&mckd_10 rise=1 td=$&t targ v(mckd_g) val=$&mckd_90 rise=1 td=$&t
let t = mckd_fall1-300e-12
meas tran mckd_fall_time trig v(mckd_g) val=$&mckd_90 fall=1 td=$&t targ v(mckd_g) val=$&mckd_10 fall=1 td=$&t

* psi_n falls in the low half of slot n and rose two slots before
* A psi that falls under the mckd pulse still counts, so its margin shows negative.
meas tran psi1_fall when v(psi1)=half fall=1 td=$&mckd_rise1
meas tran psi2_fall when v(psi2)=half fall=1 td=$&mckd_rise2
meas tran psi3_fall when v(psi3)=half fall=1 td=$&mckd_rise3
meas tran psi4_fall when v(psi4)=half fall=1 td=$&mckd_rise4
let t = psi1_fall-2e-9
meas tran psi1_rise when v(psi1)=half rise=1 td=$&t
let t = psi2_fall-2e-9
meas tran psi2_rise when v(psi2)=half rise=1 td=$&t
let t = psi3_fall-2e-9
meas tran psi3_rise when v(psi3)=half rise=1 td=$&t
let t = psi4_fall-2e-9
meas tran psi4_rise when v(psi4)=half rise=1 td=$&t
let t = psi1_rise-400e-12
meas tran psi1_rise_time trig v(psi1) val=$&low rise=1 td=$&t targ v(psi1) val=$&high rise=1 td=$&t
let t = psi1_fall-400e-12
meas tran psi1_fall_time trig v(psi1) val=$&high fall=1 td=$&t targ v(psi1) val=$&low fall=1 td=$&t

* fckq rises in slot 1 and falls in slot 3, fck falls in slot 2 and rises in slot 4
meas tran fckq_rise when v(fckq)=half rise=1 td=$&mckd_rise1
meas tran fck_fall when v(fck)=half fall=1 td=$&mckd_rise2
meas tran fckq_fall when v(fckq)=half fall=1 td=$&mckd_rise3
meas tran fck_rise when v(fck)=half rise=1 td=$&mckd_rise4
let t = fckq_rise-400e-12
meas tran fckq_rise_time trig v(fckq) val=$&low rise=1 td=$&t targ v(fckq) val=$&high rise=1 td=$&t
let t = fckq_fall-400e-12
meas tran fckq_fall_time trig v(fckq) val=$&high fall=1 td=$&t targ v(fckq) val=$&low fall=1 td=$&t
let t = fck_fall-400e-12
meas tran fck_fall_time trig v(fck) val=$&high fall=1 td=$&t targ v(fck) val=$&low fall=1 td=$&t
let t = fck_rise-400e-12
meas tran fck_rise_time trig v(fck) val=$&low rise=1 td=$&t targ v(fck) val=$&high rise=1 td=$&t

* Q_1 and Q_4 at the gate outputs
let t = mckd_rise1-300e-12
meas tran q1_rise when v(q1)=half rise=1 td=$&t
meas tran q1_fall when v(q1)=half fall=1 td=$&q1_rise
let t = mckd_rise4-300e-12
meas tran q4_rise when v(q4)=half rise=1 td=$&t
meas tran q4_fall when v(q4)=half fall=1 td=$&q4_rise

* latencies
let latency_code16_zero_ps = (sense1_rise-mckd_rise1)*1e12
let latency_code0_early_ps = (sense2_rise-mckd_rise2)*1e12
let latency_code31_late_ps = (sense3_rise-mckd_rise3)*1e12
let latency_code0_early4_ps = (sense4_rise-mckd_rise4)*1e12
let gate_pulse1_ps = (q1_fall-q1_rise)*1e12
let gate_pulse4_ps = (q4_fall-q4_rise)*1e12

* margins against 40 ps, positive when met
let psi_lead1_margin_ps = (sense1_rise-psi1_rise)*1e12-40
let psi_lead2_margin_ps = (sense2_rise-psi2_rise)*1e12-40
let psi_lead3_margin_ps = (sense3_rise-psi3_rise)*1e12-40
let psi_lead4_margin_ps = (sense4_rise-psi4_rise)*1e12-40
let psi_close1_margin_ps = (psi1_fall-mckd_fall1)*1e12-40
let psi_close2_margin_ps = (psi2_fall-mckd_fall2)*1e12-40
let psi_close3_margin_ps = (psi3_fall-mckd_fall3)*1e12-40
let psi_close4_margin_ps = (psi4_fall-mckd_fall4)*1e12-40
let psi_clear1_margin_ps = (mckd_rise2-psi1_fall)*1e12-40
let psi_clear2_margin_ps = (mckd_rise3-psi2_fall)*1e12-40
let psi_clear3_margin_ps = (mckd_rise4-psi3_fall)*1e12-40
let psi_clear4_margin_ps = (mckd_rise5-psi4_fall)*1e12-40
let fck_margin_ps = (fck_rise-mckd_fall4)*1e12-40
let fck_gate_margin_ps = (fck_rise-q4_fall)*1e12-40
let fck_clear_margin_ps = (mckd_rise5-fck_rise)*1e12-40
let fck_fall_close_margin_ps = (fck_fall-mckd_fall2)*1e12-40
let fck_fall_clear_margin_ps = (mckd_rise3-fck_fall)*1e12-40
let fckq_rise_close_margin_ps = (fckq_rise-mckd_fall1)*1e12-40
let fckq_rise_clear_margin_ps = (mckd_rise2-fckq_rise)*1e12-40
let fckq_fall_close_margin_ps = (fckq_fall-mckd_fall3)*1e12-40
let fckq_fall_clear_margin_ps = (mckd_rise4-fckq_fall)*1e12-40

* edges from the mck rise that opens slot 1, for the detector's benches
let edge_mckd_rise_ps = (mckd_rise1-t0)*1e12
let edge_mckd_fall_ps = (mckd_fall1-t0)*1e12
let edge_sense1_rise_ps = (sense1_rise-t0)*1e12
let edge_sense1_fall_ps = (sense1_fall-t0)*1e12
let edge_psi1_rise_ps = (psi1_rise-t0)*1e12
let edge_psi1_fall_ps = (psi1_fall-t0)*1e12
let edge_fck_rise_ps = (fck_rise-t0)*1e12
let edge_fck_fall_ps = (fck_fall-t0)*1e12
let edge_fckq_rise_ps = (fckq_rise-t0)*1e12
let edge_fckq_fall_ps = (fckq_fall-t0)*1e12
let slew_mckd_rise_ps = mckd_rise_time*1e12
let slew_mckd_fall_ps = mckd_fall_time*1e12
let slew_sense1_rise_ps = sense1_rise_time*1e12
let slew_sense1_fall_ps = sense1_fall_time*1e12
let slew_psi1_rise_ps = psi1_rise_time*1e12
let slew_psi1_fall_ps = psi1_fall_time*1e12
let slew_fck_rise_ps = fck_rise_time*1e12
let slew_fck_fall_ps = fck_fall_time*1e12
let slew_fckq_rise_ps = fckq_rise_time*1e12
let slew_fckq_fall_ps = fckq_fall_time*1e12

* divider supply over one whole frame
let t = t0+4*slot
meas tran divider_current avg i(Vdivider) from=$&t0 to=$&t
let power_mw = -divider_current*v(vdd)[0]*1e3

print ph1_lead_ps divider_error_ps latency_code16_zero_ps latency_code0_early_ps latency_code31_late_ps latency_code0_early4_ps
print gate_pulse1_ps gate_pulse4_ps
print psi_lead1_margin_ps psi_lead2_margin_ps psi_lead3_margin_ps psi_lead4_margin_ps
print psi_close1_margin_ps psi_close2_margin_ps psi_close3_margin_ps psi_close4_margin_ps
print psi_clear1_margin_ps psi_clear2_margin_ps psi_clear3_margin_ps psi_clear4_margin_ps
print fck_margin_ps fck_gate_margin_ps fck_clear_margin_ps fck_fall_close_margin_ps fck_fall_clear_margin_ps
print fckq_rise_close_margin_ps fckq_rise_clear_margin_ps fckq_fall_close_margin_ps fckq_fall_clear_margin_ps
print edge_mckd_rise_ps edge_mckd_fall_ps edge_sense1_rise_ps edge_sense1_fall_ps edge_psi1_rise_ps edge_psi1_fall_ps
print edge_fck_rise_ps edge_fck_fall_ps edge_fckq_rise_ps edge_fckq_fall_ps
print slew_mckd_rise_ps slew_mckd_fall_ps slew_sense1_rise_ps slew_sense1_fall_ps slew_psi1_rise_ps slew_psi1_fall_ps
print slew_fck_rise_ps slew_fck_fall_ps slew_fckq_rise_ps slew_fckq_fall_ps
print mckd_low_v mckd_high_v
print power_mw
.endc

.end
