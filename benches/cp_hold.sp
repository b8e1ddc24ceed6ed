* cp_hold: hold parks vctrl at vmid with the pump off (schematic). The pump drives the loop filter
* (ip/lf.sp) with hold high and up = dn = 0 (pfd idle); vctrl and the filter start at 0.40 V, the
* low end of the window. ib is a bench sink of 20 uA.
* Figures: hold_v (vctrl at 10 us; about 0.85 V = 68/144 vdd), hold_vtune_v (vtune at 10 us),
*   hold_settle_us (last time vctrl crosses vmid - 20 mV, vmid = 68/144 vdd by design).
* Models: signoff supplies them at each corner; run by hand from benches/ the line below loads tt.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../ip/cp.sp
.include ../ip/lf.sp

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vh hold 0 {vdd}
X1 vdd 0 lo hi lo hi ib hold hi lo vctrl cp
Ib ib 0 20u
XF vctrl vtune 0 lf
.ic v(vctrl)=0.4 v(vtune)=0.4 v(xf.n1)=0.4

.options method=trap
.tran 5n 10u
.meas tran hold_v find v(vctrl) at=10u
.meas tran hold_vtune_v find v(vtune) at=10u
.meas tran hold_lo_t when v(vctrl)='vdd*68/144-0.02' cross=last
.meas tran hold_settle_us param='hold_lo_t*1e6'
.control
set num_threads=1
.endc
.end
