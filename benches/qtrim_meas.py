"""qtrim_meas: the qtrim bench's measurements (benches/qtrim.py), each one equation or rule.

Edges: a waveform's crossings of vdd/2, linearly interpolated between the simulator's points.
Quadrature: the four adjacent rising-edge spacings I->Q, Q->Ib, Ib->Qb, Qb->I in degrees of the
output period; the error is the worst |spacing - 90|. Duty: high time over the period, in %; the
error is the worst |duty - 50| of the four phases. Edge times: 20-80 % rise and 80-20 % fall.
Monitor: each selection's threshold in each of the four states (chop, rot), from the XOR pair's
mean and the reading of the phases it was fed, at two sets of codes (monitor_thresholds); the
engine's mean code of the four searches lands at the mean of the four (combined_null).
Every function raises ValueError on input that
does not carry what it needs (too few edges, a period that is not the input's two, garbled text),
so a check that cannot run never reads as a pass.
"""
from __future__ import annotations

import bisect
import math

PHASES = ("i", "ib", "q", "qb")
ORDER = ("i", "q", "ib", "qb")                     # rising order, 90 deg apart
NOMINAL_DEG = {"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0}
OTHER = {"i": ("q", "qb"), "ib": ("q", "qb"), "q": ("i", "ib"), "qb": ("i", "ib")}
DEG_PER_PCT = 3.6                                  # 1 % of the period is 3.6 deg


def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, linear between points."""
    if len(t) != len(v) or len(t) < 2:
        raise ValueError("crossings: time and value of unequal or too short length")
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            if t[k] <= t[k - 1]:
                raise ValueError(f"crossings: time not increasing at point {k}")
            out.append(t[k - 1] + (t[k] - t[k - 1]) * a / (a - b))
    return out


def window_edges(t, v, level, t0, t1):
    """(rising, falling) crossing times inside [t0, t1]."""
    r = [x for x in crossings(t, v, level, True) if t0 <= x <= t1]
    f = [x for x in crossings(t, v, level, False) if t0 <= x <= t1]
    return r, f


def circ_mean_deg(xs):
    """Mean of angles in degrees, on the circle (an edge at 359 and one at 1 average to 0)."""
    if not xs:
        raise ValueError("circ_mean_deg: no angles")
    c = sum(math.cos(math.radians(x)) for x in xs)
    s = sum(math.sin(math.radians(x)) for x in xs)
    return math.degrees(math.atan2(s, c)) % 360.0


def wrap180(x):
    """An angle in degrees into (-180, 180]."""
    x = (x + 180.0) % 360.0 - 180.0
    return 180.0 if x == -180.0 else x


def phase_state(waves, level, t0, t1, fin, tol=0.002):
    """One settled window of the four phases, against the input clock (an ideal source at fin).

    waves: {"t": times, "i": .., "ib": .., "q": .., "qb": ..}. Returns a dict with each phase's
    rising edge in degrees of the output period (2/fin) from time zero (rise), its duty in %
    (duty), the four adjacent spacings in degrees (spacing, in ORDER from I), quad_err (deg) and
    duty_err (%). Every rising edge in the window that has its falling edge inside it counts; the
    measured period of each phase must be two input periods within tol."""
    t = waves["t"]
    tn = 2.0 / fin
    rise, duty = {}, {}
    for p in PHASES:
        r, f = window_edges(t, waves[p], level, t0, t1)
        if len(r) < 2:
            raise ValueError(f"phase_state: fewer than two rising edges of {p} in {t0:.4g}..{t1:.4g} s")
        per = (r[-1] - r[0]) / (len(r) - 1)
        if abs(per / tn - 1.0) > tol:
            raise ValueError(f"phase_state: {p}'s period {per:.5g} s is not two input periods")
        ph, du = [], []
        for a in r:
            fa = [x for x in f if a < x < a + tn]
            if not fa:
                continue
            ph.append((a % tn) / tn * 360.0)
            du.append((fa[0] - a) / tn * 100.0)
        if not ph:
            raise ValueError(f"phase_state: no whole high time of {p} in {t0:.4g}..{t1:.4g} s")
        rise[p] = circ_mean_deg(ph)
        duty[p] = sum(du) / len(du)
    sp = spacings(rise)
    return {"rise": rise, "duty": duty, "spacing": sp,
            "quad_err": worst_spacing(sp), "duty_err": worst_duty(duty)}


def spacings(rise):
    """The four adjacent rising-edge spacings I->Q, Q->Ib, Ib->Qb, Qb->I (deg), from each phase's
    rising edge in degrees (any common origin)."""
    out = []
    for a, b in zip(ORDER, ORDER[1:] + ORDER[:1]):
        out.append((rise[b] - rise[a]) % 360.0)
    return out


def worst_spacing(sp):
    """Quadrature error: the worst |spacing - 90| of the four (deg)."""
    if len(sp) != 4:
        raise ValueError("worst_spacing: four spacings needed")
    return max(abs(s - 90.0) for s in sp)


def worst_duty(duty):
    """Duty error: the worst |duty - 50| of the four phases (%)."""
    if set(duty) != set(PHASES):
        raise ValueError("worst_duty: a duty for each of i ib q qb needed")
    return max(abs(duty[p] - 50.0) for p in PHASES)


def read_wrdata(path, names):
    """ngspice wrdata with a single time column: returns {"t": [...], name: [...]}."""
    cols = {"t": []}
    cols.update({n: [] for n in names})
    with open(path) as fh:
        for ln, line in enumerate(fh, 1):
            w = line.split()
            if not w:
                continue
            if len(w) != len(names) + 1:
                raise ValueError(f"{path}:{ln}: {len(w)} columns, {len(names) + 1} expected")
            try:
                vals = [float(x) for x in w]
            except ValueError as exc:
                raise ValueError(f"{path}:{ln}: not a number") from exc
            if any(math.isnan(x) for x in vals):
                raise ValueError(f"{path}:{ln}: nan")
            cols["t"].append(vals[0])
            for n, x in zip(names, vals[1:]):
                cols[n].append(x)
    if len(cols["t"]) < 2:
        raise ValueError(f"{path}: no data")
    return cols


# ---- the fit: a phase's rising edge and duty against its codes, piecewise linear ----

def interp(xs, ys, x):
    """Piecewise-linear interpolation through (xs, ys), xs increasing; outside, the end segment."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("interp: two points or more needed")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ValueError("interp: codes not increasing")
    k = 1
    while k < len(xs) - 1 and x > xs[k]:
        k += 1
    x0, x1, y0, y1 = xs[k - 1], xs[k], ys[k - 1], ys[k]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


class PhaseFit:
    """One phase's rising edge (deg, later is positive) and duty (%) against its codes:
    rise = rise_mid + edge_dly(dly) + edge_dty(dty), duty = duty_mid + duty_dty(dty) + duty_dly(dly),
    each term piecewise linear through the measured codes and zero at code 32."""

    def __init__(self, rise_mid, duty_mid, dly_codes, dly_rise, dly_duty, dty_codes, dty_rise, dty_duty):
        self.rise_mid, self.duty_mid = rise_mid, duty_mid
        self.dly = (list(dly_codes), list(dly_rise), list(dly_duty))
        self.dty = (list(dty_codes), list(dty_rise), list(dty_duty))
        for codes, *_ in (self.dly, self.dty):
            if 32 not in codes:
                raise ValueError("PhaseFit: code 32 must be among the measured codes")

    def _term(self, table, which, code):
        codes, rise, duty = table
        ys = rise if which == "rise" else duty
        return interp(codes, ys, code) - interp(codes, ys, 32)

    def rise(self, dly, dty):
        return self.rise_mid + self._term(self.dly, "rise", dly) + self._term(self.dty, "rise", dty)

    def duty(self, dly, dty):
        return self.duty_mid + self._term(self.dly, "duty", dly) + self._term(self.dty, "duty", dty)

    def as_dict(self):
        return {"rise_mid": self.rise_mid, "duty_mid": self.duty_mid, "dly": self.dly, "dty": self.dty}

    @classmethod
    def from_dict(cls, d):
        return cls(d["rise_mid"], d["duty_mid"], *d["dly"], *d["dty"])


def clamp(code):
    return max(0, min(63, int(code)))


CHOP_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))     # (chop, rot): the monitor's four states of a selection


def state_key(chop, rot):
    """The engine's input JSON names a chop state by the two characters f"{chop}{rot}"."""
    return f"{chop}{rot}"


def normalise_thr(thr, complete=True):
    """The monitor's thresholds as {sel: {(chop, rot): (thr, sense)}}, from keys (chop, rot) or
    "01"-style strings and sel as int or str. An unknown key, a sense other than +1 or -1 or a
    threshold that is not a finite number raises; so does a missing selection (of 0..7) or state
    when complete. No state stands in for another."""
    out = {}
    for s, d in thr.items():
        sel = int(s)
        row = {}
        for k, v in d.items():
            if isinstance(k, str):
                if len(k) != 2 or k[0] not in "01" or k[1] not in "01":
                    raise ValueError(f"thresholds: sel {sel}: state {k!r} is not chop and rot")
                key = (int(k[0]), int(k[1]))
            else:
                key = tuple(int(x) for x in k)
            if key not in CHOP_STATES:
                raise ValueError(f"thresholds: sel {sel}: state {k!r} is not chop and rot")
            t, sense = v
            t = float(t)
            if not math.isfinite(t) or sense not in (1, -1):
                raise ValueError(f"thresholds: sel {sel} state {key}: {v!r}")
            row[key] = (t, int(sense))
        out[sel] = row
    if not set(out) <= set(range(8)):
        raise ValueError(f"thresholds: selections {sorted(out)}, 0..7 expected")
    if complete:
        for sel in range(8):
            for st in CHOP_STATES:
                if st not in out.get(sel, {}):
                    raise ValueError(f"thresholds: no state (chop, rot) = {st} for sel {sel}")
    return out


def thr_json(thr):
    """The thresholds as the engine's input JSON holds them: {"sel": {"cr": [thr, sense]}}."""
    thr = normalise_thr(thr)
    return {str(s): {state_key(*st): [t, sense] for st, (t, sense) in d.items()} for s, d in thr.items()}


def combined_null(thr, sel):
    """Where the engine's mean code of the four states' searches lands in the reading's unit: the
    mean of the four states' thresholds (the reading linear in the code)."""
    row = thr[sel]
    return sum(row[st][0] for st in CHOP_STATES) / len(CHOP_STATES)


class Fitted:
    """The divider (one PhaseFit a phase) and the monitor (a threshold for each selection and chop
    state) as the engine sees them. inject: fixed code offsets {"dly_ib": 20, ...} the engine
    cannot see, added to its codes before they reach the divider (clamped to 0..63).

    Monitor (architecture, budgets, "monitor"): sel 0..3, phase X against its other pair (Y, Yb),
      r = e_X - (e_Y + e_Yb)/2 + D_X/2 - (D_Y + D_Yb)/4   (deg; e: rising edge, D: duty error in deg)
    sel 4..7, duty of X: r = duty_X - 50 (%). thr[sel][(chop, rot)] = (threshold, sense): dec = 1
    when sense (r - threshold) > 0 (sense -1 where the monitor reads that state with the wrong
    sign). A state the thresholds lack raises when dec is asked for it (normalise_thr checks them
    whole)."""

    def __init__(self, fits, thr, inject=None):
        self.fits, self.thr, self.inject = fits, normalise_thr(thr, complete=False), dict(inject or {})
        self.base = fits["i"].rise_mid          # a common origin: the reading holds no common term

    def physical(self, codes):
        return {k: clamp(v + self.inject.get(k, 0)) for k, v in codes.items()}

    def state(self, codes):
        c = self.physical(codes)
        rise = {p: self.fits[p].rise(c["dly_" + p], c["dty_" + p]) for p in PHASES}
        duty = {p: self.fits[p].duty(c["dly_" + p], c["dty_" + p]) for p in PHASES}
        return errors_of(rise, duty, self.base)

    def reading(self, codes, sel):
        return reading_of(*self.state(codes), sel)

    def dec(self, codes, sel, chop, rot):
        key = (int(chop), int(rot))
        if key not in self.thr.get(sel, {}):
            raise ValueError(f"dec: no threshold for sel {sel} in state (chop, rot) = ({chop}, {rot})")
        t, sense = self.thr[sel][key]
        return int(sense * (self.reading(codes, sel) - t) > 0)


def errors_of(rise, duty, base):
    """Each phase's edge error e (deg, from its nominal place, origin base) and duty error d (%)."""
    e = {p: wrap180(rise[p] - NOMINAL_DEG[p] - base) for p in PHASES}
    d = {p: duty[p] - 50.0 for p in PHASES}
    return e, d


def reading_of(e, d, sel):
    """The monitor's reading of selection sel from rising edges e (deg) and duty errors d (%)."""
    if sel >= 4:
        return d[PHASES[sel - 4]]
    x = PHASES[sel]
    y, yb = OTHER[x]
    dd = {p: DEG_PER_PCT * d[p] for p in PHASES}
    return e[x] - (e[y] + e[yb]) / 2 + dd[x] / 2 - (dd[y] + dd[yb]) / 4


def parse_figures(text):
    """'name = number' lines of a run's output: {name: float}. A line that names a figure but does
    not parse raises."""
    out = {}
    for line in text.splitlines():
        if "=" not in line or line.lstrip().startswith(("*", "#")):
            continue
        name, _, val = line.partition("=")
        name = name.strip()
        if not name.replace("_", "").isalnum():
            continue
        try:
            out[name] = float(val.split()[0])
        except (ValueError, IndexError) as exc:
            raise ValueError(f"figure line not parsed: {line!r}") from exc
    return out


# ---- the monitor ----

def window_mean(t, v, t0, t1):
    """Mean of v over [t0, t1], trapezoids on the simulator's points, the ends interpolated."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window_mean: {t0:.4g}..{t1:.4g} s outside the data {t[0]:.4g}..{t[-1]:.4g} s")

    def at(x):
        k = max(1, bisect.bisect_left(t, x))
        return v[k - 1] + (v[k] - v[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])

    k0, k1 = bisect.bisect_right(t, t0), bisect.bisect_left(t, t1)
    pts = [(t0, at(t0))] + list(zip(t[k0:k1], v[k0:k1])) + [(t1, at(t1))]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (t1 - t0)


def window_means(data, windows):
    """{key: mean(xa - xb)} over each window {key: (t0, t1)} (s)."""
    t, d = data["t"], [a - b for a, b in zip(data["xa"], data["xb"])]
    return {k: window_mean(t, d, t0, t1) for k, (t0, t1) in windows.items()}


def monitor_thresholds(m_a, m_b, r_a, r_b, pol, min_step=0.5):
    """Each state's threshold in the reading's unit (deg for sel 0..3, % for 4..7), from the
    monitor fed the divider's own phases at two sets of codes, a and b.

    m_a, m_b: {(sel, chop, rot): mean xa - xb (V)}; r_a, r_b: {(sel, chop, rot): the reading of
    that state's phases as measured at the monitor's input (reading_of)}. The XOR pair's mean is
    linear in the reading, m = g (r - thr), so g = (m_b - m_a) / (r_b - r_a) and
    thr = r_a - m_a / g: where that state reads zero. pol: +1 when the comparator's decision with
    a2 > b2 reads dec = 1 in chop 0 (and 0 in chop 1), -1 the other way round; dec = 1 when
    pol (-1)^chop g (r - thr) > 0, the comparator's own threshold left out (it changes sign with chop
    and cancels in the mean of the chop states' searches). Returns ({sel: {(chop, rot): (thr,
    sense)}}, {(sel, chop, rot): g}); sense = +1 where the monitor reads that state with the right
    sign. Raises on a missing state (in any input, or any of the four of a selection), a step
    |r_b - r_a| under min_step (the two code sets do not move that reading) or a zero gain."""
    if pol not in (1, -1):
        raise ValueError("monitor_thresholds: polarity must be +1 or -1")
    keys = set(m_a)
    for name, d in (("m_b", m_b), ("r_a", r_a), ("r_b", r_b)):
        if set(d) != keys:
            raise ValueError(f"monitor_thresholds: {name} holds other states than m_a: "
                             f"{sorted(keys ^ set(d))}")
    out, gain = {}, {}
    for (sel, chop, rot) in sorted(keys):
        k = (sel, chop, rot)
        dr = r_b[k] - r_a[k]
        if not abs(dr) >= min_step:
            raise ValueError(f"monitor_thresholds: sel {sel} chop {chop} rot {rot}: the code step moved "
                             f"its reading by {dr:.4g} only")
        g = (m_b[k] - m_a[k]) / dr
        if g == 0 or not math.isfinite(g):
            raise ValueError(f"monitor_thresholds: no gain in sel {sel} chop {chop} rot {rot}")
        sense = 1 if pol * (1 if chop == 0 else -1) * g > 0 else -1
        out.setdefault(sel, {})[(chop, rot)] = (r_a[k] - m_a[k] / g, sense)
        gain[k] = g
    for sel, row in out.items():
        for st in CHOP_STATES:
            if st not in row:
                raise ValueError(f"monitor_thresholds: sel {sel} has no state (chop, rot) = {st}")
    return out, gain


def polarity(dec_c0, dec_c1):
    """The comparator's polarity from the two decisions with a2 > b2: chop 0 reads 1 and chop 1
    reads 0 (+1), or the other way round (-1); anything else means chop does not turn dec's sense."""
    if (dec_c0, dec_c1) == (1, 0):
        return 1
    if (dec_c0, dec_c1) == (0, 1):
        return -1
    raise ValueError(f"polarity: with a2 > b2 dec read {dec_c0} in chop 0 and {dec_c1} in chop 1")


def transition_times(t, v, vdd, t0, t1):
    """Mean 20-80 % rise time and 80-20 % fall time (s) of the whole edges of v inside [t0, t1]:
    each from a 20 % (80 %) crossing to the next 80 % (20 %) crossing. Raises with no whole edge of
    either kind."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    rl = [x for x in crossings(t, v, lo, True) if t0 <= x <= t1]
    rh = [x for x in crossings(t, v, hi, True) if t0 <= x <= t1]
    fh = [x for x in crossings(t, v, hi, False) if t0 <= x <= t1]
    fl = [x for x in crossings(t, v, lo, False) if t0 <= x <= t1]

    def spans(starts, ends):
        out = []
        for a in starts:
            nxt = [b for b in ends if b > a]
            if nxt:
                out.append(nxt[0] - a)
        return out
    rise, fall = spans(rl, rh), spans(fh, fl)
    if not rise or not fall:
        raise ValueError(f"transition_times: no whole rising and falling edge in {t0:.4g}..{t1:.4g} s")
    return sum(rise) / len(rise), sum(fall) / len(fall)
