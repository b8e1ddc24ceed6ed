* vco: PMOS cross-coupled LC oscillator, 32 bands (5-bit MIM bank), AC-coupled PMOS varactors, filtered tail.
* Ports: vdd vss vtune band4 band3 band2 band1 band0 fast ib lp ln outp outn (block-interface page; figures: datasheet).
.subckt vco vdd vss vtune band4 band3 band2 band1 band0 fast ib lp ln outp outn

* ---- tail: the bias block's reference mirrored 1:65.4, less what the amplitude loop steers away ----
* The tail's diode carries ib less XMS's current, so the tail is 65.4 x (ib - i(XMS)). With XMS off the
* tail is 1.6 x the 40.9 that gave 0.385..0.40 V a side at slow-cold (design review R38): the loop
* only ever takes current away. Its gate is filtered below 20 kHz, bypassed through XRFS while fast is high.
XMD   ib  ib  vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 m=10 ad=0.58 as=0.6525 pd=4.29 ps=4.826      $ diode, 40 um: 1:65.4 to the tail (654 fingers); L = 0.5 for flicker, as the tail
XRF1  ib  vbm vss sky130_fd_pr__res_xhigh_po W=0.35 L=34                                              $ about 250 kohm; with XRF2 500 kohm into XCF and the tail gates (22 pF) a pole near 15 kHz, -37 dB at 1 MHz on the diode's, the reference's and the loop's noise
XRF2  vbm vbt vss sky130_fd_pr__res_xhigh_po W=0.35 L=34                                              $ second half; the tail gates' oxide leakage (1.4 nA, ff) drops 0.7 mV here
XCF   vdd vbt sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=8                                              $ 14.5 pF to vdd, the tail's source, so vdd's ripple reaches gate and source alike
XRFS  ib  ibf vss sky130_fd_pr__res_high_po W=0.35 L=14.1                                             $ 15 kohm in series with the bypass: with 22 pF the amplitude loop's pole sits near 0.45 MHz while fast is high, so its crossover (loop gain 60..110) stays under the tank's envelope pole (about 100 MHz); the tail's gate settles in about 1 us of the sequencer's 3
XSFN  ibf fast vbt vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 m=2 ad=0.725 as=1.45 pd=5.29 ps=10.58   $ start-up bypass of XRF1 + XRF2 while fast is high: about 1 kohm with XSFP, small beside XRFS
XSFP  ibf fastb vbt vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=4 ad=0.725 as=1.087 pd=5.29 ps=7.935  $ pfet half of the bypass: ib sits near 0.7 V, where the nfet alone is weak at ss; charge injection at release about 0.3 mV
XIF   fast fastb vdd vss inv_vco                                                                      $ fastb = not fast
XMT1  vs  vbt vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 m=218 ad=0.58 as=0.5853 pd=4.29 ps=4.329  $ tail, a third: 3 x 872 um = 65.4 x the diode; L = 0.5 for flicker (pushed into the tank)
XMT2  vs  vbt vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 m=218 ad=0.58 as=0.5853 pd=4.29 ps=4.329  $ tail, second third (the kit's bins end at W = 1000 um a device)
XMT3  vs  vbt vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 m=218 ad=0.58 as=0.5853 pd=4.29 ps=4.329  $ tail, last third
Cw_ib  ib   vss 5f    $ wire: 50 um of met2 from the pin to the diode
Cw_vbt vbt  vss 8f    $ wire: 80 um of met1 from the filter along the tail gates
Cw_vs  vs   vss 8f    $ wire: 80 um of met2 from the tail to the pair's sources
Cw_fst fast vss 5f    $ wire: 50 um of met1 from the pin

* ---- amplitude loop: peak and valley detectors on the tank against replicas, steering ib away from XMD ----
* Each tank node is coupled onto a gate biased at vbg. Two pfet followers, body on their shared source
* sv, pull sv down to one |VGS| over the lower valley; two low-Vt nfet followers pull sp up to one VGS
* under the higher peak. Replica followers sit at vrg = vbg - s and vrp = vbg + s (s = 0.294 vdd from one
* string), their sources sr and srp one VGS away at 4 x the followers' mean density, as a follower
* carries its current in short pulses at the valley or peak. ve falls with (sr - sv) + (sp - srp): the
* valley's and the peak's excess together, which holds half the peak-to-peak a side (the fixed tank capacitance makes the peaks unequal at slow-cold: 0.83 / 0.58 V
* with the valley held alone). When ve falls, XMS takes part of ib and the diode and the tail carry less.
XCDP  lp  gdp sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3                $ 40 fF coupling, 5 x the followers' gates: the gates see about 0.9 of the tank's swing
XCDN  ln  gdn sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3                $ same as XCDP
XRDP  gdp vbg vss sky130_fd_pr__res_xhigh_po W=0.35 L=27            $ about 200 kohm gate bias: 10 ns with 50 fF, so the gate's mean returns to vbg well inside a settle and the carrier passes whole
XRDN  gdn vbg vss sky130_fd_pr__res_xhigh_po W=0.35 L=27            $ same as XRDP
XMDP  vss gdp sv sv sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ valley follower on lp, 4 um: conducts in short pulses, so its peak current is some 5..10 x the mean
XMDN  vss gdn sv sv sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ valley follower on ln, sharing sv (and its well): sv ripples at twice the carrier
XRSV  vdd sv  vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6          $ about 100 kohm: 5..7 uA into sv
XCSV  sv  vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16                  $ 0.55 pF hold: 7 uA lifts it 3 mV between valleys (0.2 ns)
XMDR  vss vrg sr sr sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ valley replica, 1 um at the followers' mean current: 4 x their density
XRSR  vdd sr  vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6          $ about 100 kohm, as XRSV
XCSR  sr  vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16                  $ 0.55 pF, as XCSV, so both inputs of the pair see the same filtering
XMPP  vdd gdp sp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ peak follower on lp, 4 um; low Vt keeps sp (body effect at 1 V) over 0.9 V for the pair below
XMPN  vdd gdn sp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ peak follower on ln, sharing sp
XRSP  sp  vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6          $ about 100 kohm: 8..10 uA out of sp
XCSP  sp  vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16                  $ 0.55 pF hold
XMPR  vdd vrp srp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ peak replica, 4 x the followers' density
XRSQ  srp vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6          $ about 100 kohm, as XRSP
XCSQ  srp vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16                  $ 0.55 pF, as XCSP
XRS0  vdd vrp vss sky130_fd_pr__res_high_po W=0.35 L=21.8           $ string, about 23 kohm: vrp 0.87 vdd; 10 uA in all
XRS1  vrp vbg vss sky130_fd_pr__res_high_po W=0.35 L=52             $ about 53 kohm: vrp - vbg = s = 0.294 vdd (0.53 V at 1.8 V), which with the followers' offsets holds about 0.625 V a side
XRS2  vbg vrg vss sky130_fd_pr__res_high_po W=0.35 L=52             $ about 58 kohm: vbg - vrg = s, the coupled valley; vbg 0.58 vdd keeps a gate within 1.95 V of either rail
XRS3  vrg vss vss sky130_fd_pr__res_high_po W=0.35 L=50.6           $ about 52 kohm: vrg 0.29 vdd
XCRP  vrp vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22                  $ 1 pF each: the string's noise filtered near 5 MHz
XCRG  vrg vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCBG  vbg vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* The pair compares va = (sv + srp) / 2 with vb = (sr + sp) / 2: vb - va is half the valley's and the
* peak's excess together, and both inputs sit near 1.05 V at every corner. Each divider is a resistor
* pair (1.7 uA, against the followers' 5..10 uA, the same on the replica side) with a capacitor across
* each half, so it stays flat to the loop's crossover.
XRVA  sv  va  vss sky130_fd_pr__res_xhigh_po W=0.35 L=27            $ about 200 kohm
XRPA  srp va  vss sky130_fd_pr__res_xhigh_po W=0.35 L=27            $ about 200 kohm
XRRB  sr  vb  vss sky130_fd_pr__res_xhigh_po W=0.35 L=27            $ about 200 kohm
XRPB  sp  vb  vss sky130_fd_pr__res_xhigh_po W=0.35 L=27            $ about 200 kohm
XCVA  sv  va  sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8                $ 50 fF across each half: with the pair's gate (about 40 fF) the divider is flat past 100 MHz
XCPA  srp va  sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
XCRB  sr  vb  sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
XCPB  sp  vb  sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
XMEA  vea va  ce  vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=4 ad=0.725 as=0.725 pd=5.29 ps=5.29  $ error pair: about 15 uA a side near gm/ID 20; L = 0.5 for matching
XMEB  ve  vb  ce  vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=4 ad=0.725 as=0.725 pd=5.29 ps=5.29  $ same as XMEA
XRET  ce  vss vss sky130_fd_pr__res_high_po W=0.35 L=14             $ about 15 kohm tail: 30 uA with ce near 0.45 V
XRLA  vdd vea vss sky130_fd_pr__res_high_po W=0.35 L=39             $ about 40 kohm loads: about 0.6 V down at balance, gain about 12, the pole near 150 MHz on XMS's gate
XRLB  vdd ve  vss sky130_fd_pr__res_high_po W=0.35 L=39             $ same as XRLA
* Second stage: the first's two outputs (near vdd - 0.6 V) into a pair whose output ve2 drives XMS, so
* the loop's gain is about 60..110 and half the peak-to-peak holds within some 15 mV over corners and bands.
XMEE  ve2 vea ce2 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=2 ad=0.725 as=0.725 pd=5.29 ps=5.29  $ second pair, 15 uA a side
XMEF  vef ve  ce2 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=2 ad=0.725 as=0.725 pd=5.29 ps=5.29  $ same as XMEE
XRET2 ce2 vss vss sky130_fd_pr__res_high_po W=0.35 L=20             $ about 21 kohm tail: 30 uA with ce2 near 0.6 V
XRLC  vdd ve2 vss sky130_fd_pr__res_high_po W=0.35 L=26             $ about 27 kohm: 0.4 V down at balance, 0.8 V at most, gain about 6
XRLD  vdd vef vss sky130_fd_pr__res_high_po W=0.35 L=26             $ same as XRLC
XMS   ib  ve2 cs  vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 m=4 ad=0.725 as=0.725 pd=5.29 ps=5.29  $ steering device, low Vt: 0..120 uA of ib past the diode within ve's range
XRSS  vdd cs  vss sky130_fd_pr__res_high_po W=0.35 L=2.6 m=2        $ about 1.75 kohm: degeneration, so XMS's transconductance holds over its range and the loop gain over the corners
Cw_sv  sv  vss 2f     $ wire: 20 um of met1
Cw_sp  sp  vss 2f     $ wire: 20 um of met1
Cw_gd1 gdp vss 2f     $ wire: 20 um of met1 from the coupling cap
Cw_gd2 gdn vss 2f
Cw_ve  ve2 vss 3f     $ wire: 30 um of met1 to XMS

* ---- cross-coupled pair (body tied to the common source: no body effect on |Vth|) ----
XMP1  lp  ln  vs  vs  sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=24 ad=0.725 as=0.7854 pd=5.29 ps=5.731  $ 2.05 mA at 17 uA/um: gm/ID 5.8 (pfet_01v8 L=0.15 table), gm = 12 mS, 3 x the start-up need 2/Rp (4 mS)
XMP2  ln  lp  vs  vs  sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=24 ad=0.725 as=0.7854 pd=5.29 ps=5.731  $ same as XMP1

* ---- bias string: vm for the off bank plates, vr for the varactors' replica; vvb from the replica ----
* The varactors' C-V step moves with the low-Vt pfet's threshold: its middle (C halfway between
* 28 and 102 fF) lies at VGS -0.55 V at tt, -0.78 V at ss (-40 C) and -0.25 V at ff (125 C) (scratch
* C-V sweep of XMVP alone, 2.5 GHz). With the gate at vdd/6 it left the window at ss (R56). A low-Vt
* pfet of the varactor's own finger, source and well at vr, sets vvb = vr - 1.5 |VGS|, so vvb falls
* where the threshold rises: 0.302 / 0.076 / 0.623 V at tt / ss / ff (scratch DC run of this string),
* against about 0.35 / 0.10 / 0.65 V that centre the step in 0.4..1.3 V (band-15 transients at fixed vvb).
XRB1  vdd vm  vss sky130_fd_pr__res_high_po W=0.35 L=11.1      $ 12 kohm (res_high_po W = 0.35: 0.9 kohm + 1.0 kohm/um, scratch op): vm about vdd / 2 over XRB2 + XRB3 (0.90 V at tt); 24 kohm in all, 75 uA
XRB2  vm  vr  vss sky130_fd_pr__res_high_po W=0.35 L=1.2       $ 2.1 kohm: vr 0.746 / 0.717 / 0.769 V (tt / ss / ff), 0.41 vdd, which moves with vdd as the replica's target should
XRB3  vr  vss vss sky130_fd_pr__res_high_po W=0.35 L=9.4       $ 10.3 kohm: vr's source impedance about 5 kohm, so the replica's 2 uA move it by about 10 mV
XMVR  vvb vgr vr vr sky130_fd_pr__pfet_01v8_lvt W=1.95 L=0.5 nf=1 m=16 ad=0.2828 as=0.3263 pd=2.24 ps=2.585  $ replica, 16 of the varactor's fingers in weak inversion, its |VGS| multiplied by 1.5 over XRGA / XRGB: vvb = vr - 1.5 |VGS|, since the diode alone (vvb = vr - |VGS|) tracked -0.20 / +0.23 V of the -0.25 / +0.30 V the step moves (ss / ff against tt)
XRGA  vr  vgr vss sky130_fd_pr__res_xhigh_po W=0.35 L=200      $ about 1.4 Mohm: with XRGB sets |VDS| = 1.5 |VGS| (|VGS| 0.30 / 0.43 / 0.10 V at tt / ss / ff); 0.2..0.3 uA, of 2.1 uA at tt but most of ss's 0.45
XRGB  vgr vvb vss sky130_fd_pr__res_xhigh_po W=0.35 L=100      $ about 0.7 Mohm: 1 + XRGB / XRGA = 1.5
XRB4  vvb vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=20       $ about 150 kohm: the replica's current, 2.1 uA at tt, 0.45 at ss and 5.0 at ff (it follows vvb, so it tracks a little less than a fixed current would)
XCBM  vm  vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20              $ 0.85 pF: holds vm when a band changes and the plates recharge
XCBV  vvb vss sky130_fd_pr__cap_mim_m3_1 W=44 L=44              $ 3.9 pF, 3 x the two gate nodes: with the replica's 20 kohm or so (1.5 nVt / I at tt) an 80 ns pole, which also filters the diode's noise (about 13 nV/rtHz, -132 dBc/Hz at 1 MHz through 25 MHz/V, estimate)
XCBR  vr  vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10              $ 0.2 pF: vr's own filter against the string's noise (5 kohm: pole near 150 MHz; the replica's 80 ns pole follows)
Cw_vm  vm  vss 10f    $ wire: 100 um of met1 along the bank
Cw_vvb vvb vss 5f     $ wire: 50 um of met1 to the varactors
Cw_vr  vr  vss 3f     $ wire: 30 um of met1 from the string to the replica

* ---- varactors: low-Vth PMOS in inversion, gate AC-coupled to the tank and biased at vvb, S/D/B at vtune ----
* Higher vtune inverts more (more C, lower f): Kvco < 0. The gate sits at vvb, so the oxide sees
* vtune - vvb plus the coupled peak (about 1.16 + 0.48 V at vtune 1.3 V, ss; 0.73 + 0.86 V at ff), not vtune plus the tank's peak.
XCVP  lp  vgp sky130_fd_pr__cap_mim_m3_1 W=17.7 L=17.7         $ 0.64 pF coupling, 6 x the varactor's largest C: the gate sees 0.86..0.96 of the tank's swing
XCVN  ln  vgn sky130_fd_pr__cap_mim_m3_1 W=17.7 L=17.7         $ same as XCVP
XMVP  vtune vgp vtune vtune sky130_fd_pr__pfet_01v8_lvt W=1.95 L=0.5 nf=1 m=13 ad=0.2828 as=0.3263 pd=2.24 ps=2.585  $ 25 um: 1.1..4.0 fF/um over its step, VGS -0.3..-0.9 V (scratch C-V sweep, tt), so the step lies near vtune = vvb + 0.55 V, at ss and ff too with vvb from the replica (XMVR); about 2.2 bank steps over 0.4..1.3 V
XMVN  vtune vgn vtune vtune sky130_fd_pr__pfet_01v8_lvt W=1.95 L=0.5 nf=1 m=13 ad=0.2828 as=0.3263 pd=2.24 ps=2.585  $ same as XMVP
XRVP  vgp vvb vss sky130_fd_pr__res_high_po W=0.35 L=6.4       $ 7.3 kohm gate bias: the gate node's mean returns to vvb in 5 ns (0.7 pF; 1 Mohm took 0.7 us); its loss (about 3 % of the tank's) keeps ff's largest swing at its stress before the replica lifted vvb (scratch: 10 kohm 2.084 V, 6.5 kohm 2.067 V against 2.077 V)
XRVN  vgn vvb vss sky130_fd_pr__res_high_po W=0.35 L=6.4       $ same as XRVP
Cw_vtune vtune vss 5f   $ wire: 50 um of met2 from the filter
Cw_vgp vgp vss 2f       $ wire: 20 um of met1 from the coupling cap to the varactor
Cw_vgn vgn vss 2f

* ---- fixed tank capacitance: MIM, top plate on the tank, bottom plate on vdd (AC ground) ----
* Linear, so the two peaks of a node stay equal. The thick-oxide pfet this replaces lost its inversion
* near the positive peak at slow-cold (its gate 0.7 V over the tank's DC, 1.0 V under vdd, against a
* cold threshold of about 1 V): C fell there and the peaks split 0.73 / 0.50 V at band 31 (vco bench,
* ss). MIM spreads +-12 % with the passives corner against the fet's smaller spread, so the bank is wider
* (below) to keep 2.44..2.56 GHz at ss (passives high) and ff (passives low).
XCFP  lp  vdd sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5          $ 1.32 pF: band 0 at vtune 1.3 V about 2.38 GHz at ff and band 31 at 0.4 V about 2.63 GHz at ss (scratch runs), 2.4 % beyond the plan at each end
XCFN  ln  vdd sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5          $ same as XCFP

* ---- 5-bit binary bank: MIM top plate on the tank, nfet switch on the bottom plate ----
* Unit: 32.3 fF MIM (3.87 um square) over two 8 um fingers: on, about 51 ohm (Q 38 at 2.5 GHz);
* off, about 6.5 fF of junction and overlap in series, so a unit steps the tank by about 26 fF (the
* 24.8 fF unit's range, 2.33..2.67 GHz at tt, lost 2.44 GHz at ff once the fixed capacitance was MIM).
* A switch is on while its bit is low (g = not band). Off, its plate is held at vm through about 60 kohm
* by an inverter fed from vm, so the plate swings about vm (0.9 V) and its gate-drain stays near vm + 0.85 x the tank's
* peak; on, that inverter gives 0 V and the resistor carries no current.
XIG4  band4 g4 vdd vss inv_vco
XIM4  g4    m4 vm  vss inv_mid
XIG3  band3 g3 vdd vss inv_vco
XIM3  g3    m3 vm  vss inv_mid
XIG2  band2 g2 vdd vss inv_vco
XIM2  g2    m2 vm  vss inv_mid
XIG1  band1 g1 vdd vss inv_vco
XIM1  g1    m1 vm  vss inv_mid
XIG0  band0 g0 vdd vss inv_vco
XIM0  g0    m0 vm  vss inv_mid
XCG4  g4 vss sky130_fd_pr__cap_mim_m3_1 W=11.3 L=11.3   $ 0.27 pF (16 fF a unit switch): holds the switch gates against their Cgd, so an off gate stays near 0 V
XCG3  g3 vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8         $ 0.13 pF
XCG2  g2 vss sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6     $ 66 fF
XCG1  g1 vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9     $ 33 fF
XCG0  g0 vss sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7     $ 16 fF
Cw_g4 g4 vss 6f    $ wire: 60 um of met1 along the bit-4 switches (static net)
Cw_m4 m4 vss 6f    $ wire: 60 um of met1 to the bit-4 plate resistors (static net)
Cw_g3 g3 vss 4f    $ wire: 40 um of met1 (static net)
Cw_m3 m3 vss 4f
Cw_g2 g2 vss 3f    $ wire: 30 um of met1 (static net)
Cw_m2 m2 vss 3f
Cw_g1 g1 vss 2f    $ wire: 20 um of met1 (static net)
Cw_m1 m1 vss 2f
Cw_g0 g0 vss 2f    $ wire: 20 um of met1 (static net)
Cw_m0 m0 vss 2f

XCP4  lp  bp4 sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 m=16       $ bit 4: 16 units, 517 fF
XCN4  ln  bn4 sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 m=16
XSP4  bp4 g4 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 m=32 ad=1.16 as=1.233 pd=8.29 ps=8.814  $ 16 unit switches
XSN4  bn4 g4 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 m=32 ad=1.16 as=1.233 pd=8.29 ps=8.814
XRP4  bp4 m4 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9    $ about 60 kohm while off (>> 1/(w Coff))
XRN4  bn4 m4 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9

XCP3  lp  bp3 sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 m=8        $ bit 3: 8 units, 258 fF
XCN3  ln  bn3 sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 m=8
XSP3  bp3 g3 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 m=16 ad=1.16 as=1.305 pd=8.29 ps=9.338
XSN3  bn3 g3 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 m=16 ad=1.16 as=1.305 pd=8.29 ps=9.338
XRP3  bp3 m3 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9
XRN3  bn3 m3 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9

XCP2  lp  bp2 sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 m=4        $ bit 2: 4 units, 129 fF
XCN2  ln  bn2 sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 m=4
XSP2  bp2 g2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 m=8 ad=1.16 as=1.451 pd=8.29 ps=10.39
XSN2  bn2 g2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 m=8 ad=1.16 as=1.451 pd=8.29 ps=10.39
XRP2  bp2 m2 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9
XRN2  bn2 m2 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9

XCP1  lp  bp1 sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 m=2        $ bit 1: 2 units, 65 fF
XCN1  ln  bn1 sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 m=2
XSP1  bp1 g1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 m=4 ad=1.16 as=1.74 pd=8.29 ps=12.48
XSN1  bn1 g1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 m=4 ad=1.16 as=1.74 pd=8.29 ps=12.48
XRP1  bp1 m1 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9
XRN1  bn1 m1 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9

XCP0  lp  bp0 sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 m=1        $ bit 0: 1 unit, 32.3 fF
XCN0  ln  bn0 sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 m=1
XSP0  bp0 g0 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 m=2 ad=1.16 as=2.32 pd=8.29 ps=16.68
XSN0  bn0 g0 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 m=2 ad=1.16 as=2.32 pd=8.29 ps=16.68
XRP0  bp0 m0 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9
XRN0  bn0 m0 vss sky130_fd_pr__res_xhigh_po W=0.35 L=9

* ---- tank wiring and the outputs ----
Cw_lp  lp  vss 15f    $ wire: 150 um of met4 tank bus along the bank, pair and varactors
Cw_ln  ln  vss 15f    $ wire: 150 um of met4 tank bus
RWP   lp  outp sky130_fd_pr__res_generic_m4 W=2 L=20   $ 10 squares of met4 (0.5 ohm) to the dividers
RWN   ln  outn sky130_fd_pr__res_generic_m4 W=2 L=20
Cw_outp outp vss 4f   $ wire: 20 um of met4 beside the run (its own 0.1 fF/um)
Cw_outn outn vss 4f
.ends vco

* Bit inverter: drives a switch gate or fastb; static, so near-minimum sizes.
.subckt inv_vco a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ minimum-width pull-down: static node
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18    $ 2 x W for a mid-rail trip point
.ends inv_vco

* Plate-bias inverter fed from vm: vm to the plate resistors while the switch is off, 0 V while it is on.
.subckt inv_mid a y vm vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ minimum width: static node, no DC load
XMP y a vm vm sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18      $ source and well at vm: gate-source at most vdd - vm, gate-drain at most vdd
.ends inv_mid
