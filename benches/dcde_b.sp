dcde_b delay against code, with phase_driver, route and the detector's pass gates

.include $ROOT/benches/route.sp
.include $ROOT/benches/phase_loads.sp

.param period=2.5n
.csparam period={period}
.csparam half={vdd/2}

Vdd vdd 0 {vdd}
Vss vss 0 0

* phase and MCK sources
* The phase rises once a frame and is low for 1.25 ns before each edge, as in the
* macro, so the bank recovers for the same time as in use. Every phase and mckd
* input has its own source resistor, an inverter of the retimer's input size and a
* retimer's phase buffer with its wire.
Vph phs 0 pulse(0 {vdd} {period/2} 30p 30p {period/2-30p} {period})
Vmck mcks 0 pulse(0 {vdd} {period/2} 30p 30p {period/8-30p} {period/4})
Xsource_nominal phs in vdd vss phase_source
Xsource_early phs in_early vdd vss phase_source
Xsource_late phs in_late vdd vss phase_source
Xsource_mckd mcks mckd_in vdd vss phase_source
Xsource_mckd2 mcks mckd_in2 vdd vss phase_source

.subckt phase_source src out vdd vss
Rsrc src a 200
XMin b a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMip b a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMbn out b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMbp out b vdd vdd sg13_lv_pmos w=3.6u l=0.2u ng=1
Xwire out vss cparasitic c=5f
.ends phase_source

* code bits
* Code k is measured on edge k+1, so the first edge only settles the bank. Every
* code changes a quarter period after a rising edge, while the bank is low, so the
* measured edge sees a bank that recovered as in steady state.
Vc0 c0s 0 pulse(0 {vdd} {2*period-period/4} 40p 40p {1*period-40p} {2*period})
Vc1 c1s 0 pulse(0 {vdd} {3*period-period/4} 40p 40p {2*period-40p} {4*period})
Vc2 c2s 0 pulse(0 {vdd} {5*period-period/4} 40p 40p {4*period-40p} {8*period})
Vc3 c3s 0 pulse(0 {vdd} {9*period-period/4} 40p 40p {8*period-40p} {16*period})
Vc4 c4s 0 pulse(0 {vdd} {17*period-period/4} 40p 40p {16*period-40p} {32*period})
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k

* channels under test, at route skew 0, -9 and +9
Xdut in out c0 c1 c2 c3 c4 vdd vss dcde_b
Xdrv out phase vdd vss phase_driver
Xroute phase gate sense vdd vss route skew=0
Xsel sense sense_g vdd vss phase_sense_select
Xdut_early in_early out_early c0 c1 c2 c3 c4 vdd vss dcde_b
Xdrv_early out_early phase_early vdd vss phase_driver
Xroute_early phase_early gate_early sense_early vdd vss route skew=-9
Xsel_early sense_early sense_g_early vdd vss phase_sense_select
Xdut_late in_late out_late c0 c1 c2 c3 c4 vdd vss dcde_b
Xdrv_late out_late phase_late vdd vss phase_driver
Xroute_late phase_late gate_late sense_late vdd vss route skew=9
Xsel_late sense_late sense_g_late vdd vss phase_sense_select

* mckd
* The divider's mckd path without its replica retimer: the fixed delay, a
* phase_driver, route_replica and the held-on pass gate. mckd reaches two pulse
* gates, as in the detector, so two copies serve the three channels and a spare gate.
Xmckd_delay mckd_in mckd_delayed vdd vss mckd_delay
Xmckd_drv mckd_delayed mckd_route vdd vss phase_driver
Xmckd_route mckd_route mckd vdd vss route_replica
Xmckd_sel mckd mckd_g vdd vss phase_mckd_select
Xmckd_delay2 mckd_in2 mckd_delayed2 vdd vss mckd_delay
Xmckd_drv2 mckd_delayed2 mckd_route2 vdd vss phase_driver
Xmckd_route2 mckd_route2 mckd2 vdd vss route_replica
Xmckd_sel2 mckd2 mckd_g2 vdd vss phase_mckd_select

* pulse gates, psi held high
Xgate mckd_g sense_g vdd q vdd vss phase_pulse_gate
Xgate_early mckd_g sense_g_early vdd q_early vdd vss phase_pulse_gate
Xgate_late mckd_g2 sense_g_late vdd q_late vdd vss phase_pulse_gate
Xgate_spare mckd_g2 vss vdd q_spare vdd vss phase_pulse_gate

* The pulse-gate stacks float while their inputs are low.
.option rshunt=1e12

.control
save v(in) v(gate) v(sense_g) v(sense_g_early) v(sense_g_late) v(mckd_g) v(mckd_g2) v(q) v(q_early) v(q_late)
let stop = 33.5*period
tran 5p $&stop

* the -1 stays when a measure finds no edge, and the post script rejects it
let code = vector(32)
let delay = vector(32)
let latency = vector(32)
* The mckd edge of a frame is the first one after the phase input rises, because
* both inputs rise together and the latency may fall below zero at the far codes.
let k = 0
while k < 32
  let start = (k + 1)*period
  let tin = -1
  let tgate = -1
  let tedge = -1
  let tmckd = -1
  meas tran tin when v(in)=$&half rise=1 td=$&start
  meas tran tgate when v(gate)=$&half rise=1 td=$&tin
  meas tran tedge when v(sense_g)=$&half rise=1 td=$&tin
  meas tran tmckd when v(mckd_g)=$&half rise=1 td=$&tin
  if tin < 0 | tgate < 0 | tedge < 0 | tmckd < 0
    let delay[k] = -1e12
    let latency[k] = -1e12
  else
    let delay[k] = (tgate - tin)*1e12
    let latency[k] = (tedge - tmckd)*1e12
  end
  let k = k + 1
end

* latency and pulses at codes 0, 16 and 31 and skews -9, 0 and +9
let case = vector(9)
let case_code = vector(9)
let case_skew = vector(9)
let case_latency = vector(9)
let pin_pulse = vector(9)
let gate_pulse = vector(9)
let j = 0
while j < 9
  let kc = 0
  if j > 2
    let kc = 16
  end
  if j > 5
    let kc = 31
  end
  let m = j - 3*floor(j/3)
  let case_code[j] = kc
  let case_skew[j] = 9*(m - 1)
  let start = (kc + 1)*period
  let tin = -1
  let tmckd = -1
  let tfall = -1
  let tnext = -1
  let tsense = -1
  let tqrise = -1
  let tqfall = -1
  meas tran tin when v(in)=$&half rise=1 td=$&start
  if m = 0
    meas tran tsense when v(sense_g_early)=$&half rise=1 td=$&tin
    meas tran tmckd when v(mckd_g)=$&half rise=1 td=$&tin
    meas tran tqrise when v(q_early)=$&half rise=1 td=$&tin
  end
  if m = 1
    meas tran tsense when v(sense_g)=$&half rise=1 td=$&tin
    meas tran tmckd when v(mckd_g)=$&half rise=1 td=$&tin
    meas tran tqrise when v(q)=$&half rise=1 td=$&tin
  end
  if m = 2
    meas tran tsense when v(sense_g_late)=$&half rise=1 td=$&tin
    meas tran tmckd when v(mckd_g2)=$&half rise=1 td=$&tin
    meas tran tqrise when v(q_late)=$&half rise=1 td=$&tin
  end
  if m = 0
    meas tran tfall when v(mckd_g)=$&half fall=1 td=$&tmckd
    meas tran tnext when v(mckd_g)=$&half rise=1 td=$&tfall
    meas tran tqfall when v(q_early)=$&half fall=1 td=$&tqrise
  end
  if m = 1
    meas tran tfall when v(mckd_g)=$&half fall=1 td=$&tmckd
    meas tran tnext when v(mckd_g)=$&half rise=1 td=$&tfall
    meas tran tqfall when v(q)=$&half fall=1 td=$&tqrise
  end
  if m = 2
    meas tran tfall when v(mckd_g2)=$&half fall=1 td=$&tmckd
    meas tran tnext when v(mckd_g2)=$&half rise=1 td=$&tfall
    meas tran tqfall when v(q_late)=$&half fall=1 td=$&tqrise
  end

  * A q that first rises on the next mckd pulse means this slot gave none.
  if tin < 0 | tmckd < 0 | tfall < 0 | tnext < 0 | tsense < 0 | tqrise < 0 | tqfall < 0
    let case_latency[j] = -1e12
    let pin_pulse[j] = -1e12
    let gate_pulse[j] = -1e12
  else
    let case_latency[j] = (tsense - tmckd)*1e12
    let opening = tsense
    if tmckd > tsense
      let opening = tmckd
    end
    let pin_pulse[j] = (tfall - opening)*1e12
    if tqrise < tnext
      let gate_pulse[j] = (tqfall - tqrise)*1e12
    else
      let gate_pulse[j] = 0
    end
  end
  let j = j + 1
end

* tables against code and against case
setscale code
let delay_ps = delay
let latency_ps = latency
set wr_singlescale
set wr_vecnames
wrdata dcde_b_table.txt delay_ps latency_ps
setscale case
let code_of_case = case_code
let skew_of_case = case_skew
let latency_of_case_ps = case_latency
let pin_pulse_ps = pin_pulse
let gate_pulse_ps = gate_pulse
wrdata dcde_b_cases.txt code_of_case skew_of_case latency_of_case_ps pin_pulse_ps gate_pulse_ps
.endc

.end
