* vco (behavioural stand-in, bench-only): XSPICE controlled digital oscillator, one band.
* Ports as the leaf: vdd vss vtune band4 band3 band2 band1 band0 fast ib lp ln outp outn.
* f(vtune) is a five-point table (linear between points) from the deck's parameters
* beh_v0..beh_v4 (V, rising) and beh_f0..beh_f4 (Hz): the loop bench fits them at its corner from
* the transistor oscillator. The band pins are loads only (the table is one band's). outp/outn
* swing +-0.4 V about 0 V with 20 ps edges, as the tank nodes do about the coil's grounded tap.
.subckt vco vdd vss vtune band4 band3 band2 band1 band0 fast ib lp ln outp outn
Aosc vtune osc vco_osc
Ainv osc oscb vco_inv
Aout [osc oscb] [outp outn] vco_dac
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
.model vco_dac dac_bridge(out_low=-0.4 out_high=0.4 out_undef=0 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.ends vco
