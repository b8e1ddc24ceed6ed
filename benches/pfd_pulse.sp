* pfd_pulse: PFD reset pulse and the sign of its outputs, with the pump as its load (schematic).
* Three PFD + pump pairs share the supply: A with ref and fb aligned (reset pulse), B with ref leading
* fb by 400 ps, C with ref lagging fb by 400 ps. ref and fb: 100 MHz through 50 ohm, 100 ps edges.
* Each pump's vctrl is held at 0.85 V by a bench source; its ib is sunk by its own bias block
* (ip/bias.sp, ib_cp, its constant-gm current at the corner) supplied from vdd; icp = 10.
* Figures (the third cycle, 20..30 ns; charge over 30..40 ns, positive = into vctrl):
*   reset_up_ps, reset_dn_ps   width of up / dn at vdd/2 with aligned inputs (150..300 ps by the
*                              architecture's pfd row); reset_up_peak_v, the highest up reaches then
*   lead_up_ps, lead_dn_ps     ref leads by 400 ps: up ~ 400 ps + reset, dn ~ reset
*   lag_up_ps, lag_dn_ps       ref lags by 400 ps: dn ~ 400 ps + reset, up ~ reset
*   lead_q_fc, lag_q_fc        pump charge per cycle (~ +-120 fC at 300 uA), aligned_q_fc (mismatch)
*   sign_ok                    1 when lead gives up, lag gives dn, and the charges have those signs
* Models: signoff supplies them at each corner; run by hand from benches/ the line below loads tt.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../ip/bias.sp
.include ../ip/pfd.sp
.include ../ip/cp.sp

Vdd vdd 0 {vdd}
Vtie lo 0 0
Vhi hi 0 {vdd}
Vctl vc 0 0.85
* reference and feedback sources: 100 MHz, 100 ps edges, 50 ohm
Vr0 r0s 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Vf0 f0s 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Vr1 r1s 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Vf1 f1s 0 pulse(0 {vdd} 2.4n 100p 100p 4.9n 10n)
Vr2 r2s 0 pulse(0 {vdd} 2.4n 100p 100p 4.9n 10n)
Vf2 f2s 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Rr0 r0s r0 50
Rf0 f0s f0 50
Rr1 r1s r1 50
Rf1 f1s f1 50
Rr2 r2s r2 50
Rf2 f2s f2 50
* A: aligned
XpA vdd 0 r0 f0 upA upbA dnA dnbA pfd
XcA vdd 0 upA upbA dnA dnbA ibA lo hi lo vcA cp
VmA vc vcA 0
XbA vdd 0 hi ibA vdd vbA vdd bias
* B: ref leads
XpB vdd 0 r1 f1 upB upbB dnB dnbB pfd
XcB vdd 0 upB upbB dnB dnbB ibB lo hi lo vcB cp
VmB vc vcB 0
XbB vdd 0 hi ibB vdd vbB vdd bias
* C: ref lags
XpC vdd 0 r2 f2 upC upbC dnC dnbC pfd
XcC vdd 0 upC upbC dnC dnbC ibC lo hi lo vcC cp
VmC vc vcC 0
XbC vdd 0 hi ibC vdd vbC vdd bias

.options method=trap
.tran 2p 40n
.meas tran wua trig v(upA) val='vdd/2' rise=3 targ v(upA) val='vdd/2' fall=3
.meas tran wda trig v(dnA) val='vdd/2' rise=3 targ v(dnA) val='vdd/2' fall=3
.meas tran reset_up_peak_v max v(upA) from=20n to=30n
.meas tran wub trig v(upB) val='vdd/2' rise=3 targ v(upB) val='vdd/2' fall=3
.meas tran wdb trig v(dnB) val='vdd/2' rise=3 targ v(dnB) val='vdd/2' fall=3
.meas tran wuc trig v(upC) val='vdd/2' rise=3 targ v(upC) val='vdd/2' fall=3
.meas tran wdc trig v(dnC) val='vdd/2' rise=3 targ v(dnC) val='vdd/2' fall=3
.meas tran qa integ par('-i(VmA)') from=30n to=40n
.meas tran qb integ par('-i(VmB)') from=30n to=40n
.meas tran qc integ par('-i(VmC)') from=30n to=40n
.meas tran reset_up_ps param='wua*1e12'
.meas tran reset_dn_ps param='wda*1e12'
.meas tran lead_up_ps param='wub*1e12'
.meas tran lead_dn_ps param='wdb*1e12'
.meas tran lag_up_ps param='wuc*1e12'
.meas tran lag_dn_ps param='wdc*1e12'
.meas tran aligned_q_fc param='qa*1e15'
.meas tran lead_q_fc param='qb*1e15'
.meas tran lag_q_fc param='qc*1e15'
.meas tran sign_ok param='(lead_up_ps > lead_dn_ps + 300) * (lag_dn_ps > lag_up_ps + 300) * (lead_q_fc > 60) * (lag_q_fc < -60)'
.control
set num_threads=1
.endc
.end
