* cp_match: pump up and dn currents, their match over vctrl 0.4..1.3 V, the trim codes, and Icp x R1
* (schematic). vctrl is held by a bench source (swept); each pump's ib is sunk by its own bias block
* (ip/bias.sp, ib_cp: 20 uA at tt, its constant-gm current at the corner), supplied from the corner's
* vdd, through a 0 V ammeter; the block's ib_vco and ib_mon sink from vdd.
* Static inputs stand for the pfd: A up only, B dn only, C both on (the net current is the mismatch
* that the pump delivers at lock); D, E, F up only at icp codes 00, 01, 11. R1 is a copy of the
* filter's R1 (res_high_po W = 0.69 L = 24.52) measured in the same run.
* Feeds the project's row cp_match (match_pct <= 3).
* Figures:
*   icp_ua                 up current at vctrl 0.85 V, code 10 (300 uA nominal)
*   icp_min_ua icp_max_ua  the smallest and largest of up and dn over 0.4..1.3 V
*   match_pct              worst |Iup - Idn| / mean over 0.4..1.3 V (architecture: <= 3 %)
*   net_pct                worst |Inet| / mean with both on, the same quantity seen at the output
*   icp_r1_v               Icp x R1 at 0.85 V (architecture: within +-15 % over corners)
*   trim_00 trim_01 trim_11  up current at those codes over the code-10 current at 0.85 V
*   ib_pin_v               voltage of the ib pin (the bias block's sinking mirror needs >= 0.5 V)
*   ib_cp_ua               the current pump A's bias block sinks (at 0.85 V)
* Models, supply and temperature: signoff supplies them at each corner; run by hand from benches/ the
* lines below load tt at 1.8 V (ngspice's default temperature is 27 C).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/bias.sp
.include ../ip/cp.sp

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vc vc 0 0.85
XA vdd 0 hi lo lo hi ibA lo hi lo cA cp
VmA vc cA 0
XbA vdd 0 hi ibAs vdd vbA vdd bias
VibA ibA ibAs 0
XB vdd 0 lo hi hi lo ibB lo hi lo cB cp
VmB vc cB 0
XbB vdd 0 hi ibBs vdd vbB vdd bias
VibB ibB ibBs 0
XC vdd 0 hi lo hi lo ibC lo hi lo cC cp
VmC vc cC 0
XbC vdd 0 hi ibCs vdd vbC vdd bias
VibC ibC ibCs 0
XD vdd 0 hi lo lo hi ibD lo lo lo cD cp
VmD vc cD 0
XbD vdd 0 hi ibDs vdd vbD vdd bias
VibD ibD ibDs 0
XE vdd 0 hi lo lo hi ibE lo lo hi cE cp
VmE vc cE 0
XbE vdd 0 hi ibEs vdd vbE vdd bias
VibE ibE ibEs 0
XF vdd 0 hi lo lo hi ibF lo hi hi cF cp
VmF vc cF 0
XbF vdd 0 hi ibFs vdd vbF vdd bias
VibF ibF ibFs 0
* R1 copy, 1 V across it
XR1 r1a 0 0 sky130_fd_pr__res_high_po W=0.69 L=24.52
Vr1 r1a 0 1

.control
set num_threads=1
dc vc 0.4 1.3 0.01
let iup = -i(vma)
let idn = i(vmb)
let inet = -i(vmc)
let imean = 0.5*(iup + idn)
let mis = abs(iup - idn)/imean
let net = abs(inet)/imean
let match_pct = 100*vecmax(mis)
let net_pct = 100*vecmax(net)
let icp_min_ua = 1e6*vecmin(iup)
let icp_min_dn = 1e6*vecmin(idn)
let icp_max_ua = 1e6*vecmax(iup)
let icp_max_dn = 1e6*vecmax(idn)
if icp_min_dn < icp_min_ua
  let icp_min_ua = icp_min_dn
end
if icp_max_dn > icp_max_ua
  let icp_max_ua = icp_max_dn
end
print match_pct net_pct icp_min_ua icp_max_ua
op
let icp_ua = -1e6*i(vma)
let r1_ohm = 1/i(vr1)
let r1_ohm = abs(r1_ohm)
let icp_r1_v = -i(vma)*r1_ohm
let trim_00 = i(vmd)/i(vma)
let trim_01 = i(vme)/i(vma)
let trim_11 = i(vmf)/i(vma)
let ib_pin_v = v(iba)
let ib_cp_ua = 1e6*i(viba)
print icp_ua r1_ohm icp_r1_v trim_00 trim_01 trim_11 ib_pin_v ib_cp_ua
.endc
.end
