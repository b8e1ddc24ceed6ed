#!/usr/bin/env python3
"""Loop filter design for hush-lane: linear, continuous-time, type-II, third-order charge-pump loop.

    python3 tools/loop_design.py            prints R1, C1, C2, R3, C3 and the loop's figures
    python3 tools/loop_design.py --check    also exits 1 when a design target is missed

The loop (phase domain, everything in SI units, Kvco in rad/s/V):
    Z(s)  = 1 / ( 1/(R1 + 1/(s C1)) + s C2 + 1/(R3 + 1/(s C3)) )     impedance at vctrl
    F(s)  = Z(s) / (1 + s R3 C3)                                       vctrl -> vtune
    G(s)  = (Icp / 2 pi) * F(s) * Kvco / (N s)                          open loop
    H(s)  = G / (1 + G)                                                 closed loop, ref phase -> fb phase
Crossover fc: |G(j 2 pi fc)| = 1.  Phase margin: 180 + arg G(j 2 pi fc).
Bandwidth: first f where |H| falls 3 dB below |H(0)| = 1.  Peaking: max |H| in dB.

Design procedure: for each trial of the capacitor ratio b = C1/C2, the zero placement a = fc/fz,
the third-pole ratio p3 = f3/fc (f3 = 1/(2 pi R3 C3), >= 5 by the architecture) and C3/C2, the time
constants are fixed and the impedance level is the one free scale: R1 is set so that |G| = 1 at fc
exactly.  fc is then moved until the closed-loop bandwidth at typical is the target.  Of the trials
that keep phase margin >= the target at typical and peaking <= the budget at every gain and RC
extreme, the one with the smallest total capacitance (area) is kept; C2 and C3 have floors (C2_MIN, C3_MIN) so
that the pump's and the oscillator's own capacitance on vctrl and vtune do not move the poles.

Extremes (the architecture's budgets): Kvco +-20 %, N 24.4..25.6, Icp x R1 +-15 % (the pump derives
Icp from a fraction of vdd over a res_high_po resistor, so Icp x R1 moves with vdd only, +-5 %;
+-15 % is the budget), and R and C of the filter each -15 % (ff) or +15 % (ss) with the time
constants moving with them.
"""
import argparse
import itertools
import math
import sys

import numpy as np

KB = 1.380649e-23
# Loop targets (block interfaces, "Filter and control voltage")
ICP = 300e-6            # A, at icp code 2
KVCO_HZ = 25e6          # Hz/V, magnitude
N_DIV = 24.5
FREF = 100e6
F_VCO = FREF * N_DIV
BW_TARGET = 1.0e6       # Hz, closed-loop -3 dB at typical
PM_MIN = 60.0           # deg at typical
PEAK_MAX = 2.0          # dB at the gain and RC extremes
P3_MIN = 5.0            # third pole / crossover
C3_MIN = 2.0e-12        # F: C3 swamps the oscillator's varactor wells and vwin's gates on vtune (~0.5 pF)
C2_MIN = 2.0e-12        # F: C2 swamps the pump's switch drains, buffer input and wire on vctrl (~0.3 pF)
# Extremes
KVCO_SPAN = (0.8, 1.2)
N_SPAN = (24.4, 25.6)
ICPR_SPAN = (0.85, 1.15)
RC_SPAN = ((0.85, 0.85), (1.15, 1.15))   # (R factor, C factor) at ff and ss

FREQ = np.logspace(3, 8, 1501)            # Hz, 1 kHz .. 100 MHz, 0.77 % steps


class DesignError(Exception):
    """A figure could not be computed from the transfer function given."""


def filter_z(s, r1, c1, c2, r3, c3):
    """Z(s) = 1 / (1/(R1 + 1/sC1) + sC2 + 1/(R3 + 1/sC3)), the impedance at vctrl."""
    return 1.0 / (1.0 / (r1 + 1.0 / (s * c1)) + s * c2 + 1.0 / (r3 + 1.0 / (s * c3)))


def filter_f(s, r1, c1, c2, r3, c3):
    """F(s) = Z(s) / (1 + s R3 C3): pump current to vtune."""
    return filter_z(s, r1, c1, c2, r3, c3) / (1.0 + s * r3 * c3)


def open_loop(f_hz, parts, icp=ICP, kvco_hz=KVCO_HZ, n_div=N_DIV):
    """G(j 2 pi f) = (Icp / 2 pi) F(s) Kvco / (N s), Kvco in rad/s/V."""
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    return icp / (2 * math.pi) * filter_f(s, *parts) * (2 * math.pi * kvco_hz) / (n_div * s)


def _checked(f_hz, values):
    f_hz = np.asarray(f_hz, dtype=float)
    values = np.asarray(values)
    if f_hz.ndim != 1 or f_hz.size < 3 or values.shape != f_hz.shape:
        raise DesignError("frequency and response must be 1-D arrays of the same length (>= 3 points)")
    if not np.all(np.isfinite(f_hz)) or not np.all(np.isfinite(values)):
        raise DesignError("response holds a value that is not finite")
    if not np.all(np.diff(f_hz) > 0):
        raise DesignError("frequencies must rise")
    return f_hz, values


def crossover(f_hz, g):
    """First frequency where |G| falls through 1 (log interpolation); its phase margin in degrees."""
    f_hz, g = _checked(f_hz, g)
    mag = np.abs(g)
    idx = np.nonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0))[0]
    if idx.size == 0:
        raise DesignError("|G| never crosses 1 in the frequency range")
    i = idx[0]
    x = np.log(mag[i]) / (np.log(mag[i]) - np.log(mag[i + 1]))
    fc = math.exp(math.log(f_hz[i]) + x * (math.log(f_hz[i + 1]) - math.log(f_hz[i])))
    ph = np.unwrap(np.angle(g))
    phase = ph[i] + x * (ph[i + 1] - ph[i])
    return fc, 180.0 + math.degrees(phase)


def bandwidth_and_peaking(f_hz, h):
    """-3 dB frequency of |H| relative to its lowest-frequency value, and the peaking in dB
    (max |H| over |H| at the lowest frequency, never below 0 dB)."""
    f_hz, h = _checked(f_hz, h)
    mag_db = 20 * np.log10(np.abs(h) / abs(h[0]))
    idx = np.nonzero((mag_db[:-1] >= -3.0) & (mag_db[1:] < -3.0))[0]
    if idx.size == 0:
        raise DesignError("|H| never falls 3 dB in the frequency range")
    i = idx[0]
    x = (mag_db[i] + 3.0) / (mag_db[i] - mag_db[i + 1])
    bw = math.exp(math.log(f_hz[i]) + x * (math.log(f_hz[i + 1]) - math.log(f_hz[i])))
    return bw, max(0.0, float(mag_db.max()))


def loop_figures(parts, gain=1.0, n_div=N_DIV, rf=1.0, cf=1.0):
    """Crossover, phase margin, bandwidth and peaking with the loop gain scaled by `gain`
    (Kvco and Icp x R1 moves) and every R by rf, every C by cf (Icp follows 1/R of its resistor)."""
    r1, c1, c2, r3, c3 = parts
    scaled = (r1 * rf, c1 * cf, c2 * cf, r3 * rf, c3 * cf)
    g = open_loop(FREQ, scaled, icp=ICP * gain / rf, n_div=n_div)
    fc, pm = crossover(FREQ, g)
    bw, pk = bandwidth_and_peaking(FREQ, g / (1 + g))
    return {"fc": fc, "pm": pm, "bw": bw, "peak": pk}


def extremes(parts):
    """Every combination of the gain and RC extremes; returns the list of figure dicts."""
    out = []
    for kv, n, icpr, (rf, cf) in itertools.product(KVCO_SPAN, N_SPAN, ICPR_SPAN,
                                                   ((1.0, 1.0),) + RC_SPAN):
        # Icp x R1 moves by icpr; the RC factor rf already moves Icp by 1/rf (Icp = V / R).
        fig = loop_figures(parts, gain=kv * icpr, n_div=n, rf=rf, cf=cf)
        fig.update(kv=kv, n=n, icpr=icpr, rf=rf, cf=cf)
        out.append(fig)
    return out


def parts_for(fc, b, a, p3, c3r):
    """Filter values for crossover fc with C1/C2 = b, zero at fc/a, third pole at p3*fc and
    C3 = c3r*C2; the impedance level is set so that |G(fc)| = 1."""
    c1 = 1e-12
    r1 = a / (2 * math.pi * fc * c1)        # zero 1/(2 pi R1 C1) = fc / a
    c2 = c1 / b
    c3 = c3r * c2
    r3 = 1.0 / (2 * math.pi * p3 * fc * c3)
    trial = (r1, c1, c2, r3, c3)
    k = abs(open_loop(np.array([fc]), trial)[0])
    # every R x m and every C / m keeps the time constants and scales |G| by m
    m = 1.0 / k
    return (r1 * m, c1 / m, c2 / m, r3 * m, c3 / m)


def design_for_bw(b, a, p3, c3r):
    """Move fc (bisection in log) until the closed-loop bandwidth at typical is BW_TARGET."""
    lo, hi = 0.2e6, 1.5e6
    for _ in range(40):
        fc = math.sqrt(lo * hi)
        bw = loop_figures(parts_for(fc, b, a, p3, c3r))["bw"]
        if bw > BW_TARGET:
            hi = fc
        else:
            lo = fc
    return parts_for(math.sqrt(lo * hi), b, a, p3, c3r)


def r_noise_jitter(parts, temp_k=300.0, f_lo=10e3, f_hi=20e6):
    """rms jitter (s) at the oscillator from the thermal noise of R1 and R3, closed loop:
    phi_out = (Kvco/s) v_n,tune / (1 + G); integrated over f_lo..f_hi (one-sided S_phi)."""
    r1, c1, c2, r3, c3 = parts
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), 2001)
    s = 2j * math.pi * f
    zc1, zc2, zc3 = 1 / (s * c1), 1 / (s * c2), 1 / (s * c3)
    z3 = r3 + zc3
    # R1's noise (in series with C1) at vctrl, then vctrl -> vtune through R3/C3
    z_rest = 1 / (1 / zc2 + 1 / z3)
    v1 = z_rest / (z_rest + r1 + zc1) * zc3 / z3
    # R3's noise (in series with R3) at vtune: divider of C3 against R3 + (vctrl's other branches)
    z_left = 1 / (1 / (r1 + zc1) + 1 / zc2)
    v3 = zc3 / (zc3 + r3 + z_left)
    g = open_loop(f, parts)
    kv = 2 * math.pi * KVCO_HZ
    h_vn = kv / s / (1 + g)
    s_phi = 4 * KB * temp_k * (r1 * np.abs(v1 * h_vn) ** 2 + r3 * np.abs(v3 * h_vn) ** 2)
    var = np.trapezoid(s_phi, f) if hasattr(np, "trapezoid") else np.trapz(s_phi, f)
    return math.sqrt(var) / (2 * math.pi * F_VCO)


def search():
    best = None
    for b, a, p3, c3r in itertools.product((20, 30, 40, 50, 60, 80),
                                           (3.0, 4.0, 5.0, 6.0, 7.0, 8.0),
                                           (5.0, 6.0, 8.0, 10.0, 12.0),
                                           (0.5, 1.0, 2.0)):
        parts = design_for_bw(b, a, p3, c3r)
        tt = loop_figures(parts)
        if tt["pm"] < PM_MIN or abs(tt["bw"] / BW_TARGET - 1) > 0.02:
            continue
        if p3 < P3_MIN or parts[4] < C3_MIN or parts[2] < C2_MIN:
            continue
        worst = max(x["peak"] for x in extremes(parts))
        if worst > PEAK_MAX:
            continue
        area = parts[1] + parts[2] + parts[4]
        if best is None or area < best[0]:
            best = (area, (b, a, p3, c3r), parts)
    if best is None:
        raise DesignError("no trial meets phase margin, bandwidth and peaking together")
    return best


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="exit 1 when a design target is missed")
    args = ap.parse_args(argv)
    _, (b, a, p3, c3r), parts = search()
    r1, c1, c2, r3, c3 = parts
    tt = loop_figures(parts)
    ext = extremes(parts)
    worst_pk = max(ext, key=lambda x: x["peak"])
    worst_pm = min(ext, key=lambda x: x["pm"])
    bw_lo = min(x["bw"] for x in ext)
    bw_hi = max(x["bw"] for x in ext)
    f3 = 1 / (2 * math.pi * r3 * c3)
    jit = r_noise_jitter(parts)
    print("# hush-lane loop design (linear model of the type-II third-order loop)")
    print(f"# Icp = {ICP*1e6:.0f} uA, |Kvco| = {KVCO_HZ/1e6:.0f} MHz/V, N = {N_DIV}, fref = {FREF/1e6:.0f} MHz")
    print(f"# trial kept: C1/C2 = {b}, fc/fz = {a}, f3/fc = {p3}, C3/C2 = {c3r}")
    print(f"R1 = {r1/1e3:.3f} kohm")
    print(f"C1 = {c1*1e12:.2f} pF")
    print(f"C2 = {c2*1e12:.3f} pF")
    print(f"R3 = {r3/1e3:.3f} kohm")
    print(f"C3 = {c3*1e12:.3f} pF")
    print(f"fz = {1/(2*math.pi*r1*c1)/1e3:.1f} kHz")
    print(f"f3 = {f3/1e6:.3f} MHz")
    print(f"crossover = {tt['fc']/1e6:.3f} MHz")
    print(f"third_pole_ratio = {f3/tt['fc']:.2f}")
    print(f"phase_margin = {tt['pm']:.2f} deg")
    print(f"bandwidth = {tt['bw']/1e6:.3f} MHz")
    print(f"peaking = {tt['peak']:.3f} dB")
    print(f"extremes_bandwidth_min = {bw_lo/1e6:.3f} MHz")
    print(f"extremes_bandwidth_max = {bw_hi/1e6:.3f} MHz")
    print(f"extremes_peaking_max = {worst_pk['peak']:.3f} dB   (Kvco x{worst_pk['kv']}, N {worst_pk['n']}, "
          f"IcpR1 x{worst_pk['icpr']}, R x{worst_pk['rf']}, C x{worst_pk['cf']})")
    print(f"extremes_phase_margin_min = {worst_pm['pm']:.2f} deg")
    print(f"r_noise_jitter = {jit*1e15:.1f} fs   (R1 and R3 thermal, 300 K, 10 kHz..20 MHz)")
    missed = []
    if tt["pm"] < PM_MIN:
        missed.append("phase margin")
    if worst_pk["peak"] > PEAK_MAX:
        missed.append("peaking at the extremes")
    if f3 / tt["fc"] < P3_MIN:
        missed.append("third pole")
    if abs(tt["bw"] / BW_TARGET - 1) > 0.02:
        missed.append("bandwidth")
    if c3 < C3_MIN or c2 < C2_MIN:
        missed.append("C2 or C3 below its floor")
    if bw_lo < 0.6e6 or bw_hi > 1.7e6:
        missed.append("bandwidth at the extremes")
    print("missed = " + (", ".join(missed) if missed else "none"))
    if args.check and missed:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
