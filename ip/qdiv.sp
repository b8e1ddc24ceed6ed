* qdiv: quadrature divider: AC-coupled CML divide-by-2 of two latches and four identical CML-to-CMOS
* slices (qslice), each with its own six-bit delay and duty trims.
* Ports: ckp ckn tank nodes (DC 0 V, >= 0.4 V peak a side; <= 25 fF load each) | vb = vb_cml (gates only:
*   2 x 600 uA tails) | dly_x[5:0] static 0/vdd, code 32 = no shift, a higher code delays phase x (both
*   edges) | dty_x[5:0] static 0/vdd, code 32 = no shift, a higher code raises phase x's duty (its
*   rising edge earlier, its falling edge later) | i ib q qb 1.8 V CMOS, 1.22..1.28 GHz into
*   40 fF + 5 fF, rising I, Q, Ib, Qb.
* Drawn (layout/qdiv.py): no estimated wire loads here; its wiring comes from the layout's extraction.
.subckt qdiv vdd vss ckp ckn vb dly_i5 dly_i4 dly_i3 dly_i2 dly_i1 dly_i0
+ dly_ib5 dly_ib4 dly_ib3 dly_ib2 dly_ib1 dly_ib0 dly_q5 dly_q4 dly_q3 dly_q2 dly_q1 dly_q0
+ dly_qb5 dly_qb4 dly_qb3 dly_qb2 dly_qb1 dly_qb0 dty_i5 dty_i4 dty_i3 dty_i2 dty_i1 dty_i0
+ dty_ib5 dty_ib4 dty_ib3 dty_ib2 dty_ib1 dty_ib0 dty_q5 dty_q4 dty_q3 dty_q2 dty_q1 dty_q0
+ dty_qb5 dty_qb4 dty_qb3 dty_qb2 dty_qb1 dty_qb0 i ib q qb

*** Clock input: AC coupling and bias ***************************************************************
* Clock load per side: two clock-pair gates (2 x 6 um x 1.3 fF/um = 16 fF) + bias resistor + wire
* = about 20 fF. 76 fF in series gives 16 fF on the tank node (<= 25 fF with plate and wire) and
* passes 0.79 of the tank swing (0.40 V peak at the 0.5 V minimum).
XCckp ckp ckpi sky130_fd_pr__cap_mim_m3_1 W=6 L=6                  $ 76 fF (2 fF/um2, +0.15 um edge)
XCckn ckn ckni sky130_fd_pr__cap_mim_m3_1 W=6 L=6                  $ 76 fF
* Clock bias vck = 1.35 V at tt (3/4 of vdd) from a poly divider (20 uA), held by a MIM cap: the
* clock pair's VGS (about 0.95 V at 300 uA in 6 um, with body effect) leaves the tails about
* 0.35 V of VDS, above their VDSAT, so vb sets the current (0.34 V tt, 0.25 V ss at the operating
* point; at 1.0 V of vck they sat at 0.10 V, in triode). Each clock gate is fed through 20 kohm:
* with 96 fF at the gate the high-pass corner is 83 MHz (<< 2.44 GHz).
XRck1 vdd vck vss sky130_fd_pr__res_xhigh_po W=0.69 L=7.9        $ 22.5 kohm (2 kohm/sq)
XRck2 vck vss vss sky130_fd_pr__res_xhigh_po W=0.69 L=23.6       $ 67.5 kohm: vck = 1.35 V at 1.8 V
XCvck vck vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10                 $ 200 fF: holds vck against the clock's kickback
XRbp vck ckpi vss sky130_fd_pr__res_xhigh_po W=0.69 L=7          $ 20 kohm feed, corner 83 MHz
XRbn vck ckni vss sky130_fd_pr__res_xhigh_po W=0.69 L=7          $ 20 kohm feed

*** Master latch (transparent with ckp high): D = slave's Qb; outputs mp = I, mn = Ib ***************
* Tail 600 uA: W = 60 um at 10 uA/um from vb. Pairs carry 300 uA at balance: gm/ID = 8 needs
* 41.6 uA/um, so W = 7 um; gm = 2.4 mS, x 1.1 kohm = 2.6 > 1 (latch pair regenerates).
* Load: kit high-po W = 1, L = 1.9, about 1.1 kohm with its heads (0.63 V swing at tt in the
* bench); tau = 1.1 kohm x 35 fF = 39 ps against a 172 ps half period at 2.9 GHz.
XMmt mt vb vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ tail 600 uA, L = 0.5 as vb_cml; fingers as m of nf = 1, as everywhere here (kit models bin nf > 1 by the whole W)
XMmck1 msn ckpi mt vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ clock to sense pair; gm/ID = 8 at 300 uA needs 7 um, 6 um keeps the tank load low
XMmck2 mhd ckni mt vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ clock to hold pair
XMms1 mn sn msn vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 m=2 ad=1.015 as=1.015 pd=7.58 ps=7.58             $ sense: gm/ID = 8 at 300 uA (41.6 uA/um)
XMms2 mp sp msn vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 m=2 ad=1.015 as=1.015 pd=7.58 ps=7.58             $ sense
XMmh1 mn mp mhd vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ hold, 8 um: gm x R 2.4 at half the tail at tt, ss and ff (5 um: 1.7 at ff, where a strong clock held the latches in their symmetric state); kit sweep
XMmh2 mp mn mhd vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ hold
XRmp vdd mp vss sky130_fd_pr__res_high_po W=1 L=1.9                 $ about 1.1 kohm load (325 ohm/sq + heads)
XRmn vdd mn vss sky130_fd_pr__res_high_po W=1 L=1.9                 $ about 1.1 kohm load

*** Slave latch (transparent with ckn high): D = master's Q; outputs sp = Q, sn = Qb ***************
XMst st vb vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ tail 600 uA, as the master
XMsck1 ssn ckni st vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ clock to sense pair (opposite phase)
XMsck2 shd ckpi st vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ clock to hold pair
XMss1 sn mp ssn vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 m=2 ad=1.015 as=1.015 pd=7.58 ps=7.58             $ sense, as the master
XMss2 sp mn ssn vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 m=2 ad=1.015 as=1.015 pd=7.58 ps=7.58             $ sense
XMsh1 sn sp shd vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ hold
XMsh2 sp sn shd vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ hold
XRsp vdd sp vss sky130_fd_pr__res_high_po W=1 L=1.9                 $ about 1.1 kohm load
XRsn vdd sn vss sky130_fd_pr__res_high_po W=1 L=1.9                 $ about 1.1 kohm load

*** Four identical CML-to-CMOS slices: I from mn, Ib from mp, Q from sn, Qb from sp *****************
* Each slice inverts five times, so i follows mp and q follows sp.
Xsi vdd vss mn dly_i5 dly_i4 dly_i3 dly_i2 dly_i1 dly_i0 dty_i5 dty_i4 dty_i3 dty_i2 dty_i1 dty_i0 i qslice
Xsib vdd vss mp dly_ib5 dly_ib4 dly_ib3 dly_ib2 dly_ib1 dly_ib0 dty_ib5 dty_ib4 dty_ib3 dty_ib2 dty_ib1 dty_ib0 ib qslice
Xsq vdd vss sn dly_q5 dly_q4 dly_q3 dly_q2 dly_q1 dly_q0 dty_q5 dty_q4 dty_q3 dty_q2 dty_q1 dty_q0 q qslice
Xsqb vdd vss sp dly_qb5 dly_qb4 dly_qb3 dly_qb2 dly_qb1 dly_qb0 dty_qb5 dty_qb4 dty_qb3 dty_qb2 dty_qb1 dty_qb0 qb qslice
.ends qdiv


*** qslice: one CML-to-CMOS converter with its delay and duty trims; five inversions, in -> out ******
* Ports: in = CML node (about 0.6 V swing below vdd) | dly[5:0] static 0/vdd, code 32 = no shift, a
*   higher code delays both edges | dty[5:0] static 0/vdd, code 32 = no shift, a higher code raises
*   the duty of out | out 1.8 V CMOS into 40 fF + 5 fF + wire.
* a: MIM from the CML node, stage 1 self-biased at its trip point through its feedback resistor, so
*    b is centred on that trip point and matched stages slice at 50 %.
* c: duty node: stage 2 starved by a pull-down rail vn (base + 2^k nfet units on dty[k]) and a
*    pull-up rail vp (base + 2^k pfet units on when dty[k] is low). Long units make the rail, not
*    the signal device, set each edge, and long on both rails so that both lose drive alike from
*    cold to hot; a higher code pulls c down faster and up slower.
* Low-Vt: stage 1, the duty stage's signal pair and the pre-driver (slow-cold, design review R37).
* d: delay node: stage 3 into a binary bank of unit pfet gate caps, S/D on dly[k] (bit at vdd:
*    channel inverts while d is low, cap on; bit at 0: depleted, cap off).
* e: pre-driver (low-Vt, trips near vdd/2 at every corner); out: driver.
.subckt qslice vdd vss in dly5 dly4 dly3 dly2 dly1 dly0 dty5 dty4 dty3 dty2 dty1 dty0 out
XCc in a sky130_fd_pr__cap_mim_m3_1 W=3 L=3                          $ 20 fF coupling (2 fF/um2, +0.15 um edge)
XM1n b a vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ stage 1, low-Vt: the regular pair's thresholds add up to 1.73 V at ss (above vdd, 5.7 uA, gm 0.21 mS); lvt 2 um with the p below: 62 / 151 / 252 uA and gm 1.05 / 1.34 / 1.37 mS at ss / tt / ff (self-biased pair, kit sweep)
XM1p b a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58     $ lvt p, L = 0.35 (the kit's shortest lvt p bin), p = 2.5 x n: trip 0.84 / 0.87 / 0.91 V at ss / tt / ff
XRf a b vss sky130_fd_pr__res_xhigh_po W=0.35 L=35                   $ 250 kohm self-bias (2 kohm/sq): high-pass corner far below 1.22 GHz
XM2n c b vn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ duty stage signal n, lvt 4 um: switches about stage 1's trip point at ss; W/L 27 against the pull-down rail's 9.8 at mid-code (a 1 um lvt n gave no edge at ss or ff)
XM2p c b vp vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=1 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ duty stage signal p, lvt 10 um, the n : p of stage 1, so both stages trip at one point
XMdnb vn vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 nf=1 m=50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pull-down base, 50 units: with the long pull-up units and the lvt pre-driver, code 32 reads 51.5 / 49.0 / 48.7 % at ss / tt / ff (quad, extracted); 30 left -2.2 % at ss and -4.1 % at ff, 42 -0.5 / -2.5 % (pull-up units of L 3, by hand)
XMdn0 vn dty0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ unit W 0.42, L 3.5: rail R x unit gate C sets the settling after a code change (about 1 ns)
XMdn1 vn dty1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn2 vn dty2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn3 vn dty3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn4 vn dty4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn5 vn dty5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdpb vp vss vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=1.5 nf=1 m=30 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ pull-up base, 30 units
XMdp0 vp dty0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=1.5 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68      $ unit W 1.05, L 1.5 (W/L 0.7, as the first cut's 0.42 / 0.6): a long channel, as the pull-down's, so both rails lose alike from cold to hot (the short unit kept its drive at 125 C while the 3.5 um pull-down lost its: code 32 at +3.6 % at ss, -5.5 % at ff, extracted); L 3 settled 0.18 % late after a code change at ss, L 1.5 0.08 %
XMdp1 vp dty1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=1.5 nf=1 m=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMdp2 vp dty2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=1.5 nf=1 m=4 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMdp3 vp dty3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=1.5 nf=1 m=8 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMdp4 vp dty4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=1.5 nf=1 m=16 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMdp5 vp dty5 vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=1.5 nf=1 m=32 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XM3n d c vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 m=6 ad=0.435 as=0.435 pd=3.58 ps=3.58         $ delay stage, 9 um: its gate is the duty node's load, its drive sets the bank's step
XM3p d c vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ p = 2.7 x n
XMq0 dly0 d dly0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ unit W 0.42, L 0.7: about 2.5 fF on, 0.2 deg a code at ff
XMq1 dly1 d dly1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.7 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq2 dly2 d dly2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.7 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq3 dly3 d dly3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.7 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq4 dly4 d dly4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.7 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq5 dly5 d dly5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.7 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4n e d vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58         $ pre-driver, low-Vt: with p = 3 x n at L 0.35 it trips at 50.8 / 50.5 / 50.2 % of vdd at ss / tt / ff (kit sweep), where the regular one tripped at 45 % at ss and 52 % at ff on d's slow edges
XM4p e d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.25 L=0.35 nf=1 m=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08  $ p = 3 x n, L = 0.35 (the lvt p's shortest bin)
XM5n out e vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 m=3 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ driver, 4.5 um: 40 + 5 + 3 fF
XM5p out e vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58       $ p = 2.2 x n
.ends qslice
