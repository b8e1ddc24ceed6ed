* divider_chain: prescaler, counters and retime together, as wired in the top level, at one corner.
* Feeds: every (P, S) with P 5..7, S 0..3 gives 4P+S oscillator cycles between div rising edges
* with P and S changed between divisions; S = 0 keeps mc low for the whole division; fb rises on
* pck rising edges; the delay from an oscillator edge to the fb edge (for the loop's behavioural
* divider); cg[1:0] stepping once a pck edge; power of each block. benches/divider.py fills the
* @..@ fields and measures.
*
* Source: the tank as a differential sine, DC 0 V, amp = 0.5 V peak each side unless the run sets
* another, 125 ohm each side (the resistive part of a Q = 10 tank of about 1.6 nH at 2.5 GHz).
* Bias: vb_cml from the bias block (ip/bias.sp) at the corner, on the corner's vdd (its constant-gm
* current into its own vb_cml diode: 100 uA at tt, less at slow-cold); its ib_cp, ib_vco and ib_mon
* sink from vdd.
* P and S: each bit from a kit buf_2, as the modulator's word reaches the counters in the top
* level; the buffer inputs stand for the modulator's outputs and change 0.3 ns after a div rising
* edge (the modulator changes P and S 0.1..0.5 ns after it), with 100 ps edges.
* Loads as in the top level: pck also drives the logic's pin (a kit flop's clock), div the
* modulator's clock buffer, fb the pfd's input inverters, cg1 and cg0 a kit buf_1 each (the logic's
* inputs) over 100 um; wires as the top level estimates them.
.title divider_chain
.include @HEADER@
.include @CELLS@
.include @IP@/bias.sp
.include @IP@/presc.sp
.include @IP@/counters.sp
.include @IP@/retime.sp
.param fin=@FIN@
.param amp=@AMP@

Vdd vdd 0 {vdd}
Vtp tp 0 sin(0 {amp} {fin} 0 0 0)
Vtn tn 0 sin(0 {-amp} {fin} 0 0 0)
Rtp tp ckp 125
Rtn tn ckn 125
* vb_cml from the bias block at the corner
Xbias vdd 0 vdd vdd vdd vb vdd bias

* the modulator's word (bench side), then the kit buffers of the top level
Vmp2 mp2 0 @PWL_P2@
Vmp1 mp1 0 @PWL_P1@
Vmp0 mp0 0 @PWL_P0@
Vms1 ms1 0 @PWL_S1@
Vms0 ms0 0 @PWL_S0@
Xbp2 mp2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
Xbp1 mp1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
Xbp0 mp0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
Xbs1 ms1 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2
Xbs0 ms0 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
Cw_p2 p2 0 5f                                      $ 50 um buffer -> counters, each bit (top level)
Cw_p1 p1 0 5f
Cw_p0 p0 0 5f
Cw_s1 s1 0 5f
Cw_s0 s0 0 5f

* the three blocks, each through its own ammeter
Vipr vdd vdd_presc 0
Vicn vdd vdd_cnt 0
Virt vdd vdd_ret 0
Xpresc vdd_presc 0 ckp ckn vb mc pck presc
Xcnt vdd_cnt 0 pck p2 p1 p0 s1 s0 mc div cg1 cg0 counters
Xret vdd_ret 0 pck div fb retime
Cw_pck pck 0 5f                                    $ 50 um presc -> counters, retime and the logic's pin
Cw_mc mc 0 2f                                      $ 20 um counters -> presc
Cw_div div 0 3f                                    $ 30 um counters -> retime and the clock buffer
Cw_cg1 cg1 0 10f                                   $ 100 um counters -> the logic, each bit
Cw_cg0 cg0 0 10f
Xcgb1 cg1 0 0 vdd vdd cg1_l sky130_fd_sc_hd__buf_1   $ the logic's input on each bit: a kit cell
Xcgb0 cg0 0 0 vdd vdd cg0_l sky130_fd_sc_hd__buf_1
Cw_fb fb 0 10f                                     $ 100 um retime -> pfd
Xlogic pck 0 0 0 vdd vdd qlogic sky130_fd_sc_hd__dfxtp_1
Xdivbuf div 0 0 vdd vdd mash_clk sky130_fd_sc_hd__buf_2
Xfb1 fb 0 0 vdd vdd fb_n sky130_fd_sc_hd__inv_1
Xfb2 fb_n 0 0 vdd vdd fb_ck sky130_fd_sc_hd__inv_2

.options method=trap
* The run starts from the operating point with the tank still (nothing held, no uic): the sines
* start at 0 V, so the chain starts as it would from a still tank.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata @OUT@ v(tp) v(tn) v(ckp) v(ckn) v(pck) v(mc) v(div) v(fb) v(p2) v(p1) v(p0) v(s1) v(s0) v(xpresc.q2p) v(xpresc.q2n) i(Vipr) i(Vicn) i(Virt) v(cg1) v(cg0)
.endc
.end
