* qdiv bench: the quadrature divider driven from a tank-like source, each phase loaded as in the IP
*
* Cells: qdiv (ip/qdiv.sp). The kit's models and the cell come from signoff (signoff sim) or, by hand,
* from a header of the corner's kit sections plus ip/qdiv.sp placed before this deck.
* Source: a differential sine of 0.5 V peak on each side (the tank's minimum swing, block interfaces page)
* at DC 0 V, through 125 ohm a side (the resistive part of a Q = 10 tank of about 1.6 nH at
* resonance, 250 ohm differential). Loads: 40 fF kit MIM cap on each phase (the serializer) and 5 fF
* (the monitor's inputs). vb: a diode nfet L = 0.5 um, W = 10 um fed 100 uA, as bias makes vb_cml.
* Runs, at the corner given by the header: 2.5 GHz input with every code at mid-code (base), the quad
* code at 31, 33, 0, 63, the duty code of phase I at 15, 17, 0, 31, and 2.9 GHz at mid-code (the speed
* margin: 2.56 GHz plus 13 %). Ten transients of 25.5 ns with 1 ps steps, about 11 minutes a corner
* on one core. Figures are read from 21 ns on, over one output period for spacings and duties and
* three for frequency and power: the coupling caps and self-bias settle with a time constant of
* 2.5 ns at tt and 3.5 ns at ss; read from 6 ns they showed a false 3.5 deg spacing error at tt,
* and from 13 ns a false 0.36 deg at ss.
* Prints (schematic figures; no locked row reads them yet; they feed the datasheet and the qtrim and
* loop benches' expectations):
*   cin_ff               load on each tank node, from a small-signal run at 2.5 GHz
*   fghz_TAG             output frequency (I rising edges over 3 periods), TAG = base, q31, ...
*   ratio_TAG            input over output frequency (2 when the divider works)
*   iq_TAG qib_TAG ibqb_TAG qbi_TAG   the four adjacent rising-edge spacings, degrees
*   qerr_TAG             worst |spacing - 90|, degrees (the quadrature error, block interfaces page, "Quadrature and duty")
*   dty_i_TAG dty_ib_TAG dty_q_TAG dty_qb_TAG   duty of each phase, % (high time at vdd/2 over period)
*   tr_TAG tf_TAG        rise and fall time of I, 20-80 %, ps
*   pwr_TAG              power from the qdiv supply, mW (averaged over 3 output periods)
*   swing_TAG            CML swing of the master's mp node, peak to peak, mV

.param fin=2.5e9 qc=32 dci=16 amp=0.5
.options method=trap
.ic v(xdut.sp)=1.6 v(xdut.sn)=1.2                                 $ a start state: the symmetric op point would not break by itself

Vsup vdd 0 {vdd}                                                    $ the qdiv supply alone
Vbsup vddb 0 {vdd}                                                  $ the bench's bias supply
Ibias vddb vb 100u                                                  $ what bias sinks through its vb_cml diode
XMb vb vb 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.3 ps=10.3
Cw_vb vb 0 10f                                                      $ 100 um from bias

Vsp srcp 0 SIN(0 {amp} {fin} 0 0 0) AC 1
Vsn srcn 0 SIN(0 {amp} {fin} 0 0 180)
Rsp srcp ckp 125
Rsn srcn ckn 125

* static codes: quad = qc, dty_i = dci, the other phases at 16
Vq5 quad5 0 {vdd*(floor(qc/32)-2*floor(qc/64))}
Vq4 quad4 0 {vdd*(floor(qc/16)-2*floor(qc/32))}
Vq3 quad3 0 {vdd*(floor(qc/8)-2*floor(qc/16))}
Vq2 quad2 0 {vdd*(floor(qc/4)-2*floor(qc/8))}
Vq1 quad1 0 {vdd*(floor(qc/2)-2*floor(qc/4))}
Vq0 quad0 0 {vdd*(qc-2*floor(qc/2))}
Vdi4 dty_i4 0 {vdd*(floor(dci/16)-2*floor(dci/32))}
Vdi3 dty_i3 0 {vdd*(floor(dci/8)-2*floor(dci/16))}
Vdi2 dty_i2 0 {vdd*(floor(dci/4)-2*floor(dci/8))}
Vdi1 dty_i1 0 {vdd*(floor(dci/2)-2*floor(dci/4))}
Vdi0 dty_i0 0 {vdd*(dci-2*floor(dci/2))}
Vmid vmid 0 {vdd}                                                   $ code 16 of the other phases: bit 4 high
Rd_ib4 dty_ib4 vmid 1
Rd_q4 dty_q4 vmid 1
Rd_qb4 dty_qb4 vmid 1
Rd_ib3 dty_ib3 0 1
Rd_ib2 dty_ib2 0 1
Rd_ib1 dty_ib1 0 1
Rd_ib0 dty_ib0 0 1
Rd_q3 dty_q3 0 1
Rd_q2 dty_q2 0 1
Rd_q1 dty_q1 0 1
Rd_q0 dty_q0 0 1
Rd_qb3 dty_qb3 0 1
Rd_qb2 dty_qb2 0 1
Rd_qb1 dty_qb1 0 1
Rd_qb0 dty_qb0 0 1

Xdut vdd 0 ckp ckn vb quad5 quad4 quad3 quad2 quad1 quad0
+ dty_i4 dty_i3 dty_i2 dty_i1 dty_i0 dty_ib4 dty_ib3 dty_ib2 dty_ib1 dty_ib0
+ dty_q4 dty_q3 dty_q2 dty_q1 dty_q0 dty_qb4 dty_qb3 dty_qb2 dty_qb1 dty_qb0 i ib q qb qdiv

XCli i 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3                     $ 40 fF serializer load
XClib ib 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClq q 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClqb qb 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
Cmon_i i 0 5f                                                       $ monitor's inputs
Cmon_ib ib 0 5f
Cmon_q q 0 5f
Cmon_qb qb 0 5f

.control
set num_threads=1
* load on each tank node: ckp's current from a 1 V small-signal source through 125 ohm
ac lin 1 2.5e9 2.5e9
let zin = v(ckp)/(1 - v(ckp)) * 125
let cin = imag(1/zin)/(2*pi*2.5e9)
let cin_ff = real(cin)*1e15
echo "cin_ff = $&cin_ff"

set tags = ( base q31 q33 q0 q63 d15 d17 d0 d31 f29 )
set qcs =  ( 32   31  33  0  63  32  32  32 32  32 )
set dcis = ( 16   16  16  16 16  15  17  0  31  16 )
set fins = ( 2.5e9 2.5e9 2.5e9 2.5e9 2.5e9 2.5e9 2.5e9 2.5e9 2.5e9 2.9e9 )
* the case counter is a variable, not a vector: each tran starts a new plot without the old vectors
set k = 0
foreach tag $tags
  let kv = $k + 1
  set k = $&kv
  set qcv = $qcs[$k]
  set dciv = $dcis[$k]
  set finv = $fins[$k]
  alterparam qc = $qcv
  alterparam dci = $dciv
  alterparam fin = $finv
  reset
  tran 1p 25.5n 0 1p
  let vh = v(vdd)[0]/2
  let v20 = v(vdd)[0]*0.2
  let v80 = v(vdd)[0]*0.8
* the coupling caps and the self-bias settle to < 0.03 deg by 21 ns at every corner (3.5 ns at ss)
  let tst = 21e-9
  meas tran ti0 when v(i)=$&vh rise=1 td=$&tst
  meas tran tq0 when v(q)=$&vh rise=1 td=$&ti0
  meas tran tib0 when v(ib)=$&vh rise=1 td=$&tq0
  meas tran tqb0 when v(qb)=$&vh rise=1 td=$&tib0
  meas tran ti1 when v(i)=$&vh rise=1 td=$&tqb0
  meas tran ti4 when v(i)=$&vh rise=4 td=$&tqb0
  meas tran tif when v(i)=$&vh fall=1 td=$&ti0
  meas tran tibf when v(ib)=$&vh fall=1 td=$&tib0
  meas tran tqf when v(q)=$&vh fall=1 td=$&tq0
  meas tran tqbf when v(qb)=$&vh fall=1 td=$&tqb0
  meas tran tr trig v(i) val=$&v20 rise=1 td=$&tif targ v(i) val=$&v80 rise=1 td=$&tif
  meas tran tf trig v(i) val=$&v80 fall=1 td=$&ti1 targ v(i) val=$&v20 fall=1 td=$&ti1
  meas tran ivdd avg i(Vsup) from=$&ti1 to=$&ti4
  meas tran mpmax max v(xdut.mp) from=$&ti1 to=$&ti4
  meas tran mpmin min v(xdut.mp) from=$&ti1 to=$&ti4
  let per = (ti4 - ti1)/3
  let fghz = 1e-9/per
  let ratio = $finv/fghz*1e-9
  let iq = (tq0 - ti0)/per*360
  let qib = (tib0 - tq0)/per*360
  let ibqb = (tqb0 - tib0)/per*360
  let qbi = (ti1 - tqb0)/per*360
  let qerr = max(max(abs(iq - 90), abs(qib - 90)), max(abs(ibqb - 90), abs(qbi - 90)))
  let di = (tif - ti0)/per*100
  let dib = (tibf - tib0)/per*100
  let dq = (tqf - tq0)/per*100
  let dqb = (tqbf - tqb0)/per*100
  let trps = tr*1e12
  let tfps = tf*1e12
  let pwr = -ivdd*v(vdd)[0]*1e3
  let swing = (mpmax - mpmin)*1e3
  echo "fghz_$tag = $&fghz"
  echo "ratio_$tag = $&ratio"
  echo "iq_$tag = $&iq"
  echo "qib_$tag = $&qib"
  echo "ibqb_$tag = $&ibqb"
  echo "qbi_$tag = $&qbi"
  echo "qerr_$tag = $&qerr"
  echo "dty_i_$tag = $&di"
  echo "dty_ib_$tag = $&dib"
  echo "dty_q_$tag = $&dq"
  echo "dty_qb_$tag = $&dqb"
  echo "tr_$tag = $&trps"
  echo "tf_$tag = $&tfps"
  echo "pwr_$tag = $&pwr"
  echo "swing_$tag = $&swing"
end
.endc
.end
