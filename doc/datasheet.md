# hush-lane datasheet

Every figure below is a **schematic** simulation (ngspice 45, the kit's models, junction areas and
estimated wire loads) unless it says **extracted** (the drawn quadrature divider's extraction, which
every bench holding it simulates), **model** or **RTL**. Each names the run that
made it. The sign-off rows of the specification are in the README's results table; this page adds
the blocks' own figures, the model's and the logic's. Nothing here is trimmed or run with mismatch
unless said. Jitter and phase noise are **estimates** from simulated sensitivities and device noise
(ngspice has no periodic noise analysis, and its devices are silent in transient).

## Corners

The sign-off runs every bench at three corners: **tt** (1.8 V, 27 °C, typical resistors and
capacitors), **ss** slow-cold (slow devices, 1.71 V, −40 °C, resistors and capacitors high) and
**ff** fast-hot (fast devices, 1.89 V, 125 °C, resistors and capacitors low). They bracket the bias:
the constant-gm current goes as 1/(µR²), so slow-cold with resistors high gives the least current
(ib_vco 68.6 µA against 100.9 at tt in the earlier corners' crossing run at slow-cold), the smallest tank swing and the slowest
CML and TSPC stages, and fast-hot with resistors low gives more current, the largest swing and the
largest device stress. The extremes signed off before (slow at 125 °C with passives high, fast at
−40 °C with passives low) cancelled the bias to within 6 % (106.5 and 102.6 µA against 101.0 at tt),
so no bench in CI saw its spread; they are now crossings, run outside CI. Every bench takes its
currents from the bias block at its corner and drives each block from its real previous stage.

## Ports, modes and registers
The IP is two views joined by the user: the analog top level `ip/hushlane.sp` (transistors) and the
logic `rtl/hl_logic.sv` with the modulator `rtl/mash.sv` (SystemVerilog, through the kit's stock
flow). Levels, currents and senses: the block interfaces page.

Analog top level (`hushlane`, SPICE order):

| port | dir | level | what |
|---|---|---|---|
| vdd, vss | supply | 1.8 V ± 5 %, 0 V | one supply for every block |
| en | in | 1.8 V logic | bias on (every current) |
| ref | in | 1.8 V CMOS, 100 MHz | reference; 20 fF of wire at the pin |
| hold | in | 1.8 V logic | the pump parks vctrl at vmid (band search) |
| fast | in | 1.8 V logic | the oscillator's tail filter bypassed (start-up) |
| band4..band0 | in | static 0 / vdd | oscillator bank, 32 bands (16 at reset) |
| icp1, icp0 | in | static | pump current trim, 0.756 / 0.878 / 1 / 1.118 of Icp at tt |
| dly_x5..0, dty_x5..0 (x = i, ib, q, qb) | in | static | each phase's delay and duty codes, 32 = mid-code |
| sel2..sel0, chop, rot, mclk | in | 1.8 V logic | the monitor's selection, chop state, input rotation and comparator clock (rising edge decides) |
| mash_p2..p0, mash_s1, mash_s0 | in | 1.8 V logic | the modulator's division N = 4P + S, through kit buffers |
| mash_clk | out | 1.8 V CMOS | the modulator's clock (the divided clock, buffered) |
| fb | out | 1.8 V CMOS, about 100 MHz | retimed feedback, to the logic's lock detect |
| pck | out | 1.8 V CMOS, the oscillator / 4 or / 5 (488..640 MHz over 2.44..2.56 GHz) | the prescaler's output |
| cg1, cg0 | out | 1.8 V CMOS | two-bit Johnson (Gray) count of pck, for the band search |
| lo, hi | out | 1.8 V CMOS | vtune below 0.5 V / above 1.2 V (vwin) |
| dec | out | 1.8 V CMOS | the monitor's decision, held between mclk edges |
| i, ib, q, qb | out | 1.8 V CMOS, 1.22..1.28 GHz | the four phases, rising in the order I, Q, Ib, Qb, each into the serializer's 40 fF (inside the top level) |

Logic (`hl_logic`): reference clock, reset (active low), fb, cg[1:0], lo, hi, dec and a synchronous
register port (write enable, 4-bit address, 24-bit write data, 24-bit read data) in; en, fast,
hold, search, the modulator's reset, integer and fractional words, band, icp, the four phases' dly
and dty codes, the monitor's sel, chop, rot and clock, lock, cal_done and cal_fail out.

| address | register | bits | reset | notes |
|---|---|---|---|---|
| 0 | ctrl | enable, start calibration, manual band, manual trim | 0 | manual modes hand the codes to the registers |
| 1 | int_word | 5 | 24 | 24 or 25; other values refused |
| 2 | frac_word | 24 | 0x800000 | step 100 MHz / 2^24 = 5.96 Hz |
| 3 | band | 5 | 16 | reads the chosen band; written in manual band only |
| 4 | icp | 2 | 2 | bandwidth trim: 0.756 / 0.878 / 1 / 1.118 of Icp at tt (cp_match) |
| 5..8 | dly_i, dly_ib, dly_q, dly_qb | 6 each | 32 | reads the engine's choice; written in manual trim only |
| 9..12 | dty_i, dty_ib, dty_q, dty_qb | 6 each | 32 | reads the engine's choice; written in manual trim only |
| 13 | mon | sel[2:0], chop [3], rot [4] (bit 5 reads dec) | 0 | manual monitor access |
| 14 | status | lock, loss of lock (sticky), cal_done, cal_fail, reg_err (sticky) | 0 | sticky bits clear on a written 1 |

A write out of range (integer word other than 24 or 25, unknown address, band or trim code without
its manual bit) is refused, leaves every register as it was and sets reg_err (logic bench, RTL).
Modes: power-up and calibration (sequencer: en, fast for the oscillator's start, hold parks vctrl,
band search with P = 6 and S = 0, release, vwin steps, lock on two exact windows, then trim); manual
band; manual trim. The divider takes each phase's six-bit delay and duty codes of the registers
(dly_i, dly_ib, dly_q, dly_qb, dty_i, dty_ib, dty_q, dty_qb; 32 = mid-code).

## Oscillator (vco, coil)
Run: `signoff sim signoff/hushlane.toml vco --corner C` (`benches/vco.py`: every band at vtune 0.4,
0.85 and 1.3 V, each point settled (a 300 ns run with the tail filter bypassed, then a 14 ns measure
run preset from its quiet nets), each tank node loaded with the dividers' measured inputs (presc
6.7 fF, schematic; the drawn qdiv 24.9 fF, extracted); the tail's reference from the bias block at
the corner; a power-up run from the block's enable, a 10 µs supply-ramp run and a run with presc and
the drawn qdiv on the tank).

The tail is set by an amplitude loop (design review R38): peak and valley followers on coupled gates
against replicas from one resistor string, a two-stage error amplifier and a low-Vt pfet that
steers part of the bias block's reference past the tail's diode, upstream of the tail's 15 kHz
filter. The tail is 65.4 × what the diode carries, so with nothing steered it gives about 1.6 × the
swing a fixed 40.9 × tail gave. The loop holds half the peak-to-peak of each tank node; with the
fixed tank capacitance a MIM capacitor (linear) the two peaks of a node stay within about 0.1 V of
each other at slow-cold, where the thick-oxide fet it replaced split them 0.73 / 0.50 V (design
failures).

Run: the CI rehearsal at commit 1bb7caa (`bash .ci/run` on a clean clone, the whole sign-off;
schematic, the drawn qdiv extracted, tail from the bias block at the corner):

| | tt | ss | ff |
|---|---|---|---|
| fmin / fmax (GHz; rows vco_fmin ≤ 2.44, vco_fmax ≥ 2.56) | 2.267 / 2.726 | 2.153 / 2.625 | 2.381 / 2.817 |
| worst overlap of adjacent bands (%; row vco_overlap ≥ 30; the worst pair is bands 15 and 16, row vco_msb_overlap) | 79.95 | 65.40 | 96.80 |
| peak of one tank node about 0 V, smallest .. largest over every band at vtune 0.4, 0.85 and 1.3 V (V; rows vco_swing_min / vco_swing_max, 0.55 .. 0.70) | 0.602 .. 0.677 | 0.555 .. 0.677 | 0.638 .. 0.655 |
| largest thin-oxide stress, stress_v (V; row vco_stress ≤ 1.95) | 1.860 (the tail's drain-source, power-up run) | 1.750 (a varactor's gate-source, band 31, vtune 1.3 V) | 1.946 (the tail's drain-source, power-up run) |
| the same in the points / the power-up / the 10 µs supply ramp / the dividers' devices driven by the tank (V) | 1.818 / 1.860 / 1.805 / 1.588 | 1.750 / 1.725 / 1.717 / 1.547 | 1.910 / 1.946 / 1.892 / 1.630 |
| \|Kvco\|, half-window chords over every band (MHz/V); row vco_kvco_ratio (≤ 1.5, every chord negative) | 20.6 .. 39.2; 1.161 | 19.8 .. 36.2; 1.093 | 22.3 .. 39.4; 1.155 |
| power-up to within ⅛ band of the run's end, fast high 2 µs (µs) | 0.973 | 1.189 | 0.619 |
| largest supply current (mA) | 4.57 | 4.42 | 5.03 |

The band spacing grew with the bank (unit 24.8 → 32.3 fF, to hold 2.44 .. 2.56 GHz against the MIM's
±12 % spread): the overlap fell from 98 .. 111 % to 65 .. 97 %. \|Kvco\| runs 19.8 .. 39.4 MHz/V over
bands and corners against the plan's 25 ± 20 % (listed: vco-kvco). The margin on the stress is
4.5 mV at ff (the tail's drain-source while the power-up run's tank grows), and on the smallest
peak 5.4 mV at ss (band 0, vtune 0.85 V). Start-up: through the bypass's 15 kΩ (which keeps the loop
stable while `fast` is high) the oscillator is within ⅛ band of its end 0.62 .. 1.19 µs after the
bias block's enable, inside the sequencer's 3 µs of `fast`.

Tank: PMOS cross-coupled pair, a PMOS tail (about 3.3 .. 5.2 mA with the loop, scratch runs) whose bias is filtered at 14.5 / 11.9 / 18.2 kHz
(tt / ss / ff, scratch AC runs) and bypassed by `fast` at start-up; 5-bit MIM bank (32.3 fF units on
two 8 µm switch fingers) whose off switches' bottom plates sit at vdd/2; fixed capacitance MIM
(1.32 pF a side, bottom plate on vdd); PMOS inversion varactor AC-coupled with its own gate bias
(Kvco < 0). Coil: 3.6 nH differential, Q = 10 at 2.5 GHz, pi model outside every drawn cell.

Tuning curves at the three corners (same run; `make tuning-corners`): `doc/plots/tuning_corners.png`.

![tuning curves at tt, ss and ff](plots/tuning_corners.png)

Phase noise (**estimate**, `signoff sim signoff/hushlane.toml model --corner C` at commit e5ad416,
`model/noise.py`, schematic blocks): open-loop L(1 MHz) −117.4 / −123.0 / −115.6 dBc/Hz, flicker
corner 638 / 382 / 542 kHz, pushing −13.1 / −7.4 / −10.6 MHz/mA at tt / ss / ff. The tail's and
bias's current noise reaches the pushing through the amplitude loop: an upper bound of its error
response from a 0.4 mA tail step (two 1.52 µs runs) is −20.8 / −0.9 / −22.4 dB at 10 kHz, −14.2 /
−0.1 / −15.9 dB at 100 kHz and −2.8 / +0.8 / −3.1 dB at 1 MHz (at ss the loop has taken back only
half the step by the record's end, so the bound gives the open loop back). Jitter 0.986 / 1.083 /
0.941 ps, of which the tail's pushing 0.357 / 0.276 / 0.392, the pump 0.789 / 0.959 / 0.682, the MASH
0.442 / 0.367 / 0.480 ps. Plot of the phase noise by source at tt: `doc/plots/phase_noise.png` (same
run).

![phase noise by source, tt, estimate](plots/phase_noise.png)

## Feedback divider (presc, counters, retime)
Run: `python3 benches/divider.py all --corner C` and `... op --corner C` (tank-like sine through
50 Ω, 2.5 GHz at tt, 2.9 GHz at ss and ff; the prescaler alone at 3.19 GHz at ss and ff; P and S
through kit buffers, all 12 (P, S) pairs changed every division).

| | tt | ss | ff |
|---|---|---|---|
| wrong divisions at 0.4 / 0.5 V a side | 0 / 0 | 0 / 0 | 0 / 0 |
| mc at S = 0, highest, 0.4 / 0.5 V (mV) | 1.85 / 2.15 | 2.89 / 3.26 | 1.45 / 1.69 |
| oscillator → pck / pck → fb, 0.5 V (ps) | 405 / 152 | 484 / 200 | 342 / 117 |
| oscillator → fb spread over the (P, S) pairs (ps) | 7.1 | 9.8 | 5.7 |
| cg[1:0] Johnson count: steps, misses; pck → cg (ps) | 77, 0; 193 | 77, 0; 257 | 77, 0; 150 |
| pck at the still-tank operating point | 0.30 µV | 7.8 µV | 0.04 µV |
| power presc / counters (mW) | 3.94 / 0.19 | 3.62 / 0.21 | 4.26 / 0.24 |

With the tank still, pck rests low (the converter is AC-coupled with an 80 mV offset; the clock buffer
latches), so the TSPC counters never float with pck high and the prescaler does not run by itself.

## Quadrature divider (qdiv)
Runs (the present cut: low-Vt CML-to-CMOS stages and the 8 µm hold pair, design notes): the `quad`
bench of `signoff/qdiv.toml` (every code at 32, 40 fF a phase, vb from the bias block at the corner,
driven by the oscillator itself with its coil and its tail from the same bias block, band 18 at
vtune 1.3 V, about 2.5 GHz; its latches given a start state), the `qstart` bench of
`signoff/hushlane.toml` (the IP's power-up with nothing preset, row qdiv_start, below),
`make qdiv-drive CORNER=C FIN=F` (benches/qdiv_drive.sp: an ideal sine through 50 Ω from the
divider's symmetric operating point, at each amplitude of 0.2 .. 0.7 V a side), `make qdiv-codes
CORNER=C` (benches/qdiv.sp, every code of phase I's two trims, fed as the quad bench, on the
extraction), `make qdiv-gm CORNER=C` (benches/qdiv_gm.sp: the first stage's gm/(2πC) at 0.4 V a
side and 2.56 GHz), `make qdiv-mc` (the quad deck with the kit's mismatch, seeds 1..5, tt) and
`make qdiv-noise` (schematic). Every figure of the table but the last row is of the present
cut: `signoff sim` of quad and qstart, and the make targets, by hand at the commit that brought the
8 µm hold pair (its message names the runs); the clean-clone CI rehearsal at commit b2c97ed gave the same quad and qstart figures at tt, ss and ff.

| | tt | ss | ff | run |
|---|---|---|---|---|
| worst adjacent spacing error at mid-code, skew_deg (°; row qdiv_skew ≤ 2.5) | 0.246 | 0.261 | 0.361 | quad, extracted |
| worst duty error at mid-code, duty_pct (%; row qdiv_duty ≤ 3) | 1.056 | 1.200 | 1.791 | quad, extracted |
| tank swing a side that the divider saw, half the peak-to-peak of ckp (V) | 0.636 | 0.608 | 0.646 | quad, extracted |
| the bias block's ib_vco (µA) | 101.2 | 68.7 | 156.5 | quad, extracted |
| power (mW) | 8.09 | 5.92 | 11.60 | quad, extracted |
| from the IP's power-up, nothing preset: start_err (row qdiv_start = 0) | 0 | 0 | 0 | qstart, schematic blocks, qdiv extracted |
| the four phases rise from (µs), with the tank then (V a side, mean over the 10 ns before) | 0.698, 0.143 | 0.814, 0.084 | 0.474, 0.238 | qstart, schematic blocks, qdiv extracted |
| the tank over the run's last 50 ns (V a side; at ss still growing at 1.3 µs) | 0.634 | 0.533 | 0.644 | qstart, schematic blocks, qdiv extracted |
| least drive that divides by 2 from the symmetric state, at 2.44 and 2.56 GHz (V a side, of 0.2 .. 0.7) | 0.2 | 0.2 | 0.25 | qdiv-drive, extracted |
| first stage gm/(2πC) at 0.4 V a side (GHz; ≥ 2× the 1.28 GHz output) | 4.86 (3.80×) | 3.98 (3.11×) | 4.94 (3.86×) | qdiv-gm, extracted |
| divides by 2 from 0.4 V a side at 2.56 GHz (its latches given a start state) | yes (duty 49.2 %) | yes (52.1 %) | yes (48.0 %) | qdiv-gm, extracted |
| delay step, min..max over the codes (° a code) | 0.225..0.244 | 0.244..0.255 | 0.227..0.255 | qdiv-codes, extracted |
| delay range, codes 0 / 63 (°) | −7.58 / +7.08 | −8.05 / +7.66 | −7.81 / +7.17 | qdiv-codes, extracted |
| duty step about code 32, min..max (% a code) | 0.164, 0.161..0.374 | 0.180, 0.170..0.410 | 0.216, 0.206..0.458 | qdiv-codes, extracted |
| duty range, codes 0 / 63 (%) | −5.74 / +7.16 | −6.31 / +7.74 | −7.74 / +9.00 | qdiv-codes, extracted |
| rising-edge shift of the duty code, codes 0 / 63 (°) | +11.6 / −11.8 | +12.6 / −11.7 | +15.3 / −15.0 | qdiv-codes, extracted |
| duty moved by the delay code, codes 0 / 63 (%) | +0.71 / −0.76 | +1.13 / −1.21 | +0.43 / −0.49 | qdiv-codes, extracted |
| monotonic over every code, no missing code (delay, duty) | yes, yes | yes, yes | yes, yes | qdiv-codes, extracted |
| jitter of one slice's first stage, 10 kHz..20 MHz (ps, estimate; the 5 µm hold pair, not rerun) | 0.0375 | | | qdiv-noise, schematic |

**Start.** The divider has no start circuit: it leaves its symmetric state by itself. From the IP's
power-up (the bias block's en rising, band 16, fast high, vtune at vmid, every trim at 32, no initial
condition on the latches or the tank; 1.3 µs) the four phases divide the tank by two in the order I,
Q, Ib, Qb at every corner and at the four crossings (start_err 0 at x_ss_hot, x_ff_cold, x_ss_plow and
x_ff_hot, with the phases rising from 0.812 / 0.567 / 0.437 / 0.491 µs and the tank then at 0.167 /
0.123 / 0.271 / 0.243 V a side: qstart, schematic blocks with qdiv extracted, by `signoff sim crossings/crossings.toml qstart --corner C
--samples 0`); they start while the tank is still growing. Driven from its symmetric operating point
(make qdiv-drive at both band ends, extracted), it divides by 2 at both ends of the band from 0.2 V a side at tt, ss, x_ss_hot and
x_ff_cold, from 0.25 V at ff and x_ff_hot and from 0.3 V at x_ss_plow, and at every amplitude up to
0.7 V; under that the latches leave the symmetric state and run free (0.48 .. 0.57 V peak-to-peak on
mp) without locking to the drive. The oscillator's amplitude loop holds 0.58 .. 0.65 V a side there.
With the previous 5 µm hold pair (the same qstart and qdiv-drive runs on its extraction) a strong clock held the latches in their symmetric state: no start at
ff or x_ff_hot from the power-up, and from the operating point no division at ff and x_ss_plow at any
amplitude up to 0.7 V (design failures). The benches that give the latches a start state for speed
are quad, qdiv (codes), qdiv_gm, qdiv_noise, qtrim's divider decks, the loop bench's transistor runs
and the vco bench's dividers run; none of them stands in for the start, which only qstart judges.

The previous converter (a self-biased inverter of standard devices in the first stage) gave no output edge
at ss on the extraction: its two thresholds add up to 1.734 V against vdd 1.71 V at −40 °C, so it
idled at 5.7 µA with gm 0.21 mS. The present first stage (low-Vt, nfet 2 µm at L 0.15 and pfet 5 µm at
L 0.35) runs at 62 / 151 / 252 µA with gm 1.05 / 1.34 / 1.37 mS at ss / tt / ff; the duty stage's
signal pair and the pre-driver are low-Vt too, and the pull-up rail's units long-channel like the
pull-down's, so both rails lose drive alike from cold to hot (design failures: the duty error was
+3.55 % at ss and −5.53 % at ff with the first stage alone changed). The delay step is 0.22 .. 0.26°
a code against the plan's 0.2° (listed).

Untrimmed with mismatch (tt, seeds 1..5, schematic, the 5 µm hold pair; not rerun): worst spacing error 1.97 / 1.36 / 5.31 / 2.53 /
6.49°, worst duty error 0.78 / 0.36 / 1.92 / 0.48 / 2.81 %; nulling the spacings asks about ±3.3° of
one phase's delay (seeds 3 and 5).

**Layout** (`layout/qdiv.py`, gdstk; `make gds` writes build/gds/qdiv.gds): area 42,382 µm²
(155 × 273 µm; signoff, qdiv.area_um2, the CI rehearsal below; 37,340 µm² before the low-Vt stages).
The low-Vt devices sit under the kit's low-Vt implant. The master and slave latches are mirror images above a met3
strap band on the midline, the clock coupling caps and bias above them; the four slices are one cell
placed as mirror images about both axes (I and Ib left, Q and Qb right); wells and substrate tied by
taps in every device row; every port labelled on metal in the top cell. DRC: 0 errors in the kit's
KLayout deck and in Magic's full rules; LVS: 153 devices and 57 ports match; 2,225 fF of wiring extracted (`signoff run signoff/qdiv.toml --only drc,lvs,pex` on the 8 µm hold pair; the latch rows grew within the block's outline, the area is unchanged). Plot:
`doc/plots/qdiv_layout.png`.

**Extracted netlist.** `make extract` has signoff write Magic's extraction (build/extracted/qdiv.spice)
and merges each device's parallel fingers into one instance with m (tools/merge_parallel.py: 1,168
instances become 134; wiring capacitance unchanged); both configurations simulate that netlist
(`extracted` in `signoff/qdiv.toml` and `signoff/hushlane.toml`), which signoff's LVS matches to the
schematic. The quad bench read the same figures on both netlists (duty base 18: skew 0.3105°, duty
0.9675 %, 7.17 mW at tt) in 2 minutes against 18. Every bench of the models configuration that holds qdiv (the
loop's fit and transistor runs, the model's loads) simulates this extraction; the vco bench loads
each tank node with the measured 24.9 fF.

## Phase detector, pump and filter (pfd, cp, lf)
Runs: `signoff sim signoff/hushlane.toml cp_hold | cp_match | cp_step | pump --corner C` at the
present corners (ss slow-cold, ff fast-hot), every pump fed by the bias block at its corner (ib_cp
20.1 / 13.7 / 31.1 µA at tt / ss / ff), with the present pfd (reset delay from an n-diffusion
resistor into a MOS capacitor, read by a low-Vt pfet; design notes) and the present pump (up source
600 µm; design notes); `python3 tools/pfd_reset.py C` and `benches/pfd_pulse.sp` by hand (the latter
with the previous pump and ideal 20 µA sources); `python3 tools/loop_design.py` (**model**, linear
loop with the detector's delay). Schematic.

| | tt | ss | ff |
|---|---|---|---|
| PFD reset pulse, up / dn (ps; own row pfd_reset 150 .. 300, `pump` bench, aligned inputs) | 205.4 / 198.5 | 230.2 / 220.8 | 204.3 / 197.8 |
| dn pulse with ref 400 ps ahead (ps; up 603.7 / 633.3 / 598.3 ps in the same runs; pfd_pulse by hand, previous pump, ideal 20 µA) | 196.7 | 221.1 | 193.3 |
| highest current in the pulse over the held-on current, up / dn (%; dead-zone check, pfd_reset deck) | 143.7 / 155.0 | 153.4 / 155.4 | 138.8 / 146.8 |
| up/dn match at vctrl 0.85 V (%, `pump`) | −0.388 | −0.899 | +0.291 |
| reference spur at the oscillator, from vctrl (dBc; stretch row ref_spur ≤ −45, `pump` at commit b395b1b, \|Kvco\| 39.2 / 36.2 / 39.4 MHz/V) | −76.87 | −79.72 | −75.19 |
| Icp at vctrl 0.85 V (µA, `cp_match`) | 290.4 | 232.9 | 335.0 |
| Icp · R1 (V; own row cp_icp_r1 3.0 .. 4.0) | 3.506 | 3.063 | 3.714 |
| worst up/dn mismatch over 0.4 .. 1.3 V (%; row cp_match ≤ 3) | 0.389 | 0.900 | 0.754 |
| hold parks vctrl from 0 V to within 20 mV of vmid (µs; row cp_park ≤ 2) | 0.558 | 1.444 | 0.100 |
| both currents within 3 % after hold falls (µs; row cp_release ≤ 0.5) | 0.067 | 0.077 | 0.065 |
| replica loop: overshoot, settling to 2 % (row cp_replica ≤ 500 ns) | 20.2 %, 132 ns | 19.2 %, 188 ns | 20.8 %, 108 ns |
| the pump's ib pin (V; the bias block's sinking mirror wants ≥ 0.5) | 0.690 | 0.509 | 0.899 |

At the crossings (pfd_reset deck, schematic, up / dn ps): slow-hot 1.71 V passives high 246.4 / 237.2,
fast-cold 1.89 V passives low 172.1 / 167.4, slow 1.89 V 125 °C passives low 209.4 / 200.7, fast
1.71 V 125 °C passives low 217.0 / 210.2: inside 150 .. 300 at every one. Not rerun at the present
corners: the spur at the quarter-rate outputs and from vtune, vctrl's ripple, the icp trim's codes
and the charge per cycle (the earlier corners' figures were −85.5 / −98.0 dBc, 0.6 .. 0.7 mV,
0.756 / 0.878 / 1.118 and 5.87 fC at tt).

The pump bench (`benches/pump.py`): bias, pfd, cp and the filter on transistors with fb edges that
carry the modulator's offsets at lock (word 24 + 0x800005/2^24 from the Python reference, a
4-period pattern), at vctrl 0.5, 0.85 and 1.2 V; at each it interpolates two runs to zero net charge
a period, as a locked loop holds it, and takes the tones at 100, 200 and 300 MHz over whole
patterns. The spur is narrow-band FM, |Kvco| · V / (2 fref), with |Kvco| typed from the vco bench's
recorded run (the largest over bands and window, 39.2 / 36.2 / 39.4 MHz/V with the MIM tank, CI rehearsal
at commit 1bb7caa; listed: pump-kvco); the
row takes vctrl's ripple, an upper bound of what the oscillator sees after R3 C3 (printed beside).
3.4 .. 3.7 minutes a corner (one sample, shared machine).

Filter: R1 12.07 kΩ, C1 122.2 pF, C2 2.04 pF, R3 6.04 kΩ, C3 2.04 pF (kit poly resistors and MIM).
Loop design (model, with the pins' 0.30 pF on vctrl and 0.15 pF on vtune and e^(−sT/2)): at tt's
lock (29.7 MHz/V, 290 µA, N 24.5) bandwidth 1.000 MHz, phase margin 64.35°, peaking 1.12 dB; at the
highest gain 63.12 / 64.44 / 60.54° with nominal / ff / ss passives; over every extreme peaking
≤ 1.89 dB and bandwidth 0.628 .. 1.215 MHz. The aligned-input charge (about 24 ps of static phase
offset) comes from the detector and pump switching; it belongs to the pump-at-lock bench (listed).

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
corner. At the crossings (bias bench, `make crossings`, schematic, section "Crossings") ib_vco moves
+1.4 % (fast-cold, passives low) to +61.7 % (slow at 1.89 V and 125 °C, passives low) of tt, as a
constant-gm core does.

## Window comparator (vwin)
Run: `benches/vwin.sp` (slow vtune ramps, real bias). Thresholds 0.500/1.200 V at tt, 0.475/1.140 V at
ss, 0.525/1.260 V at ff (5/18 and 12/18 of vdd); hysteresis 14 to 16 mV (lo) and 9 to 10.5 mV (hi).
Draws under 0.1 nA from vtune.

## Monitor, third cut (mon)
Run: `signoff sim longruns/trim.toml qmon --corner C` (`benches/qmon.py`: the transistor monitor fed
+1 and −1° through kit inverters on sel 0..3 in its four states (chop, rot); a drivers' run first
measures each driver's rising and falling skew and the sources are corrected for it; the XOR front
end measured over whole periods with the averages held, then 32 short decision runs on those means
and a 7-step search for the comparator's offset), schematic, outside CI (about 12 to 13 minutes a
sample, five at once; listed: qmon-time). `sign_ok` is the monitor's reading as the engine takes it:
the mean over the four states of each state's reading referred to its own threshold must have the
error's sign at +1 and at −1°; `states_ok` (every one of the 32 single-state decisions right) is
printed beside it.

| | tt | ss | ff |
|---|---|---|---|
| no mismatch (`python3 benches/qmon.py --corner C` by hand, the present bench): sign_ok / states_ok; combined offset (°) | 1 / 1; 0.0019 | 1 / 1; 0.030 | not run |
| with mismatch, 5 samples: sign_ok | 1 in 5 of 5 | 1 in 5 of 5 | 1 in 5 of 5 |
| combined offset, samples 1..5 (°; own row mon_offset ≤ 0.15) | 0.424 / 0.169 / 0.523 / 0.061 / 0.111 | 0.523 / 0.187 / 0.546 / 0.166 / 0.297 | 0.282 / 0.116 / 0.321 / 0.035 / 0.059 |
| single states' nulls, worst (°) | ±5.65 | −7.4 .. +6.6 (sel 0, 1) | ±4.25 |
| input load a phase (fF) / power (mW) | 31.1 .. 31.4 / 1.48 | 28.0 .. 28.7 / 1.36 | 31.5 .. 31.8 / 1.61 |
| gain (mV a degree, no mismatch) | 18.9 | 23.9 | not run |

Runs: tt and ff with `signoff sim longruns/trim.toml qmon --corner C` on the bench as it stood
with two settling periods a block (without mismatch at tt the offset moved 0.004° between that
bench and the present one with three); ss with the present bench (`signoff sim longruns/trim.toml qmon --corner ss` at commit 715999b; comparator offset −1.94 .. +1.94 mV, gain 22.1 .. 23.7 mV a degree). What is left is one delay a phase:
the four selections' offsets sum to within ±0.02° in every tt sample (tt sample 3: I against Ib
0.59°), about 1.35 times what a sweep of the input switches alone predicts (24 pairs, tt mismatch
models: 0.53 ps σ a switch, 0.14° σ predicted; scratch decks, not committed): the switches that
put a phase on a lane are the only part of its path that the four states do not share. The second
cut (one input inverter a phase, chopped at the XOR inputs only) read combined offsets up to 3.78 /
5.95 / 2.77° at tt / ss / ff with mismatch and sign_ok 0 in 14 of 14 finished samples. The duty
selections (sel 4..7) are not simulated on their own (listed: mon-duty).

The first cut (`benches/mon_first.sp`, ideal phases ±2°) read offsets of +0.39 / +0.68 / +0.36° at
tt / ss / ff without mismatch, and compared I with Q on every quadrature selection; the trim engine,
which reads each phase against the other pair, diverged with it (6 to 17° after trim, qtrim).

## Trim on the extracted divider (qtrim)
Run: `signoff sim longruns/trim.toml qtrim --corner C` (`benches/qtrim.py`), outside CI. In each
mismatch sample: the extracted divider's code steps of every phase on transistors (duty codes 0, 8,
.., 63 and delay codes 0, 16, 32, 48, 63, one transient with the codes switched by PWL sources); the
monitor's threshold and gain in each selection and each of its four states (chop, rot), measured on
transistors in the divider run itself, on the divider's own phases at two sets of codes (all at 32;
delay ±8 and duty +8), each state read from its selection's idle rotation; `rtl/hl_trim.sv` in
Icarus deciding on that fit (288 decisions: four searches a code, their mean), then the chosen
codes, every code ±1 (the decisions straddle the null) and three cases on transistors: Ib alone 5°
late (S1), +2 % duty on I and Ib (R3), a 2 % I/Q duty difference (R4), each a code offset the engine
does not see.

| run (extracted divider, transistor monitor) | raw quad / duty | trimmed quad (row ≤ 1.5°) / duty (row ≤ 1.0 %) | straddle | S1 / R3 / R4 after trim | time |
|---|---|---|---|---|---|
| third-cut monitor, thresholds on the divider's phases: tt nominal (`--samples 0`) | 0.308° / 0.730 % | 0.235° / 0.499 % | 8 of 8 | 0.235° / 0.500 % / 0.232° | 1412 s |
| the same, the bench before its last change to the reading: tt samples 1 / 2 (`signoff sim longruns/trim.toml qtrim --corner tt --samples 2`) and 3 / 4 (by hand with signoff's header, seeds and variables) | 7.051 / 5.432 / 7.825 / 2.160°; 1.638 / 3.197 / 3.041 / 1.686 % | **2.555** / **1.568** / 1.302 / 1.096°; **1.099** / 0.959 / 0.513 / **1.618 %** | 7 / 5 / 5 / 4 of 8 | S1 4.064 / 2.641 / 3.034 / 0.955°; R3 1.090 / 0.959 / 0.503 / 1.620 %; R4 1.097 / 1.565 / 1.307 / 1.099° | 1131 .. 1607 s |
| the same, tt, five mismatch samples through signoff (`make qtrim CORNER=tt` at commit b8078aa, five at once) | 7.053 / 5.424 / 7.803 / 2.159 / 1.686°; 1.582 / 3.142 / 2.986 / 1.741 / 0.708 % | **2.017** / 1.406 / 1.129 / 0.703 / **1.513°**; 0.841 / 0.925 / 0.967 / **1.266** / **1.181 %** | 7 / 8 / 5 / 7 / 8 of 8 | S1 3.096 / 1.575 / 2.772 / 0.940 / 1.513°; R3 0.832 .. 1.266 %; R4 0.703 .. 2.019° | 1432 .. 1451 s |
| second-cut monitor, thresholds from ideal 30 ps edges: tt nominal | 0.304° / 0.660 % | 0.240° / **2.259 %** | 8 of 8 | 0.215° / 2.257 % / 0.238° | 617 s |
| the same, tt, five mismatch samples (`make qtrim CORNER=tt` at commit c3ff16c) | 6.68 / 5.50 / 7.54 / 2.22 / 1.89° raw; 0.69 .. 3.09 % | **3.17 / 0.70 / 2.86 / 3.68 / 4.29°**; **4.33 / 4.31 / 2.14 / 3.14 / 3.61 %** | 2 of 5 samples | S1 1.15 .. 4.29°, R3 2.15 .. 4.33 %, R4 0.70 .. 4.29° | 557 .. 572 s |

The third-cut runs were made from the bench as committed at 15b4062 (the nominal just before its last
change to how a state's reading is taken, which moves its thresholds by at most 0.03) with the third-cut
monitor and the four-state engine, at tt only, extracted divider. The fit's prediction agrees with
the transistor result within 0.3° and 0.15 %; what is left is the monitor's combined four-state null
with mismatch, up to 1.28° in quadrature (own row mon_offset: 0.15°) and −0.23 .. +1.73 % in duty.
Without mismatch its quadrature nulls lie within ±0.01° and its duty null at +0.685 % in all four
states, so the nominal trim lands the duty about 0.5 % high. The monitor's own load moves the phases
between its rotations by up to 0.145° at nominal (0.243° in sample 2). The divider's edges at the
monitor: about 74 ps rising and 60 ps falling (20..80 %) at nominal. ss and ff were not run (listed:
quad_err, duty_err, qtrim-cases, qtrim-straddle).

## Closed loop (whole IP)
Runs: the `loop` bench in the CI rehearsal (`bash .ci/run` on a clean clone at commit 1bb7caa: the
present corners, the oscillator with its amplitude loop and MIM tank, the pfd with its
resistor-and-MOS-capacitor reset, the pump with its 600 µm up source, the divider's low-Vt converter,
the varactors' replica bias, the third-cut monitor), at tt, ss and ff, with the drawn divider's
extraction in every transistor run. Each: the fit on the oscillator as it sits in the IP, the
whole-IP transistor run (10 reference cycles from 400 ps late, the modulator pre-rolled 25 clocks,
pck held low through the operating point, the oscillator preset from its settled point, the
quadrature divider's latches given a start state), the settling run (321 reference cycles,
oscillator and dividers behavioural, fitted at the corner, the quadrature divider idle; pfd, cp, lf,
bias and the MASH as they are), and the model from its own lock point near the fit's, its parameters
measured by the model bench's code on the fit's band and two each side.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| band, lock vtune, Kvco of the fit | 15, 1.044 V, −29.2 MHz/V | 22, 0.948 V, −33.0 MHz/V | 6, 0.895 V, −28.1 MHz/V | fit, schematic, qdiv extracted |
| fit_gap: the IP's oscillator against the fit (MHz) | −0.074 | −0.150 | −0.031 | finding run, schematic, qdiv extracted |
| the dividers' drive in the model part (V a side, the smallest swing of its oscillator) | 0.575 | 0.529 | 0.619 | loop bench's model part |
| lock_err, mean phase error of the last 16 cycles (ps) | 31.5 | 36.0 | 30.4 | settling run |
| count_err (wrong divisions, N against the modulator's reference, fb − ref edges, the four phases) | 0 | 0 | 0 | transistor run |
| the four phases' rising edges I / Q / Ib / Qb (expected 128.5) | 128 / 129 / 129 / 129 | 128 / 129 / 129 / 128 | 129 / 129 / 128 / 129 | transistor run |
| worst adjacent spacing of the phases against 90° | 0.70° | 0.55° | 0.69° | transistor run |
| first correction from +398.9 ps: vtune change over a cycle (mV) | −16.5 | −11.6 | −20.8 | transistor run (raises the frequency) |
| supply power (mW) | 22.8 | 17.4 | 31.3 | transistor run |
| model's own lock point (band, vtune) | 14, 0.817 V | 21, 0.805 V | 6, 0.987 V | model |
| model against the transistor run, agree_pct (% of 400 ps) | 2.37 | 1.41 | 0.74 | model and transistor run |
| model against the settling run (% of 400 ps) | 6.50 | 10.11 | 7.40 | model and settling run |
| frequency error over the settling run's last 256 divisions (ppm) | 4.7 | 5.2 | −0.4 | settling run |

Without the latches' start state the ff transistor run read count_err 516 (CI at commit b1b444a:
every latch node at 1.497 V, no phase edge; design failures).
With the previous divider the ss transistor run read count_err 516 (no edge on any phase) once the
bench counted the phases, and 0 before it did, with 11.1 mW of supply power (design failures). With the
varactors' previous bias the agreement against the settling run at ss was 27.3 % (CI rehearsal at
commit b47e7ed), over the row's 20 %; the row reads the transistor run's ten cycles alone, and the
step itself is not set on the cleaned phase (listed: loop-figures).

The raw phase error per cycle swings by several hundred ps with the modulator's quantisation (in the
rehearsal at commit 7d2ebe4, with the first-cut pfd and monitor, the transistor run's cycles read 398.9, −209.2, −11.9, −213.8 ps at tt, the model's 400.0, −213.4,
−10.8, −215.9 ps from the same modulator state); the 4-cycle means carry the comparison.

**The 40-cycle transistor run** (`make loop-long`'s run: the bench's script by hand at tt with
HUSHLANE_TR_CYCLES=40, the first-cut divider, schematic): 40 divisions, count_err 0, word_err 0,
correction_ok 1, power 18.7 mW, 61.0 minutes of wall time; the model agrees within 12.2 % of the
400 ps start (1.34 % over the first 10 cycles): the transistor loop's 4-cycle mean drifts 1.3 ps a
cycle away from the model's, 52 ps after 40 cycles. **The cause** (`make cp-charge`, tt, schematic):
pfd and cp deliver 0.339 fC/ps of offset near zero and 0.284 fC/ps beyond ±200 ps, with −7.2 fC at
zero offset, where the model takes I × t (0.290 fC/ps at vmid); under the modulator's offsets the
transistor loop settles to another mean phase. The model's charge per edge from a measured charge
curve is listed.
Plot: `doc/plots/lock_tt.png` (tools/plots.py from the CI rehearsal's tt run at commit 1bb7caa).

## Loop model (model/)
Run: the `model` bench, `signoff sim signoff/hushlane.toml model --corner C` at commit e5ad416
(**model**, every parameter measured on the schematic blocks at the corner by `benches/model.py`, the
oscillator settled and with its amplitude loop, the dividers' load on the tank with the drawn divider
extracted); the bandwidth and peaking read the same in the CI rehearsal at commit 1bb7caa.

| | tt | ss | ff |
|---|---|---|---|
| bandwidth over every band and lock voltage (MHz) | 0.771 .. 1.171 | 0.814 .. 1.207 | 0.621 .. 1.078 |
| peaking (dB) | 1.03 .. 1.32 | 0.89 .. 1.12 | 1.23 .. 1.77 |
| smallest phase margin inside the window, with e^(−sT/2) | 63.2° | 61.3° | 62.3° |
| power-up to lock, band search included (µs; logic RTL around the model) | 13.690 | 13.690 | 13.690 |
| jitter 10 kHz .. 20 MHz, F near ½ (ps, estimate) | 0.986 | 1.083 | 0.941 |
| oscillator phase noise at 1 MHz, open loop (dBc/Hz, estimate) / flicker corner (kHz) | −117.4 / 638 | −123.0 / 382 | −115.6 / 542 |
| R1 / C1 measured (kΩ / pF) | 12.07 / 122.3 | 13.15 / 137.2 | 11.09 / 108.1 |
| vwin thresholds (V) | 0.499 / 1.200 | 0.475 / 1.140 | 0.524 / 1.260 |

Jitter shares at tt, same run (estimate, ps): pump 0.789, MASH 0.442, tail through pushing 0.357
(through the bound of the amplitude loop's error response; 1.602 with the loop taken open, CI
rehearsal at 1bb7caa), bias through pushing 0.102, tail 0.076, pair 0.067, coil 0.051, R1 0.045,
R3 0.033, dividers/retiming/pfd 0.016 (a hand estimate, listed), tank 0.014; total 0.986 ps. The
pump's share fell from 0.887 ps with the first cut's 307 ps reset pulse (rehearsal at commit 7d2ebe4). Below the window (vtune
0.4 V, where the logic would not hold lock) the margin fell to 57.1° at ff (rehearsal at commit 4f98cf1, not read since), printed as drift
points beside the rows. Lock time reads the same at every corner; the sequence's fixed counts
(oscillator start, five search steps of 144 reference cycles, two lock windows of 32) appear to set
it, which was not examined further.

The planted pump slip `cp_r0_long` (R0 drawn twice as long), applied to a copy and run with
`signoff sim signoff/hushlane.toml model --corner ff`, reads bandwidth 0.420 .. 0.574 MHz (row
bandwidth missed at every lock point) and peaking up to 2.55 dB, with lock time and jitter still
printed (model, schematic blocks): the fault is caught without a crash at the corner of the highest
bandwidth. The sign-off's own fault run is part of CI.

## Cross-check against fracpll (model)
Run: `python3 -m pytest -q -s tests/test_fracpll.py` at commit 3e24b3d (**model** against an outside
package: the linear loop of `model/linear.py` and the modulator's open-loop noise `mash_open` of
`model/noise.py` against fracpll 0.7.0, a charge-pump fractional-N design package from the Python
package registry, pinned in requirements.txt; 18 tests, 3.8 s). The lock point is the model bench's
run at tt at commit e5ad416 (the run of "Loop model" above, blocks on the schematic; its parameters
are the test's case file): band 14 at vmid 0.847 V, 2.449 GHz, N 24.490, Kvco −31.85 MHz/V, Icp
290.9 µA. The limit is 5 % of fracpll's figure.

| figure | model | fracpll | difference |
|---|---|---|---|
| bandwidth, −3 dB of H = G/(1+G) (MHz) | 1.0851 | 1.0568 | +2.67 % |
| peaking, largest \|H\| (dB) | 1.0714 | 1.0501 | +2.03 % |
| phase margin at \|G\| = 1 | 63.74° | 64.97° | −1.90 % |
| the same at all 68 lock points of that run, largest \|difference\| (bandwidth / peaking / margin) | | | 2.83 / 2.21 / 2.04 % |
| MASH 1-1-1 open-loop S_φ, 1 kHz .. 50 MHz (fracpll's `dsm_phase_psd`, orders 2 and 3) | | | < 10⁻¹² |
| MASH 1-1-1 against the exact line spectrum of 0x80005 / 2²⁰ (fracpll's `mash_line_spectrum`, no dither), 0.1–1 / 1–10 / 10–50 MHz | | | +0.92 / −0.37 / −0.03 % |
| MASH's jitter 10 kHz .. 20 MHz through the closed loop (ps) | 0.4416 | 0.4411 | +0.10 % |

No figure misses the 5 %. The definitions were read from fracpll's own docstrings. Both sides take
the bandwidth and peaking of the same transfer, reference to feedback phase. Both MASH densities are
one-sided S_φ of the oscillator's phase, (2π)²/(6 fref)·(2 sin(πf/fref))⁴ with L(f) = S_φ/2, so they
agree to rounding. fracpll names the filter's shunt capacitor C1 and its series branch R2–C2, where
the project names them C2 and R1–C1. A test checks that taking the names literally misses the open
loop by more than 50 %.

**The hold.** The model's open loop is fracpll's averaged loop times e^(−sT/2), the detector's
half-period delay (design review, R16); the test holds the two to 10⁻⁹ over 1 kHz .. 316 MHz. This
hold accounts for the whole 2 to 3 %. With it folded into fracpll's impedance, the figures meet to
−0.14 % (bandwidth: the model's grid of 0.58 % steps), −0.011 % and under 0.001 %. It takes 180° × f_c /
fref = 1.24° of margin at the 0.686 MHz crossover.

**The exact per-cycle loop.** fracpll's per-cycle loop (`sampled_margins`) takes each edge's charge as
a kick and reads the phase at the following edges, so it has no hold. It takes no R3–C3 section, so
this comparison removes R3 on both sides, and C3 joins the shunt. The per-cycle margin is 68.08°,
the averaged margin without the hold 68.12° and the model's with it 66.87°. At this bandwidth the
sampling itself costs 0.04°. The model's hold lowers the margin by about 1.2° more than the
per-cycle loop does (the test holds that to 0.8 .. 1.6°). So the margins of "Loop model" are on the
safe side by about that much. They stay the model's figures.

**The third pole.** fracpll's per-cycle loop and its edge simulator take no R3–C3 section. Given
R3–C3 as a plain branch at vctrl, which leaves out the pole at 1/(2π R3 C3) = 11.80 MHz, fracpll's
per-cycle margin reads 68.22°, 6.58 % over the model's. That comparison misses by definition, so the
table uses fracpll's averaged third-order impedance (a test keeps the miss shown).

Not compared: fracpll's edge simulator (tri-state detector with reset delay and mismatch) against
the model's edge-by-edge loop; the modulator with the project's dither against fracpll's exact lines
(fracpll's modulator has none); the ss and ff runs' lock points.

## Logic (rtl/)
Run: `signoff sim signoff/hushlane.toml logic` (**RTL**, Icarus with cocotb around `model/plant.py`
with the plan's figures, `Params.nominal()`): 14 cases, 93 checks, failures 0; the Icarus reset test
with fb and cg dead: 0 unknown output bits. Lock 13.71 µs from the start write; the search takes 761
reference cycles and picks the ideal band at words 24 and 25; trim on the bench's stand-in of divider
and monitor: duty-first order 2.40° → 0.20° and 2.0 % → 0.12 %, Ib 5° late 5.0° → 0.4°, a 0.8° offset
1.58° → 0.22°; 1000 windows in lock at F near ½ with no loss; a forced slip drops lock in 32 cycles;
a dead oscillator ends in cal_fail after 1339 cycles. Yosys (generic cells): 2741 cells, 488 flops.

Flow: `signoff sim signoff/hushlane.toml flow` (`benches/flow.py`: `flow/hl_top.sv` joins hl_logic, the
modulator and the P/S mux; the kit's stock OpenROAD flow on sky130hd with CORNERS = slow fast, the
kit's ss 1.60 V 100 °C and ff 1.95 V −40 °C views, a 5 % derate, propagated clocks, the flow's own
extraction; clocks: the reference 100 MHz, the modulator's clock and fb at 140 MHz, cg1 at 200 MHz;
asynchronous crossings bounded in `flow/constraint.sdc` with their reasons). Routed:

| run | violations | setup slack slow / fast (ns) | hold slack slow / fast (ns) | cells / area | power (vectorless) |
|---|---|---|---|---|---|
| first RTL (flow bench, routed) | 0 | **−4.0876** / +0.6811 | +0.4006 / +0.1447 | 4,315 / 47,822 µm² | 12.05 mW |
| search target registered, Gray word taken on the rising edge, P and S from flops (flow bench, routed) | 0 | **−1.014** / +0.7585 | +0.3833 / +0.1576 | 3,999 / 45,381 µm² | 10.75 mW |
| the same with P and S back after the y flop: (flow bench by hand at commit 4f98cf1 with a calling make's flags, as under `make test`) | 0 | **−0.7708** / +0.7719 | +0.3161 / +0.1309 | 3,997 / 45,295 µm² | 10.98 mW |
| a pipeline stage after N: P and S registered from the y flop, one more modulator clock of latency (6); the trim engine's four monitor states (`make flow` by hand at commit e4a3593) | 0 | +0.0653 / +0.6808 | +0.4139 / +0.1625 | 3,980 / 45,260 µm² | 9.90 mW |

The worst paths of the first RTL: the search's target product into its comparison (32 endpoints,
to −4.09 ns), the lock detector's Gray decode across a half cycle (−2.10 ns), the modulator's P and
S after its y flop into the counters' budget (−0.36 ns). With the first two registered, P and S from
flops moved the miss inside the modulator (c2_q → s_q, −1.014 ns) and were taken back out; the
RTL before this one missed by 0.77 ns from the modulator's y flop to P at its port, against the
counters' one-division budget less an estimated 1.0 ns outside. A whole stage after N (P and S
registered from y's flop) met it; the present RTL's worst set-up path (+0.0653 ns, slow view) is the
search's raw cg1 bit through the clock tree's two clkbuf_16 to its synchroniser, under the 1.0 ns
maximum delay from the pins (`flow/constraint.sdc` says why); the flow bench prints the worst slack of
each corner as one figure (setup at slow, hold at fast). Power is vectorless (each input toggling in 10 % of clock periods),
at the typical view: 9.9 mW of logic with the present RTL beside the IP's 22.7 mW at tt (listed:
flow-power-vectorless). A flow run took 14.5 minutes by hand and 19.0 minutes in the CI rehearsal at
commit 79f0fb0, on two cores (25 to 38.5 minutes for earlier RTL on a shared machine; listed: flow-time).

## Crossings (outside CI)
`make crossings` runs each block's shortest bench once at the crossings of the specification's
ranges that the locked corners leave out (`crossings/crossings.toml`, `signoff sim` of that
configuration with `--samples 0`: one sample, no mismatch; the feedback divider's benches run
directly with the crossing's supply, temperature and passives). Every bench takes its currents from
the bias block at the crossing, and every bench that holds the oscillator starts it settled.
`tools/crossings.py` writes the table below from the runs' logs; its text is copied here as the
generator wrote it.

| crossing | devices, supply, temperature, passives | why it is a crossing |
|---|---|---|
| x_ss_hot | ss, 1.71 V, 125 °C, high | the earlier locked ss: mobility and resistance cancel in the bias (+5.4 % of tt), so the slowest hot devices at the low supply run on a near-typical current; the lowest bands, the slowest RC |
| x_ff_cold | ff, 1.89 V, −40 °C, low | the earlier locked ff: the bias cancels again (+1.4 %) while the devices are strongest at the high supply: the shortest pulses, the highest bands, the filter's R and C low |
| x_ss_plow | ss, 1.89 V, 125 °C, low | passives against transistors: the largest bias current (+61.7 %), so the most tail current for the amplitude loop to take away and the most stress |
| x_ff_hot | ff, 1.71 V, 125 °C, low | passives against transistors: a high bias current (+49.7 %) at the low supply; the bandwidth estimate fell to about 0.44 MHz here with a fixed tail (design review R39) |

Runs of 2026-12-22 and 2026-12-23 on the shared machine (load average 3 to 25 from other work),
schematic unless the run column says otherwise. The oscillator in every run that holds it (vco_ends,
quad, model) is the present one, of commit 1bb7caa (the fixed tank capacitance MIM, the wider bank);
the runs of those benches on the earlier oscillator were removed and made again on it:
- the blocks that do not hold the oscillator (bias, pfd_pulse, cp_hold, cp_match, cp_step, vwin,
  qmon, divider_op, divider_chain): `make -f crossings/crossings.mk crossings-bare`, blocks and
  benches as at commit 8c7a7e8 (none of them changed since), 32 minutes of wall time in two lanes;
- the loop model (model): `nice -n 10 make -f crossings/crossings.mk build/crossings/runs/model/CROSSING.log`,
  one crossing at a time, at commit f1ca4dd; the bench runs through crossings/model_settle.py (each
  oscillator settle run 300 ns, as the vco bench's own; the power-up's fast high for the sequencer's
  3 µs); its parameters from the schematic block benches at the crossing with the drawn qdiv
  extracted, its figures from the model (linear loop for bandwidth and peaking, the edge-by-edge
  loop with the logic RTL for the lock time; the jitter an estimate);
- the oscillator's end bands (vco_ends) and the drawn divider (quad: the extraction, driven by the
  oscillator held with `fast` high for its first 300 ns): `nice -n 10 make -f crossings/crossings.mk
  crossings-vco` and `crossings-quad`, in two lanes, at commit f1ca4dd.

| crossing | corner |
|---|---|
| tt | tt, 1.8 V, 27 °C, res typ / cap typ |
| x_ff_cold | ff, 1.89 V, -40 °C, res low / cap low |
| x_ff_hot | ff, 1.71 V, 125 °C, res low / cap low |
| x_ss_hot | ss, 1.71 V, 125 °C, res high / cap high |
| x_ss_plow | ss, 1.89 V, 125 °C, res low / cap low |

| block | bench | crossing | figures | status (limit) | run | wall (s) |
|---|---|---|---|---|---|---|
| bias | bias | tt | ib_vco_ua 100.9, ib_cp_ua 20.17, vb_cml_tail_ua 102.9, t_up_ramp10n_us 0.03664, t_up_en_us 0.02999, start_diff_pct 0 | pass (1 check) | schematic | 4 |
| bias | bias | x_ff_cold | ib_vco_ua 102.3, ib_cp_ua 20.45, vb_cml_tail_ua 104.8, t_up_ramp10n_us 0.02742, t_up_en_us 0.0197, start_diff_pct 0, ib_vco_ua +1.4 % of tt, ib_cp_ua +1.4 % of tt, vb_cml_tail_ua +1.8 % of tt | pass (1 check) | schematic | 4 |
| bias | bias | x_ff_hot | ib_vco_ua 151, ib_cp_ua 30.21, vb_cml_tail_ua 153.4, t_up_ramp10n_us 0.03799, t_up_en_us 0.03146, start_diff_pct 0, ib_vco_ua +49.7 % of tt, ib_cp_ua +49.7 % of tt, vb_cml_tail_ua +49.1 % of tt | pass (1 check) | schematic | 3 |
| bias | bias | x_ss_hot | ib_vco_ua 106.3, ib_cp_ua 21.27, vb_cml_tail_ua 107.8, t_up_ramp10n_us 0.04954, t_up_en_us 0.04401, start_diff_pct 0, ib_vco_ua +5.4 % of tt, ib_cp_ua +5.4 % of tt, vb_cml_tail_ua +4.8 % of tt | pass (1 check) | schematic | 4 |
| bias | bias | x_ss_plow | ib_vco_ua 163.1, ib_cp_ua 32.62, vb_cml_tail_ua 164, t_up_ramp10n_us 0.03933, t_up_en_us 0.03339, start_diff_pct 0, ib_vco_ua +61.7 % of tt, ib_cp_ua +61.7 % of tt, vb_cml_tail_ua +59.4 % of tt | pass (1 check) | schematic | 3 |
| cp | cp_hold | x_ff_cold | park_us 0.5122, release_us 0.028, up_ua 364.5, dn_ua 365.5 | pass (2 checks) | schematic | 8 |
| cp | cp_hold | x_ff_hot | park_us 0.3233, release_us 0.06903, up_ua 299.5, dn_ua 298.7 | pass (2 checks) | schematic | 7 |
| cp | cp_hold | x_ss_hot | park_us 0.6046, release_us 0.07166, up_ua 229.8, dn_ua 231.3 | pass (2 checks) | schematic | 7 |
| cp | cp_hold | x_ss_plow | park_us 0.3289, release_us 0.04487, up_ua 340.7, dn_ua 342.8 | pass (2 checks) | schematic | 8 |
| cp | cp_match | x_ff_cold | match_pct 0.2725 | pass (2 checks) | schematic | 96 |
| cp | cp_match | x_ff_hot | match_pct 0.4926 | pass (2 checks) | schematic | 74 |
| cp | cp_match | x_ss_hot | match_pct 0.7424 | pass (2 checks) | schematic | 66 |
| cp | cp_match | x_ss_plow | match_pct 1.219 | pass (2 checks) | schematic | 67 |
| cp | cp_step | x_ff_cold | settle_ns 98.25, overshoot_pct 19 | pass (1 check) | schematic | 17 |
| cp | cp_step | x_ff_hot | settle_ns 127.8, overshoot_pct 22.3 | pass (1 check) | schematic | 18 |
| cp | cp_step | x_ss_hot | settle_ns 185.8, overshoot_pct 19.78 | pass (1 check) | schematic | 17 |
| cp | cp_step | x_ss_plow | settle_ns 110.8, overshoot_pct 21.56 | pass (1 check) | schematic | 18 |
| presc, counters, retime | divider_chain | x_ff_cold | chain_amp0.4_2.90ghz_division_misses 0, chain_amp0.4_2.90ghz_fb_misses 0, chain_amp0.4_2.90ghz_osc_to_fb_ps 448.1 | pass (5 checks) | schematic (direct run of the bench with its crossing options) | 136 |
| presc, counters, retime | divider_chain | x_ff_hot | chain_amp0.4_2.90ghz_division_misses 0, chain_amp0.4_2.90ghz_fb_misses 0, chain_amp0.4_2.90ghz_osc_to_fb_ps 495.1 | pass (5 checks) | schematic (direct run of the bench with its crossing options) | 141 |
| presc, counters, retime | divider_chain | x_ss_hot | chain_amp0.4_2.90ghz_division_misses 0, chain_amp0.4_2.90ghz_fb_misses 0, chain_amp0.4_2.90ghz_osc_to_fb_ps 672.7 | pass (5 checks) | schematic (direct run of the bench with its crossing options) | 129 |
| presc, counters, retime | divider_chain | x_ss_plow | chain_amp0.4_2.90ghz_division_misses 0, chain_amp0.4_2.90ghz_fb_misses 0, chain_amp0.4_2.90ghz_osc_to_fb_ps 551 | pass (5 checks) | schematic (direct run of the bench with its crossing options) | 139 |
| presc, counters, retime | divider_op | x_ff_cold | op_still_pck_low 1 | pass (1 check) | schematic (direct run of the bench with its crossing options) | 90 |
| presc, counters, retime | divider_op | x_ff_hot | op_still_pck_low 1 | pass (1 check) | schematic (direct run of the bench with its crossing options) | 90 |
| presc, counters, retime | divider_op | x_ss_hot | op_still_pck_low 1 | pass (1 check) | schematic (direct run of the bench with its crossing options) | 90 |
| presc, counters, retime | divider_op | x_ss_plow | op_still_pck_low 1 | pass (1 check) | schematic (direct run of the bench with its crossing options) | 89 |
| loop model (all blocks) | model | x_ff_cold | bw_mhz 0.5744..1.129 (94 values), peaking_db 1.265..1.998 (94 values), lock_time_us 13.69 | FAILED (exit 1; lock_time not measured: 1 of 1 runs gave no value: at x_ff_cold, the command of bench model exited with 1: model: FAILED: /work/wt-cross/build/signoff/crossings.sim.model/spec/model/x_ff_cold/noise/od_f0_00.txt: (1, 1324) values for 1324 names, or not finite; see build/signoff/crossings.sim.model/spec/model/x_ff_cold/command.log; bandwidth not measured: 1 of 1 runs gave no value: at x_ff_cold, the command of bench model exited with 1: model: FAILED: /work/wt-cross/build/signoff/crossings.sim.model/spec/model/x_ff_cold/noise/od_f0_00.txt: (1, 1324) values for 1324 names, or not finite; see build/signoff/crossings.sim.model/spec/model/x_ff_cold/command.log; peaking not measured: 1 of 1 runs gave no value: at x_ff_cold, the command of bench model exited with 1: model: FAILED: /work/wt-cross/build/signoff/crossings.sim.model/spec/model/x_ff_cold/noise/od_f0_00.txt: (1, 1324) values for 1324 names, or not finite; see build/signoff/crossings.sim.model/spec/model/x_ff_cold/command.log; jitter not measured: 1 of 1 runs gave no value: at x_ff_cold, the command of bench model exited with 1: model: FAILED: /work/wt-cross/build/signoff/crossings.sim.model/spec/model/x_ff_cold/noise/od_f0_00.txt: (1, 1324) values for 1324 names, or not finite; see build/signoff/crossings.sim.model/spec/model/x_ff_cold/command.log; jitter_stretch not measured: 1 of 1 runs gave no value: at x_ff_cold, the command of bench model exited with 1: model: FAILED: /work/wt-cross/build/signoff/crossings.sim.model/spec/model/x_ff_cold/noise/od_f0_00.txt: (1, 1324) values for 1324 names, or not finite; see build/signoff/crossings.sim.model/spec/model/x_ff_cold/command.log) | schematic (qdiv extracted) | 1072 |
| loop model (all blocks) | model | x_ff_hot | bw_mhz 0.6681..1.083 (90 values), peaking_db 1.228..1.682 (90 values), lock_time_us 13.69, jitter_ps 1.903 | pass (5 checks); stretch goal missed (gates nothing): jitter_stretch 1.903 ps (at most 1.5) | schematic (qdiv extracted) | 1043 |
| loop model (all blocks) | model | x_ss_hot | bw_mhz 0.8407..1.174 (63 values), peaking_db 0.8687..1.04 (63 values), lock_time_us 13.69, jitter_ps 1.383 | pass (5 checks) | schematic (qdiv extracted) | 997 |
| loop model (all blocks) | model | x_ss_plow | bw_mhz 0.6072..1.081 (92 values), peaking_db 1.254..1.842 (92 values), lock_time_us 13.69, jitter_ps 1.748 | pass (5 checks); stretch goal missed (gates nothing): jitter_stretch 1.748 ps (at most 1.5) | schematic (qdiv extracted) | 1023 |
| pfd | pfd_pulse | x_ff_cold | reset_up_ps 169.7, reset_dn_ps 177.5, lead_q_fc 155.1, lag_q_fc -146.9, sign_ok 1 | pass (3 checks) | schematic | 100 |
| pfd | pfd_pulse | x_ff_hot | reset_up_ps 211.6, reset_dn_ps 221.5, lead_q_fc 127.3, lag_q_fc -121.2, sign_ok 1 | pass (3 checks) | schematic | 95 |
| pfd | pfd_pulse | x_ss_hot | reset_up_ps 240.8, reset_dn_ps 252.2, lead_q_fc 99.63, lag_q_fc -99.95, sign_ok 1 | pass (3 checks) | schematic | 138 |
| pfd | pfd_pulse | x_ss_plow | reset_up_ps 204, reset_dn_ps 214.3, lead_q_fc 147.6, lag_q_fc -144.8, sign_ok 1 | pass (3 checks) | schematic | 93 |
| mon | qmon | x_ff_cold | sign_ok 1, offset_deg 0.000645, gain_mv_deg 19.59, comp_offset_mv 1.188, power_uw 1613 | pass (2 checks) | schematic | 470 |
| mon | qmon | x_ff_hot | sign_ok 1, offset_deg 0.0008707, gain_mv_deg 17.07, comp_offset_mv 2.062, power_uw 1504 | pass (2 checks) | schematic | 455 |
| mon | qmon | x_ss_hot | sign_ok 1, offset_deg 0.03034, gain_mv_deg 23.96, comp_offset_mv 1.438, power_uw 1360 | pass (2 checks) | schematic | 375 |
| mon | qmon | x_ss_plow | sign_ok 1, offset_deg 0.006726, gain_mv_deg 19.81, comp_offset_mv -1.688, power_uw 1781 | pass (2 checks) | schematic | 431 |
| qdiv | quad | x_ff_cold | skew_deg 0.367, duty_pct 3.637, ratio 2, pwr_mw 9.882 | miss: qdiv_duty 3.637 % (at most 3) | schematic (qdiv extracted) | 640 |
| qdiv | quad | x_ff_hot | skew_deg 0.4898, duty_pct 0.1425, ratio 2, pwr_mw 8.993 | pass (2 checks) | schematic (qdiv extracted) | 693 |
| qdiv | quad | x_ss_hot | skew_deg 0.3629, duty_pct 2.057, ratio 2, pwr_mw 6.91 | pass (2 checks) | schematic (qdiv extracted) | 1291 |
| qdiv | quad | x_ss_plow | skew_deg 0.5174, duty_pct 0.4258, ratio 2, pwr_mw 10.04 | pass (2 checks) | schematic (qdiv extracted) | 627 |
| vco | vco_ends | x_ff_cold | fmin_ghz 2.415, fmax_ghz 2.874, overlap_pct 113.7, swing_side_min_v 0.6573, swing_side_max_v 0.7249, stress_v 1.899, amp_side_min_v 0.6892, amp_side_max_v 0.6912, ib_vco_min_ua 105.6, ib_vco_max_ua 107.7, idd_max_ma 4.258, settle_amp_max_mv 2.877 | miss: vco_ends_swing_max 0.7249 V (at least 0.55, at most 0.7) | schematic | 923 |
| vco | vco_ends | x_ff_hot | fmin_ghz 2.385, fmax_ghz 2.822, overlap_pct 104.3, swing_side_min_v 0.5761, swing_side_max_v 0.5915, stress_v 1.729, amp_side_min_v 0.5813, amp_side_max_v 0.5896, ib_vco_min_ua 152, ib_vco_max_ua 153.4, idd_max_ma 4.514, settle_amp_max_mv 0.5864 | pass (6 checks) | schematic | 286 |
| vco | vco_ends | x_ss_hot | fmin_ghz 2.129, fmax_ghz 2.586, overlap_pct 52.31, swing_side_min_v 0.5455, swing_side_max_v 0.6031, stress_v 1.735, amp_side_min_v 0.5668, amp_side_max_v 0.5797, ib_vco_min_ua 107.1, ib_vco_max_ua 107.6, idd_max_ma 5.005, settle_amp_max_mv 1.412 | miss: vco_ends_swing_min 0.5455 V (at least 0.55, at most 0.7) | schematic | 307 |
| vco | vco_ends | x_ss_plow | fmin_ghz 2.392, fmax_ghz 2.816, overlap_pct 100.8, swing_side_min_v 0.6608, swing_side_max_v 0.6979, stress_v 1.912, amp_side_min_v 0.6748, amp_side_max_v 0.6843, ib_vco_min_ua 164, ib_vco_max_ua 164.2, idd_max_ma 4.862, settle_amp_max_mv 2.542 | pass (6 checks) | schematic | 285 |
| vwin | vwin | x_ff_cold | vth_lo_v 0.525, vth_hi_v 1.26, hyst_lo_mv 13.9, hyst_hi_mv 8.972 | pass (2 checks) | schematic | 8 |
| vwin | vwin | x_ff_hot | vth_lo_v 0.4749, vth_hi_v 1.14, hyst_lo_mv 6.637, hyst_hi_mv 5.501 | pass (2 checks) | schematic | 7 |
| vwin | vwin | x_ss_hot | vth_lo_v 0.475, vth_hi_v 1.14, hyst_lo_mv 15.84, hyst_hi_mv 10.45 | pass (2 checks) | schematic | 7 |
| vwin | vwin | x_ss_plow | vth_lo_v 0.525, vth_hi_v 1.26, hyst_lo_mv 17.67, hyst_hi_mv 11.08 | pass (2 checks) | schematic | 7 |

Runs: 49; their wall times add to 12698 s (211.6 min) on the shared machine.
Misses: 4; failed runs: 1.

What the runs show:
- **Met at all four crossings** by the blocks that do not hold the oscillator (runs unchanged): the
  pfd's reset pulse (169.7 .. 252.2 ps against 150 .. 300), the pump's match, park, release, replica
  settling and Icp × R1 (3.30 .. 3.70 V), vwin's thresholds inside the window (they follow vdd, 5/18
  and 12/18 of it), the feedback divider from 0.4 V a side at 2.9 GHz with every (P, S) pair and pck
  resting low with the tank still, and the present monitor (qmon, no mismatch: ±1° read with its
  sign, 0.0006 .. 0.030° of combined offset). Beside the rows the monitor draws 1.36 .. 1.78 mW
  (listed: mon-power).
- **The loop model** (model, the present oscillator): at x_ss_hot, x_ss_plow and x_ff_hot every row is
  met: bandwidth 0.841 .. 1.174 / 0.607 .. 1.081 / 0.668 .. 1.083 MHz over every band and lock
  voltage inside vwin's window (against 0.6 .. 1.7), peaking at most 1.04 / 1.84 / 1.68 dB (against
  2.5), lock time 13.69 µs (against 40; the sequence's fixed counts, listed: loop-figures) and jitter
  1.383 / 1.748 / 1.903 ps (estimate, against 2.0); the stretch 1.5 ps is missed at x_ss_plow and
  x_ff_hot (listed: crossing-jitter-stretch). The bandwidth at fast-hot, 0.44 MHz in the design
  review's estimate with a fixed tail (R39), is 0.668 MHz at its least. At x_ff_cold the bench
  stops at its jitter (the kit's thermal noise of the on bank switches reads NaN there; design
  failures, "Crossings"), so signoff judges none of its rows; before it stopped it printed bandwidth
  0.574 .. 1.129 MHz over 94 lock points, 4 of them under 0.6 MHz (bands 3 and 4 at vlock 1.25 and
  1.26 V), peaking 1.265 .. 1.998 dB and the lock time 13.69 µs (listed: crossing-model-jitter,
  crossing-model-bw).
- **The oscillator's end bands** meet fmin, fmax, the end pairs' overlap and the stress everywhere:
  1.735 / 1.899 / 1.912 / 1.729 V at x_ss_hot / x_ff_cold / x_ss_plow / x_ff_hot against 1.95 V. The
  loop holds half the peak-to-peak a side at 0.567 .. 0.580 / 0.689 .. 0.691 / 0.675 .. 0.684 /
  0.581 .. 0.590 V there (the architecture's budget 0.60 .. 0.65 V). With the MIM fixed capacitance
  the peaks of a node split less than on the earlier oscillator (0.537 / 0.743 / 0.712 V at x_ss_hot / x_ff_cold / x_ss_plow then), but
  the peak of one node about 0 V still misses the rows vco_swing_min / vco_swing_max (0.55 .. 0.70 V)
  at two crossings: 0.545 V at x_ss_hot (band 0, vtune 1.3 V) and 0.725 V at x_ff_cold (band 31,
  vtune 1.3 V); 0.661 .. 0.698 V at x_ss_plow and 0.576 .. 0.591 V at x_ff_hot (listed:
  crossing-vco-swing). Kvco over 0.4 .. 1.3 V runs −18.3 .. −26.3 MHz/V in bands 0 and 1 and
  −30.4 .. −41.7 MHz/V in bands 30 and 31 (listed: crossing-vco-kvco, against the plan's 25 ± 20 %).
- **The drawn divider's duty at x_ff_cold**: 3.64 % against 3 % (every phase at 46.4 %, a common
  shift, with the tank at +0.722 / −0.657 V; quad, qdiv extracted), 2.06 % at x_ss_hot, 0.43 / 0.14 %
  at x_ss_plow / x_ff_hot; the skew 0.36 .. 0.52° everywhere (listed: crossing-qdiv-duty). These
  quad rows of the table are of the 5 µm hold pair. With the present 8 µm pair (schematic blocks, qdiv extracted; `signoff sim
  crossings/crossings.toml quad --corner C --samples 0`, one run a crossing, by hand): duty 4.00 % at
  x_ff_cold (every phase at 46.0 %; listed), 2.27 / 0.03 / 0.30 % at x_ss_hot / x_ss_plow / x_ff_hot,
  skew 0.24 .. 0.35°.
- **The drawn divider from the IP's power-up** (qstart, schematic blocks with qdiv extracted, added after the table's runs; the same
  `signoff sim` by hand, the 8 µm hold pair): row qdiv_start met at all four crossings, start_err 0,
  the phases rising from 0.812 / 0.567 / 0.437 / 0.491 µs at x_ss_hot / x_ff_cold / x_ss_plow /
  x_ff_hot (quadrature divider, "Start").

## Design notes
The sizing notes of each block: the equations its devices were sized from, the kit-table figures
they cite, and the figures its bench measured while it was designed. Each figure names its run as it
was recorded (a bench, a corner, schematic or model); "kit tables" is `tools/kit_tables.py`, a sweep of
the kit's device models; "scratch sweep" is a run whose deck is not kept; "run not recorded" marks a
figure that was recorded without its run. Equations and the arithmetic from them are marked
"equation". Where a figure here and the tables above differ, they come from different runs, each
named.

### bias
- Levels are those of the block-interface page, "Bias". Currents are the typical-corner targets.
- A constant-gm core keeps gm = 1/Rs, so its current follows 1/(µ·Rs²): it rises with temperature
  and with slow mobility. The spread over corners is in the bias bench's printout (table "Bias" above).
- Core: MN1 (1 unit) and MN2 (K = 4 units) with Rs under MN2; MP3/MP4 force equal currents.
  Square law (equation): I0 = 2·(1 − 1/√K)² / (β1·Rs²); gm1 = 2·(1 − 1/√K)/Rs = 1/Rs for K = 4.
- I0 = 10 µA per branch at tt; Rs set by simulation for 10 µA (bias bench, tt, schematic).
- Sizes, kit tables (tt, |Vds| 0.9 V) for L ≤ 1: pfet_01v8 L = 1: gm/ID 8 at 2.0 µA/µm
  (|Vgs| ≈ 1.2 V); nfet_01v8 L = 0.5: gm/ID ≈ 9.5 at 10 µA/µm (8 at 13.8, 10 at 8.8 µA/µm).
- For L = 2, which the kit tables do not cover, a scratch sweep at tt, Vds 0.6 V: nfet_01v8 L = 2:
  gm/ID 14 at 1.25 µA/µm, gm/ID 10 at 2.4 µA/µm.
- Power at tt (equation, from the branch currents; run not recorded): core 20 µA + nfet reference
  20 µA + vb_cml diode 100 µA + start-up sense < 2 µA, about 0.26 mW from vdd; with the 140 µA that
  the sinks draw from the consumers' pins, 0.5 mW (budget 1 mW).

### pfd
- ref is the 100 MHz reference, through 50 Ω with 100 ps edges on the benches; ref and fb (from
  retime, rail to rail) pass through the same two inverters, so both clocks reach their flip-flops
  through equal delays (no static phase offset).
- up is high from a ref rising edge to the following fb rising edge (ref leads); dn from a fb
  rising edge to the following ref rising edge (fb leads). up/upb and dn/dnb drive the gates of the
  pump's current-steering switch pairs: each pair comes from one node, through an inverter pair and
  through a pass gate and an inverter, so true and complement cross together.
- Reset: rst_d = NAND(qu, qd) with an n-diffusion resistor (W 0.3, L 14, about 5.3 kΩ at tt) in its
  pull-down and a MOS capacitor (about 17 fF of nfet oxide) on its output; an inverter with a low-Vt
  pfet (W 4, L 0.35) reads the ramp and a second sharpens it to rst_b, which clears both flip-flops
  (RESET_B) and gates the outputs: up = qu AND rst_b, dn = qd AND rst_b. The kit flip-flop's reset is
  slow (rst_b stays low 666 ps at ss and 378 at ff), but the gate ends up and dn, so it lengthens only
  the reset, not the pulse.
- Why this delay: a delay of plain gates spreads 2× over slow-cold and fast-hot (the previous cut,
  a narrow NAND stack: 313.7 / 159.5 ps up at ss / ff against the window's 150 .. 300, a ratio of 2).
  The diffusion resistor runs against the gates (4.6 kΩ at ss, 6.4 at ff in the kit's models: its
  width moves with the fet corner the other way), the oxide capacitor is 7 % smaller at ss, and the
  low-Vt read-out pfet carries 14.9 / 41.0 µA/µm at |VGS| 0.9 V at ss / ff where a standard one
  carries 0.50 / 34.2 (kit tables), so the ramp is read alike at both ends. Attempts (pfd_reset deck,
  up at ss / ff): wide stack alone 137 / < 52 ps with runts; resistor with a standard read-out
  306.1 / 225.5; a MIM in place of the MOS capacitor 263.8 / 202.2; the present cut 230.2 / 204.2.
- Load: the pump's switch gates (about 14 fF each) and 60 µm of wire on each output.

### vwin
- Thresholds: a kit poly-resistor divider of vdd, vth_lo = (5/18)·vdd = 0.50 V and
  vth_hi = (12/18)·vdd = 1.20 V at 1.8 V; they move with the supply (equation): 0.475 / 1.14 V at
  1.71 V and 0.525 / 1.26 V at 1.89 V (the 5 % supply tolerance). The pump's window 0.4..1.3 V holds
  them at both supply ends.
- Each comparator has a positive-feedback load (diode plus cross-coupled pair, width ratio
  α = W_X/W_D > 1) for a little hysteresis: vwin bench, tt: 10 mV (hi), 15 mV (lo). An output stage
  turns the two load currents into one rail-to-rail node, and two inverters drive the pin.
- hi: nfet pair (common mode 1.2 V), pfet_01v8_lvt loads so that the pair's drains stay near
  vdd − 0.7 V and the pair stays saturated at 1.71 V.
- lo: pfet_01v8_lvt pair in its own well (common mode 0.5 V; a pfet_01v8 pair would need about
  1.1 V of |Vgs| and leave no room for its tail at 1.71 V), nfet loads.
- Sizes, kit tables (tt, |Vds| 0.9 V): nfet_01v8 L = 1: gm/ID 15 at 1.5 µA/µm; nfet_01v8 L = 0.5:
  gm/ID ≈ 9.5 at 10 µA/µm (the vb_cml density); pfet_01v8_lvt L = 1: gm/ID 12 at 0.4 µA/µm, |Vgs|
  0.6 V at gm/ID 10; pfet_01v8 L = 1: gm/ID 8 at 2.0 µA/µm. For L = 2 (loads), which the tables do
  not cover, a scratch sweep at tt: nfet_01v8 L = 2: gm/ID 15 at 0.8 µA/µm.
- Current at tt: divider 9.6 µA, each comparator 10 µA tail + about 10 µA output stage, lo's pfet
  tail reference 10 µA: about 40 µA, 73 µW (vwin bench, tt, schematic; the parts as listed add to
  about 60 µA, the 40 µA total is the bench's).

### mon
- Third cut (`ip/mon.sp`'s header gives the pins of each selection and state). The phases enter
  through a crossbar of 16 transmission gates (nfet_01v8_lvt 1.68 / 0.15 with pfet_01v8_lvt
  4.0 / 0.35 µm) that puts phase c (I 0, Q 1, Ib 2, Qb 3) on lane (c + r) mod 4, r = chop + 2 rot;
  each phase has one gate on in every state, so its load does not change (about 31 fF at tt). Over
  the four states every lane and every route carries the selected phase, its lead and its lag once
  each, so their delays cancel in the mean; the decoder takes the rotated selection (u0 = sel1 xor
  chop, u1 = sel0 xor rot xor (sel1 and chop)) and is otherwise the second cut's.
- Each lane: one inverter (0.84 / 2.0 µm; 0.42 / 1.0 did not swing at ss) and four routes, one per
  XOR pin, each two inverters and one switch, the first inverter small and always lightly loaded.
- The XOR pair is the monitor's own, symmetric in A and B (the kit's xor2_1 is not, R2); chop moves
  the selected phase from the A pins to the B pins and swaps the other pair between the XORs, with
  dec's sense, so every offset after the pins changes sign with chop.
- Averages: two RC poles a side, τ ≈ 30 ns each (R12).
- Comparator: a preamplifier (nfet pair, poly loads) whose inputs are crossed while clk is low, with
  its output offset stored on coupling caps, then a StrongARM latch, an SR latch and dec = qn xor
  chop; dec is valid about 5 ns after clk rises (qmon reads it at 9.5 ns).
- Power 1.48 mW at tt against the plan's 1 mW (listed: mon-power); input load about 31 fF a phase
  beside the serializer's 40 fF (listed: mon-load).

### qdiv
- The tank's 2.44..2.56 GHz is AC-coupled into a CML divide-by-2 of two CML D-latches in a loop
  (master gives I/Ib, slave gives Q/Qb); four matched CML-to-CMOS converters (AC-coupled self-biased
  inverter, duty-trim stage, quad-trim stage, pre-driver, driver) give rail-to-rail i ib q qb at
  1.22..1.28 GHz into 40 fF each (the serializer's kit MIM cap, outside this cell) plus the
  monitor's < 5 fF. i has the sense of the master's mp, q of the slave's sp.
- Hold pairs 8 µm (two 4 µm fingers), the sense pairs 7 µm: with a full-swing clock each latch
  alternates between tracking, where nothing regenerates, and holding, where the hold pair does; the
  symmetric state is left only when a period's regeneration outgrows what the track phase loses. At
  half of each tail (a by-hand ngspice sweep of the kit's devices, schematic: nfet_01v8 L 0.15, 0.65 V of drain, source at 0 V, the load a res_high_po W 1 L 1.9 at 0.3 V) the 8 µm pair's
  gm × R is 2.44 / 2.40 / 2.40 at tt / ss / ff with the load's 997 / 1097 / 903 Ω; the earlier 5 µm
  pair's 1.76 / 1.82 / 1.70 let a strong clock hold the latches symmetric at fast-hot (design
  failures). The extra 6 µm of gate and drain on each latch node leave the speed at ss: it divides at
  3.2 GHz from 0.4 V a side there and at x_ss_hot (`make qdiv-drive FIN=3.2e9 AMPS=0.4`, extracted).
- ckp, ckn: coupled through kit MIM caps into the cell's own clock bias. vb: loaded with gates only
  (two tails, 6 × 10 µm each: 2 × 600 µA).
- Four identical slices (subcircuit qslice): I from the master's mn, Ib from mp, Q from the
  slave's sn, Qb from sp. Each: a 20 fF MIM from the CML node into a self-biased inverter (250 kΩ
  xhigh_po feedback), the duty stage, the delay stage driving the delay bank, pre-driver, driver.
- dly_x[5:0]: bit k drives source and drain of 2^k unit pfet gate caps (W 0.42, L 0.7, body vdd) on
  the delay node of phase x's slice: a bit at vdd inverts their channels (cap on), a bit at 0 leaves
  them depleted (cap off). A higher code delays both edges of phase x alone, so Ib's own timing is
  trimmed too (design review S1). Steps and ranges: table above.
- dty_x[5:0]: the duty stage is a starved inverter: a set bit k adds 2^k unit nfets (W 0.42, L 3.5)
  to its pull-down rail, a clear bit k adds 2^k unit pfets (W 0.42, L 0.6) to its pull-up rail, over
  a base of 18 units in each rail; the delay stage (9 µm) is the duty node's load. A higher code
  raises phase x's duty: its rising edge earlier and its falling edge later. The step grows toward
  both ends of the code (a starved rail's delay goes as 1/conductance).
- Quadrature error (the rule for the trim work; block-interface page, "Quadrature and duty"): the
  worst of the four adjacent rising-edge spacings I→Q, Q→Ib, Ib→Qb and Qb→I against 90°, never the
  I→Q spacing alone. Each phase's delay code moves that phase alone; the rising-edge shift that a
  phase's duty code brings is taken by the delay pass that follows the duty pass (listed: the qtrim
  bench is to show it).
- Budget (architecture, budgets): about 12 mW at tt; divide-by-2 to 2.9 GHz at ss with ≥ 10 % margin
  over 2.56 GHz. The re-cut draws 6.27 mW at tt (quad bench, schematic) and divides by 2 at 2.9 GHz
  at ss from 0.4 V a side, with every duty code at 0 and at 63 too (quad deck by hand, schematic).
  The untrimmed duty moves with the corner (50.6 % ff, 50.8 % tt, 51.4 % ss for phase I at code 32,
  code bench): the trim takes it.
- Sizes cite the kit tables at tt (nfet_01v8 L = 0.15, |VDS| = 0.9 V: 41.6 µA/µm at gm/ID = 8,
  452 µA/µm at VGS = 1.8 V; pfet_01v8 L = 0.15: 150 µA/µm at 1.8 V, so pfets are drawn 2.2..2.7× their
  nfets; cgg 1.3 fF/µm; nfet_01v8 L = 0.5 at 10 µA/µm: VGS 0.8 V; nfet_01v8 L = 1 at VGS 1.8 V,
  |VDS| 0.3 V: 67 µA/µm; pfet: 12.8 µA/µm).
- Devices of several fingers are m parallel fingers of nf = 1: with nf > 1 the kit's models bin by
  the whole W and, at L = 0.15, give a W = 6 µm, nf = 2 nfet an eighth of the current of two W = 3 µm
  fingers (block-interface page, "Multipliers"). Junctions per finger: ad = as = 0.29·W,
  pd = ps = 2·(W + 0.29). Wires: Cw_ at 0.1 fF/µm (met1/met2).

### coil
- Differential mode at 2.5 GHz (equations): L = 2·Lh·(1 + k) = 2 × 1.2 nH × 1.5 = 3.6 nH between lp
  and ln.
- Why 3.6 nH: the tank then needs 1.13 pF differential (2.25 pF a side) at 2.5 GHz, room for the
  5-bit bank, the varactor, the devices and a fixed MOS capacitor; and the coil's parallel
  resistance Rp = Q·ω·L = 10 × 15.7e9 × 3.6e-9 = 565 Ω keeps the differential peak
  (2/π)·Itail·Rp above 1 V in the lowest band with a 3.8 mA tail, where Rp ∝ f² is smallest
  (3.0 nH left band 0 at 0.87 V; run not recorded).
- Q = 10: each half carries R = ω·Lh·(1 + k)/Q = 15.7e9 × 1.8e-9 / 10 = 2.83 Ω, so the differential
  Q is ω·L/(2R) = 10 at 2.5 GHz (it scales with f, as a series R-L does).
- k = 0.5: coupling of the two turns of a two-turn, centre-tapped octagonal coil; the common mode
  sees Lh·(1 − k)/2 = 0.3 nH from the tap.
- C = 80 fF at each end: the coil's capacitance to the substrate shield (about 250 µm across on the
  top metals, its plate capacitance lumped half at each end). An estimate, not extracted.

### hushlane (top level)
- The leaves are instantiated by name and never included in the top level: a deck includes the
  leaves (the sign-off netlist), the coil, the kit's standard cells and the top level. The MASH
  1-1-1 is synthesised logic that the deck co-simulates (d_cosim); it enters at mash_p*/mash_s* and
  each bit reaches the counters through a kit buffer, so a real gate drives every counter input.
- Ports (levels of the block-interface page): ref is driven by the deck through 50 Ω with 100 ps
  edges; hold parks vctrl at vmid (sequencer); band, icp, quad and dty codes are tied as tie cells
  would tie them (icp code 2: 300 µA; quad mid-code 32; dty mid-code 16); mash_clk is the divided
  clock through a kit buffer, clocking the modulator; fb also feeds the lock detector; pck is counted
  by the band search with mc held; lo/hi: vtune below 0.5 V / above 1.2 V.
- Loop sign (block-interface page, "Loop sign"): Kvco < 0, so a late feedback edge must lower
  vtune. The pfd's up (ref leads) therefore drives the pump's dn, and the pfd's dn drives the pump's
  up, with their complements. This crossing lives in the top level alone.
- Wire loads: Cw_* at 0.1 fF per µm of met1/met2, the length estimated from the floorplan
  (oscillator and dividers in the middle, pump and filter beside the oscillator, bias at one end).
