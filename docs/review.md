# Review table

Each finding of the plan's design review ("Design review of the plan", findings R1 to R13) with the
run or test that answers it and its status. Status words: **shown** (the named run was made and
answers it), **built** (the part exists, its run is not yet in CI), **open** (the part it waits for
is named). Figures are schematic unless said.

| finding | what must show it | run or test | status |
|---|---|---|---|
| R1 loop sign, varactor bias | vco bench prints signed Kvco per band; loop row lock_sign | `vco` bench (kvco_mhz_per_v_bNN), `loop` bench (correction_ok) | see below |
| R2 monitor XOR pin asymmetry | qmon reads ±1° right, offset at 0° in both chop phases | qmon bench | open: waits for qmon |
| R3 duty sensed as a difference | qtrim with +2 % common duty on I and Ib | qtrim bench | open: waits for qtrim; mon compares each phase with its own complement |
| R4 duty moves the quadrature null | logic bench order case; qtrim with 2 % I/Q duty difference | logic, qtrim | open: waits for logic, qtrim |
| R5 band search resolution | logic bench, model VCO per corner, band within ½ | logic, model | open: waits for logic and model |
| R6 a wrong band goes unseen | logic bench: band-edge target, railed-vtune false lock, unreachable target | logic | open: waits for logic; vwin built |
| R7 band overlap at ss | vco bench at ss prints tuning over spacing per band | `vco` bench at ss (tune_over_spacing_bNN), row vco_overlap | see below |
| R8 peaking at ff | model bench at ff | model | open: waits for model; filter designed for 60° at tt |
| R9 loop run too short | settling run ≥ 300 reference cycles from the corner's fit | `loop` bench, rows lock_tt and lock | see below |
| R10 count_err blind to miscounting | test on a synthetic edge list with one N+1 division | tests/test_measure.py; row lock_count | see below |
| R11 dead divided clock at power-up | Icarus reset test with no divided clock; logic bench oscillator-dead case | logic | open: MASH resets asynchronously (rtl/mash.sv); waits for logic |
| R12 trim benches over the CI limit | qtrim ≤ 3 min a sample | qtrim | open: waits for qtrim; averages sized at two poles near 5 MHz in mon |
| R13 oscillator jitter line | model's jitter by source | model | open: waits for model |
