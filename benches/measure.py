"""Measurements of the loop and the oscillator, from waveforms and edge lists that the benches write.

Product code: numpy, and the modulator's bit-exact reference (model/mash.py) for the commanded N.
Each function is one equation, named as a PLL text names it. Every input is checked first; a
missing, empty, NaN, unsorted or mismatched input raises MeasureError, never reads as a zero.
Times in s, frequencies in Hz, voltages in V, currents in A.

Its tests: python3 -m pytest -q tests/test_measure.py
"""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model.mash import M as FRAC_MOD, Mash  # noqa: E402

FREF = 100e6                     # Hz: the reference


class MeasureError(Exception):
    """An input that cannot be measured: missing, empty, NaN, unsorted, mismatched or garbled."""


# ----------------------------------------------------------------------------- input checks

def _vector(x, name, min_len=1):
    """x as a finite 1-D float array of at least min_len values."""
    if x is None:
        raise MeasureError(f"{name}: missing")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numbers ({exc})") from exc
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected one dimension, got shape {a.shape}")
    if a.size < min_len:
        raise MeasureError(f"{name}: {a.size} values, at least {min_len} needed")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: NaN or infinite value")
    return a


def _increasing(a, name):
    """a, which must rise strictly (times, edge lists)."""
    if a.size > 1 and np.any(np.diff(a) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return a


def _scalar(x, name):
    """x as a finite float."""
    if x is None:
        raise MeasureError(f"{name}: missing")
    try:
        v = float(x)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not a number ({exc})") from exc
    if not np.isfinite(v):
        raise MeasureError(f"{name}: NaN or infinite")
    return v


def _waveform(t, v):
    """t (strictly rising) and v of the same length, at least two samples."""
    t = _increasing(_vector(t, "t", 2), "t")
    v = _vector(v, "v", 2)
    if t.size != v.size:
        raise MeasureError(f"t and v differ in length ({t.size} and {v.size})")
    return t, v


def _count(x, name):
    """x as a non-negative integer (a float that is not whole is garbled)."""
    v = _scalar(x, name)
    if v < 0 or v != round(v):
        raise MeasureError(f"{name}: {x!r} is not a whole count")
    return int(round(v))


# ----------------------------------------------------------------------------- waveforms

def edges(t, v, level, rising=True):
    """Crossing times of level, linearly interpolated between the samples that bracket them."""
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    a, b = v[:-1], v[1:]
    # rising: v_k < level <= v_k+1; falling: v_k > level >= v_k+1
    k = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    # t_x = t_k + (level - v_k) (t_k+1 - t_k) / (v_k+1 - v_k)
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def frequency(t, v, level=0.0, skip=0.5):
    """Oscillation frequency from the rising crossings after the first `skip` share of the span."""
    t, v = _waveform(t, v)
    skip = _scalar(skip, "skip")
    if not 0.0 <= skip < 1.0:
        raise MeasureError(f"skip: {skip} is outside 0 <= skip < 1")
    e = edges(t, v, level, rising=True)
    e = e[e >= t[0] + skip * (t[-1] - t[0])]
    if e.size < 5:
        raise MeasureError(f"frequency: {e.size} rising crossings of {level} after the skip, at least 5 needed")
    # f = (n - 1) / (t_n - t_1): mean period over whole cycles
    return float((e.size - 1) / (e[-1] - e[0]))


# ----------------------------------------------------------------------------- oscillator bands

def band_overlap(f_lo, f_hi):
    """Worst and per-pair overlap of adjacent bands, as a share of their spacing (%)."""
    lo, hi = _vector(f_lo, "f_lo", 2), _vector(f_hi, "f_hi", 2)
    if lo.size != hi.size:
        raise MeasureError(f"f_lo and f_hi differ in length ({lo.size} and {hi.size})")
    if np.any(hi < lo):
        raise MeasureError("a band's highest frequency lies below its lowest")
    centre = 0.5 * (lo + hi)
    spacing = np.diff(centre)
    # overlap_b = 100 (f_hi[b] - f_lo[b+1]) / (centre[b+1] - centre[b]); -100 where the spacing is <= 0
    safe = np.where(spacing > 0, spacing, 1.0)
    pair = np.where(spacing > 0, 100.0 * (hi[:-1] - lo[1:]) / safe, -100.0)
    return float(pair.min()), pair


# ----------------------------------------------------------------------------- loop

def phase_errors(ref_edges, fb_edges, period):
    """Phase error of each reference edge: t_fb - t_ref of the nearest feedback edge (positive: feedback late)."""
    ref = _increasing(_vector(ref_edges, "ref_edges"), "ref_edges")
    fb = _increasing(_vector(fb_edges, "fb_edges"), "fb_edges")
    period = _scalar(period, "period")
    if period <= 0:
        raise MeasureError(f"period: {period} is not positive")
    j = np.searchsorted(fb, ref)                     # fb[j-1] < ref <= fb[j]
    before = fb[np.clip(j - 1, 0, fb.size - 1)] - ref
    after = fb[np.clip(j, 0, fb.size - 1)] - ref
    # the nearer of the two neighbours; a tie goes to the earlier edge
    err = np.where(np.abs(before) <= np.abs(after), before, after)
    lost = np.nonzero(np.abs(err) > 0.5 * period)[0]
    if lost.size:
        raise MeasureError(f"phase_errors: no feedback edge within +-period/2 of reference edge {lost[0]} "
                           f"(t = {ref[lost[0]]:.6g} s); {lost.size} such edges")
    # e_k = t_fb - t_ref,k
    return err


def lock_err(errors, last=16):
    """Static phase error at lock: |mean| of the last `last` phase errors."""
    e = _vector(errors, "errors")
    last = _count(last, "last")
    if last < 1 or e.size < last:
        raise MeasureError(f"lock_err: {e.size} errors, the last {last} are needed")
    # |mean(e_{n-last+1} .. e_n)|
    return float(abs(np.mean(e[-last:])))


def count_err(osc_edges, div_edges, n_cmd, n_ref=None, n_fb=None):
    """Wrong divisions: oscillator edges in (t_k, t_k+1] against the commanded N_k, plus |n_fb - n_ref|."""
    osc = _increasing(_vector(osc_edges, "osc_edges"), "osc_edges")
    div = _increasing(_vector(div_edges, "div_edges", 2), "div_edges")
    n = [_count(x, f"n_cmd[{k}]") for k, x in enumerate(_vector(n_cmd, "n_cmd"))]
    if len(n) < div.size - 1:
        raise MeasureError(f"count_err: {div.size - 1} divisions but {len(n)} commanded N")
    if osc[0] > div[0] or osc[-1] < div[-1]:
        raise MeasureError("count_err: the oscillator's edges do not span the divider's edges")
    if (n_ref is None) != (n_fb is None):
        raise MeasureError("count_err: n_ref and n_fb come together or not at all")
    # N_k = #{osc edges in (t_k, t_k+1]}
    counted = np.searchsorted(osc, div[1:], side="right") - np.searchsorted(osc, div[:-1], side="right")
    # count_err = sum_k [N_k != N_cmd,k] + |n_fb - n_ref|
    wrong = int(np.sum(counted != np.asarray(n[:div.size - 1])))
    if n_ref is not None:
        wrong += abs(_count(n_fb, "n_fb") - _count(n_ref, "n_ref"))
    return wrong


def n_cmd_err(n_logged, int_word, frac_word, clocks_before, seed=0):
    """Divisions whose commanded N differs from the modulator's reference (model/mash.py).

    n_logged[k] is the N = 4P + S that the counters took for logged division k, in order, one per
    division with none left out (sampled_n). clocks_before is the number of rising edges of the
    modulator's clock from the release of its reset (rst_ni rising; the synchroniser's two edges
    counted) up to the div rising edge that starts logged division 0, that edge excluded: the
    pre-roll clocks plus every div rising edge after the release and before that one. A division
    takes the N that the modulator showed after the edge before the one that starts it, so
    n_logged[k] must equal the reference after clocks_before + k edges (after 0 edges: I, held to
    21..29). The alignment is given, never searched for: a wrong word must not find a shift that fits.
    """
    n = _vector(n_logged, "n_logged")
    if np.any(n != np.round(n)):
        raise MeasureError("n_logged: not whole numbers")
    words = [_count(int_word, "int_word"), _count(frac_word, "frac_word"), _count(seed, "seed")]
    m = _count(clocks_before, "clocks_before")
    try:
        mash = Mash(*words)
    except ValueError as exc:
        raise MeasureError(f"n_cmd_err: {exc}") from exc
    ref = []
    p, s = mash.out()
    for k in range(m + n.size):
        if k >= m:
            ref.append(4 * p + s)                    # N_ref after clocks_before + (k - m) edges
        p, s = mash.step()
    # n_cmd_err = sum_k [N_logged,k != N_ref(clocks_before + k)]
    return int(np.sum(n != np.asarray(ref)))


def modulator_clocks(mck_edges, t_release, t_start):
    """Rising edges of the modulator's clock in (t_release, t_start): n_cmd_err's clocks_before when
    t_release is the release of the modulator's reset and t_start the div rising edge that starts
    the first logged division (the edge that this div edge itself makes in the clock comes after it)."""
    mck = _increasing(_vector(mck_edges, "mck_edges"), "mck_edges")
    t0, t1 = _scalar(t_release, "t_release"), _scalar(t_start, "t_start")
    if not t0 < t1 or mck[-1] < t0:
        raise MeasureError(f"modulator_clocks: window ({t0:.6g}, {t1:.6g}) s is empty or after the clock's log")
    # m = #{t_release < t_mck < t_start}
    return int(np.sum((mck > t0) & (mck < t1)))


def freq_err_ppm(edge_times, int_word, frac_word, cycles=None, fref=FREF):
    """Oscillator frequency's error in ppm against (I + F / 2^24) fref, over whole intervals of edges.

    edge_times: oscillator rising edges (cycles None: one cycle each interval), or feedback edges
    with cycles[k] the oscillator cycles between edge k and k+1 (the N of each division)."""
    t = _increasing(_vector(edge_times, "edge_times", 2), "edge_times")
    i_word, f_word = _count(int_word, "int_word"), _count(frac_word, "frac_word")
    if f_word >= FRAC_MOD:
        raise MeasureError(f"frac_word: {frac_word!r} is wider than 24 bits")
    fref = _scalar(fref, "fref")
    if fref <= 0 or i_word == 0:
        raise MeasureError(f"freq_err_ppm: no target (int_word {i_word}, fref {fref})")
    if cycles is None:
        total = t.size - 1
    else:
        c = [_count(x, f"cycles[{k}]") for k, x in enumerate(_vector(cycles, "cycles"))]
        if len(c) != t.size - 1 or 0 in c:
            raise MeasureError(f"freq_err_ppm: {len(c)} cycle counts for {t.size - 1} intervals, each >= 1")
        total = sum(c)
    f = total / (t[-1] - t[0])                       # f = cycles / (t_last - t_first)
    f_target = (i_word + f_word / FRAC_MOD) * fref   # (I + F / 2^24) fref
    # err = 1e6 (f / f_target - 1)
    return float(1e6 * (f / f_target - 1.0))


def divider_delays(osc_edges, pck_edges, fb_edge):
    """(d_pre, d_ret): osc -> pck and pck -> fb delays at one feedback edge.

    d_ret = t_fb - the last pck rising edge before it; d_pre = that pck edge - the last oscillator
    edge before it. Valid while each delay is shorter than its clock's period (the prescaler's edge
    within one oscillator cycle, the retiming within one pck cycle); a delay longer than the period
    just before it means an edge list cut short or a missing edge, and fails."""
    osc = _increasing(_vector(osc_edges, "osc_edges", 2), "osc_edges")
    pck = _increasing(_vector(pck_edges, "pck_edges", 2), "pck_edges")
    t_fb = _scalar(fb_edge, "fb_edge")
    jp = int(np.searchsorted(pck, t_fb)) - 1         # pck[jp] < t_fb <= pck[jp + 1]
    if jp < 1:
        raise MeasureError(f"divider_delays: fewer than two pck edges before the fb edge at {t_fb:.6g} s")
    jo = int(np.searchsorted(osc, pck[jp])) - 1      # osc[jo] < pck[jp] <= osc[jo + 1]
    if jo < 1:
        raise MeasureError(f"divider_delays: fewer than two oscillator edges before the pck edge at {pck[jp]:.6g} s")
    d_ret = t_fb - pck[jp]                           # pck -> fb (retiming)
    d_pre = pck[jp] - osc[jo]                        # osc -> pck (prescaler)
    if d_ret >= pck[jp] - pck[jp - 1] or d_pre >= osc[jo] - osc[jo - 1]:
        raise MeasureError(f"divider_delays: a delay longer than its clock's period (d_pre {d_pre:.4g} s, "
                           f"d_ret {d_ret:.4g} s): an edge is missing")
    return float(d_pre), float(d_ret)


def sampled_n(w, div_edges, vdd, setup=20e-12, margin=0.25):
    """Commanded N_k = 4P + S of each division k, as the counters take it: p2..p0, s1 s0 read
    `setup` before the last pck rising edge before div rising edge k (the load edge that launches
    it; ip/counters.sp). A bit within margin x vdd of vdd / 2 there is neither level: garbled."""
    names = ("p2", "p1", "p0", "s1", "s0")
    if w is None or any(k not in w for k in ("t", "pck") + names):
        raise MeasureError("sampled_n: waveforms t, pck, p2..p0, s1, s0 needed")
    t, pck_v = _waveform(w["t"], w["pck"])
    v = {k: _waveform(t, w[k])[1] for k in names}
    vdd, setup, margin = _scalar(vdd, "vdd"), _scalar(setup, "setup"), _scalar(margin, "margin")
    div = _increasing(_vector(div_edges, "div_edges"), "div_edges")
    pck = edges(t, pck_v, vdd / 2)
    n = []
    for td in div:
        j = int(np.searchsorted(pck, td)) - 1        # the load edge: the last pck edge before div rises
        if j < 0 or pck[j] - setup < t[0]:
            raise MeasureError(f"sampled_n: no pck edge before the div edge at {td:.6g} s")
        ts = pck[j] - setup
        level = {k: float(np.interp(ts, t, v[k])) for k in names}
        bad = [k for k, x in level.items() if abs(x - vdd / 2) < margin * vdd]
        if bad:
            raise MeasureError(f"sampled_n: {', '.join(bad)} at neither level at {ts:.6g} s")
        b = {k: int(x > vdd / 2) for k, x in level.items()}
        # N = 4P + S, P = 4 p2 + 2 p1 + p0, S = 2 s1 + s0
        n.append(4 * (4 * b["p2"] + 2 * b["p1"] + b["p0"]) + 2 * b["s1"] + b["s0"])
    return n


def swing_edges(t, v, lo, hi):
    """Rising edges of a logic signal that swings fully: the crossing of the mid level (lo + hi) / 2
    on each way from below lo to above hi. A signal that stays between lo and hi, or wobbles across
    the mid level without reaching both, has no edge here (a half-swing output drives no logic)."""
    t, v = _waveform(t, v)
    lo, hi = _scalar(lo, "lo"), _scalar(hi, "hi")
    if not lo < hi:
        raise MeasureError(f"swing_edges: lo {lo} is not below hi {hi}")
    mid = 0.5 * (lo + hi)
    state = np.where(v < lo, -1, np.where(v > hi, 1, 0))
    k = np.nonzero(state)[0]                          # samples outside the band, in order
    s = state[k]
    up = np.nonzero((s[:-1] == -1) & (s[1:] == 1))[0]  # last low sample k[j], first high sample k[j + 1]
    a, b = v[:-1], v[1:]
    cross = np.nonzero((a < mid) & (b >= mid))[0]     # rising mid crossings between samples c and c + 1
    out = []
    for j in up:
        j_lo, j_hi = k[j], k[j + 1]
        c = cross[(cross >= j_lo) & (cross < j_hi)]
        c = c[-1]                                     # the last mid crossing on the way up
        # t_x = t_c + (mid - v_c) (t_c+1 - t_c) / (v_c+1 - v_c)
        out.append(t[c] + (mid - v[c]) * (t[c + 1] - t[c]) / (v[c + 1] - v[c]))
    return np.asarray(out, dtype=float)


QUAD_NAMES = ("i", "q", "ib", "qb")      # the order in which the four phases rise, 90 degrees apart


def quad_phases(osc_edges, phase_edges, t0, t1, tol_deg=45.0):
    """The four output phases against the oscillator over the window (t0, t1].

    phase_edges: the rising edges of I, Q, Ib and Qb, in that order. Each phase must rise once every
    two oscillator cycles: its count n_x of rising edges in the window against n_osc / 2, where a
    whole-rate divide-by-2 always reads within 1 (the window cuts at most one edge of each). Merged
    in time, the phases must rise I, Q, Ib, Qb, I, ... each 90 degrees of the divided period
    (2 / f_osc, f_osc over the window's oscillator edges) after the one before, within tol_deg:
    45 degrees puts an edge nearer its neighbour's place than its own, where the order can no longer
    be told. Returns a dict:
      counts       n_x of I, Q, Ib, Qb
      expected     n_osc / 2
      count_err    sum over phases with |n_x - n_osc / 2| > 1 of ceil(|n_x - n_osc / 2|)
      order_err    how many of the four steps I->Q, Q->Ib, Ib->Qb, Qb->I were broken at least once
                   (the next rising edge after an edge of x is not x's successor, or lies more than
                   tol_deg from 90 degrees after it)
      skew_deg     worst |spacing - 90| in degrees over the steps in order (None where none is)
      err          count_err + order_err
    A missing, garbled or unsorted input, fewer than four phases or fewer than two oscillator edges
    in the window raises MeasureError."""
    osc = _increasing(_vector(osc_edges, "osc_edges", 2), "osc_edges")
    if phase_edges is None or isinstance(phase_edges, (str, bytes, dict)):
        raise MeasureError("quad_phases: phase_edges must be four edge lists, I, Q, Ib, Qb")
    phases = list(phase_edges)
    if len(phases) != len(QUAD_NAMES):
        raise MeasureError(f"quad_phases: {len(phases)} phases, four needed (I, Q, Ib, Qb)")
    ph = []
    for name, e in zip(QUAD_NAMES, phases):
        a = _vector(e, f"phase_edges[{name}]", 0)
        ph.append(_increasing(a, f"phase_edges[{name}]"))
    t0, t1 = _scalar(t0, "t0"), _scalar(t1, "t1")
    tol = _scalar(tol_deg, "tol_deg")
    if not 0.0 < tol < 90.0:
        raise MeasureError(f"quad_phases: tol_deg {tol} is outside (0, 90)")
    if not t0 < t1:
        raise MeasureError(f"quad_phases: window ({t0:.6g}, {t1:.6g}] is empty")
    if osc[0] > t0 or osc[-1] < t1 - (osc[-1] - osc[0]) / max(osc.size - 1, 1):
        raise MeasureError("quad_phases: the oscillator's edge list does not span the window")
    w_osc = osc[(osc > t0) & (osc <= t1)]
    if w_osc.size < 2:
        raise MeasureError(f"quad_phases: {w_osc.size} oscillator edges in the window, at least 2 needed")
    n_osc = int(w_osc.size)
    t_div = 2.0 * (w_osc[-1] - w_osc[0]) / (w_osc.size - 1)   # the divided period, 2 / f_osc
    inside = [e[(e > t0) & (e <= t1)] for e in ph]
    counts = [int(e.size) for e in inside]
    expected = n_osc / 2.0
    # count_err = sum_x [|n_x - n_osc/2| > 1] ceil(|n_x - n_osc/2|)
    dev = [abs(n - expected) for n in counts]
    c_err = int(sum(int(np.ceil(d)) for d in dev if d > 1.0))
    # merged rising edges, labelled 0..3 (I, Q, Ib, Qb); the successor of x is (x + 1) mod 4
    times = np.concatenate(inside)
    labels = np.concatenate([np.full(e.size, k) for k, e in enumerate(inside)]).astype(int)
    order = np.argsort(times, kind="stable")
    times, labels = times[order], labels[order]
    spacing = 360.0 * np.diff(times) / t_div          # degrees of the divided period
    in_turn = labels[1:] == (labels[:-1] + 1) % 4
    off = np.abs(spacing - 90.0)
    broken = ~in_turn | (off > tol)
    order_err = int(np.unique(labels[:-1][broken]).size)
    skew = float(np.max(off[in_turn])) if np.any(in_turn) else None
    return {"counts": counts, "expected": expected, "count_err": c_err, "order_err": order_err,
            "skew_deg": skew, "err": c_err + order_err, "n_osc": n_osc}


def correction_ok(start_err_s, dvtune_v, kvco_hz_per_v):
    """1 when the pump's first correction moves the frequency the way that removes the start error."""
    err = _scalar(start_err_s, "start_err_s")
    dv = _scalar(dvtune_v, "dvtune_v")
    kvco = _scalar(kvco_hz_per_v, "kvco_hz_per_v")
    if 0.0 in (err, dv, kvco):
        raise MeasureError(f"correction_ok: a zero input (start_err {err}, dvtune {dv}, kvco {kvco})")
    # ok = [sign(Kvco dVtune) = sign(e_start)]: feedback late (e > 0) needs a higher frequency
    return int(np.sign(kvco * dv) == np.sign(err))


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean supply power over [t0, t1]: (1 / (t1 - t0)) * integral of vdd * i dt (trapezoid).
    i_supply is the current drawn from the supply (ngspice's -i(vdd))."""
    t, i = _waveform(t, i_supply)
    vdd = _scalar(vdd, "vdd")
    t0, t1 = _scalar(t0, "t0"), _scalar(t1, "t1")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"mean_power: window [{t0}, {t1}] is empty or outside [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    iw = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    # P = vdd * sum((i_k + i_k+1) / 2 * (t_k+1 - t_k)) / (t1 - t0)
    return float(vdd * np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)) / (t1 - t0))


# ----------------------------------------------------------------------------- files

def read_wrdata(path, names):
    """An ngspice wrdata file as {"t": time, name: values, ...}, the names in the file's column order.

    Reads both layouts: a time column before each vector (the default) or one shared time column
    (wr_singlescale); one header line of vector names (wr_vecnames) is skipped. Real vectors only."""
    if path is None:
        raise MeasureError("read_wrdata: missing path")
    names = list(names or [])
    if not names or len(set(names)) != len(names) or "t" in names:
        raise MeasureError(f"read_wrdata: names must be distinct, non-empty and not 't': {names!r}")
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as exc:
        raise MeasureError(f"{path}: unreadable ({exc})") from exc
    if lines and not any(_numeric(word) for word in lines[0]):
        lines = lines[1:]                             # the wr_vecnames header: names only
    if len(lines) < 2:
        raise MeasureError(f"{path}: {len(lines)} data rows, at least 2 needed")
    width = len(lines[0])
    try:
        if any(len(row) != width for row in lines):
            raise ValueError("rows differ in length")
        raw = np.array([[float(x) for x in row] for row in lines])
    except ValueError as exc:
        raise MeasureError(f"{path}: garbled ({exc})") from exc
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: NaN or infinite value")
    n = len(names)
    if width == 2 * n:
        scales = raw[:, 0::2]
        if np.any(scales != scales[:, :1]):
            raise MeasureError(f"{path}: the time columns disagree")
        values = raw[:, 1::2]
    elif width == n + 1:
        values = raw[:, 1:]
    else:
        raise MeasureError(f"{path}: {width} columns do not hold {n} real vectors")
    if len(raw) > 2 and raw[-1, 0] == raw[-2, 0]:
        # ngspice can write the stop time twice (seen at tstop with many PWL breakpoints): the last
        # row is the accepted solution there. Only this one repeat, at the end, is taken.
        raw, values = np.delete(raw, -2, axis=0), np.delete(values, -2, axis=0)
    t = _increasing(raw[:, 0], f"{path}: time")
    out = {"t": t}
    out.update({name: values[:, k].copy() for k, name in enumerate(names)})
    return out


def _numeric(word):
    """True when word reads as a number."""
    try:
        float(word)
    except ValueError:
        return False
    return True
