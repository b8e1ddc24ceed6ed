* qdiv code bench: every code of phase I's delay and duty trims (dly_i, dty_i 0..63) at one corner
*
* Cell: qdiv (ip/qdiv.sp). Run by hand or by the make target: a header of the corner's kit sections,
* .param vdd and .temp, then ip/qdiv.sp, then this deck (no locked row reads it; its figures go to the
* datasheet and to the trim benches' expectations).
* Fed as in the IP, as the quad bench: vb is the bias block's vb_cml at the corner; the drive is the
* oscillator (its tail from the same bias block's ib_vco, band 18 at vtune 1.3 V, tank started by
* .ic, fast high until 300 ns and low from 300.1 ns: the tail's amplitude loop starts from the still
* tank's full tail current and settles with its filter bypassed, within 1 mV of its swing from 275 ns
* at every corner, then the filter is put in as in lock, as in the quad bench) with the coil, the top level's tank wire and the prescaler's input. Loads: 40 fF
* kit MIM on each phase. The other phases' codes at 32. The output period (tper) is twice the
* tank's, measured over 40 tank periods from 330 ns on.
* Two transients of 591 ns in steps of at most 2 ps: the swept trim's six bits are a binary counter of pulse
* sources that steps the code 0, 1, .. 63 every 4 ns (five output periods) from 331 ns on (30 ns after
* fast falls; the same windows as before the amplitude loop, 310 ns later); the other
* trim of phase I stays at 32. Each code is read in the fourth period of its window: after a step of
* 16 duty codes the duty is within 0.1 % of its final value after three periods and drifts 0.08 %
* more over the next five (ss, extracted, by hand); the coupling caps and the self-bias follow the
* tank's swing within a few ns. Code 32 is the reference of each sweep.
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
*   TRIM_ratio      tank over output frequency over three periods of window 32 (2 when dividing)
*   TRIM_missing    windows whose edges were not found; when not 0 the step and range figures
*                   print 999 and TRIM_mono 0

.param sd=1 t0=331n tw=4n
.param band4=1 band3=0 band2=0 band1=1 band0=0 vtune=1.3
.options method=trap
.include ip/bias.sp
.include ip/vco.sp
.include ip/coil.sp
.ic v(xdut.sp)=1.6 v(xdut.sn)=1.2 v(lp)=0.1 v(ln)=-0.1           $ start states for speed: the latches (their own start from the IP's power-up is the qstart bench's row qdiv_start, which this deck does not stand in for) and the tank

Vsup vdd 0 {vdd}                                                    $ the divider's supply alone
Vosc vddo 0 {vdd}                                                   $ the bias block's and the oscillator's supply
Xbias vddo 0 vddo ib_cp ib_vco_m vb ib_mon bias                     $ en high; ib_cp and ib_mon sink from vddo
Vmib ib_vco_m ib_vco 0                                              $ ammeter: the oscillator's reference current
Cw_vb vb 0 10f                                                      $ 100 um from bias
Vtun vtune 0 {vtune}
Vb4 b4 0 {vdd*band4}
Vb3 b3 0 {vdd*band3}
Vb2 b2 0 {vdd*band2}
Vb1 b1 0 {vdd*band1}
Vb0 b0 0 {vdd*band0}
Vfast fast 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)                      $ the sequencer's start-up bypass: settle, then as in lock
Xvco vddo 0 vtune b4 b3 b2 b1 b0 fast ib_vco lp ln ckp ckn vco      $ fast high until 300 ns
Xcoil lp ln 0 0 coil                                                $ centre tap at vss
Cw_ckp ckp 0 5f                                                     $ top level: 50 um tank -> presc and qdiv
Cw_ckn ckn 0 5f
XCpp ckp 0 sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68                 $ the prescaler's input, 6.7 fF
XCpn ckn 0 sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68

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
* only what the figures read
  save v(i) v(q) v(ckp) v(ckn) v(vdd)
  tran 2p 591n 0 2p
* the counter and its windows as on the .param line: t0 = 331 ns, tw = 4 ns; the output period
* twice the tank's, over 40 tank periods
  let tzero = 331e-9
  let twin = 4e-9
  meas tran tk0 when v(ckp)=v(ckn) rise=1 td=330n
  meas tran tk40 when v(ckp)=v(ckn) rise=41 td=330n
  let tper = (tk40 - tk0)/20
  let vh = v(vdd)[0]/2
  let edge = vector(64)*0
  let duty = vector(64)*0
  let nbad = 0
  let c = 0
  while c < 64
* window c holds code c; read its fourth period (rising edge, the next fall, Q's next rise)
    let ts = tzero + c*twin + 2.9*tper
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
  let ratio = (tp3 - tp0)/3/(tper/2)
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
