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

RESULTS_TABLE

## Set-up and the two commands

On a fresh machine of this kind (Debian 13 with ngspice 45, Verilator, Icarus and the `signoff`
command on PATH), as root:

```
bash tools/setup.sh && make loop-tt     # the main job: the typical-corner loop, docs/plots/lock_tt.png and tuning.png
bash tools/setup.sh && make test        # the tests, then the whole sign-off (what CI runs, through .ci/run)
```

`tools/setup.sh` installs the Debian and Python packages the project uses (pinned in
`requirements.txt`). `make test` runs the unit tests (`pytest`), then `signoff run
signoff/hushlane.toml`.

## Sign-off

The project needs `signoff`, the machine's tested sign-off command: it runs the project's benches at
the typical, slow and fast corners and holds each figure to the specification's locked rows
(`signoff/hushlane.limits.toml`, a byte-equal copy of the locked limits). Its last line is the
verdict, and only **SIGNOFF PASS** is signed off. **SIGNOFF OPEN** means that everything that failed
stands in `signoff/pending`, the one list of figures not yet met and of parts not built yet, which CI
prints.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | one leaf subcircuit a file (hand-written SPICE), `hushlane.sp` the top level, `coil.sp` the coil's pi model |
| `rtl/` | the MASH 1-1-1 (`mash.sv`) and its d_cosim wrapper |
| `benches/` | sign-off benches (`vco.py`, `loop.py`), the blocks' short benches, the measurements (`measure.py`), bench-only behavioural stand-ins (`behavioural/`) |
| `tools/` | kit tables (gm/ID, ft, delay), loop design, cosim build, plots, set-up |
| `tests/` | unit tests; `cases/` own inputs, `faults/` planted-bug patches for `[[fault]]` entries |
| `signoff/` | configuration, locked limits, pending list |
| `docs/` | block interfaces, review table, design failures, datasheet, plots |
