* presc: CML 4/5 dual-modulus prescaler (ports vdd vss ckp ckn vb mc pck): pck = tank / 4 (mc low) or / 5 (mc high),
* mc read on the edge at which pck rises; pck rests low with a still tank. Figures: the datasheet.

* Latch core: tail, clock pair, cross-coupled hold pair and poly loads. The track network (the
* D input) sits between qp/qn and tn, outside, so that the NOR and AND gates fold into it.
* ckt: clock that turns tracking on; ckh: its complement (hold).
.subckt presc_lcore vdd vss ckt ckh vb tn qp qn
XMT  cs vb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ tail 200 uA at 10 uA/um (gm/ID 9.5, Vgs 0.81 V); RC = 2.75k x ~18 fF = 50 ps < 157/3 ps
XMCT tn ckt cs vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ clock switch: 50 uA/um when on (gm/ID 7.1, 6.1 ss): the 0.82 V clock steers all of the tail
XMCH hn ckh cs vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XMCT
XMH1 qn qp hn vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ hold pair: 40 uA/um at balance, gm/ID 8.2 -> gm*R = 0.82 mS x 2.75k = 2.3 > 1 keeps the state
XMH2 qp qn hn vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ same as XMH1
XRP vdd qp vss sky130_fd_pr__res_high_po W=1 L=7.3   $ 2.75 kOhm: 299 head + 325/sq body; swing 0.55 V at 200 uA, 0.47 V with resistors low
XRN vdd qn vss sky130_fd_pr__res_high_po W=1 L=7.3   $ same as XRP
Cw_cs cs vss 0.5f   $ wire: 5 um tail to pairs
Cw_tn tn vss 0.5f   $ wire: 5 um
Cw_hn hn vss 0.5f   $ wire: 5 um
.ends presc_lcore

.subckt presc vdd vss ckp ckn vb mc pck

* ---- input: AC coupling into the buffer's own bias ----
XCCP ckp ckpa sky130_fd_pr__cap_mim_m3_1 W=5 L=5      $ 53 fF: 10x the buffer gate, passes 90 % of the tank swing
XCCN ckn ckna sky130_fd_pr__cap_mim_m3_1 W=5 L=5      $ same as XCCP
XRBP ckpa vcn vss sky130_fd_pr__res_xhigh_po W=0.69 L=9.5    $ 30 kOhm: corner 100 MHz with 53 fF, loads the tank < 2 %
XRBN ckna vcp vss sky130_fd_pr__res_xhigh_po W=0.69 L=9.5    $ same as XRBP, on the tap 58 mV higher: a still tank latches bop low (masters track, slaves hold)
XRCT vdd vcp vss sky130_fd_pr__res_xhigh_po W=0.69 L=8.9     $ 28 kOhm of a 74 kOhm string, 24 uA: vcp 0.62 vdd (1.12 V)
XRCD vcp vcn vss sky130_fd_pr__res_high_po W=1 L=6.45        $ 2.4 kOhm: the 58 mV rest offset; shifts the clock's crossings by 5 ps at 0.4 V a side, 2.5 GHz
XRCB vcn vss vss sky130_fd_pr__res_xhigh_po W=0.69 L=13.9    $ 44 kOhm: vcn 0.59 vdd (1.06 V)
XCCM vcp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=5             $ 105 fF: holds vcp against the common-mode kick of the pair
XCCK vcn vss sky130_fd_pr__cap_mim_m3_1 W=10 L=5             $ same as XCCM, for vcn
Cw_ckpa ckpa vss 0.5f  $ wire: 5 um
Cw_ckna ckna vss 0.5f  $ wire: 5 um

* ---- input buffer: one CML stage driving the six clock pairs ----
XMBT bcs vb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=14 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ tail 700 uA at 10 uA/um: a 0.8 V clock that the latch clock pairs steer fully at ss
XMB1 bon ckpa bcs vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 140 uA/um when on (Vgs 1.13 V): the 0.9 V diff input steers it fully; cgg 6.3 fF keeps the tank load low
XMB2 bop ckna bcs vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ same as XMB1
XRB1 vdd bop vss sky130_fd_pr__res_high_po W=1 L=2.45  $ 1.18 kOhm: 1.1 V swing with the cross pair's 250 uA (0.95 V with resistors low); x ~50 fF (six W = 4 clock gates at 1.26 fF/um, drains, wire) = 60 ps
XRB2 vdd bon vss sky130_fd_pr__res_high_po W=1 L=2.45   $ same as XRB1
XMXT xcs vb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 250 uA at 10 uA/um for the cross-coupled pair
XMX1 bop bon xcs vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ cross-coupled: 42 uA/um at balance, gm*R ~1.2 > 1, so a still tank latches the clock fully (a 0.24 V partial clock let the ring run at ss)
XMX2 bon bop xcs vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ same as XMX1; its hysteresis delays both clock edges alike
Cw_bop bop vss 6f   $ wire: 60 um clock spine to three flip-flops
Cw_bon bon vss 6f   $ wire: 60 um
* bop is in phase with ckp. Masters track while bop is low (ckt = bon), slaves while bop is high.

* ---- FF1: D1 = not(Q2 or Q3), NOR folded into the master ----
XL1M vdd vss bon bop vb t1m m1p m1n presc_lcore
XMN1A m1n q2n x1m vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stacked pair (Q2b and Q3b): wider so the series branch matches one W=3 device
XMN1B x1m q3n t1m vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as XMN1A
XMN1C m1p q2p t1m vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ parallel branch (Q2 or Q3) pulls m1p low
XMN1D m1p q3p t1m vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as XMN1C
Cw_x1m x1m vss 0.3f  $ wire: 3 um
XL1S vdd vss bop bon vb t1s q1p q1n presc_lcore
XMS1A q1n m1p t1s vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ track pair: 67 uA/um when on (gm/ID 5.7), steered by the 0.55 V swing
XMS1B q1p m1n t1s vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ same as XMS1A
Cw_m1p m1p vss 1f  $ wire: 10 um master to slave
Cw_m1n m1n vss 1f  $ wire: 10 um
Cw_q1p q1p vss 1.5f  $ wire: 15 um to FF2
Cw_q1n q1n vss 1.5f  $ wire: 15 um

* ---- FF2: D2 = Q1 ----
XL2M vdd vss bon bop vb t2m m2p m2n presc_lcore
XMM2A m2n q1p t2m vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ track pair as XMS1A
XMM2B m2p q1n t2m vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ same
XL2S vdd vss bop bon vb t2s q2p q2n presc_lcore
XMS2A q2n m2p t2s vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ track pair as XMS1A
XMS2B q2p m2n t2s vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ same
Cw_m2p m2p vss 1f  $ wire: 10 um
Cw_m2n m2n vss 1f  $ wire: 10 um
Cw_q2p q2p vss 3f  $ wire: 30 um to FF1, FF3 and the converter
Cw_q2n q2n vss 3f  $ wire: 30 um

* ---- FF3: D3 = Q2 and mc, AND folded into the master ----
XMCI mcb mc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ mc inverter: a static level, one gate of load
XMCJ mcb mc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same
XL3M vdd vss bon bop vb t3m m3p m3n presc_lcore
XMA3A m3n q2p x3m vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stacked pair (Q2 and mc) as XMN1A
XMA3B x3m mc t3m vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mc at 1.8 V: a closed switch; at 0 V: the branch is off
XMA3C m3p q2n t3m vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ parallel branch (Q2b or mcb) pulls m3p low
XMA3D m3p mcb t3m vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as XMA3C
Cw_x3m x3m vss 0.3f  $ wire: 3 um
Cw_mcb mcb vss 0.5f  $ wire: 5 um
Cw_mc mc vss 1f      $ wire: 10 um inside the block
XL3S vdd vss bop bon vb t3s q3p q3n presc_lcore
XMS3A q3n m3p t3s vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ track pair as XMS1A
XMS3B q3p m3n t3s vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ same
Cw_m3p m3p vss 1f  $ wire: 10 um
Cw_m3n m3n vss 1f  $ wire: 10 um
Cw_q3p q3p vss 1.5f  $ wire: 15 um back to FF1
Cw_q3n q3n vss 1.5f  $ wire: 15 um

* ---- CML-to-CMOS: Q2 AC-coupled into a symmetric OTA, then two inverters; pck = not Q2 ----
* The OTA's gates rest 80 mV apart (ga above gb), so at DC (a still tank) vout and pck sit low whatever
* state the latches hold: the counters' TSPC nodes, which float with their clock high, never see pck high at DC.
XCVA q2p ga sky130_fd_pr__cap_mim_m3_1 W=5 L=5     $ 53 fF: 20x the OTA gate, passes about 93 % of Q2's 0.55 V swing
XCVB q2n gb sky130_fd_pr__cap_mim_m3_1 W=5 L=5     $ same as XCVA
XRGA ga gra vss sky130_fd_pr__res_xhigh_po W=0.35 L=9.5   $ 70 kOhm: tau 4 ns, so a latch state held at rest is gone 12 ns after the tank starts (28 ns left 100 ps of drift at 100 ns); a /5 cycle's 40 % duty fades before the fb edge
XRGB gb grb vss sky130_fd_pr__res_xhigh_po W=0.35 L=9.5   $ same as XRGA
XRV1 vdd gra vss sky130_fd_pr__res_xhigh_po W=0.69 L=21  $ 66 kOhm of a 200 kOhm string, 9 uA: gra = 0.67 vdd (1.2 V), pair sources ~0.4 V over the tail
XRV2 gra grb vss sky130_fd_pr__res_xhigh_po W=0.69 L=2.8 $ 8.9 kOhm: the 80 mV rest offset (4.4 % of vdd, a ratio of one resistor type)
XRV3 grb vss vss sky130_fd_pr__res_xhigh_po W=0.69 L=39.5 $ 125 kOhm: grb = 0.625 vdd
XCGA gra vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5    $ 53 fF: the taps (about 50 kOhm) filtered at 60 MHz
XCGB grb vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5    $ same as XCGA
XMVT vcs vb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ tail 100 uA at 10 uA/um
XMVA da ga vcs vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ input pair: 0.5 V diff steers 100 uA fully; 25 uA/um at balance (gm/ID ~9)
XMVB db gb vcs vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same as XMVA
XMPA da da vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ diode: 12.5 uA/um at balance, |Vgs| ~0.9 V
XMPB db db vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ same as XMPA
XMPC xa da vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 1:1 mirror of da into the nfet mirror
XMPD vout db vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1:1 mirror of db: pulls vout up
XMNC xa xa vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ diode: 67 uA/um at 100 uA
XMND vout xa vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ pulls vout down; 100 uA into ~6 fF slews 0.9 V in ~60 ps
XMI1N vx vout vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98   $ first inverter: small gate on vout
XMI1P vx vout vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ p/n = 2 for a mid-rail threshold
XMI2N pck vx vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ driver: ~45 fF of counter, retime, logic clock gates and wire, fan-out 3.5
XMI2P pck vx vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 m=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ p/n = 2
Cw_ga ga vss 0.3f    $ wire: 3 um
Cw_gb gb vss 0.3f    $ wire: 3 um
Cw_da da vss 0.3f    $ wire: 3 um
Cw_db db vss 0.3f    $ wire: 3 um
Cw_xa xa vss 0.5f    $ wire: 5 um
Cw_vout vout vss 0.5f  $ wire: 5 um
Cw_vx vx vss 0.5f    $ wire: 5 um
Cw_vb vb vss 3f      $ wire: 30 um of vb_cml along the seven tails
.ends presc
