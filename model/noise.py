"""noise: phase noise and integrated jitter of the loop -- an estimate, from simulated sensitivities
and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate built from four kinds of simulation at the corner (decks in benches/noise/):

  oscillator  one transient with small differential charge kicks at spread phases of the cycle,
              against a plain reference run: the impulse sensitivity k(x) = dphi/dq (rad/C), x the
              phase in the cycle (osc_tran.sp); the same run ends with a small step of tail current,
              which gives the pushing K_push = df/dI_tail (Hz/A). `.noise` at points of one cycle,
              the tank held at that point's voltages (osc_noise.sp), gives each device's current
              density into the tank, S_d(x, f) (differential) and S_cm(x, f) (the tail's current).
  pump        `.noise` of the pump's output current with both switches on and both off
              (cp_noise.sp), weighted by the time the sources spend on vctrl in lock: the reset
              pulse, and half the mean excursion of the feedback edge that the MASH makes
              (T0 E|e (1 - z^-1)^2|), when one source alone is on.
  filter      `.noise` of vtune, the loop open, each resistor's share (lf_noise.sp).
  MASH        its quantisation, analytic: (1 - z^-1)^3 noise shaping of a uniform error.

and one stated estimate without a simulation of its own: the dividers', retime's and detector's
edge jitter, sigma_t = sqrt(gamma k T / C) / slope summed over the stages of the edge path, with
hand figures of each node's capacitance and edge (edge_path).

The equations (single-sided spectra; S_phi in rad^2/Hz at the oscillator, L(f) = S_phi(f) / 2):

  oscillator, white (Hajimiri-Lee, cyclostationary, k carries 1/q_max):
      S_phi(f) = mean_x[ k(x)^2 S_d(x, f0) ] / (2 pi f)^2
  oscillator, flicker (the effective ISF's mean, each device's noise modulated by the cycle):
      S_phi(f) = ( mean_x[ k(x) sqrt(S_d,1/f(x, f)) ] )^2 / (2 pi f)^2
  tail through the pushing:   S_phi(f) = K_push^2 mean_x[ S_cm(x, f) ] / f^2 |1 / (1 + T_a(f))|^2
               (S_cm is the open amplitude loop's, as the frozen points hold the tank; the amplitude
               loop takes the tail's current back towards the amplitude it holds, whatever the source;
               1 / (1 + T_a) is its error response, bounded from above from its measured step
               response: loop_response(), response_suppression())
  closed loop: oscillator sources times |1 / (1 + G)|^2;
  pump:        S_phi(f) = S_icp(f) (2 pi / Icp)^2 |N G / (1 + G)|^2
  filter:      S_phi(f) = S_vtune(f) (Kvco / f)^2 |1 / (1 + G)|^2
  MASH:        S_phi(f) = (2 pi)^2 / (12 fref) * 2 * (2 sin(pi f / fref))^4 |G / (1 + G)|^2
               (twice the usual expression, which is L(f): the sequence's variance is 1/2 cycle^2)
  edge jitter: S_phi(f) = (2 pi fref)^2 (2 sigma_t^2 / fref) |N G / (1 + G)|^2
  jitter:      sigma_t = sqrt( integral of S_phi(f) df over 10 kHz..20 MHz ) / (2 pi f0)

Here S_d is the density of the differential current i_d = (i_p - i_n) / 2, the kicks are +q on lp
and -q on ln, and k(x) = dphi / q for that pair, so no q_max enters. Assumed and stated: the tank's
common mode does not move the phase (kicks are differential); each device's noise reaches the
tank with one sign over the cycle (sqrt in the flicker term); the white level that the ISF converts
is the one at f0; the tail's and bias's low-frequency noise acts through the measured pushing
alone (its flicker term through the ISF is the same mechanism and is not added again); the
oscillator's ISF is that of the oscillator in lock at the corner's band and vtune, with the
dividers' inputs of the vco bench (presc 6.7 fF, the drawn qdiv 24.9 fF a node) and the bias block as it sits.
"""
import concurrent.futures
import dataclasses
import json
import math
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "noise"
COIL = ROOT / "ip" / "coil.sp"
TOP = ROOT / "ip" / "hushlane.sp"

BAND_HZ = (10e3, 20e6)       # integration band of the jitter row
KB = 1.380649e-23            # J/K

# ---- counts of the runs (points, not time-outs, hold measure() near 5 minutes a corner on 2 cores)
NKICK = 32                   # charge kicks in the transient (20..50)
KICK_Q = 10e-15              # C: about 1 % of the tank's charge swing (2.2 pF x 0.6 V a side)
KICK_W = 2e-12               # s: triangle base of a kick, << the 400 ps cycle
KICK_GAP_CYCLES = 12.382     # cycles between kicks: the fraction (golden ratio) spreads the phases
LEVEL_CYCLES = 4             # crossings averaged for the phase level before each kick
START_S = 12e-9              # s: start-up before the first kick
PUSH_I = 0.1e-3              # A: tail step for the pushing (about 2.6 % of a 3.8 mA tail)
PUSH_SETTLE_S = 3e-9         # s: after the step, before the period is read
PUSH_SPAN_S = 6e-9           # s: span over which the period difference is read
TMAX = 2.5e-12               # s: largest time step (about 160 a cycle)
NBIAS = 16                   # points of one cycle for .noise
# the amplitude loop's response: a tail step in a long run against a plain one, both from the settled point
LOOP_STEP_I = 0.4e-3         # A: into the pair's common source (about 10 % of the tail): an envelope step
                             # of about 48 mV that the loop takes back to about 2 mV (ff)
LOOP_STEP_T = 20e-9          # s: the step's time in the run
LOOP_SPAN_S = 1.5e-6         # s: run after the step: the error falls 48 -> 1.8 mV in it at ff, most of
                             # it in the first 170 ns, then slower (signoff sim of the model bench)
LOOP_TMAX = 20e-12           # s: both runs at this largest step; their difference is read, so the step's
                             # warping of the amplitude (the same in both) drops out
LOOP_SKIP_S = 15e-9          # s: the tank's envelope (Q 10 at 2.5 GHz: 1.3 ns) settles before the fit starts
LOOP_CYCLES = 10             # whole cycles a reading of the amplitude (rms over them)
FMIN, FMAX, PPD = 1e3, 1e8, 5  # .noise grid for flicker, pushing, pump and filter (points a decade)
FOURIER_ORDER = 5            # harmonics kept in the fit of k(x) to the kicks' phases
TIMEOUT_S = 900              # one ngspice run longer than this fails

# The dividers', retime's and detector's edge path (edge_path): noise of a switching node
# gamma k T / C (gamma = 2/3 long channel; 1 taken for short channels), sigma_t of a stage =
# sqrt(gamma k T / C) / slope, stages uncorrelated.
GAMMA_EDGE = 1.0


class NoiseError(Exception):
    """A noise input that cannot be used: missing, empty, NaN, garbled, or a failed simulation."""


# ============================================================================ equations

def _finite(x, name, min_len=1):
    if x is None:
        raise NoiseError(f"{name}: missing")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise NoiseError(f"{name}: not numbers ({exc})") from exc
    if a.size < min_len:
        raise NoiseError(f"{name}: {a.size} values, at least {min_len} needed")
    if not np.all(np.isfinite(a)):
        raise NoiseError(f"{name}: NaN or infinite value")
    return a


def _freq(f):
    f = _finite(f, "f", 2)
    if f.ndim != 1 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("f: must be positive and strictly increasing")
    return f


def integrate(f, s, f_lo=BAND_HZ[0], f_hi=BAND_HZ[1]):
    """Integral of the spectrum s(f) over f_lo..f_hi, exact for power-law pieces between the points
    (log-log interpolation). The grid must cover the band; s >= 0."""
    f, s = _freq(f), _finite(s, "S_phi", 2)
    if s.shape != f.shape:
        raise NoiseError(f"S_phi: {s.shape} values for {f.shape} frequencies")
    if np.any(s < 0):
        raise NoiseError("S_phi: negative density")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise NoiseError(f"f: {f[0]:g}..{f[-1]:g} Hz does not cover {f_lo:g}..{f_hi:g} Hz")
    total = 0.0
    for k in range(len(f) - 1):
        a, b = max(f[k], f_lo), min(f[k + 1], f_hi)
        if b <= a:
            continue
        s1, s2 = s[k], s[k + 1]
        if s1 <= 0 or s2 <= 0:                       # a zero: straight line between the points
            sa = s1 + (s2 - s1) * (a - f[k]) / (f[k + 1] - f[k])
            sb = s1 + (s2 - s1) * (b - f[k]) / (f[k + 1] - f[k])
            total += 0.5 * (sa + sb) * (b - a)
            continue
        p = math.log(s2 / s1) / math.log(f[k + 1] / f[k])     # s = s1 (f / f1)^p
        c = s1 / f[k] ** p
        if abs(p + 1) < 1e-9:
            total += c * math.log(b / a)
        else:
            total += c * (b ** (p + 1) - a ** (p + 1)) / (p + 1)
    return total


def jitter(f, sources, f0):
    """Integrated rms jitter (s) of the sum of the sources over 10 kHz..20 MHz, and each source's own
    rms jitter: sigma_t = sqrt(integral of S_phi df) / (2 pi f0), S_phi single-sided (= 2 L(f))."""
    f0 = float(_finite([f0], "f0")[0])
    if f0 <= 0:
        raise NoiseError("f0: must be positive")
    if not sources:
        raise NoiseError("sources: none given")
    share = {}
    for name, s in sources.items():
        share[name] = math.sqrt(integrate(f, s)) / (2 * math.pi * f0)
    total = math.sqrt(sum(v * v for v in share.values()))
    return total, share


def l_dbc(s_phi):
    """L(f) in dBc/Hz from the single-sided phase spectrum: L = S_phi / 2."""
    s = _finite(s_phi, "S_phi")
    if np.any(s <= 0):
        raise NoiseError("S_phi: must be positive for dBc")
    return 10 * np.log10(s / 2)


def fit_isf(x, k, order=FOURIER_ORDER):
    """Fourier series of the ISF through its samples k at phases x (rad, any order): coefficients
    [a0, a1, b1, a2, b2, ...] of k(x) = a0 + sum a_n cos(n x) + b_n sin(n x). At least 2 order + 3
    samples and no gap in phase wider than a quarter cycle."""
    x, k = _finite(x, "ISF phases", 2 * order + 3), _finite(k, "ISF values", 2 * order + 3)
    if x.shape != k.shape:
        raise NoiseError("ISF: phases and values differ in length")
    xs = np.sort(np.mod(x, 2 * np.pi))
    gaps = np.diff(np.concatenate([xs, [xs[0] + 2 * np.pi]]))
    if gaps.max() > np.pi / 2:
        raise NoiseError(f"ISF: a gap of {gaps.max() / (2 * np.pi):.2f} cycle between kicks' phases")
    cols = [np.ones_like(x)]
    for n in range(1, order + 1):
        cols += [np.cos(n * x), np.sin(n * x)]
    coef, *_ = np.linalg.lstsq(np.stack(cols, axis=1), k, rcond=None)
    return coef


def eval_isf(coef, x):
    x = np.asarray(x, dtype=float)
    out = np.full_like(x, coef[0])
    for n in range(1, (len(coef) - 1) // 2 + 1):
        out = out + coef[2 * n - 1] * np.cos(n * x) + coef[2 * n] * np.sin(n * x)
    return out


def loglog(f_new, f, s):
    """s(f) at f_new, log-log interpolation; outside the grid the end slopes go on (power laws)."""
    f, s = _freq(f), _finite(s, "density", 2)
    if s.shape != f.shape:
        raise NoiseError(f"density: {s.shape} values for {f.shape} frequencies")
    if np.any(s < 0):
        raise NoiseError("density: negative value")
    s = np.maximum(s, 1e-300)
    lf, ls = np.log(f), np.log(s)
    x = np.log(np.asarray(f_new, dtype=float))
    y = np.interp(x, lf, ls)
    lo, hi = x < lf[0], x > lf[-1]
    y[lo] = ls[0] + (ls[1] - ls[0]) / (lf[1] - lf[0]) * (x[lo] - lf[0])
    y[hi] = ls[-1] + (ls[-1] - ls[-2]) / (lf[-1] - lf[-2]) * (x[hi] - lf[-1])
    return np.exp(y)


def mash_open(f, fref, order=3):
    """Oscillator phase of the MASH's quantisation, loop open at unity (multiply by |G/(1+G)|^2):
    the ratio's error e (1 - z^-1)^order with e uniform over one step (variance 1/12), summed into
    phase: 2 pi e (1 - z^-1)^(order - 1) rad of the oscillator, a sequence at fref."""
    f = _freq(f)
    return (2 * np.pi) ** 2 / (12 * fref) * 2 * (2 * np.sin(np.pi * f / fref)) ** (2 * (order - 1))


def edge_open(f, sigma_s, fref):
    """Oscillator phase of a white edge jitter sigma_s (s rms a reference edge), input-referred
    (multiply by |N G/(1+G)|^2): the reference phase 2 pi fref dt, a white sequence at fref."""
    f = _freq(f)
    return np.full_like(f, (2 * np.pi * fref) ** 2 * 2 * sigma_s ** 2 / fref)


# ============================================================================ the data

@dataclasses.dataclass
class NoiseData:
    """Everything measure() took from the simulations at one corner (all SI units)."""
    corner: str
    band: int
    vlock: float
    f0: float                       # Hz, the oscillator in the reference run
    fref: float                     # Hz
    isf_x: list                     # rad: phase of each kick in the cycle (0 at vd rising through 0)
    isf_k: list                     # rad/C: phase advance per differential charge
    isf_resid: float                # the kicks' rms scatter about the fitted ISF, over its rms
    bias_x: list                    # rad: the cycle's points of the .noise runs
    f_lf: list                      # Hz: the low-frequency grid
    osc_white: dict                 # device -> [S_d at f0, one a point] (A^2/Hz)
    osc_flicker: dict               # device -> [[S_d,1/f(f) over f_lf], one a point] (A^2/Hz)
    osc_cm: dict                    # device -> [S_cm(f) over f_lf], mean over the points (A^2/Hz)
    osc_cm_fl: dict                 # device -> its 1/f generators' part of osc_cm
    groups: dict                    # device -> group (coil, pair, tank, tail, bias, bench)
    k_push: float                   # Hz/A
    cp_on: dict                     # device -> [S_icp(f) over f_lf], switches on (A^2/Hz)
    cp_off: dict                    # device -> [S_icp(f) over f_lf], switches off
    cp_duty: float                  # share of a reference cycle the sources spend on vctrl
    lf_vtune: dict                  # resistor -> [S_vtune(f) over f_lf] (V^2/Hz), loop open
    edge_sigma: float               # s rms a reference edge: dividers, retime, detector
    runs: dict                      # what was run, in words
    loop_t: list = None             # s: the amplitude loop's step response, times after the step (None: open loop)
    loop_r: list = None             # its error response r(t), 1 just after the step (loop_response)
    loop_slope: float = None        # 1/s: |dr/dt| at the run's end

    def save(self, path):
        pathlib.Path(path).write_text(json.dumps(dataclasses.asdict(self)))

    @classmethod
    def load(cls, path):
        try:
            raw = json.loads(pathlib.Path(path).read_text())
            return cls(**raw)
        except (OSError, ValueError, TypeError) as exc:
            raise NoiseError(f"{path}: not noise data ({exc})") from exc


FLICKER_GROUPS = ("coil", "pair", "tank")     # their flicker acts through the effective ISF's mean
PUSH_GROUPS = ("tail", "bias")                # their low-frequency noise acts through the pushing


def _osc_parts(data, f):
    """{group source: (white part, flicker part)} of the oscillator's open-loop S_phi(f)."""
    f = _freq(f)
    coef = fit_isf(data.isf_x, data.isf_k)
    kx = eval_isf(coef, data.bias_x)
    npts = len(data.bias_x)
    if len(data.f_lf) < 2:
        raise NoiseError("f_lf: no low-frequency grid")
    w2 = (2 * np.pi * f) ** 2
    zero = np.zeros_like(f)
    out = {}

    def add(key, white, flick):
        w0, f0_ = out.get(key, (zero, zero))
        out[key] = (w0 + white, f0_ + flick)

    for dev, grp in data.groups.items():
        if grp == "bench":
            continue
        sw = _finite(data.osc_white.get(dev), f"white density of {dev}", npts)
        if sw.shape != (npts,):
            raise NoiseError(f"white density of {dev}: shape {sw.shape}")
        white = float(np.mean(kx ** 2 * sw)) / w2
        flick = zero
        if grp in FLICKER_GROUPS and dev in data.osc_flicker:
            fl = _finite(data.osc_flicker[dev], f"flicker density of {dev}")
            if fl.shape != (npts, len(data.f_lf)):
                raise NoiseError(f"flicker density of {dev}: shape {fl.shape}")
            amp = np.array([np.sqrt(loglog(f, data.f_lf, fl[j])) for j in range(npts)])
            flick = np.mean(kx[:, None] * amp, axis=0) ** 2 / w2
        add(f"osc {grp}", white, flick)
        if grp in PUSH_GROUPS and dev in data.osc_cm:
            scm = loglog(f, data.f_lf, _finite(data.osc_cm[dev], f"cm density of {dev}"))
            sfl = loglog(f, data.f_lf, _finite(data.osc_cm_fl.get(dev, [0.0] * len(data.f_lf)),
                                               f"cm flicker density of {dev}"))
            sfl = np.minimum(sfl, scm)
            loop = (np.ones_like(f) if data.loop_t is None
                    else response_suppression(f, data.loop_t, data.loop_r, data.loop_slope))
            push = data.k_push ** 2 / f ** 2 * loop
            add(f"osc {grp} pushing", push * (scm - sfl), push * sfl)
    return out


def envelope(t, vd, ncyc=LOOP_CYCLES):
    """Amplitude a side (vd / 2's peak, from the rms over ncyc whole cycles: sqrt(2) rms / 2) and the
    middle time of each reading, over consecutive groups of ncyc cycles between rising crossings of 0.
    Raises NoiseError on fewer than two readings."""
    c = crossings(t, vd)
    if len(c) < 2 * ncyc + 1:
        raise NoiseError(f"envelope: {len(c)} rising crossings, at least {2 * ncyc + 1} needed")
    tm, amp = [], []
    for a, b in zip(c[:-ncyc:ncyc], c[ncyc::ncyc]):
        tt = np.concatenate(([a], t[(t > a) & (t < b)], [b]))
        vv = np.interp(tt, t, vd)
        ms = np.trapezoid(vv ** 2, tt) / (b - a)
        tm.append(0.5 * (a + b))
        amp.append(np.sqrt(2 * ms) / 2)
    return np.array(tm), np.array(amp)


def loop_response(t_ref, vd_ref, t_step, vd_step, t_s, span):
    """The amplitude loop's error response from a tail step at t_s (run to t_s + span) against a plain
    run from the same preset: r(t) = (the difference of their envelopes) / (its immediate value), for
    t >= t_s + LOOP_SKIP_S; the immediate value is the parabola through the first 40 ns of readings
    extrapolated back to t_s. r falls from 1 towards 1 / (1 + T0) as the loop takes the step back.
    Returns (tr, r, slope_end): the readings' times after t_s, r there, and |dr/dt| at the run's end
    (a line through its last tenth). Raises NoiseError where the step gives no rise, the loop
    overshoots past zero, or r does not fall ever more slowly towards the end (its last tenth falling
    faster than the tenth before, or rising): the bound that response_suppression() puts on the part
    of the decay after the run needs a tail that is falling and convex."""
    tr, ar = envelope(t_ref, vd_ref)
    ts_, as_ = envelope(t_step, vd_step)
    sel = (ts_ > t_s + LOOP_SKIP_S) & (ts_ < min(tr[-1], ts_[-1]))
    if np.count_nonzero(sel) < 20:
        raise NoiseError("loop_response: too few readings after the step")
    t = ts_[sel] - t_s
    d = as_[sel] - np.interp(ts_[sel], tr, ar)
    if not np.all(np.isfinite(d)):
        raise NoiseError("loop_response: readings not finite")
    first = t < t[0] + 40e-9
    if np.count_nonzero(first) < 5:
        raise NoiseError("loop_response: too few readings in the first 40 ns")
    d0 = np.polyfit(t[first], d[first], 2)[-1]
    if not d0 > 0:
        raise NoiseError(f"loop_response: the step raised the envelope by {d0:+.3e} V")
    r = d / d0
    if not (0 < r[-1] < 1):
        raise NoiseError(f"loop_response: the loop leaves {r[-1]:+.3f} of the step at the run's end")
    n = len(t) // 10
    last, before = slice(len(t) - n, len(t)), slice(len(t) - 2 * n, len(t) - n)
    s_last = -np.polyfit(t[last], r[last], 1)[0]
    s_before = -np.polyfit(t[before], r[before], 1)[0]
    if not (s_last >= 0 and s_last <= 1.2 * s_before + 1e3):
        raise NoiseError(f"loop_response: the tail is not falling ever more slowly (slopes {s_before:.3e}, "
                         f"then {s_last:.3e} /s over the run's last two tenths)")
    return t, r, float(s_last)


def response_suppression(f, tr, r, slope_end):
    """An upper bound of |H(j 2 pi f)|^2, H the amplitude loop's error response, from its measured
    step response r (r = 1 just after the step, readings at times tr after it, |dr/dt| = slope_end at
    the last). Over the run: H_run(jw) = 1 + sum of (r_k+1 - r_k) e^(-jw t_mid), r linear from 1 at
    t = 0 to the first reading. After the run r falls on from r_end towards its final value, which is
    not below 0 (no overshoot), ever more slowly (convex): that part adds at most r_end, and at most
    2 sqrt(2) slope_end / w (second mean value theorem), so |H| <= |H_run| + min(r_end, 2 sqrt(2)
    slope_end / w). Raises NoiseError on a garbled response."""
    f = _freq(f)
    tr, r = np.asarray(tr, float), np.asarray(r, float)
    if tr.size < 2 or tr.shape != r.shape or not (np.all(np.isfinite(tr)) and np.all(np.isfinite(r))) \
            or np.any(np.diff(tr) <= 0) or tr[0] <= 0 or not (np.isfinite(slope_end) and slope_end >= 0):
        raise NoiseError("amplitude loop: no usable step response")
    tt = np.concatenate(([0.0], tr))
    rr = np.concatenate(([1.0], r))
    dr = np.diff(rr)
    tm = 0.5 * (tt[1:] + tt[:-1])
    h = np.abs(1 + np.exp(-2j * np.pi * f[:, None] * tm[None, :]) @ dr)
    tail = np.minimum(max(float(r[-1]), 0.0), 2 * np.sqrt(2) * slope_end / (2 * np.pi * f))
    return (h + tail) ** 2


def oscillator_open(data, f):
    """The oscillator's open-loop phase spectra by group: {name: S_phi(f)} (rad^2/Hz): the white
    (ISF) and flicker (effective ISF's mean) parts of every group; the tail's and bias's pushing."""
    return {k: w + fl for k, (w, fl) in _osc_parts(data, f).items()}


def flicker_corner(data, f):
    """Offset (Hz) below which the oscillator's open-loop flicker parts (1/f^3: flicker through the
    ISF's mean and through the pushing) exceed its white parts (1/f^2); None if they never do."""
    f = _freq(f)
    parts = _osc_parts(data, f)
    white = sum(w for w, _ in parts.values())
    flick = sum(fl for _, fl in parts.values())
    above = np.nonzero(flick >= white)[0]
    if above.size == 0:
        return None
    k = above[-1]
    if k == len(f) - 1:
        return float(f[-1])
    r1, r2 = math.log(flick[k] / white[k]), math.log(flick[k + 1] / white[k + 1])
    return float(math.exp(math.log(f[k]) + (0 - r1) / (r2 - r1) * math.log(f[k + 1] / f[k])))


def _group_sum(per_dev, f, f_lf):
    tot = np.zeros_like(f)
    for dev, s in per_dev.items():
        tot = tot + loglog(f, f_lf, _finite(s, f"density of {dev}"))
    return tot


def phase_noise(data, loop, f):
    """{source: S_phi(f)} in rad^2/Hz (single-sided) at the oscillator's output, closed loop."""
    f = _freq(f)
    for attr in ("n", "icp", "kvco", "tref"):
        if getattr(loop, attr, None) is None:
            raise NoiseError(f"loop: no attribute {attr}")
    g = np.asarray(loop.g(f), dtype=complex)
    if g.shape != f.shape or not np.all(np.isfinite(g)):
        raise NoiseError("loop.g: wrong shape or not finite")
    hp = np.abs(1 / (1 + g)) ** 2            # to the oscillator's own noise
    lp = np.abs(g / (1 + g)) ** 2            # to the reference's phase, per unit of N
    n, icp, kvco = float(loop.n), float(loop.icp), abs(float(loop.kvco))
    if icp <= 0 or n <= 0 or kvco <= 0:
        raise NoiseError("loop: n, icp and |kvco| must be positive")
    out = {name: s * hp for name, s in oscillator_open(data, f).items()}
    f_lf = data.f_lf
    s_on, s_off = _group_sum(data.cp_on, f, f_lf), _group_sum(data.cp_off, f, f_lf)
    d = float(data.cp_duty)
    if not 0 <= d <= 1:
        raise NoiseError(f"cp_duty {d}: not a share of a cycle")
    s_cp = d * s_on + (1 - d) * s_off
    out["pump"] = s_cp * (2 * np.pi / icp) ** 2 * n ** 2 * lp
    for res, s in data.lf_vtune.items():
        out[f"filter {res}"] = loglog(f, f_lf, _finite(s, f"vtune density of {res}")) * (kvco / f) ** 2 * hp
    out["mash"] = mash_open(f, data.fref) * lp
    out["dividers, retime, pfd"] = edge_open(f, data.edge_sigma, data.fref) * n ** 2 * lp
    return out


def write_csv(path, f, sources):
    """f, one column a source (S_phi, rad^2/Hz), total: for tools/plot_phase_noise.py."""
    names = list(sources)
    total = sum(np.asarray(sources[k]) for k in names)
    with open(path, "w") as fh:
        fh.write("f_hz," + ",".join(n.replace(",", ";") for n in names) + ",total\n")
        for i, fi in enumerate(f):
            fh.write(f"{fi:.6e}," + ",".join(f"{sources[k][i]:.6e}" for k in names) + f",{total[i]:.6e}\n")


F_GRID = np.logspace(3, 8, 501)      # Hz: offsets at which the spectra are evaluated and written


def figures(data, loop, workdir=None, f=F_GRID):
    """The estimate's figures at one lock point: {name: value}, names as the model bench prints
    them (jitter_ps; osc_l1m_dbc, the open-loop oscillator at 1 MHz; flicker_corner_khz; kpush_mhz_per_ma;
    jitter_<source>_ps for each source). With workdir, writes phase_noise.csv (write_csv) there."""
    pn = phase_noise(data, loop, f)
    total, share = jitter(f, pn, data.f0)
    osc = sum(oscillator_open(data, np.array([1e6 * (1 - 1e-9), 1e6])).values())
    corner = flicker_corner(data, f)
    out = {"jitter_ps": total * 1e12, "osc_l1m_dbc": float(l_dbc(osc[-1])),
           "flicker_corner_khz": (corner or 0.0) / 1e3, "kpush_mhz_per_ma": data.k_push / 1e9}
    if data.loop_t is not None:
        sup = response_suppression(np.array([1e4, 1e5, 1e6]), data.loop_t, data.loop_r, data.loop_slope)
        out.update(amp_loop_left=float(data.loop_r[-1]), amp_loop_db_10k=float(10 * np.log10(sup[0])),
                   amp_loop_db_100k=float(10 * np.log10(sup[1])), amp_loop_db_1m=float(10 * np.log10(sup[2])))
    for name, v in share.items():
        out["jitter_" + re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_") + "_ps"] = v * 1e12
    if workdir is not None:
        write_csv(pathlib.Path(workdir) / "phase_noise.csv", f, pn)
    return out


def describe(data, loop, f=F_GRID):
    """Lines that say what the figures are: estimates, and the runs behind them."""
    out = [f"# jitter and phase noise at {data.corner}, band {data.band}, vtune {data.vlock:.3f} V, "
           f"f0 {data.f0 / 1e9:.4f} GHz: an estimate from simulated sensitivities and device noise "
           f"(ngspice has no periodic noise analysis; devices are silent in transient)"]
    out += [f"#   {k}: {v}" for k, v in data.runs.items()]
    out.append(f"#   loop: N {loop.n:.3f}, Icp {loop.icp * 1e6:.1f} uA, Kvco {loop.kvco / 1e6:+.2f} MHz/V")
    return out


# ============================================================================ reading the decks' output

def read_wrdata(path):
    """{vector name: array} of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as exc:
        raise NoiseError(f"{path}: unreadable ({exc})") from exc
    if len(lines) < 2:
        raise NoiseError(f"{path}: no data")
    names = [n.lower() for n in lines[0].split()]
    try:
        rows = np.array([[float(w) for w in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as exc:
        raise NoiseError(f"{path}: unparsed line ({exc})") from exc
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise NoiseError(f"{path}: {rows.shape} values for {len(names)} names, or not finite")
    return {n: rows[:, i] for i, n in enumerate(names)}


_GEN = re.compile(r"^onoise(?:\.m\.|_r\.)(.*)$")


def device_densities(vecs, flicker=False):
    """{device: density (output unit^2/Hz)} from a wrdata of a .noise run; with flicker, only the
    1/f generators. Devices: MOSFETs 'path.xm1' and resistors 'path.r1' as ngspice names them."""
    out = {}
    for name, v in vecs.items():
        m = re.match(r"^onoise\.m\.(.+)\.m\w+__[np]fet_\w+(\.1overf)?$", name)
        if m:
            if bool(m.group(2)) == flicker:
                out[m.group(1)] = out.get(m.group(1), 0) + v ** 2
            continue
        m = re.match(r"^onoise_r\.(.+?)(_1overf|_thermal)?$", name)
        if m:
            if (m.group(2) == "_1overf") == flicker and (flicker or m.group(2) is None):
                out[m.group(1)] = out.get(m.group(1), 0) + v ** 2
    if not out:
        raise NoiseError("no device noise in the .noise output")
    return out


# ============================================================================ netlists and runs

VCO_PORTS = {"vdd": "vdd", "vss": "vss", "vtune": "vtune", "fast": "vss", "ib": "ib_vco",
             "lp": "lp", "ln": "ln", "outp": "outp", "outn": "outn"}


def subckt(netlist_text, name):
    """(ports, body lines) of .subckt name, continuations joined."""
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise NoiseError(f"netlist: no .subckt {name}")
    ports = [p for p in m.group(1).split() if "=" not in p]
    return [p.lower() for p in ports], m.group(2).splitlines()


def vco_instance(netlist_text, band):
    """The vco's port nets in its own order (old or new port list), band bits tied to vdd/vss."""
    ports, _ = subckt(netlist_text, "vco")
    nets = []
    for p in ports:
        m = re.fullmatch(r"band(\d)", p)
        if m:
            nets.append("vdd" if (band >> int(m.group(1))) & 1 else "vss")
        elif p in VCO_PORTS:
            nets.append(VCO_PORTS[p])
        else:
            raise NoiseError(f"vco port {p!r} not known to the noise decks")
    for need in ("vdd", "vss", "vtune", "ib", "lp", "ln"):
        if need not in ports:
            raise NoiseError(f"vco has no port {need}")
    return " ".join(nets)


def vco_groups(netlist_text):
    """Each vco device's group and the pair's common source (the tail node). pair: drain on one
    tank node, gate on the other; tail: every device reached from the tail node through nets that
    are neither a supply nor a tank node (tail devices, their gate filter and reference diode);
    tank: the rest (varactors, fixed capacitors, the bank's switches and pull-ups, wires)."""
    ports, body = subckt(netlist_text, "vco")
    devices = {}
    for ln in body:
        w = ln.split("$")[0].split()
        if not w or w[0][0] in "*.":
            continue
        name = w[0].lower()
        nodes = [x.lower() for x in w[1:] if "=" not in x]
        if name[0] == "x":
            nodes = nodes[:-1]                       # the last word is the subcircuit's name
        elif name[0] in "rcl":
            nodes = nodes[:2]
        else:
            continue
        if name[0] in "xr":
            devices[name] = nodes
    pair = {n for n, nd in devices.items() if len(nd) >= 3 and {nd[0], nd[1]} == {"lp", "ln"}}
    tails = {devices[n][2] for n in pair}
    if len(pair) != 2 or len(tails) != 1:
        raise NoiseError(f"vco: no cross-coupled pair with one common source ({sorted(pair)}, {sorted(tails)})")
    tail = tails.pop()
    stop = {"vdd", "vss", "0", "lp", "ln", "outp", "outn"}
    reached, nets, grow = set(), {tail}, True
    while grow:
        grow = False
        for n, nd in devices.items():
            if n in pair or n in reached or not (set(nd) & nets):
                continue
            reached.add(n)
            new = set(nd) - stop - nets
            if new:
                nets |= new
            grow = True
    groups = {n: ("pair" if n in pair else "tail" if n in reached else "tank") for n in devices}
    return groups, tail


def group_of(device, vgroups):
    """Group of a device path from ngspice's noise names (xdut.xmp1, xcoil.rhp, xbias.xmn1 ...)."""
    parts = device.split(".")
    top = parts[0]
    if top == "xcoil":
        return "coil"
    if top == "xbias":
        return "bias"
    if top == "xdut" and len(parts) > 1:
        return vgroups.get(parts[1], "tail")
    return "bench"


def top_tank_wires(top=TOP):
    """The top level's wire capacitors on outp and outn ('Cw_outp outp vss 5f'), as deck lines."""
    try:
        text = pathlib.Path(top).read_text()
    except OSError as exc:
        raise NoiseError(f"top level {top}: unreadable ({exc})") from exc
    out = []
    for net in ("outp", "outn"):
        m = re.search(rf"^Cw_{net}\s+{net}\s+vss\s+(\S+)", text, re.M | re.I)
        if not m:
            raise NoiseError(f"top level {top}: no wire capacitor Cw_{net}")
        out.append(f"Cw_{net} {net} vss {m.group(1)}")
    return "\n".join(out)


def header_vdd(header):
    """The corner's vdd from the header's last '.param vdd=' line."""
    try:
        text = pathlib.Path(header).read_text()
    except OSError as exc:
        raise NoiseError(f"header {header}: unreadable ({exc})") from exc
    vals = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if not vals:
        raise NoiseError(f"header {header}: no '.param vdd='")
    return float(vals[-1])


def run_deck(deck, log):
    try:
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=str(pathlib.Path(deck).parent),
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise NoiseError(f"{pathlib.Path(deck).name}: ngspice ran over {TIMEOUT_S} s") from exc
    text = r.stdout + r.stderr
    pathlib.Path(log).write_text(text)
    bad = [ln for ln in text.splitlines()
           if re.match(r"\s*(error|fatal)", ln, re.I) or "aborted" in ln.lower() or "singular" in ln.lower()]
    if r.returncode != 0 or bad:
        raise NoiseError(f"{pathlib.Path(deck).name}: ngspice failed (exit {r.returncode}): {bad[:3]}; see {log}")


def crossings(t, v):
    """Rising crossings of v through 0, linear between the steps."""
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def read_tran(path):
    """t, v(lp), v(ln), i(Vdd) of an osc_tran.sp run."""
    try:
        vec = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise NoiseError(f"{path}: missing or garbled transient ({exc})") from exc
    if vec.shape[1] != 6 or vec.shape[0] < 1000 or not np.all(np.isfinite(vec)) \
            or not (np.array_equal(vec[:, 0], vec[:, 2]) and np.array_equal(vec[:, 0], vec[:, 4])):
        raise NoiseError(f"{path}: missing or garbled transient")
    return vec[:, 0], vec[:, 1], vec[:, 3], vec[:, 5]


def isf_from_runs(t_ref, vd_ref, t_kick, vd_kick, kick_t, q, push_t, push_i):
    """ISF samples and pushing from the plain and the kicked run.

    d_n = t_kick,n - t_ref,n over the rising crossings of vd = v(lp) - v(ln); its level over the
    LEVEL_CYCLES crossings before each kick, and before the next kick (or the tail step), differ by
    -dphi / (2 pi f0). The kick's phase x is its time after the reference run's last crossing, over
    the period. After the tail step, the slope of d_n per cycle is the change of period."""
    ca, cb = crossings(t_ref, vd_ref), crossings(t_kick, vd_kick)
    n = min(len(ca), len(cb))
    if n < 50 or abs(len(ca) - len(cb)) > 2:
        raise NoiseError(f"runs: {len(ca)} and {len(cb)} crossings")
    ca, cb = ca[:n], cb[:n]
    d = cb - ca
    period = float(np.median(np.diff(ca[ca > kick_t[0] - 2e-9][: 5 * LEVEL_CYCLES])))
    f0 = 1 / period
    marks = list(kick_t) + [push_t]

    def level(t_edge):
        idx = np.nonzero(ca < t_edge - 0.5 * KICK_W)[0][-LEVEL_CYCLES:]
        if len(idx) < LEVEL_CYCLES:
            raise NoiseError("runs: too few crossings before a kick")
        return float(np.mean(d[idx])), idx[-1]

    q = np.broadcast_to(np.asarray(q, dtype=float), (len(kick_t),))
    if np.any(q == 0):
        raise NoiseError("runs: a kick of no charge")
    xs, ks = [], []
    for j, tk in enumerate(kick_t):
        before, last = level(tk)
        after, _ = level(marks[j + 1])
        xs.append(2 * np.pi * ((tk - ca[last]) / period % 1.0))
        ks.append(-2 * np.pi * f0 * (after - before) / q[j])
    sel = (ca > push_t + PUSH_SETTLE_S) & (ca < push_t + PUSH_SETTLE_S + PUSH_SPAN_S)
    if sel.sum() < 8:
        raise NoiseError("runs: too few crossings after the tail step")
    slope = np.polyfit(np.arange(sel.sum()), d[sel], 1)[0]       # s of period change a cycle
    k_push = -slope / period ** 2 / push_i
    return f0, np.array(xs), np.array(ks), k_push, ca


ISF_RESID_MAX = 0.10          # the kicks' scatter about the fitted ISF, a share of its rms


def isf_residual(x, k, order=FOURIER_ORDER):
    """rms of the kicks about the fitted ISF over the ISF's rms. The kicks alternate in sign, so a
    response that is not linear in the charge (or a kick that has not settled) scatters them; over
    ISF_RESID_MAX the ISF is not trusted and this raises."""
    coef = fit_isf(x, k, order)
    k = np.asarray(k, dtype=float)
    r = float(np.sqrt(np.mean((k - eval_isf(coef, x)) ** 2)) / np.sqrt(np.mean(k ** 2)))
    if r > ISF_RESID_MAX:
        raise NoiseError(f"ISF: kicks scatter {100 * r:.1f} % about the fit (over {100 * ISF_RESID_MAX:.0f} %)")
    return r


def bias_points(t, vp, vn, ca, nbias):
    """The tank's voltages at nbias phases of the last whole cycle (0 at vd rising through 0)."""
    t0, t1 = ca[-2], ca[-1]
    xs = np.arange(nbias) * 2 * np.pi / nbias
    tt = t0 + xs / (2 * np.pi) * (t1 - t0)
    return xs, np.interp(tt, t, vp), np.interp(tt, t, vn)


def _fmt(template, **kw):
    return (DECKS / template).read_text().format(**kw)


def _param(params, *names, default=None):
    for n in names:
        v = params.get(n) if isinstance(params, dict) else getattr(params, n, None)
        if v is not None:
            return v
    if default is not None:
        return default
    raise NoiseError(f"params: none of {names}")


def mash_mean_abs_cycles(nsamp=1 << 16, seed=1):
    """Mean |sum of the MASH's ratio error| in oscillator cycles: the feedback edge's excursion that
    the pump's sources spend on vctrl beside the reset pulse (a seeded uniform quantisation error
    shaped by (1 - z^-1)^2; the RTL's sequence itself is the model's, not needed here)."""
    e = np.random.default_rng(seed).uniform(-0.5, 0.5, nsamp)
    x = e.copy()
    x[1:] -= 2 * e[:-1]
    x[2:] += e[:-2]
    return float(np.mean(np.abs(x)))


def edge_path(vdd):
    """Stages of the feedback and reference edges: (name, switching-node capacitance F, slope V/s).
    Hand figures, not a simulation: each node's capacitance is its gate, junction and wire load read
    off the netlists (ip/presc.sp, ip/retime.sp, ip/pfd.sp with the kit cells' pins), its 10-90 %
    edge the order of one kit gate's delay at tt (the retime notes an FO4 of 51 ps); the slope is
    0.8 vdd over that edge. A stated estimate until the stages' own .noise replaces it."""
    stages = [  # name, C (F), 10-90 % time (s) of the node's edge
        ("presc pck out", 12e-15, 60e-12),
        ("retime y (evaluate)", 6e-15, 40e-12),
        ("retime fbn", 8e-15, 45e-12),
        ("retime fb (to pfd)", 20e-15, 60e-12),
        ("pfd fb_n inv_1", 6e-15, 50e-12),
        ("pfd fb_ck inv_2", 8e-15, 50e-12),
        ("pfd flop clk-to-q", 6e-15, 80e-12),
        ("pfd ref_n inv_1", 6e-15, 50e-12),
        ("pfd ref_ck inv_2", 8e-15, 50e-12),
        ("pfd flop clk-to-q (ref)", 6e-15, 80e-12),
    ]
    return [(n, c, 0.8 * vdd / tr) for n, c, tr in stages]


def edge_sigma(stages, temp_k):
    """rms edge jitter of uncorrelated stages: sqrt(sum gamma k T / C / slope^2)."""
    if not stages:
        raise NoiseError("edge path: no stages")
    tot = 0.0
    for name, c, slope in stages:
        if c <= 0 or slope <= 0:
            raise NoiseError(f"edge stage {name}: C and slope must be positive")
        tot += GAMMA_EDGE * KB * temp_k / c / slope ** 2
    return math.sqrt(tot)


def header_temp(header):
    try:
        text = pathlib.Path(header).read_text()
    except OSError as exc:
        raise NoiseError(f"header {header}: unreadable ({exc})") from exc
    vals = re.findall(r"^\.temp\s+([0-9.eE+-]+)", text, re.M | re.I)
    if not vals:
        raise NoiseError(f"header {header}: no '.temp'")
    return float(vals[-1])


def measure(header, netlist, workdir, params, band, vlock, settled=None):
    """Run the noise decks at the header's corner and return NoiseData. Raises NoiseError when a
    simulation fails or writes garbled data. At most two ngspice processes at once.

    header, netlist: the corner's model header (with '.temp' and '.param vdd=') and the cells'
    netlist holding at least bias, vco, cp and lf; ip/coil.sp and the top level's tank wires are
    read from the project. params (model.params.Params or a dict): corner, fref, t_reset_up,
    t_reset_dn (the detector's reset pulse), and f_osc(band, vtune) if it has one (it only spreads
    the kicks over the cycle). band, vlock: the lock point (a fractional word near one half).
    settled: the oscillator's settled point at that band and vlock (benches/settled.py Point: its quiet
    nets from the oscillator bench's settle run), with ic_lines(prefix) and hold_lines(prefix). The
    tail's amplitude loop leaves the tail at its full current while the tank is still, so the
    transients start from the settled nets (.ic) and every frozen point holds them (an ideal source
    through a very large inductor each: the settled operating point, the circuit's own small signal)."""
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    work = pathlib.Path(workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        text = netlist.read_text()
    except OSError as exc:
        raise NoiseError(f"netlist {netlist}: unreadable ({exc})") from exc
    vdd, temp = header_vdd(header), header_temp(header)
    corner = str(_param(params, "corner", default="?"))
    fref = float(_param(params, "fref", default=100e6))
    t_reset = 0.5 * (float(_param(params, "t_reset_up")) + float(_param(params, "t_reset_dn")))
    if not (isinstance(band, (int, np.integer)) and 0 <= band < 32):
        raise NoiseError(f"band {band!r}")
    ports = vco_instance(text, band)
    vgroups, tail_node = vco_groups(text)
    for name in ("vco", "bias", "cp", "lf"):
        _, body = subckt(text, name)
        # the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so .noise reads low or NaN
        if any("nfet_g5v0d10v5" in ln.split("$")[0].lower() for ln in body if not ln.lstrip().startswith("*")):
            raise NoiseError(f"{name}: an nfet_g5v0d10v5, whose noise the kit models negative when on; "
                             f"the .noise here cannot be trusted")
    cp_ports, _ = subckt(text, "cp")
    if cp_ports != "vdd vss up upb dn dnb ib hold icp1 icp0 vctrl".split():
        raise NoiseError(f"cp ports {cp_ports}: the pump deck expects the block table's order")
    if not (callable(getattr(settled, "ic_lines", None)) and callable(getattr(settled, "hold_lines", None))):
        raise NoiseError("no settled point of the oscillator: its transients and frozen points would sit at the "
                         "still tank's full tail current")
    if (getattr(settled, "band", band), round(float(getattr(settled, "vtune", vlock)), 4)) != (band, round(float(vlock), 4)):
        raise NoiseError(f"the settled point (band {settled.band}, {settled.vtune} V) is not the lock point "
                         f"(band {band}, {vlock} V)")
    osc_ic, osc_hold = settled.ic_lines("xdut"), settled.hold_lines("xdut")

    # ---- oscillator transients: plain and kicked, in parallel. The kicks are KICK_GAP_CYCLES apart
    # at the expected frequency so that their phases spread over the cycle; where the oscillator runs
    # far enough from that guess for the phases to bunch (a gap of over a quarter cycle), both runs
    # are made once more at the frequency that the plain run measured.
    f_osc = getattr(params, "f_osc", None)
    f_guess = float(f_osc(band, vlock)) if callable(f_osc) else 2.5e9      # only spreads the kicks
    wires = top_tank_wires()
    for attempt in (1, 2):
        gap = KICK_GAP_CYCLES / f_guess
        kick_t = START_S + gap * np.arange(NKICK)
        push_t = float(kick_t[-1] + gap)
        tstop = push_t + PUSH_SETTLE_S + PUSH_SPAN_S + 0.5e-9
        kick_q = KICK_Q * (1 - 2 * (np.arange(NKICK) % 2))          # +q, -q, +q ...: a linear ISF reads the same
        pwl = ["0 0"] + [f"{t - KICK_W / 2:.6e} 0 {t:.6e} {q / (0.5 * KICK_W):.6e} {t + KICK_W / 2:.6e} 0"
                         for t, q in zip(kick_t, kick_q)]
        kick_lines = (f"Ikick ln lp pwl({' '.join(pwl)})\n"
                      f"Ipush 0 xdut.{tail_node} pwl(0 0 {push_t:.6e} 0 {push_t + 50e-12:.6e} {PUSH_I:g})")
        common = dict(header=header, netlist=netlist, coil=COIL, band=band, vlock=vlock, vco_ports=ports, wires=wires,
                      nkick=NKICK, kick_w=KICK_W, push_i=PUSH_I, push_t=push_t, tail_node=tail_node,
                      tmax=TMAX, tstop=tstop, osc_ic=osc_ic)
        decks = {}
        for name, lines in (("osc_ref", "* reference run: no kicks, no tail step"), ("osc_kick", kick_lines)):
            deck = work / f"{name}.sp"
            deck.write_text(_fmt("osc_tran.sp", kick_lines=lines, data=work / f"{name}.txt", **common))
            decks[name] = deck
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            futs = [pool.submit(run_deck, d, d.with_suffix(".log")) for d in decks.values()]
            for fu in futs:
                fu.result()
        t_a, vp_a, vn_a, idd_a = read_tran(work / "osc_ref.txt")
        t_b, vp_b, vn_b, _ = read_tran(work / "osc_kick.txt")
        last = t_a > t_a[-1] - 5e-9
        idd_run = -float(np.trapezoid(idd_a[last], t_a[last]) / (t_a[last][-1] - t_a[last][0]))
        f0, isf_x, isf_k, k_push, ca = isf_from_runs(t_a, vp_a - vn_a, t_b, vp_b - vn_b, kick_t, kick_q, push_t, PUSH_I)
        try:
            resid = isf_residual(isf_x, isf_k)                      # fails on badly spread kicks
            break
        except NoiseError as exc:
            if attempt == 2 or "gap" not in str(exc):
                raise
            f_guess = f0                                            # the plain run's own frequency
    bx, blp, bln = bias_points(t_a, vp_a, vn_a, ca, NBIAS)

    # ---- .noise decks: oscillator at the cycle's points; pump; filter (two at a time)
    pts = []
    for j in range(NBIAS):
        pts += [f"alter Vlp dc = {blp[j]:.6f}", f"alter Vln dc = {bln[j]:.6f}",
                "op", f"wrdata {work / f'op_{j:02d}.txt'} i(Vdd)", "destroy all",
                f"noise v(od) Vtn lin 1 {f0:.6e} {f0:.6e} 1", "setplot noise1", f"wrdata {work / f'od_f0_{j:02d}.txt'} all",
                "destroy all",
                f"noise v(od) Vtn dec {PPD} {FMIN:g} {FMAX:g} 1", "setplot noise1", f"wrdata {work / f'od_lf_{j:02d}.txt'} all",
                "destroy all",
                f"noise v(cm) Vtn dec {PPD} {FMIN:g} {FMAX:g} 1", "setplot noise1", f"wrdata {work / f'cm_lf_{j:02d}.txt'} all",
                "destroy all"]
    nz = dict(header=header, netlist=netlist, coil=COIL, band=band, vlock=vlock, vco_ports=ports, wires=wires,
              npts=NBIAS, f0=f0, fmin=FMIN, fmax=FMAX, ppd=PPD, vdd=vdd)
    (work / "osc_noise.sp").write_text(_fmt("osc_noise.sp", points="\n".join(pts), osc_hold=osc_hold, **nz))
    (work / "cp_noise.sp").write_text(_fmt("cp_noise.sp", data_on=work / "cp_on.txt",
                                           data_off=work / "cp_off.txt", **nz))
    (work / "lf_noise.sp").write_text(_fmt("lf_noise.sp", data=work / "lf.txt", **nz))
    # the amplitude loop's response: a tail step against a plain run, both long, from the settled point
    loop_stop = LOOP_STEP_T + LOOP_SPAN_S
    for name, lines in (("loop_ref", "* reference run of the amplitude loop's response: no step"),
                        ("loop_step", f"Ipush 0 xdut.{tail_node} pwl(0 0 {LOOP_STEP_T:.6e} 0 "
                                      f"{LOOP_STEP_T + 50e-12:.6e} {LOOP_STEP_I:g})")):
        (work / f"{name}.sp").write_text(_fmt("osc_tran.sp", kick_lines=lines, data=work / f"{name}.txt",
                                               **dict(common, nkick=0, push_i=LOOP_STEP_I, push_t=LOOP_STEP_T,
                                                      tmax=LOOP_TMAX, tstop=loop_stop)))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        futs = [pool.submit(run_deck, work / f"{n}.sp", work / f"{n}.log")
                for n in ("osc_noise", "cp_noise", "lf_noise", "loop_ref", "loop_step")]
        for fu in futs:
            fu.result()
    t_r, vp_r, vn_r, _ = read_tran(work / "loop_ref.txt")
    t_s, vp_s, vn_s, _ = read_tran(work / "loop_step.txt")
    loop_t, loop_r, loop_slope = loop_response(t_r, vp_r - vn_r, t_s, vp_s - vn_s, LOOP_STEP_T, LOOP_SPAN_S)
    loop_sup = response_suppression(np.array([1e4, 1e5, 1e6]), loop_t, loop_r, loop_slope)

    osc_white, osc_flicker, cm_sum, cm_fl, groups = {}, {}, {}, {}, {}
    f_lf = None
    for j in range(NBIAS):
        # the frozen point's supply current against the running oscillator's: a bias block that fell
        # into its dead state (or a tail that lost its current) is no operating point of the cycle
        idd_j = -float(read_wrdata(work / f"op_{j:02d}.txt")["i(vdd)"][0])
        if not 0.5 * idd_run < idd_j < 2 * idd_run:
            raise NoiseError(f"osc_noise point {j}: supply {idd_j * 1e3:.3f} mA against {idd_run * 1e3:.3f} mA running")
        w = device_densities(read_wrdata(work / f"od_f0_{j:02d}.txt"))
        vec = read_wrdata(work / f"od_lf_{j:02d}.txt")
        fl = device_densities(vec, flicker=True)
        cvec = read_wrdata(work / f"cm_lf_{j:02d}.txt")
        cm, cmf = device_densities(cvec), device_densities(cvec, flicker=True)
        fj = vec["frequency"]
        if f_lf is None:
            f_lf = fj
        elif fj.shape != f_lf.shape or not np.allclose(fj, f_lf):
            raise NoiseError("noise runs: frequency grids differ")
        for dev, s in w.items():
            groups.setdefault(dev, group_of(dev, vgroups))
            osc_white.setdefault(dev, [0.0] * NBIAS)[j] = float(s[0]) / 4       # od = 2 i_d
            osc_flicker.setdefault(dev, [[0.0] * len(f_lf) for _ in range(NBIAS)])[j] = list(fl.get(dev, np.zeros_like(f_lf)) / 4)
            cm_sum[dev] = cm_sum.get(dev, 0) + cm.get(dev, np.zeros_like(f_lf)) / NBIAS
            cm_fl[dev] = cm_fl.get(dev, 0) + cmf.get(dev, np.zeros_like(f_lf)) / NBIAS
    on = device_densities(read_wrdata(work / "cp_on.txt"))
    off = device_densities(read_wrdata(work / "cp_off.txt"))
    lfv = device_densities(read_wrdata(work / "lf.txt"))
    lf_res = {}
    for dev, s in lfv.items():
        m = re.match(r"xlf\.(xr\d+)", dev)
        if m:
            key = m.group(1)[1:].upper()
            lf_res[key] = lf_res.get(key, 0) + s
    if not lf_res:
        raise NoiseError("lf_noise: no resistor of the filter in the output")
    t_ref = 1 / fref
    duty = (t_reset + 0.5 * mash_mean_abs_cycles() / f0) / t_ref
    stages = edge_path(vdd)
    runs = {
        "oscillator ISF": (f"osc_tran.sp, plain and with {NKICK} kicks of +-{KICK_Q:g} C, band {band}, vtune {vlock:.3f} V, "
                           f"{corner}, schematic, quiet nets from the settle run; scatter about the fit {100 * resid:.1f} %"),
        "oscillator sources": (f"osc_noise.sp, {NBIAS} points of the cycle, od at f0 and {FMIN:g}..{FMAX:g} Hz, cm, {corner}, "
                               f"schematic, quiet nets held at the settle run's values (the tail's gate at its "
                               f"regulated current; the amplitude loop open, as the tank is held)"),
        "amplitude loop": (f"osc_tran.sp twice, {loop_stop * 1e6:.2f} us at steps of at most {LOOP_TMAX * 1e12:g} ps "
                           f"from the settled point, one with {LOOP_STEP_I * 1e3:g} mA into the tail at "
                           f"{LOOP_STEP_T * 1e9:g} ns: the loop leaves {loop_r[-1]:.4f} of the envelope's step "
                           f"at the run's end, falling {loop_slope * 1e-6:.3f} /us; the bound of its error response "
                           f"from the step response (response_suppression), "
                           f"{10 * np.log10(loop_sup[0]):.1f} / {10 * np.log10(loop_sup[1]):.1f} / "
                           f"{10 * np.log10(loop_sup[2]):.1f} dB at 10 kHz / 100 kHz / 1 MHz; the tail's and bias's "
                           f"pushing taken through it, {corner}, schematic"),
        "pump": f"cp_noise.sp, switches on and off, vctrl {vlock:.3f} V, duty {duty:.4f}, {corner}, schematic",
        "filter": f"lf_noise.sp, vtune, loop open, {corner}, schematic",
        "mash": "analytic: (1 - z^-1)^3, uniform error",
        "edges": "estimate: sqrt(gamma k T / C) / slope over the stages of edge_path(), no simulation",
    }
    return NoiseData(
        corner=corner, band=int(band), vlock=float(vlock), f0=float(f0), fref=fref,
        isf_x=[float(x) for x in isf_x], isf_k=[float(k) for k in isf_k], isf_resid=resid,
        bias_x=[float(x) for x in bx],
        f_lf=[float(x) for x in f_lf], osc_white=osc_white,
        osc_flicker={d: [list(map(float, r)) for r in v] for d, v in osc_flicker.items()},
        osc_cm={d: list(map(float, v)) for d, v in cm_sum.items()},
        osc_cm_fl={d: list(map(float, v)) for d, v in cm_fl.items()}, groups=groups, k_push=float(k_push),
        cp_on={d: list(map(float, v)) for d, v in on.items()},
        cp_off={d: list(map(float, v)) for d, v in off.items()}, cp_duty=float(duty),
        lf_vtune={k: list(map(float, v)) for k, v in lf_res.items()},
        edge_sigma=edge_sigma(stages, temp + 273.15), runs=runs,
        loop_t=[float(x) for x in loop_t], loop_r=[float(x) for x in loop_r], loop_slope=loop_slope)
