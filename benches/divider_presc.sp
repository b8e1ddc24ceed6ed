* divider_presc: the 4/5 prescaler alone with mc tied, at one corner and one input frequency.
* Feeds: the prescaler's ratio (4 with mc low, 5 with mc high), its speed at ss and ff (run at
* 2.9 GHz + 10 %), its input load on each tank node (<= 25 fF, block-interface page), its power, the
* Johnson count cg[1:0] at pck up to 797 MHz; and, with amp = 0 (a still tank), the operating point
* of presc + counters + retime with nothing held (pck must rest low) and a short run from it.
* benches/divider.py fills the @..@ fields (kit header of the corner, paths, frequency, mc level,
* the analysis) and measures the written waveforms.
*
* Source: the tank as a differential sine, DC 0 V, amp = 0.5 V peak each side unless the run sets
* another (benches/divider.py runs 0.4 V, the least the dividers must take), through 125 ohm each side
* (the resistive part of a Q = 10 tank of about 1.6 nH at 2.5 GHz, the tank's impedance), into the
* prescaler's own AC coupling. The swing the oscillator gives at the corner drives them in the model bench.
* Bias: vb_cml from the bias block (ip/bias.sp) at the corner, on the corner's vdd (its constant-gm
* current into its own vb_cml diode: 100 uA at tt, less at slow-cold); its ib_cp, ib_vco and ib_mon
* sink from vdd.
* mc: from a kit buf_2 whose input is tied to vdd or vss as a tie cell would tie it.
* Load: pck drives the counters and retime (P = 6, S = 0 tied) and the logic's pin (a kit flop's
* clock) as in the top level; fb drives the pfd's input inverters.
.title divider_presc
.include @HEADER@
.include @CELLS@
.include @IP@/bias.sp
.include @IP@/presc.sp
.include @IP@/counters.sp
.include @IP@/retime.sp
.param fin=@FIN@
.param amp=@AMP@

Vdd vdd 0 {vdd}
* the tank: two sines in antiphase, 125 ohm each side
Vtp tp 0 sin(0 {amp} {fin} 0 0 0)
Vtn tn 0 sin(0 {-amp} {fin} 0 0 0)
Rtp tp ckp 125
Rtn tn ckn 125
* vb_cml from the bias block at the corner
Xbias vdd 0 vdd vdd vdd vb vdd bias
* mc tied through a kit buffer
Xmcbuf @MC@ 0 0 vdd vdd mc sky130_fd_sc_hd__buf_2
Cw_mc mc 0 2f                                      $ 20 um counters -> presc (top level)
* the block, its supply through an ammeter
Vipr vdd vdd_presc 0
Xpresc vdd_presc 0 ckp ckn vb mc pck presc
* its load: counters (their own mc left on a 2 fF wire), retime, the logic's pin, wires
Xcnt vdd 0 pck vdd vdd 0 0 0 mcx div cg1 cg0 counters
Cw_mcx mcx 0 2f
Xret vdd 0 pck div fb retime
Xlogic pck 0 0 0 vdd vdd qlogic sky130_fd_sc_hd__dfxtp_1
Cw_pck pck 0 5f                                    $ 50 um presc -> counters, retime, logic (top level)
Cw_div div 0 3f
Xdivbuf div 0 0 vdd vdd mash_clk sky130_fd_sc_hd__buf_2
Cw_cg1 cg1 0 10f                                   $ 100 um counters -> the logic, each bit
Cw_cg0 cg0 0 10f
Xcgb1 cg1 0 0 vdd vdd cg1_l sky130_fd_sc_hd__buf_1   $ the logic's input on each bit: a kit cell
Xcgb0 cg0 0 0 vdd vdd cg0_l sky130_fd_sc_hd__buf_1
Cw_fb fb 0 10f
Xfb1 fb 0 0 vdd vdd fb_n sky130_fd_sc_hd__inv_1
Xfb2 fb_n 0 0 vdd vdd fb_ck sky130_fd_sc_hd__inv_2

.options method=trap
* Every run starts from the operating point with the tank still (nothing held, no uic): the
* sines start at 0 V, so the prescaler starts as it would from a still tank.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUN@
.endc
.end
