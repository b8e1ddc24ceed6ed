* cp_hold: hold parks vctrl at vmid from 0 V, and the pump's currents at the release of hold (schematic).
* Feeds the rows cp_park (park_us <= 2) and cp_release (release_us <= 0.5).
* P: the pump into the real filter (ip/lf.sp), pfd idle (up = dn = 0); vctrl and the filter start at 0 V
*    with hold high from t = 0; hold falls at 6 us.
* U, D: up (dn) held on, vctrl held at vmid (68/144 vdd) by a bench source whose current is the pump's
*    output; hold falls at 3 us (100 ps edges, as a kit buffer of the logic gives).
* Each pump's ib is sunk by its own bias block (ip/bias.sp, ib_cp: 20 uA at tt, its constant-gm
* current at the corner), supplied from the corner's vdd, through a 0 V ammeter; the block's ib_vco and
* ib_mon sink from vdd. ib_cp_ua: what pump P's block sank at the end of the run.
* Figures:
*   park_us          last time before 6 us that vctrl is more than 20 mV from the pump's vmid
*   park_v           vctrl over 5.8..5.9 us (mean); park_vtune_v, vtune then
*   release_up_us    last time after hold falls that the up current is more than 3 % from its value at
*   release_dn_us    8 us (the end), and the same for dn; release_us, the worse of the two
*   up_ua dn_ua      those final currents
*   release_dv_mv    how far vctrl of P moves in the 1 us after its hold falls (means over 0.1 us)
* Models, supply and temperature: signoff supplies them at each corner; run by hand from benches/ the
* lines below load tt at 1.8 V (ngspice's default temperature is 27 C).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/bias.sp
.include ../ip/cp.sp
.include ../ip/lf.sp

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* P: park from 0 V into the filter
Vhp holdp 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0)
XP vdd 0 lo hi lo hi ibP holdp hi lo vctrl cp
XbP vdd 0 hi ibPs vdd vbP vdd bias
VibP ibP ibPs 0
XF vctrl vtune 0 lf
Evmid vmidp 0 xp.vmid 0 1
.ic v(vctrl)=0 v(vtune)=0 v(xf.n1)=0

* U, D: release with vctrl at vmid
Vhr holdr 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
Vm vmr 0 {vdd*68/144}
XU vdd 0 hi lo lo hi ibU holdr hi lo cu cp
VmU vmr cu 0
XbU vdd 0 hi ibUs vdd vbU vdd bias
VibU ibU ibUs 0
XD vdd 0 lo hi hi lo ibD holdr hi lo cd cp
VmD vmr cd 0
XbD vdd 0 hi ibDs vdd vbD vdd bias
VibD ibD ibDs 0

.options method=trap
.control
set num_threads=1
tran 2n 8u
* ---- measure: tests/test_cp_measure.py runs these lines on known waveforms
let t_park_end = 6e-6
let t_rel = 3e-6
let t = time
let n = length(t)
let err = v(vctrl) - v(vmidp)
let outside = (abs(err) gt 0.02)*(t lt t_park_end)
let park_us = 1e6*vecmax(t*outside)
let iup = -i(vmu)
let idn = i(vmd)
let up_fin = iup[n-1]
let dn_fin = idn[n-1]
let after = t gt t_rel
let bad_up = (abs(iup - up_fin) gt 0.03*abs(up_fin))*after
let bad_dn = (abs(idn - dn_fin) gt 0.03*abs(dn_fin))*after
let release_up_us = 1e6*vecmax((t - t_rel)*bad_up)
let release_dn_us = 1e6*vecmax((t - t_rel)*bad_dn)
* a current that ends below 10 uA is no pump current: the whole window counts
if abs(up_fin) lt 10e-6
  let release_up_us = 1e6*(t[n-1] - t_rel)
end
if abs(dn_fin) lt 10e-6
  let release_dn_us = 1e6*(t[n-1] - t_rel)
end
let release_us = release_up_us
if release_dn_us gt release_up_us
  let release_us = release_dn_us
end
let up_ua = 1e6*up_fin
let dn_ua = 1e6*dn_fin
let w58 = (t gt 5.8u)*(t le 5.9u)
let w60 = (t gt 5.9u)*(t le 6u)
let w70 = (t gt 6.9u)*(t le 7u)
let park_v = mean(v(vctrl)*w58)/mean(w58)
let park_vtune_v = mean(v(vtune)*w58)/mean(w58)
let release_dv_mv = 1e3*(mean(v(vctrl)*w70)/mean(w70) - mean(v(vctrl)*w60)/mean(w60))
echo "park_us = $&park_us"
echo "park_v = $&park_v"
echo "park_vtune_v = $&park_vtune_v"
echo "release_up_us = $&release_up_us"
echo "release_dn_us = $&release_dn_us"
echo "release_us = $&release_us"
echo "up_ua = $&up_ua"
echo "dn_ua = $&dn_ua"
echo "release_dv_mv = $&release_dv_mv"
* ---- end measure
* the current the bias block sinks (not a measure of the tests' waveforms)
let ib_cp_ua = 1e6*i(vibp)[n-1]
echo "ib_cp_ua = $&ib_cp_ua"
.endc
.end
