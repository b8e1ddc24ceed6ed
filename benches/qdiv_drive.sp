* qdiv_drive: the drawn divider driven from its symmetric operating point (no start state)
*
* Answers: does the divider leave its symmetric state and divide by two at a given drive? No row reads
* it; `make qdiv-drive CORNER=C` runs it at each amplitude of AMPS (and FIN), on the extraction, and
* the datasheet records the least drive that divides at each corner and crossing. The row that judges
* the start is qdiv_start (benches/qstart.py, the IP's own power-up).
* Cell: qdiv (the Makefile places the corner's kit lines, .param vdd, .temp and the netlist before this
* deck; run from the project's root). vb from the bias block at the corner (included by path).
* Drive: a differential sine of amp a side at fin through 50 ohm (a 50 ohm source into a 50 ohm
* termination on each side, so the open-circuit source is 2 x amp), the prescaler's input (6.7 fF kit
* MIM) and the tank wire (5 fF) on each side; the sine starts at t = 0 from the operating point, where
* the latches sit in their symmetric state. Every trim at code 32; 40 fF kit MIM and 10 fF of wire on
* each phase. 30 ns at steps of at most 2 ps; judged over 20 .. 30 ns.
* Prints: divides (1 when phase I swings from below 10 % to above 90 % of vdd over the window and
*   rises once every two input periods: 10 rises span 20 input periods within 1 %), ratio (input
*   periods a period of I, over 10 of its rises; 0 where I rises fewer than 11 times), i_low_v,
*   i_high_v (I's least and greatest over the window), latch_pp_v (peak-to-peak of the master's mp
*   over the window: the latches' own motion where I does not switch), amp_v and fin_ghz.
.param amp=0.4 fin=2.56e9
.csparam fin_c={fin}
.csparam amp_c={amp}
.csparam vhalf={vdd/2}
.csparam vlo={0.1*vdd}
.csparam vhi={0.9*vdd}
.options method=trap
.include ip/bias.sp

Vsup vdd 0 {vdd}
Xbias vdd 0 vdd ib_cp ib_vco vb ib_mon bias                          $ en high; ib_cp, ib_vco and ib_mon sink from vdd
Vp sp 0 SIN(0 {2*amp} {fin})
Vn sn 0 SIN(0 {-2*amp} {fin})
Rsp sp ckp 50
Rsn sn ckn 50
Rtp ckp 0 50
Rtn ckn 0 50
XCpp ckp 0 sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68                 $ the prescaler's input, 6.7 fF
XCpn ckn 0 sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68
Cw_ckp ckp 0 5f                                                      $ top level: 50 um tank -> presc and qdiv
Cw_ckn ckn 0 5f

Vhi hi 0 {vdd}                                                       $ code 32: bit 5 of every trim at vdd
Xdut vdd 0 ckp ckn vb hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0
+ hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 i ib q qb qdiv
XCli i 0 sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32                    $ the serializer's 40 fF
XClib ib 0 sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XClq q 0 sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XClqb qb 0 sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
Cw_i i 0 10f                                                         $ 100 um of wire, each phase
Cw_ib ib 0 10f
Cw_q q 0 10f
Cw_qb qb 0 10f

.control
set num_threads=1
save v(i) v(xdut.mp)
tran 2p 30n 0 2p
meas tran i_low min v(i) from=20n to=30n
meas tran i_high max v(i) from=20n to=30n
meas tran mp_max max v(xdut.mp) from=20n to=30n
meas tran mp_min min v(xdut.mp) from=20n to=30n
* ratio: I's rises 1 and 11 after 20 ns (a failed meas keeps its old value: both start at 0)
let tr1 = 0
let tr11 = 0
let vh = vhalf
meas tran tr1 when v(i)=$&vh rise=1 td=20n
meas tran tr11 when v(i)=$&vh rise=11 td=20n
let ratio = 0
if tr11 > tr1
  let ratio = fin_c*(tr11 - tr1)/10
end
let divides = 0
if i_low < vlo
  if i_high > vhi
    if abs(ratio - 2) < 0.02
      let divides = 1
    end
  end
end
let latch_pp = mp_max - mp_min
let fin_g = fin_c/1e9
echo "divides = $&divides"
echo "ratio = $&ratio"
echo "i_low_v = $&i_low"
echo "i_high_v = $&i_high"
echo "latch_pp_v = $&latch_pp"
echo "amp_v = $&amp_c"
echo "fin_ghz = $&fin_g"
.endc
.end
