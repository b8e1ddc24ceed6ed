mon_first bench: the monitor's first decisions, +2 and -2 deg quadrature error, both chop states
* Feeds the monitor's own first figures (no locked row yet; the qmon and qtrim benches are later):
* for each case the analog difference of the averages just before the clock (mV) and dec, the
* sign check over the four cases, the load on a phase input (fF) and the monitor's power.
* Phases: ideal sources with 30 ps edges through 100 ohm, 1.25 GHz, 50 % duty; Ib = I + 180 deg;
* Q = I + 90 deg + err, Qb = Q + 180 deg; err = +2 deg (Q late, 4.44 ps) or -2 deg.
*   X1: +2 deg, chop 0    X2: +2 deg, chop 1    X3: -2 deg, chop 0    X4: -2 deg, chop 1
* Expected: avg_a - avg_b ~ +-vdd * 8/360 (40 mV at 1.8 V), its sign flipping with chop; dec = 1
* for +2 deg and 0 for -2 deg in both chop states; the chopped reading +-2 deg.
* sel2..sel0 = 000 (quadrature), tied to vss as tie cells would tie them. clk through 50 ohm with
* 100 ps edges, one rising edge at 130 ns. Both averages of each side start from vdd/2 (.ic), equal,
* so the difference grows from zero to its sign; by 130 ns (4.3 tau) it stands within ~10 % of its
* final value (settle_pct prints the change over the last 20 ns). ibias comes from the real bias block: two bias copies, whose ib_mon and
* ib_cp sinks (both 20 uA, alike) feed the four monitors.
* Corner: the kit's models, vdd and temp come from the run (typical defaults below for a hand run).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ip/bias.sp
.include ip/mon.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tp=0.8n tr=30p td0=0.2n
.param err=2
.param dq={tp*err/360}

Vdd vdd 0 {vdd}
Vm1 vdd vdd1 0
Vm2 vdd vdd2 0
Vm3 vdd vdd3 0
Vm4 vdd vdd4 0

* ---- bias: two copies; each gives its ib_mon and its ib_cp sink (the same 20 uA kind) to a monitor ----
XbA vdd 0 vdd ib2 bavco bavb ib1 bias
XbB vdd 0 vdd ib4 bbvco bbvb ib3 bias
vbavco vdd bavco 0
vbbvco vdd bbvco 0

* ---- phase sources ----
VI  si  0 pulse(0 {vdd} {td0} {tr} {tr} {tp/2-tr} {tp})
VIB sib 0 pulse(0 {vdd} {td0+tp/2} {tr} {tr} {tp/2-tr} {tp})
VQP sqp 0 pulse(0 {vdd} {td0+tp/4+dq} {tr} {tr} {tp/2-tr} {tp})
VQBP sqbp 0 pulse(0 {vdd} {td0+3*tp/4+dq} {tr} {tr} {tp/2-tr} {tp})
VQM sqm 0 pulse(0 {vdd} {td0+tp/4-dq} {tr} {tr} {tp/2-tr} {tp})
VQBM sqbm 0 pulse(0 {vdd} {td0+3*tp/4-dq} {tr} {tr} {tp/2-tr} {tp})
* input-current sense for the load figure (X1's i)
R1i si i1s 100
Vci i1s i1 0
R1ib sib ib1p 100
R1q sqp q1 100
R1qb sqbp qb1 100
R2i si i2 100
R2ib sib ib2p 100
R2q sqp q2 100
R2qb sqbp qb2 100
R3i si i3 100
R3ib sib ib3p 100
R3q sqm q3 100
R3qb sqbm qb3 100
R4i si i4 100
R4ib sib ib4p 100
R4q sqm q4 100
R4qb sqbm qb4 100

* ---- comparator clock: one rising edge at 130 ns ----
Vclk sclk 0 pulse(0 {vdd} 130n 100p 100p 50n 1u)
Rclk sclk clk 50

* ---- the four monitors: sel = 000; chop tied low (X1, X3) or high (X2, X4); rot tied low ----
X1 vdd1 0 i1 ib1p q1 qb1 0 0 0 0 0 clk ib1 dec1 mon
X2 vdd2 0 i2 ib2p q2 qb2 0 0 0 vdd2 0 clk ib2 dec2 mon
X3 vdd3 0 i3 ib3p q3 qb3 0 0 0 0 0 clk ib3 dec3 mon
X4 vdd4 0 i4 ib4p q4 qb4 0 0 0 vdd4 0 clk ib4 dec4 mon
Cwd1 dec1 0 5f
Cwd2 dec2 0 5f
Cwd3 dec3 0 5f
Cwd4 dec4 0 5f

.ic v(x1.a1)={vdd/2} v(x1.a2)={vdd/2} v(x1.b1)={vdd/2} v(x1.b2)={vdd/2}
.ic v(x2.a1)={vdd/2} v(x2.a2)={vdd/2} v(x2.b1)={vdd/2} v(x2.b2)={vdd/2}
.ic v(x3.a1)={vdd/2} v(x3.a2)={vdd/2} v(x3.b1)={vdd/2} v(x3.b2)={vdd/2}
.ic v(x4.a1)={vdd/2} v(x4.a2)={vdd/2} v(x4.b1)={vdd/2} v(x4.b2)={vdd/2}

.control
tran 10p 135n
meas tran vdd_run avg v(vdd) from=100n to=130n
let dd1 = v(x1.a2) - v(x1.b2)
meas tran d1 avg dd1 from=120n to=129.5n
let dd2 = v(x2.a2) - v(x2.b2)
meas tran d2 avg dd2 from=120n to=129.5n
let dd3 = v(x3.a2) - v(x3.b2)
meas tran d3 avg dd3 from=120n to=129.5n
let dd4 = v(x4.a2) - v(x4.b2)
meas tran d4 avg dd4 from=120n to=129.5n
let diff_p2_c0_mv = 1000*d1
let diff_p2_c1_mv = 1000*d2
let diff_m2_c0_mv = 1000*d3
let diff_m2_c1_mv = 1000*d4
print diff_p2_c0_mv diff_p2_c1_mv diff_m2_c0_mv diff_m2_c1_mv
* the chopped reading: phi = 45 (d_c0 - d_c1) / vdd (from d = +-vdd 4 phi / 360), and the part of
* the difference that does not flip with chop (the paths' offset)
let read_p2_deg = 45*(d1 - d2)/vdd_run
let read_m2_deg = 45*(d3 - d4)/vdd_run
let path_offset_mv = 1000*(d1 + d2 + d3 + d4)/4
print read_p2_deg read_m2_deg path_offset_mv
* settling: change of the difference over the last 20 ns, as a share of it
meas tran e1 avg dd1 from=100n to=109.5n
let settle_pct = 100*abs(e1-d1)/abs(d1)
print settle_pct
* decisions, read 4 ns after the clock edge; before the edge the latch holds its power-up state
meas tran v1 find v(dec1) at=134n
meas tran v2 find v(dec2) at=134n
meas tran v3 find v(dec3) at=134n
meas tran v4 find v(dec4) at=134n
let dec_p2_c0 = v1 gt vdd_run/2
let dec_p2_c1 = v2 gt vdd_run/2
let dec_m2_c0 = v3 gt vdd_run/2
let dec_m2_c1 = v4 gt vdd_run/2
print dec_p2_c0 dec_p2_c1 dec_m2_c0 dec_m2_c1
let sign_ok = dec_p2_c0 * dec_p2_c1 * (1 - dec_m2_c0) * (1 - dec_m2_c1) * (d1 gt 0) * (d2 lt 0) * (d3 lt 0) * (d4 gt 0)
print sign_ok
* load on a phase input: charge into X1's i over one rising edge (200 ps around it), over vdd
meas tran qin integ i(vci) from=100.15n to=100.35n
let cin_i_ff = 1e15*qin/vdd_run
print cin_i_ff
meas tran im avg i(vm1) from=100n to=129.6n
let power_uw = 1e6*im*vdd_run
print power_uw
.endc
.end
