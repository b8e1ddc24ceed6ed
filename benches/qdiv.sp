* qdiv code bench: every code of phase I's delay and duty trims (dly_i, dty_i 0..63) at one corner
*
* Cell: qdiv (ip/qdiv.sp). Run by hand or by the make target: a header of the corner's kit sections,
* .param vdd and .temp, then ip/qdiv.sp, then this deck (no locked row reads it; its figures go to the
* datasheet and to the trim benches' expectations).
* Source: a differential 2.5 GHz sine, 0.5 V peak a side at DC 0 V, through 125 ohm a side (the
* resistive part of a Q = 10 tank of about 1.6 nH). Loads: 40 fF kit MIM on each phase. vb: a diode
* nfet L = 0.5 um, W = 10 um fed 100 uA, as the bias block makes vb_cml. The other phases' codes at 32.
* Two transients of 227 ns in 1 ps steps: the swept trim's six bits are a binary counter of pulse
* sources that steps the code 0, 1, .. 63 every 3.2 ns (four output periods) from 21 ns on; the other
* trim of phase I stays at 32. Each code is read in the third period of its window: a duty code's
* change settles to 0.01 % within two periods (a slice alone, code 32 to 33, ss), the coupling caps
* and the self-bias by 21 ns. Code 32 is the reference of each sweep.
* Prints (schematic figures), TRIM = dly or dty:
*   dly_c<k>       phase I's rising edge at dly code k against code 32, degrees, + = later (read
*                  against Q's next rising edge, whose codes stay at 32)
*   dty_c<k>       phase I's duty at dty code k, %
*   TRIM_step_min TRIM_step_max TRIM_step_mid   smallest, largest and 32 -> 33 step (deg or %)
*   TRIM_lo TRIM_hi  code 0 and code 63 against code 32 (deg or %)
*   TRIM_mono       1 when every step is positive (monotonic over every code), else 0
*   dly_duty_lo dly_duty_hi   phase I's duty at dly codes 0 and 63 against 32 (%): the delay trim's
*                  side effect on duty
*   dty_edge_lo dty_edge_hi   phase I's rising edge at dty codes 0 and 63 against 32 (deg, + = later)
*   TRIM_ratio      input over output frequency over three periods of window 32 (2 when dividing)
*   TRIM_missing    windows whose edges were not found; when not 0 the step and range figures
*                   print 999 and TRIM_mono 0

.param fin=2.5e9 amp=0.5 sd=1 t0=21n tw=3.2n
.options method=trap
.ic v(xdut.sp)=1.6 v(xdut.sn)=1.2                                 $ a start state: the symmetric op point would not break by itself

Vsup vdd 0 {vdd}                                                    $ the divider's supply alone
Vbsup vddb 0 {vdd}                                                  $ the bench's bias supply
Ibias vddb vb 100u                                                  $ what bias sinks through its vb_cml diode
XMb vb vb 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw_vb vb 0 10f                                                      $ 100 um from bias

Vsp srcp 0 SIN(0 {amp} {fin} 0 0 0)
Vsn srcn 0 SIN(0 {amp} {fin} 0 0 180)
Rsp srcp ckp 125
Rsn srcn ckn 125

* phase I's codes: bit k of the swept trim is high in windows where the counter's bit k is 1
* (sd = 1 sweeps dly_i, sd = 0 sweeps dty_i); the trim not swept sits at 32 (bit 5 high)
Vdl5 dly_i5 ndl5 PULSE(0 {vdd*sd} {t0+32*tw-10p} 20p 20p {32*tw-20p} {64*tw})
Vdl5c ndl5 0 {vdd*(1-sd)}
Vdl4 dly_i4 0 PULSE(0 {vdd*sd} {t0+16*tw-10p} 20p 20p {16*tw-20p} {32*tw})
Vdl3 dly_i3 0 PULSE(0 {vdd*sd} {t0+8*tw-10p} 20p 20p {8*tw-20p} {16*tw})
Vdl2 dly_i2 0 PULSE(0 {vdd*sd} {t0+4*tw-10p} 20p 20p {4*tw-20p} {8*tw})
Vdl1 dly_i1 0 PULSE(0 {vdd*sd} {t0+2*tw-10p} 20p 20p {2*tw-20p} {4*tw})
Vdl0 dly_i0 0 PULSE(0 {vdd*sd} {t0+tw-10p} 20p 20p {tw-20p} {2*tw})
Vdt5 dty_i5 ndt5 PULSE(0 {vdd*(1-sd)} {t0+32*tw-10p} 20p 20p {32*tw-20p} {64*tw})
Vdt5c ndt5 0 {vdd*sd}
Vdt4 dty_i4 0 PULSE(0 {vdd*(1-sd)} {t0+16*tw-10p} 20p 20p {16*tw-20p} {32*tw})
Vdt3 dty_i3 0 PULSE(0 {vdd*(1-sd)} {t0+8*tw-10p} 20p 20p {8*tw-20p} {16*tw})
Vdt2 dty_i2 0 PULSE(0 {vdd*(1-sd)} {t0+4*tw-10p} 20p 20p {4*tw-20p} {8*tw})
Vdt1 dty_i1 0 PULSE(0 {vdd*(1-sd)} {t0+2*tw-10p} 20p 20p {2*tw-20p} {4*tw})
Vdt0 dty_i0 0 PULSE(0 {vdd*(1-sd)} {t0+tw-10p} 20p 20p {tw-20p} {2*tw})

Vhi hi 0 {vdd}                                                      $ code 32 of the other phases: bit 5 at vdd
Xdut vdd 0 ckp ckn vb dly_i5 dly_i4 dly_i3 dly_i2 dly_i1 dly_i0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0
+ dty_i5 dty_i4 dty_i3 dty_i2 dty_i1 dty_i0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 i ib q qb qdiv

XCli i 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3                     $ 40 fF serializer load
XClib ib 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClq q 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClqb qb 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3

.control
set num_threads=1
* two cases: k = 1 sweeps dly_i (sd = 1), k = 2 sweeps dty_i (sd = 0). The case counter is a
* variable, not a vector: each tran starts a new plot without the old vectors.
set sds = ( 1 0 )
set k = 0
while $k < 2
  let kv = $k + 1
  set k = $&kv
  set sdv = $sds[$k]
  alterparam sd = $sdv
  reset
  tran 1p 227n 0 1p
* the counter and its windows as on the .param line: t0 = 21 ns, tw = 3.2 ns, output period 0.8 ns
  let tzero = 21e-9
  let twin = 3.2e-9
  let tper = 0.8e-9
  let vh = v(vdd)[0]/2
  let edge = vector(64)*0
  let duty = vector(64)*0
  let nbad = 0
  let c = 0
  while c < 64
* window c holds code c; read its third period (rising edge, the next fall, Q's next rise)
    let ts = tzero + c*twin + 1.9*tper
* a failed measure keeps its old value: preset each below its window and count those not found
    let tr = 0
    let thigh = 0
    let tiq = 0
    meas tran tr when v(i)=$&vh rise=1 td=$&ts
* the high time and the I -> Q time as differences: a measured time keeps about 7 digits, 0.1 ps at 100 ns
    meas tran thigh trig v(i) val=$&vh rise=1 td=$&ts targ v(i) val=$&vh fall=1 td=$&tr
    meas tran tiq trig v(i) val=$&vh rise=1 td=$&ts targ v(q) val=$&vh rise=1 td=$&tr
    if (tr < ts) | (thigh <= 0) | (tiq <= 0) | (thigh > tper) | (tiq > tper)
      let nbad = nbad + 1
    end
    let duty[c] = thigh/tper*100
    let edge[c] = 90 - tiq/tper*360
    let c = c + 1
  end
  let tlast = tzero + 32*twin + 0.05*tper
  meas tran tp0 when v(i)=$&vh rise=1 td=$&tlast
  meas tran tp3 when v(i)=$&vh rise=4 td=$&tlast
  let ratio = 2.5e9*(tp3 - tp0)/3
  if $k = 1
    let val = edge - edge[32]
  else
    let val = duty
  end
  let step = vector(63)
  let c = 0
  while c < 63
    let step[c] = val[c+1] - val[c]
    let c = c + 1
  end
  let smin = vecmin(step)
  let smax = vecmax(step)
  let smid = val[33] - val[32]
  let lo = val[0] - val[32]
  let hi = val[63] - val[32]
  let mono = 0
  if smin > 0
    let mono = 1
  end
* an edge not found in its window voids the sweep: no figure of it may pass
  if nbad > 0
    let mono = 0
    let smin = 999
    let smax = 999
    let smid = 999
    let lo = 999
    let hi = 999
  end
  if $k = 1
    let c = 0
    while c < 64
      let x = val[c]
      echo "dly_c$&c = $&x"
      let c = c + 1
    end
    let a = duty[0] - duty[32]
    let b = duty[63] - duty[32]
    echo "dly_step_min = $&smin"
    echo "dly_step_max = $&smax"
    echo "dly_step_mid = $&smid"
    echo "dly_lo = $&lo"
    echo "dly_hi = $&hi"
    echo "dly_mono = $&mono"
    echo "dly_ratio = $&ratio"
    echo "dly_missing = $&nbad"
    echo "dly_duty_lo = $&a"
    echo "dly_duty_hi = $&b"
  else
    let c = 0
    while c < 64
      let x = val[c]
      echo "dty_c$&c = $&x"
      let c = c + 1
    end
    let a = edge[0] - edge[32]
    let b = edge[63] - edge[32]
    echo "dty_step_min = $&smin"
    echo "dty_step_max = $&smax"
    echo "dty_step_mid = $&smid"
    echo "dty_lo = $&lo"
    echo "dty_hi = $&hi"
    echo "dty_mono = $&mono"
    echo "dty_ratio = $&ratio"
    echo "dty_missing = $&nbad"
    echo "dty_edge_lo = $&a"
    echo "dty_edge_hi = $&b"
  end
end
.endc
.end
