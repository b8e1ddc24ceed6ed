* vwin: window comparator on vtune, with a little hysteresis; tells the logic that vtune has left the pump's window.
* Ports: vtune (gates only) | ib = vb_cml (10 uA per um of W at L = 0.5) | lo high while vtune < 5/18 vdd
*   (0.50 V), hi high while vtune > 12/18 vdd (1.20 V): 1.8 V CMOS out.

.subckt vwin vdd vss vtune ib lo hi

* ---- divider: 18 equal res_high_po units, W = 1 L = 30 (about 10.4 kohm each, 9.6 uA); a ratio of vdd, so the thresholds follow the supply ----
* equal units make the ratios 5/18 and 12/18 exact but for mismatch; the taps see gates only
XR01 vdd r17 vss sky130_fd_pr__res_high_po W=1 L=30
XR02 r17 r16 vss sky130_fd_pr__res_high_po W=1 L=30
XR03 r16 r15 vss sky130_fd_pr__res_high_po W=1 L=30
XR04 r15 r14 vss sky130_fd_pr__res_high_po W=1 L=30
XR05 r14 r13 vss sky130_fd_pr__res_high_po W=1 L=30
XR06 r13 vrefh vss sky130_fd_pr__res_high_po W=1 L=30
XR07 vrefh r11 vss sky130_fd_pr__res_high_po W=1 L=30
XR08 r11 r10 vss sky130_fd_pr__res_high_po W=1 L=30
XR09 r10 r9 vss sky130_fd_pr__res_high_po W=1 L=30
XR10 r9 r8 vss sky130_fd_pr__res_high_po W=1 L=30
XR11 r8 r7 vss sky130_fd_pr__res_high_po W=1 L=30
XR12 r7 r6 vss sky130_fd_pr__res_high_po W=1 L=30
XR13 r6 vrefl vss sky130_fd_pr__res_high_po W=1 L=30
XR14 vrefl r4 vss sky130_fd_pr__res_high_po W=1 L=30
XR15 r4 r3 vss sky130_fd_pr__res_high_po W=1 L=30
XR16 r3 r2 vss sky130_fd_pr__res_high_po W=1 L=30
XR17 r2 r1 vss sky130_fd_pr__res_high_po W=1 L=30
XR18 r1 vss vss sky130_fd_pr__res_high_po W=1 L=30
XCRH vrefh vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                                 $ 0.2 pF: tap filter, 60 kohm x 0.2 pF = 12 us against supply ripple
XCRL vrefl vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                                 $ 0.2 pF: same for the low tap

* ---- hi: vtune against vrefh, nfet pair ----
XMH_T th ib vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ tail 10 uA: mirrors vb_cml at 10 uA/um, L = 0.5 as the interface fixes
XMH_1 ha vtune th vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ gm/ID 14 at 5 uA; L = 1 and W*L = 4 um2 for offset ~ 3 mV (1 sigma)
XMH_2 hb vrefh th vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ matched to XMH_1
XMH_D1 ha ha vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ diode load, gm/ID 6; L = 2 so that gds stays < 2 % of gm (the feedback margin is alpha - 1); lvt: pair saturated at 1.71 V
XMH_X1 ha hb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.6 L=2 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78    $ cross-coupled, alpha = 1.15: the hysteresis
XMH_D2 hb hb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH_X2 hb ha vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.6 L=2 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMH_O2 hm hb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ copies the hb-side current into the nfet mirror
XMH_M1 hm hm vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH_O1 ho ha vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ ha-side current against the mirror: ho high when vtune > vrefh
XMH_M2 ho hm vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH_I1P hob ho vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverters: ho moves slowly, so minimum size;
XMH_I1N hob ho vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ their crossing current lasts a few ns
XMH_I2P hi hob vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the logic's input and its wire
XMH_I2N hi hob vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- lo: vtune against vrefl, pfet_01v8_lvt pair in its own well ----
XML_B pb ib vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ 10 uA from vb_cml into the pfet reference
XML_BD pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ pfet reference diode, gm/ID 8
XML_T tl pb vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ tail 10 uA; sits at ~0.6 V below vdd (Vsd,sat ~0.25 V)
XML_1 la vtune tl tl sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ gm/ID ~13 at 5 uA; well on the source: no body effect; lvt: a pfet_01v8 pair at 0.5 V leaves its tail no room at 1.71 V
XML_2 lb vrefl tl tl sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ matched to XML_1
XML_D1 la la vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ diode load, gm/ID 15 at ~1 uA/um: Vgs low enough to keep the pair saturated at ff 125 C (failures note)
XML_X1 la lb vss vss sky130_fd_pr__nfet_01v8 W=4.4 L=2 nf=1 m=2 ad=1.276 as=1.276 pd=9.38 ps=9.38      $ cross-coupled, alpha = 1.1
XML_D2 lb lb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML_X2 lb la vss vss sky130_fd_pr__nfet_01v8 W=4.4 L=2 nf=1 m=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XML_O1 lm la vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ copies the la-side current into the pfet mirror
XML_M1 lm lm vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XML_O2 lo_o lb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ lb-side current against the mirror: lo_o high when vtune < vrefl
XML_M2 lo_o lm vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XML_I1P lob lo_o vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML_I1N lob lo_o vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML_I2P lo lob vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XML_I2N lo lob vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- estimated wire loads (met1/met2, 0.1 fF/um) ----
Cw_vtune vtune vss 4f   $ 40 um: vtune to both pairs inside the cell
Cw_ib ib vss 2f         $ 20 um: ib to the two L = 0.5 gates
Cw_vrefh vrefh vss 3f   $ 30 um: tap to XMH_2
Cw_vrefl vrefl vss 3f   $ 30 um: tap to XML_2
Cw_pb pb vss 1f         $ 10 um
Cw_ho ho vss 1f         $ 10 um
Cw_lo_o lo_o vss 1f     $ 10 um
Cw_hi hi vss 3f         $ 30 um to the cell edge
Cw_lo lo vss 3f         $ 30 um to the cell edge

.ends vwin
