* hushlane: the whole IP, a fractional-N clock with four quadrature phases at 1.22..1.28 GHz; the leaves
* are instantiated by name, never included here. Ports (levels: block-interface page): vdd 1.8 V +-5 %, vss |
*   en, hold, fast 1.8 V logic, high = on / park / tail filter bypassed (start-up) | ref 100 MHz CMOS | band*, icp*, dly_*, dty_* static codes (each phase's delay and duty, 32 = mid-code) |
*   sel*, chop, rot, mclk from the trim engine (rot: the monitor's lane rotation, its second chop bit) | mash_p*, mash_s* the modulator's N = 4P + S, unbuffered |
*   out: mash_clk, fb, pck, cg1 cg0 (Gray count of pck), lo, hi, dec (1.8 V CMOS) and i ib q qb (each loaded here by the serializer's 40 fF).

.subckt hushlane vdd vss en ref hold fast
+ band4 band3 band2 band1 band0 icp1 icp0
+ dly_i5 dly_i4 dly_i3 dly_i2 dly_i1 dly_i0 dly_ib5 dly_ib4 dly_ib3 dly_ib2 dly_ib1 dly_ib0
+ dly_q5 dly_q4 dly_q3 dly_q2 dly_q1 dly_q0 dly_qb5 dly_qb4 dly_qb3 dly_qb2 dly_qb1 dly_qb0
+ dty_i5 dty_i4 dty_i3 dty_i2 dty_i1 dty_i0 dty_ib5 dty_ib4 dty_ib3 dty_ib2 dty_ib1 dty_ib0
+ dty_q5 dty_q4 dty_q3 dty_q2 dty_q1 dty_q0 dty_qb5 dty_qb4 dty_qb3 dty_qb2 dty_qb1 dty_qb0
+ sel2 sel1 sel0 chop rot mclk
+ mash_p2 mash_p1 mash_p0 mash_s1 mash_s0 mash_clk
+ fb pck cg1 cg0 lo hi dec i ib q qb

* ---- bias: one beta multiplier feeds every block that needs a current ----
Xbias vdd vss en ib_cp ib_vco vb_cml ib_mon bias          $ ib_cp -> cp, ib_vco -> vco tail, vb_cml -> presc, qdiv, vwin, ib_mon -> mon
Cw_ib_cp ib_cp vss 30f                                     $ 300 um from bias to the pump
Cw_ib_vco ib_vco vss 30f                                   $ 300 um from bias to the oscillator
Cw_ib_mon ib_mon vss 50f                                   $ 500 um from bias to the monitor beside the phases
Cw_vb_cml vb_cml vss 40f                                   $ 400 um: a gate net shared by presc, qdiv and vwin

* ---- phase detector and pump: the loop-sign crossing ----
Xpfd vdd vss ref fb up upb dn dnb pfd                     $ up: ref leads; dn: fb leads
Xcp vdd vss dn dnb up upb ib_cp hold icp1 icp0 vctrl cp   $ pfd dn -> cp up (vctrl rises, f falls), pfd up -> cp dn: Kvco < 0
Cw_ref ref vss 20f                                         $ 200 um from the reference pad
Cw_up up vss 5f                                            $ 50 um pfd -> cp, each of the four
Cw_upb upb vss 5f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f

* ---- filter and window comparator ----
Xlf vctrl vtune vss lf                                     $ R1 C1 C2 R3 C3; vtune to the varactors
Xvwin vdd vss vtune vb_cml lo hi vwin                      $ vwin's ib from vb_cml (block-interface page, "Bias")
Cw_vctrl vctrl vss 5f                                      $ 50 um cp -> lf
Cw_vtune vtune vss 20f                                     $ 200 um lf -> vco and vwin

* ---- oscillator and its coil (pi model, outside every drawn cell; tap ct at vss) ----
Xvco vdd vss vtune band4 band3 band2 band1 band0 fast ib_vco lp ln outp outn vco
Xcoil lp ln vss vss coil                                   $ ct at vss: tank DC at 0 V (block-interface page)
Cw_outp outp vss 5f                                        $ 50 um tank -> presc and qdiv, part of the tank
Cw_outn outn vss 5f

* ---- quadrature divider and the serializer's load ----
Xqdiv vdd vss outp outn vb_cml
+ dly_i5 dly_i4 dly_i3 dly_i2 dly_i1 dly_i0 dly_ib5 dly_ib4 dly_ib3 dly_ib2 dly_ib1 dly_ib0
+ dly_q5 dly_q4 dly_q3 dly_q2 dly_q1 dly_q0 dly_qb5 dly_qb4 dly_qb3 dly_qb2 dly_qb1 dly_qb0
+ dty_i5 dty_i4 dty_i3 dty_i2 dty_i1 dty_i0 dty_ib5 dty_ib4 dty_ib3 dty_ib2 dty_ib1 dty_ib0
+ dty_q5 dty_q4 dty_q3 dty_q2 dty_q1 dty_q0 dty_qb5 dty_qb4 dty_qb3 dty_qb2 dty_qb1 dty_qb0
+ i ib q qb qdiv
XCser_i i vss sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32      $ serializer load 40 fF: 2 fF/um2 x (4.32 + 0.15)^2
XCser_ib ib vss sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCser_q q vss sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCser_qb qb vss sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
Cw_i i vss 10f                                             $ 100 um qdiv -> monitor tap, each phase
Cw_ib ib vss 10f
Cw_q q vss 10f
Cw_qb qb vss 10f

* ---- monitor ----
Xmon vdd vss i ib q qb sel2 sel1 sel0 chop rot mclk ib_mon dec mon

* ---- feedback: prescaler, counters, retiming ----
Xpresc vdd vss outp outn vb_cml mc pck presc               $ /4 (mc low) or /5 (mc high)
Xcnt vdd vss pck p2 p1 p0 s1 s0 mc div cg1 cg0 counters    $ one division = 4P + S oscillator cycles; cg: the search's count
Xret vdd vss pck div fb retime                             $ fb = div retimed on pck: the counters' delay removed
Cw_pck pck vss 5f                                          $ 50 um presc -> counters, retime and the logic's pin
Cw_cg1 cg1 vss 10f                                         $ 100 um counters -> the logic's search counter, each bit
Cw_cg0 cg0 vss 10f
Cw_mc mc vss 2f                                            $ 20 um counters -> presc
Cw_div div vss 3f                                          $ 30 um counters -> retime and the clock buffer
Cw_fb fb vss 10f                                           $ 100 um retime -> pfd

* ---- the modulator's word and clock through kit buffers (a real gate drives each pin) ----
Xbuf_p2 mash_p2 vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2  $ P, S from the logic: buf_2, a kit buffer of twice the minimum drive, for 50 um of wire and one TSPC input
Xbuf_p1 mash_p1 vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
Xbuf_p0 mash_p0 vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
Xbuf_s1 mash_s1 vss vss vdd vdd s1 sky130_fd_sc_hd__buf_2
Xbuf_s0 mash_s0 vss vss vdd vdd s0 sky130_fd_sc_hd__buf_2
Xbuf_clk div vss vss vdd vdd mash_clk sky130_fd_sc_hd__buf_2  $ the modulator's clock, buffered off div so the counters see one gate
Cw_p2 p2 vss 5f                                            $ 50 um buffer -> counters, each bit
Cw_p1 p1 vss 5f
Cw_p0 p0 vss 5f
Cw_s1 s1 vss 5f
Cw_s0 s0 vss 5f
.ends hushlane
