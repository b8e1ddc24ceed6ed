# hush-lane block interfaces

What each leaf block may assume of its neighbours: levels, currents, loads, senses. The ports and
their SPICE order are the architecture's block table; this page fixes what flows through them.
Each block's header cites the section of this page that it relies on.

## Supplies and static codes
- `vdd` 1.8 V ± 5 % (1.71 V at ss, 1.89 V at ff), `vss` 0 V. Decks take the supply from `{vdd}`.
- Static codes (band, trim, P/S presets, icp) are 0 V or vdd, tied as tie cells would tie them.
- Every digital input is driven by a real gate (a kit cell or the block before it) with real edges;
  benches drive clocks through 50 ohm with 100 ps edges.

## Bias (constant-gm beta multiplier): what each bias port carries
| port | what | at tt | consumer side |
|---|---|---|---|
| `en` | 1.8 V logic, high enables every current | | |
| `ib_cp` | current **sunk** by an nfet mirror in bias from the consumer's pin | 20 µA | cp: diode-connected pfet_01v8 from vdd at its `ib` pin |
| `ib_vco` | current **sunk** by bias from the consumer's pin | 100 µA | vco: diode-connected pfet_01v8 at `ib`, mirrored to the tail |
| `ib_mon` | current **sunk** by bias from the consumer's pin | 20 µA | mon: diode-connected pfet_01v8 at `ib` |
| `vb_cml` | gate voltage of a diode-connected nfet_01v8 in bias, L = 0.5 µm, 10 µA per µm of W | 100 µA in W = 10 µm | presc, qdiv and vwin: nfet tails of L = 0.5 µm, W scaled to the current (10 µA/µm) |

A consumer's `ib` pin sits near vdd − |Vgs,p| (about 0.7 to 1.1 V; 0.78 V at the oscillator at tt); bias keeps its sinking mirrors
saturated down to 0.5 V. `vb_cml` is a gate net: consumers load it only with gates (and its wire).
vwin's `ib` port is fed from `vb_cml`.

## Loop sign (architecture, "Loop sign")
- The oscillator's varactor is a PMOS in inversion (gate on the tank, source, drain and body at
  vtune), so **Kvco < 0**: a higher vtune gives a lower frequency. Nominal |Kvco| ≈ 25 MHz/V.
- pfd: `up` is high from a ref rising edge until the next fb rising edge (ref leads);
  `dn` is high from a fb rising edge until the next ref rising edge (fb leads); `upb`, `dnb` are
  their complements.
- cp: `up` high sources Icp into `vctrl` (vctrl rises); `dn` high sinks Icp (vctrl falls).
- A late feedback edge must raise the frequency, so vtune must fall: the top level wires pfd `up`
  to cp `dn` and pfd `dn` to cp `up` (with their complements). That crossing lives in the top level
  alone, never inside a block.

## Filter and control voltage
- `vctrl`/`vtune` window 0.4 .. 1.3 V; `hold` (active high) parks vctrl at vmid ≈ 0.85 V.
- Loop targets (typical): Icp = 300 µA at icp code 2 (icp1 = 1, icp0 = 0), N = 24.5, |Kvco| = 25 MHz/V,
  closed-loop −3 dB bandwidth ≈ 1.0 MHz, phase margin ≥ 60°, third pole ≥ 5 × crossover.

## Oscillator and tank
- `outp`/`outn` are the tank nodes brought out to the dividers: DC 0 V (the coil's tap `ct` is at
  vss), swing ≥ 0.5 V peak on each side, 2.44 .. 2.56 GHz in the used bands. A divider must
  AC-couple the tank (kit MIM cap into its own bias), and its input capacitance is part of the tank:
  each divider's input may load each tank node with at most 25 fF.
- `band[4:0]`: a higher code gives a higher frequency (fewer bank capacitors switched in).
- `lp`/`ln`: the coil's ends; the coil (`ip/coil.sp`, ports lp ln ct vss) is a pi model with Q = 10
  at 2.5 GHz and stays outside every drawn cell.

## Feedback dividers
- presc: ÷4 with `mc` low, ÷5 with `mc` high; `pck` is a rail-to-rail CMOS clock. With the tank
  still, `pck` rests low and the prescaler does not run by itself (its converter is AC-coupled with
  an offset, its clock buffer latches), so the TSPC counters never float with `pck` high at DC.
- counters: pulse swallow, one division of the oscillator lasts 4P + S cycles (P 5..7, S 0..3,
  S < P). `p[2:0]`, `s[1:0]` are loaded once each division; the header of `ip/counters.sp` states the
  edge at which they are sampled and which division they set. With S = 0, `mc` stays low for the
  whole division, so `pck` is the oscillator divided by 4 (the band search counts `pck` so).
- counters also give `cg[1:0]`, a 2-bit Johnson count of `pck` (00, 01, 11, 10: Gray), for the band
  search: the logic counts `cg1` (pck/4, up to 181 MHz) and reads `cg[1:0]` at a window's ends.
- retime: `fb` is `div` retimed by `pck` (rising edge), so fb edges sit on pck edges.
- The MASH 1-1-1 (`rtl/mash.sv`) is clocked by the divided clock, reaches the counters through
  d_cosim (Verilator, one input vector, one output vector) and kit buffers.

## Quadrature divider and loads
- qdiv drives `i ib q qb` rail-to-rail into 40 fF each (kit MIM in the top level or bench) plus the
  monitor's inputs. Trim codes at mid-code: each phase's `dly_*[5:0]` and `dty_*[5:0]` = 32.

## Wire loads and junctions
Every transistor carries ad, as, pd, ps (for a finger of width W: ad = as = 0.29·W µm²,
pd = ps = 2·(W + 0.29) µm, divided among fingers as drawn). Each net that leaves a device group carries
an estimated wire capacitance `Cw_NAME NET vss CAP` with its length in the comment, at 0.1 fF/µm for
met1/met2 routing. The drawn divider (qdiv) carries none: its wiring comes from its extraction.

## Quadrature and duty: what the figures mean
- The quadrature error of the four phases is the worst of the four adjacent rising-edge spacings
  (I→Q, Q→Ib, Ib→Qb, Qb→I) against 90°, never the I→Q spacing alone. The XOR pair of the monitor
  reads 4φ + 2(dQ − dI) and holds no Ib: a late Ib, or Q late with Qb early, nulls it. The trim and
  monitor to come must observe and correct every phase's own timing (for example a delay code on
  each phase, and monitor selections XOR(Ib,Q) against XOR(Ib,Qb) and XOR(Q,I) against XOR(Q,Ib)).
- The duty of each phase is its high time over the period, each phase against its own complement.

## Rules for the logic (not built yet)
- Band search counts `pck` with the prescaler held at ÷4: from before the first count until the
  search ends the logic drives S = 0 and a fixed P (the counters keep `mc` low for S = 0), and
  the MASH is held in reset or bypassed for that time. A loop model must derive `pck` from the P and
  S actually driven, never from fvco/4 alone.
- The vtune window (vwin) chooses the band before lock only. After lock, loss of lock is declared
  on phase error alone (the frequency-window count over several tries), and band and vctrl are left
  untouched while the phase holds; a slow drift of vtune past a window threshold is not a loss of
  lock. The logic bench carries a drift case.

## Multipliers
`m=` on an own subcircuit that wraps kit MOSFETs does not scale their current in ngspice 45 (m = 16
gave the current of m = 1 in the kit-table runs); it does act on a kit device directly and on a
resistor. Scale with `m` on the kit device itself.

`nf` > 1 on a kit MOSFET is not trusted either: in ngspice 45 with the kit's binned models, a
two-finger device disagrees with two one-finger devices of the same finger width by up to 8 times
(nfet_01v8 W = 6, nf = 2, L = 0.15: 35 µA against 260 µA at VGS = VDS = 0.9 V, tt; a scratch scan of
finger widths 0.42 to 7 µm at L = 0.15, 0.25, 0.5 found ratios from 0.13 to 2.2). The model's bin is
chosen from the whole W while the device is evaluated per finger. Every kit MOSFET here is written
with nf = 1 and its fingers counted by `m` (W, ad, as, pd, ps per finger).
