* osc_tran: the oscillator on transistors as it sits in the IP, for its impulse sensitivity (ISF)
* and its frequency pushing. Filled in and run by model/noise.py (measure), twice: once plain (the
* reference run) and once with {nkick} small differential charge kicks and a tail-current step.
*
* The oscillator (ip/vco.sp, its ports read from the netlist) with its coil (ip/coil.sp, tap at vss),
* fed by the bias block (ip/bias.sp) as in the top level: en high, ib_vco into the oscillator's ib
* pin; ib_cp and ib_mon sink from vdd through 0 V sources (their consumers' diodes are not here).
* Band {band} (static bits), vtune held at the lock voltage {vlock:.4f} V by a source (the filter's
* own noise is counted by lf_noise.sp), `fast` low (tail filter in, as in lock). The oscillator's quiet
* nets (its tail's gate among them) start at its settled point of this band and vtune, from the
* oscillator bench's settle run (benches/settled.py): the tail's amplitude loop leaves the tail at its
* full current while the tank is still, and with fast low the tail's gate would take microseconds to
* come down.
* Dividers' inputs on each tank node as the vco bench loads them: presc 6.7 fF and qdiv 16.2 fF,
* kit MIM caps of 1.68 and 2.70 um square; and the top level's wires on outp and outn.
* Kicks: Ikick pumps charge from ln into lp, +q on lp and -q on ln (a differential kick), as
* triangles of {kick_w:g} s at the times listed; the tail step: Ipush adds {push_i:g} A into the pair's
* common source ({tail_node}) from t = {push_t:g} s. Both are absent from the reference run.
* Time step at most {tmax:g} s (about 160 steps a cycle); trapezoidal integration; the same steps in
* both runs wherever no kick forces a breakpoint.
.include {header}
.include {netlist}
.include {coil}
.options method=trap
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ven en 0 {{vdd}}
Xbias vdd vss en ib_cp ib_vco vb_cml ib_mon bias
Vibcp vdd ib_cp 0
Vibmon vdd ib_mon 0
Vtn vtune 0 {vlock:.6f}
Xcoil lp ln vss vss coil
Xdut {vco_ports} vco
XLp1 outp vss sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68
XLp2 outp vss sky130_fd_pr__cap_mim_m3_1 W=2.70 L=2.70
XLn1 outn vss sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68
XLn2 outn vss sky130_fd_pr__cap_mim_m3_1 W=2.70 L=2.70
* the top level's wires from the tank to the dividers (ip/hushlane.sp)
{wires}
{kick_lines}
.ic v(lp)=0.1 v(ln)=-0.1
{osc_ic}
.control
set num_threads=1
tran {tmax:g} {tstop:g} 0 {tmax:g}
wrdata {data} v(lp) v(ln) i(Vdd)
quit
.endc
.end
