* quad bench: the quadrature divider fed as in the IP, every trim at mid-code, no mismatch
*
* Feeds rows qdiv_skew and qdiv_duty (the divider's own configuration, signoff/qdiv.toml).
* Cell: qdiv (signoff supplies it, extracted, and the corner's models; by hand, place a header of the
* corner's kit sections, .param vdd and .temp, and the cell's netlist before this deck, run from the
* project's root). The bias block, the oscillator and its coil are included by path, as the IP has
* them (top level: Xbias, Xvco, Xcoil, the tank wire to presc and qdiv):
* vb: the bias block's vb_cml at the corner (its constant-gm current, never a fixed one).
* Drive: the oscillator itself, its tail from the same bias block's ib_vco, its tank started by .ic,
*   fast high until 300 ns and low from 300.1 ns: the tail's amplitude loop starts from the still
*   tank's full tail current and settles with its filter bypassed, then the filter is put in as in
*   lock (the loop at band 18, vtune 1.3 V, from that start: half the peak-to-peak a side 0.587 /
*   0.608 / 0.592 V at 100 ns against 0.634 / 0.607 / 0.642 V settled, and within 1 mV of it from
*   275 ns, at tt / ss / ff; scratch runs of the oscillator bench's settle deck over 600 ns,
*   schematic); band 18 at vtune 1.3 V: near 2.5 GHz at every corner (2.53 GHz at ss, this deck on the
*   schematic) and the least swing there (the swing grows with the band, and falls a little with
*   vtune: 0.55 / 0.56 / 0.59 V a side in bands 16 / 18 / 20 at ss, oscillator scan by hand with
*   25 fF for the divider); qdiv on outp/outn with the top level's 5 fF tank wire, and the
*   prescaler's input (6.7 fF each side, divider bench, schematic) as a kit MIM.
* Loads: 40 fF kit MIM on each phase (the serializer). Every dly and dty code at 32 (bit 5 at vdd,
* bits 4..0 at 0).
* One transient of 335 ns, steps of at most 2 ps; figures from the edges after 330 ns, 30 ns after fast
* falls (the release's charge injection is about 0.3 mV on the tail's gate; the coupling caps and the
* slices' self-bias settle with a time constant of a few ns), over the same 5 ns as before the
* amplitude loop. Only the vectors the figures read are kept.
* Prints:
*   skew_deg   worst of the four adjacent rising-edge spacings I->Q, Q->Ib, Ib->Qb, Qb->I against
*              90 deg (set to 999 when the output is not the tank divided by two)
*   duty_pct   worst |duty - 50| of the four phases, % (high time at vdd/2 over the period)
*   and beside them: iq qib ibqb qbi (deg), dty_i dty_ib dty_q dty_qb (%), fghz (output), ftank_ghz,
*   ratio (tank over output), swing_v (half the peak-to-peak of ckp, the divider's input, over the
*   window), ibias_ua (the bias block's ib_vco, which equals its vb_cml diode's current by design),
*   pwr_mw (the divider's supply alone)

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

Vhi hi 0 {vdd}                                                      $ code 32: bit 5 of every trim at vdd
Xdut vdd 0 ckp ckn vb hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0
+ hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 i ib q qb qdiv

XCli i 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3                     $ 40 fF serializer load
XClib ib 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClq q 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClqb qb 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3

.control
set num_threads=1
save v(i) v(q) v(ib) v(qb) v(ckp) v(ckn) v(vdd) i(vsup) i(vmib)
tran 2p 335n 0 2p
let vh = v(vdd)[0]/2
meas tran ti0 when v(i)=$&vh rise=1 td=330n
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
meas tran ckmax max v(ckp) from=ti1 to=ti4
meas tran ckmin min v(ckp) from=ti1 to=ti4
meas tran iref avg i(Vmib) from=ti1 to=ti4
* the tank's period over 8 of its periods, where ckp - ckn rises through 20 mV (a still tank never
* does: ratio stays 0 and skew 999)
let tk1 = 0
let tk9 = 0
let vtk = v(ckp) - v(ckn)
meas tran tk1 when vtk=0.02 rise=1 td=ti0
meas tran tk9 when vtk=0.02 rise=9 td=ti0
let per = (ti4 - ti1)/3
let fghz = 1e-9/per
let ftank = 0
let ratio = 0
if tk9 > tk1
  let ftank = 8e-9/(tk9 - tk1)
  let ratio = ftank/fghz                                            $ tank over output
end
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
let swing = (ckmax - ckmin)/2
let ibias = abs(iref)*1e6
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
echo "ftank_ghz = $&ftank"
echo "ratio = $&ratio"
echo "swing_v = $&swing"
echo "ibias_ua = $&ibias"
echo "pwr_mw = $&pwr"
.endc
.end
