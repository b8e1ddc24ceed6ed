* qdiv noise bench: one converter slice's jitter share, 10 kHz..20 MHz (estimate, for the loop model)
*
* Cells: qdiv and qslice (ip/qdiv.sp). Run by hand: a header of the corner's kit sections, .param vdd
* and .temp, then ip/qdiv.sp, then this deck. No row reads it; its figure is the model's qdiv share
* (architecture, budgets: qdiv <= 0.3 ps of the 10 kHz..20 MHz jitter).
* Method (an estimate): an edge moves by the noise at a node over that node's slope at the crossing.
* The slice's first stage sits at its own trip point (its feedback resistor), so a .noise run of a
* slice at its operating point is a run at its switching point. The node is the first stage's output
* b: its noise holds the first stage's, the feedback resistor's and the coupling's (slow noise that
* the self-bias tracks is not there); the later stages switch on edges as steep or steeper and are
* left out. Two parts:
*   in band   b's noise from 10 kHz to 20 MHz over b's slope: flicker and in-band white noise move
*             the edges directly;
*   folded    b's whole noise, 10 kHz..10 GHz, over b's slope is a per-edge jitter; sampled once an
*             output period it spreads white over 0..fout/2, of which 10 kHz..20 MHz takes the share
*             2 x 20 MHz / 1.25 GHz.
* The slope comes from a transient of the whole divider fed as in the IP, as the quad bench (vb the
* bias block's vb_cml; the oscillator, its tail from the same bias block, band 18 at vtune 1.3 V,
* with the coil, tank wire and the prescaler's input; every code 32, 40 fF a phase), read on phase
* I's slice (b rising, which makes I rise). As in the quad bench, fast is high until 300 ns and low
* from 300.1 ns, so the tail's amplitude loop settles from the still tank's full tail current with
* its filter bypassed, and the slope is read from 331 ns on, over the same 3 ns as before.
* The two .noise runs need no settled oscillator: their slice Xn is fed by the ideal source Vn and
* supplied by the ideal vdd, so nothing of the oscillator reaches xn.b, and their operating point
* (the deck's DC point, fast high) sets only the oscillator's own devices, which are not in the output.
* Prints: slope_b_v_per_ns vn_b_band_uv vn_b_total_uv jit_in_band_ps jit_folded_ps jitter_ps (the
*   root sum of the two parts, one slice; an estimate)

.param band4=1 band3=0 band2=0 band1=1 band0=0 vtune=1.3
.options method=trap
.include ip/bias.sp
.include ip/vco.sp
.include ip/coil.sp
.ic v(xdut.sp)=1.6 v(xdut.sn)=1.2 v(lp)=0.1 v(ln)=-0.1           $ start states for speed: the latches (their own start from the IP's power-up is the qstart bench's row qdiv_start, which this deck does not stand in for) and the tank

Vsup vdd 0 {vdd}
Vosc vddo 0 {vdd}                                                   $ the bias block's and the oscillator's supply
Xbias vddo 0 vddo ib_cp ib_vco_m vb ib_mon bias                     $ en high
Vmib ib_vco_m ib_vco 0
Cw_vb vb 0 10f
Vtun vtune 0 {vtune}
Vb4 b4 0 {vdd*band4}
Vb3 b3 0 {vdd*band3}
Vb2 b2 0 {vdd*band2}
Vb1 b1 0 {vdd*band1}
Vb0 b0 0 {vdd*band0}
Vfast fast 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)                      $ the sequencer's start-up bypass: settle, then as in lock
Xvco vddo 0 vtune b4 b3 b2 b1 b0 fast ib_vco lp ln ckp ckn vco      $ fast high until 300 ns
Xcoil lp ln 0 0 coil
Cw_ckp ckp 0 5f
Cw_ckn ckn 0 5f
XCpp ckp 0 sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68                 $ the prescaler's input, 6.7 fF
XCpn ckn 0 sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68

Vhi hi 0 {vdd}                                                      $ code 32: bit 5 at vdd
Xdut vdd 0 ckp ckn vb hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0
+ hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 i ib q qb qdiv
XCli i 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3                     $ 40 fF serializer load
XClib ib 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClq q 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClqb qb 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3

* the slice for .noise: its input held at the CML node's mean level (the source's own noise is
* not the slice's), its codes at 32, its output loaded as phase I's
Vn nin 0 DC {vdd-0.3} AC 1
Xn vdd 0 nin hi 0 0 0 0 0 hi 0 0 0 0 0 nout qslice
XCln nout 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3

.control
set num_threads=1
* default sparse solver: KLU breaks .noise
noise v(xn.b) Vn dec 50 10k 20meg
setplot noise2
let vb_band = onoise_total
noise v(xn.b) Vn dec 50 10k 10g
setplot noise4
let vb_all = onoise_total
save v(xdut.xsi.b)
tran 1p 335.5n 0 1p
meas tran bmax max v(xdut.xsi.b) from=331n to=334n
meas tran bmin min v(xdut.xsi.b) from=331n to=334n
* b's slope: 0.2 V about the middle of its swing over the time it takes to cross it
let blo = (bmax + bmin)/2 - 0.1
let bhi = (bmax + bmin)/2 + 0.1
meas tran dtb trig v(xdut.xsi.b) val=$&blo rise=1 td=331n targ v(xdut.xsi.b) val=$&bhi rise=1 td=331n
let slb = 0.2/dtb
let slope_b = slb*1e-9
let vband = noise2.vb_band
let vall = noise4.vb_all
let jin = vband/slb*1e12
let jfold = vall/slb*sqrt(2*20e6/1.25e9)*1e12
let jtot = sqrt(jin^2 + jfold^2)
let vbanduv = vband*1e6
let valluv = vall*1e6
echo "slope_b_v_per_ns = $&slope_b"
echo "vn_b_band_uv = $&vbanduv"
echo "vn_b_total_uv = $&valluv"
echo "jit_in_band_ps = $&jin"
echo "jit_folded_ps = $&jfold"
echo "jitter_ps = $&jtot"
.endc
.end
