#!/usr/bin/env python3
"""pump: the reference spur of the pfd, pump and filter at lock under the modulator's pulses (rows
ref_spur, stretch, and pfd_reset): the spur, the reset pulse, the pump's currents within it, up/dn match.

Run by signoff once per corner (cell = bias, pfd, cp, lf) with SIGNOFF_CORNER, SIGNOFF_VDD,
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set; every deck is written into SIGNOFF_DIR and
includes the corner's header and the cells' netlist. Nothing is cached or shared with other benches.

Two decks, one ngspice at a time:
  aligned  ref and fb aligned (100 MHz, 50 ohm, 100 ps edges) into the pfd; its up/upb drive the
           dn switches of pump D and its dn/dnb the up switches of pump U (the top level's crossing,
           so each output carries exactly one pump's switch gate); pumps S_up and S_dn are held on
           (up alone, dn alone). Every pump's vctrl is held at V_LOCK through its own 0 V source.
           reset_ps      width of up and of dn at vdd/2, second cycle (printed twice: up, then dn)
           reach_up_pct  the pulse pump's highest current within the reset pulse over the held-on
           reach_dn_pct  pump's current: at 100 % or more the switches turn fully on within the
                         pulse (no dead zone); the pulse's charge over I x width printed beside
           match_pct     (I_up - I_dn) / mean of the held-on pumps at V_LOCK
  lock     at each lock voltage of V_LOCKS (vwin's window, where lock is declared, and its middle):
           bias + pfd + cp + lf (the real filter, vctrl and vtune from that voltage), ref at 100 MHz and
           fb edges at ref + e_k + t0, where e_k = T_vco * sum_{j<=k} (N_j - N_mean) are the
           modulator's phase offsets at lock (model/mash.py, the RTL's bit-exact reference, word
           INT_WORD + FRAC_WORD / 2^24 after PREROLL clocks) and t0 the static offset at which the net
           charge over the analysis window is zero, as at lock. Two runs: t0_a = -mean e_k (at the
           next voltages, the zero-charge t0 of the one before), then
           t0_b = t0_a + q_a / I_NOM; each tone (complex) is interpolated in the net charge to zero
           between them (the tones move with the net charge: 2.2 mV at +15.7 fC a period, 0.85 mV at
           -4.1 fC, at tt, schematic). vctrl and vtune are taken over the last N_WIN whole reference periods (whole
           periods of the modulator's pattern too), after N_WARM periods (R1 C2 = 25 ns).
           ripple_mv     peak amplitude of vctrl's tone at 100 MHz, one a lock voltage (the drift taken
                         out between the window's first and last pattern; ripple_vtune_mv on vtune)
           ref_spur_dbc  the worst over lock voltages and the tones at k x 100 MHz (k = 1..3) through
                         the oscillator's gain:
                         narrow-band FM of peak deviation |Kvco| V_k gives sidebands of
                         |Kvco| V_k / (2 k fref) (beta / 2), in dBc at the oscillator (the quarter-rate
                         outputs, after the divide by 2, are 6 dB lower: printed beside)
                         The row takes vctrl, an upper bound: the oscillator sees vtune after R3 C3,
                         whose spur is printed beside (spur_vtune_dbc).
Kvco: the oscillator bench's largest |Kvco| over bands and window at the corner (KVCO_MHZ_PER_V, a
recorded run; this bench holds no oscillator), printed with the figure.
Exits non-zero when a simulation fails or a figure cannot be made.
"""
from __future__ import annotations

import importlib.util
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:] = [str(ROOT)] + [p for p in sys.path if pathlib.Path(p or ".").resolve() != HERE]
from model.mash import Mash  # noqa: E402

FREF = 100e6                       # Hz, the specification's reference
TREF = 1 / FREF
INT_WORD = 24                      # fractional word near one half, as the loop and jitter rows
FRAC_WORD = 0x800005
PREROLL = 25                       # modulator clocks before the first offset (pipeline 6 + reset 3 full)
N_WARM = 6                         # reference periods before the window (R1 C2 about 25 ns, 2.4 time constants)
N_WIN = 8                          # whole reference periods analysed: two of the modulator's 4-period pattern
                                   # at this word (N = 23, 25, 24, 26), so its 25 MHz lines fall on bins
T_START = 2e-9                     # s: first reference edge
T_EDGE = 100e-12                   # s: edges of ref and fb (the specification's reference: 50 ohm, 100 ps)
H_MAX = 20e-12                     # s: largest time step; the simulator shortens it at every edge. At tt
                                   # (schematic) 5 ps, 16 periods and a third run at -0.29 fC a period
                                   # read vctrl's 100 MHz tone 0.667 mV, these settings 0.666 mV
V_LOCK = 0.85                      # V: the aligned run's held vctrl, the middle of the pump's window 0.4..1.3 V
V_LOCKS = (0.5, 0.85, 1.2)         # V: the lock runs' vctrl and vtune: vwin's thresholds (where lock is declared) and the middle
C_VTUNE_PINS = 0.15e-12            # F: the oscillator's varactors and vwin on vtune (the filter's design note)
Q_TOL = 0.3e-15                    # C a period: a first run this close to zero net charge is taken alone (1 ps of Icp)
I_NOM = 300e-6                     # A: the first step's slope (the pump's nominal current)
STEP_MAX = 150e-12                 # s: the largest first step of t0 (a larger one means a broken pump or crossing)
HARMONICS = (1, 2, 3)
TIMEOUT_S = 600                    # s: any one ngspice run (about 30 s each at tt here)
# |Kvco| in MHz/V: the largest over every band and vtune 0.4..1.3 V (oscillator bench, `signoff sim
# signoff/hushlane.toml vco`, schematic with qdiv extracted, CI rehearsal at commit 1bb7caa: the
# MIM tank and the wider bank; 29.5 / 28.2 / 29.4 before them)
KVCO_MHZ_PER_V = {"tt": 39.2, "ss": 36.2, "ff": 39.4}


sys.path.append(str(HERE))         # after ROOT: `model` stays the package, benches/ serves the loader
from model_loader import model_bench  # noqa: E402

_MB = model_bench()                # benches/model.py: its run_deck and BenchError serve this bench too
BenchError = _MB.BenchError      # a simulation that failed or a figure that could not be made


def note(msg):
    print(f"# {msg}", flush=True)


# ============================================================================ measurements (pure)

def tone(t, v, f, t_lo, t_hi, period=TREF):
    """Peak amplitude and phase of v's component at f over [t_lo, t_hi] (see tone_c)."""
    c = tone_c(t, v, f, t_lo, t_hi, period)
    return abs(c), math.atan2(c.imag, c.real)


def tone_c(t, v, f, t_lo, t_hi, period=TREF):
    """Complex amplitude c of v's component at f over [t_lo, t_hi], v ~ Re(c e^{j 2 pi f (t - t_lo)}):
    the window must hold a whole number of periods of f and of `period`. The drift is removed first as
    the slope between the means of the window's first and last `period` (exact for a ramp plus any
    waveform of that period; a least-squares line would take part of the tone with it). Samples may be
    unevenly spaced (the simulator's own steps): the integrals run over a 1 ps resampling."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise BenchError("tone: t and v must be equal 1-D arrays of at least 4 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError("tone: samples not finite")
    if np.any(np.diff(t) <= 0):
        raise BenchError("tone: time does not rise")
    if not (f > 0 and t_hi > t_lo):
        raise BenchError(f"tone: f {f!r}, window {t_lo!r}..{t_hi!r}")
    for per in (1 / f, period):
        cycles = (t_hi - t_lo) / per
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 2:
            raise BenchError(f"tone: the window holds {cycles:.6f} periods of {per:.4g} s, not a whole number >= 2")
    if t_lo < t[0] - 1e-15 or t_hi > t[-1] + 1e-15:
        raise BenchError(f"tone: window {t_lo:.4g}..{t_hi:.4g} s outside the data {t[0]:.4g}..{t[-1]:.4g} s")
    n = max(int(round((t_hi - t_lo) / 1e-12)), 64 * int(round((t_hi - t_lo) * f)))
    tu = np.linspace(t_lo, t_hi, n + 1)
    vu = np.interp(tu, t, v)
    first, last = tu <= t_lo + period, tu >= t_hi - period
    m0 = np.trapezoid(vu[first], tu[first]) / period
    m1 = np.trapezoid(vu[last], tu[last]) / period
    vu = vu - (m1 - m0) / (t_hi - t_lo - period) * (tu - t_lo)
    return complex(np.trapezoid(vu * np.exp(-2j * np.pi * f * (tu - t_lo)), tu) * 2 / (t_hi - t_lo))


def spur_dbc(kvco_hz_per_v, v_peak, f_mod):
    """Sideband of narrow-band FM, peak deviation |Kvco| V at f_mod: beta / 2 = |Kvco| V / (2 f_mod), dBc."""
    if not (math.isfinite(kvco_hz_per_v) and kvco_hz_per_v != 0):
        raise BenchError(f"spur: Kvco {kvco_hz_per_v!r}")
    if not (math.isfinite(v_peak) and v_peak >= 0 and f_mod > 0):
        raise BenchError(f"spur: amplitude {v_peak!r} V at {f_mod!r} Hz")
    beta = abs(kvco_hz_per_v) * v_peak / f_mod
    if beta > 0.2:
        raise BenchError(f"spur: beta {beta:.3f}, not narrow-band FM")
    return 20 * math.log10(max(beta / 2, 1e-15))


def worst_spur(kvco_hz_per_v, amplitudes):
    """(dBc, harmonic) of the highest sideband over {harmonic k: amplitude at k x fref}."""
    if not amplitudes:
        raise BenchError("spur: no tones")
    rows = [(spur_dbc(kvco_hz_per_v, a, k * FREF), k) for k, a in sorted(amplitudes.items())]
    return max(rows)


def mash_offsets(n, int_word=INT_WORD, frac_word=FRAC_WORD, preroll=PREROLL):
    """e_k (s), k = 0..n-1: the divider's edge k against reference edge k at the mean ratio,
    e_k = T_vco sum_{j=1..k} (N_j - N_mean), the oscillator at N_mean x fref (N_mean with the dither's 1/2 LSB)."""
    mash = Mash(int_word, frac_word)
    for _ in range(preroll):
        mash.step()
    seq = []
    for _ in range(n):
        p, s = mash.step()
        seq.append(4 * p + s)
    n_mean = int_word + (frac_word + 0.5) / 2 ** 24
    tvco = TREF / n_mean
    e = np.concatenate([[0.0], np.cumsum(np.asarray(seq[1:], float) - n_mean)]) * tvco
    return e, seq


def pattern_period(seq):
    """The smallest p with seq[k + p] = seq[k] throughout (at least two whole patterns in seq)."""
    seq = list(seq)
    for p in range(1, len(seq) // 2 + 1):
        if all(seq[k] == seq[k + p] for k in range(len(seq) - p)):
            return p
    raise BenchError(f"the modulator's sequence repeats with no period within {len(seq)} values: {seq}")


def next_offset(t0, q):
    """The second run's t0 (s) from the first's net charge q (C a period, into vctrl): the pump sinks
    more as fb comes later (dq/dt0 = -Icp), so t0 + q / I_NOM."""
    step = q / I_NOM
    if not (math.isfinite(step) and abs(step) <= STEP_MAX):
        raise BenchError(f"next_offset: {q * 1e15:.3g} fC a period asks a step of {step * 1e12:.0f} ps")
    return t0 + step


def at_zero_charge(run_a, run_b):
    """Tones at zero net charge, interpolated linearly in q between two runs given as
    (t0, q, {key: complex}); the net charge must fall as fb comes later (the top level's crossing)."""
    (ta, qa, ca), (tb, qb, cb) = run_a, run_b
    if qa == qb or ta == tb or not all(math.isfinite(x) for x in (ta, tb, qa, qb)):
        raise BenchError(f"at_zero_charge: runs at t0 {ta!r}, {tb!r} with net charges {qa!r}, {qb!r}")
    if (qb - qa) / (tb - ta) >= 0:
        raise BenchError(f"at_zero_charge: the net charge rises as fb comes later ({qa * 1e15:+.2f} fC at "
                         f"{ta * 1e12:.1f} ps, {qb * 1e15:+.2f} fC at {tb * 1e12:.1f} ps): the pump's up and dn are not crossed")
    if ca.keys() != cb.keys():
        raise BenchError("at_zero_charge: the runs hold different tones")
    x = -qa / (qb - qa)                              # 0 at run a, 1 at run b
    if not -1.0 <= x <= 2.0:
        raise BenchError(f"at_zero_charge: zero net charge lies far outside the runs (weight {x:.2f})")
    return {k: ca[k] + x * (cb[k] - ca[k]) for k in ca}, x


def pulse_width(t, v, level, t_lo, t_hi):
    """Width of the first pulse of v above level that rises after t_lo (and falls before t_hi)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    up = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    dn = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]

    def cross(k):
        return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])

    rises = [cross(k) for k in up if t_lo <= cross(k) < t_hi]
    if not rises:
        raise BenchError(f"pulse: no rising crossing of {level:.3f} V in {t_lo:.3g}..{t_hi:.3g} s")
    falls = [cross(k) for k in dn if rises[0] < cross(k) < t_hi]
    if not falls:
        raise BenchError(f"pulse: no falling crossing after {rises[0]:.4g} s")
    return falls[0] - rises[0]


# ============================================================================ netlists and runs

def _netlist():
    spec = importlib.util.spec_from_file_location("hl_netlist", HERE / "netlist.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def instance(cells, name, inst, nets):
    """An instance of `name` with every port connected by name from `nets` (an unknown port raises)."""
    if name not in cells:
        raise BenchError(f"the netlist has no cell {name}")
    conn = []
    for p in cells[name][0]:
        if p.lower() not in nets:
            raise BenchError(f"cell {name}: port {p} is not known to the pump bench")
        conn.append(nets[p.lower()])
    return f"{inst} {' '.join(conn)} {name}"


def pfd_line(cells, inst, ref, fb, sfx):
    return instance(cells, "pfd", inst, {"vdd": "vdd", "vss": "vss", "ref": ref, "fb": fb, "up": f"up{sfx}",
                                          "upb": f"upb{sfx}", "dn": f"dn{sfx}", "dnb": f"dnb{sfx}"})


def cp_line(cells, inst, up, upb, dn, dnb, ib, vctrl):
    """The pump with icp = 10 (nominal), hold low; up/dn as given (the caller crosses them)."""
    return instance(cells, "cp", inst, {"vdd": "vdd", "vss": "vss", "up": up, "upb": upb, "dn": dn, "dnb": dnb,
                                         "ib": ib, "hold": "lo", "icp1": "hi", "icp0": "lo", "vctrl": vctrl})


def bias_line(cells, suffix=""):
    """A bias block on the corner's vdd, its ib_cp reaching the pump's pin `ib_cp<suffix>` through a 0 V
    ammeter Vib<suffix> (i(Vib<suffix>) is the current it sinks); ib_vco and ib_mon sink from vdd, as
    their consumers would hold them up; vb_cml stays on its own diode."""
    return instance(cells, "bias", f"Xbias{suffix}", {"vdd": "vdd", "vss": "vss", "en": "hi", "ib_cp": f"ibs{suffix}",
                                                       "ib_vco": "vdd", "vb_cml": f"vb_cml{suffix}", "ib_mon": "vdd"}) + \
        f"\nVib{suffix} ib_cp{suffix} ibs{suffix} 0"


def top_wire(net):
    """The top level's wire capacitor on `net` (ip/hushlane.sp, 'Cw_<net> <net> vss <value>')."""
    for line in (ROOT / "ip" / "hushlane.sp").read_text().splitlines():
        w = line.split("$")[0].split()
        if len(w) >= 4 and w[0].lower() == f"cw_{net}" and w[1] == net:
            return w[3]
    raise BenchError(f"hushlane.sp: no wire capacitor Cw_{net}")


def head(header, netlist, title, vdd):
    return f"""* {title} (pump bench; rows ref_spur, pfd_reset)
.include {header}
.include {netlist}
.options method=trap
Vdd vdd 0 {vdd:.4f}
Vss vss 0 0
Vhi hi 0 {vdd:.4f}
Vlo lo 0 0
"""


def run_deck(deck, text, timeout=TIMEOUT_S):
    """Write and run one deck; its stdout. Any ngspice error, a time-out or a failed measure raises
    BenchError (the model bench's runner)."""
    return _MB.run_deck(deck, text, timeout)


def read_columns(path, names):
    """wrdata of len(names) vectors: {name: array}, the time from the first pair; garbled data raise."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"{path}: unreadable ({exc})") from exc
    if raw.shape[1] != 2 * len(names) or raw.shape[0] < 10 or not np.all(np.isfinite(raw)):
        raise BenchError(f"{path}: {raw.shape} values, expected pairs of t and {names}")
    out = {"t": raw[:, 0]}
    for k, name in enumerate(names):
        out[name] = raw[:, 2 * k + 1]
    return out


def pwl(points):
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def edges_pwl(times, vdd, high=TREF / 2):
    """PWL of rising edges at `times` (s), each high for `high`; 0 to vdd in T_EDGE, as the other benches' pulse sources."""
    pts = [(0.0, 0.0)]
    for t in times:
        pts += [(t, 0.0), (t + T_EDGE, vdd), (t + high, vdd), (t + high + T_EDGE, 0.0)]
    return pwl(pts)


def run_aligned(header, netlist, cells, wd, vdd):
    """Reset pulse, the pumps' currents within it, up/dn match at V_LOCK (held)."""
    t_end = T_START + 1.5 * TREF
    edges = [T_START + k * TREF for k in range(2)]
    text = head(header, netlist, "pfd reset pulse, aligned inputs; the pumps' fill and match", vdd) + f"""{bias_line(cells)}
Vr rs 0 PWL({edges_pwl(edges, vdd)})
Vf fs 0 PWL({edges_pwl(edges, vdd)})
Rr rs ref 50
Rf fs fb 50
{pfd_line(cells, "Xpfd", "ref", "fb", "")}
* pump U: its up switches from the pfd's dn (the top level's crossing); its dn switches held off
{cp_line(cells, "Xcpu", "dn", "dnb", "lo", "hi", "ib_cp", "vcu")}
* pump D: its dn switches from the pfd's up; its up switches held off
{cp_line(cells, "Xcpd", "lo", "hi", "up", "upb", "ib_cp_d", "vcd")}
* held on: up alone, dn alone (the currents the pulses must reach)
{cp_line(cells, "Xcsu", "hi", "lo", "lo", "hi", "ib_cp_su", "vcsu")}
{cp_line(cells, "Xcsd", "lo", "hi", "hi", "lo", "ib_cp_sd", "vcsd")}
* the three other pumps' ib: each from a bias block of its own at the corner, as the IP's one pump has
{bias_line(cells, "_d")}
{bias_line(cells, "_su")}
{bias_line(cells, "_sd")}
Vl vl 0 {V_LOCK}
Vmu vl vcu 0
Vmd vl vcd 0
Vmsu vl vcsu 0
Vmsd vl vcsd 0
Cw_up up 0 {top_wire("up")}
Cw_upb upb 0 {top_wire("upb")}
Cw_dn dn 0 {top_wire("dn")}
Cw_dnb dnb 0 {top_wire("dnb")}
.control
set num_threads=1
tran 1p {t_end:.4e} 0 {H_MAX / 2:.1e}
wrdata aligned.txt v(up) v(dn) i(vmu) i(vmd) i(vmsu) i(vmsd) i(vib)
quit
.endc
.end
"""
    run_deck(wd / "aligned.sp", text)
    w = read_columns(wd / "aligned.txt", ["up", "dn", "iu", "id", "isu", "isd", "ib"])
    lo, hi = edges[1] - 0.5e-9, edges[1] + 2e-9                  # the second cycle
    wu = pulse_width(w["t"], w["up"], vdd / 2, lo, hi)
    wdn = pulse_width(w["t"], w["dn"], vdd / 2, lo, hi)
    sel = (w["t"] >= lo) & (w["t"] <= hi)
    # into vctrl: i(Vm) flows from vl into the pump's vctrl pin, so the current the pump sources is -i
    i_up_dc = float(np.median(-w["isu"][sel]))
    i_dn_dc = float(np.median(w["isd"][sel]))
    if not (i_up_dc > 50e-6 and i_dn_dc > 50e-6):
        raise BenchError(f"aligned: held-on pumps source {i_up_dc * 1e6:.1f} uA, sink {i_dn_dc * 1e6:.1f} uA")
    # the pulse pumps: the idle branch leaves vctrl untouched, so their currents are the pulses
    reach_up = float(np.max(-w["iu"][sel])) / i_up_dc
    reach_dn = float(np.max(w["id"][sel])) / i_dn_dc
    q_up = float(np.trapezoid(-w["iu"][sel], w["t"][sel]))
    q_dn = float(np.trapezoid(w["id"][sel], w["t"][sel]))
    match = (i_up_dc - i_dn_dc) / ((i_up_dc + i_dn_dc) / 2)
    i_bias = float(np.median(w["ib"][sel]))
    if not i_bias > 1e-6:
        raise BenchError(f"aligned: the bias block sinks {i_bias * 1e6:.2f} uA from the pump's ib")
    return {"i_bias": i_bias, "reset_up": wu, "reset_dn": wdn, "reach_up": reach_up, "reach_dn": reach_dn, "match": match,
            "i_up": i_up_dc, "i_dn": i_dn_dc, "qfill_up": q_up / (i_up_dc * wdn), "qfill_dn": q_dn / (i_dn_dc * wu)}


def run_lock(header, netlist, cells, wd, vdd, e, t0, vlock, tag):
    """One lock run at static offset t0: (t, vctrl, vtune) and the net charge per period over the window."""
    n = len(e)
    ref = [T_START + k * TREF for k in range(n)]
    fb = [T_START + k * TREF + e[k] + t0 for k in range(n)]
    if min(np.diff(fb)) < TREF / 2 + 2 * T_EDGE or fb[0] < T_EDGE:
        raise BenchError(f"lock: fb edges too close (t0 {t0 * 1e12:.1f} ps)")
    t_lo = T_START + N_WARM * TREF - TREF / 2            # whole periods, centred on the reference edges
    t_hi = t_lo + N_WIN * TREF
    t_end = t_hi + 1e-12
    text = head(header, netlist, f"pfd + cp + lf at lock ({vlock} V), modulator's offsets, t0 {t0 * 1e12:.2f} ps", vdd) + f"""{bias_line(cells)}
Vr rs 0 PWL({edges_pwl(ref, vdd)})
Vf fs 0 PWL({edges_pwl(fb, vdd)})
Rr rs ref 50
Rf fs fb 50
{pfd_line(cells, "Xpfd", "ref", "fb", "")}
* as the top level: the pfd's dn drives the pump's up (vctrl rises, f falls: Kvco < 0)
{cp_line(cells, "Xcp", "dn", "dnb", "up", "upb", "ib_cp", "vcp")}
Vm vcp vctrl 0
{instance(cells, "lf", "Xlf", {"vctrl": "vctrl", "vtune": "vtune", "vss": "vss"})}
Cw_up up 0 {top_wire("up")}
Cw_upb upb 0 {top_wire("upb")}
Cw_dn dn 0 {top_wire("dn")}
Cw_dnb dnb 0 {top_wire("dnb")}
Cw_vctrl vctrl 0 {top_wire("vctrl")}
Cw_vtune vtune 0 {top_wire("vtune")}
Cpins vtune 0 {C_VTUNE_PINS:.3e}
.ic v(vctrl)={vlock} v(vcp)={vlock} v(vtune)={vlock} v(xlf.n1)={vlock} v(xcp.vbuf)={vlock}
.control
set num_threads=1
tran 1p {t_end:.5e} 0 {H_MAX:.1e}
meas tran qwin integ i(vm) from={t_lo:.5e} to={t_hi:.5e}
print qwin
wrdata lock_{tag}.txt v(vctrl) v(vtune)
quit
.endc
.end
"""
    out = run_deck(wd / f"lock_{tag}.sp", text)
    m = re.search(r"^\s*qwin\s*=\s*([-+0-9.eE]+)\s*$", out, re.M)
    if not m:
        raise BenchError(f"lock_{tag}: no net charge printed")
    q = float(m.group(1)) / N_WIN                     # into vctrl: i(Vm) runs from the pump's pin vcp to vctrl
    w = read_columns(wd / f"lock_{tag}.txt", ["vctrl", "vtune"])
    return w, q, (t_lo, t_hi)


def main():
    need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        print(f"pump: environment lacks {missing}", file=sys.stderr)
        return 2
    corner = os.environ["SIGNOFF_CORNER"]
    wd = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        if corner not in KVCO_MHZ_PER_V:
            raise BenchError(f"no oscillator gain recorded for corner {corner!r}")
        kvco = KVCO_MHZ_PER_V[corner] * 1e6
        cells = _netlist().subckts(pathlib.Path(netlist).read_text())
        t_start = time.time()
        a = run_aligned(header, netlist, cells, wd, vdd)
        note(f"run: aligned, schematic at {corner}, pumps held at {V_LOCK} V; {time.time() - t_start:.0f} s")
        note(f"held-on pumps: up {a['i_up'] * 1e6:.1f} uA, dn {a['i_dn'] * 1e6:.1f} uA")
        print(f"ib_cp_ua = {a['i_bias'] * 1e6:.3f}")
        note("ib_cp_ua: what the bias block (ip/bias.sp, ib_cp) sinks from pump U's ib at this corner")
        print(f"reset_ps = {a['reset_up'] * 1e12:.2f}")
        print(f"reset_ps = {a['reset_dn'] * 1e12:.2f}")
        note("reset_ps: up, then dn")
        print(f"reach_up_pct = {a['reach_up'] * 100:.2f}")
        print(f"reach_dn_pct = {a['reach_dn'] * 100:.2f}")
        note(f"the pulse's charge over I x width: up {a['qfill_up'] * 100:.1f} %, dn {a['qfill_dn'] * 100:.1f} % "
             "(the pump's up follows the pfd's dn)")
        print(f"match_pct = {a['match'] * 100:.3f}")

        e, seq = mash_offsets(N_WARM + N_WIN + 1)
        note(f"modulator: word {INT_WORD} + 0x{FRAC_WORD:06X}/2^24 after {PREROLL} clocks, N = {seq}")
        note(f"offsets e_k {e.min() * 1e12:.0f} .. {e.max() * 1e12:.0f} ps")
        win = slice(N_WARM, N_WARM + N_WIN)
        pat = pattern_period(seq[1:])
        if N_WIN % pat or N_WIN < 2 * pat:
            raise BenchError(f"the window of {N_WIN} periods holds no two whole patterns of {pat}")
        note(f"the offsets repeat every {pat} periods: the drift is taken between the window's first and last pattern")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
        note("kvco: the oscillator bench's largest |Kvco| over bands and window at this corner (recorded run)")
        t0 = -float(np.mean(e[win]))
        worst, worst_t = [], []
        for vlock in V_LOCKS:
            runs = []
            for k in range(2):
                t1 = time.time()
                tag = f"{vlock:.2f}_{k}"
                w, q, (t_lo, t_hi) = run_lock(header, netlist, cells, wd, vdd, e, t0, vlock, tag)
                tones = {(node, h): tone_c(w["t"], w[node], h * FREF, t_lo, t_hi, period=pat * TREF)
                         for node in ("vctrl", "vtune") for h in HARMONICS}
                sel = (w["t"] >= t_lo) & (w["t"] <= t_hi)
                note(f"lock run {tag}: t0 {t0 * 1e12:.2f} ps, net charge {q * 1e15:+.3f} fC a period, vctrl mean "
                     f"{np.mean(w['vctrl'][sel]):.4f} V, {np.ptp(w['vctrl'][sel]) * 1e3:.1f} mV peak to peak, "
                     f"100 MHz tone {abs(tones[('vctrl', 1)]) * 1e3:.4f} mV; {time.time() - t1:.0f} s")
                runs.append((t0, q, tones))
                if k == 0 and abs(q) <= Q_TOL:
                    break
                t0 = next_offset(t0, q)
            if len(runs) == 1:
                amps, x, t0 = runs[0][2], 0.0, runs[0][0]
            else:
                amps, x = at_zero_charge(runs[0], runs[1])
                t0 = runs[0][0] + x * (runs[1][0] - runs[0][0])        # the next voltage starts here
            note(f"{vlock} V: tones at zero net charge, weight {x:.3f} of the second run (t0 {t0 * 1e12:.2f} ps)")
            amps_c = {h: abs(amps[("vctrl", h)]) for h in HARMONICS}
            amps_t = {h: abs(amps[("vtune", h)]) for h in HARMONICS}
            for k in HARMONICS:
                note(f"{vlock} V, tone {k} x 100 MHz: vctrl {amps_c[k] * 1e3:.4f} mV "
                     f"({spur_dbc(kvco, amps_c[k], k * FREF):.2f} dBc), vtune {amps_t[k] * 1e3:.4f} mV "
                     f"({spur_dbc(kvco, amps_t[k], k * FREF):.2f} dBc)")
            print(f"ripple_mv = {amps_c[1] * 1e3:.4f}")
            print(f"ripple_vtune_mv = {amps_t[1] * 1e3:.4f}")
            worst.append(worst_spur(kvco, amps_c) + (vlock,))
            worst_t.append(worst_spur(kvco, amps_t) + (vlock,))
        note(f"run: lock, schematic at {corner}: bias, pfd, cp, lf; {N_WIN} periods after {N_WARM} at each of "
             f"{', '.join(str(v) for v in V_LOCKS)} V (ripple_mv and ripple_vtune_mv in that order)")
        spur, h, v_s = max(worst)
        spur_t, h_t, v_t = max(worst_t)
        print(f"ref_spur_dbc = {spur:.2f}")
        note(f"ref_spur_dbc: at the oscillator, from vctrl (harmonic {h}, {v_s} V); the quarter-rate outputs 6 dB lower")
        print(f"ref_spur_out_dbc = {spur - 20 * math.log10(2):.2f}")
        print(f"spur_vtune_dbc = {spur_t:.2f}")
        note(f"spur_vtune_dbc: from vtune, what the oscillator sees (harmonic {h_t}, {v_t} V)")
        note(f"bench wall time {time.time() - t_start:.0f} s")
        return 0
    except Exception as exc:   # every failure ends the bench non-zero with its reason
        import traceback
        traceback.print_exc()
        print(f"pump: FAILED: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
