* vco (behavioural stand-in for the settling run, bench-only): as vco.sp, with digital tank nodes.
* Ports as the leaf: vdd vss vtune band4 band3 band2 band1 band0 fast ib lp ln outp outn.
* outp/outn are XSPICE digital nodes here (no analog edges), read by presc_dig.sp and qdiv_idle.sp:
* the loop bench's settling run uses the three together, with the tank nets' wire capacitance
* removed from its copy of the top level (that load belongs to the oscillator, whose f(vtune) table
* is fitted from the transistor oscillator). Without analog edges at the oscillator's rate the run
* takes about a quarter of the time steps. f(vtune): the deck's beh_v0..beh_v4, beh_f0..beh_f4.
* The tank stays still (outp low) until the deck's beh_start: the transistor tank starts from a kick
* and needs some nanoseconds, and a stand-in that toggles from time 0 would launch divisions inside
* the modulator's pre-roll train, whose clock is the XOR of that train and the divided clock.
.subckt vco vdd vss vtune band4 band3 band2 band1 band0 fast ib lp ln outp outn
Vrun run_a vss PWL(0 0 {beh_start} 0 {beh_start + 10e-12} 1)
Arun [run_a] [run] vco_run
Aosc vtune osc vco_osc
Agate [osc run] outp vco_and
Ainv outp outn vco_inv
Rib vdd ib 11k                            $ 100 uA at 1.1 V below vdd, like the tail's pfet diode (L = 0.5)
Rlp lp vss 1meg                           $ the coil's ends: DC path only
Rln ln vss 1meg
Cvt vtune vss 50f                         $ varactor well and wire on vtune
Cb4 band4 vss 2f
Cb3 band3 vss 2f
Cb2 band2 vss 2f
Cb1 band1 vss 2f
Cb0 band0 vss 2f
Cfast fast vss 5f                         $ the bypass switches' gates and the fast inverter: a load only
.model vco_osc d_osc(cntl_array=[{beh_v0} {beh_v1} {beh_v2} {beh_v3} {beh_v4}]
+ freq_array=[{beh_f0} {beh_f1} {beh_f2} {beh_f3} {beh_f4}]
+ duty_cycle=0.5 init_phase=0 rise_delay=20e-12 fall_delay=20e-12)
.model vco_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model vco_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model vco_run adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.ends vco
