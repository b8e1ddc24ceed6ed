* vco: PMOS cross-coupled LC oscillator, 2.33..2.68 GHz in 32 bands at tt.
*
* Ports (SPICE order): vdd vss vtune band4 band3 band2 band1 band0 ib lp ln outp outn
*   vdd, vss   1.8 V +-5 %, 0 V
*   vtune      control, 0.4..1.3 V from the loop filter; Kvco < 0 (higher vtune, lower frequency)
*   band4..0   static band code, 0 V or vdd; a higher code gives a higher frequency (a bank switch is
*              on while its bit is low; the bits are inverted here by the block's own inverters)
*   ib         100 uA sunk by the bias block from this pin through a diode-connected pfet_01v8 here
*   lp, ln     tank nodes where the coil (ip/coil.sp, outside the drawn cell) connects; its tap ct is
*              at vss, so the tank sits at 0 V DC and swings +-0.55..0.75 V on each side (tt)
*   outp, outn the tank nodes brought out to the dividers through a short met4 run; each divider
*              loads each node with at most 25 fF (two dividers: 50 fF a node)
*
* Sizing (tank equation w^2 = 1 / (L_se * C_se), L_se = L_diff / 2 = 1.8 nH with the 3.6 nH coil):
*   band 31 (all switches off) at 2.68 GHz needs C = 1.96 pF a side, band 0 at 2.33 GHz 2.60 pF:
*   the bank spans 0.61 pF a side in 31 steps of 19.6 fF (spacing 9..12 MHz, about 10.5 MHz mid plan).
*   The varactor spans about 2.3 steps over vtune 0.4..1.3 V, so each band tunes >= 2.0 x its spacing
*   at tt and, with the MIM 12..16 % larger at cap high, >= 1.6 x at ss. |Kvco| = 2.3 * 10.5 MHz / 0.9 V
*   = about 26 MHz/V; the f^3 rise across the bands is offset by the larger swing of the upper bands,
*   which flattens the varactor's C-V.
*   The fixed capacitance is a pfet inversion capacitor, not MIM, so that the cap corners (MIM +-12..16 %)
*   move only the bank: a tank of mostly MIM would move the whole plan by +-6 % and lose 2.44..2.56 GHz.
*   Tail 3.8 mA (37 x the 100 uA reference, 3 % over the ratio at tt): (2/pi) * 3.8 mA * Rp, with
*   Rp = 470..630 ohm from band 0 to 31, gives 1.1..1.5 V differential peak; 7.0 mW from 1.8 V.
*   Schematic, vco bench (signoff sim, tt): 2.332..2.677 GHz, worst overlap 107 %, Kvco -24.7..-28.4
*   MHz/V, tuning 2.08..2.53 x spacing, swing >= 1.16 V, 6.99 mW; ss and ff hold the three rows too.
*   Device figures cite the project's kit tables (tools/kit_tables.py, tt, W = 5 um, |VDS| = 0.9 V) and,
*   for the switch's on-resistance and the inversion capacitor's C-V, scratch sweeps of the same kit.
* Stress: the fixed capacitor's gate-to-channel voltage peaks at vdd plus the tank's peak (about 2.5 V
*   in band 31 at tt), the varactor's at vtune plus the peak (2.0 V), an off switch's drain at vdd plus
*   0.87 x the peak (22.6 / (22.6 + 3.5)); the kit's oxide rating for these peaks is not checked here.
* Junctions: ad/as/pd/ps as the block interfaces page, "Wire loads and junctions", sets them (0.29 um x
*   finger width a strip, drains on the inner strips).
.subckt vco vdd vss vtune band4 band3 band2 band1 band0 ib lp ln outp outn

* ---- bias: 100 uA reference mirrored 1:37 into the tail ----
XMD   ib  ib  vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 m=8 ad=0.58 as=0.725 pd=4.29 ps=5.362       $ diode: 100 uA at 3.1 uA/um, gm/ID = 11 (pfet_01v8 L=0.25 table, Vsg 1.02 V): ib near 0.78 V at tt and >= 0.56 V at ss, cold, 1.71 V; L = 0.25 for flicker and rout
XRF   ib  vbt vss sky130_fd_pr__res_xhigh_po W=0.35 L=7                                              $ about 45 kohm: with the tail gates (1.8 pF) and XMCF (0.8 pF), a pole near 1.3 MHz on the reference's noise
XMCF  vdd vbt vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=5 nf=1 m=4 ad=0.725 as=1.087 pd=5.29 ps=7.935         $ 0.8 pF inversion cap (100 um2, Vgs = -1.1 V) filtering the tail gate
XMT1  vs  vbt vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 m=148 ad=0.58 as=0.5878 pd=4.29 ps=4.348 $ tail, half: with XMT2 37 x the diode = 3.7 mA (3.8 mA measured at tt: its Vsd exceeds the diode's); Vsd,sat about 0.2 V
XMT2  vs  vbt vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 m=148 ad=0.58 as=0.5878 pd=4.29 ps=4.348 $ tail, other half (the kit's bins end at W = 1000 um a device)
Cw_ib  ib  vss 5f     $ wire: 50 um of met2 from the pin to the diode
Cw_vbt vbt vss 3f     $ wire: 30 um of met1 from the filter to the tail gate
Cw_vs  vs  vss 8f     $ wire: 80 um of met2 from the tail to the pair's sources

* ---- cross-coupled pair (body tied to the common source: no body effect on |Vth|) ----
XMP1  lp  ln  vs  vs  sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=24 ad=0.725 as=0.7854 pd=5.29 ps=5.731 $ 1.9 mA at 15.4 uA/um: gm/ID = 6.2 (pfet_01v8 L=0.15 table), gm = 12 mS, 3 x the start-up need 2/Rp (4 mS)
XMP2  ln  lp  vs  vs  sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=24 ad=0.725 as=0.7854 pd=5.29 ps=5.731 $ same as XMP1

* ---- varactors: PMOS in inversion, gate on the tank, source/drain/body at vtune ----
XMVP  vtune lp vtune vtune sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 m=12 ad=0.29 as=0.3383 pd=2.29 ps=2.672  $ C-V step centred near vtune 0.95 V (cgg 3.8 fF/um inverted, 1.0 depleted, at L = 0.5); with the swing, about 2.3 bank steps over 0.4..1.3 V
XMVN  vtune ln vtune vtune sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 m=12 ad=0.29 as=0.3383 pd=2.29 ps=2.672  $ same as XMVP
Cw_vtune vtune vss 5f   $ wire: 50 um of met2 from the filter

* ---- fixed tank capacitance: pfet inversion capacitor, gate on the tank, S/D/B at vdd ----
XMFP1 vdd lp  vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=108 ad=0.725 as=0.7384 pd=5.29 ps=5.388 $ cgg 1.3 fF/um in inversion (pfet_01v8 L=0.15 table, VGS 1.8 V): with XMFP2 fills the tank to 1.96 pF at band 31; L = 0.15 keeps its Q near 200 (estimate)
XMFP2 vdd lp  vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=108 ad=0.725 as=0.7384 pd=5.29 ps=5.388 $ second half (the kit's bins end at W = 1000 um a device)
XMFN1 vdd ln  vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=108 ad=0.725 as=0.7384 pd=5.29 ps=5.388 $ same as XMFP1
XMFN2 vdd ln  vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=108 ad=0.725 as=0.7384 pd=5.29 ps=5.388 $ same as XMFP2

* ---- 5-bit binary bank: MIM top plate on the tank, nfet switch on the bottom plate ----
* Unit: 22.6 fF MIM (3.21 x 3.21 um) over a W = 7.5 um switch. On: Ron = 820 ohm um (scratch sweep,
* VGS 1.8 V) / 7.5 um = 110 ohm, Q = 26 at 2.5 GHz. Off: about 3.5 fF of junction and overlap in series,
* so a unit steps the tank by 19.6 fF; the bottom plate is pulled to the buffered bit (vdd) through
* about 60 kohm, so it never swings below ground. On, the same resistor goes to 0 V with the node and
* carries no current.
* Bit k has 2^k units (m = 2^k on the MIM, 2^k x W on the switch).
XIG4  band4 g4 vdd vss inv_vco   $ g4 = not band4: the switch is on while the bit is low
XIR4  g4    r4 vdd vss inv_vco   $ r4 = band4 restored, drives the pull-ups
XIG3  band3 g3 vdd vss inv_vco
XIR3  g3    r3 vdd vss inv_vco
XIG2  band2 g2 vdd vss inv_vco
XIR2  g2    r2 vdd vss inv_vco
XIG1  band1 g1 vdd vss inv_vco
XIR1  g1    r1 vdd vss inv_vco
XIG0  band0 g0 vdd vss inv_vco
XIR0  g0    r0 vdd vss inv_vco
Cw_g4 g4 vss 6f    $ wire: 60 um of met1 along the bit-4 switches (static net)
Cw_r4 r4 vss 6f    $ wire: 60 um of met1 to the bit-4 pull-ups (static net)
Cw_g3 g3 vss 4f    $ wire: 40 um of met1 (static net)
Cw_r3 r3 vss 4f
Cw_g2 g2 vss 3f    $ wire: 30 um of met1 (static net)
Cw_r2 r2 vss 3f
Cw_g1 g1 vss 2f    $ wire: 20 um of met1 (static net)
Cw_r1 r1 vss 2f
Cw_g0 g0 vss 2f    $ wire: 20 um of met1 (static net)
Cw_r0 r0 vss 2f

XCP4  lp  bp4 sky130_fd_pr__cap_mim_m3_1 W=3.21 L=3.21 m=16       $ bit 4: 16 units, 362 fF
XCN4  ln  bn4 sky130_fd_pr__cap_mim_m3_1 W=3.21 L=3.21 m=16
XSP4  bp4 g4 vss vss sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 nf=1 m=32 ad=0.5437 as=0.5777 pd=4.04 ps=4.293  $ 16 unit switches
XSN4  bn4 g4 vss vss sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 nf=1 m=32 ad=0.5437 as=0.5777 pd=4.04 ps=4.293
XRP4  bp4 r4 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9    $ about 60 kohm pull-up while off (>> 1/(w Coff))
XRN4  bn4 r4 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9

XCP3  lp  bp3 sky130_fd_pr__cap_mim_m3_1 W=3.21 L=3.21 m=8        $ bit 3: 8 units, 181 fF
XCN3  ln  bn3 sky130_fd_pr__cap_mim_m3_1 W=3.21 L=3.21 m=8
XSP3  bp3 g3 vss vss sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 nf=1 m=16 ad=0.5437 as=0.6117 pd=4.04 ps=4.545
XSN3  bn3 g3 vss vss sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 nf=1 m=16 ad=0.5437 as=0.6117 pd=4.04 ps=4.545
XRP3  bp3 r3 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9
XRN3  bn3 r3 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9

XCP2  lp  bp2 sky130_fd_pr__cap_mim_m3_1 W=3.21 L=3.21 m=4        $ bit 2: 4 units, 90 fF
XCN2  ln  bn2 sky130_fd_pr__cap_mim_m3_1 W=3.21 L=3.21 m=4
XSP2  bp2 g2 vss vss sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 nf=1 m=8 ad=0.5437 as=0.6797 pd=4.04 ps=5.05
XSN2  bn2 g2 vss vss sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 nf=1 m=8 ad=0.5437 as=0.6797 pd=4.04 ps=5.05
XRP2  bp2 r2 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9
XRN2  bn2 r2 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9

XCP1  lp  bp1 sky130_fd_pr__cap_mim_m3_1 W=3.21 L=3.21 m=2        $ bit 1: 2 units, 45 fF
XCN1  ln  bn1 sky130_fd_pr__cap_mim_m3_1 W=3.21 L=3.21 m=2
XSP1  bp1 g1 vss vss sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 nf=1 m=4 ad=0.5437 as=0.8156 pd=4.04 ps=6.06
XSN1  bn1 g1 vss vss sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 nf=1 m=4 ad=0.5437 as=0.8156 pd=4.04 ps=6.06
XRP1  bp1 r1 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9
XRN1  bn1 r1 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9

XCP0  lp  bp0 sky130_fd_pr__cap_mim_m3_1 W=3.21 L=3.21 m=1        $ bit 0: 1 unit, 22.6 fF
XCN0  ln  bn0 sky130_fd_pr__cap_mim_m3_1 W=3.21 L=3.21 m=1
XSP0  bp0 g0 vss vss sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 nf=1 m=2 ad=0.5437 as=1.087 pd=4.04 ps=8.08
XSN0  bn0 g0 vss vss sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 nf=1 m=2 ad=0.5437 as=1.087 pd=4.04 ps=8.08
XRP0  bp0 r0 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9
XRN0  bn0 r0 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9

* ---- tank wiring and the outputs ----
Cw_lp  lp  vss 15f    $ wire: 150 um of met4 tank bus along the bank, pair and varactors
Cw_ln  ln  vss 15f    $ wire: 150 um of met4 tank bus
RWP   lp  outp sky130_fd_pr__res_generic_m4 W=2 L=20   $ 10 squares of met4 (0.5 ohm) to the dividers
RWN   ln  outn sky130_fd_pr__res_generic_m4 W=2 L=20
Cw_outp outp vss 4f   $ wire: 20 um of met4 beside the run (its own 0.1 fF/um)
Cw_outn outn vss 4f
.ends vco

* Bit inverter: drives a switch gate or the pull-ups; static, so near-minimum sizes.
.subckt inv_vco a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ minimum-width pull-down: static node
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18    $ 2 x W for a mid-rail trip point
.ends inv_vco
