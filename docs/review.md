# Review table

Each finding of the plan's design review ("Design review of the plan", findings R1 to R13) with the
run or test that answers it and its status. Status words: **shown** (the named run was made and
answers it), **built** (the part exists, its run is not yet in CI), **open** (the part it waits for
is named). Figures are schematic unless said.

| finding | what must show it | run or test | status |
|---|---|---|---|
| R1 loop sign, varactor bias | vco bench prints signed Kvco per band; loop row lock_sign | `vco` bench (kvco_mhz_per_v_bNN), `loop` bench (correction_ok) | shown: Kvco negative in every band, −23.5 .. −30.4 MHz/V over tt, ss and ff (vco bench and the loop bench's fit, schematic); correction_ok 1 at tt (loop bench, transistor run); ss and ff open: the whole IP's operating point does not converge there |
| R2 monitor XOR pin asymmetry | qmon reads ±1° right, offset at 0° in both chop phases | qmon bench | open: waits for qmon |
| R3 duty sensed as a difference | qtrim with +2 % common duty on I and Ib | qtrim bench | open: waits for qtrim; mon compares each phase with its own complement |
| R4 duty moves the quadrature null | logic bench order case; qtrim with 2 % I/Q duty difference | logic, qtrim | open: waits for logic, qtrim |
| R5 band search resolution | logic bench, model VCO per corner, band within ½ | logic, model | open: waits for logic and model |
| R6 a wrong band goes unseen | logic bench: band-edge target, railed-vtune false lock, unreachable target | logic | open: waits for logic; vwin built |
| R7 band overlap at ss | vco bench at ss prints tuning over spacing per band | `vco` bench at ss (tune_over_spacing_bNN), row vco_overlap | shown: tuning over spacing ≥ 1.79 at ss, worst overlap 78.6 % at ss (vco bench, schematic); the fault vco_bank_msb drives the row to −100 % |
| R8 peaking at ff | model bench at ff | model | open: waits for model; filter designed for 60° at tt |
| R9 loop run too short | settling run ≥ 300 reference cycles from the corner's fit | `loop` bench, rows lock_tt and lock | shown at tt: 320-cycle settling run from the corner's fit (behavioural oscillator and dividers fitted at tt), row lock_tt met; ss and ff open (operating point); the modulator starts from reset, not from a fitted state (listed) |
| R10 count_err blind to miscounting | test on a synthetic edge list with one N+1 division | tests/test_measure.py; row lock_count | shown: the test reads 1 for one N+1 division and every division for N+1 each time; count_err 0 at tt over the transistor run's divisions against the N_k that the counters sampled |
| R11 dead divided clock at power-up | Icarus reset test with no divided clock; logic bench oscillator-dead case | logic | open: MASH resets asynchronously (rtl/mash.sv); waits for logic |
| R12 trim benches over the CI limit | qtrim ≤ 3 min a sample | qtrim | open: waits for qtrim; averages sized at two poles near 5 MHz in mon |
| R13 oscillator jitter line | model's jitter by source | model | open: waits for model |
