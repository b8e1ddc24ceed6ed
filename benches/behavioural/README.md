# Behavioural stand-ins (bench-only)

Each file here is a stand-in for one analog leaf block, with the leaf's name and ports in the
architecture's order, so that a deck can close the loop before every transistor block exists and
so that the loop bench's settling run can replace the oscillator and the feedback dividers with
models fitted at its corner. They are never part of the IP: nothing under `ip/` includes them,
and a deck that uses one says so.

XSPICE gates and bridges carry explicit 20 ps delays and edges (the 1 ns defaults would shift
every edge of the loop). The flip-flops of presc.sp, presc_dig.sp and retime.sp take their clock-to-
output delays from the deck's parameters beh_pre_delay and beh_ret_delay (the loop bench sets them
from the transistor dividers at its corner), and vco.sp, vco_dig.sp their f(vtune) table from
beh_v0..beh_v4 and beh_f0..beh_f4: a deck that includes them defines these. Digital levels come out between 0 and `{vdd}`; the tank stand-in swings
+-0.4 V about 0 V, as the oscillator's interface states.

| file | stands for | how |
|---|---|---|
| bias.sp | bias | ideal sinks with 0.2 V compliance for ib_cp/ib_vco/ib_mon; vb_cml from a kit nfet diode fed 100 uA |
| pfd.sp | pfd | two XSPICE d_dff, reset through d_and with a 200 ps delay |
| cp.sp | cp | switched B-source currents, Icp = 100 uA x (code + 1), hold parks vctrl at 0.85 V |
| lf.sp | lf | ideal R1 C1 C2 R3 C3 at the kit sizes of ip/lf.sp |
| vwin.sp | vwin | two smooth comparators at 0.5 V and 1.2 V |
| vco.sp | vco | XSPICE d_osc with a five-point f(vtune) table from the deck's `.param beh_v0..4 beh_f0..4` |
| presc.sp | presc | synchronous 4/5 of three d_dff: D1 = NOR(Q2, Q3), D2 = Q1, D3 = Q2 & !Q1 & mc; pck = Q2 |
| counters.sp | counters | pulse-swallow P and S counters and the Johnson count cg[1:0] of XSPICE gates (one co-simulated model per deck: the modulator holds it) |
| retime.sp | retime | one d_dff on pck |
| qdiv.sp | qdiv | two d_dff toggling on opposite edges of ckp |
| mon.sp | mon | loads on its inputs, dec held low |

For the loop bench's settling run, three variants keep the oscillator's rate out of the analog
solver (about a quarter of the time steps): `vco_dig.sp` and `presc_dig.sp` join through digital
tank nodes (the bench's copy of the top level drops the tank nets' wire capacitance, a load that the
fitted f(vtune) already holds), and `qdiv_idle.sp` rests its outputs (the quadrature divider is
outside the loop). With `mon.sp` and `vwin.sp` these are the settling run's stand-ins; bias, pfd, cp,
lf and the MASH stay as they are.

| file | stands for | how |
|---|---|---|
| vco_dig.sp | vco | as vco.sp, digital outp/outn |
| presc_dig.sp | presc | as presc.sp, digital ckp/ckn |
| qdiv_idle.sp | qdiv | loads on the tank nodes; i, q low and ib, qb high |

`fdiv_cosim.sv` is a behavioural feedback divider with the modulator inside (built as
`build/cosim/fdiv_cosim.so` and tested against Icarus in tests/test_mash.py). The loop bench does not
use it: two d_cosim models in one ngspice run crashed (the cosim build gives every library the same
model name), and the modulator already holds the deck's one d_cosim; `counters.sp` takes its place.
