clkdiv4_b phase error under mismatch, four channels at code 16

.include $ROOT/benches/route.sp
.include $ROOT/benches/phase_loads.sp

Vdd vdd 0 {vdd}

* MCK at 1.6 GHz, 30 ps edges through 100 ohm and two inverters
Vmck mck_source 0 pulse(0 {vdd} 0.2n 30p 30p 282.5p 625p)
Rmck mck_source mck_in 100
Xmck_in1 mck_in mck_mid vdd 0 phase_inv wn=2u wp=4u
Xmck_in2 mck_mid mck vdd 0 phase_inv wn=2u wp=4u

* reset released in the low half of the second MCK period
Vrstb rstb_source 0 pwl(0 0 1.2n 0 1.23n {vdd})
Rrstb rstb_source rstb 1k

Xdivider mck rstb ph1 ph2 ph3 ph4 psi1 psi2 psi3 psi4 mckd fck fckq vdd 0 clkdiv4_b

* channels at code 16 and route skew 0
* Each channel has its own dcde and phase_driver instances, so that each draws its
* own mismatch.
Xwire1 ph1 0 cparasitic c=5f
Xwire2 ph2 0 cparasitic c=5f
Xwire3 ph3 0 cparasitic c=5f
Xwire4 ph4 0 cparasitic c=5f
Xdelay1 ph1 delayed1 0 0 0 0 vdd vdd 0 dcde_b
Xdelay2 ph2 delayed2 0 0 0 0 vdd vdd 0 dcde_b
Xdelay3 ph3 delayed3 0 0 0 0 vdd vdd 0 dcde_b
Xdelay4 ph4 delayed4 0 0 0 0 vdd vdd 0 dcde_b
Xdriver1 delayed1 out1 vdd 0 phase_driver
Xdriver2 delayed2 out2 vdd 0 phase_driver
Xdriver3 delayed3 out3 vdd 0 phase_driver
Xdriver4 delayed4 out4 vdd 0 phase_driver
Xroute1 out1 gate1 sense1 vdd 0 route skew=0
Xroute2 out2 gate2 sense2 vdd 0 route skew=0
Xroute3 out3 gate3 sense3 vdd 0 route skew=0
Xroute4 out4 gate4 sense4 vdd 0 route skew=0

* pulse gates, detector and flop loads
Xgate1 mckd sense1 psi1 q1 vdd 0 phase_pulse_gate
Xgate2 mckd sense2 psi2 q2 vdd 0 phase_pulse_gate
Xgate3 mckd sense3 psi3 q3 vdd 0 phase_pulse_gate
Xgate4 mckd sense4 psi4 q4 vdd 0 phase_pulse_gate
Xwire_mckd mckd 0 cparasitic c=20f
Xwire_psi1 psi1 0 cparasitic c=10f
Xwire_psi2 psi2 0 cparasitic c=10f
Xwire_psi3 psi3 0 cparasitic c=10f
Xwire_psi4 psi4 0 cparasitic c=10f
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
Xflopq1 fckq flopq1 vdd 0 phase_inv wn=1u wp=2u
Xflopq2 fckq flopq2 vdd 0 phase_inv wn=1u wp=2u
Xflopq3 fckq flopq3 vdd 0 phase_inv wn=1u wp=2u
Xflopq4 fckq flopq4 vdd 0 phase_inv wn=1u wp=2u
Xwire_fckq fckq 0 cparasitic c=20f


* The pulse-gate stacks and the hold capacitors float at the operating point, and
* with the retimed divider the operating point failed at ss_cold without a shunt.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(ph1) v(ph2) v(ph3) v(ph4) v(out1) v(out2) v(out3) v(out4)
* ph4's output edge comes near 6.75 ns at ss_cold
.tran 4p 7.1n

.control
run
let half = v(vdd)[0]/2

* edges of the second frame after release
* The -1 stays when a measure finds no edge, and the post script rejects it.
let frame = 3.95e-9
let channel = vector(4)
let phase_edge_ps = vector(4)
let output_edge_ps = vector(4)
let n = 0
while n < 4
  let t = frame + n*0.625e-9
  let tphase = -1
  let toutput = -1
  if n = 0
    meas tran tphase when v(ph1)=half rise=1 td=$&t
    meas tran toutput when v(out1)=half rise=1 td=$&tphase
  end
  if n = 1
    meas tran tphase when v(ph2)=half rise=1 td=$&t
    meas tran toutput when v(out2)=half rise=1 td=$&tphase
  end
  if n = 2
    meas tran tphase when v(ph3)=half rise=1 td=$&t
    meas tran toutput when v(out3)=half rise=1 td=$&tphase
  end
  if n = 3
    meas tran tphase when v(ph4)=half rise=1 td=$&t
    meas tran toutput when v(out4)=half rise=1 td=$&tphase
  end
  let channel[n] = n + 1
  let phase_edge_ps[n] = tphase*1e12
  let output_edge_ps[n] = toutput*1e12
  let n = n + 1
end

setscale channel
set wr_singlescale
set wr_vecnames
wrdata divider_match_b_edges.txt phase_edge_ps output_edge_ps
.endc

.end
