* cp_step: the replica (matching) loop's step response (schematic). Three pumps, pfd idle, vctrl held by
* bench sources at 0.45, 0.85 and 1.25 V, each stepped +10 mV at 1 us and back at 3 us (1 ns edges);
* the replica node nrep follows vctrl through A2, vbp and the replica source. Each pump's ib is sunk by
* its own bias block (ip/bias.sp, ib_cp: 20 uA at tt, its constant-gm current at the corner), supplied
* from the corner's vdd, through a 0 V ammeter; the block's ib_vco and ib_mon sink from vdd.
* Shows the loop stable at each corner; feeds the project's row cp_replica (settle_ns <= 500).
* Figures (k = lo, mid, hi):
*   overshoot_pct_k   worst of the rising step's overshoot and the falling step's undershoot of nrep,
*                     as a share of the step nrep makes
*   settle_ns_k       last time after either step that nrep is more than 2 % of its step from its
*                     mean over the last 0.1 us before the next step (or the end)
*   overshoot_pct settle_ns   the worst of the three
*   ib_cp_ua          the current pump M's bias block sinks (mean over the run)
* Models, supply and temperature: signoff supplies them at each corner; run by hand from benches/ the
* lines below load tt at 1.8 V (ngspice's default temperature is 27 C).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/bias.sp
.include ../ip/cp.sp

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vlo_s clo 0 pwl(0 0.45 1u 0.45 1.001u 0.46 3u 0.46 3.001u 0.45)
Vmid_s cmid 0 pwl(0 0.85 1u 0.85 1.001u 0.86 3u 0.86 3.001u 0.85)
Vhi_s chi 0 pwl(0 1.25 1u 1.25 1.001u 1.26 3u 1.26 3.001u 1.25)
XL vdd 0 lo hi lo hi ibL lo hi lo clo cp
XbL vdd 0 hi ibLs vdd vbL vdd bias
VibL ibL ibLs 0
XM vdd 0 lo hi lo hi ibM lo hi lo cmid cp
XbM vdd 0 hi ibMs vdd vbM vdd bias
VibM ibM ibMs 0
XH vdd 0 lo hi lo hi ibH lo hi lo chi cp
XbH vdd 0 hi ibHs vdd vbH vdd bias
VibH ibH ibHs 0
Erl rlo 0 xl.nrep 0 1
Erm rmid 0 xm.nrep 0 1
Erh rhi 0 xh.nrep 0 1

.options method=trap
.control
set num_threads=1
tran 0.5n 5u
* ---- measure: tests/test_cp_measure.py runs these lines on known waveforms
let t = time
let overshoot_pct = 0
let settle_ns = 0
foreach k lo mid hi
  let r = v(r{$k})
  let w0 = (t gt 0.9u)*(t le 1u)
  let w1 = (t gt 2.9u)*(t le 3u)
  let w2 = (t gt 4.9u)*(t le 5u)
  let a0 = mean(r*w0)/mean(w0)
  let a1 = mean(r*w1)/mean(w1)
  let a2 = mean(r*w2)/mean(w2)
  let wu = (t gt 1u)*(t lt 3u)
  let wd = (t gt 3u)*(t lt 5u)
  let pk = vecmax(r*wu - 1e3*(1 - wu))
  let tr = vecmin(r*wd + 1e3*(1 - wd))
  let up = a1 - a0
  let dwn = a1 - a2
  let os = 100*(pk - a1)/up
  let us = 100*(a2 - tr)/dwn
  if us gt os
    let os = us
  end
  let b1 = wu*(abs(r - a1) gt 0.02*abs(up))
  let b2 = wd*(abs(r - a2) gt 0.02*abs(dwn))
  let s1 = 1e9*vecmax((t - 1u)*b1)
  let s2 = 1e9*vecmax((t - 3u)*b2)
  if s2 gt s1
    let s1 = s2
  end
  if (up lt 0.005) or (dwn lt 0.005)
    echo "nrep of $k does not follow the step"
    let os = 1000
    let s1 = 1e6
  end
  echo "overshoot_pct_$k = $&os"
  echo "settle_ns_$k = $&s1"
  if os gt overshoot_pct
    let overshoot_pct = os
  end
  if s1 gt settle_ns
    let settle_ns = s1
  end
end
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
* ---- end measure
* the current the bias block sinks (not a measure of the tests' waveforms)
let ib_cp_ua = 1e6*mean(i(vibm))
echo "ib_cp_ua = $&ib_cp_ua"
.endc
.end
