#!/usr/bin/env python3
"""Benches of the feedback divider chain: presc (CML 4/5), counters (TSPC P and S) and retime.

    python3 benches/divider.py presc --corner tt --fin 2.5e9 --mc 0     prescaler alone, mc tied
    python3 benches/divider.py chain --corner tt --fin 2.5e9            the chain, P and S stepped
    python3 benches/divider.py op --corner ss                           presc + counters + retime, tank still
    python3 benches/divider.py all --corner tt                          the corner's standard set
    python3 -m pytest -q benches/divider.py                             the measurements' own tests

Each run fills a deck of benches/ (divider_presc.sp, divider_chain.sp) with the corner's kit
header, runs ngspice once (one process, one thread) and measures the written waveforms. Figures
print as "name = number" and are schematic figures (transistor-level blocks, estimated wire loads).
'all' runs the still-tank operating point, the prescaler alone (mc 0 and 1 at 0.4 V a side, mc 0 at
0.5 V) and the chain at 0.4 and 0.5 V a side; 'presc' and 'chain' run 0.4 V unless --amp says.
The corner comes from the specification's corner table through tools/kit_tables.py; inside a
sign-off run $SIGNOFF_HEADER is used instead. --temp and --vdd override the corner's values for the
crossings that the specification asks to be run once outside CI; the run's label then says so.

Any failure to run or to read (ngspice missing, a crash, a missing column, too few edges, an
undecided logic level) raises, prints "divider_error = 1" and exits non-zero: never a pass.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
IP = ROOT / "ip"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
             "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
sys.path.insert(0, str(ROOT / "tools"))

# Frequencies a corner is run at: the chain at the band's use (tt) or its top (2.9 GHz at ss and ff);
# the prescaler alone at 2.9 GHz + 10 % at ss and ff.
F_USE = {"tt": 2.5e9, "ss": 2.9e9, "ff": 2.9e9}
F_MARGIN = 2.9e9 * 1.1
# Every (P, S) with P 5..7, S 0..3, S < P, in an order that changes P and S at every division.
SEQUENCE = [(5, 0), (7, 3), (6, 1), (5, 2), (7, 0), (6, 3), (5, 1), (7, 2), (6, 0), (5, 3), (7, 1), (6, 2)]
T_CHANGE = 0.3e-9      # P, S change this long after a div rising edge (the modulator: 0.1..0.5 ns)
T_EDGE = 100e-12       # edges of the bench's digital sources
T_SETTLE = 10e-9       # from the still-tank operating point: the tank's first cycles, latches, counters
TSTEP = "5p"
OP_NAMES = ["v(pck)", "v(div)", "v(fb)", "v(mc)", "v(cg1)", "v(cg0)", "v(xpresc.vout)", "v(xpresc.ga)", "v(xpresc.gb)",
            "v(xpresc.q2p)", "v(xpresc.q2n)"]
T_STILL = 200e-9       # the still-tank run from the operating point (50 tau of the converter's coupling)


class DividerError(Exception):
    """A bench that could not run or whose waveforms could not be read."""


# ----------------------------------------------------------------------------- measurements

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as arrays, by name."""
    path = Path(path)
    if not path.is_file():
        raise DividerError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DividerError(f"waveform file {path} is empty")
    head = [h.lower() for h in lines[0].split()]
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError as e:
        raise DividerError(f"unreadable line in {path}: {e}") from None
    if data.ndim != 2 or data.shape[1] != len(head):
        raise DividerError(f"{path}: {data.shape} does not match its {len(head)} column names")
    if not np.all(np.isfinite(data)):
        raise DividerError(f"{path}: non-finite values")
    out = {"time": data[:, 0]}
    for n in names:
        if n.lower() not in head:
            raise DividerError(f"{path}: column {n} missing")
        out[n] = data[:, head.index(n.lower())]
    if np.any(np.diff(out["time"]) <= 0):
        raise DividerError(f"{path}: time does not increase")
    return out


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise DividerError("crossings: bad waveform")
    a, b = v[:-1] - level, v[1:] - level
    k = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def level_at(t, v, ts, vdd):
    """Logic level (0 or 1) of v at time ts; a voltage between 20 % and 80 % of vdd is undecided."""
    x = float(np.interp(ts, t, v))
    if x > 0.8 * vdd:
        return 1
    if x < 0.2 * vdd:
        return 0
    raise DividerError(f"undecided logic level {x:.3f} V at {ts * 1e9:.3f} ns")


def last_before(edges, ts):
    """The last edge strictly before ts."""
    k = np.searchsorted(edges, ts) - 1
    if k < 0:
        raise DividerError(f"no edge before {ts * 1e9:.3f} ns")
    return edges[k]


def first_after(edges, ts):
    k = np.searchsorted(edges, ts, side="right")
    if k >= len(edges):
        raise DividerError(f"no edge after {ts * 1e9:.3f} ns")
    return edges[k]


def divisions(wf, f, vdd, t_from):
    """Each division from div rising edge k to k+1 (k after t_from): P and S as on the bus at the
    pck rising edge that launched div rising edge k, the expected 4P+S and the counted cycles."""
    div = crossings(wf["time"], wf["v(div)"], vdd / 2)
    pck = crossings(wf["time"], wf["v(pck)"], vdd / 2)
    div = div[div > t_from]
    if len(div) < 2:
        raise DividerError("fewer than two div rising edges")
    rows = []
    for k in range(len(div) - 1):
        launch = last_before(pck, div[k])
        ts = launch - 20e-12
        p = sum(level_at(wf["time"], wf[f"v(p{b})"], ts, vdd) << b for b in (2, 1, 0))
        s = sum(level_at(wf["time"], wf[f"v(s{b})"], ts, vdd) << b for b in (1, 0))
        x = (div[k + 1] - div[k]) * f
        rows.append({"t_div": div[k], "t_launch": launch, "p": p, "s": s, "expected": 4 * p + s,
                     "counted": int(round(x)), "whole": abs(x - round(x)) <= 0.25,
                     "t_next_launch": last_before(pck, div[k + 1])})
    return rows


def division_misses(rows):
    """Divisions whose oscillator cycles differ from 4P + S, or are not a whole number (an edge
    that drifted by more than a quarter cycle)."""
    return sum(1 for r in rows if r["counted"] != r["expected"] or not r["whole"])


def mc_in_s0(wf, rows, f, vdd):
    """For divisions with S = 0: the highest mc between their launch edges and the pck periods
    there in oscillator cycles (all must be 4)."""
    pck = crossings(wf["time"], wf["v(pck)"], vdd / 2)
    mc_max, periods = [], []
    for r in rows:
        if r["s"] != 0:
            continue
        m = (wf["time"] >= r["t_launch"]) & (wf["time"] <= r["t_next_launch"])
        mc_max.append(float(np.max(wf["v(mc)"][m])))
        e = pck[(pck >= r["t_launch"] - 1e-12) & (pck <= r["t_next_launch"] + 1e-12)]
        periods += [float((b - a) * f) for a, b in zip(e[:-1], e[1:])]
    if not mc_max:
        raise DividerError("no division with S = 0")
    return max(mc_max), periods


def edge_delays(ref_edges, edges):
    """For each edge, the delay from the last reference edge before it (edges before the first
    reference edge are left out)."""
    ref_edges = np.asarray(ref_edges)
    out = [e - last_before(ref_edges, e) for e in edges if len(ref_edges) and e > ref_edges[0]]
    if not out:
        raise DividerError("no edge after a reference edge")
    return np.array(out)


def fb_alignment(wf, rows, vdd):
    """For each division, the fb rising edge it causes: it must follow the first pck rising edge
    after div rising edge k, before the next one. Returns the delays pck -> fb of the edges that
    do and the count of those that don't (misses)."""
    fb = crossings(wf["time"], wf["v(fb)"], vdd / 2)
    pck = crossings(wf["time"], wf["v(pck)"], vdd / 2)
    delays, misses = [], 0
    for r in rows:
        tp = first_after(pck, r["t_div"])
        tf = first_after(fb, r["t_div"])
        tn = first_after(pck, tp)
        if tp < tf < tn:
            delays.append(tf - tp)
        else:
            misses += 1
    return np.array(delays), misses


def osc_to_fb(wf, rows, vdd):
    """Delay from the oscillator edge that makes the fb edge to that fb edge: the pck edge before
    fb comes from Q2 falling in presc, which a rising tank edge (ckp - ckn through 0) clocks."""
    fb = crossings(wf["time"], wf["v(fb)"], vdd / 2)
    pck = crossings(wf["time"], wf["v(pck)"], vdd / 2)
    q2f = crossings(wf["time"], wf["v(xpresc.q2p)"] - wf["v(xpresc.q2n)"], 0.0, rising=False)
    osc = crossings(wf["time"], wf["v(ckp)"] - wf["v(ckn)"], 0.0)
    total, to_pck = [], []
    for r in rows:
        tf = first_after(fb, r["t_div"])
        tp = last_before(pck, tf)
        tq = last_before(q2f, tp)
        to = last_before(osc, tq)
        total.append(tf - to)
        to_pck.append(tp - to)
    return np.array(total), np.array(to_pck)


GRAY_NEXT = {0b00: 0b01, 0b01: 0b11, 0b11: 0b10, 0b10: 0b00}   # cg[1:0] on successive pck rising edges


def cg_count(wf, vdd, t_from):
    """The Johnson count cg[1:0] against pck after t_from. cg is read halfway between successive pck
    rising edges and must step 00 -> 01 -> 11 -> 10 -> 00 once an edge; a read between 20 % and 80 % of
    vdd, a wrong step, and each mid-rail crossing of a bit beyond its read changes (a glitch) count as
    misses. Returns (steps read, misses)."""
    t = wf["time"]
    pck = crossings(t, wf["v(pck)"], vdd / 2)
    pck = pck[pck > t_from]
    if len(pck) < 6:
        raise DividerError(f"cg: {len(pck)} pck edges after t = {t_from * 1e9:.1f} ns")
    mids = (pck[:-1] + pck[1:]) / 2
    misses, vals = 0, []
    for m in mids:
        bits = []
        for b in (1, 0):
            x = float(np.interp(m, t, wf[f"v(cg{b})"]))
            bits.append(1 if x > 0.8 * vdd else 0 if x < 0.2 * vdd else None)
        vals.append(None if None in bits else bits[0] << 1 | bits[1])
    misses += sum(1 for v in vals if v is None)
    misses += sum(1 for a, b in zip(vals[:-1], vals[1:]) if a is not None and b is not None and GRAY_NEXT[a] != b)
    for b in (1, 0):
        v = wf[f"v(cg{b})"]
        edges = np.concatenate([crossings(t, v, vdd / 2, r) for r in (True, False)])
        n_cross = int(np.sum((edges > mids[0]) & (edges < mids[-1])))
        n_change = sum(1 for x, y in zip(vals[:-1], vals[1:])
                       if x is not None and y is not None and (x >> b & 1) != (y >> b & 1))
        misses += abs(n_cross - n_change)
    return len(vals) - 1, misses


def still_tank(wf, vdd, t_from):
    """A run from the operating point with the tank still: the highest pck and its rising edges after
    t_from (pck must rest low: no edge, and no more than 10 % of vdd)."""
    m = wf["time"] >= t_from
    if np.sum(m) < 10:
        raise DividerError("still-tank run too short")
    return float(np.max(wf["v(pck)"][m])), len(crossings(wf["time"][m], wf["v(pck)"][m], vdd / 2))


def parse_print(text, names):
    """Values of an ngspice 'print' after an operating point ("v(x) = 1.2e-03" lines), by name."""
    out = {}
    for line in text.splitlines():
        mm = re.match(r"^\s*([\w.()]+)\s*=\s*(\S+)\s*$", line)
        if mm and mm[1].lower() in names:
            try:
                out[mm[1].lower()] = float(mm[2])
            except ValueError:
                raise DividerError(f"unreadable operating-point value: {line!r}") from None
    missing = [n for n in names if n not in out]
    if missing:
        raise DividerError(f"operating point: no value for {', '.join(missing)} (did it converge?)")
    if not all(np.isfinite(list(out.values()))):
        raise DividerError("operating point: non-finite value")
    return out


def fundamental(t, x, f, t0, n):
    """Phasor (peak) of x at f over n whole cycles from t0, from a uniform resampling."""
    tt = t0 + np.arange(n * 200) / (200 * f)
    if tt[-1] > t[-1] or t0 < t[0]:
        raise DividerError("window outside the waveform")
    xs = np.interp(tt, t, x)
    return 2 * np.mean(xs * np.exp(-2j * math.pi * f * tt))


def input_load(t, v_node, i_into, f, t0, n):
    """Capacitance and conductance that a node presents at f: Y = I/V of the fundamentals."""
    v1, i1 = fundamental(t, v_node, f, t0, n), fundamental(t, i_into, f, t0, n)
    if abs(v1) < 1e-3:
        raise DividerError("no signal at the node")
    y = i1 / v1
    return y.imag / (2 * math.pi * f), y.real


def worst(values, pick=max):
    """The worst of several figures (max by default); fails on an empty or non-finite list."""
    vals = list(values)
    if not vals or not all(np.isfinite(vals)):
        raise DividerError("no figures to pick the worst from")
    return pick(vals)


def power_mw(wf, name, vdd, t0, t1):
    m = (wf["time"] >= t0) & (wf["time"] <= t1)
    t, i = wf["time"][m], wf[name][m]
    return float(np.trapezoid(i, t) / (t[-1] - t[0]) * vdd * 1e3)


# ----------------------------------------------------------------------------- runs

def corner_header(corner, temp=None, vdd=None, res=None, cap=None):
    """The kit header for a corner: $SIGNOFF_HEADER inside sign-off, otherwise written from the
    specification's corner table by tools/kit_tables.py's functions. Returns (text, vdd, label)."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") == corner and \
            (temp, vdd, res, cap) == (None, None, None, None):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text(), float(os.environ["SIGNOFF_VDD"]), corner
    from kit_tables import corner_of, model_lines
    c = corner_of(corner)
    label = corner
    if temp is not None:
        c["temp"], label = float(temp), f"{label}_t{temp:g}"
    if vdd is not None:
        c["vdd"], label = float(vdd), f"{label}_v{vdd:g}"
    if res is not None:
        c["res"], label = res, f"{label}_res{res}"
    if cap is not None:
        c["cap"], label = cap, f"{label}_cap{cap}"
    text = (f"* {label}: {c['process']}, {c['vdd']} V, {c['temp']} C, res {c['res']}, cap {c['cap']}\n"
            + model_lines(c, os.environ.get("PDK_ROOT", "/opt/pdk"))
            + f"\n.temp {c['temp']}\n.param vdd={c['vdd']}\n")
    return text, c["vdd"], label


def run_deck(template, fields, run_dir):
    """Fill a deck of benches/ and run ngspice on it in run_dir; returns the waveform path."""
    if shutil.which("ngspice") is None:
        raise DividerError("ngspice not found")
    text = (BENCHES / template).read_text()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    if "@" in "".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("*")):
        raise DividerError(f"{template}: unfilled field")
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "deck.sp"
    deck.write_text(text)
    out = Path(fields["OUT"])
    if out.exists():
        out.unlink()
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True, timeout=3600)
    (run_dir / "ngspice.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not out.is_file():
        raise DividerError(f"ngspice failed on {deck} (exit {r.returncode}); see {run_dir / 'ngspice.log'}")
    return out


def common_fields(corner, cross, run_dir):
    """Fields every deck takes; cross holds the overrides of a crossing run (temp, vdd, res, cap)
    and the tank amplitude (amp, default 0.5 V peak each side)."""
    header, v, label = corner_header(corner, **{k: cross.get(k) for k in ("temp", "vdd", "res", "cap")})
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "header.spice").write_text(header)
    amp = cross.get("amp") or 0.5
    if amp != 0.5:
        label = f"{label}_amp{amp:g}"
    return {"HEADER": run_dir / "header.spice", "CELLS": CELLS, "IP": IP, "TSTEP": TSTEP, "AMP": amp}, v, label


def run_name(prefix, corner, cross, fin):
    extra = "".join(f"_{k}{cross[k]:g}" if isinstance(cross[k], float) else f"_{k}{cross[k]}"
                    for k in ("temp", "vdd", "res", "cap", "amp", "t_change") if cross.get(k) is not None)
    return f"{prefix}_{corner}{extra}_{fin / 1e9:.2f}"


def bench_presc(corner, fin, mc, cross=None, out_root=ROOT / "build" / "divider"):
    """Prescaler alone, mc tied: ratio, input load on each tank node, power."""
    cross = cross or {}
    run_dir = out_root / (run_name("presc", corner, cross, fin) + f"_mc{mc}")
    fields, v, label = common_fields(corner, cross, run_dir)
    tstop = T_SETTLE + 40 / fin * 5
    names = ["v(tp)", "v(tn)", "v(ckp)", "v(ckn)", "i(vtp)", "i(vtn)", "v(pck)", "i(vipr)", "v(mc)", "v(cg1)", "v(cg0)"]
    fields.update({"FIN": f"{fin:.6g}", "MC": "vdd" if mc else "0", "TSTOP": f"{tstop:.4g}",
                   "OUT": run_dir / "presc.txt",
                   "RUN": f"tran {TSTEP} {tstop:.4g} 0 {TSTEP}\nwrdata {run_dir / 'presc.txt'} " + " ".join(names)})
    wf = read_wrdata(run_deck("divider_presc.sp", fields, run_dir), names)
    pck = crossings(wf["time"], wf["v(pck)"], v / 2)
    pck = pck[pck > T_SETTLE]
    if len(pck) < 10:
        raise DividerError(f"prescaler: {len(pck)} pck edges after start-up")
    periods = np.diff(pck) * fin
    want = 5 if mc else 4
    n_cyc = int((wf["time"][-1] - T_SETTLE) * fin) - 2
    loads = [input_load(wf["time"], wf[f"v(ck{s})"], -wf[f"i(vt{s})"], fin, T_SETTLE, n_cyc) for s in "pn"]
    tag = f"presc_{label}_{fin / 1e9:.2f}ghz_mc{mc}"
    figs = {f"{tag}_ratio": float(np.mean(periods)),
            f"{tag}_ratio_misses": int(np.sum(np.abs(periods - want) > 0.25)),
            f"{tag}_periods": len(periods),
            f"{tag}_cin_ff": worst(c for c, g in loads) * 1e15,
            f"{tag}_gin_us": worst(g for c, g in loads) * 1e6,
            f"{tag}_power_mw": power_mw(wf, "i(vipr)", v, T_SETTLE, wf["time"][-1])}
    steps, misses = cg_count(wf, v, T_SETTLE)
    figs[f"{tag}_cg_steps"] = steps
    figs[f"{tag}_cg_misses"] = misses
    return figs


def bench_op(corner, cross=None, out_root=ROOT / "build" / "divider"):
    """presc + counters + retime (the presc deck's load) with the tank still (amp = 0): the operating
    point with no node held, then a short run from it. pck must rest low."""
    cross = {k: v for k, v in (cross or {}).items() if k != "amp"}
    run_dir = out_root / run_name("op", corner, cross, 0.0)
    fields, v, label = common_fields(corner, cross, run_dir)
    fields.update({"FIN": "2.5e9", "AMP": 0, "MC": "0", "OUT": run_dir / "still.txt", "TSTOP": f"{T_STILL:.4g}",
                   "RUN": "op\nprint " + " ".join(OP_NAMES) + f"\ntran {TSTEP} {T_STILL:.4g}\n"
                          f"wrdata {run_dir / 'still.txt'} v(pck) v(div) v(fb) v(cg1) v(cg0)"})
    out = run_deck("divider_presc.sp", fields, run_dir)
    op = parse_print((run_dir / "ngspice.log").read_text(), OP_NAMES)
    wf = read_wrdata(out, ["v(pck)", "v(div)", "v(fb)", "v(cg1)", "v(cg0)"])
    # the operating point may sit on the latches' metastable balance; as they resolve, one step of Q2 may
    # pass the converter's coupling (tau 4 ns) as one pck pulse: pck is judged over the run's second half
    pk_max, pk_edges = still_tank(wf, v, T_STILL / 2)
    pk_end = float(wf["v(pck)"][-1])
    tag = f"op_{label}"
    return {f"{tag}_pck_v": op["v(pck)"], f"{tag}_div_v": op["v(div)"], f"{tag}_fb_v": op["v(fb)"],
            f"{tag}_mc_v": op["v(mc)"], f"{tag}_cg1_v": op["v(cg1)"], f"{tag}_cg0_v": op["v(cg0)"],
            f"{tag}_vout_v": op["v(xpresc.vout)"],
            f"{tag}_rest_offset_mv": (op["v(xpresc.ga)"] - op["v(xpresc.gb)"]) * 1e3,
            f"{tag}_q2_diff_mv": (op["v(xpresc.q2p)"] - op["v(xpresc.q2n)"]) * 1e3,
            f"{tag}_pck_low": int(op["v(pck)"] < 0.1 * v),
            f"{tag}_still_pck_max_v": pk_max, f"{tag}_still_pck_edges": pk_edges, f"{tag}_still_pck_end_v": pk_end,
            f"{tag}_still_pck_low": int(pk_max < 0.1 * v and pk_edges == 0)}


def schedule(t_first, seq, f, t_change=T_CHANGE):
    """Predicted div rising edges from the first one: d_{j+1} = d_j + (4P_j + S_j)/f, and the
    times at which the bus changes to seq[j+1] (t_change after d_j)."""
    d = [t_first]
    for p, s in seq:
        d.append(d[-1] + (4 * p + s) / f)
    return d, [dj + t_change for dj in d[:len(seq) - 1]]


def pwl(bit_values, t_changes, vdd):
    """A PWL source for one bit: its first value from t = 0, then a 100 ps edge at each change."""
    pts = [(0.0, bit_values[0])]
    for tc, (old, new) in zip(t_changes, zip(bit_values[:-1], bit_values[1:])):
        pts += [(tc, old), (tc + T_EDGE, new)]
    return "pwl(" + " ".join(f"{t:.6e} {vdd * b:.4g}" for t, b in pts) + ")"


def bench_chain(corner, fin, cross=None, out_root=ROOT / "build" / "divider"):
    """The chain with every (P, S) once, P and S changed between divisions."""
    cross = cross or {}
    base = out_root / run_name("chain", corner, cross, fin)
    names = ["v(tp)", "v(tn)", "v(ckp)", "v(ckn)", "v(pck)", "v(mc)", "v(div)", "v(fb)", "v(p2)", "v(p1)", "v(p0)",
             "v(s1)", "v(s0)", "v(xpresc.q2p)", "v(xpresc.q2n)", "i(vipr)", "i(vicn)", "i(virt)", "v(cg1)", "v(cg0)"]

    def fields_for(run_dir, seq_bits, t_changes, tstop):
        fields, v, label = common_fields(corner, cross, run_dir)
        fields.update({"FIN": f"{fin:.6g}", "TSTOP": f"{tstop:.6g}", "OUT": run_dir / "chain.txt"})
        for name, bits in seq_bits.items():
            fields[f"PWL_{name.upper()}"] = pwl(bits, t_changes, v)
        return fields, v, label

    def bits_of(seq):
        return {"p2": [p >> 2 & 1 for p, s in seq], "p1": [p >> 1 & 1 for p, s in seq], "p0": [p & 1 for p, s in seq],
                "s1": [s >> 1 & 1 for p, s in seq], "s0": [s & 1 for p, s in seq]}

    # pass 1: the first (P, S) held, to find the first div rising edge after start-up
    fields, v, label = fields_for(base / "pass1", bits_of(SEQUENCE[:1]), [], T_SETTLE + 4 * 31 / fin)
    wf = read_wrdata(run_deck("divider_chain.sp", fields, base / "pass1"), names)
    div = crossings(wf["time"], wf["v(div)"], v / 2)
    div = div[div > T_SETTLE]
    if len(div) < 1:
        raise DividerError("chain pass 1: no div rising edge after start-up")
    t_change = cross.get("t_change") or T_CHANGE
    d, t_changes = schedule(float(div[0]), SEQUENCE, fin, t_change)
    # pass 2: the same start, then a new (P, S) T_CHANGE after each predicted div rising edge
    fields, v, label = fields_for(base / "pass2", bits_of(SEQUENCE), t_changes, d[-1] + 4 * 8 / fin)
    wf = read_wrdata(run_deck("divider_chain.sp", fields, base / "pass2"), names)
    rows = divisions(wf, fin, v, d[0] - 0.5 / fin)
    # the stimulus itself must sit where the modulator puts it: 0.1..0.5 ns after a div rising edge
    div_all = crossings(wf["time"], wf["v(div)"], v / 2)
    late = [tc - last_before(div_all, tc) for tc in t_changes]
    if not all(0.1e-9 - 5e-12 <= x <= 0.5e-9 + 5e-12 for x in late):
        raise DividerError(f"bench: a P/S change is not 0.1..0.5 ns after a div edge ({min(late)}..{max(late)})")
    seen = sorted({(r["p"], r["s"]) for r in rows})
    missing = sorted(set(SEQUENCE) - set(seen))
    mc_max, s0_periods = mc_in_s0(wf, rows, fin, v)
    fb_d, fb_misses = fb_alignment(wf, rows, v)
    if len(fb_d) == 0:
        raise DividerError("no fb edge on a pck edge")
    total, to_pck = osc_to_fb(wf, rows, v)
    t0, t1 = rows[0]["t_div"], rows[-1]["t_next_launch"]
    pck_all = crossings(wf["time"], wf["v(pck)"], v / 2)
    mc_edges = np.sort(np.concatenate([crossings(wf["time"], wf["v(mc)"], v / 2, r) for r in (True, False)]))
    mc_d = edge_delays(pck_all, mc_edges[(mc_edges > t0) & (mc_edges < t1)])
    div_d = edge_delays(pck_all, [r["t_div"] for r in rows])
    cg_steps, cg_misses = cg_count(wf, v, t0)
    cg_edges = np.sort(np.concatenate([crossings(wf["time"], wf[f"v(cg{b})"], v / 2, r) for b in (1, 0) for r in (True, False)]))
    cg_d = edge_delays(pck_all, cg_edges[(cg_edges > t0) & (cg_edges < t1)])
    tag = f"chain_{label}" + (f"_change{t_change * 1e9:.1f}ns" if cross.get("t_change") else "") + f"_{fin / 1e9:.2f}ghz"
    figs = {f"{tag}_divisions": len(rows),
            f"{tag}_division_misses": division_misses(rows),
            f"{tag}_ps_pairs_missing": len(missing),
            f"{tag}_s0_mc_max_v": mc_max,
            f"{tag}_s0_pck_not4": sum(1 for p in s0_periods if abs(p - 4) > 0.25),
            f"{tag}_fb_misses": fb_misses,
            f"{tag}_pck_to_div_min_ps": float(np.min(div_d)) * 1e12,
            f"{tag}_pck_to_div_max_ps": float(np.max(div_d)) * 1e12,
            f"{tag}_pck_to_mc_max_ps": float(np.max(mc_d)) * 1e12,
            f"{tag}_mc_late": int(np.sum(mc_d > 4 / fin)),
            f"{tag}_pck_to_fb_ps": float(np.mean(fb_d)) * 1e12,
            f"{tag}_pck_to_fb_spread_ps": float(np.ptp(fb_d)) * 1e12,
            f"{tag}_osc_to_pck_ps": float(np.mean(to_pck)) * 1e12,
            f"{tag}_osc_to_fb_ps": float(np.mean(total)) * 1e12,
            f"{tag}_osc_to_fb_spread_ps": float(np.ptp(total)) * 1e12,
            f"{tag}_cg_steps": cg_steps,
            f"{tag}_cg_misses": cg_misses,
            f"{tag}_pck_to_cg_max_ps": float(np.max(cg_d)) * 1e12,
            f"{tag}_power_presc_mw": power_mw(wf, "i(vipr)", v, t0, t1),
            f"{tag}_power_counters_mw": power_mw(wf, "i(vicn)", v, t0, t1),
            f"{tag}_power_retime_mw": power_mw(wf, "i(virt)", v, t0, t1)}
    lines = [f"{r['t_div'] * 1e9:9.3f} ns  P={r['p']} S={r['s']}  4P+S={r['expected']:2d}  counted={r['counted']:2d}"
             for r in rows]
    (base / "divisions.txt").write_text("\n".join(lines) + "\n")
    return figs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=["op", "presc", "chain", "all"])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--fin", type=float)
    ap.add_argument("--mc", type=int, choices=[0, 1], default=0)
    ap.add_argument("--temp", type=float, help="crossing run: temperature instead of the corner's")
    ap.add_argument("--vdd", type=float, help="crossing run: supply instead of the corner's")
    ap.add_argument("--res", choices=["low", "typ", "high"], help="crossing run: resistors instead of the corner's")
    ap.add_argument("--cap", choices=["low", "typ", "high"], help="crossing run: capacitors instead of the corner's")
    ap.add_argument("--amp", type=float, help="tank amplitude, V peak each side (default: 0.4 and 0.5 in all, 0.4 otherwise)")
    ap.add_argument("--t-change", type=float, dest="t_change",
                    help="chain: P, S change this long after a div rising edge, 0.1e-9..0.5e-9 (default 0.3e-9)")
    a = ap.parse_args(argv)
    cross = {k: getattr(a, k) for k in ("temp", "vdd", "res", "cap", "amp", "t_change") if getattr(a, k) is not None}
    if a.t_change is not None and not 0.1e-9 <= a.t_change <= 0.5e-9:
        ap.error("--t-change must lie in 0.1e-9..0.5e-9 (where the modulator changes P and S)")
    figs = {}
    try:
        if a.what in ("op", "all"):
            figs.update(bench_op(a.corner, cross))
        # 'all': the least swing the dividers must take (0.4 V a side) and 0.5 V; the swing the oscillator
        # gives at the corner drives them in the model bench (at ss on the bias block's tail, schematic:
        # 0.400 V a side least in `signoff sim ... vco --corner ss`, 0.381 V with the IP's loads in model)
        amps = [cross["amp"]] if "amp" in cross else [0.4, 0.5]
        if a.what in ("presc", "all"):
            fin = a.fin or (F_USE["tt"] if a.corner == "tt" else F_MARGIN)
            runs = [(amps[0], a.mc)] if a.what == "presc" else [(amps[0], 0), (amps[0], 1)] + [(x, 0) for x in amps[1:]]
            for amp, mc in runs:
                figs.update(bench_presc(a.corner, fin, mc, {**cross, "amp": amp}))
        if a.what in ("chain", "all"):
            for amp in amps if a.what == "all" else amps[:1]:
                figs.update(bench_chain(a.corner, a.fin or F_USE.get(a.corner, 2.9e9), {**cross, "amp": amp}))
    except DividerError as e:
        print(f"divider: {e}", file=sys.stderr)
        print("divider_error = 1")
        return 1
    for k, val in figs.items():
        print(f"{k} = {val:.6g}" if isinstance(val, float) else f"{k} = {val}")
    return 0


# ----------------------------------------------------------------------------- tests of the measurements
# Known signals built here: an exact oscillator, a pulse-swallow divider written out edge by edge.

def _synthetic(seq, f=2.5e9, vdd=1.8, extra=None, bus_swap=False, fb_late=0.0, mc_s0_high=False):
    """Waveforms of an ideal divider: pck rising on oscillator edges, div one pck cycle high after
    each load edge, fb one pck cycle later; extra = {division index: extra oscillator cycles}."""
    extra = extra or {}
    T = 1 / f
    t_osc = 1e-9 + np.arange(0, 2000) * T
    pck_edges, div_edges, loads = [], [], []
    i = 0
    bus_t, bus_v = [0.0], [seq[0]]
    for j, (p, s) in enumerate(seq):
        loads.append(i)
        per = [5] * s + [4] * (p - s)
        per[-1] += extra.get(j, 0)
        for n in per:
            pck_edges.append(i)
            i += n
        if j + 1 < len(seq):
            bus_t.append(t_osc[loads[-1]] + 0.35e-9)
            bus_v.append(seq[j + 1])
    loads.append(i)
    pck_edges += [i, i + 4, i + 8]
    t = np.arange(0, t_osc[i + 8] + 1e-9, T / 40)
    ph = 2 * np.pi * f * (t - t_osc[0])
    wf = {"time": t, "v(ckp)": 0.5 * np.sin(ph), "v(ckn)": -0.5 * np.sin(ph)}

    def square(edges_hi):
        v = np.zeros_like(t)
        for a, b in edges_hi:
            v[(t >= a) & (t < b)] = vdd
        return v

    pk = [t_osc[e] + 0.1e-9 for e in pck_edges]
    wf["v(pck)"] = square([(a, a + 2 * T) for a in pk])
    dv = [t_osc[e] + 0.3e-9 for e in loads]
    wf["v(div)"] = square([(a, a + 4 * T) for a in dv])
    fb = [first_after(np.array(pk), a) + 0.08e-9 + fb_late for a in dv]
    wf["v(fb)"] = square([(a, a + 4 * T) for a in fb])
    q2 = square([(a - 0.05e-9, a + 2 * T - 0.05e-9) for a in pk])   # Q2 falls 50 ps before pck rises
    wf["v(xpresc.q2p)"] = vdd / 2 - q2
    wf["v(xpresc.q2n)"] = q2 - vdd / 2
    idx = np.searchsorted(bus_t, t, side="right") - 1
    vals = [bus_v[k] for k in idx]
    for b in (2, 1, 0):
        bb = {2: 0, 0: 2, 1: 1}[b] if bus_swap else b
        wf[f"v(p{b})"] = np.array([vdd * (p >> bb & 1) for p, s in vals])
    for b in (1, 0):
        wf[f"v(s{b})"] = np.array([vdd * (s >> b & 1) for p, s in vals])
    mc = np.zeros_like(t)
    if mc_s0_high:
        mc[(t > dv[0]) & (t < dv[0] + T)] = vdd
    wf["v(mc)"] = mc
    return wf


def test_divisions_known_sequence():
    wf = _synthetic(SEQUENCE)
    rows = divisions(wf, 2.5e9, 1.8, 0.0)
    assert [(r["p"], r["s"]) for r in rows] == SEQUENCE
    assert [r["counted"] for r in rows] == [4 * p + s for p, s in SEQUENCE]
    assert division_misses(rows) == 0


def test_divisions_catch_one_extra_cycle():
    wf = _synthetic(SEQUENCE, extra={4: 1})
    assert division_misses(divisions(wf, 2.5e9, 1.8, 0.0)) == 1


def test_divisions_catch_swapped_bus_bits():
    wf = _synthetic(SEQUENCE, bus_swap=True)     # P read as p0 p1 p2: 5 <-> 5, 6 <-> 3, 7 <-> 7
    assert division_misses(divisions(wf, 2.5e9, 1.8, 0.0)) >= 3


def test_divisions_catch_a_factor_of_two():
    wf = _synthetic(SEQUENCE)
    assert division_misses(divisions(wf, 1.25e9, 1.8, 0.0)) == len(SEQUENCE)
    assert division_misses(divisions(wf, 5e9, 1.8, 0.0)) == len(SEQUENCE)


def test_crossings_sine_and_direction():
    f = 2.5e9
    t = np.arange(0, 4e-9, 1e-12)
    v = np.sin(2 * np.pi * f * t - 0.3)
    up, down = crossings(t, v, 0.0), crossings(t, v, 0.0, rising=False)
    assert np.allclose(np.diff(up), 1 / f, rtol=1e-4)
    assert abs(up[0] - 0.3 / (2 * np.pi * f)) < 2e-13
    assert abs(down[0] - (0.3 + np.pi) / (2 * np.pi * f)) < 2e-13


def test_mc_and_s0_periods():
    wf = _synthetic(SEQUENCE)
    rows = divisions(wf, 2.5e9, 1.8, 0.0)
    mx, per = mc_in_s0(wf, rows, 2.5e9, 1.8)
    assert mx == 0.0 and per and all(abs(p - 4) < 1e-6 for p in per)
    wf = _synthetic(SEQUENCE, mc_s0_high=True)   # first division has S = 0; mc high in it
    mx, per = mc_in_s0(wf, divisions(wf, 2.5e9, 1.8, 0.0), 2.5e9, 1.8)
    assert mx > 1.0


def test_fb_alignment_and_delay():
    wf = _synthetic(SEQUENCE)
    rows = divisions(wf, 2.5e9, 1.8, 0.0)
    d, miss = fb_alignment(wf, rows, 1.8)
    assert miss == 0 and np.allclose(d, 0.08e-9, atol=2e-12)
    total, to_pck = osc_to_fb(wf, rows, 1.8)
    # squares sampled every 10 ps read 5 ps early; the oscillator's sine reads exact
    assert np.allclose(to_pck, 0.1e-9, atol=6e-12) and np.allclose(total, 0.18e-9, atol=6e-12)
    wf = _synthetic(SEQUENCE, fb_late=2.1e-9)    # fb one pck edge late: every division misses
    d, miss = fb_alignment(wf, divisions(wf, 2.5e9, 1.8, 0.0), 1.8)
    assert miss == len(SEQUENCE)


def test_edge_delays():
    d = edge_delays([1e-9, 3e-9, 5e-9], [0.5e-9, 1.2e-9, 3.7e-9, 3.1e-9])
    assert np.allclose(d, [0.2e-9, 0.7e-9, 0.1e-9])
    try:
        edge_delays([1e-9], [0.5e-9])
    except DividerError:
        pass
    else:
        raise AssertionError("no edge after a reference must fail")


def test_input_load_known_c_and_sign():
    f, c, g = 2.5e9, 20e-15, 30e-6
    t = np.arange(0, 10e-9, 1e-12)
    v = 0.45 * np.sin(2 * np.pi * f * t)
    i = c * 0.45 * 2 * np.pi * f * np.cos(2 * np.pi * f * t) + g * v
    cc, gg = input_load(t, v, i, f, 1e-9, 20)
    assert abs(cc - c) / c < 0.01 and abs(gg - g) / g < 0.01
    cc, gg = input_load(t, v, -i, f, 1e-9, 20)   # current of the wrong sense reads negative
    assert cc < 0


def test_worst_in_both_orders():
    assert worst([21e-15, 13e-15]) == 21e-15 and worst([13e-15, 21e-15]) == 21e-15
    for bad in ([], [float("nan"), 1.0]):
        try:
            worst(bad)
        except DividerError:
            continue
        raise AssertionError("an empty or garbled list must fail")


def test_garbled_inputs_fail(tmp_path):
    p = tmp_path / "w.txt"
    for text in ("", "time v(div)\n", "time v(div)\n0 0\n1e-9 x\n2e-9 1\n", "time v(div)\n0 0\n1e-9 1\n2e-9 nan\n"):
        p.write_text(text)
        try:
            read_wrdata(p, ["v(div)"])
        except DividerError:
            continue
        raise AssertionError(f"garbled file read: {text!r}")
    p.write_text("time v(div)\n0 0\n1e-9 1\n2e-9 0\n")
    try:
        read_wrdata(p, ["v(fb)"])
    except DividerError:
        pass
    else:
        raise AssertionError("a missing column must fail")
    try:
        read_wrdata(tmp_path / "none.txt", ["v(div)"])
    except DividerError:
        pass
    else:
        raise AssertionError("a missing file must fail")
    try:
        level_at(np.array([0, 1.0]), np.array([0.9, 0.9]), 0.5, 1.8)
    except DividerError:
        pass
    else:
        raise AssertionError("an undecided level must fail")


def test_schedule_and_pwl():
    d, tc = schedule(10e-9, [(5, 0), (7, 3)], 2.5e9)
    assert np.allclose(d, [10e-9, 18e-9, 30e-9]) and np.allclose(tc, [10.3e-9])
    s = pwl([0, 1], tc, 1.8)
    assert s.startswith("pwl(0.000000e+00 0") and "1.030000e-08 0" in s and "1.040000e-08 1.8" in s


def _johnson(n_edges=40, f_pck=725e6, vdd=1.8, delay=0.2e-9, every=1, swap=False, glitch_at=None, step_back_at=None):
    """pck at f_pck and an ideal cg[1:0] stepping (Gray) `every` pck rising edges, `delay` after it."""
    T = 1 / f_pck
    edges = 1e-9 + np.arange(n_edges) * T
    t = np.arange(0, edges[-1] + T, 5e-12)
    pck = np.zeros_like(t)
    for e in edges:
        pck[(t >= e) & (t < e + T / 2)] = vdd
    seq, state = [], 0
    for k in range(n_edges):
        if k % every == 0:
            state = GRAY_NEXT[state]
        if step_back_at is not None and k == step_back_at:
            state = {v: u for u, v in GRAY_NEXT.items()}[state]
        seq.append(state)
    cg = {1: np.zeros_like(t), 0: np.zeros_like(t)}
    for k, e in enumerate(edges):
        nxt = edges[k + 1] if k + 1 < n_edges else t[-1] + 1
        m = (t >= e + delay) & (t < nxt + delay)
        for b in (1, 0):
            cg[b][m] = vdd * (seq[k] >> b & 1)
    if glitch_at is not None:        # a 60 ps spike to vdd on cg0 in the middle of a pck cycle
        tm = edges[glitch_at] + T / 4
        cg[0][(t >= tm) & (t < tm + 60e-12)] = vdd if cg[0][np.searchsorted(t, tm)] == 0 else 0
    wf = {"time": t, "v(pck)": pck, "v(cg1)": cg[0 if swap else 1], "v(cg0)": cg[1 if swap else 0]}
    return wf


def test_cg_count_known_and_faults():
    steps, miss = cg_count(_johnson(), 1.8, 0.0)
    assert steps >= 35 and miss == 0
    assert cg_count(_johnson(every=2), 1.8, 0.0)[1] >= 15          # counting at half the rate
    assert cg_count(_johnson(swap=True), 1.8, 0.0)[1] >= 30         # bits swapped: the count runs backwards
    assert cg_count(_johnson(glitch_at=20), 1.8, 0.0)[1] >= 2        # one glitch crossing mid-rail twice
    assert cg_count(_johnson(step_back_at=20), 1.8, 0.0)[1] >= 1     # one step the wrong way
    wf = _johnson()                                                   # a bit stuck half-way: undecided reads
    wf["v(cg1)"] = np.full_like(wf["time"], 0.9)
    assert cg_count(wf, 1.8, 0.0)[1] >= 35
    try:
        cg_count(_johnson(n_edges=4), 1.8, 0.0)
    except DividerError:
        pass
    else:
        raise AssertionError("too few pck edges must fail")


def test_still_tank_and_parse_print():
    t = np.arange(0, 20e-9, 5e-12)
    v = np.full_like(t, 0.01)
    assert still_tank({"time": t, "v(pck)": v}, 1.8, 0.0) == (0.01, 0)
    v2 = np.where(np.sin(2 * np.pi * 300e6 * t) > 0, 1.8, 0.0)
    mx, n = still_tank({"time": t, "v(pck)": v2}, 1.8, 0.0)
    assert mx == 1.8 and n == 6
    log = "v(pck) = 1.234000e-03\nv(div) = 1.80e+00\n v(xpresc.vout) = 2.1e-02\n"
    assert parse_print(log, ["v(pck)", "v(div)", "v(xpresc.vout)"]) == {"v(pck)": 1.234e-3, "v(div)": 1.8,
                                                                         "v(xpresc.vout)": 0.021}
    for bad in ("v(pck) = 1.2e-3\n", "v(pck) = x\nv(div) = 1\n", "", "v(pck) = nan\nv(div) = 1\n"):
        try:
            parse_print(bad, ["v(pck)", "v(div)"])
        except DividerError:
            continue
        raise AssertionError(f"garbled operating point read: {bad!r}")


if __name__ == "__main__":
    sys.exit(main())
