* qdiv (idle stand-in for the settling run, bench-only): loads only, outputs static.
* Ports as the leaf: vdd vss ckp ckn vb dly_i5..0 dly_ib5..0 dly_q5..0 dly_qb5..0 dty_i5..0 dty_ib5..0 dty_q5..0 dty_qb5..0 i ib q qb.
* The quadrature divider is outside the loop; in the settling run it only reads the digital tank
* nodes of vco_dig.sp, and its outputs rest (i, q low; ib, qb high) so that the four phases and
* the monitor add no edges to the run. The trim and the phases are judged by other benches.
.subckt qdiv vdd vss ckp ckn vb
+ dly_i5 dly_i4 dly_i3 dly_i2 dly_i1 dly_i0 dly_ib5 dly_ib4 dly_ib3 dly_ib2 dly_ib1 dly_ib0
+ dly_q5 dly_q4 dly_q3 dly_q2 dly_q1 dly_q0 dly_qb5 dly_qb4 dly_qb3 dly_qb2 dly_qb1 dly_qb0
+ dty_i5 dty_i4 dty_i3 dty_i2 dty_i1 dty_i0 dty_ib5 dty_ib4 dty_ib3 dty_ib2 dty_ib1 dty_ib0
+ dty_q5 dty_q4 dty_q3 dty_q2 dty_q1 dty_q0 dty_qb5 dty_qb4 dty_qb3 dty_qb2 dty_qb1 dty_qb0
+ i ib q qb
Ackp ckp ckp_load qd_buf
Ackn ckn ckn_load qd_buf
Ri i vss 10k
Rib ib vdd 10k
Rq q vss 10k
Rqb qb vdd 10k
Cvb vb vss 5f
.model qd_buf d_buffer(rise_delay=5e-12 fall_delay=5e-12 input_load=1e-15)
.ends qdiv
