* qdiv converter speed: each slice's first stage, gm/(2 pi C) at its operating point against the
* output frequency, with the divider driven at 0.4 V a side (design review R37; outside CI)
*
* Cell: qdiv, extracted (make qdiv-gm CORNER=ss: the corner's kit lines, build/extracted/qdiv_m.spice
* and this deck, run from the project's root). vb: the bias block's vb_cml at the corner.
* Source: a differential 2.56 GHz sine (the highest tank frequency of the plan: 1.28 GHz out) of
* 0.4 V peak a side at DC 0 V straight on ckp/ckn (the swing the dividers must divide from); every
* code at 32; 40 fF kit MIM on each phase.
* gm/(2 pi C): phase I's first stage is a self-biased inverter from node a to node b; in a small-signal
* run about the operating point, v(b)/v(a) = -(gm - s Cgd)/(gds + 1/Rf + s C), whose magnitude falls
* through 1 at gm/(2 pi C) (C: all of b's capacitance on the extraction: wiring, the duty stage's
* gates, the stage's own drains). Read where |v(b)/v(a)| falls through 0 dB.
* Prints: gm_2pic_ghz (that frequency), fout_ghz (phase I's frequency in the transient at 0.4 V a
*   side; 0 when it does not toggle), ratio (input over output), duty_i (%), speed_x (gm_2pic_ghz over
*   the plan's 1.28 GHz output; R37 asks at least 2)

.param fin=2.56e9 amp=0.4
.options method=trap
.include ip/bias.sp
.ic v(xdut.sp)=1.6 v(xdut.sn)=1.2                                 $ a start state for the latches, for speed (their own start: the qstart bench, row qdiv_start)

Vsup vdd 0 {vdd}                                                    $ the divider's supply alone
Vbsup vddb 0 {vdd}                                                  $ the bias block's supply
Xbias vddb 0 vddb vddb vddb vb vddb bias                            $ en high; ib_cp, ib_vco, ib_mon sink from vddb
Cw_vb vb 0 10f                                                      $ 100 um from bias
Vsp ckp 0 SIN(0 {amp} {fin} 0 0 0) AC 0.5
Vsn ckn 0 SIN(0 {amp} {fin} 0 0 180) AC 0.5 180

Vhi hi 0 {vdd}                                                      $ code 32: bit 5 of every trim at vdd
Xdut vdd 0 ckp ckn vb hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0
+ hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 i ib q qb qdiv

XCli i 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3                     $ 40 fF serializer load
XClib ib 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClq q 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClqb qb 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3

.control
set num_threads=1
ac dec 50 10meg 100g
let hdb = db(v(xdut.xsi_b)/v(xdut.xsi_a))
meas ac fu when hdb=0 fall=1
let gm2pic = fu/1e9
let speed = gm2pic/1.28
echo "gm_2pic_ghz = $&gm2pic"
echo "speed_x = $&speed"
tran 2p 25n 0 2p
let vh = v(vdd)[0]/2
let t1 = 0
let t4 = 0
meas tran t1 when v(i)=$&vh rise=1 td=20n
meas tran t4 when v(i)=$&vh rise=4 td=20n
meas tran tf when v(i)=$&vh fall=1 td=t1
let fout = 0
let ratio = 0
let duty = 0
if t4 > t1
  let fout = 3e-9/(t4 - t1)
  let ratio = 2.56/fout
  let duty = (tf - t1)/((t4 - t1)/3)*100
end
echo "fout_ghz = $&fout"
echo "ratio = $&ratio"
echo "duty_i = $&duty"
.endc
.end
