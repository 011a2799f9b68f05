fres_ctrl block testbench: servo with stand-in replica, Rref and servo amplifier
.param vdd=3.3 vcm=1.25 vc0=2.0 gbw=1e6

* supply and controls
VDD VDD 0 {vdd}
VEN en_src 0 pulse({vdd} {vdd} 1u 2n 2n 100u 200u)
REN en_src EN 100
VRANGE range_src 0 pulse({vdd} 0 8u 2n 2n 4u 100u)
RRANGE range_src RANGE 100

* bias cell stand-in: 10 uA sink while enabled
BIBC IBC 0 I = v(EN) > {vdd}/2 ? 10u : 0

* the two terminals at the common mode
VRA ra_src 0 {vcm}
RRA ra_src RA 100
VRB rb_src 0 {vcm}
RRB rb_src RB 100
VREFS VREF 0 1.2

* device under test
XDUT VC RA RB P Q RT PM RANGE EN IBC VCN VCP VCNB VCPB NW RUN VREF VDD 0 fres_ctrl

* Rref, 2 + 2 rppd units of 5 kOhm
XR1 P ref1 0 rppd w=1u l=19.2u
XR2 ref1 rt_tap 0 rppd w=1u l=19.2u
XR3 rt_tap ref2 0 rppd w=1u l=19.2u
XR4 ref2 PM 0 rppd w=1u l=19.2u

* probe on the RT loop, at the amplifier gates
VRTPROBE RT rt_tap dc 0 ac 1

* stand-in replica, 7 unit pairs from Q to PM
XQN1 Q VCN PM 0 sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQN2 Q VCN PM 0 sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQN3 Q VCN PM 0 sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQN4 Q VCN PM 0 sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQN5 Q VCN PM 0 sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQN6 Q VCN PM 0 sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQN7 Q VCN PM 0 sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQP1 Q VCP PM NW sg13_hv_pmos w=4.55u l=20u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XQP2 Q VCP PM NW sg13_hv_pmos w=4.55u l=20u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XQP3 Q VCP PM NW sg13_hv_pmos w=4.55u l=20u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XQP4 Q VCP PM NW sg13_hv_pmos w=4.55u l=20u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XQP5 Q VCP PM NW sg13_hv_pmos w=4.55u l=20u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XQP6 Q VCP PM NW sg13_hv_pmos w=4.55u l=20u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XQP7 Q VCP PM NW sg13_hv_pmos w=4.55u l=20u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u

* gate and well load of sections A (14 units) and B (48 units), lumped per section
XAN RA VCN RB 0 sg13_hv_nmos w=28u l=10u ng=1 as=9.52p ad=9.52p ps=56.68u pd=56.68u
XAP RA VCP RB NW sg13_hv_pmos w=98u l=10u ng=1 as=33.32p ad=33.32p ps=196.68u pd=196.68u
XBN RA VCNB RB 0 sg13_hv_nmos w=96u l=10u ng=1 as=32.64p ad=32.64p ps=192.68u pd=192.68u
XBP RA VCPB RB NW sg13_hv_pmos w=336u l=10u ng=1 as=114.24p ad=114.24p ps=672.68u pd=672.68u
* n-well to substrate of the 69 units
CNW NW 0 1p

* servo amplifier stand-in: gain 1000 about vc0, one pole, clamped near the rails, reset while EN is low
GSERVO 0 servo_state Q P 1m
ISERVO 0 servo_state {vc0/1Meg}
RSERVOPOLE servo_state 0 1Meg
CSERVO servo_state 0 {1000/(6.2832*gbw*1Meg)}
DSERVOHI servo_state VDD dclamp
DSERVOLO 0 servo_state dclamp
.model dclamp d is=1e-14 n=1
SSERVO servo_state 0 0 EN sreset
.model sreset sw vt={-vdd/2} vh=0.1 ron=1k roff=1e12
ESERVO servo_out 0 servo_state 0 1
RSERVO servo_out VC 1k
CP P 0 0.3p
CQ Q 0 0.3p
CPQ P Q 1p

.nodeset v(servo_state)={vc0} v(VC)={vc0} v(P)={vcm+0.05} v(Q)={vcm+0.05} v(RT)={vcm} v(PM)={vcm-0.05} v(NW)={vcm}
.csparam vdd_c={vdd}
.csparam ra_split={vcm+0.05}
.csparam rb_split={vcm-0.05}
.csparam vcm_c={vcm}
.options method=gear reltol=1e-4
.control
save all
op
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vc_v = v(vc)
let pq_mv = 1000*(v(p)-v(q))
let rt_err_mv = 1000*(v(rt)-(v(ra)+v(rb))/2)
let nw_err_mv = 1000*(v(nw)-(v(ra)+v(rb))/2)
let idd_ua = -1e6*i(vdd)
let pm_v = v(pm)
print vcn_v vcp_v vc_v pq_mv rt_err_mv nw_err_mv idd_ua pm_v
print v(xdut.p_top) v(xdut.rt_tail) v(xdut.minus) v(xdut.n_level) v(xdut.p_level) v(p) v(q) v(rt)

* RT loop gain and the VCN, VCP driver poles, gain 32
ac dec 40 1e4 1e9
let loop_rt = -v(rt_tap)/v(rt)
let loop_rt_db = db(loop_rt)
let loop_rt_ph = 180/pi*cph(loop_rt)
meas ac fc_rt when loop_rt_db=0 fall=1
meas ac ph_rt find loop_rt_ph at=fc_rt
let fc_rt_mhz = fc_rt/1e6
let pm_rt_deg = 180 + ph_rt
print fc_rt_mhz pm_rt_deg
let drive_n = db(v(vcn)/v(vc))
let drive_p = db(v(vcp)/v(vc))
let drive_n_3db = drive_n[0] - 3
let drive_p_3db = drive_p[0] - 3
meas ac f_vcn when drive_n=drive_n_3db fall=1
meas ac f_vcp when drive_p=drive_p_3db fall=1
let pole_vcn_mhz = f_vcn/1e6
let pole_vcp_mhz = f_vcp/1e6
let gain_vcn = 10^(drive_n[0]/20)
let gain_vcp = 10^(drive_p[0]/20)
print pole_vcn_mhz pole_vcp_mhz gain_vcn gain_vcp

* RA and RB apart by 100 mV
alter VRA dc = $&ra_split
alter VRB dc = $&rb_split
op
let rt_err_split_mv = 1000*(v(rt)-(v(ra)+v(rb))/2)
print rt_err_split_mv
alter VRA dc = $&vcm_c
alter VRB dc = $&vcm_c

* wake-up at gain 32, then a range toggle
let en_wave = vector(7)
let en_wave[0] = 0
let en_wave[1] = vdd_c
let en_wave[2] = 1u
let en_wave[3] = 2n
let en_wave[4] = 2n
let en_wave[5] = 100u
let en_wave[6] = 200u
alter @VEN[pulse] = en_wave
tran 2n 16u 0 10n
let pq = v(p)-v(q)
let nwdev = abs(v(nw)-(v(ra)+v(rb))/2)
meas tran pq_final avg pq from=7.5u to=7.9u
let pq_err = abs(pq - pq_final)
meas tran t_settle when pq_err=0.3m cross=LAST from=1u to=7.9u
let t_vc_us = (t_settle-1u)*1e6
meas tran nw_dip_wake max nwdev from=1u to=7.9u
meas tran nw_dip_range max nwdev from=7.9u to=16u
let nw_dip_mv = 1000*max(nw_dip_wake, nw_dip_range)
let nw_dip_wake_mv = 1000*nw_dip_wake
let nw_dip_range_mv = 1000*nw_dip_range
meas tran idd_off avg i(vdd) from=0.5u to=0.95u
meas tran idd_on avg i(vdd) from=7.5u to=7.9u
let idd_pd_ua = -1e6*idd_off
let idd_tran_ua = -1e6*idd_on
meas tran pq_low avg pq from=11.5u to=11.9u
let pq_err_low = abs(pq - pq_low)
meas tran t_low when pq_err_low=0.3m cross=LAST from=8u to=11.9u
let t_range8_us = (t_low-8u)*1e6
meas tran pq_high avg pq from=15.5u to=15.9u
let pq_err_high = abs(pq - pq_high)
meas tran t_high when pq_err_high=0.3m cross=LAST from=12u to=15.9u
let t_range32_us = (t_high-12u)*1e6
print t_vc_us nw_dip_mv nw_dip_wake_mv nw_dip_range_mv idd_pd_ua idd_tran_ua t_range8_us t_range32_us
.endc
.end
