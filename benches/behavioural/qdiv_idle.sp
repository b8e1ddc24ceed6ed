* qdiv (idle stand-in for the settling run, bench-only): loads only, outputs static.
* Ports as the leaf: vdd vss ckp ckn vb quad5..0 dty_i4..0 dty_ib4..0 dty_q4..0 dty_qb4..0 i ib q qb.
* The quadrature divider is outside the loop; in the settling run it only reads the digital tank
* nodes of vco_dig.sp, and its outputs rest (i, q low; ib, qb high) so that the four phases and
* the monitor add no edges to the run. The trim and the phases are judged by other benches.
.subckt qdiv vdd vss ckp ckn vb quad5 quad4 quad3 quad2 quad1 quad0
+ dty_i4 dty_i3 dty_i2 dty_i1 dty_i0 dty_ib4 dty_ib3 dty_ib2 dty_ib1 dty_ib0
+ dty_q4 dty_q3 dty_q2 dty_q1 dty_q0 dty_qb4 dty_qb3 dty_qb2 dty_qb1 dty_qb0 i ib q qb
Ackp ckp ckp_load qd_buf
Ackn ckn ckn_load qd_buf
Ri i vss 10k
Rib ib vdd 10k
Rq q vss 10k
Rqb qb vdd 10k
Cvb vb vss 5f
.model qd_buf d_buffer(rise_delay=5e-12 fall_delay=5e-12 input_load=1e-15)
.ends qdiv
