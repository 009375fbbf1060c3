dcde delay against code, with phase_driver and route load

.include $ROOT/benches/route.sp

.param period=2.5n
.csparam period={period}
.csparam half={vdd/2}

Vdd vdd 0 {vdd}
Vss vss 0 0

* phase source
* The phase rises once a frame and is low for 1.25 ns before each edge, as in the
* macro, so the bank recovers for the same time as in use.
Vph phs 0 pulse(0 {vdd} {period/2} 30p 30p {period/2-30p} {period})
Rph phs pha 200
XMd1n phb pha vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMd1p phb pha vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMd2n in phb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMd2p in phb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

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

* channel under test
Xdut in out c0 c1 c2 c3 c4 vdd vss dcde
Xdrv out phase vdd vss phase_driver
Xroute phase gate sense vdd vss route skew=0

* pulse-gate input load, the detector's NAND3 input
XMgn nand sense vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMgp nand sense vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xgl nand vss cparasitic c=2f

* mckd path of the divider from the same edge: dcde_replica, phase_driver and route
* replica, loaded by the four pulse gates and their wire
Xrep in rdly vdd vss dcde_replica
Xrdrv rdly rout vdd vss phase_driver
Xrroute rout mckd vdd vss route_replica
XMmn mnand mckd vss vss sg13_lv_nmos w=24u l=0.13u ng=4
XMmp mnand mckd vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
Xmckd mckd vss cparasitic c=20f

.control
save v(in) v(gate) v(sense) v(mckd)
* A 2.5 ps print step with reltol 5e-5 moved no step by more than 0.011 ps at ss_hot
* and 0.03 ps at ff_cold, so 5 ps is kept.
let stop = 33.5*period
tran 5p $&stop

let code = vector(32)
let delay = vector(32)
let latency = vector(32)
let k = 0
while k < 32
  let start = (k + 1)*period
  * the -1 stays when a measure finds no edge, and the post script rejects it
  let tgate = -1
  let tsense = -1
  meas tran tgate trig v(in) val=$&half rise=1 td=$&start targ v(gate) val=$&half rise=1 td=$&start
  meas tran tsense trig v(mckd) val=$&half rise=1 td=$&start targ v(sense) val=$&half rise=1 td=$&start
  let delay[k] = tgate*1e12
  let latency[k] = tsense*1e12
  let k = k + 1
end

* table against code
setscale code
let delay_ps = delay
let latency_ps = latency
set wr_singlescale
set wr_vecnames
wrdata dcde_table.txt delay_ps latency_ps
.endc

.end
