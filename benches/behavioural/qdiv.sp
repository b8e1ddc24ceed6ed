* qdiv (behavioural stand-in, bench-only): divide-by-2 in quadrature, no trim.
* Ports as the leaf: vdd vss ckp ckn vb dly_i5..0 dly_ib5..0 dly_q5..0 dly_qb5..0 dty_i5..0 dty_ib5..0 dty_q5..0 dty_qb5..0 i ib q qb.
* I toggles on each ckp rising edge, Q follows I on the falling edge; rail-to-rail outputs with
* 30 ps edges into the top level's 40 fF loads. Trim pins are loads only.
.subckt qdiv vdd vss ckp ckn vb
+ dly_i5 dly_i4 dly_i3 dly_i2 dly_i1 dly_i0 dly_ib5 dly_ib4 dly_ib3 dly_ib2 dly_ib1 dly_ib0
+ dly_q5 dly_q4 dly_q3 dly_q2 dly_q1 dly_q0 dly_qb5 dly_qb4 dly_qb3 dly_qb2 dly_qb1 dly_qb0
+ dty_i5 dty_i4 dty_i3 dty_i2 dty_i1 dty_i0 dty_ib5 dty_ib4 dty_ib3 dty_ib2 dty_ib1 dty_ib0
+ dty_q5 dty_q4 dty_q3 dty_q2 dty_q1 dty_q0 dty_qb5 dty_qb4 dty_qb3 dty_qb2 dty_qb1 dty_qb0
+ i ib q qb
Ack [ckp] [ck] qd_tank
Ainv ck ckb qd_inv
Affi ibd ck null null id ibd qd_ff
Affq id ckb null null qd qbd qd_ff
Aout [id ibd qd qbd] [i ib q qb] qd_dac
Cin_p ckp vss 20f                         $ the interface's 25 fF limit on a tank node
Cin_n ckn vss 20f
Cvb vb vss 5f
.model qd_tank adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=5e-12 fall_delay=5e-12)
.model qd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model qd_ff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0 rise_delay=20e-12 fall_delay=20e-12)
.model qd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=30e-12 t_fall=30e-12)
.ends qdiv
