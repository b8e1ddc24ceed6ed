* osc_noise: each noise source of the oscillator as a current into its tank, at points of the cycle.
* Filled in and run by model/noise.py (measure). ngspice has no periodic noise analysis, so the
* cycle is frozen: at each of {npts} points of one cycle of the reference run (osc_tran.sp), ideal
* sources Vlp and Vln hold the tank nodes at that point's voltages, the rest of the circuit finds
* its operating point, and .noise gives the short-circuit noise current into the tank:
*   od = i(Vlp) - i(Vln) (twice the differential current), at the oscillator's own frequency
*        {f0:.6g} Hz (the white level that the ISF converts) and over {fmin:g}..{fmax:g} Hz (flicker);
*   cm = i(Vlp) + i(Vln) (the tail's current, low-frequency: it acts through the pushing)
*        over {fmin:g}..{fmax:g} Hz.
* The circuit is osc_tran.sp's (bias as it sits, band {band}, vtune {vlock:.4f} V, dividers' loads);
* the ideal CCVS Hp, Hn and the sources are noiseless. The default sparse solver (KLU breaks .noise).
* The oscillator's quiet nets (its tail's gate among them) are held at its settled point of this band
* and vtune (the oscillator bench's settle run), each by an ideal source through a very large inductor:
* with the tank held still the amplitude loop's detector sees no swing and would put the tail at its
* full current; held, the operating point is the running oscillator's, and the inductors are open
* at every frequency of the .noise runs, so each net's own noise and impedance stay as they are. The
* amplitude loop is open in these frozen points (the tank is held), so the tail's low-frequency noise
* is the open loop's; model/noise.py takes it through the loop's response measured in two long
* osc_tran.sp runs (loop_response).
.include {header}
.include {netlist}
.include {coil}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ven en 0 {{vdd}}
Xbias vdd vss en ib_cp ib_vco vb_cml ib_mon bias
Vibcp vdd ib_cp 0
Vibmon vdd ib_mon 0
Vtn vtune 0 {vlock:.6f} ac 1
Xcoil lp ln vss vss coil
Xdut {vco_ports} vco
XLp1 outp vss sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68
XLp2 outp vss sky130_fd_pr__cap_mim_m3_1 W=2.70 L=2.70
XLn1 outn vss sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68
XLn2 outn vss sky130_fd_pr__cap_mim_m3_1 W=2.70 L=2.70
* the top level's wires from the tank to the dividers (ip/hushlane.sp)
{wires}
Vlp lp 0 0
Vln ln 0 0
Hp1 hp 0 Vlp 1
Hd od hp Vln -1
Hc cm hp Vln 1
{osc_hold}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
{points}
quit
.endc
.end
