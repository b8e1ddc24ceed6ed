* quad bench: the quadrature divider alone, every trim at mid-code, no mismatch
*
* Feeds rows qdiv_skew and qdiv_duty (the divider's own configuration, signoff/qdiv.toml).
* Cell: qdiv (signoff supplies it and the corner's models; by hand, place a header of the corner's
* kit sections, .param vdd and .temp, and the cell's netlist before this deck).
* Source: a differential 2.5 GHz sine, 0.5 V peak a side at DC 0 V (the tank's smallest swing),
* through 125 ohm a side (the resistive part of a Q = 10 tank of about 1.6 nH at resonance).
* Loads: 40 fF kit MIM on each phase (the serializer). vb: a diode nfet L = 0.5 um, W = 10 um fed
* 100 uA, as the bias block makes vb_cml. Every dly and dty code at 32 (bit 5 at vdd, bits 4..0 at 0).
* One transient of 25.5 ns, steps of at most 2 ps; figures from the edges after 21 ns (the coupling
* caps and the slices' self-bias settle with a time constant of about 3.5 ns at ss). On the extracted
* divider at tt, steps of at most 1 ps read skew 0.306 deg and duty 0.97 %, 2 ps 0.3105 deg and
* 0.9675 % (293 s alone, by hand); 5 ps moved the known-answer tests' spacings by 0.08 deg.
* Prints:
*   skew_deg   worst of the four adjacent rising-edge spacings I->Q, Q->Ib, Ib->Qb, Qb->I against
*              90 deg (set to 999 when the output is not the input divided by two)
*   duty_pct   worst |duty - 50| of the four phases, % (high time at vdd/2 over the period)
*   and beside them: iq qib ibqb qbi (deg), dty_i dty_ib dty_q dty_qb (%), fghz ratio, pwr_mw

.param fin=2.5e9 amp=0.5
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

Vhi hi 0 {vdd}                                                      $ code 32: bit 5 of every trim at vdd
Xdut vdd 0 ckp ckn vb hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0
+ hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 i ib q qb qdiv

XCli i 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3                     $ 40 fF serializer load
XClib ib 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClq q 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClqb qb 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3

.control
set num_threads=1
tran 2p 25.5n 0 2p
let vh = v(vdd)[0]/2
meas tran ti0 when v(i)=$&vh rise=1 td=21n
meas tran tq0 when v(q)=$&vh rise=1 td=ti0
meas tran tib0 when v(ib)=$&vh rise=1 td=tq0
meas tran tqb0 when v(qb)=$&vh rise=1 td=tib0
meas tran ti1 when v(i)=$&vh rise=1 td=tqb0
meas tran ti4 when v(i)=$&vh rise=4 td=tqb0
meas tran tif when v(i)=$&vh fall=1 td=ti0
meas tran tqf when v(q)=$&vh fall=1 td=tq0
meas tran tibf when v(ib)=$&vh fall=1 td=tib0
meas tran tqbf when v(qb)=$&vh fall=1 td=tqb0
meas tran ivdd avg i(Vsup) from=ti1 to=ti4
let per = (ti4 - ti1)/3
let fghz = 1e-9/per
let ratio = 2.5/fghz                                                $ input 2.5 GHz over output
let iq = (tq0 - ti0)/per*360
let qib = (tib0 - tq0)/per*360
let ibqb = (tqb0 - tib0)/per*360
let qbi = (ti1 - tqb0)/per*360
let skew = max(max(abs(iq - 90), abs(qib - 90)), max(abs(ibqb - 90), abs(qbi - 90)))
if abs(ratio - 2) > 0.002
  let skew = 999
end
let di = (tif - ti0)/per*100
let dq = (tqf - tq0)/per*100
let dib = (tibf - tib0)/per*100
let dqb = (tqbf - tqb0)/per*100
let duty = max(max(abs(di - 50), abs(dq - 50)), max(abs(dib - 50), abs(dqb - 50)))
let pwr = -ivdd*v(vdd)[0]*1e3
echo "skew_deg = $&skew"
echo "duty_pct = $&duty"
echo "iq = $&iq"
echo "qib = $&qib"
echo "ibqb = $&ibqb"
echo "qbi = $&qbi"
echo "dty_i = $&di"
echo "dty_ib = $&dib"
echo "dty_q = $&dq"
echo "dty_qb = $&dqb"
echo "fghz = $&fghz"
echo "ratio = $&ratio"
echo "pwr_mw = $&pwr"
.endc
.end
