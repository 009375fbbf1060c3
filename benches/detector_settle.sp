wavealign skew detector, bias recovery after power-down

.include $ROOT/design/detector/gates.sp
.include $ROOT/design/detector/bias.sp
.include $ROOT/design/detector/steering.sp
.include $ROOT/design/detector/pump.sp
.include $ROOT/design/detector/capacitors.sp
.include $ROOT/design/detector/vcm.sp

* the network runs from its operating point, pd rises at ton and falls at tpd,
* and the first window is taken 40 frames later, where the engine ends its
* reset hold
.param frame = 2500
.param ton = 5000
.param tpd = 1005000
.param hold = 40
.param edge = 30
.param tend = 'tpd + 1200*frame'

.subckt bench_drive in out vdd vss size=1
R1 in n1 100
XP1 n2 n1 vdd vdd sg13_lv_pmos w={2u*size} l=0.13u ng=1
XN1 n2 n1 vss vss sg13_lv_nmos w={1u*size} l=0.13u ng=1
XP2 out n2 vdd vdd sg13_lv_pmos w={4u*size} l=0.13u ng=1
XN2 out n2 vss vss sg13_lv_nmos w={2u*size} l=0.13u ng=1
.ends bench_drive

* the network between pd and the pump, with the loads that it has in the
* detector: steering and pump gates, the capacitors held in reset, vcm
.subckt bias_network pd ibias nbias pbias vcp vcn vcm vdd vss
Xpd pd pdb vdd vss det_inv wn=1u wp=2u
Xb ibias pd pdb nbias pbias vcp vcn vdd vss det_bias
Xst vss vss gap gbp gdp gan gbn gdn vcp vcn vdd vss det_steering
Xp ca cb vcm nbias pbias gap gbp gdp gan gbn gdn vdd vss det_pump
Xc ca cb vcm vdd vdd vss det_capacitors
Xv vcm pdb vdd vss det_vcm
.ends bias_network

Vdd vdd 0 {vdd}
Vss vss 0 0
Vdut vdut 0 {vdd}
Vfinal vfinal 0 {vdd}

Vpd pd_s 0 PWL(0 0 '(ton - edge/2)*1p' 0 '(ton + edge/2)*1p' {vdd} '(tpd - edge/2)*1p' {vdd} '(tpd + edge/2)*1p' 0)
Xpd pd_s pd vdd vss bench_drive

* bias current from a bench mirror on the bench supply
Iref bref 0 20u
XMr1 bref bref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMr2 ibias bref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
Iref_final bref_final 0 20u
XMr3 bref_final bref_final vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMr4 ibias_final bref_final vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* the network under test, and a copy that stays on and gives the final levels
* from its operating point
Xdut pd ibias nbias pbias vcp vcn vcm vdut vss bias_network
Xfinal vss ibias_final nbias_f pbias_f vcp_f vcn_f vcm_f vfinal vss bias_network

* distance from the final level in mV, for the settling times
Bdnb dnb 0 V='abs(v(nbias) - v(nbias_f))*1e3'
Bdpb dpb 0 V='abs(v(pbias) - v(pbias_f))*1e3'
Bdcp dcp 0 V='abs(v(vcp) - v(vcp_f))*1e3'
Bdcn dcn 0 V='abs(v(vcn) - v(vcn_f))*1e3'
Bdvm dvm 0 V='abs(v(vcm) - v(vcm_f))*1e3'

* levels at the first window against the final levels
.meas tran nbias_error_mv find v(dnb) at='(tpd + hold*frame)*1p'
.meas tran pbias_error_mv find v(dpb) at='(tpd + hold*frame)*1p'
.meas tran vcp_error_mv find v(dcp) at='(tpd + hold*frame)*1p'
.meas tran vcn_error_mv find v(dcn) at='(tpd + hold*frame)*1p'
.meas tran vcm_error_mv find v(dvm) at='(tpd + hold*frame)*1p'
.meas tran bias_error_mv param='max(max(nbias_error_mv, pbias_error_mv), max(vcp_error_mv, vcn_error_mv))'

* frames after pd falls until each level stays within 1 mV
.meas tran nbias_last when v(dnb)=1 cross=last
.meas tran pbias_last when v(dpb)=1 cross=last
.meas tran vcp_last when v(dcp)=1 cross=last
.meas tran vcn_last when v(dcn)=1 cross=last
.meas tran settle_frames param='(max(max(nbias_last, pbias_last), max(vcp_last, vcn_last)) - tpd*1p)/(frame*1p)'

* final levels, and how far the network under test still is from them at the end
.meas tran nbias_final find v(nbias_f) at='tend*1p'
.meas tran pbias_final find v(pbias_f) at='tend*1p'
.meas tran vcp_final find v(vcp_f) at='tend*1p'
.meas tran vcn_final find v(vcn_f) at='tend*1p'
.meas tran vcm_final find v(vcm_f) at='tend*1p'
.meas tran vcp_final_window find v(vcp_f) at='(tpd + hold*frame)*1p'
.meas tran final_drift_mv param='1e3*abs(vcp_final - vcp_final_window)'
.meas tran nbias_end_mv find v(dnb) at='tend*1p'
.meas tran pbias_end_mv find v(dpb) at='tend*1p'
.meas tran vcp_end_mv find v(dcp) at='tend*1p'
.meas tran vcn_end_mv find v(dcn) at='tend*1p'
.meas tran end_error_mv param='max(max(nbias_end_mv, pbias_end_mv), max(vcp_end_mv, vcn_end_mv))'

* the decoupling's held charge, its drift through power-down from 100 frames
* after pd rises, in mV a us
.meas tran cph_start find v(xdut.xb.cph) at='(ton + 100*frame)*1p'
.meas tran cph_end find v(xdut.xb.cph) at='(tpd - 500)*1p'
.meas tran cnh_start find v(xdut.xb.cnh) at='(ton + 100*frame)*1p'
.meas tran cnh_end find v(xdut.xb.cnh) at='(tpd - 500)*1p'
.meas tran vcp_hold_drift param='(cph_end - cph_start)*1e3/((tpd - 500 - ton - 100*frame)*1e-6)'
.meas tran vcn_hold_drift param='(cnh_end - cnh_start)*1e3/((tpd - 500 - ton - 100*frame)*1e-6)'
.meas tran nb_start find v(nbias) at='(ton + 100*frame)*1p'
.meas tran nb_end find v(nbias) at='(tpd - 500)*1p'
.meas tran pb_start find v(pbias) at='(ton + 100*frame)*1p'
.meas tran pb_end find v(pbias) at='(tpd - 500)*1p'
.meas tran nbias_hold_drift param='(nb_end - nb_start)*1e3/((tpd - 500 - ton - 100*frame)*1e-6)'
.meas tran pbias_hold_drift param='(pb_end - pb_start)*1e3/((tpd - 500 - ton - 100*frame)*1e-6)'

* supply current in power-down and once on
.meas tran idd_pd avg i(Vdut) from='(ton + 100*frame)*1p' to='(tpd - 500)*1p'
.meas tran idd_on avg i(Vdut) from='(tend - 20*frame)*1p' to='tend*1p'
.meas tran pd_power_uw param='-idd_pd*vdd*1e6'
.meas tran on_power_uw param='-idd_on*vdd*1e6'

.save v(nbias) v(pbias) v(vcp) v(vcn) v(vcm) v(nbias_f) v(pbias_f) v(vcp_f) v(vcn_f) v(vcm_f)
.save v(dnb) v(dpb) v(dcp) v(dcn) v(dvm) i(Vdut) v(pd) v(xdut.xb.cph) v(xdut.xb.cnh)
.tran 1n '(tend + 10)*1p'
.end
