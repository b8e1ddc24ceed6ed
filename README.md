# hush-lane

hush-lane is a fractional-N clock IP for the transmitter of a 5 Gb/s quarter-rate serial link on
SKY130. From a 100 MHz reference it locks a 2.44 to 2.56 GHz PMOS LC oscillator through a
pulse-swallow divider (CML 4/5 prescaler, TSPC counters, retiming flop) driven by a pipelined 24-bit
MASH 1-1-1 modulator with first-stage dither, and divides the oscillator by two in CML to deliver
four quadrature phases at 1.22 to 1.28 GHz into the serializer, with trim loads for quadrature and
duty. Supply 1.8 V ± 5 %, −40 to 125 °C.

## Block diagram

```
 ref 100 MHz ──►┌─────┐ up/dn ┌──────────┐ vctrl ┌────┐ vtune  ┌──────────────┐ ckp/ckn  ┌──────┐ i ib q qb ┌─────┐
 (50 Ω, 100 ps) │ pfd ├──────►│ cp + buf ├──────►│ lf ├───┬───►│ vco  (+coil) ├────┬────►│ qdiv ├──────────►│ mon │
            ┌──►└─────┘       └──────────┘       └────┘   │band└──────────────┘    │     └──────┘ 4×40 fF   └─────┘
            │ fb                                   ┌──────┴┐                        │      ▲ trim codes        │ dec
        ┌───┴────┐  pck  ┌──────────┐  mc  ┌───────┤ vwin  │lo,hi                    │      │                   ▼
        │ retime │◄──────┤ counters │─────►│ presc │───────┴──────► logic           │   ┌──┴───────────────────────┐
        └────────┘ div   └────▲─────┘      └───┬───┘ ckp/ckn ◄─────────────────────┘   │ logic: sequencer, band   │
                               │ P,S (N=4P+S)     └─ pck (÷4, mc held) ─► band count    │ search, lock detect,     │
                          ┌────┴───┐  clocked by the divided clock                      │ registers, trim engine   │
                          │  mash  │◄── int word 24/25, 24-bit fraction ◄───────────────┤ (SystemVerilog)          │
                          └────────┘                                                     └──────────────────────────┘
 bias (constant-gm beta multiplier) feeds cp, vco tail, CML tails, vwin, mon.
```

The oscillator's varactor is a PMOS in inversion, so Kvco is negative; the top level crosses the
phase detector's up and down into the pump so that a late feedback edge raises the frequency.

## Results

Figures of the sign-off run (`signoff run signoff/hushlane.toml`, CI) unless a row says otherwise.
Every figure is **schematic** (transistor-level SPICE of the hand-written blocks with junction areas
and estimated wire loads; nothing is drawn or extracted yet) or **model**; none is extracted. The
verdict is **SIGNOFF OPEN**: what is unmet or not built stands in `signoff/pending`.

| row (limit) | tt | ss | ff | run | status |
|---|---|---|---|---|---|
| vco_fmin (≤ 2.44 GHz) | 2.346 | 2.285 | 2.401 | `vco` bench, schematic | met |
| vco_fmax (≥ 2.56 GHz) | 2.694 | 2.679 | 2.703 | `vco` bench, schematic | met |
| vco_overlap (≥ 30 %) | 103.3 | 78.6 | 123.5 | `vco` bench, schematic | met |
| lock_tt (≤ 100 ps) | 32.8 ps | | | `loop` bench, settling run (320 cycles; behavioural oscillator and dividers fitted at tt), schematic | met |
| lock (≤ 100 ps) | 32.8 ps | no figure | no figure | `loop` bench | unmet at ss, ff: the whole IP's DC operating point does not converge there |
| lock_count (= 0) | 0 | no figure | no figure | `loop` bench, whole-IP transistor run (10 reference cycles), schematic | unmet at ss, ff (same) |
| lock_sign (= 1) | 1 (start +398.8 ps, vtune −13.3 mV) | no figure | no figure | `loop` bench, whole-IP transistor run, schematic | unmet at ss, ff (same) |
| power (≤ 50 mW, tt) | 17.7 mW | | | `loop` bench, whole-IP transistor run, schematic | met |
| model_agree (≤ 20 %) | — | — | — | needs the loop model | not built |
| lock_time, bandwidth, peaking, jitter | — | — | — | model bench | not built (filter design alone, model: bandwidth 1.00 MHz, peaking 1.14 dB at tt; `tools/loop_design.py`) |
| quad_err, duty_err, monitor_sign | — | — | — | qtrim and qmon benches | not built |
| logic_bench, logic_reset, flow rows | — | — | — | logic bench and flow | not built |

Planted fault: `vco_bank_msb` (the bank's MSB drawn at bit 3's weight) turns row vco_overlap to
−100 % (a band folds back); the sign-off's faults check reruns it at every corner.
Blocks' own figures (schematic, with their benches) are in the datasheet, `docs/datasheet.md`;
the design review's findings and their status in `docs/review.md`, the second review's cases in
`doc/design_review.rst`, and every design failure with its cause and fix in `docs/failures.md`.

![lock at tt](docs/plots/lock_tt.png)
![tuning curves at tt](docs/plots/tuning.png)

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
the unit tests (`pytest`), then `signoff run signoff/hushlane.toml`. `make loop-long` runs the
whole-IP transistor run for 40 reference cycles at tt (about 95 minutes, outside CI).

## Sign-off

The project needs `signoff`, the machine's tested sign-off command: it runs the project's benches at
the typical, slow and fast corners and holds each figure to the specification's locked rows
(`signoff/hushlane.limits.toml`, a byte-equal copy of the locked limits) and to the project's own
rows in `signoff/hushlane.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is signed
off. **SIGNOFF OPEN** means that everything that failed stands in `signoff/pending`, the one list of
figures not yet met and of parts not built yet, which CI prints.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | one leaf subcircuit a file (hand-written SPICE), `hushlane.sp` the top level, `coil.sp` the coil's pi model |
| `rtl/` | the MASH 1-1-1 (`mash.sv`), the logic (`hl_*.sv`: sequencer, band search, lock detect, registers, trim engine) and the d_cosim wrapper |
| `model/` | the edge-by-edge loop model, the linear loop, the plant the logic bench closes around, the jitter estimate, the modulator's Python reference |
| `benches/` | sign-off benches (`vco.py`, `loop.py`, `model.py`, `logic.py`, the pump's decks), the blocks' short benches, the measurements (`measure.py`), the logic's cocotb bench (`logic/`), noise decks (`noise/`), bench-only behavioural stand-ins (`behavioural/`) |
| `tools/` | kit tables (gm/ID, ft, delay), loop design, cosim build, plots, set-up |
| `tests/` | unit tests; `cases/` own inputs, `faults/` planted-bug patches for `[[fault]]` entries |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | datasheet, block interfaces, design review table, design failures, plots |
