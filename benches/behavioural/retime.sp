* retime (behavioural stand-in, bench-only): one XSPICE flip-flop, fb = div sampled at pck rising.
* Ports as the leaf: vdd vss pck div fb. The clock-to-output delay is the deck's parameter
* beh_ret_delay (the loop bench sets it from the transistor retiming's delay at its corner).
.subckt retime vdd vss pck div fb
Ain [pck div] [pckd divd] ret_adc
Aff divd pckd null null fbd fbbd ret_ff
Aout [fbd] [fb] ret_dac
Cin_pck pck vss 3f
Cin_div div vss 2f
.model ret_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=10e-12 fall_delay=10e-12)
.model ret_ff d_dff(clk_delay={beh_ret_delay} set_delay=30e-12 reset_delay=30e-12 ic=0 rise_delay=10e-12 fall_delay=10e-12)
.model ret_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=30e-12 t_fall=30e-12)
.ends retime
