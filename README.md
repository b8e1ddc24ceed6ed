# hush-lane

hush-lane is a fractional-N clock IP for the transmitter of a 5 Gb/s quarter-rate serial link on
SKY130. From a 100 MHz reference it locks a 2.44 to 2.56 GHz PMOS LC oscillator through a
pulse-swallow divider (CML 4/5 prescaler, TSPC counters, retiming flop) driven by a pipelined 24-bit
MASH 1-1-1 modulator with first-stage dither, and divides the oscillator by two in CML to deliver
four quadrature phases at 1.22 to 1.28 GHz into the serializer, with trim loads for quadrature and
duty. A logic block (sequencer, band search, lock detect, registers, trim engine) powers it up,
calibrates it and watches its lock. Supply 1.8 V ± 5 %, −40 to 125 °C.

## Block diagram

```
 ref 100 MHz ──►┌─────┐ up/dn ┌──────────┐ vctrl ┌────┐ vtune  ┌──────────────┐ ckp/ckn  ┌──────┐ i ib q qb ┌─────┐
 (50 Ω, 100 ps) │ pfd ├──────►│ cp + buf ├──────►│ lf ├───┬───►│ vco  (+coil) ├────┬────►│ qdiv ├──────────►│ mon │
            ┌──►└─────┘       └──────────┘       └────┘   │band└──────────────┘    │     └──────┘ 4×40 fF   └─────┘
            │ fb                                   ┌──────┴┐                        │      ▲ trim codes        │ dec
        ┌───┴────┐  pck  ┌──────────┐  mc  ┌───────┤ vwin  │lo,hi                    │      │                   ▼
        │ retime │◄──────┤ counters │─────►│ presc │───────┴──────► logic           │   ┌──┴───────────────────────┐
        └────────┘ div   └────▲─────┘      └───┬───┘ ckp/ckn ◄─────────────────────┘   │ logic: sequencer, band   │
                               │ P,S (N=4P+S)     └─ cg, Gray count of pck ─► search     │ search, lock detect,     │
                          ┌────┴───┐  clocked by the divided clock                      │ registers, trim engine   │
                          │  mash  │◄── int word 24/25, 24-bit fraction ◄───────────────┤ (SystemVerilog)          │
                          └────────┘                                                     └──────────────────────────┘
 bias (constant-gm beta multiplier) feeds cp, vco tail, CML tails, vwin, mon.
```

The oscillator's varactor is a PMOS in inversion, so Kvco is negative; the top level crosses the
phase detector's up and down into the pump so that a late feedback edge raises the frequency.

## Results

Figures of the project's benches at the three corners of the locked limits (tt 1.8 V 27 °C; ss
1.71 V 125 °C, resistors and capacitors high; ff 1.89 V −40 °C, low). Runs: **CI rehearsal** is
`bash .ci/run` on a clean clone of this project at commit 3cc2b21 (both configurations side by side,
100 minutes); at ss its loop bench stopped at the model's comparison (the fit's band out of the model's
reach) and its model bench at the jitter step (the kicks' phases bunched), both mended after it
(design failures; the model bench's ss rows met again in `signoff sim … model --corner ss` at
commit 8475c04: bandwidth 0.680 .. 0.993 MHz, peaking ≤ 1.18 dB, lock time 13.69 µs): **ss by hand** is the loop bench's comparison and figures redone by hand on that
rehearsal's own ss runs with the mended code, and read again, figure for figure, by `signoff sim
signoff/hushlane.toml loop --corner ss` at commit 8475c04 (every loop row met); **qdiv run** is the rehearsal's `signoff run
signoff/qdiv.toml` (SIGNOFF PASS). Every figure is **schematic** (transistor-level SPICE of the
hand-written blocks with junction areas and estimated wire loads; the drawn divider without wire
loads in the IP's configuration), **extracted** (the drawn divider alone, in its own configuration),
**model** or **RTL**. Jitter is an **estimate**. What is unmet or not built stands in `signoff/pending`.

| row (limit) | tt | ss | ff | run | status |
|---|---|---|---|---|---|
| vco_fmin (≤ 2.44 GHz) | 2.331 | 2.274 | 2.380 | CI rehearsal, `vco`, schematic | met |
| vco_fmax (≥ 2.56 GHz) | 2.681 | 2.670 | 2.682 | CI rehearsal, `vco`, schematic | met |
| vco_overlap (≥ 30 %) | 111.1 | 72.5 | 150.9 | CI rehearsal, `vco`, schematic | met |
| vco_stress (own, ≤ 1.95 V) | 1.820 | 1.774 | 1.900 | CI rehearsal, `vco`, schematic | met |
| lock_tt (≤ 100 ps) | 54.2 ps | | | CI rehearsal, `loop`, settling run (321 cycles, behavioural oscillator and dividers fitted at the corner), schematic | met |
| lock (≤ 100 ps) | 54.2 ps | 52.5 ps | 60.5 ps | same (ss by hand) | met |
| lock_count (= 0) | 0 | 0 | 0 | CI rehearsal (ss by hand), `loop`, whole-IP transistor run (10 reference cycles; commanded N against the modulator's reference too) | met |
| lock_sign (= 1) | 1 (+398.9 ps, vtune −15.1 mV) | 1 (+398.9 ps, −9.9 mV) | 1 (+398.9 ps, −21.9 mV) | CI rehearsal (ss by hand), `loop`, whole-IP transistor run | met |
| model_agree (≤ 20 %) | 1.73 % | 1.68 % | 1.99 % | CI rehearsal (ss by hand), `loop`: model against the whole-IP transistor run (against the settling run 13.3 / 11.2 / 13.8 %, printed beside) | met |
| power (≤ 50 mW, tt) | 20.5 mW | | | CI rehearsal, `loop`, whole-IP transistor run | met |
| fit_gap (own, ±1 MHz) | −0.125 | −0.145 | −0.130 | CI rehearsal, `loop`: the IP's oscillator against the fit | met |
| lock_time (≤ 40 µs) | 13.69 µs | 13.69 µs | 13.69 µs | CI rehearsal, `model`: logic RTL in cocotb around the model | met |
| bandwidth (0.6 .. 1.7 MHz) | 0.696 .. 1.078 | 0.680 .. 0.993 | 0.755 .. 1.100 | CI rehearsal, `model`, every band and lock voltage, model | met |
| peaking (≤ 2.5 dB) | 1.08 .. 1.41 | 0.95 .. 1.18 | 1.28 .. 1.64 | CI rehearsal, `model`, model | met |
| jitter (≤ 2.0 ps; stretch 1.5) | 1.022 ps | 1.005 ps | 1.054 ps | CI rehearsal, `model`, estimate from the oscillator's ISF and .noise; ss from `signoff sim signoff/hushlane.toml model --corner ss` at commit 8475c04 (the rehearsal's ss run stopped at this step, mended) | met |
| cp_park / cp_release / cp_replica / cp_match (own) | 0.554 µs / 0.063 µs / 119 ns / 0.39 % | 0.665 / 0.068 / 172 / 0.77 | 0.508 / 0.028 / 88 / 0.28 | CI rehearsal, `cp_hold`, `cp_step`, `cp_match`, schematic | met |
| logic_bench, logic_reset (= 0) | 0 failures, 0 unknown bits | | | CI rehearsal, `logic`, RTL (14 cases, 93 checks) | met |
| qdiv_skew (≤ 2.5°) | 0.311° | 0.383° | 0.369° | qdiv run, `quad`, extracted divider alone, mid-code | met |
| qdiv_duty (≤ 3 %) | 0.97 % | 0.66 % | 0.82 % | qdiv run, `quad`, extracted (7.17 / 6.52 / 7.96 mW) | met |
| qdiv drc, lvs, pex; area | 0 errors (KLayout deck, Magic's full rules); 153 devices, 57 ports match; 2,020 fF of wiring; 36,658 µm² | | | qdiv run, extracted | passed |
| quad_err, duty_err, monitor_sign | — | — | — | qtrim and qmon benches | not built (listed) |
| flow_violations, setup_slack, hold_slack | — | — | — | flow script | not built (listed) |
| ref_spur (stretch) | — | — | — | pump bench | not built (listed) |

Planted faults, each rerun by the sign-off at every corner: `qdiv_missing_via` (the drawn divider's
via2 from each slice's coupling cap to its input trunk left out; check lvs), `vco_bank_msb` (the bank's MSB at bit 3's
weight; row vco_overlap), `cp_r0_long` (the pump's current resistor drawn twice as long; row
bandwidth), `logic_window_rising` (lock windows ending on the reference's rising edges; row
logic_bench). The blocks' own figures are in the datasheet (`doc/datasheet.md`), every review
finding with its status in `doc/design_review.rst`, and every design failure with its cause and fix
in `doc/failures.md`.

![lock at tt](doc/plots/lock_tt.png)
![tuning curves at tt](doc/plots/tuning.png)
![phase noise by source at tt, estimate](doc/plots/phase_noise.png)
![the drawn quadrature divider](doc/plots/qdiv_layout.png)

## Set-up and the two commands

On a fresh machine of this kind (Debian 13 with ngspice 45, Verilator, Icarus, yosys and the
`signoff` command on PATH), as root:

```
bash tools/setup.sh && make loop-tt     # the main job: the typical-corner loop, the oscillator's bands and the model, with their plots
bash tools/setup.sh && make test        # the tests, then the whole sign-off (what CI runs, through .ci/run)
```

`tools/setup.sh` installs the Debian and Python packages the project uses (pinned in
`requirements.txt`, cocotb among them). `make loop-tt` runs the loop, vco and model benches at tt
(`signoff sim`), which print every row with its status, met or not, and writes `doc/plots/lock_tt.png`,
`tuning.png` and `phase_noise.png`; it fails only when a run left no data to plot. `make test` runs
the unit tests (`pytest`) and `signoff run` on each configuration in `signoff/` (the IP,
`signoff/hushlane.toml`, and the drawn quadrature divider, `signoff/qdiv.toml`) side by side, each
one's output printed whole when it ends; it fails if any of them fails. `make loop-long` runs the
whole-IP transistor run for 40 reference cycles at tt (about 95 minutes, outside CI). Outside CI too: `make qdiv-codes CORNER=tt` (every
code of a phase's two trims), `make qdiv-mc` (five mismatch seeds), `make qdiv-noise`, `make gds`
(the divider's GDS from `layout/qdiv.py`), `make extract` (its extraction through signoff, with each
device's parallel fingers merged into one instance with m by `tools/merge_parallel.py`: the netlist
that both configurations simulate) and `make cp-charge` (the pump's charge per cycle against the
feedback edge's offset).

## Sign-off

The project needs `signoff`, the machine's tested sign-off command: it runs the project's benches at
the typical, slow and fast corners and holds each figure to the specification's locked rows
(`signoff/hushlane.limits.toml` and `signoff/qdiv.limits.toml`, byte-equal copies of the locked
limits) and to the project's own rows in `signoff/hushlane.toml`; for the drawn divider it also runs
the kit's DRC (KLayout deck and Magic's full rules), LVS (Magic and netgen) and extraction. Its last line is the verdict, and only **SIGNOFF PASS** is signed
off. **SIGNOFF OPEN** means that everything that failed stands in `signoff/pending`, the one list of
figures not yet met and of parts not built yet, which CI prints.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | one leaf subcircuit a file (hand-written SPICE), `hushlane.sp` the top level, `coil.sp` the coil's pi model |
| `rtl/` | the MASH 1-1-1 (`mash.sv`), the logic (`hl_*.sv`: sequencer, band search, lock detect, registers, trim engine) and the d_cosim wrapper |
| `model/` | the edge-by-edge loop model, the linear loop, the plant the logic bench closes around, the jitter estimate, the modulator's Python reference |
| `benches/` | sign-off benches (`vco.py`, `loop.py`, `model.py`, `logic.py`, the pump's decks), the blocks' short benches, the measurements (`measure.py`), the logic's cocotb bench (`logic/`), noise decks (`noise/`), bench-only behavioural stand-ins (`behavioural/`) |
| `tools/` | kit tables (gm/ID, ft, delay), loop design, cosim build, the extraction's finger merge, plots, set-up, CI's summary of misses |
| `tests/` | unit tests; `cases/` own inputs, `faults/` planted-bug patches for `[[fault]]` entries |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | datasheet, block interfaces, design review table, design failures, plots |
