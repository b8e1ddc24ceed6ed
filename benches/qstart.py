#!/usr/bin/env python3
"""qstart: the quadrature divider started as the IP starts it (row qdiv_start).

Run by signoff once per corner (cell = bias, vco, presc, qdiv) with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set; writes one plain ngspice deck into SIGNOFF_DIR that includes the
corner's header, the cells' netlist (the drawn divider extracted) and the coil (ip/coil.sp).

The deck is the IP's power-up as the sequencer makes it, with nothing preset:
  supply   vdd at the corner's value from t = 0; the bias block's en rising at 1 ns (0.1 ns edge), so
           the block's own start-up brings every current up, vb_cml of the CML tails among them
  codes    the sequencer's and the registers' power-up codes: band 16, fast high (the tail's filter
           bypassed, as the sequencer holds it for its first 3 us), hold (vtune parked at the pump's
           vmid, 68/144 of vdd: here a source through 1 kohm with the filter's last capacitor at the
           pin), every delay and duty trim at its reset code 32
  blocks   the bias block, the oscillator with its coil (tap at vss), the prescaler (mc low: divide
           by 4, pck into 45 fF of kit MIM) and the drawn divider on the tank with the top level's
           5 fF of tank wire, both fed by the bias block's vb_cml; on each phase the serializer's
           40 fF kit MIM and the top level's 10 fF of wire
  start    no initial condition on the latches, the slices or the tank: the operating point has the
           tank still and the latches in their symmetric state; noise-sized kicks across the tank
           (2 uA for 0.3 ns every 10 ns, 0.6 fC) stand for the noise that starts the oscillator
  run      T_END at steps of at most TMAX (trapezoidal)
Judged over the last WINDOW of the run (measure.quad_phases): each phase's rising edges that swing
rail to rail (from below 10 % to above 90 % of vdd, measure.swing_edges) against the tank's rising
zero crossings (outp - outn): each phase must rise once every two tank cycles, in the order I, Q, Ib,
Qb, each 90 +- 45 degrees after the one before.

Prints `name = number`:
  start_err        count_err + order_err of the four phases over the window (0: all four divide the
                   tank by two in order; a dead phase adds about WINDOW x f_tank / 2, a stopped
                   divider about four times that)
  start_count_err, start_order_err, the two parts; edges_i, edges_q, edges_ib, edges_qb and
                   edges_expected (half the tank's rising edges in the window)
  start_skew_deg   worst |spacing - 90| of the steps in turn (999 where no two phases rose in turn)
  phase_high_min   the lowest of the four phases' maxima over the window, over vdd (1: rail)
  phase_low_max    the highest of their minima, over vdd (0: rail)
  ftank_ghz        the tank's frequency over the window; fphase_ghz phase I's (0 where I has fewer
                   than two edges)
  tank_amp_v       half the peak-to-peak of outp over the window (the divider's input a side)
  t_start_us       the first full-swing edge from which every phase rises at most 1.5 divided periods
                   after its last edge until the window's end (the latest of the four); -1 where a
                   phase does not rise that way through the window
  start_amp_v      half the peak-to-peak of outp over the 10 ns before t_start_us (-1 where -1 above)
Exits non-zero when the simulation fails or a figure cannot be made.
"""
from __future__ import annotations

import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from model_loader import model_bench  # noqa: E402

COIL = ROOT / "ip" / "coil.sp"
BAND = 16                 # the sequencer's reset band (rtl/hl_seq.sv, hl_regs.sv)
TRIM_CODE = 32            # every dly and dty register's reset code (rtl/hl_regs.sv): bit 5 at vdd
VMID = 68.0 / 144.0       # vtune parked at the pump's vmid (ip/cp.sp), a share of vdd
T_EN = 1e-9               # s: en of the bias block rises here (0.1 ns edge)
T_END = 1.3e-6            # s: the run's end. At ss (slowest start) the tail's gate settles, with fast
                          # high, in about 1 us (the oscillator's bypass design note)
TMAX = 20e-12             # s: the largest step (20 a tank cycle at 2.5 GHz, as the oscillator bench's
                          # power-up run); ngspice shortens it at every edge
WINDOW = 50e-9            # s: the last 50 ns are judged: about 62 divided periods
SWING = (0.1, 0.9)        # a full-swing edge: from below 10 % to above 90 % of vdd
TOL_DEG = 45.0            # measure.quad_phases: an edge nearer its neighbour's place than its own
GAP = 1.5                 # t_start_us: a phase runs on while its edges are at most 1.5 divided periods apart
AMP_SPAN = 10e-9          # s: start_amp_v is read over the 10 ns before t_start
TIMEOUT_S = 3000          # s: one run took 6 to 10 minutes with eight runs at once on eight cores (signoff sim);
                          # own time-out in the configuration is longer
PHASES = ("i", "q", "ib", "qb")
VECTORS = ("outp", "outn", "i", "q", "ib", "qb")

DECK = """\
* qstart: the quadrature divider started as the IP powers up (row qdiv_start), corner {corner}
.include {header}
.include {netlist}
.include {coil}
.options method=trap
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vhi hi 0 {{vdd}}
* the bias block: en rising at {t_en_ns:g} ns, its own start-up; ib_cp and ib_mon sink from vdd
Ven en 0 pwl(0 0 {t_en:g} 0 {t_en_r:g} {{vdd}})
Xbias vdd vss en vdd ib_vco vb_cml vdd bias
Cw_vb_cml vb_cml vss 40f
Cw_ib_vco ib_vco vss 30f
* the sequencer's power-up: band {band}, fast high, vtune parked at vmid ({vmid:.4f} vdd) through 1 kohm,
* the filter's last capacitor (1.9 pF kit MIM) at the pin
Vtn vts 0 {{{vmid:.6f}*vdd}}
Rtn vts vtune 1k
XCtn vtune vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Vfast fast 0 {{vdd}}
Xcoil lp ln vss vss coil
Xvco vdd vss vtune {bits} fast ib_vco lp ln outp outn vco
Cw_outp outp vss 5f
Cw_outn outn vss 5f
* noise-sized kicks across the tank (0.6 fC every 10 ns): nothing else starts it
Ikick lp ln pulse(0 2u 1n 10p 10p 300p 10n)
* the prescaler, mc low (divide by 4), pck into 45 fF of kit MIM (the counters', retime's and the logic's inputs)
Xpresc vdd vss outp outn vb_cml vss pck presc
XCpck pck vss sky130_fd_pr__cap_mim_m3_1 W=4.6 L=4.6
* the drawn divider, every trim at code {code}; each phase: the serializer's 40 fF kit MIM and 10 fF of wire
Xqdiv vdd vss outp outn vb_cml {trims} i ib q qb qdiv
XCsi i vss sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCsib ib vss sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCsq q vss sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCsqb qb vss sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
Cw_i i vss 10f
Cw_ib ib vss 10f
Cw_q q vss 10f
Cw_qb qb vss 10f
.control
set num_threads=1
save {saves}
tran {tmax:g} {t_end:g} 0 {tmax:g}
wrdata {data} {saves}
quit
.endc
.end
"""


def bits_of(band):
    """Tie nets for band4..band0 (SPICE order): vdd for a 1, vss for a 0."""
    if not (isinstance(band, int) and 0 <= band < 32):
        raise ValueError(f"band {band!r} is not a code 0..31")
    return " ".join("vdd" if (band >> k) & 1 else "vss" for k in range(4, -1, -1))


def trim_ties(code):
    """Tie nets of one six-bit code, bit 5 first (hi for a 1), for all eight of qdiv's trims."""
    if not (isinstance(code, int) and 0 <= code < 64):
        raise ValueError(f"trim code {code!r} is not 0..63")
    one = " ".join("hi" if (code >> k) & 1 else "vss" for k in range(5, -1, -1))
    return " ".join([one] * 8)


def write_deck(corner, header, netlist, workdir):
    """The deck and its data file's paths."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck, data = workdir / "qstart.sp", workdir / "qstart.txt"
    deck.write_text(DECK.format(corner=corner, header=pathlib.Path(header).resolve(),
                                netlist=pathlib.Path(netlist).resolve(), coil=COIL, t_en=T_EN,
                                t_en_r=T_EN + 0.1e-9, t_en_ns=T_EN * 1e9, band=BAND, bits=bits_of(BAND),
                                vmid=VMID, code=TRIM_CODE, trims=trim_ties(TRIM_CODE),
                                saves=" ".join(f"v({v})" for v in VECTORS), tmax=TMAX, t_end=T_END,
                                data=data))
    return deck, data


def half_pp(t, v, t0, t1):
    """Half the peak-to-peak of v over [t0, t1]; fewer than two samples there raise."""
    s = (t >= t0) & (t <= t1)
    if np.count_nonzero(s) < 2:
        raise MeasureError(f"half_pp: fewer than two samples in [{t0:.6g}, {t1:.6g}]")
    return 0.5 * float(np.max(v[s]) - np.min(v[s]))


def run_start(edges, t_end, t_div, gap=GAP):
    """The first edge of the run of edges that goes on to t_end with no step longer than gap x t_div
    (the last edge too must lie within gap x t_div of t_end); None where no such run exists."""
    e = np.asarray(edges, dtype=float)
    if not (t_div > 0 and gap > 0):
        raise MeasureError(f"run_start: divided period {t_div!r} and gap {gap!r} must be positive")
    if e.size == 0 or t_end - e[-1] > gap * t_div:
        return None
    k = e.size - 1
    while k > 0 and e[k] - e[k - 1] <= gap * t_div:
        k -= 1
    return float(e[k])


def start_figures(w, vdd, window=WINDOW, swing=SWING):
    """The figures of the docstring from a run's vectors w ({"t", outp, outn, i, q, ib, qb})."""
    for name in ("t",) + VECTORS:
        if name not in w:
            raise MeasureError(f"start_figures: no vector {name!r}")
    vdd = float(vdd)
    if not vdd > 0:
        raise MeasureError(f"start_figures: vdd {vdd!r}")
    t = np.asarray(w["t"], dtype=float)
    t1 = float(t[-1])
    t0 = t1 - window
    if not t0 > t[0]:
        raise MeasureError(f"start_figures: the run ({t[0]:.6g} .. {t1:.6g} s) is shorter than the window")
    vd = np.asarray(w["outp"], dtype=float) - np.asarray(w["outn"], dtype=float)
    osc = measure.edges(t, vd, 0.0, rising=True)
    # the tank's edges from the last one at or before the window on: the noise-driven crossings of a
    # tank still starting, long before the window, would set quad_phases' span test's mean period
    before = np.nonzero(osc <= t0)[0]
    if before.size == 0:
        raise MeasureError("start_figures: the tank has no rising edge before the window")
    osc = osc[before[-1]:]
    lo, hi = swing[0] * vdd, swing[1] * vdd
    ph = [measure.swing_edges(t, w[n], lo, hi) for n in PHASES]
    quad = measure.quad_phases(osc, ph, t0, t1, TOL_DEG)
    w_osc = osc[(osc > t0) & (osc <= t1)]
    f_tank = (w_osc.size - 1) / (w_osc[-1] - w_osc[0])
    t_div = 2.0 / f_tank
    ei = ph[0][(ph[0] > t0) & (ph[0] <= t1)]
    f_phase = (ei.size - 1) / (ei[-1] - ei[0]) if ei.size >= 2 else 0.0
    s = (t > t0) & (t <= t1)
    highs = [float(np.max(w[n][s])) / vdd for n in PHASES]
    lows = [float(np.min(w[n][s])) / vdd for n in PHASES]
    starts = [run_start(e, t1, t_div) for e in ph]
    if any(x is None for x in starts):
        t_start, amp_start = -1.0, -1.0
    else:
        t_start = max(starts)
        amp_start = half_pp(t, np.asarray(w["outp"], dtype=float), t_start - AMP_SPAN, t_start)
        t_start *= 1e6
    skew = quad["skew_deg"]
    return {"start_err": float(quad["err"]), "start_count_err": float(quad["count_err"]),
            "start_order_err": float(quad["order_err"]),
            **{f"edges_{n}": float(c) for n, c in zip(PHASES, quad["counts"])},
            "edges_expected": float(quad["expected"]),
            "start_skew_deg": float(skew) if skew is not None else 999.0,
            "phase_high_min": min(highs), "phase_low_max": max(lows),
            "ftank_ghz": f_tank / 1e9, "fphase_ghz": f_phase / 1e9,
            "tank_amp_v": half_pp(t, np.asarray(w["outp"], dtype=float), t0, t1),
            "t_start_us": t_start, "start_amp_v": amp_start}


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    except (KeyError, ValueError) as exc:
        print(f"qstart: environment incomplete ({exc})", file=sys.stderr)
        return 2
    if sys.argv[1:]:
        print(f"qstart: unknown arguments {sys.argv[1:]}", file=sys.stderr)
        return 2
    mb = model_bench()                # benches/model.py: its run_deck (ngspice, its log, any error fails)
    try:
        deck, data = write_deck(corner, header, netlist, workdir)
        mb.run_deck(deck, deck.read_text(), TIMEOUT_S)
        w = measure.read_wrdata(data, VECTORS)
        figs = start_figures(w, vdd)
    except (mb.BenchError, MeasureError, OSError, ValueError) as exc:
        print(f"qstart: {exc}", file=sys.stderr)
        return 1
    print(f"# qstart at {corner}: band {BAND}, fast high, vtune at {VMID:.4f} vdd, every trim at code "
          f"{TRIM_CODE}, no initial condition; {T_END * 1e6:g} us at steps of at most {TMAX * 1e12:g} ps; judged "
          f"over the last {WINDOW * 1e9:g} ns on {SWING[0]:.0%}..{SWING[1]:.0%} swings")
    for name, value in figs.items():
        if not np.isfinite(value):
            print(f"qstart: figure {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
