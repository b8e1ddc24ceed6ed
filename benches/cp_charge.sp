* cp_charge: the charge that pfd and cp deliver in one reference cycle against the feedback edge's
* offset from the reference edge (schematic), vctrl held at 0.85 V by a bench source. Run by hand
* (`make cp-charge`), outside the sign-off: the loop model takes the pump's charge as
* I_up(vctrl) t_up - I_dn(vctrl) t_dn, and this deck shows how far the transistor pump departs from
* that line at the offsets the modulator makes (up to about +-1 ns at F near 1/2).
* Reference and feedback: 100 MHz, 50 ps edges; fb late by dt (positive: fb late, the pump sources).
* ib: sunk by the bias block (ip/bias.sp, ib_cp), supplied from vdd, as in cp_match. Six cycles; the charge is integrated over the last three.
* Prints one line a offset: 'cp_charge: dt D ps: Q fC a cycle' (D from -600 to +600 ps).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dt=0
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../ip/pfd.sp
.include ../ip/bias.sp
.include ../ip/cp.sp
Vdd vdd 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)
Vfb fb 0 PULSE(0 {vdd} {2n+dt} 50p 50p 4.95n 10n)
Xpfd vdd 0 ref fb up upb dn dnb pfd
* as the top level: the detector's dn drives the pump's up (vctrl rises, f falls: Kvco < 0)
Xcp vdd 0 dn dnb up upb ib lo hi lo cc cp
Xb vdd 0 vdd ib vdd vb vdd bias
Vc vc 0 0.85
Vm vc cc 0
.control
set num_threads=1
foreach d -600 -400 -300 -200 -100 -50 0 50 100 200 300 400 600
  alterparam dt={$d}p
  reset
  tran 2p 60n 0 10p
  meas tran q integ i(vm) from=30n to=60n
  let qc = q / 3 * 1e15
  echo "cp_charge: dt $d ps: $&qc fC a cycle"
end
quit
.endc
.end
