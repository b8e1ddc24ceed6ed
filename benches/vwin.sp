vwin bench: thresholds and hysteresis of the vtune window comparator by slow vtune ramps
* Feeds the vwin block's own figures (no locked row): each threshold rising and falling, its
* midpoint and its distance from the divider's ideal (5/18 and 12/18 of vdd), the hysteresis,
* the current drawn from vtune, and the block's supply power.
* vtune comes through 10 kohm (the filter node) and ramps at 4 mV/us across each threshold:
*   0.30 -> 0.70 V (20..120 us), back to 0.30 V (140..240 us),
*   1.00 -> 1.40 V (260..360 us), back to 1.00 V (380..480 us).
* ib is vb_cml of the real bias block. Each output drives a kit inverter and 5 fF of wire.
* Corner: the kit's models, vdd and temp come from the run (typical defaults below for a hand run).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ip/bias.sp
.include ip/vwin.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd vdd 0 {vdd}
Vdw vdd vddw 0
Xb vdd 0 vdd bcp bvco vb bmon bias
vbcp vdd bcp 0
vbvco vdd bvco 0
vbmon vdd bmon 0

Vt vts 0 pwl(0 0.3 20u 0.3 120u 0.7 140u 0.7 240u 0.3 260u 1.0 360u 1.4 380u 1.4 480u 1.0 500u 1.0)
Rt vts vt 10k
Vti vt vtune 0
Xw vddw 0 vtune vb lo hi vwin
Xlo lo 0 0 vdd vdd lon sky130_fd_sc_hd__inv_1
Xhi hi 0 0 vdd vdd hin sky130_fd_sc_hd__inv_1
Cwlo lo 0 5f
Cwhi hi 0 5f

.control
tran 20n 500u
meas tran vdd_run avg v(vdd) from=0 to=500u
meas tran t_lo_f when v(lo)=0.9 fall=1
meas tran t_lo_r when v(lo)=0.9 rise=1
meas tran t_hi_r when v(hi)=0.9 rise=1
meas tran t_hi_f when v(hi)=0.9 fall=1
meas tran vlo_up find v(vtune) at=t_lo_f
meas tran vlo_dn find v(vtune) at=t_lo_r
meas tran vhi_up find v(vtune) at=t_hi_r
meas tran vhi_dn find v(vtune) at=t_hi_f
let vth_lo_v = (vlo_up + vlo_dn)/2
let vth_hi_v = (vhi_up + vhi_dn)/2
let hyst_lo_mv = 1000*(vlo_up - vlo_dn)
let hyst_hi_mv = 1000*(vhi_up - vhi_dn)
let vth_lo_err_mv = 1000*(vth_lo_v - vdd_run*5/18)
let vth_hi_err_mv = 1000*(vth_hi_v - vdd_run*12/18)
print vth_lo_v vth_hi_v hyst_lo_mv hyst_hi_mv vth_lo_err_mv vth_hi_err_mv
* rail to rail: worst distance from a rail of either output while settled (30 us after each edge)
meas tran lo_h min v(lo) from=0 to=20u
meas tran lo_l max v(lo) from=125u to=135u
meas tran hi_l max v(hi) from=0 to=250u
meas tran hi_h min v(hi) from=370u to=400u
let out_rail_mv = 1000*max(max(vdd_run - lo_h, lo_l), max(hi_l, vdd_run - hi_h))
print out_rail_mv
* vtune sees gates only: the current it gives while held (vtune still at 0.3, 0.7 and 1.4 V)
meas tran ita avg i(vti) from=5u to=15u
meas tran itb avg i(vti) from=125u to=135u
meas tran itc avg i(vti) from=365u to=375u
let vtune_current_na = 1e9*max(max(abs(ita), abs(itb)), abs(itc))
print vtune_current_na
meas tran iw avg i(vdw) from=0 to=500u
let power_uw = 1e6*iw*vdd_run
print power_uw
.endc
.end
