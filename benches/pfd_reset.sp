* pfd_reset: the pfd's reset pulse alone, aligned inputs and inputs 20 ps apart, the pump as its load
*
* Cells: pfd (ip/pfd.sp), cp (ip/cp.sp) as load, the kit's standard cells. A short deck for sizing the
* reset at a corner or a crossing: the row pfd_reset is judged on the pump bench (the same load and
* wiring as its aligned run). Run by hand from the worktree's root, with the corner's kit lines,
* .temp and .param vdd before the deck (as the Makefile's QDIV_RUN writes them):
*   python3 tools/pfd_reset.py CORNER        (tt ss ff, or a crossing named there)
* Load as the pump bench's aligned run: up and upb drive the dn switch pair of pump D, dn and dnb the
* up switch pair of pump U (the top level's crossing), plus the top level's 5 fF of wire on each.
* ref and fb: 100 MHz through 50 ohm, 100 ps edges, first rising edge at 2 ns.
* Prints (schematic figures; the second cycle):
*   reset_up_ps, reset_dn_ps   width of up / dn at vdd/2, ref and fb aligned
*   up_peak_v, dn_peak_v       the highest up / dn reach in that pulse (full swing: vdd)
*   near_up_ps, near_dn_ps     ref 20 ps ahead of fb (second instance): up ~ reset + 20 ps, dn ~ reset
*   near_diff_ps               near_up_ps - near_dn_ps: the 20 ps offset plus the aligned pair's own
*                              difference (up - dn); a dead zone would bring it towards that difference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
Vl vl 0 0.85
Vr rs 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Vf fs 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Rr rs ref 50
Rf fs fb 50
Xpfd vdd vss ref fb up upb dn dnb pfd
Xcpu vdd vss dn dnb lo hi ibu lo hi lo vl cp
Xcpd vdd vss lo hi up upb ibd lo hi lo vl cp
Ibu ibu 0 20u
Ibd ibd 0 20u
Cw_up up 0 5f
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f
* ref 20 ps ahead of fb
Vr2 rs2 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Vf2 fs2 0 pulse(0 {vdd} 2.02n 100p 100p 4.9n 10n)
Rr2 rs2 ref2 50
Rf2 fs2 fb2 50
Xpfd2 vdd vss ref2 fb2 up2 upb2 dn2 dnb2 pfd
Xcpu2 vdd vss dn2 dnb2 lo hi ibu2 lo hi lo vl cp
Xcpd2 vdd vss lo hi up2 upb2 ibd2 lo hi lo vl cp
Ibu2 ibu2 0 20u
Ibd2 ibd2 0 20u
Cw_up2 up2 0 5f
Cw_upb2 upb2 0 5f
Cw_dn2 dn2 0 5f
Cw_dnb2 dnb2 0 5f
.options method=trap
.tran 1p 14n 0 10p
.meas tran wu trig v(up) val='vdd/2' rise=2 targ v(up) val='vdd/2' fall=2
.meas tran wd trig v(dn) val='vdd/2' rise=2 targ v(dn) val='vdd/2' fall=2
.meas tran up_peak_v max v(up) from=11.5n to=13n
.meas tran dn_peak_v max v(dn) from=11.5n to=13n
.meas tran wu2 trig v(up2) val='vdd/2' rise=2 targ v(up2) val='vdd/2' fall=2
.meas tran wd2 trig v(dn2) val='vdd/2' rise=2 targ v(dn2) val='vdd/2' fall=2
.meas tran reset_up_ps param='wu*1e12'
.meas tran reset_dn_ps param='wd*1e12'
.meas tran near_up_ps param='wu2*1e12'
.meas tran near_dn_ps param='wd2*1e12'
.meas tran near_diff_ps param='(wu2-wd2)*1e12'
.control
set num_threads=1
.endc
.end
