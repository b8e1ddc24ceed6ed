# Design failures

Each entry: what happened, why, what changed. Figures are schematic simulations unless said.

## MASH 1-1-1 (rtl/mash.sv)
- **A 24-bit add in one clock missed 140 MHz.** A scratch synthesis and timing run (yosys and OpenSTA
  on the kit's ss_100C_1v60 Liberty, ideal clock, no wires) left −2.0 ns of setup slack. Each
  accumulator is now two 12-bit halves with a registered carry (+1.63 ns at 140 MHz in the same run);
  the output comes one clock later, and the error-cancellation network is delayed to match.
- **A clock enable on every flop.** The first reset scheme gated every flop with a "run" enable: a
  0.53 pF unbuffered net (−0.41 ns). Every flop now takes its asynchronous reset from the synchronised
  reset; area fell from 6857 to 5657 µm² (same scratch run).
- **A seeded LFSR would stick at zero under d_cosim.** The Verilator model starts every flop at zero,
  and a reset held low from time zero gives no edge, so a non-zero seed never loads. Found by reading
  the model, not by a failing run. The LFSR uses XNOR feedback with seed 0, so all-zero is its reset state.
- **The behavioural divider's first division was one cycle short** (23 instead of 24, scratch deck):
  a stray div pulse on the first oscillator edge after release. Fixed; its P/S sampling rule now
  matches the counters' header.

## Kit tables (tools/kit_tables.py)
- **The first FO4 figures were ten times too slow** (own inverter rise 638 ps): `m=` on an own
  subcircuit wrapping kit MOSFETs does not scale their current in ngspice 45 (m = 16 gave m = 1's DC
  current). The chains use explicit copies; the block interfaces page warns of it.
- **The first sweep printed stale values**: values set in the control block after the operating
  point were gone after the small-signal run. Each run's values are now printed straight after it.
- **Current density at a gm/ID target picked the leakage bump** of short pfets. The crossing is now the
  last downward one, on the strong-inversion side.

## Measurements (benches/measure.py)
- **Two planted mutants were first missed** (a division counted at the wrong end of its interval;
  the ends of the power window ignored). The tests now pin the (t_k, t_k+1] convention and use an
  asymmetric ramp window.

## Oscillator (ip/vco.sp)
- **The first sizing tuned too far** (3.0 nH coil, 3.6 mA, varactor W = 36 µm): |Kvco| read 35 to
  42 MHz/V against 25 ± 20 %, and band 0's swing 0.87 V. The varactor spanned more than the hand
  estimate, and the coil's parallel resistance (∝ f²) is lowest in band 0. Now a 3.6 nH coil, a
  3.8 mA tail, a 24 µm varactor and 22.6 fF bank units on 7.5 µm switches (vco bench: |Kvco| 23.2
  to 28.6 MHz/V over the three corners).
- **One 1300 µm pfet had no model**: ngspice stopped with "could not find a valid modelname" since
  the kit's bins end at 1000 µm a device. Split into two devices.
- **The tail's ib pin reached 0.50 V** at the crossing ss, cap high, −40 °C, 1.71 V, the edge of the
  bias block's compliance. Diode and tail now run at half the current density; the pin sits at
  0.56 V there (scratch crossing run).
