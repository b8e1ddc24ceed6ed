#!/usr/bin/env python3
"""model: the loop model's parameters measured on transistors at one corner, then the model's figures.

Feeds rows bandwidth and peaking (bw_mhz, peaking_db: one line for every band and lock voltage over
2.44..2.56 GHz, each judged), lock_time (lock_time_us, the logic RTL around the model) and jitter
(jitter_ps). Run by signoff once per corner with SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set. Every deck is written into SIGNOFF_DIR and includes the
corner's header and the cells' netlist; nothing is cached and no result is shared with another
bench or corner. The blocks are instantiated by their port names as the netlist declares them.

measure_params(header, netlist, workdir, corner, vdd) -> Params runs, two ngspice at a time:
  loads    .ac of presc + qdiv on the tank nodes (vb_cml from the bias block): each node's load
           C = Im(Y)/w and G = Re(Y) at 2.5 GHz, driven differentially
  settle   the oscillator's settled points (benches/settled.py): its tail's amplitude loop leaves the
           tail at its full current in the operating point (a still tank), and with `fast` low the
           tail's filter takes microseconds to bring it down; so every oscillator run below starts
           with its quiet nets (the tail's gate among them) from the oscillator bench's settle run at
           this corner, its band and vtune (benches/vco.py settle_point, fast high), one settle run a
           band and vtune, kept in memory for this run only
  osc_bNN  for each of the 32 bands, one transient of the oscillator as it sits in the IP: its tail
           reference from the bias block, `fast` low (the tail filter in, as in lock), the coil, the
           tank wires of the top level and the loads above (as R and C); its quiet nets at the band's
           settled point at OSC_SETTLE_V (0.85 V), where the tail's gate stays over the run; vtune held
           in turn at each point of VT_GRID, the frequency counted over the last T_MEAS of each level;
           trapezoidal warping undone (f = tan(pi f_sim h)/(pi h))
  pump     DC sweep of vctrl 0..vdd: the up current (up alone on) and the dn current (dn alone on),
           ib from the bias block; the up current at codes 0, 1, 3 over code 2 at vmid
  filter   each resistor and capacitor of lf measured alone by .ac at 100 kHz, grouped by the
           filter's topology into R1 C1 C2 R3 C3; the pins' own loads (the pump on vctrl; the
           oscillator and vwin on vtune) measured by .ac and the top level's wires on those nets
           added to C2 and C3; the oscillator's quiet nets held at its settled point (band 16, 0.85 V)
           for the .ac's operating point
  pfd      the detector with the pump as its load, reference and feedback aligned (100 MHz, 50 ohm,
           100 ps edges): widths of up and dn at vdd/2 (the reset pulse)
  hold     bias + pump + filter, hold high, every filter node from 0 V: vmid (vctrl at the end) and
           t_park, the last time vctrl is more than 20 mV from vmid
  divider  presc + counters + retime at P = 6, S = 0, driven at band 16's frequency by the tank's
           swing as the osc runs measured it at this corner: the smallest peak a side over every band
           run and every vtune level inside the pump's window 0.4..1.3 V (printed: div_drive_v), from a
           sine source through 125 ohm a side (the resistive part of a Q = 10 tank of about 1.6 nH);
           d_pre (oscillator rising crossing to pck rising) and d_ret (pck rising to fb rising)
  powerup  bias + oscillator from en rising: the time until the frequency stays within 1/8 of the
           band spacing of its steady value (a second short run of the same point and step, from its
           settled point);
           fast high, and fast low where the oscillator has that port; benches/vco.py's
           simulate_powerup in its place once the oscillator bench has it
  vwin     slow ramps of vtune up and down: the lo and hi thresholds (mean of the two directions)
The loop's wiring sign (pfd up -> cp dn) is read from the top level, ip/hushlane.sp.

Then it prints `name = number` lines, each with a '#' line naming its run:
  bw_mhz, peaking_db    once for every band and lock voltage (model/linear.py, e^(-sT/2) included):
                        the lock voltages span vwin's window, where the logic declares lock; the drift
                        range beyond it (the pump's window) is printed in '#' lines, not judged
  lock_time_us          benches/logic/lock_time.py (cocotb, logic RTL around model/plant.py)
  jitter_ps             model/noise.py at the lock point of a fractional word near one half
Exits non-zero when any simulation fails or a figure is missing.
"""
from __future__ import annotations

import concurrent.futures
import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
# the project's root first, and not this folder: this file's own name would shadow the package model/
sys.path[:] = [str(ROOT)] + [p for p in sys.path if pathlib.Path(p or ".").resolve() != HERE]
from model.params import Params, NBANDS  # noqa: E402
from model import linear  # noqa: E402

COIL = ROOT / "ip" / "coil.sp"
TOP = ROOT / "ip" / "hushlane.sp"
FREF = 100e6                        # Hz, the specification's reference
JOBS = 2                            # ngspice processes at once (the part's share of the machine)
TIMEOUT_S = 900                     # any one ngspice run; a run that needs longer fails

# ---- oscillator points (counts, not seconds)
VT_GRID = (0.35, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.95, 1.1, 1.25, 1.4)   # V: over the window 0.4..1.3 V and
                                    # beyond it; 0.05 V apart where the varactor's C-V bends (0.45..0.6 V: Kvco
                                    # falls from about -27 to -5 MHz/V at ff), 0.15 V elsewhere
T_FIRST = 10e-9                     # s: the first level also holds the start-up from a 0.7 V kick (amplitude
                                    # settles in about 8 ns; 4 ns read 14 MHz low at tt, 8 ns 0.3 MHz)
T_LEVEL = 3.5e-9                    # s: each level (a level settles within about 1.2 ns)
T_MEAS = 2.2e-9                     # s: the last 2.2 ns of a level are counted (about 5 cycles)
H_OSC = 5e-12                       # s: fixed step; trapezoidal warping undone exactly for an LC
F_LOAD = 2.5e9                      # Hz: the dividers' input admittance is taken here
# ---- other runs
VCTRL_STEP = 0.05                   # V: pump sweep
T_HOLD = 16e-6                      # s: hold run length (cp_hold bench: 7.1..7.9 us from 0.4 V)
H_HOLD = 10e-9
DIV_T = 24e-9                       # s: divider run (two divisions of 24 cycles; the second is measured)
H_DIV = 5e-12
T_UP = 1.2e-6                       # s: power-up run, en rising at 1 ns: without a start-up bypass the tail
                                    # filter's pole near 1.3 MHz holds the oscillator off for about 250 ns and
                                    # 1.5 MHz high at 600 ns (tt); a run that ends unsettled fails
H_UP = 10e-12
T_UP_SLOW = 0.6e-6                  # s: power-up with fast low; the 20 kHz tail filter takes tens of us, so
                                    # this run gives a lower bound only (the model takes it as such)
UP_BAND = 16
UP_VTUNE = 0.8                      # V: a point of VT_GRID (hold parks vtune near mid-window)
OSC_SETTLE_V = 0.85                 # V: the settled point of each band's oscillator run (the window's centre): one
                                    # settle run a band; the tail's gate stays at it over the run's vtune levels
PARK_TOL = 0.020                    # V: the hold bench's criterion
T_VWIN = 10e-6                      # s: each vwin ramp, 0.115 V/us
H_VWIN = 5e-9
JITTER_FRAC = 0x800005              # fractional word near one half (row jitter)
JITTER_INT = 24


class BenchError(Exception):
    """A simulation that failed or a figure that could not be made."""


def note(msg):
    print(f"# {msg}", flush=True)


# ============================================================================ netlists

def _netlist():
    """benches/netlist.py, the SPICE parser the loop bench uses too (this folder is off sys.path)."""
    spec = importlib.util.spec_from_file_location("hl_netlist", HERE / "netlist.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


join_continuations = _netlist().join_continuations
subckts = _netlist().subckts


def instance(cells, name, inst, nets, tie_rest=None):
    """An instance line of cell `name` with ports connected by name from `nets`; ports not named
    are tied to tie_rest, or raise BenchError when tie_rest is None (a port the bench does not know)."""
    if name not in cells:
        raise BenchError(f"the netlist has no cell {name}")
    ports = cells[name][0]
    conn = []
    for p in ports:
        if p.lower() in nets:
            conn.append(nets[p.lower()])
        elif tie_rest is not None:
            conn.append(tie_rest)
        else:
            raise BenchError(f"cell {name}: port {p} is not known to the model bench")
    return f"{inst} {' '.join(conn)} {name}"


def band_nets(band):
    if not (isinstance(band, (int, np.integer)) and 0 <= band < NBANDS):
        raise BenchError(f"band {band!r}")
    return {f"band{k}": ("hi" if (band >> k) & 1 else "lo") for k in range(5)}


def vco_line(cells, band, vtune="vtune", inst="Xvco", ib="ib_vco", fast="lo"):
    """The oscillator; `fast` low (the tail filter in, as in lock) unless a power-up run says otherwise."""
    nets = {"vdd": "vdd", "vss": "vss", "vtune": vtune, "ib": ib, "lp": "lp", "ln": "ln",
            "outp": "outp", "outn": "outn", "fast": fast}
    nets.update(band_nets(band))
    return instance(cells, "vco", inst, nets)


def bias_line(cells, inst="Xbias", en="hi", suffix=""):
    return instance(cells, "bias", inst, {"vdd": "vdd", "vss": "vss", "en": en, "ib_cp": f"ib_cp{suffix}",
                                           "ib_vco": f"ib_vco{suffix}", "vb_cml": f"vb_cml{suffix}",
                                           "ib_mon": f"ib_mon{suffix}"})


def top_wire(net):
    """The top level's wire capacitor on `net` (ip/hushlane.sp, 'Cw_<net> <net> vss <value>'), F."""
    for line in TOP.read_text().splitlines():
        w = line.split("$")[0].split()
        if len(w) >= 4 and w[0].lower() == f"cw_{net}" and w[1] == net:
            return spice_number(w[3])
    raise BenchError(f"{TOP.name}: no wire capacitor Cw_{net}")


def top_tank_wire():
    return top_wire("outp"), top_wire("outn")


def pfd_to_cp_sign(top_text):
    """+1 when the top level feeds the pfd's up to the pump's up, -1 when it crosses them."""
    pfd = cp = None
    for line in join_continuations(top_text):
        w = line.split("$")[0].split()
        if not w or w[0][0] not in "xX":
            continue
        if w[-1] == "pfd":
            pfd = w[1:-1]
        elif w[-1] == "cp":
            cp = w[1:-1]
    if pfd is None or cp is None or len(pfd) != 8 or len(cp) < 6:
        raise BenchError("top level: the pfd and cp instances were not found with their ports")
    up, dn = pfd[4], pfd[6]                      # pfd: vdd vss ref fb up upb dn dnb
    cp_up, cp_dn = cp[2], cp[4]                  # cp: vdd vss up upb dn dnb ...
    if (cp_up, cp_dn) == (up, dn):
        return 1
    if (cp_up, cp_dn) == (dn, up):
        return -1
    raise BenchError(f"top level: the pump's up/dn ({cp_up}, {cp_dn}) are neither the pfd's ({up}, {dn}) nor crossed")


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not m:
        raise BenchError(f"not a SPICE number: {word!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


# ============================================================================ running

def run_deck(deck, text, timeout=TIMEOUT_S):
    """Write and run one deck; returns its stdout. Raises BenchError on any ngspice error."""
    deck = pathlib.Path(deck)
    deck.write_text(text)
    log = deck.with_suffix(".log")
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=str(deck.parent), capture_output=True,
                             text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{deck.name}: ngspice ran past {timeout} s") from exc
    out = run.stdout + run.stderr
    log.write_text(out)
    errors = [ln for ln in out.splitlines() if re.match(r"\s*(error|fatal)", ln, re.IGNORECASE)
              or "aborted" in ln.lower() or "simulation interrupted" in ln.lower()
              or "failed" in ln.lower() and "measure" in ln.lower()]
    if run.returncode != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice failed (exit {run.returncode}); {errors[:3]}; see {log}")
    return out


def printed(out, names):
    """Values of `name = number` lines (ngspice print/meas) for each name; a missing one raises."""
    vals = {}
    for line in out.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n.lower() not in vals]
    if missing:
        raise BenchError(f"ngspice printed no value for {missing}")
    return {n: vals[n.lower()] for n in names}


def read_columns(path, ncols):
    """wrdata columns: (t, v1, v2, ...) with one time column a vector; garbled data raise."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"{path}: unreadable ({exc})") from exc
    if raw.shape[1] != 2 * ncols or raw.shape[0] < 10:
        raise BenchError(f"{path}: expected {ncols} wrdata pairs, got shape {raw.shape}")
    t = raw[:, 0]
    if not np.all(np.isfinite(raw)) or np.any(np.diff(t) <= 0):
        raise BenchError(f"{path}: non-finite values or time not increasing")
    for k in range(1, ncols):
        if not np.array_equal(raw[:, 2 * k], t):
            raise BenchError(f"{path}: time columns disagree")
    return [t] + [raw[:, 2 * k + 1] for k in range(ncols)]


def head(header, netlist, title, extra=""):
    return f"""* {title} (model bench; rows bandwidth, peaking, lock_time, jitter)
.include {header}
.include {netlist}
{extra}.options method=trap
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vhi hi 0 {{vdd}}
Vlo lo 0 0
"""


# ============================================================================ measurements (pure)

def rising_crossings(t, v, level=0.0):
    """Times where v rises through level, linear between samples."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def unwarp(f_sim, h):
    """Trapezoidal integration at a fixed step h makes an LC ring at f_sim with
    tan(pi f h) = pi f_sim h ... inverted: f = tan(pi f_sim h) / (pi h)."""
    if not (f_sim > 0 and h > 0 and math.pi * f_sim * h < math.pi / 2):
        raise BenchError(f"unwarp: f {f_sim!r}, step {h!r}")
    return math.tan(math.pi * f_sim * h) / (math.pi * h)


def side_peak(vp, vn):
    """The smallest peak of one tank node about 0 V: min(max vp, -min vp, max vn, -min vn)."""
    vp, vn = np.asarray(vp, float), np.asarray(vn, float)
    if vp.size < 4 or vp.shape != vn.shape or not (np.all(np.isfinite(vp)) and np.all(np.isfinite(vn))):
        raise BenchError("side_peak: the two tank nodes need equal finite samples")
    peak = min(float(np.max(vp)), -float(np.min(vp)), float(np.max(vn)), -float(np.min(vn)))
    if peak <= 0:
        raise BenchError(f"side_peak: a tank node does not swing about 0 V (peak {peak:.4f} V)")
    return peak


def drive_swing(side_peaks, vt_grid, window):
    """(volts, band, vtune): the smallest peak a side over {band: [peak at each vt_grid level]}, at the
    levels inside window (lo, hi); the dividers are driven at it. Missing, short or non-finite rows raise."""
    if not side_peaks:
        raise BenchError("drive_swing: no band")
    levels = [k for k, v in enumerate(vt_grid) if window[0] <= v <= window[1]]
    if not levels:
        raise BenchError(f"drive_swing: no vtune level inside {window}")
    worst = None
    for band, row in side_peaks.items():
        if len(row) != len(vt_grid):
            raise BenchError(f"drive_swing: band {band} has {len(row)} levels, not {len(vt_grid)}")
        for k in levels:
            x = float(row[k])
            if not (math.isfinite(x) and x > 0):
                raise BenchError(f"drive_swing: band {band} at {vt_grid[k]} V: peak {row[k]!r}")
            if worst is None or x < worst[0]:
                worst = (x, band, vt_grid[k])
    return worst


def level_frequencies(t, vd, windows, h):
    """Frequency in each (t0, t1) window from whole cycles of the rising crossings, unwarped."""
    e = rising_crossings(t, vd)
    out = []
    for t0, t1 in windows:
        w = e[(e >= t0) & (e <= t1)]
        if w.size < 4:
            raise BenchError(f"{w.size} rising crossings in {t0 * 1e9:.2f}..{t1 * 1e9:.2f} ns: no oscillation")
        out.append(unwarp((w.size - 1) / (w[-1] - w[0]), h))
    return out


def settle_time(t, vd, t_start, f_final, tol_hz, h, cycles=8):
    """Time from t_start until the frequency over `cycles` whole cycles (unwarped for the step h)
    stays within tol_hz of f_final, the steady frequency of the same point. Raises when it has not
    settled at the end of the run."""
    e = rising_crossings(t, vd)
    e = e[e >= t_start]
    if e.size < 2 * cycles + 2:
        raise BenchError(f"power-up: {e.size} cycles after the start, too few")
    tw = e[cycles:]
    fw = np.array([unwarp(cycles / d, h) for d in (e[cycles:] - e[:-cycles])])
    bad = np.nonzero(np.abs(fw - f_final) > tol_hz)[0]
    if bad.size and bad[-1] >= tw.size - cycles:
        raise BenchError(f"power-up: {(fw[-1] - f_final) / 1e6:+.2f} MHz from the steady frequency at the end "
                         f"of the run ({(t[-1] - t_start) * 1e9:.0f} ns), tolerance {tol_hz / 1e6:.2f} MHz")
    return (float(tw[bad[-1]]) if bad.size else float(e[cycles])) - t_start


def park_time(t, v, tol=PARK_TOL, tail=0.5e-6):
    """vmid = mean vctrl over the last `tail`; t_park = the last time |vctrl - vmid| > tol (from t[0])."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    end = t >= t[-1] - tail
    if end.sum() < 3:
        raise BenchError("hold: too few points at the end of the run")
    vmid = float(np.mean(v[end]))
    if np.ptp(v[end]) > tol:
        raise BenchError(f"hold: vctrl still moves {np.ptp(v[end]) * 1e3:.1f} mV over the run's last {tail * 1e6:.1f} us")
    out = np.nonzero(np.abs(v - vmid) > tol)[0]
    if out.size == 0:
        raise BenchError("hold: vctrl never away from vmid; the run did not start from 0 V")
    k = out[-1]
    if k + 1 >= t.size:
        raise BenchError("hold: vctrl not parked at the end")
    # crossing of the tolerance band between samples k and k+1
    a, b = abs(v[k] - vmid) - tol, abs(v[k + 1] - vmid) - tol
    tk = t[k] + a / (a - b) * (t[k + 1] - t[k])
    return float(tk - t[0]), vmid


def delays(t, vd, pck, fb, vdd, t_from):
    """d_pre: pck rising (vdd/2) after the oscillator's last rising crossing before it; d_ret: fb
    rising after the last pck rising before it; from the first fb edge after t_from.
    d_pre is read modulo the oscillator's period: from the waveforms the prescaler's clocking edge
    cannot be told from the one before it (at ss the delay exceeds a period and reads 56 ps, not
    about 450 ps). The model needs d_pre + d_ret only modulo a period (the oscillator's phase origin
    is free), so its figures do not depend on it; the absolute delay is not a model figure."""
    osc = rising_crossings(t, vd)
    pe = rising_crossings(t, pck, vdd / 2)
    fe = rising_crossings(t, fb, vdd / 2)
    fe = fe[fe >= t_from]
    if fe.size < 1:
        raise BenchError("divider: no fb edge in the measured span")
    d_pre, d_ret = [], []
    for tf in fe:
        jp = np.searchsorted(pe, tf) - 1
        if jp < 0:
            raise BenchError("divider: no pck edge before an fb edge")
        jo = np.searchsorted(osc, pe[jp]) - 1
        if jo < 0:
            raise BenchError("divider: no oscillator edge before a pck edge")
        d_ret.append(tf - pe[jp])
        d_pre.append(pe[jp] - osc[jo])
    return float(np.mean(d_pre)), float(np.mean(d_ret))


def thresholds(v_up, lo_up, hi_up, v_dn, lo_dn, hi_dn, vdd):
    """vwin thresholds from DC sweeps: lo falls (rising vtune) and rises (falling vtune) at the lo
    threshold; hi rises and falls at the hi one; each threshold is the mean of its two directions."""
    def cross(v, y, rising):
        y = np.asarray(y, float) - vdd / 2
        v = np.asarray(v, float)
        k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0) if rising else (y[:-1] > 0) & (y[1:] <= 0))[0]
        if k.size != 1:
            raise BenchError(f"vwin: {k.size} crossings of vdd/2 where one is needed")
        k = k[0]
        return float(v[k] + (0 - y[k]) * (v[k + 1] - v[k]) / (y[k + 1] - y[k]))
    lo = 0.5 * (cross(v_up, lo_up, False) + cross(v_dn, lo_dn, True))
    hi = 0.5 * (cross(v_up, hi_up, True) + cross(v_dn, hi_dn, False))
    if not lo < hi:
        raise BenchError(f"vwin: lo threshold {lo:.3f} V not below hi {hi:.3f} V")
    return lo, hi


def group_filter(devices, ports):
    """R1 C1 C2 R3 C3 from the lf's devices [(kind 'r'|'c', node a, node b, value)] and its ports
    (vctrl, vtune, vss): R1 joins vctrl to an inner node that holds only capacitors to vss (C1), R3
    joins vctrl to vtune, C2 and C3 are the capacitors on vctrl and vtune. Parallel parts add."""
    vctrl, vtune, vss = ports
    r, c = {}, {}
    for kind, a, b, val in devices:
        if not (val > 0 and math.isfinite(val)):
            raise BenchError(f"lf: a part measured {val!r}")
        if kind == "r":
            key = frozenset((a, b))
            r[key] = 1.0 / (1.0 / r[key] + 1.0 / val) if key in r else val
        else:
            if vss not in (a, b):
                raise BenchError(f"lf: a capacitor between {a} and {b}, not to {vss}")
            node = a if b == vss else b
            c[node] = c.get(node, 0.0) + val
    r3 = r.pop(frozenset((vctrl, vtune)), None)
    if r3 is None or len(r) != 1:
        raise BenchError(f"lf: resistors {[sorted(k) for k in r]} are not R1 and R3")
    (k1, r1), = r.items()
    if vctrl not in k1:
        raise BenchError(f"lf: R1 {sorted(k1)} does not start at {vctrl}")
    inner = next(iter(k1 - {vctrl}))
    try:
        c1, c2, c3 = c.pop(inner), c.pop(vctrl), c.pop(vtune)
    except KeyError as exc:
        raise BenchError(f"lf: no capacitor on {exc}") from exc
    if c:
        raise BenchError(f"lf: capacitors on other nodes {sorted(c)}")
    return r1, c1, c2, r3, c3


# ============================================================================ decks

def run_loads(hd, cells, wd):
    """Dividers' input load on each tank node: presc + qdiv at the bias block's vb_cml."""
    q_nets = {"vdd": "vdd", "vss": "vss", "ckp": "outp", "ckn": "outn", "vb": "vb_cml",
              "i": "qi", "ib": "qib", "q": "qq", "qb": "qqb"}
    # every trim at mid-code, 32 (bit 5 high), as in the IP at lock; the other code bits low
    q_nets.update({f"{trim}_{ph}5": "hi" for trim in ("dly", "dty") for ph in ("i", "ib", "q", "qb")})
    text = hd("dividers' load on the tank nodes") + f"""{bias_line(cells)}
{instance(cells, "presc", "Xpresc", {"vdd": "vdd", "vss": "vss", "ckp": "outp", "ckn": "outn", "vb": "vb_cml", "mc": "lo", "pck": "pck"})}
{instance(cells, "qdiv", "Xqdiv", q_nets, tie_rest="lo")}
Cpck pck 0 5f
Cqi qi 0 45f
Cqib qib 0 45f
Cqq qq 0 45f
Cqqb qqb 0 45f
Vp outp 0 dc 0 ac 1
Vn outn 0 dc 0 ac 1 180
.control
set num_threads=1
ac lin 1 {F_LOAD} {F_LOAD}
let yp = -i(vp)
let yn = -i(vn)
let c_p = imag(yp)/(2*pi*{F_LOAD})
let c_n = imag(yn)/(2*pi*{F_LOAD}*(-1))
let g_p = real(yp)
let g_n = -real(yn)
print c_p c_n g_p g_n
quit
.endc
.end
"""
    v = printed(run_deck(wd / "loads.sp", text), ["c_p", "c_n", "g_p", "g_n"])
    for k in ("c_p", "c_n"):
        if not 0 < v[k] < 1e-12:
            raise BenchError(f"loads: {k} = {v[k]!r} F is not a divider input")
    return v


def run_osc(hd, cells, wd, band, loads, tank_wires, settled):
    """f(band, vtune) at every VT_GRID point, one transient; returns the frequencies and the smallest
    peak a side of the tank (outp, outn) over each level's counted window. The oscillator's quiet nets
    start at its settled point of this band at OSC_SETTLE_V (settled, benches/settled.py); with `fast`
    low its tail's gate stays there over the run (the tail filter's 15 kHz pole), so every level reads
    the oscillator at that tail current: the gain that the loop sees above that pole, near 0.85 V; away
    from it the static curve differs by the pushing times the settled tail's change with vtune."""
    pts, t = [], 0.0
    windows = []
    for j, v in enumerate(VT_GRID):
        t_end = T_FIRST + j * T_LEVEL
        if j > 0:
            pts.append((t + 50e-12, v))
        else:
            pts.append((0.0, v))
        pts.append((t_end, v))
        windows.append((t_end - T_MEAS, t_end))
        t = t_end
    pwl = " ".join(f"{a:.4e} {b:.3f}" for a, b in pts)
    data = wd / f"osc_b{band:02d}.txt"
    text = hd(f"oscillator as in the IP, band {band}, vtune {VT_GRID[0]}..{VT_GRID[-1]} V in steps",
                          f".include {COIL}\n") + f"""{bias_line(cells)}
Vt vtune 0 pwl({pwl})
Xcoil lp ln vss vss coil
{vco_line(cells, band)}
{load_lines(loads, tank_wires)}
.ic v(lp)=0.7 v(ln)=-0.7
* the oscillator's quiet nets at its settled point, band {band}, vtune {OSC_SETTLE_V} V (the oscillator bench's
* settle run, fast high): its tail's gate at the regulated current, not the still tank's full current
{settled.ic_lines(band, OSC_SETTLE_V, "xvco")}
.control
set num_threads=1
tran {H_OSC:g} {t:g} 0 {H_OSC:g}
wrdata {data} v(outp) v(outn)
quit
.endc
.end
"""
    if data.exists():
        data.unlink()
    run_deck(wd / f"osc_b{band:02d}.sp", text)
    tt, vp, vn = read_columns(data, 2)
    peaks = [side_peak(vp[(tt >= t0) & (tt <= t1)], vn[(tt >= t0) & (tt <= t1)]) for t0, t1 in windows]
    return level_frequencies(tt, vp - vn, windows, H_OSC), peaks


def run_pump(hd, cells, wd, vdd):
    """Pump currents over vctrl (up alone, dn alone, code 2) and the codes' ratios at mid-window."""
    def cp(inst, up, dn, code, node):
        return bias_line(cells, f"Xb{inst}", suffix=inst) + "\n" + instance(cells, "cp", f"Xcp{inst}", {
            "vdd": "vdd", "vss": "vss", "up": up, "upb": "lo" if up == "hi" else "hi", "dn": dn,
            "dnb": "lo" if dn == "hi" else "hi", "ib": f"ib_cp{inst}", "hold": "lo",
            "icp1": "hi" if code & 2 else "lo", "icp0": "hi" if code & 1 else "lo", "vctrl": node}) + \
            f"\nVm{inst} vc {node} 0"
    text = hd("pump currents over vctrl") + "\n".join([
        cp("u", "hi", "lo", 2, "cu"), cp("d", "lo", "hi", 2, "cd"),
        cp("t0", "hi", "lo", 0, "c0"), cp("t1", "hi", "lo", 1, "c1"), cp("t3", "hi", "lo", 3, "c3")]) + f"""
Vc vc 0 0.85
.control
set num_threads=1
dc vc 0 {vdd:.4f} {VCTRL_STEP}
let iup = -i(vmu)
let idn = i(vmd)
let r0 = i(vmt0)/i(vmu)
let r1 = i(vmt1)/i(vmu)
let r3 = i(vmt3)/i(vmu)
wrdata {wd / 'pump.txt'} iup idn r0 r1 r3
quit
.endc
.end
"""
    run_deck(wd / "pump.sp", text)
    v, iup, idn, r0, r1, r3 = read_columns(wd / "pump.txt", 5)
    return v, iup, idn, (r0, r1, r3)


def lf_parts(hd, cells, wd):
    """Each R and C of lf measured alone by .ac at 100 kHz (0.85 V DC), grouped into R1 C1 C2 R3 C3."""
    ports, body = cells["lf"]
    if len(ports) != 3:
        raise BenchError(f"lf ports {ports}: vctrl vtune vss expected")
    lines, devs = [], []
    for line in body:
        w = line.split("$")[0].split()
        if not w or w[0][0] in "*.":
            continue
        kind = w[0][0].lower()
        if kind in "rc":
            nodes, rest = w[1:3], w[3:]
            model = None
            dkind = kind
        elif kind == "x":
            words = [x for x in w[1:] if "=" not in x]
            model, nodes = words[-1], words[:-1][:2]
            rest = w[1 + len(words):]
            if "res" in model.lower():
                dkind = "r"
            elif "cap" in model.lower():
                dkind = "c"
            else:
                raise BenchError(f"lf: {w[0]} ({model}) is neither a resistor nor a capacitor")
            extra_nodes = words[:-1][2:]
        else:
            raise BenchError(f"lf: unexpected device {line!r}")
        i = len(devs)
        if model is None:
            lines.append(f"{w[0]}_m{i} m{i} 0 {' '.join(rest)}")
        else:
            lines.append(f"{w[0]}_m{i} m{i} 0 {' '.join('0' for _ in extra_nodes)} {model} {' '.join(rest)}")
        lines.append(f"V{i} m{i} 0 dc 0.85 ac 1")
        devs.append((dkind, nodes[0], nodes[1]))
    lets = "\n".join(f"let y{i} = -i(v{i})\nlet re{i} = real(y{i})\nlet im{i} = imag(y{i})\nprint re{i} im{i}"
                     for i in range(len(devs)))
    text = hd("filter parts one by one") + "\n".join(lines) + f"""
.control
set num_threads=1
ac lin 1 1e5 1e5
{lets}
quit
.endc
.end
"""
    out = run_deck(wd / "lf_parts.sp", text)
    v = printed(out, [f"re{i}" for i in range(len(devs))] + [f"im{i}" for i in range(len(devs))])
    w = 2 * math.pi * 1e5
    meas = []
    for i, (kind, a, b) in enumerate(devs):
        re_, im_ = v[f"re{i}"], v[f"im{i}"]
        val = 1.0 / re_ if kind == "r" else im_ / w
        meas.append((kind, a, b, val))
    return group_filter(meas, ports)


def pin_loads(hd, cells, wd, settled):
    """Capacitance that the pump adds on vctrl and the oscillator and vwin add on vtune (.ac, 1 MHz); the
    oscillator's quiet nets held at its settled point of band UP_BAND at OSC_SETTLE_V for the operating point
    (settled, benches/settled.py hold_lines)."""
    text = hd("pin loads on vctrl and vtune", f".include {COIL}\n") + f"""{bias_line(cells)}
{instance(cells, "cp", "Xcp", {"vdd": "vdd", "vss": "vss", "up": "lo", "upb": "hi", "dn": "lo", "dnb": "hi",
                                "ib": "ib_cp", "hold": "lo", "icp1": "hi", "icp0": "lo", "vctrl": "vc"})}
Vc vc 0 dc 0.85 ac 1
Xcoil lp ln vss vss coil
{vco_line(cells, UP_BAND, vtune="vt")}
{settled.hold_lines(UP_BAND, OSC_SETTLE_V, "xvco")}
{instance(cells, "vwin", "Xvwin", {"vdd": "vdd", "vss": "vss", "vtune": "vt", "ib": "vb_cml", "lo": "wlo", "hi": "whi"})}
Vt vt 0 dc {OSC_SETTLE_V} ac 1
.control
set num_threads=1
ac lin 1 1e6 1e6
let cvc = imag(-i(vc))/(2*pi*1e6)
let cvt = imag(-i(vt))/(2*pi*1e6)
print cvc cvt
quit
.endc
.end
"""
    v = printed(run_deck(wd / "pins.sp", text), ["cvc", "cvt"])
    for k in ("cvc", "cvt"):
        if not 0 <= v[k] < 10e-12:
            raise BenchError(f"pins: {k} = {v[k]!r} F")
    return v["cvc"], v["cvt"]


def run_pfd(hd, cells, wd, vdd):
    """Widths of up and dn at vdd/2 with aligned inputs, third cycle (the reset pulse)."""
    text = hd("pfd reset pulse, aligned inputs, the pump as load") + f"""{bias_line(cells)}
Vr rs 0 pulse(0 {{vdd}} 2n 100p 100p 4.9n 10n)
Vf fs 0 pulse(0 {{vdd}} 2n 100p 100p 4.9n 10n)
Rr rs ref 50
Rf fs fb 50
{instance(cells, "pfd", "Xpfd", {"vdd": "vdd", "vss": "vss", "ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"})}
{instance(cells, "cp", "Xcp", {"vdd": "vdd", "vss": "vss", "up": "dn", "upb": "dnb", "dn": "up", "dnb": "upb",
                                "ib": "ib_cp", "hold": "lo", "icp1": "hi", "icp0": "lo", "vctrl": "vc"})}
Vc vc 0 0.85
.control
set num_threads=1
tran 4p 25n
meas tran wu trig v(up) val={vdd / 2:.4f} rise=3 targ v(up) val={vdd / 2:.4f} fall=3
meas tran wd trig v(dn) val={vdd / 2:.4f} rise=3 targ v(dn) val={vdd / 2:.4f} fall=3
print wu wd
quit
.endc
.end
"""
    v = printed(run_deck(wd / "pfd.sp", text), ["wu", "wd"])
    for k in ("wu", "wd"):
        if not 0 < v[k] < 2e-9:
            raise BenchError(f"pfd: reset pulse {k} = {v[k]!r} s")
    return v


def run_hold(hd, cells, wd, vdd):
    ports, body = cells["lf"]
    inner = set()
    for line in body:
        w = line.split("$")[0].split()
        if w and w[0][0] in "rcxRCX":
            words = [x for x in w[1:] if "=" not in x]
            nodes = words[:2]
            inner.update(n for n in nodes if n not in ports)
    ics = " ".join(["v(vctrl)=0", "v(vtune)=0"] + [f"v(xlf.{n})=0" for n in sorted(inner)])
    text = hd("hold parks vctrl from 0 V") + f"""{bias_line(cells)}
{instance(cells, "cp", "Xcp", {"vdd": "vdd", "vss": "vss", "up": "lo", "upb": "hi", "dn": "lo", "dnb": "hi",
                                "ib": "ib_cp", "hold": "hi", "icp1": "hi", "icp0": "lo", "vctrl": "vctrl"})}
{instance(cells, "lf", "Xlf", {"vctrl": "vctrl", "vtune": "vtune", "vss": "vss"})}
.ic {ics}
.control
set num_threads=1
tran {H_HOLD:g} {T_HOLD:g} 0 {H_HOLD:g}
wrdata {wd / 'hold.txt'} v(vctrl)
quit
.endc
.end
"""
    run_deck(wd / "hold.sp", text)
    t, v = read_columns(wd / "hold.txt", 1)
    return park_time(t, v)


def run_divider(hd, cells, wd, vdd, f_osc, a):
    """presc + counters + retime at P = 6, S = 0 driven by the tank's swing, a volts peak a side, from a
    sine source through 125 ohm a side (the resistive part of a Q = 10 tank of about 1.6 nH)."""
    data = wd / "divider.txt"
    text = hd("dividers' delays at P = 6, S = 0") + f"""{bias_line(cells)}
Vsp sp 0 sin(0 {a:.4f} {f_osc:.6g} 0 0 0)
Vsn sn 0 sin(0 {a:.4f} {f_osc:.6g} 0 0 180)
Rsp sp outp 125
Rsn sn outn 125
{instance(cells, "presc", "Xpresc", {"vdd": "vdd", "vss": "vss", "ckp": "outp", "ckn": "outn", "vb": "vb_cml", "mc": "mc", "pck": "pck"})}
{instance(cells, "counters", "Xcnt", {"vdd": "vdd", "vss": "vss", "pck": "pck", "p2": "hi", "p1": "hi", "p0": "lo", "s1": "lo", "s0": "lo", "mc": "mc", "div": "div", "cg1": "cg1", "cg0": "cg0"})}
{instance(cells, "retime", "Xret", {"vdd": "vdd", "vss": "vss", "pck": "pck", "div": "div", "fb": "fb"})}
Cw_pck pck vss 5f
Cw_fb fb vss 10f
Ccg1 cg1 vss 5f
Ccg0 cg0 vss 5f
.ic v(pck)=0
.control
set num_threads=1
tran {H_DIV:g} {DIV_T:g} 0 {H_DIV:g}
wrdata {data} v(sp)-v(sn) v(pck) v(fb)
quit
.endc
.end
"""
    run_deck(wd / "divider.sp", text)
    t, vd, pck, fb = read_columns(data, 3)
    return delays(t, vd, pck, fb, vdd, t_from=12e-9)


def run_powerup(hd, cells, wd, fast, loads, wires, settled):
    """Bias and oscillator (loaded as in the osc runs) from en rising at 1 ns, and its steady frequency
    from a second short run of the same point with the bias already up (the same fixed step, so the
    trapezoidal warping is the same in both). Returns (t, vd, f_steady); settle_time reads them."""
    has_fast = any(p.lower() == "fast" for p in cells["vco"][0])
    if not has_fast and not fast:
        return None
    tag = "fast" if fast else "slow"
    common = f"""Vt vtune 0 {UP_VTUNE}
Xcoil lp ln vss vss coil
{vco_line(cells, UP_BAND, fast="hi" if fast else "lo")}
{load_lines(loads, wires)}
"""
    data, ref = wd / f"powerup_{tag}.txt", wd / f"powerup_{tag}_steady.txt"
    text = hd(f"oscillator power-up, fast {'high' if fast else 'low'}", f".include {COIL}\n") + f"""Ven en 0 pwl(0 0 1n 0 1.1n {{vdd}})
{bias_line(cells, en="en")}
{common}* a 0.06 pC kick across the tank as en rises stands for the noise that starts it
Ikick lp ln pulse(0 2m 1.1n 10p 10p 30p)
.control
set num_threads=1
tran {H_UP:g} {T_UP if fast else T_UP_SLOW:g} 0 {H_UP:g}
wrdata {data} v(outp)-v(outn)
quit
.endc
.end
"""
    steady = hd(f"oscillator steady, the power-up's point and step", f".include {COIL}\n") + f"""{bias_line(cells)}
{common}.ic v(lp)=0.7 v(ln)=-0.7
* the oscillator's quiet nets at its settled point of this band and vtune (the oscillator bench's settle run),
* so that the steady frequency is the settled one and not the still tank's full tail current's
{settled.ic_lines(UP_BAND, UP_VTUNE, "xvco")}
.control
set num_threads=1
tran {H_UP:g} {T_FIRST + T_LEVEL:g} 0 {H_UP:g}
wrdata {ref} v(outp)-v(outn)
quit
.endc
.end
"""
    run_deck(wd / f"powerup_{tag}_steady.sp", steady)
    t, vd = read_columns(ref, 1)
    f_final = level_frequencies(t, vd, [(T_FIRST + T_LEVEL - T_MEAS, T_FIRST + T_LEVEL)], H_UP)[0]
    run_deck(wd / f"powerup_{tag}.sp", text)
    t, vd = read_columns(data, 1)
    return t, vd, f_final


def load_lines(loads, wires):
    """The top level's tank wires and the dividers' inputs as measured at this corner (loads run)."""
    gp = 1.0 / loads["g_p"] if loads["g_p"] > 0 else None
    gn = 1.0 / loads["g_n"] if loads["g_n"] > 0 else None
    return "\n".join([
        f"Cw_outp outp vss {wires[0]:.4g}", f"Cw_outn outn vss {wires[1]:.4g}",
        f"Cl_p outp vss {loads['c_p']:.5g}", f"Cl_n outn vss {loads['c_n']:.5g}",
        f"Rl_p outp vss {gp:.5g}" if gp else "* no resistive part on outp",
        f"Rl_n outn vss {gn:.5g}" if gn else "* no resistive part on outn"])


def run_vwin(hd, cells, wd, vdd):
    """vtune ramped slowly up (0.3 -> 1.45 V in 10 us) and back down: the comparator's delay moves the
    two directions' crossings apart by the same amount, so their mean is the static threshold.
    (A DC sweep does not serve: the comparator's positive feedback gives several DC solutions.)"""
    data = wd / "vwin.txt"
    text = hd("vwin thresholds by slow ramps of vtune") + f"""{bias_line(cells)}
{instance(cells, "vwin", "Xvwin", {"vdd": "vdd", "vss": "vss", "vtune": "vt", "ib": "vb_cml", "lo": "lo_o", "hi": "hi_o"})}
Vt vts 0 pwl(0 0.3 1u 0.3 {1e-6 + T_VWIN:.4e} 1.45 {2e-6 + T_VWIN:.4e} 1.45 {2e-6 + 2 * T_VWIN:.4e} 0.3 {3e-6 + 2 * T_VWIN:.4e} 0.3)
Rt vts vt 10k
Clo lo_o vss 5f
Chi hi_o vss 5f
.control
set num_threads=1
tran {H_VWIN:g} {3e-6 + 2 * T_VWIN:.4e} 0 {H_VWIN:g}
wrdata {data} v(vt) v(lo_o) v(hi_o)
quit
.endc
.end
"""
    run_deck(wd / "vwin.sp", text)
    t, v, lo, hi = read_columns(data, 3)
    up = t <= 1.5e-6 + T_VWIN
    return thresholds(v[up], lo[up], hi[up], v[~up], lo[~up], hi[~up], vdd)


# ============================================================================ the whole measurement

def measure_params(header, netlist, workdir, corner, vdd, bands=None, powerup=True, settled=None, jobs=JOBS):
    """Every parameter of the loop model at this corner, measured on transistors (see the module's
    text). Two ngspice at a time. Raises BenchError when any run fails or gives no figure.
    bands: the oscillator bands to simulate (default every band; bands UP_BAND - 1..UP_BAND + 1 are
    always run, for the dividers' drive); the others stay unmeasured in Params. powerup=False leaves
    the two power-up times unmeasured (a bench that starts at lock needs neither). settled: the
    oscillator's settled points of the caller's run (benches/settled.py Settled; a new one in
    workdir/settle when None), one settle run a band and vtune. jobs: ngspice processes at once."""
    wd = pathlib.Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    cells = subckts(netlist.read_text())
    for c in ("bias", "pfd", "cp", "lf", "vwin", "vco", "qdiv", "presc", "counters", "retime"):
        if c not in cells:
            raise BenchError(f"{netlist}: no cell {c}")
    vdd = float(vdd)
    if settled is None:
        settled = _settled().Settled(header, netlist, wd / "settle")

    def hd(title, extra=""):
        return head(header, netlist, title, extra).replace("{vdd}", f"{vdd:.4f}")

    t0 = time.time()
    wires = top_tank_wire()
    sign = pfd_to_cp_sign(TOP.read_text())
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        j_loads = pool.submit(run_loads, hd, cells, wd)
        j_small = pool.submit(lambda: (run_pump(hd, cells, wd, vdd), lf_parts(hd, cells, wd),
                                       pin_loads(hd, cells, wd, settled), run_vwin(hd, cells, wd, vdd),
                                       run_pfd(hd, cells, wd, vdd)))
        loads = j_loads.result()
        note(f"loads: tank nodes {loads['c_p'] * 1e15:.2f} / {loads['c_n'] * 1e15:.2f} fF, "
             f"{loads['g_p'] * 1e6:.1f} / {loads['g_n'] * 1e6:.1f} uS at {F_LOAD / 1e9:.1f} GHz")
        vco_mod = load_module(HERE / "vco.py", "vco_bench")     # the oscillator bench's power-up, if it has one
        j_up = j_slow = None
        if powerup and hasattr(vco_mod, "simulate_powerup"):
            note("power-up: benches/vco.py simulate_powerup (fast high)")
            j_up = pool.submit(lambda: float(vco_mod.simulate_powerup(UP_BAND, UP_VTUNE, header, netlist,
                                                                      wd / "powerup")["t_up_s"]))
        elif powerup:
            j_up = pool.submit(run_powerup, hd, cells, wd, True, loads, wires, settled)
        if powerup:
            j_slow = pool.submit(run_powerup, hd, cells, wd, False, loads, wires, settled)
        j_hold = pool.submit(run_hold, hd, cells, wd, vdd)
        run_bands = range(NBANDS) if bands is None else sorted(
            {b for b in bands if 0 <= b < NBANDS} | {UP_BAND - 1, UP_BAND, UP_BAND + 1})
        j_osc = {b: pool.submit(run_osc, hd, cells, wd, b, loads, wires, settled) for b in run_bands}
        table, peaks = {}, {}
        for b in (UP_BAND, UP_BAND - 1, UP_BAND + 1):
            table[b], peaks[b] = j_osc[b].result()
        f16 = float(np.interp(UP_VTUNE, VT_GRID, table[UP_BAND]))
        spacing = float(np.interp(UP_VTUNE, VT_GRID, table[UP_BAND + 1]) - np.interp(UP_VTUNE, VT_GRID, table[UP_BAND - 1])) / 2
        if spacing <= 0:
            raise BenchError(f"bands {UP_BAND - 1}..{UP_BAND + 1}: frequency does not rise with the code")
        (v, iup, idn, ratios), parts, (cvc, cvt), (vw_lo, vw_hi), wu = j_small.result()
        for b, j in j_osc.items():
            table[b], peaks[b] = j.result()
        # the dividers at the smallest swing a side that the oscillator gave at this corner
        drive, drive_band, drive_vt = drive_swing(peaks, VT_GRID, linear.V_WINDOW)
        j_div = pool.submit(run_divider, hd, cells, wd, vdd, f16, drive)
        t_park, vmid = j_hold.result()
        d_pre, d_ret = j_div.result()
        t_up = t_up_slow = slow = None
        if j_up is not None:
            up = j_up.result()
            t_up = up if isinstance(up, float) else settle_time(up[0], up[1], 1.05e-9, up[2], spacing / 8, H_UP)
            slow = j_slow.result()
        if slow is not None:
            try:
                t_up_slow = settle_time(slow[0], slow[1], 1.05e-9, slow[2], spacing / 8, H_UP)
            except BenchError as exc:      # the tail filter not bypassed: slower than the run
                note(f"power-up with fast low: not settled within {T_UP_SLOW * 1e6:.1f} us ({exc}); the model "
                     f"takes {T_UP_SLOW * 1e6:.1f} us, a lower bound")
                t_up_slow = T_UP_SLOW
    if not powerup:
        note("power-up: not run (this bench starts at lock)")
    elif t_up_slow is None:
        note("power-up: the oscillator has no `fast` port, so its power-up is one and the same with fast low")
        t_up_slow = t_up
    r1, c1, c2, r3, c3 = parts
    c2 += cvc + top_wire("vctrl")
    c3 += cvt + top_wire("vtune")
    mid = int(np.argmin(np.abs(v - vmid)))
    trim = [float(ratios[0][mid]), float(ratios[1][mid]), 1.0, float(ratios[2][mid])]
    note(f"filter: R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF (pump pin {cvc * 1e12:.3f}), "
         f"R3 {r3 / 1e3:.3f} kohm, C3 {c3 * 1e12:.3f} pF (oscillator and vwin pins {cvt * 1e12:.3f})")
    note(f"pump at vmid {vmid:.3f} V: up {iup[mid] * 1e6:.1f} uA, dn {idn[mid] * 1e6:.1f} uA; codes 0,1,3: "
         f"{trim[0]:.3f} {trim[1]:.3f} {trim[3]:.3f}")
    note(f"pfd reset pulse: up {wu['wu'] * 1e12:.0f} ps, dn {wu['wd'] * 1e12:.0f} ps; hold: vmid {vmid:.3f} V "
         f"in {t_park * 1e6:.2f} us from 0 V; dividers: osc->pck {d_pre * 1e12:.0f} ps, pck->fb {d_ret * 1e12:.0f} ps")
    big, big_band, big_vt = max((p, b, VT_GRID[k]) for b, row in peaks.items() for k, p in enumerate(row)
                                if linear.V_WINDOW[0] <= VT_GRID[k] <= linear.V_WINDOW[1])
    note(f"tank swing a side (osc runs, bias block's tail reference, in the window): {drive:.3f} V smallest "
         f"(band {drive_band}, vtune {drive_vt} V) .. {big:.3f} V largest (band {big_band}, vtune {big_vt} V); "
         f"the dividers were driven at {drive:.3f} V a side through 125 ohm, {f16 / 1e9:.4f} GHz")
    print(f"div_drive_v = {drive:.4f}")
    ups = f"up in {t_up * 1e9:.0f} ns (fast), {t_up_slow * 1e9:.0f} ns (fast low)" if powerup else "power-up not run"
    note(f"oscillator: {ups}; bands {min(table)}..{max(table)} of {NBANDS} "
         f"({'all' if len(table) == NBANDS else ', '.join(map(str, sorted(table)))}): "
         f"{min(min(r) for r in table.values()) / 1e9:.4f}..{max(max(r) for r in table.values()) / 1e9:.4f} GHz; "
         f"vwin {vw_lo:.3f} / {vw_hi:.3f} V; {time.time() - t0:.0f} s")
    note(f"settled points (every oscillator run here, its tail at its settled point of vtune {OSC_SETTLE_V} V "
         f"for the tuning table): {settled.summary()}")
    return Params(corner=corner, source=f"schematic block benches at {corner} (model bench, measure_params)",
                  vdd=vdd, fref=FREF, vt_grid=list(VT_GRID), f_table=[list(table[b]) if b in table else None for b in range(NBANDS)],
                  vctrl_grid=[float(x) for x in v], icp_up=[float(x) for x in iup], icp_dn=[float(x) for x in idn],
                  icp_trim=trim, pfd_to_cp=sign, r1=r1, c1=c1, c2=c2, r3=r3, c3=c3,
                  t_reset_up=wu["wu"], t_reset_dn=wu["wd"], t_park=t_park, vmid=vmid,
                  t_osc_up=t_up, t_osc_up_slow=t_up_slow, d_pre=d_pre, d_ret=d_ret, vwin_lo=vw_lo, vwin_hi=vw_hi)


# ============================================================================ figures

def loop_figures(params, window=None):
    """[(band, vlock, bw_hz, peaking_db, phase_margin_deg)] of every band and lock voltage (inside
    vwin's window, where the logic declares lock; or inside `window`)."""
    out = []
    for band, vlock, lp in linear.loops(params, window=window):
        out.append((band, vlock, lp.bandwidth_hz(), lp.peaking_db(), lp.phase_margin_deg()))
    return out


def lock_point(params, int_word, frac_word):
    """The band the search would choose (nearest f at vmid) and the vtune where it gives the target."""
    target = (int_word + frac_word / 2 ** 24) * params.fref
    band = min(range(NBANDS), key=lambda b: abs(params.f_osc(b, params.vmid) - target))
    vs = np.linspace(linear.V_WINDOW[0], linear.V_WINDOW[1], 901)
    f = params.f_osc(band, vs)
    k = int(np.argmin(np.abs(f - target)))
    if abs(f[k] - target) > 2e5:
        raise BenchError(f"band {band} does not reach {target / 1e9:.6f} GHz inside the window")
    return band, float(vs[k])


def _settled():
    """benches/settled.py (the oscillator's settled points), loaded under its own name."""
    return load_module(HERE / "settled.py", "hl_settled")


def load_module(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def main():
    need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        print(f"model: environment lacks {missing}", file=sys.stderr)
        return 2
    corner, wd = os.environ["SIGNOFF_CORNER"], pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    run = f"model, parameters from schematic block benches at {corner}"
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        # the oscillator's settled points, shared by every oscillator run of this bench's run (one settle
        # run a band and vtune, in memory only) and the jitter's noise decks
        settled = _settled().Settled(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], wd / "settle")
        params = measure_params(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], wd / "blocks", corner, vdd,
                                settled=settled)
        pj = wd / "params.json"
        params.save(pj)
        figs = loop_figures(params)
        note(f"run: {run} (linear loop, e^(-sT/2) included): bw_mhz peaking_db, every band and lock voltage "
             f"over 2.44..2.56 GHz ({len(figs)} lock points)")
        for band, vlock, bw, pk, pm in figs:
            note(f"band {band:2d} vlock {vlock:.3f} V: bw {bw / 1e6:.3f} MHz, peaking {pk:.2f} dB, phase margin {pm:.1f} deg")
            print(f"bw_mhz = {bw / 1e6:.4f}")
            print(f"peaking_db = {pk:.4f}")
        lo, hi = linear.lock_window(params)
        note(f"lock voltages span vwin's window {lo:.3f}..{hi:.3f} V (lock is declared only there); beyond it, "
             f"inside the pump's window {linear.V_WINDOW[0]}..{linear.V_WINDOW[1]} V where vtune may drift after "
             f"lock, not judged:")
        for band, vlock, bw, pk, pm in loop_figures(params, window=linear.V_WINDOW):
            if not lo <= vlock <= hi:
                note(f"  drift: band {band:2d} vtune {vlock:.3f} V: bw {bw / 1e6:.3f} MHz, peaking {pk:.2f} dB, "
                     f"phase margin {pm:.1f} deg")
        # lock time: the logic RTL around the model (benches/logic/lock_time.py)
        lt = load_module(HERE / "logic" / "lock_time.py", "lock_time")
        t_lock = lt.lock_time(str(pj), wd / "lock_time", int_word=24, frac_word=0x800000)
        note(f"run: {run} (edge-by-edge loop, logic RTL through cocotb): lock_time_us")
        print(f"lock_time_us = {t_lock * 1e6:.3f}")
        # jitter: model/noise.py at the lock point of a fractional word near one half (an estimate)
        from model import noise
        band, vlock = lock_point(params, JITTER_INT, JITTER_FRAC)
        data = noise.measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], wd / "noise",
                             params, band, vlock, settled=settled.point(band, vlock))
        note(f"settled points, jitter's included: {settled.summary()}")
        lp = linear.loop_at(params, band, vlock)
        figs = noise.figures(data, lp, wd / "noise")          # also writes noise/phase_noise.csv for the plot
        for line in noise.describe(data, lp):
            print(line)
        note(f"run: {run} (linear loop at band {band}, vlock {vlock:.3f} V; oscillator ISF and .noise of the "
             f"blocks at this corner; estimate): jitter_ps and its shares, osc_l1m_dbc, flicker_corner_khz, "
             f"kpush_mhz_per_ma")
        for name, value in figs.items():
            print(f"{name} = {value:.4f}")
        return 0
    except Exception as exc:   # every failure ends the bench non-zero with its reason
        import traceback
        traceback.print_exc()
        print(f"model: FAILED: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
