* presc (behavioural stand-in for the settling run, bench-only): as presc.sp, with a digital tank
* input (the oscillator of vco_dig.sp).
* Ports as the leaf: vdd vss ckp ckn vb mc pck. States (Q1 Q2 Q3) 000 100 110 010 (001 when mc):
* D1 = NOR(Q2, Q3), D2 = Q1, D3 = Q2 & !Q1 & mc; pck = Q2, rail to rail. mc is sampled on the
* fourth oscillator edge of a cycle, two edges after pck rises. ckp is a digital node here.
* The flip-flops start at 0 (ic), so pck starts low, as the leaf rests low with a still tank.
* The flip-flops' clock-to-output delay is the deck's parameter beh_pre_delay (the loop bench sets
* it from the transistor prescaler's delay at its corner).
.subckt presc vdd vss ckp ckn vb mc pck
Ack ckp ck pre_buf
Ackn ckn ckn_load pre_buf
Amc [mc] [mcd] pre_adc
Aff1 d1 ck null null q1 q1b pre_ff
Aff2 q1 ck null null q2 q2b pre_ff
Aff3 d3 ck null null q3 q3b pre_ff
Anor [q2 q3] d1 pre_nor
Aand [q2 q1b mcd] d3 pre_and
Aout [q2] [pck] pre_dac
Cvb vb vss 5f                            $ tail gates on vb_cml
.model pre_buf d_buffer(rise_delay=5e-12 fall_delay=5e-12 input_load=1e-15)
.model pre_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=10e-12 fall_delay=10e-12)
.model pre_ff d_dff(clk_delay={beh_pre_delay} set_delay=20e-12 reset_delay=20e-12 ic=0 rise_delay=10e-12 fall_delay=10e-12)
.model pre_nor d_nor(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model pre_and d_and(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model pre_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=30e-12 t_fall=30e-12)
.ends presc
