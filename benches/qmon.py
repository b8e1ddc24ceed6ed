#!/usr/bin/env python3
"""qmon bench: the monitor's decisions at +1 and -1 deg of quadrature error on sel 0..3, in each of
its four states (chop, rot), through real drivers; rows monitor_sign (qmon.sign_ok) and mon_offset
(qmon.offset_deg).

Run by signoff once per corner and mismatch sample (SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST); by hand, `python3 benches/qmon.py --corner tt` writes its decks
into build/qmon with the corner's models and no mismatch.

Drive: each phase an ideal square wave (30 ps edges, 1.25 GHz, 50 % duty) shaped by two kit
inverters (inv_2, inv_4) that drive the serializer's 40 fF and 10 fF of wire, as the divider's
outputs do; ibias from the real bias block. In each case the selected phase X moves +1 deg (late:
dec must read 1) or -1 deg (early: dec 0); the other three sit at 0, 90, 180, 270 deg at the
monitor's pins. The drivers carry mismatch: with the sources alone on time, the error at the pins
ranged from -0.06 to 2.21 deg in the +1 deg cases and from -2.02 to 0.25 deg in the -1 deg cases
(qmon, tt, five samples, third-cut monitor), so a first short run (the drivers' run: three
periods of the nominal phases) measures each phase's rising and falling edges at the pins, and the
sources' edges are moved by those skews less their common mean (each phase's load is the same in
every state). The pins then carry 50 % duty and the error fed; the front run still measures what
each case was fed (fed_spread_deg: the largest departure from +-1 deg).

Why a front run and short decision runs, not one long transient a case: the averages (two poles,
tau ~30 ns) need ~300 ns to settle from a wrong start, and this netlist runs at several seconds a
nanosecond, so 32 settled cases would take hours a sample (R12 and the CI time budget give qmon
about a minute). The averages only low-pass the XOR outputs, so what they settle to is the XOR
outputs' mean over whole periods. Hence:
  front run  one transient of 16 blocks of seven periods, one a sel and state: three periods to
             settle (at ss the third period after a change still read 4 to 20 mV away from the
             fourth, no mismatch), +1 deg measured in the fourth, the error switched to -1 deg at
             the fifth's start and measured in the seventh (a source edge reaches the XOR outputs
             1.16 periods later at tt, so a window one period after the switch still held an edge
             sent at +1 deg); the averages held at
             vdd/2 by bench switches. Over each measured period: the
             XOR outputs' means (the analog reading, mV) and each phase's mean edge time at the
             monitor's pins (the error it was really fed: the drivers carry mismatch);
  decisions  one short transient a case with the phases static, a1 and b1 held at that case's
             XOR means and a2, b2 started there and let go at 0.5 ns; the comparator auto-zeroes
             from the operating point (clk low), clk rises at 1 ns, dec is read at 9.5 ns (at 6.5 ns
             a search step near the threshold at ss was still resolving, 1.28 V).
So the comparator decides on the averages' settled values; the ripple on them (two poles at
~5 MHz against 1.25 GHz: microvolts) is left out. Then the comparator's own offset, referred to
a2 - b2, is found by a 7-step search with the averages held apart (sel 0, chop 0, rot 0); it is the
same in every state and sits in each state's decision threshold.

Figures (figures() gives the formulas):
  offset_deg   the engine's mean code: for each sel, the mean of the four states' nulls (each null
               with the comparator's offset in its threshold), offset_sS_deg; the worst magnitude
               over sel 0..3. Each state's null beside it (off_sS_cC_rR_deg) and each state's worst
               over the sels (null_cC_rR_worst_deg).
  sign_ok      the monitor reads a 1 deg error as the engine reads it, through the mean of its four
               states: for each sel, the four states' readings at +1 deg, each referred to its own
               decision threshold in degrees, averaged (read_sS_p_deg), must be positive, and at -1
               deg (read_sS_m_deg) negative; every state's gain must have its chop's sense and the
               drivers must have fed each error with its sign. Why the chopped reading and not every
               single state: chopping exists because a single state carries offsets above 1 deg with
               the kit's mismatch (each chop state's null up to 4.9 deg at tt and 7.2 at ss in the
               second cut's qmon samples); the monitor's reading is the chopped one.
  states_ok    1 when all 32 single-state decisions and analog readings have the fed error's sign;
               beside it each decision (dec_sS_cC_rR_p, ..._m) and fed error (fed_..._deg), and each
               state's reading (read_sS_cC_rR_p_mv, ..._m_mv): the analog reading and each chop
               state's decision, as the architecture's qmon row asks.
  gain_mv_deg (the reading per degree, mean magnitude), comp_offset_mv, cin_ff (I's load),
  power_uw.
"""
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TP = 0.8e-9            # s: the phases' period, 1.25 GHz
TR = 30e-12            # s: the ideal sources' edges, before the kit inverters
TD0 = 0.3e-9           # s: I's first rising edge
T_START = 1.2e-9       # s: the front run's first block
BLOCK = 7 * TP         # s: a block of one sel and state (chop, rot): three periods to settle, +1 deg measured
                       # in the fourth, the error switched to -1 deg at the fifth's start (SWITCH), -1 deg
                       # measured in the seventh: a source edge reaches the XOR outputs ~0.93 ns (1.16
                       # periods) later at tt, no mismatch (driver 0.19 ns, monitor 0.74 ns); with -1 deg
                       # measured one period after the switch, sel 0 read 0.14 deg of the +1 deg edge sent
                       # last (qmon, tt), and with two periods to settle, ss read up to 20 mV off
SWITCH = 4 * TP        # s: the error's switch from +1 to -1 deg, from the block's start
ERR_DEG = 1.0          # deg fed
PHASES = ("i", "ib", "q", "qb")
NOMINAL = {"i": 0.0, "q": 0.25, "ib": 0.5, "qb": 0.75}      # rising edge, fraction of a period
LEAD = {"i": "qb", "ib": "q", "q": "i", "qb": "ib"}          # the phase 90 deg before X
LAG = {"i": "q", "ib": "qb", "q": "ib", "qb": "i"}           # the phase 90 deg after X
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))                   # (chop, rot): rotations r = chop + 2 rot = 0, 2, 1, 3
CASES = [(s, c, rt, e) for s in range(4) for c, rt in STATES for e in (1, -1)]
FRONT_VECS = ["v(i)", "v(ib)", "v(q)", "v(qb)", "v(xmon.x_a)", "v(xmon.x_b)", "i(vci)", "i(vmon)"]
SEARCH_STEPS = 7
SEARCH_SPAN = 0.016    # V: the comparator search covers a2 - b2 within +-8 mV
TIMEOUT_S = 1800
DRV_PERIODS = 3        # the drivers' run: its third period measured (the drivers settle within one)
STEP_PS = 5            # ps: the front run's largest step (2 ps moved no offset by 0.001 deg, tt, and took twice as long)


class QmonError(Exception):
    """A run that could not be made or read whole."""


# ----------------------------------------------------------------------------- stimulus

def seg_start(b):
    """The start of block b (the front run's end for b = the number of blocks)."""
    return T_START + b * BLOCK


def window(k):
    """The measured period of case k: cases come in pairs (+1, -1 deg) a block."""
    b, minus = divmod(k, 2)
    return seg_start(b) + (6 if minus else 3) * TP, seg_start(b) + (7 if minus else 4) * TP


def case_at(t, cases):
    """The case whose error applies to a source edge at t (None outside the blocks)."""
    if t < T_START:
        return None
    b = int((t - T_START) // BLOCK)
    if 2 * b + 1 >= len(cases):
        return None
    return cases[2 * b + (1 if t - seg_start(b) >= SWITCH else 0)]


def edges(phase, cases, t_end, skew=None):
    """[(time, level after)] of one phase: nominal edges, those of the selected phase moved by the
    error of the case in force at that edge (positive = late); skew ({phase: (rising, falling)} in s,
    from the drivers' run) is taken off each edge, so that the monitor's pins see the error fed."""
    out = []
    n = -1
    while True:
        t_r = TD0 + NOMINAL[phase] * TP + n * TP
        if t_r > t_end:
            break
        for t, lvl in ((t_r, 1), (t_r + TP / 2, 0)):
            if t <= TR:
                continue
            case = case_at(t, cases)
            if case is not None and PHASES[case[0]] == phase:
                t += case[-1] * ERR_DEG / 360.0 * TP
            if skew is not None:
                t -= skew[phase][0 if lvl else 1]
            out.append((t, lvl))
        n += 1
    return sorted(out)


def level_at0(phase):
    """The phase's level at t = 0 of the same square wave."""
    x = (0.0 - TD0 - NOMINAL[phase] * TP) % TP
    return 1 if x < TP / 2 else 0


def pwl(points, vdd, v0):
    """PWL text: each edge a TR ramp centred on its time."""
    vals = [f"0 {v0 * vdd:.4f}"]
    last = v0
    for t, lvl in points:
        vals.append(f"{(t - TR / 2) * 1e12:.4f}p {last * vdd:.4f}")
        vals.append(f"{(t + TR / 2) * 1e12:.4f}p {lvl * vdd:.4f}")
        last = lvl
    return "pwl(" + " ".join(vals) + ")"


def logic_pwl(levels, vdd):
    """PWL of a static control pin stepping at each block's start (50 ps ramps); levels: one a block."""
    vals = [f"0 {levels[0] * vdd:.4f}"]
    for b in range(1, len(levels)):
        if levels[b] != levels[b - 1]:
            t = seg_start(b) * 1e12
            vals.append(f"{t:.4f}p {levels[b - 1] * vdd:.4f}")
            vals.append(f"{t + 50:.4f}p {levels[b] * vdd:.4f}")
    return "pwl(" + " ".join(vals) + ")" if len(vals) > 1 else f"dc {levels[0] * vdd:.4f}"


def blocks(cases):
    """(sel, chop, rot) of each block; the cases must come in pairs, +1 then -1 deg, of one sel and state."""
    if len(cases) % 2:
        raise QmonError(f"{len(cases)} cases: not whole +1/-1 pairs")
    out = []
    for b in range(0, len(cases), 2):
        (s1, c1, r1, e1), (s2, c2, r2, e2) = cases[b], cases[b + 1]
        if (s1, c1, r1) != (s2, c2, r2) or (e1, e2) != (1, -1):
            raise QmonError(f"cases {b}, {b + 1} are not a +1/-1 pair of one sel and state")
        out.append((s1, c1, r1))
    return out


# ----------------------------------------------------------------------------- decks

COMMON = """\
.include {header}
.include {netlist}
.include {stdcells}
.csparam vdd_run={{vdd}}
Vdd vdd 0 {{vdd}}
Vmon vdd vddm 0
Vdrv vdd vddd 0
* bias: ib_mon to the monitor; ib_cp and ib_vco sink from vdd
Xb vdd 0 vdd ibcp ibvco vbcml ibmon bias
Vbcp vdd ibcp 0
Vbvco vdd ibvco 0
* drivers: source -> inv_2 -> inv_4 -> serializer 40 fF + 10 fF wire + monitor
XDI1 si 0 0 vddd vddd ui sky130_fd_sc_hd__inv_2
XDI2 ui 0 0 vddd vddd i sky130_fd_sc_hd__inv_4
XDIB1 sib 0 0 vddd vddd uib sky130_fd_sc_hd__inv_2
XDIB2 uib 0 0 vddd vddd ib sky130_fd_sc_hd__inv_4
XDQ1 sq 0 0 vddd vddd uq sky130_fd_sc_hd__inv_2
XDQ2 uq 0 0 vddd vddd q sky130_fd_sc_hd__inv_4
XDQB1 sqb 0 0 vddd vddd uqb sky130_fd_sc_hd__inv_2
XDQB2 uqb 0 0 vddd vddd qb sky130_fd_sc_hd__inv_4
Cser_i i 0 50f
Cser_ib ib 0 50f
Cser_q q 0 50f
Cser_qb qb 0 50f
Vci i im 0
Xmon vddm 0 im ib q qb s2 s1 s0 ch rt clk ibmon dec mon
Cdec dec 0 5f
Vs2 s2 0 0
.model swh sw vt={{vdd/2}} vh=0.1 ron=10 roff=1e12
"""


def drivers_deck(header, netlist, vdd):
    """The drivers' run: the nominal phases for DRV_PERIODS periods (sel 0, chop 0, rot 0; each phase's
    load is the same in every state), the averages held, clk low: each phase's edges at the
    monitor's pins against their nominal times."""
    t_end = T_START + DRV_PERIODS * TP
    src = {"i": "si", "ib": "sib", "q": "sq", "qb": "sqb"}
    lines = ["qmon drivers' run: the phases' edges at the monitor's pins",
             COMMON.format(header=header, netlist=netlist, stdcells=STDCELLS)]
    for p in PHASES:
        lines.append(f"V{src[p]} {src[p]} 0 {pwl(edges(p, [], t_end + TP), vdd, level_at0(p))}")
    lines += ["Vs1 s1 0 0", "Vs0 s0 0 0", "Vch ch 0 0", "Vrt rt 0 0", "Vclk clk 0 0",
              f"Vh h 0 {vdd / 2:.4f}", f"Vhc hc 0 {vdd:.4f}"]
    for n in ("a1", "a2", "b1", "b2"):
        lines.append(f"SH{n} h xmon.{n} hc 0 swh")
    lines += [".control", "set num_threads=1",
              f"tran {STEP_PS}p {(t_end + TP / 4) * 1e9:.4f}n",
              "wrdata drivers.txt v(i) v(ib) v(q) v(qb)",
              "echo qmon_drivers_done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_skew(t, w, vdd):
    """{phase: (rising, falling)} deviations (s) of each phase's edges at the pins from nominal in the
    drivers' run's last whole period, less their mean over the eight edges (a delay common to all
    phases needs no correction). Exactly one rising and one falling edge of each phase."""
    t1 = T_START + DRV_PERIODS * TP
    t0 = t1 - TP
    devs = {}
    for p in PHASES:
        r = crossings(t, w[p], vdd / 2, t0, t1, True)
        f = crossings(t, w[p], vdd / 2, t0, t1, False)
        if len(r) != 1 or len(f) != 1:
            raise QmonError(f"drivers' run, {p}: {len(r)} rising and {len(f)} falling edges")
        pair = []
        for tc, extra in ((r[0], 0.0), (f[0], 0.5)):
            d = (tc - TD0 - (NOMINAL[p] + extra) * TP) % TP
            pair.append(d - TP if d > TP / 2 else d)
        devs[p] = pair
    common = float(np.mean([d for pair in devs.values() for d in pair]))
    return {p: (pair[0] - common, pair[1] - common) for p, pair in devs.items()}


def front_deck(header, netlist, vdd, skew=None):
    """The front run: 16 blocks, averages held at vdd/2, clk low; sources corrected by skew."""
    blk = blocks(CASES)
    t_end = seg_start(len(blk))
    src = {"i": "si", "ib": "sib", "q": "sq", "qb": "sqb"}
    lines = ["qmon front run: XOR outputs' means and the phases at the monitor's pins, 16 blocks",
             COMMON.format(header=header, netlist=netlist, stdcells=STDCELLS)]
    for p in PHASES:
        lines.append(f"V{src[p]} {src[p]} 0 {pwl(edges(p, CASES, t_end + TP, skew), vdd, level_at0(p))}")
    lines.append(f"Vs1 s1 0 {logic_pwl([s // 2 for s, _, _ in blk], vdd)}")
    lines.append(f"Vs0 s0 0 {logic_pwl([s % 2 for s, _, _ in blk], vdd)}")
    lines.append(f"Vch ch 0 {logic_pwl([c for _, c, _ in blk], vdd)}")
    lines.append(f"Vrt rt 0 {logic_pwl([r for _, _, r in blk], vdd)}")
    lines.append("Vclk clk 0 0")
    lines.append(f"Vh h 0 {vdd / 2:.4f}")
    lines.append(f"Vhc hc 0 {vdd:.4f}")
    for n in ("a1", "a2", "b1", "b2"):
        lines.append(f"SH{n} h xmon.{n} hc 0 swh")
    lines += [".control", "set num_threads=1",
              f"tran {STEP_PS}p {(t_end + TP / 4) * 1e9:.4f}n",
              "wrdata front.txt " + " ".join(FRONT_VECS),
              "echo qmon_front_done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decision_deck(header, netlist, vdd, means):
    """One short transient a case (phases static), then the comparator's offset search.
    means: [(xa, xb)] in V, one a case."""
    lines = ["qmon decisions: the comparator on the averages' settled values, then its offset",
             COMMON.format(header=header, netlist=netlist, stdcells=STDCELLS),
             f"Vsi si 0 {vdd:.4f}", "Vsib sib 0 0", f"Vsq sq 0 {vdd:.4f}", "Vsqb sqb 0 0",
             "Vs1 s1 0 0", "Vs0 s0 0 0", "Vch ch 0 0", "Vrt rt 0 0",
             f"Vclk clk 0 pulse(0 {vdd:.4f} 1n 100p 100p 20n 40n)",
             f"Vha ha 0 {vdd / 2:.4f}", f"Vhb hb 0 {vdd / 2:.4f}",
             f"Vh1 h1 0 {vdd:.4f}", f"Vh2 h2 0 pwl(0 {vdd:.4f} 0.5n {vdd:.4f} 0.51n 0)",
             "SHa1 ha xmon.a1 h1 0 swh", "SHb1 hb xmon.b1 h1 0 swh",
             "SHa2 ha xmon.a2 h2 0 swh", "SHb2 hb xmon.b2 h2 0 swh",
             ".control", "set num_threads=1"]
    meas = ["meas tran vdec find v(dec) at=9.5n", "meas tran vst find v(xmon.st) at=9.5n",
            "meas tran vo1 find v(xmon.o1) at=9.5n", "meas tran vo2 find v(xmon.o2) at=9.5n",
            "let dd = v(xmon.a2) - v(xmon.b2)", "meas tran dab avg dd from=0.6n to=3n"]
    for k, ((s, c, rt, e), (xa, xb)) in enumerate(zip(CASES, means)):
        lines += [f"alter vs1 dc = {vdd * (s // 2):.4f}", f"alter vs0 dc = {vdd * (s % 2):.4f}",
                  f"alter vch dc = {vdd * c:.4f}", f"alter vrt dc = {vdd * rt:.4f}",
                  f"alter vha dc = {xa:.6f}", f"alter vhb dc = {xb:.6f}",
                  "tran 20p 9.7n"] + meas + [
                  f'echo "qmon_dec k={k} dec_v=$&vdec st_v=$&vst o1_v=$&vo1 o2_v=$&vo2 dab_v=$&dab"']
    # the comparator's offset: sel 0, chop 0, rot 0 (dec = 1 when b2 > a2 + offset), a2 - b2 = mid
    vm = vdd / 2
    lines += ["alter vs1 dc = 0", "alter vs0 dc = 0", "alter vch dc = 0", "alter vrt dc = 0",
              f"set lo = {-SEARCH_SPAN / 2}", f"set hi = {SEARCH_SPAN / 2}",               "repeat " + str(SEARCH_STEPS),
              "  let mid = ($lo + $hi) / 2",
              '  set midv = "$&mid"',
              f"  let va = {vm} + mid / 2",
              f"  let vb = {vm} - mid / 2",
              "  alter vha dc = va",
              "  alter vhb dc = vb",
              "  tran 20p 9.7n"] + ["  " + m for m in meas[:4]] + [
              '  echo "qmon_search mid_v=$midv dec_v=$&vdec st_v=$&vst o1_v=$&vo1 o2_v=$&vo2"',
              "  if vdec > vdd_run / 2",
              '    set lo = "$midv"',
              "  else",
              '    set hi = "$midv"',
              "  end",
              "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------- measurement

def read_wrdata(path, names):
    """{name: array} and the time array from ngspice's wrdata (a time column before each vector)."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as err:
        raise QmonError(f"waveform {path} unreadable: {err}")
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise QmonError(f"waveform {path}: {data.shape} columns, expected {2 * len(names)}")
    return data[:, 0], {n: data[:, 2 * j + 1] for j, n in enumerate(names)}


def mean_over(t, y, t0, t1):
    """Mean of y over [t0, t1] (trapezoids, ends interpolated)."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise QmonError(f"window {t0:.4g}..{t1:.4g} outside the run {t[0]:.4g}..{t[-1]:.4g}")
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (t1 - t0))


def crossings(t, y, level, t0, t1, rising):
    """Times where y crosses level (linear interpolation) inside [t0, t1]."""
    s = y - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] >= 0) & (s[1:] < 0))[0]
    out = []
    for j in idx:
        tc = t[j] + (t[j + 1] - t[j]) * (-s[j]) / (s[j + 1] - s[j])
        if t0 <= tc <= t1:
            out.append(float(tc))
    return out


def edge_dev(t, y, vdd, phase, t0, t1):
    """The phase's deviation (s) from its nominal timing over [t0, t1]: the mean of its rising and
    falling crossings at vdd/2, each against its nominal time, wrapped into +-TP/2. Exactly one
    rising and one falling edge must fall inside a whole period."""
    r = crossings(t, y, vdd / 2, t0, t1, True)
    f = crossings(t, y, vdd / 2, t0, t1, False)
    if len(r) != 1 or len(f) != 1:
        raise QmonError(f"{phase}: {len(r)} rising and {len(f)} falling edges in {t0:.4g}..{t1:.4g}")
    devs = []
    for tc, extra in ((r[0], 0.0), (f[0], 0.5)):
        nominal = TD0 + (NOMINAL[phase] + extra) * TP
        d = (tc - nominal) % TP
        devs.append(d - TP if d > TP / 2 else d)
    # a pin's delay through the drivers is common to all four phases; the mean of the two edges
    # keeps a duty error in, as the XORs see it (architecture, budgets, "monitor")
    return (devs[0] + devs[1]) / 2


def fed_error_deg(devs, x):
    """The error the monitor was fed for selection X: X's mean edge against the mean of its lead
    and lag phases (degrees; positive = X late)."""
    return (devs[x] - (devs[LEAD[x]] + devs[LAG[x]]) / 2) / TP * 360.0


def front_figures(t, w, vdd):
    """Per case: xa, xb (V), the fed error (deg); from the front run's waveforms."""
    out = []
    for k, (s, c, rt, e) in enumerate(CASES):
        t0, t1 = window(k)
        xa = mean_over(t, w["xa"], t0, t1)
        xb = mean_over(t, w["xb"], t0, t1)
        devs = {p: edge_dev(t, w[p], vdd, p, t0, t1) for p in PHASES}
        out.append({"sel": s, "chop": c, "rot": rt, "err": e, "xa": xa, "xb": xb,
                    "fed_deg": fed_error_deg(devs, PHASES[s])})
    return out


def input_load_ff(t, w, vdd):
    """I's load: the charge into the monitor's pin i over each rising edge (+-TP/4 about it),
    over vdd, mean over the run's edges (fF)."""
    rises = crossings(t, w["i"], vdd / 2, T_START, t[-1] - TP / 4, True)
    if len(rises) < 4:
        raise QmonError(f"only {len(rises)} rising edges of i")
    q = []
    for tc in rises:
        m = (t >= tc - TP / 4) & (t <= tc + TP / 4)
        q.append(float(np.trapezoid(w["ii"][m], t[m])))
    return float(np.mean(q)) / vdd * 1e15


def power_uw(t, w, vdd):
    """The monitor's supply power over the blocks (uW): Vmon's current flows from vdd into the monitor."""
    p = mean_over(t, w["idd"], T_START, t[-1]) * vdd * 1e6
    if p <= 0:
        raise QmonError(f"the monitor's supply current reads {p:.4g} uW, not drawn")
    return p


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_decisions(log, vdd, n_cases):
    """[(dec, dab_v)] from the qmon_dec lines; each decision must be a clean level with the strobe
    high and exactly one latch output low."""
    rows = {}
    for line in log.splitlines():
        if not line.startswith("qmon_dec "):
            continue
        m = re.fullmatch(rf"qmon_dec k=(\d+) dec_v=({NUM}) st_v=({NUM}) o1_v=({NUM}) o2_v=({NUM}) dab_v=({NUM})",
                         line.strip())
        if not m:
            raise QmonError(f"unparsed line: {line.strip()}")
        k = int(m.group(1))
        dec_v, st_v, o1, o2, dab = (float(m.group(j)) for j in range(2, 7))
        rows[k] = (check_decision(dec_v, st_v, o1, o2, vdd, f"case {k}"), dab)
    if sorted(rows) != list(range(n_cases)):
        raise QmonError(f"decisions for cases {sorted(rows)}, expected 0..{n_cases - 1}")
    return [rows[k] for k in range(n_cases)]


def check_decision(dec_v, st_v, o1, o2, vdd, what):
    if st_v < 0.8 * vdd:
        raise QmonError(f"{what}: strobe low at the read ({st_v:.3f} V)")
    if (o1 < vdd / 2) == (o2 < vdd / 2):
        raise QmonError(f"{what}: latch outputs {o1:.3f} / {o2:.3f} V, not one low")
    if 0.2 * vdd < dec_v < 0.8 * vdd:
        raise QmonError(f"{what}: dec at {dec_v:.3f} V, not a logic level")
    return 1 if dec_v >= 0.8 * vdd else 0


def parse_search(log, vdd):
    """The comparator's offset (V, referred to a2 - b2) from the qmon_search lines: dec = 1 (sel 0,
    chop 0: b2 above a2 plus the offset) moves the low end up."""
    lo, hi, n = -SEARCH_SPAN / 2, SEARCH_SPAN / 2, 0
    for line in log.splitlines():
        if not line.startswith("qmon_search "):
            continue
        m = re.fullmatch(rf"qmon_search mid_v=({NUM}) dec_v=({NUM}) st_v=({NUM}) o1_v=({NUM}) o2_v=({NUM})",
                         line.strip())
        if not m:
            raise QmonError(f"unparsed line: {line.strip()}")
        mid, dec_v, st_v, o1, o2 = (float(m.group(j)) for j in range(1, 6))
        if abs(mid - (lo + hi) / 2) > 1e-9:
            raise QmonError(f"search step {n}: mid {mid} against {(lo + hi) / 2}")
        if check_decision(dec_v, st_v, o1, o2, vdd, f"search step {n}"):
            lo = mid
        else:
            hi = mid
        n += 1
    if n != SEARCH_STEPS:
        raise QmonError(f"{n} search steps, expected {SEARCH_STEPS}")
    if min(hi - lo, 0) < 0 or abs(lo) >= SEARCH_SPAN / 2 * 0.99 or abs(hi) >= SEARCH_SPAN / 2 * 0.99:
        raise QmonError(f"comparator offset at the search's end ({lo * 1e3:.2f}..{hi * 1e3:.2f} mV)")
    return (lo + hi) / 2


def figures(front, decisions, comp_offset_v):
    """The bench's figures from the per-case front-end means, fed errors and decisions, and the
    comparator's offset (V on a2 - b2; qr flips at a2 - b2 = offset, dec = not qr in chop 0, qr in chop 1).

    Each state (chop, rot) of each sel: reading d = xa - xb, -2 r in chop 0 and +2 r in chop 1 (r: X
    late); gain g (V/deg, signed) and null from the line through its +1 and -1 deg points; the state's
    threshold holds the comparator's offset, so its null as the engine's search finds it is
    null + offset / g (off_sS_cC_rR_deg). The engine takes the mean code of its four searches:
    offset_sS_deg is the mean of the four states' nulls, offset_deg its worst magnitude over sel 0..3.
    The monitor's reading of an error is its four states' readings, each referred to its own
    threshold in degrees, (d - offset) / g, averaged (read_sS_p_deg, read_sS_m_deg); sign_ok is 1 when
    that combined reading has the sign of the error fed at +1 and at -1 deg on every sel, every
    state's gain has its chop's sense, and the drivers fed each case's error with its sign.
    states_ok is 1 when all 32 single-state decisions and analog readings have the fed error's sign."""
    if len(front) != len(decisions):
        raise QmonError(f"{len(front)} front cases against {len(decisions)} decisions")
    if comp_offset_v is None or not math.isfinite(comp_offset_v):
        raise QmonError(f"comparator offset {comp_offset_v!r}: not a number")
    out = {}
    states_ok = 1
    fed_ok = 1
    for f, (dec, _) in zip(front, decisions):
        d = f["xa"] - f["xb"]
        want = 1 if f["fed_deg"] > 0 else 0
        sense = -1 if f["chop"] == 0 else 1
        if f["err"] * f["fed_deg"] <= 0:
            fed_ok = 0
        if dec != want or (d * sense > 0) != (want == 1):
            states_ok = 0

    def case(s, c, rt, e):
        hit = [f for f in front if (f["sel"], f["chop"], f["rot"], f["err"]) == (s, c, rt, e)]
        if len(hit) != 1:
            raise QmonError(f"sel {s} chop {c} rot {rt} err {e:+d}: {len(hit)} front cases, expected 1")
        return hit[0]

    sign_ok = fed_ok
    worst = 0.0
    state_worst = {st: 0.0 for st in STATES}
    gains = []
    for s in range(4):
        nulls, reads = [], {1: [], -1: []}
        for c, rt in STATES:
            p, m = case(s, c, rt, 1), case(s, c, rt, -1)
            dp, dm = p["xa"] - p["xb"], m["xa"] - m["xb"]
            if p["fed_deg"] == m["fed_deg"]:
                raise QmonError(f"sel {s} chop {c} rot {rt}: the same error fed at +1 and -1 deg")
            g = (dp - dm) / (p["fed_deg"] - m["fed_deg"])          # V per deg, signed
            if g == 0:
                raise QmonError(f"sel {s} chop {c} rot {rt}: no gain")
            if g * (-1 if c == 0 else 1) <= 0:
                sign_ok = 0                                          # this state reads inverted
            null = p["fed_deg"] - dp / g + comp_offset_v / g        # the state's null, its threshold in
            nulls.append(null)
            gains.append(abs(g))
            reads[1].append((dp - comp_offset_v) / g)
            reads[-1].append((dm - comp_offset_v) / g)
            tag = f"s{s}_c{c}_r{rt}"
            out[f"read_{tag}_p_mv"] = dp * 1e3
            out[f"read_{tag}_m_mv"] = dm * 1e3
            out[f"off_{tag}_deg"] = null
            if abs(null) >= abs(state_worst[(c, rt)]):
                state_worst[(c, rt)] = null
        comb = float(np.mean(nulls))
        out[f"offset_s{s}_deg"] = comb
        for e, key in ((1, "p"), (-1, "m")):
            r = float(np.mean(reads[e]))
            out[f"read_s{s}_{key}_deg"] = r
            if r * e <= 0:
                sign_ok = 0
        if abs(comb) >= abs(worst):
            worst = comb
    out["sign_ok"] = sign_ok
    out["states_ok"] = states_ok
    out["offset_deg"] = abs(worst)
    out["offset_signed_deg"] = worst
    for (c, rt), v in state_worst.items():
        out[f"null_c{c}_r{rt}_worst_deg"] = v
    out["gain_mv_deg"] = float(np.mean(gains)) * 1e3
    for f, (dec, dab) in zip(front, decisions):
        tag = f"s{f['sel']}_c{f['chop']}_r{f['rot']}_{'p' if f['err'] > 0 else 'm'}"
        out[f"dec_{tag}"] = dec
        out[f"fed_{tag}_deg"] = f["fed_deg"]
    return out


# ----------------------------------------------------------------------------- runs

def corner_header(corner):
    """$SIGNOFF_HEADER inside sign-off; by hand, the corner's models written by tools/kit_tables.py."""
    if os.environ.get("SIGNOFF_HEADER"):
        return pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(), float(os.environ["SIGNOFF_VDD"])
    sys.path.insert(0, str(ROOT / "tools"))
    from kit_tables import corner_of, model_lines
    c = corner_of(corner)
    path = ROOT / "build" / "qmon" / f"header_{corner}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(model_lines(c, os.environ.get("PDK_ROOT", "/opt/pdk"))
                    + f"\n.temp {c['temp']}\n.param vdd={c['vdd']}\n")
    return path, float(c["vdd"])


def hand_netlist():
    path = ROOT / "build" / "qmon" / "cells.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f".include {ROOT / 'ip' / 'bias.sp'}\n.include {ROOT / 'ip' / 'mon.sp'}\n")
    return path


def ngspice(deck_text, name, workdir):
    if shutil.which("ngspice") is None:
        raise QmonError("ngspice not found")
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                           timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise QmonError(f"{name}: ngspice timed out after {TIMEOUT_S} s")
    log = p.stdout + p.stderr
    (workdir / f"{name}.log").write_text(log)
    if p.returncode != 0 or re.search(r"^\s*Error|error:|Timestep too small|singular", log, re.M | re.I):
        raise QmonError(f"{name}: ngspice failed (exit {p.returncode}); see {workdir / (name + '.log')}")
    return log


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = ap.parse_args(argv)
    try:
        header, vdd = corner_header(args.corner)
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve() if os.environ.get("SIGNOFF_NETLIST") \
            else hand_netlist()
        workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "qmon" / args.corner).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        log0 = ngspice(drivers_deck(header, netlist, vdd), "drivers", workdir)
        if "qmon_drivers_done" not in log0:
            raise QmonError("drivers' run did not finish")
        t0_, w0_ = read_wrdata(workdir / "drivers.txt", ["i", "ib", "q", "qb"])
        skew = driver_skew(t0_, w0_, vdd)
        log = ngspice(front_deck(header, netlist, vdd, skew), "front", workdir)
        if "qmon_front_done" not in log:
            raise QmonError("front run did not finish")
        t, w = read_wrdata(workdir / "front.txt", ["i", "ib", "q", "qb", "xa", "xb", "ii", "idd"])
        front = front_figures(t, w, vdd)
        log2 = ngspice(decision_deck(header, netlist, vdd, [(f["xa"], f["xb"]) for f in front]),
                       "decisions", workdir)
        decisions = parse_decisions(log2, vdd, len(CASES))
        comp = parse_search(log2, vdd)
        fig = figures(front, decisions, comp)
        fig["comp_offset_mv"] = comp * 1e3
        fig["cin_ff"] = input_load_ff(t, w, vdd)
        fig["power_uw"] = power_uw(t, w, vdd)
        fig["drv_skew_ps"] = max(abs(v) for pair in skew.values() for v in pair) * 1e12
        fig["fed_spread_deg"] = max(abs(f["fed_deg"] - f["err"] * ERR_DEG) for f in front)
    except QmonError as err:
        print(f"qmon: {err}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
