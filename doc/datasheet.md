# hush-lane datasheet (first cut)

Every figure below is a **schematic** simulation (ngspice 45, the kit's models, junction areas and
estimated wire loads; nothing extracted) unless it says **model**. Each names the run that made it.
The sign-off figures (rows of the specification) are in the README's results table; this page adds
the blocks' own figures. Nothing here is trimmed, noise-analysed or run with mismatch unless said.

## Oscillator (vco, coil)
Run: the `vco` bench of the sign-off run (`benches/vco.py`, every band at vtune 0.4 and 1.3 V, each
tank node loaded with the dividers' measured inputs, 6.7 fF and 16.2 fF), at each corner.

| | tt | ss | ff |
|---|---|---|---|
| lowest / highest frequency (GHz) | 2.346 / 2.694 | 2.285 / 2.679 | 2.401 / 2.703 |
| worst adjacent overlap (% of spacing) | 103.3 | 78.6 | 123.5 |
| Kvco over bands and window (MHz/V) | −24.9 .. −28.3 | −23.5 .. −28.7 | −23.9 .. −26.4 |
| tuning over spacing, per band | 2.04 .. 2.51 | 1.79 .. 2.12 | 2.24 .. 2.73 |
| smallest differential swing (V) | 1.18 | 1.00 | 1.29 |
| power (mW) | 6.98 | 6.67 | 7.38 |

Coil: 3.6 nH differential (two 1.2 nH halves, k = 0.5), Q = 10 at 2.5 GHz, 80 fF a side (pi model,
outside every drawn cell). Tank: PMOS cross-coupled pair, 3.8 mA PMOS tail (1:37 mirror of the
bias's 100 µA), 5-bit binary MIM bank (22.6 fF units on 7.5 µm switches), PMOS inversion varactors
(Kvco < 0).

## Feedback divider (presc, counters, retime)
Run: `python3 benches/divider.py all --corner C` (tank-like sine, 0.5 V peak a side through 50 Ω;
P and S through kit buffers; 2.5 GHz at tt, 2.9 GHz at ss and ff; the prescaler alone at 3.19 GHz at
ss and ff).

| | tt | ss | ff |
|---|---|---|---|
| ÷4 / ÷5, misses | 0 | 0 | 0 |
| wrong divisions over all 12 (P, S) pairs, changed every division | 0 | 0 | 0 |
| mc at S = 0, highest (mV) | 5 | 6 | 4 |
| oscillator edge → fb (ps) | 502 | 612 | 407 |
| load on each tank node (fF) | 6.7 | 6.7 | 6.2 |

Power at tt: prescaler 3.69 mW, counters 0.15 mW, retiming 0.015 mW.

## Quadrature divider (qdiv)
Run: `benches/qdiv.sp` at each corner (tank-like sine through 125 Ω a side, 40 fF + 5 fF on each
phase, 2.5 GHz).

| | tt | ss | ff |
|---|---|---|---|
| worst adjacent spacing error at mid-code (°) | 0.005 | 0.018 | 0.005 |
| duty at mid-code (%) | 49.2 | 51.1 | 47.7 |
| rise / fall 20–80 % (ps) | 49 / 38 | 64 / 57 | 38 / 28 |
| quad step, range (°) | ±0.31, −10.0/+9.6 | ±0.40, −12.6/+12.0 | ±0.27, −8.6/+8.2 |
| duty step, range (%) | ±0.22, −6.0/+7.3 | ±0.39, −10.9/+13.5 | ±0.13, −3.6/+4.0 |
| power (mW) | 4.4 | 4.1 | 4.7 |
| load on each tank node (fF) | 16.2 | 17.4 | 15.6 |

Also divides at 2.9 GHz (tt, ff) and to 3.5 GHz at ss.

## Phase detector, pump and filter (pfd, cp, lf)
Runs: `benches/pfd_pulse.sp`, `benches/cp_match.sp`, `benches/cp_hold.sp` at each corner;
`python3 tools/loop_design.py` (**model**, linear type-II third-order loop).

| | tt | ss | ff |
|---|---|---|---|
| PFD reset pulse, up / dn (ps) | 302 / 307 | 366 / 374 | 245 / 250 |
| Icp at vctrl 0.85 V (µA) | 290.5 | 230.4 | 363.5 |
| Icp · R1 (V) | 4.02 | 3.78 | 4.24 |
| worst up/dn mismatch over 0.4 .. 1.3 V (%) | 0.32 | 0.87 | 0.15 |
| hold: time to within 20 mV of vmid (µs) | 7.1 | 7.9 | 6.2 |

Filter: R1 13.84 kΩ, C1 109.1 pF, C2 2.18 pF, R3 9.61 kΩ, C3 2.18 pF. Loop design (model, N 24.5,
|Kvco| 25 MHz/V, Icp 300 µA): crossover 0.633 MHz, phase margin 63.0°, bandwidth 1.00 MHz, peaking
1.14 dB; at the gain and RC extremes bandwidth 0.64 .. 1.40 MHz, peaking ≤ 1.86 dB.

## Modulator (mash)
Run: `python3 -m pytest tests/test_mash.py` (Icarus, 2^16 divided cycles a case): mean ratio within
2.1e-5 of I + F/2^24 over six words at I = 24 and 25; output offset −3 .. +4.

## Bias (bias)
Run: `benches/bias.sp` at each corner (loads like the consumers').

| | tt | ss | ff |
|---|---|---|---|
| ib_cp / ib_vco / ib_mon (µA) | 20.2 / 100.9 / 20.2 | 21.4 / 107.4 / 21.4 | 20.2 / 100.7 / 20.2 |
| vb_cml, per 10 µm of tail (µA) | 102.9 | 108.7 | 103.5 |
| power, block / with sinks (µW) | 258 / 512 | 258 / 515 | 273 / 540 |

Starts from all nodes at 0 with 1 µs and 10 ns supply ramps and with en after the supply, at every
corner. At the crossings (scratch runs) ib_vco moves −31 % (ss, −40 °C) to +57 % (ss, low resistors),
as a constant-gm core does.

## Window comparator (vwin)
Run: `benches/vwin.sp` (slow vtune ramps, real bias). Thresholds 0.500/1.200 V at tt, 0.475/1.140 V at
ss, 0.525/1.260 V at ff (5/18 and 12/18 of vdd); hysteresis 14 to 16 mV (lo) and 9 to 10.5 mV (hi).
Draws under 0.1 nA from vtune.

## Monitor, first cut (mon)
Run: `benches/mon_first.sp` (four ideal phases with 30 ps edges at 1.25 GHz, ±2°, both chop states).
Decisions right at tt, ss, ff; chopped readings +2.14°/−1.36° (tt), +2.45°/−1.08° (ss), +2.22°/−1.50°
(ff), an offset of +0.39°, +0.68°, +0.36°. Input load 2.7 to 2.8 fF a phase; power 0.67 to 0.81 mW.

## Closed loop (whole IP)
Run: the `loop` bench of the sign-off run at tt (`benches/loop.py`): the fit on transistor
oscillator points, the whole-IP transistor run (10 reference cycles from 400 ps late) and the
settling run (320 reference cycles, oscillator and dividers behavioural, fitted at tt).

| figure | tt | run |
|---|---|---|
| band, lock vtune, Kvco of the fit | 10, 0.896 V, −29.7 MHz/V | fit, schematic |
| lock_err (mean phase error, last 16 cycles) | 32.8 ps | settling run, schematic |
| count_err | 0 | transistor run, schematic |
| first correction | vtune −13.3 mV from +398.8 ps: raises the frequency | transistor run, schematic |
| supply power | 17.7 mW | transistor run, schematic |

The raw phase error per cycle swings about ±600 ps with the modulator's quantisation; the 16-cycle
mean settles within ±100 ps after about 150 cycles. Over the first divisions the modulator's
pipeline is still filling from reset (ratio 24 instead of 24.5), so the phase drifts about −200 ps
a cycle there (listed). At ss and ff the whole IP's DC operating point does not converge, so the
bench gives no loop figure there (listed). Plot: `doc/plots/lock_tt.png`.
