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

## Multi-finger devices (all blocks)
- **`nf` > 1 gave currents off by up to 8 times.** Found while sizing the quadrature divider: an
  nfet_01v8 of W = 6 µm, nf = 2, L = 0.15 carried 35 µA where two W = 3 µm devices carried 260 µA
  (VGS = VDS = 0.9 V, tt), and a W = 6.72 µm, nf = 16 device failed the model's parameter checks. A
  scratch scan of finger widths 0.42 to 7 µm at L = 0.15, 0.25 and 0.5 found two-finger to
  two-device ratios from 0.13 to 2.2, nfets and pfets both. Every kit MOSFET is now written with
  nf = 1 and `m` fingers (W, ad, as, pd, ps per finger), and the blocks' benches were run again.

## Prescaler, counters, retiming (ip/presc.sp, ip/counters.sp, ip/retime.sp)
- **The first prescaler divided by 2 at tt.** Its clock pairs ran at 83 µA/µm with a 0.49 V clock and
  did not steer the whole tail, so the masters kept tracking after the edge and data raced through.
  Clock pairs are now W = 4 µm (50 µA/µm) on 200 µA tails with a larger clock swing.
- **÷5 was lost at ss, 3.19 GHz**: the input buffer's 500 µA gave a 0.45 V clock. Now 700 µA and a
  W = 5 µm input pair.
- **Wrong divisions at the crossing ss transistors with low passives** (2.9 and 3.19 GHz): with a fixed
  tail, resistors 15 % low left 0.41 V of latch swing and FF1's master a weak state. Rebalancing the
  NOR network and a 240 µA tail both failed; loads of 2.75 kΩ and 1.18 kΩ (+15 % swing) mended it.
- **The ss bench stalled in its operating point** (gmin and source stepping failed; the transient's
  own operating point took over 10 minutes for 2 ns). The decks start with `uic` and preset bias nodes.

## Quadrature divider (ip/qdiv.sp)
- **The first duty trim moved 0.1 % a code, ±1.5 % in all**: rail units of L = 0.15 were stronger
  than the signal device and the rail node shared its charge. Now L = 4 units of base 8 on a lightly
  loaded stage; L = 8 lost phase I's edges at code 31 at ss, so L = 4 stays.
- **The tails sat in triode** (0.10 V of VDS) with the clock bias at 1.0 V, so the clock's bias and
  not `vb` set the current. The clock bias is now 3/4 of vdd (0.34 V of VDS at tt, 0.25 V at ss).
- **The bench read a false 3.5° quadrature error at tt** (from 6 ns) and 0.36° at ss (from 13 ns):
  the converters' self-bias settles with τ ≈ 3.5 ns. The bench reads from 21 ns.
- **The bench's case loop ran only the first code change**: a counter kept as a vector vanished with
  each new transient. It is now a variable.
- Open: the duty trim reaches only −3.6/+4.0 % at ff (qdiv bench, schematic) against ±6 %, with a
  step that varies about threefold over the corners; it also moves the rising edge (0.41° a code at
  tt). Listed for the trim work.

## Phase detector, pump, filter (ip/pfd.sp, ip/cp.sp, ip/lf.sp)
- **The kit flip-flops' reset path alone was too slow**: flip-flop reset plus NAND gave 298/437/206 ps
  at tt/ss/ff against the 150 to 300 ps plan. The outputs now end through a gate, with a
  current-starved delay stage; still 302/366/245 ps (pfd_pulse bench, schematic). That starved NAND
  added 145/188/116 ps, and its delay moved with the fixed gates' (×1.30 from tt to ss, against ×1.26
  for the rst_b buffer), so it lengthened ss as much as tt; the flip-flops' own reset was never in the
  pulse, since rst_b gates the outputs. Fixed: a plain NAND whose 0.7 µm pull-down stack sets the
  delay, 214.7/205.5, 266.4/254.6, 170.8/163.0 ps up/dn at tt/ss/ff (pump bench, own row pfd_reset).
  Two swapped stacks in parallel were tried and dropped: the pulse then differed by 10 ps with the
  input that came last (182 against 192 ps at tt).
- **The reset pulse at the slow-cold and fast-hot corners**: the plain-NAND delay gave 313.7 / 303.1 ps
  (up / dn) at ss (1.71 V, −40 °C) and 159.5 / 149.2 ps at ff (1.89 V, 125 °C), against 150 to
  300 ps (pump bench, schematic). Cause: a delay of plain gates, pfet edges above all, spreads about
  2x between those corners (an inverter's rising edge 73.9 / 48.5 ps, kit delay tables), as much as
  the window. Sizing the stack alone could not fit both. Fixed: the delay is an n-diffusion
  resistor in the reset NAND's pull-down into a MOS capacitor (both move against the gates in the
  kit's models), read by an inverter with a low-Vt pfet, and the output gates' reset pull-ups 3x:
  205.4 / 199.0, 230.2 / 221.3, 204.3 / 198.4 ps at tt / ss / ff (pump bench, schematic).
  In an intermediate cut (L = 12 µm, output pull-ups 1.68 µm; own pfd_reset deck, schematic) the
  RC read by a std inverter of 1.68 / 0.84 µm gave 306.1 / 225.5 ps up at ss / ff: on the slow ramp
  at ss its pfet turned on late (116 ps from rst_d at vdd/2 to its output, 53 at ff); a low-Vt pfet
  of 2.5 µm brought it to 264.8 / 228.5 ps.
- **The reset width depended on which input came last**: with the starving device at the bottom of
  the stack, 315 ps when fb came last and a 61 ps runt when ref did. The current source moved to the
  top of the stack (290/282 ps).
- **The starving bias dipped 0.15 V**, coupled through the source's gate capacitance: 0.2 pF MIM on it.
- **The outputs peaked at 1.16 V** into about 28 fF with 0.65/1.3 µm drivers: doubled, skew ±15 ps.
- **A constant −4.1 % up/dn mismatch**: the up source had 30 µm fingers against the replica's 10 µm.
  Both now 10 µm, and the pmos switches' wells tied to their sources (0.32 % worst at tt, cp_match).
- **`hold` drove vctrl to 1.74 V**: with the sinks off the replica amplifier turned the up source fully
  on and latched. A pfet now pulls the up source's gate to vdd in hold.
- **An nfet of W = 0.4 µm** was under the kit's 0.42 µm minimum: resized.

## Bias, window comparator, first-cut monitor (ip/bias.sp, ip/vwin.sp, ip/mon.sp)
- **The bias held at 1 µA at ss, −40 °C**: the start-up device fed current from the pfet gate into
  the nfet gate, and there the pfet gate sat below the nfet gate. It now pulls the pfet gate to ground.
- **vwin's hysteresis collapsed to 0.2 to 0.9 mV at ff, 125 °C**: the loads leaked and the lo pair
  neared the edge of saturation. Loads of L = 2 and lo loads of W = 8 brought back 5 to 7 mV.
- **The monitor's routing loaded each phase by its number of enabled routes** (I 8 ps late), and the
  kit NANDs' weak pull-ups cut each pin's high time by 150 ps. Own inverters and transmission gates
  replaced them.
- **XOR(I,Qb) took the leading phase on pin B**: about −4 % of duty offset within one chop state. Both
  XORs now take the leading phase on pin A.
- **A 22-minute monitor run lost its analog figures**: `meas` takes no `v(a,b)`, and `>` inside `let`
  is read as a redirect. The bench uses `let` differences and `gt`.
- Open: the monitor reads +0.39° (tt), +0.68° (ss), +0.36° (ff) of offset before mismatch
  (mon_first bench, schematic), against 0.7° for offset and leftover duty: in quadrature mode the I
  path has two switches on and Q/Qb one each. Duty mode is not benched yet.

## Top level and loop bench (ip/hushlane.sp, benches/loop.py)
- **Two d_cosim models in one ngspice run crashed** (Verilator with Verilator, or with Icarus). The
  counters' stand-in is built of XSPICE gates; the modulator holds the deck's one d_cosim.
- **A reference held low before the start latched dn** at the first feedback edge, and the pump moved
  vtune from 0.85 to 1.46 V before the start. The finding run drives the reference from fb itself,
  so the pump stays idle.
- **Replaying those edges from a source** gave the detector another DC state, and vtune rose 0.727 →
  0.909 V before the start. The main run also follows fb until 1 ns before the start (start vtune
  0.752 V against a 0.759 V preset, tt).
- **`bypass=1` let the oscillator die away** (swing 1.26 → 0.26 V in 4 ns): option removed.
- **2.5 ps steps were too slow** (677 s for the 30 ns finding run). Now 5 ps: the simulated
  oscillator runs about 0.9 MHz below the fit, about 4 ps of drift a reference cycle, as the
  bench's comments say.
- **The behavioural settling run was too slow** (212k time points a µs). Digital tank nodes and a
  resting quadrature divider brought it to 61k.
- **`wrdata`'s default precision repeated time stamps**, which the measurements refused: `numdgt=12`.
- **The oscillator ran 10 to 14.6 MHz above its fit inside the IP**: the vco bench loaded each tank
  node with 2 × 25 fF, the dividers' budget, while they present 6.7 fF and 16.2 fF. The vco bench now
  loads each node with those two measured inputs.
- **The transistor run's length followed the machine's speed** (40 cycles where they fit in 12
  minutes): a figure chosen by seconds. It is now fixed at 10 reference cycles; the settling run is
  always behavioural, since on transistors it would take about 12 hours a corner.
- **The whole IP's DC operating point does not converge at ss and ff.** In the loop bench's finding
  run at ss, gmin stepping and source stepping both failed and ngspice's pseudo-transient operating
  point had not ended after 20 minutes (ff alike; tt converges through true gmin stepping). The
  divider chain's own benches met the same at ss and start from `uic`, and the bias block did not
  start from `uic` in a scratch run. Three attempts on the ss deck, each failed in the same way:
  (1) node sets from the same circuit's tt operating point (523 nodes); (2) `rshunt = 1e12`, and
  separately `gmin = 1e-10` with 200 gmin and source steps; (3) without the tank's ±0.1 V kick held
  during the operating point. Open: the rows lock, lock_count and lock_sign stand unmet at ss and ff
  with no figure. The bench now stops a run once source stepping has failed and says why, instead of
  waiting on the pseudo-transient. Cause, found at the first loop's review: the TSPC counters' dynamic nodes have no DC
  path with pck high, and the prescaler's DC state drove pck high at ss and ff. Fix: the decks hold
  pck low through the operating point (`.ic v(pck)=0`, not `uic`); the whole IP's operating point then
  converged at ss and ff by dynamic gmin stepping (loop bench, finding runs, schematic).
- **The fit missed the oscillator in the IP by 1.42 MHz at ss.** The fit fed the oscillator's vtune
  from a source through 10 kΩ: the varactor's ripple moved vtune, where in the IP the filter's C3
  holds it. The fit's top level now keeps the filter and vwin on vtune and drives vctrl; the same ss
  point then read 2.44857 GHz against the finding run's 2.44858 GHz (scratch run of the fit point, ss);
  at ff the loop bench read fit_gap_mhz +0.049 (development run, old pump and filter).
- **The stop time came back twice, or as a time step too small.** At ss the finding run's data held
  the stop time twice, which the measurements refused; at ff ngspice ended with "timestep too small"
  at exactly the stop time, on a kit latch's floating node in the idle monitor, with every point up to
  it written. The reader now takes one repeated final row (the last), and a run whose only trouble is
  at the stop time itself is used, with a note; anywhere earlier it still fails.
- **The transistor run timed out at ss** after 28 minutes: with every other bench running, a
  reference cycle took 183 s of wall time. The bench's own time-out was a limit by seconds below the
  configuration's; it is now only a guard against a hung run (80 minutes), and the configuration's
  minutes govern.
- **A division started during the modulator's pre-roll.** The behavioural dividers launched a div edge
  at 2.65 ns, inside the pre-roll's pulse train, whose P and S were taken while the train moved them:
  the word check then failed on its window. Divisions that start before the train's end plus 1 ns are
  not judged.
- **The loop locked at slow-cold with the quadrature divider dead** (ss: 1.71 V, −40 °C, passives
  high; loop bench, whole-IP transistor run, schematic with the drawn divider extracted): count_err 0,
  correction_ok 1 and power 11.1 mW against 22.7 mW at tt, with no edge on i, q, ib or qb. The
  feedback runs through the prescaler, and the run logged no output phase. Fix in the bench: the
  transistor run logs the four phases and counts each one's full-swing rising edges (20 % to 80 % of
  vdd) from the start edge to the end against half the oscillator's, and their order I, Q, Ib, Qb at
  90 ± 45° apart; a dead, wrong-rate or misordered phase counts in count_err. `signoff sim
  signoff/hushlane.toml loop` at commit 3816da8: ss now reads count_err 516 (0 edges on each phase
  against 129), tt reads 0 (129, 128, 128, 129 edges against 128.5; worst spacing 0.63° from 90°).
  The divider's own failure at slow-cold is the crossings note below; it is not mended here.

## Pump and filter, second cut (ip/cp.sp, ip/lf.sp)
- **Pump capacitors 100 times too large**: the sides were not sized from the kit's MIM formula
  (220..312 µm for 1..2 pF). Now from C = 2.0 fF/µm² × (W + 0.15)(L + 0.15), plates of at most 30 µm.
- **No up current after hold** (old pump, tt, cp_hold's release case by hand): hold switched the sources
  off and the replica amplifier slewed back, more than 4.7 µs. The pump now runs through hold with the
  idle branch joined to vctrl, so nothing restarts when hold falls.
- **Park slew-limited** (old pump, tt): vctrl reached only 0.718 V at 5.9 µs from 0 V. A follower that
  acts only in hold now parks it (0.55 µs at tt, cp_hold).
- **The park follower's switch left nodes floating out of hold**: at ff every DC point of cp_match
  needed gmin stepping (3.5 minutes instead of 15 s). The switch moved between pair and tail, and a
  pfet pulls the pair's sources to vdd out of hold.
- **The first filter ignored the pins' capacitance** (0.30 pF on vctrl, 0.15 pF on vtune): the margin at
  the highest gain with ss passives fell to 57.3°. The pins are now in the design.
- **The release measurement passed a dead pump**: a current ending at 0 read as "within 3 % of its
  final value". Its own test caught it; a final current below 10 µA now counts the whole window.
- **The replica loop lost vctrl 1.25 V at slow and cold on the bias block's current** (cp_step, ss,
  schematic: nrep stayed at 1.226 V and did not follow the step, settle_ns 1e6; 13.7 µA into ib). The
  up source ran at 1 µA/µm and needed |Vgs| ≈ 1.26 V at 1.71 V and −40 °C, so vbp had to reach 0.45 V,
  while A2's nfet pair, its tail node at vctrl − Vgs ≈ 0.42 V, cannot pull its output that low; the ib
  diode (20 µm) also left the ib pin at 0.466 V, below the 0.5 V the bias block's sinking mirror needs.
  Fix: the up source and its replica twice as wide (0.5 µA/µm: vbp 0.50 V at ss, hand op), and the ib
  diode and its copies twice as wide (ib pin 0.509 V at ss, cp_match). Tried and not kept (ss, vctrl
  1.25 V, hand op or hand cp_step deck, schematic): the source three times as wide (212 ns, slower
  than twice's 187 ns: more gate on vbp); A2's nfet pair four times as wide or of the low-threshold
  nfet (a lower Vgs raises the tail node: 18 mV and 13 mV left under vbp, nrep 5 and 15 mV short); the
  up switches twice as wide (np 0.1 V lower, vbp unchanged: the source was already saturated); the
  source and replica of the low-threshold pfet (the hand op at vctrl 1.30 V put nrep 94 mV above
  vctrl, a state not understood and not pursued). After the fix cp_step settles in 132 / 188 / 108 ns
  at tt / ss / ff (signoff sim, schematic).

## Logic (rtl/)
- **The search's count window was one reference cycle long** (145 for 144), found by reading the
  timing before any run; the count state's timer starts at 142.
- **The bench's reference clock left the model's time grid**: each case started its clock where the
  previous one ended, window ends drifted onto fb edges and a case lost lock. The clock now starts on a
  multiple of 10 ns, the model's t = 0.
- **A forced slip went unseen on the pin**: its extra fb edge landed within 2 ns of a regular one and
  merged into one pulse. The slip is made 3 ns into a cycle and fb's pulse is 1 ns.
- **Holding the modulator in reset was not enough for the search** (S2): at integer word 25 it gives
  S = 1. A P/S mux (rtl/hl_psmux.sv) gives the counters P = 6, S = 0 while the search runs; the loop
  decks' d_cosim model carries it too.
- **lock_time.py could not find the model when run as a script**: cocotb's runner builds the
  simulator's path from the caller's; the runner now adds the project root.

- **The logic missed set-up by 4.09 ns at the flow's slow corner** (flow bench, routed, kit ss
  1.60 V 100 °C, 5 % derate): the band search's target count, a 40-bit product of the register words,
  and the Decide comparison sat in one reference cycle (32 endpoints); the lock detector decoded the
  fb count's Gray word and compared it in the half cycle after its falling-edge sample (−2.10 ns); the
  modulator formed N = I + y and clamped it after its y flop, into the counters' one-division budget
  (−0.36 ns). Fixed in the RTL: the target registered (static words; a write lands a cycle later),
  and the Gray word taken again on the rising edge before the decode (the window's count is read a
  cycle later); the logic bench passes (93 checks) and still catches the planted rising-edge window
  (20 failures on a patched copy). P and S from flops loaded with N of y_d (bit-exact with the Python
  reference, tests/test_mash.py) moved the miss inside the modulator, −1.014 ns from c2_q to s_q at
  the slow corner (flow bench, routed), and were taken back out. Mended by a whole stage: N formed
  and split from y's flop, then P and S registered (latency 5 to 6 modulator clocks, the Python
  reference, its tests, the planted bugs' context and the benches' pre-roll of 25 moved with it):
  setup +0.0653 ns at the slow view (`make flow` by hand at commit e4a3593, routed); the worst path is
  now the search's raw cg1 bit through the clock tree to its synchroniser.
- **The flow's extraction did not read back a clock net named with brackets**: with the pck count
  arriving on a bus cg_i[1:0], the cg1 clock tree's nets were timed without parasitics (138 warnings).
  The flow's wrapper has scalar ports and the bench fails on any such warning.
- **Ripple adders too slow in the modulator** at the flow's slow corner (−2.67 ns on its 7.143 ns):
  the flow now maps adders to parallel-prefix ones.

## Planted fault (tests/faults/vco_bank_msb.patch)
- **The fault's patch no longer applied** in the clean-clone CI run (sign-off: "1 out of 1 hunk
  FAILED"): the oscillator had been rewritten with one-finger devices after the patch was made. The
  patch is now made against the current file; on a patched copy the vco bench at tt reads
  overlap_pct −100 (band 16 folds below band 15) with fmin 2.431 and fmax 2.698 GHz (schematic).

## Oscillator, second cut (ip/vco.sp)
- **A MIM fixed capacitor moved the band plan with the cap corners** (−5 % at ss, +6 % at ff; fmin at ff
  2.467 GHz, over the 2.44 GHz row). The fixed capacitance is now a thick-oxide pfet capacitor: the plan
  moves under 1 %.
- **Swing at ss, band 0, was 0.446..0.462 V a side**: 6 µm switch fingers and a 4.1 mA tail give 0.519 V.
- **A 1 MΩ varactor gate bias took 0.7 µs to settle**, so point runs sat 0.07..0.1 V off the bias
  (2..3 MHz). Now 10 kΩ and a stiffer bias string.
- **A 2 MΩ tail filter dropped 2.8 mV of the tail gates' oxide leakage** (1.4 nA at ff): after `fast`
  fell the frequency was 1.7..1.9 MHz from its settled value, more than ⅛ band. Now 500 kΩ with MIM.
- **Start-up not done when `fast` fell** at ss (29 pF of filter, narrow bypass): 14.5 pF, bypass five
  times wider, `fast` high for 0.5 µs.
- **The power-up run wrote every node at every step** (about 400 MB): its stress is now reduced to one
  maximum per device pair inside ngspice.

## Dividers, second cut (ip/presc.sp, ip/counters.sp)
- **A still tank let the prescaler run by itself** at ss and ff (pck period 0.76 ns at ss) once its
  converter rested low: input offsets of 58..180 mV only slowed it, and cross-coupled pairs of 100 or
  150 µA were too weak. A 250 µA pair latches the clock buffer at rest.
- **The converter's coupling kept a latch's rest state for about 100 ns** (500 kΩ, 28 ns): pck's delay
  drifted 283 → 405 ps. Now 70 kΩ (4 ns).
- **Decks started from `uic` read a ÷4 ratio of 3.983** at ss: the coupling caps started uncharged and
  kicked the converter's gates 1.4 V high. The decks start from the still-tank operating point.
- **mc at S = 0 reached 6.40 mV at ss** after the prescaler's change: the counters' mc pull-down went
  from W = 1 to 2 (3.26 mV).

## Loop model and jitter estimate (model/, benches/model.py)
- **The oscillator table read low at its first point** (14 MHz at tt): the first vtune level was counted
  while the amplitude still settled; the first level is now 10 ns long.
- **vwin's thresholds by DC sweep gave three crossings within 10 mV** (positive feedback): slow ramps up
  and down, the threshold the mean of the two.
- **Kvco was read too coarsely at the window's low end** (points 0.25 V apart: bandwidth 0.35 MHz at tt,
  0.50 MHz with 0.15 V): 11 points, 0.05 V apart over 0.45..0.6 V.
- **A fast step of vtune was mis-integrated** (a known-answer test read 364.6 ps for 360): each step
  uses the exact mean vtune from the filter's integral.
- **`benches/model.py` shadowed the `model` package** when run as a script, and later inside the logic
  bench's simulator when a test suite had put `benches/` first on the path: the package's root is put
  first at each run.
- **With the 1.3 MHz tail filter the oscillator estimated −97 dBc/Hz at 1 MHz and 2.8 ps** of jitter
  (noise runs of the first oscillator, estimate): the bias core's noise, mirrored 37 times into the tail,
  through −12 MHz/mA of pushing. The 15 kHz filter brought −122 dBc/Hz.
- **The noise decks wrote the integrated noise instead of the spectra** (`wrdata` after `noise`):
  `setplot noise1` after each analysis.
- **A probe kick was 20 aC, not 10 fC**: the peak current is now 2q/width, and the kicks alternate in
  sign so that a scatter check catches a kick that is not linear.
- **The loop bench's main run started from another operating point than its finding run** at tt with the
  new dividers (start error 2029 ps, not 400: the first feedback edge 4 oscillator cycles later). The
  dividers' latches leave the operating point not unique, and the two decks differed in the reference's
  source. Both runs are now one deck up to the hand-over.
- **The settling run's stand-in counters swallowed one pck cycle early** (CI rehearsal at tt: the settling
  run and the model disagreed by 39.5 %, the model undershooting to −84 ps against −12 ps). The
  transistor counters divide the pck cycle after the load edge by 4 and swallow in the S cycles after it
  (loop bench, tt, transistor run: pck segments 4, 5 × S, 4 …); the stand-in raised mc on the load edge
  itself, so the division's first segment was 5 whenever S ≠ 0 and fb, div retimed on the next pck edge,
  came one oscillator cycle later in three divisions of four (the pattern 23, 25, 24, 26). The loop
  answered that pattern's mean with a baseline 100 ps off. The stand-in's mc now follows the present
  swallow count (segments 4, 5 × S, 4 … in a by-hand settling run at ff).
- **At ff the settling run's modulator clock count was off by one** (settle_word_err 319 of 320): the
  stand-in tank toggled from time 0, so the behavioural dividers launched a division at 2.5..2.8 ns, inside
  the pre-roll train, and the XOR of the train and the divided clock glitched. The stand-in tank now
  stays still until the train has ended (`beh_start`), as the transistor tank takes nanoseconds to start
  from its kick (by-hand settling run at ff: first division at 5.3 ns, word_err 0 of 41 divisions).

## Quadrature divider re-cut (ip/qdiv.sp, benches/qdiv.sp)
- **The six-bit duty trim was too weak** with the first cut's rails (units of L 8, a base of 16):
  0.09 % a code at tt, −3.6/+4.9 % in all (code bench, schematic): strong rails against a duty node of
  about 20 fF. The delay stage grew to 9 µm, the duty node's load.
- **Sweeps read false non-monotonic steps** (−2.1 %) while static runs were monotonic: rail units of
  L 16 settled with τ ≈ 4.5 ns after a code change (the rail's resistance times the units' gate
  capacitance goes as L²). Rails of L 3.5 (n) and L 0.6 (p) now settle within two periods at ss, and
  the bench reads the third period after each change.
- **The duty at code 32 read 53.6 % at ss** with pull-up units of L 0.8, over the 3 % row; L 0.6
  gives 51.4 %.
- **Delay steps came out quantised to 0.045°**: a measured time keeps about seven digits, 0.1 ps at
  100 ns. High times and the I→Q time are measured as trig/targ differences.
- **The code bench's last window wrapped** to code 0 before code 63's falling edge: each window's
  third period is read.
- **The noise bench's slope measure failed** (a vector named `sin` is an ngspice function), and noise
  referred through the coupling cap meant nothing at low frequency: node b's own noise over b's slope.

## Quadrature divider layout (layout/qdiv.py)
- **Heavy wiring on the first floorplan**: signal nodes carried 40–74 fF (the delay node 74 fF, the duty
  node 51 fF) and mn–mp coupled 12 fF (extraction of the drawn divider). Rows were drawn from one edge
  and every met2 trunk ran the block's height 0.3 µm apart. Rows now sit against their trunks, trunks
  span only their own rows, signal trunks at a 1.0 µm pitch, latch rows reordered, the clock network
  above the latches: signal nodes 6–11 fF.
- **Starved rails at 85–95 fF**: long units drawn as fingers each added about L of rail. Long units are
  now vertical channels under one gate: vn 85 → 32 fF.
- **1.1–1.4° of skew at tt, ss, ff** on the extraction (first-cut slice sizes), with the four node caps
  balanced: the latch nodes coupled unequally into vb, the tails' gate (mn 2.8, mp 1.9, sn 0.45,
  sp 2.4 fF). vb is now outermost in the strap band and in the latch's trunk order, with a supply strap
  on each side of every node strap: 0.31° at tt.
- **LVS refused the schematic's estimated wire loads** (47 ideal capacitors): a drawn block's schematic
  holds none; its wiring comes from the extraction.
- **The loop bench failed at ss in the CI rehearsal** ("model: band 16 does not reach 2.450000 GHz
  inside (0.4, 1.3) V"): the model's oscillator, simulated alone with the dividers' small-signal load,
  runs about 10 MHz above the oscillator as it sits in the IP at ss, so the fit's band 16 (1.020 V)
  needs more than 1.3 V in the model (a by-hand ss run before had found its lock vtune on the window's
  edge, 1.3000 V). The model now starts at its own lock point near the fit's: of the fit's band and two
  neighbours each side, the one whose lock vtune lies nearest the fit's (band 15, 0.811 V at ss; the
  comparison redone by hand on the rehearsal's ss runs: agree 1.68 %, settling run 11.2 %).
- **The model bench's jitter step failed at ss in the CI rehearsal** ("ISF: a gap of 0.25 cycle between
  kicks' phases"): the kicks are 12.382 cycles apart at the frequency the model's table gives, and the
  noise deck's oscillator ran 10 MHz (0.4 %) lower, enough for the kicks' phases to bunch. When they
  do, both oscillator runs are now made once more at the frequency the plain run measured (by hand on
  the rehearsal's ss parameters: f0 2.4399 GHz, scatter about the fitted ISF 0.8 %, 183 s).
- **The extraction ran the whole IP about 2.5 times slower than the schematic**: one fit point of the
  loop bench at tt took over 600 s (its time-out) against 220 s on the schematic, both run at once on
  a loaded machine. Magic extracts each finger of a device drawn as m fingers as an instance of its own
  (1,072 transistor instances against the schematic's 134 with m), and ngspice evaluates each one.
  `make extract` now merges the parallel fingers into one instance with m (tools/merge_parallel.py:
  same gate, bulk, model, w and l between the same two nets, diffusion areas and perimeters kept as
  their sum), and both configurations simulate that netlist, which signoff matches to the schematic:
  the fit point took 226 s, and the quad bench at tt 2 min against 18 before, with the same figures
  (skew 0.3105°, duty 0.9675 %, 7.17 mW).
- **The duty trim is two to three times too strong on the extraction, and not monotonic at ss**
  (`make qdiv-codes` on the extraction, phase I, commit 7097440): duty ranges −20.7/+19.1 % at tt and
  −12.4/+14.5 % at ff against −10.9/+13.0 and −6.5/+8.6 % on the schematic; at ss codes 0..7 all give
  6.9 % and codes 62 and 63 stop the phase. Cause: the rails vn / vp carry 31.5 / 45.0 fF of wiring and
  the delay node 41.3 fF on the extraction (0.5 fF estimated on the rails before), which slow the duty
  stage's edges, so each rail unit moves them further, and at ss the weakest rail no longer completes
  an edge within the half period. The delay trim kept its steps within 5 %. Fix: the duty rails'
  always-on base grows from 18 to 30 units a rail, sized on the extraction (attempts, each on its own
  extraction, reduced code bench at ff: base 48 gave −3.4/+3.7 %, too weak; base 30 with longer duty
  units −7.3/+8.2 %; base 30 with smaller duty signal devices −6.0/+6.9 %; base 18 of shorter units left
  ss codes 0 and 1 stuck). With base 30: −9.97/+9.88 % at tt, −20.22/+15.49 % at ss, −6.54/+7.37 % at ff,
  monotonic with no missing code everywhere (make qdiv-codes, extracted). The schematic, with no rail
  wiring, now trims only −3.0/+3.7 % at ff (listed: qdiv-duty-schematic).
- **The delay range at ff shrinks as the duty base grows**: its top end is +6.00 / +5.83 / +5.66° at base
  18 / 30 / 48 (make qdiv-codes, extracted), as the stronger rails load the delay node differently;
  the duty part's levers won back at most 0.03°. The delay bank's unit is to grow about 3 % (listed:
  qdiv-dly-range-ff).

## Quadrature divider at slow and cold (ip/qdiv.sp, layout/qdiv.py)
- **No slice switched at ss (1.71 V, −40 °C, passives high)**: the first stage was a self-biased
  inverter of regular-Vt devices whose thresholds add up to about vdd there; self-biased, the pair
  sat at 5.7 µA with gm 0.21 mS (kit sweep of the pair, ss; 62 µA and 1.05 mS with the low-Vt pair
  drawn now). Fix: low-Vt first stage and duty-stage signal pair (nfet_01v8_lvt, pfet_01v8_lvt at
  L 0.35, the lvt p's shortest bin, n : p as before), drawn under lvtn. First stage's gm/(2πC) at
  ss, 0.4 V a side: 3.98 GHz, 3.1 × the 1.28 GHz output (make qdiv-gm CORNER=ss, extracted).
- **With the low-Vt stages alone the duty at code 32 spread from +3.55 % at ss to −5.53 % at ff**
  (quad, extracted, fed by the bias block and the oscillator; the schematic was 1.22 / 1.35 / 1.93 %
  off at ss / tt / ff, ss in band 18, tt and ff in band 20). Read stage by stage (each node's duty at its own mid-level), the duty stage gave
  +4.2 % at ss and −1.3 % at ff, and the regular pre-driver, which trips at 45 % of vdd at ss and
  52 % at ff, +3.7 % at ss on the delay node's slow edges. Cause: the pull-up rail's short units
  (L 0.6) kept their drive at 125 °C while the pull-down's L 3.5 units lost theirs. Attempts, each a
  by-hand quad run at ss / ff on the extraction with its netlist edited: regular-Vt duty nfet
  −9.04 / −13.15 %; that and 60 pull-down base units −2.79 / −8.89 %; a 1 µm low-Vt duty nfet, no
  output edge; low-Vt pull-up units −0.32 / −7.36 %; regular duty nfet with 10 pull-up base units
  −1.15 / −9.96 %; the rails' wiring capacitance removed +3.34 / −5.42 % (not the cause); pull-down
  units of L 1.0 +9.04 / +1.07 %; a low-Vt pre-driver (p = 3 × n, trips at 50.2..50.8 % of vdd at
  every corner) +2.32 / −4.28 %; that with pull-up units W 2.1 L 3 (W/L kept) −2.15 / −4.14 %, and
  with 42 pull-down base units −0.53 / −2.51 %. Fix, drawn and extracted: low-Vt pre-driver, pull-up
  units W 1.05 L 1.5 (after a 16-code step at ss the duty still drifted 0.18 % over the 5 ns after
  the third period with L 3, 0.08 % with L 1.5), 50 pull-down base units: 51.54 / 48.99 / 48.74 % at ss / tt / ff (quad deck by hand on the
  extraction, as signoff runs it). The code bench now reads each code in the fourth of five periods.
- **The code bench's transients stopped at the 245,351st row** (ngspice: "tran simulation(s)
  aborted", at ss and at tt alike, with every node saved and with five): windows of five periods
  (281 ns) in 1 ps steps. In steps of at most 2 ps both sweeps run whole (make qdiv-codes, ss and tt).
- **At 0.4 V a side the latches do not divide at ff** (1.89 V, 125 °C, passives low; make qdiv-gm
  CORNER=ff, extracted, an ideal 2.56 GHz sine): the latch nodes swing ±0.09 V and no phase toggles;
  0.5 V fails too, 0.6 V divides (2.44 GHz at 0.4 V fails as well). The bias block gives 156 µA there,
  so each tail carries about 940 µA by the mirror ratio. ss and tt divide at 0.4 V. In the quad bench
  the oscillator gives 0.90 V a side at ff and the rows are met. Mended by the hold pair of the
  section "Quadrature divider from the IP's power-up at fast-hot".

## Sign-off runs on a loaded machine
- **CI failed in spec on commit 93329aa with every row met** (CI log's tail: faults 3 of 3 caught,
  SIGNOFF FAIL in spec). A CI rehearsal of the same commit on a clean clone showed the cause: the
  `cp_match` deck's runs at tt, ss and ff all stopped at their 5-minute time-out. Its 91-point DC sweep
  of six pumps takes 11 s in plain ngspice but 131 s under signoff's HSPICE-compatible reading
  (ngbehavior=hsa), where every point falls back to gmin stepping, and over 5 minutes when signoff runs
  eight benches at once on a shared machine. Each bench's `minutes` is now about three times its time on
  a quiet machine (cp decks 20, vco 60, model 75, logic 30, loop 100), and the benches' own per-run
  time-outs leave the same room (a fit point 20 minutes, an oscillator point 20). CI now prints each
  configuration's misses last (tools/ci_summary.py, from report.json), since only the log's tail may
  be read.
- **CI time near its limit**: that failed CI ran 6,018 s. The loop bench measured the whole model's
  parameters beside its transistor run, 32 oscillator bands and two power-up runs (about 22 minutes of
  two ngspice at each corner), where its model run from lock needs five bands and no power-up. It now
  measures only the fit's band and two each side (plus the three the dividers' drive needs), with no
  power-up: 107 s at tt by hand (Params marks the rest unmeasured, and using them raises). The CI
  rehearsal at commit 7d2ebe4 then ran 5,916 s (spec 4,090 s, faults 1,701 s) and ended green. In it
  the loop's ff run started 22 minutes late: signoff runs as many benches at once as the machine has
  cores, in the order of the locked rows, and the oscillator's and the model's six runs with the
  loop's first two corners filled the eight slots. The Makefile now gives signoff one run more than
  the machine's cores (`-j`), so all three loop runs start at once (not yet run whole in CI).
- **Faults took 28 minutes of CI**: a `[[fault]]` reruns its row at every corner, and two were aimed at
  rows of 20-minute benches (vco_bank_msb at vco_overlap, cp_r0_long at bandwidth from the model
  bench). They now fail own rows of short benches: vco_msb_overlap (bands 15 and 16 alone, 3 minutes a
  corner; −100 % at tt on the patched copy) and cp_icp_r1 (Icp × R1 from cp_match; 1.81 V at tt on the
  patched copy against 3.0 .. 4.0 V).
- **The flow stopped at once in the CI rehearsal** (at commit 4f98cf1) while it ran whole by hand: under
  `make test` (-j3 with a job server) the flow's own make inherited MAKEFLAGS, ran its steps side by
  side and stopped with no rule for 2_1_floorplan.sdc. The bench now starts the flow's make without a
  calling make's flags (tests/test_flow.py holds it with a stand-in flow that fails on them).
- **Flow bench 29 .. 38.5 minutes** on two shared cores: pin access runs twice (about 4.5 minutes each),
  detailed routing about 21 minutes and timing repair after global routing about 7 minutes on paths
  it could not fix (listed: flow-time).

## Monitor, second cut (ip/mon.sp, benches/qmon.py)
- **The selected phase was read early**: with one route inverter, loaded by its pin node only while its
  route was on, the selected phase (two routes on) ran 0.65 .. 1.1 ps ahead of its lead and lag
  phases: +0.38° in both chop states at tt. Fixed: two inverters a route, the first small and always
  lightly loaded (0.003°, qmon, tt, no mismatch).
- **Slow pin nodes**: 0.84 µm pfets in the switches and small route inverters made a pin node rise in
  about 300 ps. Route inverters 0.84 / 2.0 µm and switch pfets 2.0 µm.
- **The strobe was upside down**: an extra inverter before the strobe's RC made the latch evaluate
  during auto-zero. Removed.
- **vref too low** (0.68 .. 0.79 V): the latch did not resolve within 1 ns. A stronger pfet, about 1.17 V.
- **A one-sided input switch** put 5.6 mV of charge on b2 alone: both inputs now switch, crossed during
  auto-zero (1.19 mV).
- **Mismatch defeats the sign** (open): with mismatch sign_ok is 0 in every finished sample at tt, ss
  and ff, the combined offset up to 3.78 / 5.95 / 2.77°. The offsets fit a delay in each phase's own
  path (about 3 ps σ), before the chop point, which chopping at the XOR inputs cannot reach; larger
  devices would need far more area than the input load allows. Next: chop at the monitor's inputs,
  rotating which input buffer serves which phase (listed: monitor_sign, mon-offset).
- **The comparator's offset at ss without mismatch** lay beyond the bench's 8 mV span on the second cut
  (cause not found); on the third cut, with three settling periods a block, it reads 1.44 mV there (qmon).

## Monitor, third cut (ip/mon.sp, benches/qmon.py)
- **Chopping at the XOR inputs left each phase's own path**: summed over the two chop states the
  pins, XORs, averages and comparator cancel, but each phase's input inverter and the eight routes
  used stay (2.06 .. 5.95° combined with mismatch). Fix: the phases rotated over four input lanes by a
  second chop bit (rot, r = chop + 2 rot), which shares every lane and route between the selected
  phase, its lead and its lag; left: the crossbar's own switches (0.035 .. 0.546°, listed).
- **nfet-only pass switches** (lvt, 3.36 µm): a high lane reached 1.17 V only, the lane inverter's
  output fell to 0.45 V and no edge reached the XORs (gain 0.34 mV a degree; qmon tt, no mismatch);
  with a restorer the pair sweep still gave 1.4 to 3.2 ps σ on rising edges. Transmission gates.
- **A lane inverter of 0.42 / 1.0 µm did not swing at ss**: the phases reach 1.44 V of 1.71 at the
  pins under the crossbar's load and the inverter's output swung 0.6 to 1.73 V; the first ss run
  read 5 to 403°. 0.84 / 2.0 µm.
- **The bench's −1° window held the last +1° edge**: a source edge takes 1.16 periods to reach the
  XORs at tt; the −1° window now comes two periods after the switch.
- **The drivers' mismatch fed the wrong errors** (the "+1°" cases got −0.06 .. +2.21° at the pins in
  one tt sample): a short drivers' run measures each driver's rising and falling skew and the
  sources are corrected for it; 0.14 .. 0.43° of spread is left (fed_spread_deg).
- **Two settling periods a block were not enough at ss** (gains 2.7 to 40.6 mV a degree without
  mismatch, sel 1's null 2.47°): three; ss then reads 0.030° with all 32 decisions right. The tt and
  ff mismatch runs were made with two (0.004° apart at tt without mismatch).

## Trim bench (benches/qtrim.py)
- **The first-cut monitor made the trim diverge** (6 to 17° after trim): it read I against Q on every
  quadrature selection and compared duty with a constant, against the engine's meaning. The second cut.
- **Steps not settled at ss**: after an 8-code duty step the edges still moved about 1° a period after
  1.6 ns; six periods a duty step (4.8 ns), and 3.2 ns for the one-code steps.
- **A threshold ramp does not fit the auto-zeroed comparator** (about 5 ns a decision): a polarity run
  instead; the comparator's own offset is left to chop (qmon holds it).
- **Monitor states too short**: 0.4 ns after a selection change the state means were off by up to 1 V;
  2.0 ns of settling.
- **An ngspice error under signoff's reading at the operating point** ("out of range" in an idle
  monitor's poly resistor): a .nodeset of the monitor's averages cured it; the loop bench's transistor
  run seeds them alike.
- **The duty trim landed 2.2 % low** (second cut, thresholds from ideal edges): the monitor's duty null read
  low in both chop states, from each phase's own path before the chop point. A plain deck of the second cut (tt,
  no mismatch, sel 4, the qmon bench's kit-inverter drivers into 50 fF; by hand, schematic) found the
  cause: the driver's edges are unequal (20..80 % rise 150 ps, fall 65 ps), and the monitor's input
  inverter answers the slow rise 16 ps later than the fall (80 against 64 ps), so the phase it passes on
  is 2.05 % shorter than at vdd/2 (46.46 % at the pin, 44.26 % at the pin node), and the combined
  reading said 45.05 %. Its switching point is not the cause (0.882 V at tt); a lightly loaded first
  stage centred at 0.90 V moved the reading the wrong way (−1.58 %): any gate's delay follows the
  input's slope. The bench's thresholds, then taken with ideal 30 ps edges, did not see it (the next
  note).
- **Thresholds from ideal edges put the trimmed duty 2.26 % off** (tt nominal): the monitor's reading
  depends on the edges it is fed. The thresholds are now measured in the divider run on its own phases
  (two passes of the 32 states at two sets of codes): 0.499 % at tt nominal (third-cut monitor).
- **A sample overran the bench's 20-minute limit** with two monitor passes and four states (1412 s at
  nominal, one ngspice at a time): 60 minutes (listed: qtrim-time).
- **States after a change of sel settle slowly**: 0.8 ns more for them; two one-period means half a
  period apart then agree within 0.016° and 0.04 %.
- **The monitor's load moves the phases between its rotations** (up to 0.145° at nominal, 0.243° in
  one sample): each state is read from its selection's idle rotation, as the fit holds it.

## Crossings (make crossings)
Earlier corners' crossings (the first cuts, the oscillator's tail fixed by the bias):
- **The drawn divider stops at slow and cold** (ss, 1.71 V, −40 °C, passives high; quad, extracted):
  the latches toggle (±0.60 V) but every slice's output stays at vdd: the extraction's wiring loads the
  first, self-biased stage, and the later stages' trip points, which are not self-biased, drift there.
  The schematic divides. That crossing is now the locked ss, where the divider's converter was re-cut
  (design review R37).
- **The tank's swing and the oscillator's stress followed the bias**: the constant-gm tail current moves
  −34 .. +62 % over the crossings, so the swing fell to 0.385 V a side (ff, −40 °C, passives high)
  and the stress reached 2.288 V (ss, 125 °C, 1.89 V, passives low). The amplitude loop is the fix: at
  the present crossings the end bands' stress is 1.728 .. 1.910 V (vco_ends, datasheet "Crossings").
- **The first-cut monitor's comparator gave a wrong sign at slow and cold** (dec 1 for −2° with the
  averages 24 mV apart, plain deck). The third cut reads the sign at the four present crossings
  (qmon, no mismatch).

Present corners' crossings (the oscillator with its amplitude loop):
- **The end bands were first measured from the still tank.** crossings/vco_ends.py took each point
  from the vco bench's simulate_point, which presets the measure run with whatever nets of its
  90 ns settle run are quiet (under 10 mV over the last 10 ns). At x_ss_plow and x_ff_hot the
  tail's gate still moved 12 to 13 mV there, so it was left to the measure run's operating point, the
  still tank's full tail current: band 31 at vtune 0.4 V read 1.26 V a side and 2.62 V of stress at
  x_ff_hot, and bands 30 and 31 at x_ss_plow fell to 1 mV a side, where the settle runs had ended near
  0.63 V. Fix: the settle runs through benches/settled.py, which fails a point whose tail gate is not
  preset (every end band at x_ss_plow, bands 30 and 31 at x_ff_hot then failed), and a settle run of
  300 ns at the crossings (a 600 ns run by hand at x_ss_plow, band 31, vtune 1.3 V came down from
  1.47 V a side and settled by about 175 ns). Even where 90 ns passed the quiet test it was short: at
  x_ss_hot band 30 read 0.665 V a side and 10 MHz low against 0.579 V after 300 ns. The vco bench's own
  settle run has been 300 ns since (the settled vco bench, below).
- **The model bench stopped at its power-up at x_ss_hot.** benches/vco.py's power-up holds `fast`
  high for 500 ns, then judges the frequency 200 ns later against the settled point: at x_ss_hot it
  ended 6.4 MHz off (5.1 MHz with points settled for 300 ns) against 1/8 band spacing, 1.57 MHz, and
  the bench failed before its loop figures. The sequencer holds `fast` for 300 reference cycles
  (3 µs). Fix for the crossings: crossings/model_settle.py runs the model bench with the power-up's
  fast at 3 µs and the settle runs at 300 ns (the vco bench's own fast is 2 µs since, below).
- **The power-up run then aborted at x_ss_hot** ("tran simulation(s) aborted" in the vco bench's
  power-up deck, band 16, vtune 0.8 V, fast 3 µs, steps of at most 2.5 ps as the vco bench then
  wrote it; model bench through crossings/model_settle.py, on the oscillator before its fixed
  capacitance was MIM). Its ngspice log was overwritten by the next crossing's run before it was
  read; the deck written again by that commit's bench (fc9ab3f) on that oscillator, with x_ss_hot's
  header and the other cells of the present run, gave "Timestep too small; time = 3.001e-06 ...
  trouble with node vfast#branch" (scratch run): the run stopped at the corner where `fast`'s ideal
  1 ns falling edge ends, at the 2.5 ps step. With the present oscillator and the present vco bench
  (its power-up at steps of at most 20 ps) the run at x_ss_hot ran through that edge to its end and
  settled within 1/8 band spacing in 1.12 µs (model bench at x_ss_hot, the crossings' run of the
  present oscillator), as did the power-up at the other three crossings, so nothing was changed for
  it; a smoother `fast` edge in the power-up deck is the mend should it recur.
- **The model bench fails its jitter at x_ff_cold.** With the present oscillator the bench printed
  bw_mhz, peaking_db and lock_time_us, then stopped in its oscillator noise: `.noise` at the frozen
  points of band 2 gives the channel thermal source (`.id`) of the eight bank switches that are on
  (XSN0/XSP0, XSN2..4/XSP2..4) as NaN. Cause: the kit's thermal noise model (BSIM4 tnoimod = 1) gives
  a fully-on nfet_01v8 at ff, −40 °C, gate at 1.89 V and no drain-source voltage (the bank's switches
  carry no DC current) a negative density; ngspice prints its square root as NaN. The device totals
  that ngspice prints imply −12 % of each switch's other sources (first frozen point; scratch run of
  that point's deck). Not the held plate bias: with each plate-bias net held at the settle run's
  1e-8 V instead of its rounded 0.000000 V, and with one of them at 1 mV, the sources stay NaN
  (scratch runs). The
  bench rightly stops, since a source left out would make the jitter a lower bound; those eight
  switches' other sources add up to 0.12 % of the output density at f0 there. Not mended: the channel's
  equilibrium noise (4kT·gds at no drain-source voltage) through its own transfer to the tank is the
  way (listed: crossing-model-jitter).
- **The amplitude loop's level moves with the crossing**: half the peak-to-peak a side 0.570 V at
  x_ss_hot to 0.689 V at x_ff_cold (vco_ends, settled), against 0.60 .. 0.65 V; the swing rows miss at
  three crossings. On the present oscillator (fixed capacitance MIM) the level is the same (0.567 ..
  0.691 V) and the peaks split less: the rows miss at two crossings, 0.545 V at x_ss_hot and 0.725 V
  at x_ff_cold (vco_ends, the present oscillator's crossing runs). Not mended (listed:
  crossing-vco-swing).
- **The drawn divider's duty at fast and cold** is 3.61 % (all four phases at 46.4 %) against 3 %,
  with the tank's larger swing there; 3.64 % on the present oscillator (quad at x_ff_cold). Not
  mended (listed: crossing-qdiv-duty).

## Corners that cancelled the bias (signoff/hushlane.limits.toml, every bench)
- **The signed-off extremes hid the bias's spread.** The corners were slow at 125 °C with resistors
  high and fast at −40 °C with resistors low. The constant-gm current goes as 1/(µR²): slow devices
  and high resistors lower it, heat lowers the mobility and raises it again, so those two extremes
  gave 106.5 and 102.6 µA against 101.0 at tt, while slow and cold with resistors high gives 68.6 and
  slow at 1.89 V 125 °C with resistors low 163.1 (bias bench at the crossings, datasheet,
  "Crossings"). On top of that the benches fed ideal currents (100 µA into the vco's tail and the
  dividers' vb, 20 µA into the pumps) and a fixed 0.5 V drive, so no bench in CI ever saw the
  spread, and the drawn divider, dead at slow and cold, signed off. Fix: the corners are now
  slow-cold and fast-hot with the passives that bracket the bias; every bench takes its currents
  from the bias block at its corner and drives a block from its real previous stage; the old
  extremes are crossings.

## Amplitude loop, first attempt (not landed; ip/vco.sp unchanged)
- **A loop through the tail filter that the vco bench cannot see.** A prototype (scratch decks, not
  committed): two low-Vt pfet followers AC-coupled to the tank read its valleys, a replica of them at
  a DC level sets the reference (0.45 of a pfet diode's |VGS| plus about 0.21 V over a resistor, so
  the detector's error with temperature cancels), and a low-Vt pfet pair fed by a copy of ib steers
  current into the tail's diode behind the existing filter and `fast` bypass. In 150 ns runs with
  fast high it held 0.62 .. 0.76 V (tt), 0.55 .. 0.84 V (ss) and 0.60 .. 0.67 V (ff) a side over bands
  0, 15 and 31, pair |VGS| at most 1.53 V, no ringing. But each vco bench point starts from the DC
  operating point with fast low and runs 20 ns: the tail filter (pole below 20 kHz) cannot move, the
  detector reads no swing, and the tail sits at full current (ff band 31: 1.54 .. 1.74 V a side,
  stress 3.41 V). Preset from a settled run the same point gave 0.641 .. 0.664 V and 1.892 V. Fix: a
  bench that settles each point with fast high before it measures (about 36 s a point), then the
  loop. Attempts before it: an nfet pair under the tail's diode (no start at ss: the bias mirror lost
  its headroom), a plain resistor reference (ss held 0.1 V lower than ff), the whole diode |VGS| as
  reference (overcorrected: ff 0.47 V, ss at full current). At ss the tank's waveform is lopsided
  (0.784 / 0.560 V peaks in band 31 on the present netlist), so a 0.55 .. 0.70 V window on both peaks
  may be out of reach by amplitude control alone.

## Varactor bias at slow-cold (ip/vco.sp)
- **The varactor's C-V step left the window at slow-cold.** With the gates at a fixed vdd/6 the
  low-Vt pfet's step sits at VGS −0.55 V at tt, −0.78 V at ss (−40 °C) and −0.25 V at ff (125 °C)
  (C-V sweep of one varactor, 2.5 GHz, scratch deck): at ss Kvco turned positive below vtune 0.5 V,
  the loop's sign flipped inside the window and the model bench stopped; at ff it flattened to
  −5 .. −9 MHz/V at the top of the window. Fix: the gates' bias from a replica, a low-Vt pfet of the
  varactor's own finger in weak inversion whose |VGS| sets vvb = vr − 1.5 |VGS| (vr = 0.41 vdd), so
  vvb falls where the threshold rises (0.302 / 0.076 / 0.623 V at tt / ss / ff).
- **A replica diode alone tracked too little.** It followed −0.20 / +0.23 V of the step's −0.25 / +0.30 V
  move (ss / ff against tt): Kvco kept its sign (half-window chords within 1.012 / 1.245 / 1.088 of
  each other) but at ss the slope at the lowest lock point was −9.9 MHz/V and the model's bandwidth
  0.370 MHz there (model bench by hand at ss). Fix: the ×1.5 resistor multiplier on |VGS| (−18.0 MHz/V
  there; bandwidth 0.674 .. 1.380 MHz at ss in the same bench). Lifting vvb at ff raised the worst
  stress from 2.077 to 2.084 V; gate-bias resistors of 7.3 kΩ (from 10) bring it to 2.073 V.

## Amplitude loop, second attempt, and benches that settle the oscillator (not landed; commit ac4b59d)
- **Built, but the sign-off's time ran past its bound.** An amplitude loop in ip/vco.sp (peak and valley
  followers on a coupled gate against replicas at 8 × their density, the reference from a low-Vt
  nfet's VGS plus a resistor share, a two-stage nfet error amplifier steering ib away from the tail's
  diode behind the existing filter; diode m = 16 → 10, tail 65.4 × the diode) held each tank node's
  amplitude at 0.619 .. 0.644 V at ff and 0.624 .. 0.647 V at ss over every band at vtune 0.4, 0.85 and
  1.3 V (vco bench, schematic, settled points; signoff sim at commits 772ce59 and ec8bf21), with
  kvco_ratio 1.089 / 1.031 and the overlap 162 / 109 %. The other benches that hold the oscillator
  started it settled too (the loop bench at tt met every row: lock 25.4 ps, agree 0.18 %, power 23.2
  mW; quad 0.302 / 0.233 / 0.412° and 1.077 / 1.423 / 1.468 % at tt / ss / ff, extracted). But each
  vco point became two runs (a 120 ns settle run with fast high at 10 ps steps, then the 20 ns measure
  run preset by .ic from its quiet nodes), and the bench gained a 10 µs supply-ramp power-up and a
  run with the dividers on the tank: 46 minutes a corner alone (ff, two workers: points 2670 s of
  worker time, ramp 1596 s, power-up 521 s). In the CI rehearsal of commit bfb05be (clean clone, empty
  HOME) the vco bench had 33 of its 96 points a corner after 45 minutes of the whole sign-off (load
  average 20 .. 28 on 8 cores): the sign-off was heading past 100 minutes, against the 120-minute
  bound with no margin, and was stopped. A 20 ps settle step cuts a point from 44 to 35 s (ss and ff,
  band 31, vtune 0.4 V, amplitude within 0.8 / 4.6 mV of the 10 ps run's, scratch runs of the bench's
  functions), too little alone. Next: a settle run preset from the neighbouring band's settled state
  (a shorter run), the ramp's quiet first microseconds at a coarse step, fewer settle runs in the
  model bench, then the loop lands with its benches.
- **Still open in that attempt** (each step's failure is written in that commit's design failures):
  vco_stress 2.048 V at ff on the error amplifier's tail node in the power-up run at commit 772ce59
  (1.907 V in a scratch copy after its fix), the power-up at ss stuck at 0.28 V a side at commit
  ec8bf21 (0.625 V by 435 ns in a scratch copy after its fix), neither rerun through the bench; the
  drawn qdiv's output drivers at 1.974 V gate-source at ff (the bench's run with the dividers on the
  tank, extracted); the model's frozen noise points at the full tail current until they held the
  tail's gate at its settled value.
- **The settled bench, ahead of the loop** (commit ea9b3a5): the vco bench's points settled as above
  but with a 90 ns settle run at 20 ps steps and a 14 ns measure run, the supply ramp at 20 ps, and
  the run with the dividers on the tank, all on the present oscillator (no loop): 15.3 / 14.0 / 16.1
  minutes a corner at tt / ss / ff on two workers (signoff sim, load average 4 to 6 from other runs;
  the ramp 7 to 9.5 minutes, the power-up 4 to 5.5, a point about 10 s). Its figures match the
  unsettled bench's on this oscillator (stress 1.820 / 1.729 V at tt / ss, swing 0.588 .. 0.853 V a
  side at tt), as they should with no loop behind the tail's filter; at ff the ramp run gives the
  worst stress, 2.078 V (xmp1 drain-source, band 31, vtune 0.4 V). These runs predate the third
  attempt's loop (below).

## Amplitude loop, third attempt (ip/vco.sp)
The second attempt's commits are not in this repository; the loop was drawn anew. Each step below is
a scratch run of the oscillator with the bias block (schematic, band 0 and 31, vtune 0.85 V, `fast`
high, 300 ns at 20 ps steps, amplitude over the last 50 ns), unless it says otherwise.
- **Nfet peak followers against an nfet replica, one resistor-loaded pair.** With their bodies at vss
  and their sources near 0.8 V, the followers' VGS was 0.8 V at the peak; the replica's source sat at
  0.46 V, so the error pair's common source was 0.07 V and the pair was off: no steering, 0.974 V a
  side at tt band 15 (full tail). Fix: pfet followers with their well on their source (no body
  effect), detecting the valley; the pair's inputs rose to 1.1 .. 1.4 V.
- **The steering pfet at regular Vt.** Its |Vt| (0.67 V at tt, from its operating point) left it at
  30 .. 77 µA at the bottom of the error amplifier's swing: 0.74 .. 0.80 V a side at ff. Fix: a low-Vt
  pfet (W 20 µm, L 0.35 µm) with 1.75 kΩ of degeneration, so its transconductance holds over its range.
- **The valley alone.** It held the valley at 0.56 .. 0.62 V a side over tt, ss and ff, but the peaks
  were unequal at slow-cold: 0.83 V up and 0.58 V down at band 31 (0.77 / 0.55 V with the loop's
  predecessor, the fixed-tail oscillator, so not the loop's doing). The fixed tank capacitance is a
  thick-oxide pfet with its gate on the tank and its well at vdd; at −40 °C and 1.71 V its
  gate-source at the positive peak (−0.83 V) nears its threshold, its capacitance falls there and the
  waveform sharpens at the top. Fix: nfet peak followers as well, and the loop holds half the
  peak-to-peak a side; the rows take that figure, and the peaks count in vco_stress.
- **Two pairs sharing one pair of loads** (valley pair and peak pair): the peak pair's inputs sat at
  0.8 V at ss, so its tail (a resistor) carried a third of the valley pair's and the loop weighed the
  valley three times the peak there. Fix: one pair fed by resistor-capacitor averages
  (sv + srp) / 2 and (sr + sp) / 2, both near 1.05 V at every corner.
- **One gain stage** (gain about 5 on half the error): half the peak-to-peak 0.661 .. 0.706 V over
  tt, ss and ff. Fix: a second resistor-loaded pair, and the string's share from 0.32 to 0.294 vdd:
  0.600 .. 0.643 V over bands 0 and 31 at vtune 0.4, 0.85 and 1.3 V at tt, ss and ff.
- **The bypass's speed against the loop's.** The loop's gain is about 60 .. 110; with the 1 kΩ
  bypass of the first cut its pole while `fast` is high would sit near 4 MHz and the crossover beyond
  the tank's envelope pole. 15 kΩ in series with the bypass puts that pole near 0.45 MHz; the scratch
  runs settle from the full-tail operating point in about 200 ns with one overshoot of about 15 mV.
  The price is the start-up: from the bias block's enable the swing settles by 0.7 µs at ff (band 31,
  vtune 0.4 V) and 1.7 µs at ss (band 0, vtune 1.3 V, scratch power-up runs), inside the sequencer's
  3 µs of `fast`.

## Benches that start the oscillator settled (benches/settled.py; quad, qdiv and qdiv_noise decks)
With the amplitude loop in the tail, the oscillator's operating point (a still tank) has its tail at
full current, and with `fast` low the tail's gate takes microseconds to come down. Every bench that
holds the oscillator now starts it settled: the Python benches preset its quiet nets from the vco
bench's settle run (benches/vco.py settle_point) by `.ic`, and hold them through 1 GH inductors in the
noise model's frozen points and the model bench's pin .ac; the plain divider decks hold `fast` high
first, then low, and measure after it.
- **100 ns of `fast` high did not settle the loop.** From the full-tail operating point the loop
  undershoots: at band 18, vtune 1.3 V (the divider decks' point) half the peak-to-peak a side read
  0.587 / 0.608 / 0.592 V at 100 ns against 0.634 / 0.607 / 0.642 V settled at tt / ss / ff, with the
  error amplifier's output at the rail from 75 to 125 ns at tt (scratch runs of the vco bench's settle
  deck over 600 ns, schematic). The quad bench with fast falling at 100 ns read a swing of 0.584 V at
  tt (signoff sim at commit 0b3eb85). Fix: fast high until 300 ns (within 1 mV of the settled
  amplitude from 275 ns at all three corners), windows from 330 ns: the quad bench reads 0.635 V at tt.
- **fastb from the settle run kept the tail filter's bypass on.** The settle run holds `fast` high, so
  its quiet nets include fastb at 0 V; held in a frozen noise point while `fast` is low, it turned the
  bypass pfet on (scratch noise run at tt on the fixed-tail oscillator: that pfet's noise into the
  tank 2.4e-27 against 2.5e-29 A²/Hz, the tail current's noise 1.7 % up). Fix: the nets that the
  oscillator's own logic drives from `fast` are left out of every preset and hold.
- **The vco bench's settle run ended before the loop had settled at tt and ff** (fixed in the
  oscillator bench: 300 ns settle runs, fastb left out of its own presets, commit 8541250). Its 90 ns gave 0.570 / 0.565 V a
  side at tt / ff (band 18, vtune 1.3 V) with the tail's gate 12 / 16 mV above its settled value, and
  the loop's nets ve, ve2 not yet quiet. Preset from it, the model bench's oscillator run at tt,
  band 12 read 2.5 .. 4.2 MHz high and −31.5 MHz/V over 0.45 .. 1.25 V against −29.1 MHz/V from a
  300 ns settle run of the same deck (scratch runs), and the loop bench's transistor run at tt held
  0.570 V a side, creeping up 0.35 mV every 10 ns (signoff sim at commit a7f0431).

## The settled vco bench with the amplitude loop (third attempt, merged at 5aa36a8)
- **The power-up run does not settle in its 0.7 µs.** The bench's power-up run (band 15, vtune
  0.85 V, fast high until 0.5 µs) ends 15.3 MHz off its settled frequency at ff and 46.7 MHz off at
  ss (vco bench, signoff sim at ff and ss, schematic with the drawn qdiv extracted), so the bench
  exits with no figures at either corner. At ss the tank has not started by 0.69 µs (under 0.1 mV,
  scratch run of the bench's run_powerup); at ff it starts near 0.5 µs and stands at 0.36 V a side
  when fast falls. Cause: the loop's bypass (15 kΩ into the 22 pF) gives a start-up of 0.7 µs at ff
  and 1.7 µs at ss (above), longer than the run's 0.5 µs of fast; the sequencer itself keeps fast
  high for 3 µs (StartupCycles). Fix: fast high for 2 µs, the run to 2.2 µs at 4 ps steps (commit
  8541250).
- **90 ns of settle leaves the points short of their amplitude.** From the operating point (the full
  tail) the loop needs about 400 ns with fast high: band 31 at vtune 0.4 V reads 0.567 / 0.638 / 0.641
  / 0.641 V a side (half the peak-to-peak, measure window) after 90 / 200 / 400 / 1500 ns of settle at
  ff, 0.613 / 0.616 / 0.616 V after 200 / 400 / 1000 ns at ss (scratch runs of the bench's functions,
  schematic). Over the bench's own points (read from its files after the power-up failed) the
  amplitude is 0.564 .. 0.577 V at ff and 0.606 .. 0.631 V at ss, settle_amp_max_mv 12.9 / 3.9: the
  figure under-reads the shortfall, since the measure run carries on from the unsettled state. The
  supply-ramp run, settled by its 10 µs, ends at 0.645 / 0.618 V. A 90 ns settle preset from the
  neighbouring band's settled state does not close the gap: at ss band 30, vtune 0.4 V, 0.605 / 0.606
  / 0.608 V with the quiet nets preset, with every net's mean, or with fast held low for the first
  20 ns while the tank grows, against 0.616 V after 1 µs alone. 400 ns for every point takes a point
  to about 45 s (two at once) and a corner near 45 minutes; with 90 ns the bench took 24.7 minutes a
  corner at ff and ss. Fix: 300 ns for every settle run (commit 8541250), and the time that costs.

## The tank's fixed capacitance and the first CI run with the amplitude loop (ip/vco.sp, benches)
- **The peaks of a node split at slow-cold.** With the loop holding half the peak-to-peak a side,
  the vco bench at ss read each node's positive peak 0.681 .. 0.728 V and its negative peak 0.502 ..
  0.531 V (band 0 to band 31; signoff sim of the bench at commit 3c23e09, schematic, qdiv extracted),
  against the own rows' 0.55 .. 0.70 V; the crossings read 0.537 V at x_ss_hot and 0.743 V at
  x_ff_cold. Cause: the fixed tank capacitance was a thick-oxide pfet in inversion with its gate on
  the tank and its channel at vdd; at −40 °C its threshold (about 1 V) is near vdd less the positive
  peak, so its C falls at that peak and the node runs further there. Half of it as MIM gave 0.700 /
  0.539 V at ss band 31, vtune 0.85 V; all of it MIM 0.675 / 0.569 V (scratch runs of the bench's
  simulate_point). MIM spreads ±12 % with the passives corner, which moved the ends to 2.445 GHz
  (band 0, ff) and 2.60 GHz (band 31, ss) with the old bank: 2.44 GHz was lost at ff. Fix: the fixed
  capacitance all MIM (1.32 pF a side) and the bank's unit 24.8 → 32.3 fF with its switches 6 → 8 µm
  a finger: band 0 at vtune 1.3 V 2.381 GHz at ff, band 31 at 0.4 V 2.625 GHz at ss, peaks 0.643 /
  0.559 V (band 0, ss) and 0.671 / 0.576 V (band 31, ss), 0.640 / 0.640 V at ff (scratch runs).
- **The power-up check failed the bench at tt in CI.** The CI run at commit b1b444a stopped the
  vco bench at tt with the power-up "still −18.777 MHz off at the end of the run" (tolerance 1.378
  MHz): the bench's main read the run (steps of at most 20 ps) against the measure run's frequency
  (2.5 ps steps); the trapezoidal warping at 20 ps is about −0.8 %, 19 MHz. The steady run at the
  power-up's own step was wired into simulate_powerup alone (its wiring into the main was on an
  unmerged branch). Even at the same largest step two runs need not take the same steps. Fix: the run
  is read against its own last reading, and that its end is the settled state is shown by
  step-insensitive figures: its readings hold for the last 150 ns, its end amplitude a side is within
  10 mV of the settled point's (1.5 mV apart at tt, scratch run), its end frequency within 1.5 % of
  it. The steady run is gone.
- **The quadrature divider never started in the loop bench at ff.** The CI run at commit b1b444a
  read lock_count 516 at ff: the whole-IP transistor run had no phase edge at all (i, ib, q, qb at
  0 V throughout; signoff sim of the loop bench at ff here gave the same). The divider's two CML
  latches sat at their symmetric equilibrium (every latch node 1.497 V), which a noiseless run with
  a symmetric layout never leaves; the divider's own benches give their latches a start state, the
  loop bench did not. With 10 mV there it divides within 0.5 ns (scratch run), which was read as
  proof that the state is unstable and noise would leave it; it was not (0.2 to 3 mV decayed back
  to it: the next section but one). Fix: the loop bench's transistor, finding and fit runs and the
  vco bench's dividers run give the latches the start state the divider's benches use.
- **The jitter estimate missed at ff once the tank was linear.** The CI rehearsal at commit 1bb7caa
  (the MIM tank) read the jitter row 1.891 / 1.085 / 2.139 ps at tt / ss / ff (model bench,
  estimate) against 2.0 ps: the tail's current noise through the pushing gave 1.60 / 0.28 / 1.89 ps
  of it, the pushing −13.1 / −7.4 / −10.6 MHz/mA (the thick-oxide capacitance's C-V had offset part
  of the varactors' amplitude-to-frequency conversion). The estimate took that noise with the
  amplitude loop open, as its frozen points hold the tank, so every source of the tail's current,
  the loop's own devices first, reached the pushing at the open loop's gain. Fix: the loop's error
  response measured: two runs of 1.52 µs from the settled point, one with 0.4 mA stepped into the
  pair's common source; the envelope's difference over its immediate step is the step response r(t).
  A one-pole fit did not serve (0.7 mV rms residual at ff: the error falls 48 → 1.8 mV with a fast and
  a slower part), nor a transform of the record alone: the response had not ended at tt (r 0.055 →
  0.044 over the last 0.3 µs) and at ss the loop had taken back only half the step (r 0.45). So the
  estimate takes an upper bound of |1 / (1 + T)|: the record's own transform plus what a falling,
  convex tail after it can add (at most r at the record's end, and at most 2√2 |dr/dt| / ω there).
  From the same runs the bound is −20.8 / −0.9 / −22.4 dB at 10 kHz and −2.8 / +0.8 / −3.1 dB at
  1 MHz at tt / ss / ff (model bench's files, schematic, estimate): at ss it gives the open loop's
  figure back, where the open loop was 1.085 ps.

## The divider's configuration in CI (signoff/qdiv.toml)
- **The quad bench ran past its time-out.** Once the oscillator's amplitude loop settled in the
  quad deck first, its one transient grew from 45 to 335 ns: 26 and 38 minutes at tt in two
  clean-clone rehearsals and over 40 in the CI run of commit f155dcb, whose time-out of 40 minutes
  stopped it (SIGNOFF FAIL, no figure). Cause: a limit set for the shorter deck on a machine that
  runs the IP's nine benches beside it. Fix: the time-out 90 minutes (no row or deck changed).

## Quadrature divider from the IP's power-up at fast-hot (ip/qdiv.sp, layout/qdiv.py, benches/qstart.py)
- **The divider never started at ff.** Powered up as the sequencer powers the IP (the bias block's
  en rising, band 16, fast high, vtune at vmid, no initial condition on the latches or the tank), the
  drawn divider gave no phase edge at ff (1.89 V, 125 °C, passives low) nor at the crossing x_ff_hot
  (1.71 V): start_err 256, every phase at 0.0002 of vdd over the last 50 ns, with the tank settled at
  0.644 / 0.584 V a side (qstart, signoff sim, schematic blocks with qdiv extracted; the same at ff
  with 10 ps steps by hand). At tt it started at 0.80 µs once the tank passed 0.41 V a side. Driven
  by an ideal sine through 50 Ω from its operating point (make qdiv-drive on the previous
  extraction), it divided at no amplitude of 0.2 .. 0.7 V a side at ff and x_ss_plow, only at 0.7 V
  at x_ff_hot, from 0.5 V at x_ss_hot and from 0.4 V at tt and x_ff_cold (ss: from 0.2 V). Below that
  its latches left the symmetric state and ran free (0.14 .. 0.28 V peak-to-peak on mp at 0.2 V); above it a
  strong clock held them in it (mp within ±0.02 V). The benches had never shown it: every bench that
  holds the divider gave its latches a start state (`.ic` on the slave's outputs), and the loop
  bench's start state was taken on after its run at ff read no phase edge.
- **Cause.** With a full-swing clock each latch alternates between tracking (no regeneration: the
  sense pair copies the other latch's difference through the RC of its load) and holding (the hold
  pair regenerates it). The symmetric state is stable when one clock period's regeneration does not
  outgrow what the track phase loses. At fast-hot the 5 µm hold pair carried half of each latch's
  940 µA tail at about 94 µA/µm into the lowest load resistance: its gm × R was 1.7 (a by-hand ngspice sweep of the kit's nfet and load resistor, schematic,
  source at 0 V, 0.65 V of drain: 1.88 mS × 903 Ω; 1.76 at tt, 1.82 at ss), too little against the
  corners' faster, larger track phase.
- **Attempts** (scratch copies of the drive deck, an ideal sine through 50 Ω from the operating
  point, at ff and the hot crossings, 0.3 .. 0.7 V a side, 2.44 .. 2.56 GHz, on a layout and
  schematic variant built and extracted for each): the loads 2.5 µm long instead of 1.9 (ff from
  0.4 V, x_ss_plow at none of 0.3 .. 0.5 V, the latch swing 0.84 V at ff); five tail fingers instead
  of six (ff from 0.6 V only); the hold pair 6 µm (phases toggling at ff from 0.5 V, at x_ff_hot from
  0.6 V, at x_ss_plow at none up to 0.6 V), 7 µm (every corner and crossing from 0.3 V, but at
  x_ss_plow unlocked at 0.3 V), 8 µm (every corner and crossing from 0.3 V at both frequencies) and
  10 µm (from 0.25 V, with 2 µm more gate and drain on each latch node). On the schematic, which
  divided at ff at 0.6 V where the extraction did not, the clock's bias vck at 0.65 × vdd stopped
  it at 0.6 V and 0.55 × vdd kept it: not taken further, as the schematic did not show the fault.
- **Fix**: the hold pair 8 µm (two 4 µm fingers, gm × R 2.4 at half the tail at tt, ss and ff, the
  same kit sweep), drawn and extracted (DRC 0, LVS match, area unchanged). From the IP's power-up it
  starts at every corner and crossing (row qdiv_start: start_err 0 at tt, ss, ff, x_ss_hot,
  x_ff_cold, x_ss_plow and x_ff_hot), while the tank grows, at 0.08 .. 0.27 V a side. The quad
  bench's rows stay met (skew 0.246 / 0.261 / 0.361°, duty 1.056 / 1.200 / 1.791 % at tt / ss / ff),
  and it divides at ss at 3.2 GHz from 0.4 V (make qdiv-drive). The benches that keep a start
  state keep it for speed only and say so; none stands in for the row.
- **The start-up bench's first runs at ss and ff gave no figure** ("the oscillator's edge list does
  not span the window", measure.quad_phases): the tank's rising crossings were taken over the whole
  run, and before the oscillator grows the noise kicks cross zero far more often than the tank
  does, so the mean period that quad_phases' span test uses came out 279 ps against 392 ps. Fix: the
  tank's edges from the last one before the judged window on (benches/qstart.py), with a test of a
  noisy tank before a late start. The runs' data, read again by the mended code, gave the figures.
- **Three `make qdiv-codes` and `qdiv-gm` runs started at once stopped at their first step**
  (signoff: "another run is using build/signoff/qdiv.extract.qdiv"): each target rebuilds the
  extraction first. Fix: one `make extract`, then the sweeps with `make -o extract -o gds`.
