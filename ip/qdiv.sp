* qdiv: quadrature divider: AC-coupled CML divide-by-2 of two latches and four matched CML-to-CMOS converters with duty and quad trims.
* Ports: ckp ckn tank nodes (DC 0 V, >= 0.5 V peak a side; <= 25 fF load each) | vb = vb_cml (gates only: 2 x 600 uA tails) |
*   quad[5:0] static 0/vdd, code 32 = no shift, a higher code delays Q and Qb | dty_x[4:0] static 0/vdd, code 16 = no shift,
*   a higher code raises phase x's duty | i ib q qb 1.8 V CMOS, 1.22..1.28 GHz into 40 fF + 5 fF, rising I, Q, Ib, Qb.
.subckt qdiv vdd vss ckp ckn vb quad5 quad4 quad3 quad2 quad1 quad0
+ dty_i4 dty_i3 dty_i2 dty_i1 dty_i0 dty_ib4 dty_ib3 dty_ib2 dty_ib1 dty_ib0
+ dty_q4 dty_q3 dty_q2 dty_q1 dty_q0 dty_qb4 dty_qb3 dty_qb2 dty_qb1 dty_qb0 i ib q qb

*** Clock input: AC coupling and bias ***************************************************************
* Clock load per side: two clock-pair gates (2 x 6 um x 1.3 fF/um = 16 fF) + bias resistor + wire
* = about 20 fF. 76 fF in series gives 16 fF on the tank node (<= 25 fF with plate and wire) and
* passes 0.79 of the tank swing (0.40 V peak at the 0.5 V minimum).
XCckp ckp ckpi sky130_fd_pr__cap_mim_m3_1 W=6 L=6                  $ 76 fF (2 fF/um2, +0.15 um edge)
XCckn ckn ckni sky130_fd_pr__cap_mim_m3_1 W=6 L=6                  $ 76 fF
Cw_ckp ckp vss 3f                                                   $ met3 plate to substrate (36 um2) + 15 um wire to the tank
Cw_ckn ckn vss 3f                                                   $ same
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
Cw_ckpi ckpi vss 2f                                                 $ 20 um to both latches
Cw_ckni ckni vss 2f                                                 $ 20 um
Cw_vck vck vss 1f                                                   $ 10 um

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
XMmh1 mn mp mhd vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58             $ hold: gm x R about 2 > 1 at 300 uA, less load than the sense pair
XMmh2 mp mn mhd vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58             $ hold
XRmp vdd mp vss sky130_fd_pr__res_high_po W=1 L=1.9                 $ about 1.1 kohm load (325 ohm/sq + heads)
XRmn vdd mn vss sky130_fd_pr__res_high_po W=1 L=1.9                 $ about 1.1 kohm load
Cw_mp mp vss 4f                                                     $ 40 um: slave, own hold pair, converter
Cw_mn mn vss 4f                                                     $ 40 um
Cw_mt mt vss 1f                                                     $ 10 um
Cw_mtop msn vss 0.5f                                                $ 5 um
Cw_mhd mhd vss 0.5f                                                 $ 5 um

*** Slave latch (transparent with ckn high): D = master's Q; outputs sp = Q, sn = Qb ***************
XMst st vb vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ tail 600 uA, as the master
XMsck1 ssn ckni st vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ clock to sense pair (opposite phase)
XMsck2 shd ckpi st vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ clock to hold pair
XMss1 sn mp ssn vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 m=2 ad=1.015 as=1.015 pd=7.58 ps=7.58             $ sense, as the master
XMss2 sp mn ssn vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 m=2 ad=1.015 as=1.015 pd=7.58 ps=7.58             $ sense
XMsh1 sn sp shd vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58             $ hold
XMsh2 sp sn shd vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58             $ hold
XRsp vdd sp vss sky130_fd_pr__res_high_po W=1 L=1.9                 $ about 1.1 kohm load
XRsn vdd sn vss sky130_fd_pr__res_high_po W=1 L=1.9                 $ about 1.1 kohm load
Cw_sp sp vss 4f                                                     $ 40 um: master, own hold pair, converter
Cw_sn sn vss 4f                                                     $ 40 um
Cw_st st vss 1f                                                     $ 10 um
Cw_ssn ssn vss 0.5f                                                 $ 5 um
Cw_shd shd vss 0.5f                                                 $ 5 um

*** Four matched CML-to-CMOS converters: I from mn, Ib from mp, Q from sn, Qb from sp **************
* Per converter (x = i, ib, q, qb), five inversions, so each phase has the sense of the CML node
* opposite its input (i follows mp, q follows sp):
*  ax  20 fF MIM from the CML node; stage 1 (n 1 / p 2.5 um) biased at its own trip point by a
*      250 kohm feedback resistor (input resistance 250k / (1 + gain 5) = 42 kohm: corner 160 MHz
*      with 24 fF); its output bx is centred on that trip point, so matched stages slice at 50 %.
*  cx  duty node: stage 2, a starved inverter (signal n 2 / p 5 um). Pull-down rail vnx: 8 unit
*      nfets (W 0.42, L 4) always on and 2^k units on dty_x[k]; pull-up rail vpx: 8 unit pfets
*      (W 1, L 4) always on and 2^k units on when dty_x[k] is low. Long, narrow units make the
*      rail, not the signal device, set the edge once the rail node has shared its charge
*      (units of L = 0.15 moved the duty 0.1 % a code, +-1.5 % in all; with L = 8 the bench
*      found no edge of phase I at code 31 at ss). The pfet unit's W puts code 16 near 50 % at
*      tt; the two bases of 8 units keep both ends of the code alive (weakest rail 8 units).
*  dx  quad node: stage 3 (n 1.5 / p 4 um, about 1.8 kohm) with the 6-bit pfet gate-cap bank
*      (unit W 0.42, L 0.15: about 0.55 fF inverted, 0.7 ps).
*  ex  pre-driver n 1.5 / p 4 um into the driver's 19 fF.
*  x   driver n 4.5 / p 10 um: 40 fF + 5 fF + 3 fF wire.

** converter I (from mn; quad bank tied to code 32)
XCai mn ai sky130_fd_pr__cap_mim_m3_1 W=3 L=3                       $ 20 fF coupling
XMi1n bi ai vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ stage 1: 4 fF input keeps 0.8 of the CML swing
XMi1p bi ai vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58            $ p = 2.5 x n: trip point near vdd/2
XRfi ai bi vss sky130_fd_pr__res_xhigh_po W=0.35 L=35               $ 250 kohm self-bias
XMi2n ci bi vni vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ duty stage signal n, 2 um: stronger than its rail, so the rail sets the edge
XMi2p ci bi vpi vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58        $ duty stage signal p, 5 um
XMidnb vni vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ duty pull-down base, 8 units (W 0.42, L 4: about 7.0 uA each at VDS 0.3 V, nfet L = 1 table 67 uA/um over 4)
XMidn0 vni dty_i0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ bit 0: 1 unit(s) on when high
XMidn1 vni dty_i1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ bit 1: 2 unit(s) on when high
XMidn2 vni dty_i2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ bit 2: 4 unit(s) on when high
XMidn3 vni dty_i3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ bit 3: 8 unit(s) on when high
XMidn4 vni dty_i4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ bit 4: 16 unit(s) on when high
XMidpb vpi vss vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ duty pull-up base, 8 units (W 1, L 4: about 3.2 uA each, pfet L = 1 table 12.8 uA/um over 4); W sets code 16 at the untrimmed duty
XMidp0 vpi dty_i0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ bit 0: 1 unit(s) on when low
XMidp1 vpi dty_i1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMidp2 vpi dty_i2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMidp3 vpi dty_i3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMidp4 vpi dty_i4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi3n di ci vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ quad stage: about 1.8 kohm drives the quad bank
XMi3p di ci vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ p = 2.7 x n
XMiq0 vss di vss vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42          $ quad cap bit 0: 1 unit(s) (tied for code 32)
XMiq1 vss di vss vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ quad cap bit 1: 2 unit(s) (tied for code 32)
XMiq2 vss di vss vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ quad cap bit 2: 4 unit(s) (tied for code 32)
XMiq3 vss di vss vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ quad cap bit 3: 8 unit(s) (tied for code 32)
XMiq4 vss di vss vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ quad cap bit 4: 16 unit(s) (tied for code 32)
XMiq5 vdd di vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ quad cap bit 5: 32 unit(s) (tied for code 32)
XMi4n ei di vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ pre-driver
XMi4p ei di vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ p = 2.7 x n
XMi5n i ei vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 m=3 ad=0.435 as=0.435 pd=3.58 ps=3.58         $ driver: 48 fF
XMi5p i ei vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58         $ p = 2.2 x n
Cw_ai ai vss 0.5f                                                   $ 5 um
Cw_bi bi vss 0.5f                                                   $ 5 um
Cw_ci ci vss 0.5f                                                   $ 5 um
Cw_di di vss 1f                                                     $ 10 um
Cw_ei ei vss 0.5f                                                   $ 5 um
Cw_vni vni vss 0.5f                                                 $ 5 um
Cw_vpi vpi vss 0.5f                                                 $ 5 um
Cw_i i vss 3f                                                       $ 30 um to the pin

** converter Ib (from mp; quad bank tied to code 32)
XCaib mp aib sky130_fd_pr__cap_mim_m3_1 W=3 L=3                     $ 20 fF coupling
XMib1n bib aib vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMib1p bib aib vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRfib aib bib vss sky130_fd_pr__res_xhigh_po W=0.35 L=35            $ 250 kohm self-bias
XMib2n cib bib vnib vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMib2p cib bib vpib vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMibdnb vnib vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMibdn0 vnib dty_ib0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMibdn1 vnib dty_ib1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMibdn2 vnib dty_ib2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMibdn3 vnib dty_ib3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMibdn4 vnib dty_ib4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMibdpb vpib vss vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibdp0 vpib dty_ib0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibdp1 vpib dty_ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibdp2 vpib dty_ib2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibdp3 vpib dty_ib3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibdp4 vpib dty_ib4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMib3n dib cib vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMib3p dib cib vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMibq0 vss dib vss vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ quad cap bit 0: 1 unit(s) (tied for code 32)
XMibq1 vss dib vss vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMibq2 vss dib vss vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMibq3 vss dib vss vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMibq4 vss dib vss vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMibq5 vdd dib vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMib4n eib dib vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMib4p eib dib vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib5n ib eib vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 m=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMib5p ib eib vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
Cw_aib aib vss 0.5f                                                 $ 5 um
Cw_bib bib vss 0.5f                                                 $ 5 um
Cw_cib cib vss 0.5f                                                 $ 5 um
Cw_dib dib vss 1f                                                   $ 10 um
Cw_eib eib vss 0.5f                                                 $ 5 um
Cw_vnib vnib vss 0.5f                                               $ 5 um
Cw_vpib vpib vss 0.5f                                               $ 5 um
Cw_ib ib vss 3f                                                     $ 30 um to the pin

** converter Q (from sn; quad bank on quad[5:0])
XCaq sn aq sky130_fd_pr__cap_mim_m3_1 W=3 L=3                       $ 20 fF coupling
XMq1n bq aq vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq1p bq aq vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRfq aq bq vss sky130_fd_pr__res_xhigh_po W=0.35 L=35               $ 250 kohm self-bias
XMq2n cq bq vnq vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq2p cq bq vpq vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMqdnb vnq vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqdn0 vnq dty_q0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqdn1 vnq dty_q1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqdn2 vnq dty_q2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqdn3 vnq dty_q3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqdn4 vnq dty_q4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqdpb vpq vss vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqdp0 vpq dty_q0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqdp1 vpq dty_q1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqdp2 vpq dty_q2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqdp3 vpq dty_q3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqdp4 vpq dty_q4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq3n dq cq vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq3p dq cq vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqq0 quad0 dq quad0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ quad cap bit 0: 1 unit(s); bit at vdd: channel inverted, cap on
XMqq1 quad1 dq quad1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqq2 quad2 dq quad2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqq3 quad3 dq quad3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqq4 quad4 dq quad4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqq5 quad5 dq quad5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMq4n eq dq vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq4p eq dq vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq5n q eq vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 m=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq5p q eq vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
Cw_aq aq vss 0.5f                                                   $ 5 um
Cw_bq bq vss 0.5f                                                   $ 5 um
Cw_cq cq vss 0.5f                                                   $ 5 um
Cw_dq dq vss 1f                                                     $ 10 um
Cw_eq eq vss 0.5f                                                   $ 5 um
Cw_vnq vnq vss 0.5f                                                 $ 5 um
Cw_vpq vpq vss 0.5f                                                 $ 5 um
Cw_q q vss 3f                                                       $ 30 um to the pin

** converter Qb (from sp; quad bank on quad[5:0])
XCaqb sp aqb sky130_fd_pr__cap_mim_m3_1 W=3 L=3                     $ 20 fF coupling
XMqb1n bqb aqb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqb1p bqb aqb vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRfqb aqb bqb vss sky130_fd_pr__res_xhigh_po W=0.35 L=35            $ 250 kohm self-bias
XMqb2n cqb bqb vnqb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqb2p cqb bqb vpqb vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMqbdnb vnqb vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqbdn0 vnqb dty_qb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqbdn1 vnqb dty_qb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqbdn2 vnqb dty_qb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqbdn3 vnqb dty_qb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqbdn4 vnqb dty_qb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqbdpb vpqb vss vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqbdp0 vpqb dty_qb0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqbdp1 vpqb dty_qb1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqbdp2 vpqb dty_qb2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqbdp3 vpqb dty_qb3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqbdp4 vpqb dty_qb4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqb3n dqb cqb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMqb3p dqb cqb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqbq0 quad0 dqb quad0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ quad cap bit 0: 1 unit(s)
XMqbq1 quad1 dqb quad1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqbq2 quad2 dqb quad2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqbq3 quad3 dqb quad3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqbq4 quad4 dqb quad4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqbq5 quad5 dqb quad5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqb4n eqb dqb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMqb4p eqb dqb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqb5n qb eqb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 m=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMqb5p qb eqb vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
Cw_aqb aqb vss 0.5f                                                 $ 5 um
Cw_bqb bqb vss 0.5f                                                 $ 5 um
Cw_cqb cqb vss 0.5f                                                 $ 5 um
Cw_dqb dqb vss 1f                                                   $ 10 um
Cw_eqb eqb vss 0.5f                                                 $ 5 um
Cw_vnqb vnqb vss 0.5f                                               $ 5 um
Cw_vpqb vpqb vss 0.5f                                               $ 5 um
Cw_qb qb vss 3f                                                     $ 30 um to the pin
.ends qdiv
