Design review table
===================

Every finding of the design reviews ("Design review of the plan" R1 to R13, "Second review of the
plan" S1 to S3, "Review of the first transistor loop" R14 to R27, "Review of the revised plan" R28
to R35, "Review of the trim, the crossings and the loop's figures" R36 to R58, and D1 from the project's own runs) with its failing case in a line, its severity, the fix (or the reason for none), the run or
test that covers it, and its status. Severity: **high**, a binding row would be missed or the IP
would not work; **medium**, a check is blind or a margin is gone; **minor**, a budget or a document.
Status: **shown**, the named run or test was made and answers it; **built**, the part exists and
its run is not yet in CI or not yet at every corner; **open**, the part it waits for is named (and
listed in ``signoff/pending``). Figures are schematic unless said.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 24 20 19

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - Tank at 0 V DC: an n-well varactor sits far from its C-V step (Kvco ≈ 0); a PMOS inversion varactor gives Kvco < 0, which reverses a loop wired for Kvco > 0.
     - high
     - PMOS inversion varactor with its step inside the window; the top level crosses pfd up/dn into the pump so that a late feedback edge raises the frequency.
     - vco bench (kvco_mhz_per_v_bNN, signed); loop bench correction_ok (row lock_sign)
     - shown: Kvco negative in every band at every corner (vco bench, schematic); correction_ok 1 at tt, ss, ff: from +398.9 ps the first cycle moves vtune −15.1 / −10.0 / −21.7 mV, raising the frequency (CI rehearsal, loop bench, whole-IP transistor run, schematic)
   * - R2
     - XOR pin-to-pin delays put the monitor's null about 2.5° off at tt; chopping only the comparator leaves it.
     - high
     - Chop at the XOR inputs too (pins and Q/Qb swapped with the comparator's sense).
     - qmon bench (row monitor_sign; make qmon, outside CI)
     - shown outside CI: the monitor chops at the XOR inputs (X moves from the A pins to the B pins and the other pair swaps XORs) and at the comparator; the second cut (chop alone) left each phase's own input path (about 3 ps σ) and read sign_ok 0 in 14 of 14 samples; the third cut also rotates the phases over four input lanes (a second bit, rot; the engine takes the mean of four states), and reads sign_ok 1 in 5 of 5 samples at tt, ss and ff, combined offset 0.035 .. 0.546° against the own row's 0.15° (qmon, schematic; listed: monitor_sign for its bench outside CI, mon-offset)
   * - R3
     - Comparing avg(I) with avg(Ib) nulls their difference, never their common duty error.
     - high
     - Each phase against its own complement made in the monitor; a duty code per phase.
     - qtrim bench, +2 % common duty on I and Ib (own row trim_r3; make qtrim, outside CI)
     - built, not met: the monitor compares each phase with its own complement made by the same XORs with one pin held; a duty code per phase; qtrim's common +2 % case on I and Ib ends at 0.500 % at tt nominal and 0.832 .. 1.266 % over five mismatch samples, 3 of 5 within 1 % (make qtrim at tt, commit b8078aa; third-cut monitor, thresholds on the divider's phases, extracted divider; 2.257 % nominal with the second cut's thresholds from ideal edges); the monitor's combined duty null lies −0.23 .. +1.73 % with mismatch (listed: duty_err, mon-duty, qtrim-cases)
   * - R4
     - Duty error moves the quadrature null (1 % reads 1.8°): trimming quadrature first can end 10° off.
     - high
     - Duty first, then the delays, then duty again.
     - logic bench case trim_order; qtrim with a 2 % I/Q duty difference
     - shown on the logic's stand-in: duty first, the four delays in one pass, duty again; 2.40° → 0.20°, 2.0 % → 0.12 % (logic bench, RTL); on transistors the 2 % I/Q duty case ends at 0.232° (tt nominal) and 0.703 .. 2.019° over five mismatch samples at tt, 3 of 5 within 1.5° (make qtrim at commit b8078aa, extracted divider, third-cut monitor: the monitor's combined offsets; listed: qtrim-cases)
   * - R5
     - Counting the divided clock for 160 cycles resolves only 1.4 band spacings; finer takes 45 µs.
     - high
     - Count pck (÷4, S = 0) for 144 reference cycles a step, round to the nearest band.
     - logic bench cases lock_int24, lock_int25, band_edge; model bench lock_time
     - shown with the plan's figures: the search picks the ideal band at words 24 and 25, 0.20 and 0.06 spacings from the target (logic bench, RTL, Params.nominal); at the corners the model bench's lock time runs the same search (listed: logic-band-corners)
   * - R6
     - A band off by a step rails vtune, a ±1-count detector calls it locked, and a re-search loops forever.
     - high
     - vwin on vtune; step one band while vtune is out; three tries or an end code raise cal_fail.
     - logic bench cases railed_false_lock, unreachable, three_tries, band_edge
     - shown: railed-vtune false lock stepped from band 11 to 13 and locked; unreachable target cal_fail after 1339 cycles; three failed tries cal_fail (logic bench, RTL)
   * - R7
     - At cap high the MIM grows 12..16 % while the varactor does not: overlap 25..32 % against 30 %.
     - high
     - Bands tune ≥ 2.0 × spacing at tt, ≥ 1.6 × at ss.
     - vco bench tune_over_spacing_bNN (row vco_overlap)
     - shown: tuning over spacing 1.73 .. 1.94 at ss, worst overlap 72.5 % at ss (vco bench, schematic); the fault vco_bank_msb drives the row to −100 %; at the present corners 1.73 .. 2.01 at ss and 1.74 .. 1.92 at ff, worst overlap 72.9 % (CI rehearsal at b47e7ed); with the MIM tank and the wider bank (32.3 fF units) tuning over spacing 1.66 .. 1.84 at ss, worst overlap 65.4 / 80.0 / 96.8 % at ss / tt / ff (CI rehearsal at 1bb7caa)
   * - R8
     - Phase margin 55° gives 2.66 dB of peaking at ff (RC × 0.71, low gain).
     - high
     - Phase margin ≥ 60°, peaking budgeted at the gain and RC extremes.
     - model bench peaking_db at every corner (row peaking); tools/loop_design.py
     - shown: peaking at most 1.64 dB at ff over every band and lock voltage (model bench, model); at the present fast-hot corner 2.51 dB at one lock point and the bandwidth 0.393 MHz with the varactor's previous bias (CI rehearsal at b47e7ed), and with its replica bias peaking ≤ 1.71 dB, bandwidth ≥ 0.649 MHz (CI rehearsal at 5d0707b, model; R56, R57); with the amplitude loop and the MIM tank peaking ≤ 1.32 / 1.12 / 1.77 dB at tt / ss / ff (CI rehearsal at 1bb7caa, model)
   * - R9
     - 80 cycles from 400 ps end near −90 ps; a healthy loop fails lock.
     - high
     - Settling run ≥ 300 cycles from the corner's own fit.
     - loop bench settling run (rows lock_tt, lock)
     - shown: 321-cycle settling run from each corner's own fit, lock_err 50.3 / 49.5 / 61.5 ps at tt / ss / ff (CI rehearsal at commit 7d2ebe4, loop bench, behavioural oscillator and dividers fitted at the corner, schematic with the drawn divider extracted); rows lock_tt and lock met
   * - R10
     - count_err blind to a divider that counts N + 1.
     - medium
     - Count oscillator cycles between div edges against the commanded N_k.
     - tests/test_measure.py, tests/test_loop.py (one N + 1 division reads ≥ 1); row lock_count
     - shown: tests; count_err 0 in the transistor runs
   * - R11
     - With no divided clock the handshakes wait forever and the MASH cannot reset.
     - high
     - MASH reset asynchronous; every count read in the reference domain, a dead clock reads zero and ends in cal_fail.
     - logic bench case dead_oscillator; Icarus reset test (row logic_reset)
     - shown: cal_fail after 1339 reference cycles; 0 unknown output bits (logic bench, RTL)
   * - R12
     - Averages ≪ 1 MHz make the 13-decision search hours a sample.
     - medium
     - Averages near 5 MHz; one decision a short transient.
     - qtrim bench time a sample
     - built, not met: averages near 5 MHz; qtrim takes each sample's steps and the monitor's thresholds from transistor runs and lets the RTL decide on that fit (288 decisions), but a sample takes 1432 .. 1451 s at tt (five at once), and qmon about 12 to 13 minutes, against 3 and 1; both stand outside CI (longruns/trim.toml; listed: qtrim-time, qmon-time)
   * - R13
     - −110 dBc/Hz at 1 MHz integrates to 0.59..0.68 ps, over its 0.5 ps line.
     - medium
     - −113 dBc/Hz, 0.45 ps.
     - model bench jitter by source (model/noise.py, estimate)
     - shown (estimate): open-loop L(1 MHz) −122.1 .. −122.5 dBc/Hz, oscillator share 0.24 .. 0.29 ps (model bench, model/noise.py)
   * - S1
     - Ib 5° late against I with every duty at 50 % nulls every reading of the XOR pair.
     - high
     - Quadrature is the worst of the four adjacent spacings; a delay code per phase; the monitor reads each phase against the other pair (sel 0..3).
     - logic bench case trim_ib_late; qtrim with Ib alone late (row quad_err)
     - built in the logic, the divider, the monitor and qtrim: each phase's delay code; the monitor's sel 0..3 read each phase against the other pair; Ib 5° late (a hidden code offset of +21) ends at 0.235° at tt nominal, and at 0.940 .. 3.096° over five mismatch samples at tt, 1 of 5 within 1.5° (make qtrim at commit b8078aa, third-cut monitor), where the monitor's combined offsets land in the spacings (qtrim, extracted divider, transistor monitor; listed: qtrim-cases, mon-offset); ss and ff not run
   * - S2
     - Nothing held mc during the search: at word 25 the count is 864, not 900, nine bands high.
     - high
     - S = 0 and P = 6 from before the first count to the search's end (rtl/hl_psmux.sv); the model derives pck from the P and S driven.
     - divider chain bench (mc at S = 0); logic bench lock_int25; loop decks carry the mux
     - shown: mc at S = 0 at most 3.26 mV (divider chain, ss, schematic); the search holds P = 6, S = 0 through rtl/hl_psmux.sv on all 761 counting cycles and picks the ideal band at word 25 (logic bench, RTL); the model derives pck from the P and S driven (tests/test_model.py)
   * - S3
     - A drift after lock crosses vwin's threshold and a lock rule needing vtune in window restarts a healthy loop.
     - high
     - vwin acts before lock only; loss of lock on the count alone.
     - logic bench case drift_keeps_lock
     - shown: vtune 1.006 → 0.458 V past lo, lock held (logic bench, RTL)
   * - R14
     - Pump capacitors 100 times their stated size: the up current absent for about 8 µs after hold falls.
     - high
     - Capacitors from the kit's MIM formula; the pump runs through hold with its idle branch joined to vctrl.
     - cp_hold release case (row cp_release), cp_step (row cp_replica)
     - shown: both currents within 3 % 0.063 / 0.068 / 0.028 µs after hold falls, replica settling 119 / 172 / 88 ns at tt / ss / ff (cp_hold, cp_step, schematic); rows cp_release, cp_replica
   * - R15
     - Parking vctrl from 0 V takes 10.4 µs against 3 µs of start-up.
     - high
     - A follower that acts in hold only.
     - cp_hold from 0 V (row cp_park)
     - shown: park from 0 V 0.554 / 0.665 / 0.508 µs (cp_hold, schematic; row cp_park); the model uses the measured park time
   * - R16
     - The filter, centred on 25 MHz/V without the detector's delay, left 58.4° at ss.
     - minor
     - Designed at the measured gain spread with e^(−sT/2).
     - tools/loop_design.py --check; model bench bandwidth and peaking
     - shown: smallest phase margin with e^(−sT/2) over every band and lock voltage 63.8° / 62.5° / 64.2° (model bench, model); 60.54° at the highest gain with ss passives (tools/loop_design.py, model)
   * - R17
     - At ff, band 31, a pfet capacitor sees 2.67 V across its oxide, an off switch 2.55 V, the varactor 2.05 V.
     - high
     - Bottom plates near mid-rail, fixed capacitance MIM or thick oxide, varactor within 1.95 V.
     - vco bench stress_v (the project's row vco_stress)
     - shown: stress_v 1.860 / 1.750 / 1.946 V at tt / ss / ff with the amplitude loop, over the points, the power-up run, the 10 µs supply ramp and the dividers' devices driven by the tank (vco bench, bias-fed, schematic, CI rehearsal at 1bb7caa; row vco_stress); the fixed capacitance is MIM (bottom plate on vdd); before the loop 2.073 V at ff (CI rehearsal at 5d0707b; R38)
   * - R18
     - Tail noise behind a 1.3 MHz pole: about −106 dBc/Hz at 1 MHz (estimate).
     - high
     - Tail filter pole below 20 kHz, longer tail.
     - model bench phase noise by source, the tail's share (estimate)
     - shown (estimate): tail filter pole 11.9 .. 18.2 kHz; tail pushing share −132 .. −134 dBc/Hz at 1 MHz (noise runs of the model's code, schematic blocks)
   * - R19
     - Smallest swing at ss 0.50 V a side, the dividers' benched minimum; the tail moves −31 % at a crossing.
     - medium
     - Dividers benched from 0.4 V a side.
     - divider bench at 0.4 V; crossing runs
     - shown for the feedback dividers at the corners and the crossings: 0 wrong divisions at 0.4 V a side at tt, ss, ff and at the four crossings (divider bench, schematic; make crossings); not met at the crossings for the oscillator and qdiv: the tank swings 0.400 / 0.385 V a side at ss −40 °C / ff −40 °C with passives high (the tail follows the constant-gm bias, −34 %), and the drawn qdiv gives no output edge at ss 1.71 V −40 °C passives high (quad, extracted; the schematic divides) (listed: crossing-vco-swing, crossing-qdiv-cold); at the present corners the drawn divider divides from 0.4 V a side at tt, ss and ff (make qdiv-gm, extracted, the 8 µm hold pair), and the oscillator's smallest swing at ss is 0.400 V a side (vco bench, bias-fed; listed: vco-swing)
   * - R20
     - The TSPC counters float with pck high at DC: the whole IP's operating point failed at ss and ff.
     - high
     - pck rests low with a still tank (prescaler's converter AC-coupled with an offset, latching clock buffer); the decks also hold pck low through the operating point.
     - divider bench op mode; loop bench at ss and ff (rows lock, lock_count, lock_sign)
     - shown: the dividers' still-tank operating point converges with pck 0.30 / 7.8 / 0.04 µV and no pck edge (divider bench op, schematic); the whole IP's operating point converges at ss and ff, rows lock, lock_count, lock_sign met at every corner (CI rehearsal, loop bench, schematic)
   * - R21
     - The settling run's oscillator fitted away from the IP's: 4.1 / 6.0 MHz below the fit at ss / ff.
     - high
     - Fit the oscillator as it sits in the IP (bias block, dividers, tank wires, the filter on vtune).
     - loop bench fit_gap_mhz
     - shown: fit_gap_mhz −0.057 / −0.128 / −0.047 at tt / ss / ff (CI rehearsal, loop bench, schematic; the project's row fit_gap)
   * - R22
     - A crossed bit between modulator and counters reads count_err 0; the loop locks 12.5 MHz off.
     - high
     - The commanded N_k checked against the modulator's Python reference; the frequency error in ppm.
     - tests/test_loop.py, tests/test_measure.py (crossed bit reads ≥ 1); loop bench word_err, freq_err_ppm
     - shown: tests (a crossed bit reads every division with S = 1 or 2); word_err 0 at every corner in the transistor runs (CI rehearsal at commit 7d2ebe4, loop bench, schematic with the drawn divider extracted); the settling run's word check at ff read 319 in an earlier rehearsal, an alignment fault of that run, mended (the stand-in tank starts after the pre-roll): 0 at tt, ss and ff
   * - R23
     - A modulator with its dither tied to zero passes every MASH test.
     - medium
     - A bit-exact Python reference of mash.sv (dither and LFSR) that the RTL is held to.
     - tests/test_mash.py with the no-dither and crossed-bit mutants
     - shown: both mutants fail the bit-exact check (Icarus)
   * - R24
     - The division windows, correction sign, power window and delay extraction had no test.
     - medium
     - Tests with known answers, both orders, garbled input.
     - tests/test_loop.py, tests/test_measure.py
     - shown
   * - R25
     - The chopped offset is +0.68° at ss and the comparator's offset ~5 mV: the chop states disagree.
     - high
     - Equal routes, an offset-cancelled comparator, both chop states.
     - qmon bench (row monitor_sign; make qmon, outside CI)
     - shown outside CI: sixteen routes of two inverters and one switch each; an auto-zeroed comparator (preamplifier with offset storage, crossed inputs while clk is low) at −1.94 .. +1.94 mV with mismatch at ss; a decision in each of four states (chop, rot); at ss without mismatch offset 0.030° with all 32 decisions right once the bench settles three periods a block; with mismatch single states sit 2 to 10° off (states_ok 0) while the mean of the four reads the sign in 15 of 15 samples (qmon, schematic; listed: monitor_sign, mon-states)
   * - R26
     - Duty trim reaches only 51.7 % from 47.7 % at ff.
     - high
     - Per-phase six-bit delay and duty codes with the budget's ranges; a mismatch run.
     - qdiv bench over every code; qtrim (row duty_err)
     - partly: per-phase six-bit codes; on the schematic duty −6.50/+8.55 % at ff (−10.94/+13.01 % tt, −20.08/+18.76 % ss), monotonic over every code (qdiv-codes, schematic); five-seed mismatch run: untrimmed duty errors up to 2.81 %, inside the range (qdiv-mc, schematic). On the extraction (duty base 18) the ranges grew to −12.4/+14.5 % at ff and −20.7/+19.1 % at tt, and at ss codes 0..7 gave one duty and codes 62, 63 stopped the phase; with the base at 30 units: −6.54/+7.37 % at ff, −9.97/+9.88 % at tt, −20.22/+15.49 % at ss, monotonic with no missing code (qdiv-codes, extracted); qtrim open (listed)
   * - R27
     - The modulator starts from reset: about −200 ps a cycle of drift while its pipeline fills.
     - high
     - Pre-roll clocks before the first division: 24, and 25 since the modulator's P and S gained their own register (latency 6 modulator clocks; tests/test_loop.py and tests/test_mash.py follow it).
     - tests/test_loop.py (pre-roll); loop bench word_err and agree_pct
     - shown with 24 pre-roll clocks and the modulator's latency of 5: the model, stepped to the same modulator state, agrees with the whole-IP transistor run within 0.67 / 0.64 / 2.20 % at tt / ss / ff (CI rehearsal at commit 7d2ebe4, loop bench, row model_agree, the drawn divider extracted); the settling run agreed within 39.5 / 48.5 % at tt / ss in an earlier rehearsal, 11.4 / 11.5 / 14.2 % once its stand-in counters swallow as the transistor ones do (7d2ebe4); the rest is the pump's charge curve, not the model's I × t (cp_charge; listed: model-settle-agree)
   * - R28
     - Windows bounded by rising edges read M ± 1 in about half the windows in lock.
     - high
     - Windows end on the reference's falling edges.
     - logic bench cases lock_1000_windows, slip_drops_lock; fault logic_window_rising
     - shown: 1000 windows with no loss; a slip drops lock in 32 cycles; the fault gives 20 failures (logic bench, RTL)
   * - R29
     - A 20 kHz tail pole leaves the tail off through the search.
     - high
     - A start-up bypass `fast` across the filter's resistor; a power-up run prints the time to ⅛ band.
     - vco bench powerup_us; model bench lock_time
     - shown: powerup_us 0.246 / 0.286 / 0.227 (vco bench, schematic); the model's sequence uses it (model bench lock_time)
   * - R30
     - A rule that stops where the chop states disagree keeps the offset.
     - high
     - One search in each monitor state, the code set to their mean: two chop states, and four (chop, rot) since the monitor rotates its inputs.
     - logic bench cases trim_offset, trim_mean_of_four
     - shown on the logic's stand-in of divider and monitor: 1.58° → 0.22° with two states; with an offset in chop and another in rot, 0.02° and 0.09 %, where a rule ignoring rot leaves 0.58° and 0.47 % (logic bench at commit cad9b2f, RTL); qmon prints each state's null (off_sS_cC_rR_deg) and their mean (own row mon_offset): 0.523 / 0.546 / 0.321° worst at tt / ss / ff with mismatch (listed: mon-offset)
   * - R31
     - 0.4 % and 0.35° steps with 0.3° of offset reach about 1.85°.
     - high
     - 0.2 % and 0.2° steps (six bits), 0.15° of combined offset.
     - qdiv bench steps; qtrim (row quad_err)
     - partly: six-bit codes, monotonic over every code at tt, ss, ff; delay 0.185..0.209 / 0.235..0.261 / 0.286..0.351° a code at ff / tt / ss, top of range +5.83° at ff; duty 0.167 / 0.238 / 0.344 % a code about code 32, growing to 1.41 % at the code's ends at ss (qdiv-codes, extracted; listed: qdiv-trim-steps, qdiv-dly-range-ff); the monitor's offset and qtrim open
   * - R32
     - The varactor sees vtune + peak: 0.5 V at the −31 % bias crossing needs 0.72 V at tt, over 1.95 V.
     - high
     - Swing held between bounds at every corner, or the varactor AC-coupled with its own bias.
     - vco bench stress_v, swing a side; crossing runs
     - shown at the corners: the varactor is AC-coupled with its own bias; swing a side 0.587 / 0.519 / 0.637 V at least (vco bench, schematic); not met at the crossings: stress 1.995 V at ff 125 °C 1.71 V and 2.288 V at ss 125 °C 1.89 V, passives low (the cross-coupled pfet's gate-source, band 31; make crossings, schematic), with the bias current +50 .. +62 %; amplitude regulation is the fix (listed: crossing-vco-stress)
   * - R33
     - About 140 decisions of 150 ns each on the extracted divider: hours a sample.
     - medium
     - Steps and offsets measured on transistors, the engine searches on that fit, the chosen codes run on transistors.
     - qtrim bench time a sample (sample_s; make qtrim)
     - built: qtrim measures each sample's code steps (duty codes 0, 8, .. 63 and delay codes 0, 16, 32, 48, 63 in one transient of the extracted divider) and the monitor's thresholds on transistors, runs rtl/hl_trim.sv in Icarus deciding on that fit, then the chosen codes, every code ±1 (the decisions straddle the null: 8 of 8 at tt nominal, 5 to 8 of 8 with mismatch) and the three cases on transistors; the monitor's thresholds are taken on the divider's own phases in the divider run; 1432 .. 1451 s a sample at tt, five at once, against 3 minutes (listed: qtrim-time, qtrim-straddle); outside CI
   * - R34
     - The search's counter cannot run at pck 725 MHz.
     - high
     - A 2-bit TSPC Johnson count cg[1:0] in the counters; the logic counts cg1.
     - divider bench at 2.9 GHz (ss); logic count tests
     - shown: 77 steps, 0 misses at 2.9 GHz, ss (divider bench, schematic); 1044/1045 counts at 725 MHz (Icarus); in the logic's flow the cg1 counter at 200 MHz has +0.80 ns of set-up slack and the cg words into the reference domain +0.066 ns against their 2 ns bound (flow bench, routed, slow view)
   * - R35
     - No read strobe: a held address cleared a loss of lock unseen; band and trim writes after lock unruled.
     - medium
     - Sticky bits clear on a written 1; band and trim writes refused unless their manual bit is set.
     - logic bench case register_rules
     - shown: 11 refused writes change nothing and set reg_err (logic bench, RTL)
   * - R36
     - The signed-off extremes (slow-hot with resistors high, fast-cold with resistors low) cancelled the constant-gm bias (106.5 and 102.6 µA against 101.0 at tt); benches fed a fixed 100 µA and 0.5 V drive, so no bench saw the bias's −34 .. +62 % spread.
     - high
     - The corners become slow-cold (1.71 V, −40 °C, passives high) and fast-hot (1.89 V, 125 °C, passives low); every bench takes its currents from the bias block at the corner and drives a block from its real previous stage; the old extremes join the crossings.
     - every row at the new corners (CI)
     - shown for the corners and the benches: the locked corners are slow-cold and fast-hot; the vco, cp, pump, divider, quad, qtrim and model benches take their currents from the bias block at the corner (ib_vco 101.0 / 68.7 / 156.1 µA and ib_cp 20.1 / 13.7 / 31.1 µA at tt / ss / ff), the model bench drives the dividers at the smallest swing its oscillator gave (0.381 V a side at ss) through 125 Ω, and the quad bench drives the divider from the oscillator itself; what the new corners missed is listed or mended (vco_stress 2.07 V at ff listed; the model at ss and the bandwidth and peaking at ff mended by the varactor's replica bias, R56, R57; the pump's replica loop at ss by a wider up source; CI rehearsals, schematic)
   * - R37
     - The drawn divider's first CML-to-CMOS stage (a self-biased inverter) idles at 5.4 µA at slow-cold, where its thresholds add up to 1.734 V against 1.71 V: no slice switches.
     - high
     - Re-cut the converter for slow-cold (low-Vt devices or a differential stage), gm/2πC ≥ 2× the output frequency on the extraction.
     - quad at ss, extracted, bias-fed; the 0.4 V run at ss
     - shown: low-Vt first stage, duty signal pair and pre-driver, long pull-up units; on the extraction, bias-fed and driven by the oscillator, skew 0.290 / 0.214 / 0.415° and duty 1.050 / 1.522 / 1.269 % at tt / ss / ff (rows qdiv_skew, qdiv_duty met; CI rehearsal); at 0.4 V a side the first stage's gm/2πC is 3.98 GHz at ss, 3.11× the 1.28 GHz output (make qdiv-gm, extracted); with the 8 µm hold pair the latches divide at 0.4 V at ff too
   * - R38
     - The tail current, not the amplitude, set the swing: 1.09 V a side and 2.277 V of stress at slow-hot 1.89 V with resistors low; 0.385 .. 0.400 V at slow-cold.
     - high
     - An amplitude loop holding 0.60 .. 0.65 V a side, tail range to about 1.4×.
     - vco bench swing and stress at every corner, bias-fed; power-up run with the bias's start-up
     - shown: an amplitude loop (peak and valley followers against replicas, a two-stage error amplifier, a low-Vt pfet steering ib past the tail's diode upstream of the filter; tail 65.4 × the diode) and a linear (MIM) fixed tank capacitance, with which the two peaks of a node stay within 0.12 V at slow-cold (the thick-oxide fet split them 0.73 / 0.50 V; design failures): each node's peak about 0 V 0.602 .. 0.677 / 0.555 .. 0.677 / 0.638 .. 0.655 V at tt / ss / ff over every band at vtune 0.4, 0.85 and 1.3 V (own rows vco_swing_min / vco_swing_max, 0.55 .. 0.70 V), stress 1.860 / 1.750 / 1.946 V with the power-up run from the bias block's enable and a 10 µs supply ramp, the dividers' devices driven by the tank 1.588 / 1.547 / 1.630 V, power-up within ⅛ band in 0.97 / 1.19 / 0.62 µs (vco bench, bias-fed, schematic, qdiv extracted, CI rehearsal at 1bb7caa)
   * - R39
     - The bandwidth at the hot crossings is about 0.44 MHz against 0.6 (estimate).
     - high
     - R38's amplitude loop; the model run at the crossings.
     - model bench at the crossings
     - shown at three of the four crossings: bandwidth 0.841 .. 1.174 MHz at x_ss_hot, 0.607 .. 1.082 at x_ss_plow, 0.668 .. 1.083 at x_ff_hot, peaking ≤ 1.04 / 1.84 / 1.68 dB (model bench at the crossings, `make crossings`, on the MIM tank, model); not met at x_ff_cold: 0.574 MHz at 4 of 94 lock points (bands 3 and 4 at vlock 1.25 .. 1.26 V, the top of the window, where Kvco is least), printed by a run that then stopped on the kit's negative channel noise of the on bank switches (listed: crossing-model-bw, crossing-model-jitter)
   * - R40
     - The jitter estimate passes the modulator's noise through the linear loop only; pfd + cp fold it through their charge curve's knee (about 2.5 .. 3 ps).
     - high
     - Lock at an offset beyond the modulator's excursion; Q(Δt) measured at each corner; the MASH's share from a long edge-by-edge run through it.
     - model bench jitter with the folded part; pump bench spur at the new lock point
     - open: the charge curve, the offset current and the folded jitter are not built (listed: loop-figures)
   * - R41
     - The loop bench's +400 ps start fell on an edge whose own modulator offset is +400 ps: the first 4-cycle mean was −8.5 ps, no step.
     - high
     - Remove the modulator's known offsets; set the step on the cleaned mean phase; compare cleaned means.
     - loop bench, first cleaned mean within 10 % of 400 ps
     - open: the cleaned step is not built (listed: loop-figures)
   * - R42
     - Ten cycles cannot tell a model with its pump at half or twice its current (5.4 / 10.5 %).
     - medium
     - agree_pct is the larger of the settling run's whole response and the transistor run's cycles.
     - loop bench; a planted model-parameter slip
     - open: not built (listed: loop-figures)
   * - R43
     - The lock flag was a frequency test: with the pump at a tenth of its current it rose at 13.69 µs with the phase 1592 ps off.
     - high
     - A phase condition for the flag; lock time from the model's phase trajectory, worst over release phases.
     - logic and model benches; weak-pump case; early-flag count
     - open: the phase condition for the lock flag is not built (listed: loop-figures)
   * - R44
     - The model charges I × t: −2.4 fC at zero offset where the transistors source +5.8 fC, 0.65× the slope near zero.
     - medium
     - The measured Q(Δt) with reset widths that follow the offset.
     - loop bench agreement
     - open: not built (listed: loop-figures, model-settle-agree)
   * - R45
     - The pump's on-state noise, band-limited by the replica loop, was weighted by the duty d as if white.
     - medium
     - Weight each source by its bandwidth (d² below 1/t_on, d above); size the replica from the corrected share.
     - model bench jitter shares
     - open: not built (listed: loop-figures)
   * - R46
     - The trim engine starts a second full pass the cycle after its done (6,623 cycles, 292 code changes).
     - high
     - Start on lock's rising edge.
     - logic bench: no code change for 7,000 cycles after cal-done
     - open: not built (listed: trim-review)
   * - R47
     - Dropping manual trim mid-calibration leaves cal-done high over half-trimmed codes.
     - medium
     - Dropping manual trim clears cal-done and re-arms the engine.
     - logic bench mode-change case
     - open: not built (listed: trim-review)
   * - R48
     - The logic bench read the band before its rounding: it failed the right answer at 25 + 0xFFFFFF and passed with the rounding removed.
     - medium
     - Read the band once search has fallen; add the cases; a planted rounding slip.
     - logic bench
     - open: not built (listed: trim-review)
   * - R49
     - The flow bench read neither check_setup nor the electrical report: a misspelt clock port left 29 pins unclocked with the same slack.
     - medium
     - An unclocked pin, an electrical violation or a missing path group counts as a violation.
     - flow bench
     - open: not built (listed: trim-review)
   * - R50
     - The monitor's duty null sat +0.685 % off by construction (X passed with one polarity in all four states).
     - high
     - A polarity flip at each lane's input switched with the state; duty over all sixteen routes.
     - qmon's duty selections
     - open: not built (listed: trim-review, mon-duty)
   * - R51
     - The crossbar's own switches leave σ ≈ 0.2° a selection against the 0.15° own row.
     - medium
     - A front end with no series switch in a phase's path, or the trim's budget carrying 0.5° of offset.
     - qmon offset_deg (own row mon_offset)
     - open: not built (listed: mon-offset)
   * - R52
     - The mean of four searches breaks where one clamps at a code end: S1 met in 1 of 5.
     - high
     - One search on a reading with the states averaged; a flag on a clamped search; a delay range that covers the null.
     - qtrim's S1 case at every corner
     - open: not built (listed: trim-review, qtrim-cases)
   * - R53
     - qmon's sign_ok came from front-run averages; qtrim's straddle compared readings with the fit's own thresholds.
     - medium
     - The comparator decides in every state; the straddle is the comparator's decision at ±1 code.
     - qmon and qtrim
     - open: not built (listed: trim-review)
   * - R54
     - qmon took 12 .. 13 minutes a sample and qtrim about 24, so both stood outside CI.
     - medium
     - Drop unread runs, .ic on the coupling nodes, 1.6 ns a state; ≤ 2 and ≤ 5 minutes a sample, in CI.
     - CI's own time
     - open: qmon and qtrim stay outside CI (listed: qmon-time, qtrim-time)
   * - R55
     - The loop bench never looked at the four phases: at slow-cold it read count_err 0 and lock 67.6 ps with the divider dead.
     - high
     - The transistor run counts each phase's edges (fvco/2, order I, Q, Ib, Qb); a dead or misordered phase counts in count_err.
     - loop bench at every corner
     - shown: the transistor run logs i, q, ib, qb and counts each phase's full-swing rising edges against half the oscillator's, and their order I, Q, Ib, Qb within 45° of each quarter; a dead, wrong-rate or misordered phase adds to count_err (tests on synthetic phases: dead, half swing, at fvco, Q and Qb swapped). With the previous divider at ss it read count_err 516 (all four phases dead); with the present one 128 / 129 / 129 / 128 edges against 129 and skew 0.56° at ss, count_err 0 at every corner (loop bench, schematic with qdiv extracted). With the settled oscillator the run at ff read count_err 516 (CI at b1b444a): the divider's latches sat at their symmetric equilibrium, which a noiseless run never leaves; with the start state its own benches give them, 128 / 129 edges a phase and count_err 0 at every corner (CI rehearsal at 1bb7caa)
   * - R56
     - At slow-cold the varactor's step left the window: Kvco +4 to +7 MHz/V at vtune 0.35 .. 0.55 V, −35 to −50 over 0.8 .. 1.25 V.
     - high
     - A varactor bias that tracks its threshold (replica), or segments with spread biases.
     - vco bench Kvco over the window at every corner; model bench at ss
     - shown for the sign: the varactors' gates are biased from a low-Vt replica of their finger (vvb = vr − 1.5 |VGS|: 0.302 / 0.076 / 0.623 V at tt / ss / ff); every band's half-window chords are negative at every corner, within 1.089 / 1.087 / 1.010 of each other (own row vco_kvco_ratio ≤ 1.5), and the model bench gives its figures at ss again: bandwidth 0.674 .. 1.380 MHz, peaking ≤ 1.25 dB, lock time 13.69 µs, jitter 1.123 ps (CI rehearsal at 5d0707b, vco and model benches); with the amplitude loop and the MIM tank the chords stay within 1.161 / 1.093 / 1.155 at tt / ss / ff and the model at ss gives bandwidth 0.814 .. 1.207 MHz, peaking ≤ 1.12 dB (CI rehearsal at 1bb7caa); not met: |Kvco| 19.8 .. 39.4 MHz/V over bands and corners against 25 ± 20 % (listed: vco-kvco)
   * - R57
     - The bandwidth falls to 0.39 MHz at fast-hot (Kvco −5 to −9 MHz/V over 1.1 .. 1.4 V).
     - high
     - R38's amplitude loop and R56's bias; an icp trim per band if the spread remains.
     - model bench bandwidth at ff
     - shown: with R56's bias and R38's loop (MIM tank) bandwidth 0.621 .. 1.078 MHz and peaking ≤ 1.77 dB at ff over every band and lock voltage (model bench, CI rehearsal at 1bb7caa, model), the swing a side 0.638 .. 0.655 V there (vco bench, same run); at the hot crossings see R39
   * - R58
     - The reset pulse at slow-cold is 313.7 / 303.1 ps against 150 .. 300 ps; 159.5 / 149.2 ps at fast-hot.
     - medium
     - A reset delay sized for slow-cold with fast-hot kept inside.
     - pump bench at ss and ff (own row pfd_reset)
     - shown: the reset delay is an n-diffusion resistor into a MOS capacitor read by a low-Vt pfet, which spread less than plain gates over slow-cold and fast-hot; reset pulse 205.4 / 230.2 / 204.3 ps up (tt / ss / ff, pump bench, own row pfd_reset met) and 167.4 .. 246.4 ps over the four crossings (pfd_reset deck, schematic)
   * - D1
     - From the IP's power-up the divider never started at ff or x_ff_hot.
     - high
     - Hold pair 5 → 8 µm.
     - qstart bench (row qdiv_start), corners and crossings
     - shown: start_err 0 at all seven (qstart, divider extracted)

The second review's cases in detail
-----------------------------------

**S1 Ib's own timing.** The monitor's XOR pair, XOR(I,Q) against XOR(I,Qb), holds no Ib, and each
phase's duty is judged only against its own complement. Ib 5° late against I with every duty at
50 % nulls every reading, yet the serializer sees one quarter-period 5° long and the next 5° short.
Rule now in the plan: the quadrature error is the worst of the four adjacent rising-edge spacings
(I→Q, Q→Ib, Ib→Qb, Qb→I) against 90°; each phase has its own delay code and the monitor reads each
phase against the other pair (sel 0..3).

**S2 Nothing held mc during the band search.** At integer word 25 (P = 6, S = 1) and 2.5 GHz, 144
reference cycles give 864 pck counts, not 900: the search would settle about nine bands high, and a
model that supplies fvco/4 hides it. Rule: S = 0 and a fixed P from before the first count to the
search's end; the model derives pck from the P and S driven. The divider chain's bench
(``python3 benches/divider.py all --corner C``, schematic) showed mc at most 5 mV (tt), 6 mV (ss),
4 mV (ff) in the S = 0 divisions, and no pck period other than 4 oscillator cycles.

**S3 A small drift after lock trips vwin.** Locked near 0.51 V, a drift of about 0.3 MHz takes vtune
out of the window; a lock rule that needs vtune in window would park vctrl and search again on a
healthy loop. Rule: vwin chooses the band before lock only; after lock, loss of lock is declared on
the count alone.
