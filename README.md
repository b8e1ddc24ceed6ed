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

Figures of the project's benches at the three corners of the locked limits: tt (1.8 V, 27 °C), ss
slow-cold (1.71 V, −40 °C, resistors and capacitors high) and ff fast-hot (1.89 V, 125 °C, low). The
extremes bracket the constant-gm bias, so every bench, fed by the bias block at its corner, sees its
spread (ib_vco 101.7 / 68.9 / 156.5 µA). Run: the **CI rehearsal**, `bash .ci/run` on a clean clone of
this project at commit 1bb7caa with an empty HOME (both configurations side by side, 6,209 s on a
machine shared with other runs). `signoff/qdiv.toml` ended SIGNOFF PASS. `signoff/hushlane.toml` ended
SIGNOFF FAIL on two causes, both mended in the commits after it: the jitter row at ff (2.139 ps, the
estimate then taking the tail's noise with the amplitude loop open; the model bench with the loop's
measured response below) and the planted fault vco_bank_msb, whose patch no longer applied to the
wider bank (rebased; the three trim rows stay listed). A clean-clone CI rehearsal of commit b2c97ed (the divider's 8 µm hold pair and its start-up bench qstart; `bash .ci/run` with an empty HOME, 4,935 s) gave tests 718 passed, `signoff/qdiv.toml` SIGNOFF PASS (skew 0.246 .. 0.361°, duty 1.06 .. 1.79 %) and `signoff/hushlane.toml` SIGNOFF OPEN (31 of 34 rows met at every corner, the new qdiv_start among them; the three trim rows listed; lock_count 0 with 128 / 129 edges a phase, vco_stress 1.946 V at ff). The CI run of commit f155dcb (5,477 s) then ended `signoff/hushlane.toml` SIGNOFF OPEN (30 of 33 rows met at every corner; the three trim rows listed; jitter 0.941 .. 1.083 ps, the spur −79.72 .. −75.19 dBc) and `signoff/qdiv.toml` SIGNOFF FAIL on one cause: its quad bench had not ended at tt within its 40-minute time-out (26 and 38 minutes in two rehearsals), since raised to 90. Every figure is **schematic** (transistor-level
SPICE of the hand-written blocks with junction areas and estimated wire loads), with the drawn
quadrature divider **extracted** wherever a bench holds it, or **model**, **RTL** or **routed** (the
logic through the kit's flow). Jitter and the spur are **estimates**.

| row (limit) | tt | ss | ff | run | status |
|---|---|---|---|---|---|
| vco_fmin (≤ 2.44 GHz) | 2.267 | 2.153 | 2.381 | `vco`, schematic, tail from the bias block (amplitude loop), each tank node loaded with the dividers' inputs | met |
| vco_fmax (≥ 2.56 GHz) | 2.726 | 2.625 | 2.817 | `vco` | met |
| vco_overlap (≥ 30 %) | 79.95 | 65.40 | 96.80 | `vco` | met |
| vco_stress (own, ≤ 1.95 V) | 1.860 | 1.750 | 1.946 | `vco`: points, power-up run (bias block's own start-up), 10 µs supply ramp and the dividers' devices driven by the tank; ff: the tail's drain-source in the power-up run | met |
| vco_swing_min / vco_swing_max (own, 0.55 .. 0.70 V) | 0.602 .. 0.677 | 0.555 .. 0.677 | 0.638 .. 0.655 | `vco`: each tank node's peak about 0 V over every band at vtune 0.4, 0.85 and 1.3 V | met |
| vco_msb_overlap (own, ≥ 30 %) | 79.95 | 65.40 | 96.80 | `vco_msb`: bands 15 and 16 alone | met |
| vco_kvco_ratio (own, ≤ 1.5, every chord negative) | 1.161 | 1.093 | 1.155 | `vco`: each band's larger over smaller \|Kvco\| of the chords 0.4 .. 0.85 and 0.85 .. 1.3 V; \|Kvco\| 20.6 .. 39.2 / 19.8 .. 36.2 / 22.3 .. 39.4 MHz/V (listed: vco-kvco) | met |
| lock_tt (≤ 100 ps) | 31.5 ps | | | `loop`, settling run (321 cycles, behavioural oscillator and dividers fitted at the corner; bias, pfd, cp, lf and the MASH as they are) | met |
| lock (≤ 100 ps) | 31.5 ps | 36.0 ps | 30.4 ps | same | met |
| lock_count (= 0) | 0 | 0 | 0 | `loop`, whole-IP transistor run (10 reference cycles, qdiv extracted, its latches given a start state as its own benches do): divisions against the commanded N and the modulator's reference, and each of the four phases' edges (128 / 129 a phase against 128.5 expected, order I, Q, Ib, Qb, worst spacing 0.70 / 0.55 / 0.69° off 90°) | met |
| lock_sign (= 1) | 1 (vtune −16.5 mV) | 1 (−11.6 mV) | 1 (−20.8 mV) | `loop`, whole-IP transistor run | met |
| model_agree (≤ 20 %) | 2.37 % | 1.41 % | 0.74 % | `loop`: model against the whole-IP transistor run (against the settling run 6.50 / 10.11 / 7.40 %, printed beside; the step is not set on the cleaned phase, listed: loop-figures) | met |
| power (≤ 50 mW, tt) | 22.8 mW | (17.4) | (31.3) | `loop`, whole-IP transistor run (the logic's, from its flow, is beside: 9.9 mW, vectorless) | met |
| fit_gap (own, ±1 MHz) | −0.074 | −0.150 | −0.031 | `loop`: the IP's oscillator against the fit | met |
| lock_time (≤ 40 µs) | 13.69 µs | 13.69 µs | 13.69 µs | `model`: logic RTL in cocotb around the model (the flag is a frequency test; listed: loop-figures) | met |
| bandwidth (0.6 .. 1.7 MHz) | 0.771 .. 1.171 | 0.814 .. 1.207 | 0.621 .. 1.078 | `model`, every band and lock voltage, model | met |
| peaking (≤ 2.5 dB) | ≤ 1.32 | ≤ 1.12 | ≤ 1.77 | `model`, model | met |
| jitter (≤ 2.0 ps; stretch 1.5) | 0.986 ps | 1.083 ps | 0.941 ps | `model` (signoff sim of the bench at commit e5ad416, estimate): the oscillator's ISF and .noise through the linear transfer, the tail's and bias's pushing through an upper bound of the amplitude loop's error response from a measured tail step (in the rehearsal, with that loop taken open, 1.891 / 1.085 / 2.139 ps); the modulator's noise folded by the pump is left out (listed: loop-figures) | met |
| ref_spur (stretch, ≤ −45 dBc) | −76.9 | −79.7 | −75.2 | `pump`: pfd, cp and lf at lock with the modulator's offsets, through \|Kvco\| typed from the oscillator bench's largest (39.2 / 36.2 / 39.4 MHz/V; estimate; signoff sim of the bench at commit b395b1b, listed: pump-kvco) | met |
| pfd_reset (own, 150 .. 300 ps) | 205.4 / 198.5 | 230.2 / 220.8 | 204.3 / 197.8 | `pump`, up / dn | met |
| cp_park / cp_release / cp_replica / cp_match (own) | 0.558 µs / 0.067 µs / 132 ns / 0.39 % | 1.444 / 0.077 / 188 / 0.90 | 0.100 / 0.065 / 108 / 0.75 | `cp_hold`, `cp_step`, `cp_match`, schematic, bias-fed | met |
| cp_icp_r1 (own, 3.0 .. 4.0 V) | 3.506 | 3.063 | 3.714 | `cp_match` | met |
| logic_bench, logic_reset (= 0) | 0 failures, 0 unknown bits | | | `logic`, RTL | met |
| flow_violations (= 0), hold_slack (≥ 0) | 0; +0.1625 ns (fast) | | | `flow`, routed, kit's slow and fast views, 5 % derate | met |
| setup_slack (≥ 0) | +0.0653 ns (slow view) | | | `flow`, routed | met |
| qdiv_skew (≤ 2.5°) | 0.246° | 0.261° | 0.361° | `quad` of `signoff/qdiv.toml`, extracted divider alone, mid-code, bias-fed, driven by the oscillator (0.636 / 0.608 / 0.646 V a side); signoff sim on the 8 µm hold pair | met |
| qdiv_duty (≤ 3 %) | 1.06 % | 1.20 % | 1.79 % | `quad`, extracted, same runs | met |
| qdiv_start (own, = 0) | 0 | 0 | 0 | `qstart`: the IP's power-up with nothing preset (bias block's en, band 16, fast high, vtune at vmid), schematic blocks with qdiv extracted, four phases over the last 50 ns; the phases rise from 0.698 / 0.814 / 0.474 µs (clean-clone CI rehearsal at b2c97ed); 0 at the four crossings too (signoff sim by hand); with the earlier 5 µm hold pair 256 at ff | met |
| qdiv drc, lvs, pex; area (stretch) | 0 errors (KLayout deck, Magic's full rules); 153 devices, 57 ports match; 42,382 µm² | | | `signoff/qdiv.toml`, extracted | passed |
| monitor_sign (= 1, 5 samples) | 1 (5 of 5); offset 0.061 .. 0.523° | 1 (5 of 5) | 1 (5 of 5) | `qmon` (`make qmon`, outside CI), schematic, mismatch, at the earlier corners (ss 1.71 V 125 °C, ff 1.89 V −40 °C); not run at the present ss and ff | met outside CI at the earlier corners (listed) |
| quad_err (≤ 1.5°, 5 samples) | **2.017** / 1.406 / 1.129 / 0.703 / **1.513°**, 3 of 5 met | not run | not run | `qtrim` (`make qtrim CORNER=tt`, outside CI, at commit b8078aa, before the divider's present cut) | **missed** (listed) |
| duty_err (≤ 1.0 %, 5 samples) | 0.841 / 0.925 / 0.967 / **1.266** / **1.181 %**, 3 of 5 met | not run | not run | `qtrim`, same run | **missed** (listed) |

The crossings (`make crossings`, outside CI): the former extremes (slow at 1.71 V 125 °C passives
high, fast at 1.89 V −40 °C passives low) and slow and fast at 125 °C with passives low, each block's
shortest bench on the present blocks and oscillator (MIM tank), recorded in the datasheet
("Crossings"). The model bench's bandwidth there is 0.841 .. 1.174 / 0.607 .. 1.081 / 0.668 .. 1.083 MHz
at x_ss_hot / x_ss_plow / x_ff_hot (model); at x_ff_cold it printed 0.574 MHz at 4 of 94 lock points
and stopped on the kit's negative channel noise of the on bank switches (listed), and the end
bands' swing reads 0.545 V at x_ss_hot and 0.725 V at x_ff_cold against 0.55 .. 0.70 (listed).

Planted faults, each rerun by the sign-off at every corner (caught in the rehearsal at 5d0707b, 111 s
for the IP's three, 5 s for the divider's; in the rehearsal at 1bb7caa `vco_bank_msb`'s patch no
longer applied to the wider bank and was rebased after it, the other three caught): `qdiv_missing_via` (the drawn divider's via2 from each
slice's coupling cap to its input trunk left out; check lvs), `vco_bank_msb` (the bank's MSB at bit
3's weight; row vco_msb_overlap, −100 % on the earlier bank), `cp_r0_long` (the pump's current resistor drawn twice as
long; row cp_icp_r1, 1.68 .. 1.92 V), `logic_window_rising` (lock windows ending on the reference's
rising edges; row logic_bench, 28 failures). The blocks' own figures are in the datasheet
(`doc/datasheet.md`), every review finding with its status in `doc/design_review.rst`, and every
design failure with its cause and fix in `doc/failures.md`.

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
`requirements.txt`, cocotb among them, and fracpll, the outside package the tests hold the loop model's
bandwidth, peaking, margin and modulator noise to: datasheet, "Cross-check against fracpll"). `make loop-tt` runs the loop, vco and model benches at tt
(`signoff sim`), printing a line as each run starts and ends (bench, corner, elapsed time; the loop
alone takes about 25 minutes), then every row with its status, met or not, and writes its plots to
`build/plots/` (`lock_tt.png`, `tuning.png`, `phase_noise.png`); it fails only when a run left no data
to plot. `make doc-plots` copies those plots over the committed ones in `doc/plots/`. `make test` runs
the unit tests (`pytest`) and `signoff run` on each configuration in `signoff/` (the IP,
`signoff/hushlane.toml`, and the drawn quadrature divider, `signoff/qdiv.toml`) side by side, each
one's output printed whole when it ends; it fails if any of them fails. `make loop-long` runs the
whole-IP transistor run for 40 reference cycles at tt (about 95 minutes, outside CI). Outside CI too: `make qdiv-codes CORNER=tt` (every
code of a phase's two trims), `make qdiv-mc` (five mismatch seeds), `make qdiv-noise`, `make qdiv-gm CORNER=ss` (the converter's gm/2πC at 0.4 V a side), `make qdiv-drive CORNER=C` (the divider driven from its symmetric state at 0.2 .. 0.7 V a side; C may be a crossing), `make gds`
(the divider's GDS from `layout/qdiv.py`), `make extract` (its extraction through signoff, with each
device's parallel fingers merged into one instance with m by `tools/merge_parallel.py`: the netlist
that both configurations simulate), `make cp-charge` (the pump's charge per cycle against the
feedback edge's offset), `make flow` (the logic through the kit's stock OpenROAD flow, as the sign-off's
`flow` bench), `make qmon CORNER=tt` and `make qtrim CORNER=tt` (the monitor's and the trim's benches
with their five mismatch samples, `longruns/trim.toml`: too slow for CI yet) and `make crossings`
(each block's shortest bench at the crossings of the specification's ranges, about 95 minutes).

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
| `longruns/` | the configuration of the benches run outside CI (qmon, qtrim), which takes `signoff/hushlane.toml` whole |
| `crossings/` | the crossings' configuration and make target, and the oscillator's end-band bench with the real bias |
| `flow/` | the logic's wrapper, flow configuration and constraints for the kit's stock OpenROAD flow |
| `layout/` | `qdiv.py`, the gdstk script of the drawn quadrature divider |
| `doc/` | datasheet, block interfaces, design review table, design failures, plots |
