#!/usr/bin/env python3
"""Loop filter design for hush-lane: linear, continuous-time, type-II, third-order charge-pump loop.

    python3 tools/loop_design.py            prints R1, C1, C2, R3, C3, their kit sizes and the loop's figures
    python3 tools/loop_design.py --check    also exits 1 when a design target is missed

The loop (phase domain, SI units, Kvco in rad/s/V, T the reference period):
    Z(s)  = 1 / ( 1/(R1 + 1/(s C1)) + s C2 + 1/(R3 + 1/(s C3)) )     impedance at vctrl
    F(s)  = Z(s) / (1 + s R3 C3)                                       pump current -> vtune
    G(s)  = (Icp / 2 pi) * F(s) * Kvco / (N s) * exp(-s T/2)           open loop, with the detector's
                                                                        half-period sampling delay
    H(s)  = G / (1 + G)                                                 closed loop, ref phase -> fb phase
Crossover fc: |G(j 2 pi fc)| = 1.  Phase margin: 180 + arg G(j 2 pi fc).
Bandwidth: first f where |H| falls 3 dB below |H(0)| = 1.  Peaking: max |H| in dB.

Design at the measured gain spread (figures typed in below, each with the run that gave it):
the closed-loop bandwidth is BW_TARGET at tt's lock; the phase margin is >= PM_MIN at the highest
gain (largest |Kvco|, Icp x R1 + 15 %, smallest N) at nominal, ff and ss passives; the peaking is
<= PEAK_MAX and the bandwidth inside the row at every combination of gain and passives (ff: every R
and C -15 %, ss: +15 %; Icp follows 1/R of its own resistor, so Icp x R1 holds).
The capacitance that the pump adds on vctrl and the oscillator and vwin add on vtune (PIN_C2, PIN_C3)
stands beside C2 and C3 in every figure; R, C and their extremes are the filter's own parts.
Procedure: for each trial of the capacitor ratio b = C1/C2, the zero placement a = fc/fz, the
third-pole ratio p3 = f3/fc (f3 = 1/(2 pi R3 C3)) and C3/C2, the time constants are fixed and the
impedance level is the free scale, set so that |G(fc)| = 1; fc is then moved until the bandwidth at
tt is the target. Of the trials that meet every target, the one with the least capacitance (area)
is kept, then snapped to kit sizes (res_high_po W = 0.69 um, cap_mim_m3_1 plates <= 30 um a side)
and its figures computed again from the snapped values.
"""
import argparse
import itertools
import math
import sys

import numpy as np

KB = 1.380649e-23
# ---- measured inputs (schematic)
ICP_TT = 290e-6          # A, code 10 at vctrl 0.85 V, tt (cp_match bench, tt: 290.4 uA)
KVCO_TT_HZ = 29.7e6      # Hz/V, |Kvco| at tt's lock (loop bench fit, tt: -29.7 MHz/V)
KVCO_SPAN_HZ = (23.5e6, 30.4e6)   # |Kvco| over bands, window and corners (vco bench, tt/ss/ff)
N_TT = 24.5              # the loop bench's lock: integer word 24, fraction near one half
N_SPAN = (24.4, 25.6)    # 2.44 .. 2.56 GHz over 100 MHz
ICPR_SPAN = (0.85, 1.15)  # Icp x R1 about tt (architecture's budget; cp_match gives -5.8 / +5.5 %)
RC_SPAN = ((1.0, 1.0), (0.85, 0.85), (1.15, 1.15))   # (R factor, C factor): nominal, ff, ss
FREF = 100e6
TREF = 1.0 / FREF
# ---- targets (architecture, budgets: bandwidth and peaking; specification rows 0.6..1.7 MHz)
BW_TARGET = 1.0e6        # Hz, closed-loop -3 dB at tt's lock
PM_MIN = 60.0            # deg at the highest gain, delay included
PEAK_MAX = 2.0           # dB at the gain and RC extremes
BW_ROW = (0.6e6, 1.7e6)  # Hz, the row, at every extreme
P3_MIN = 5.0             # third pole / crossover
C3_MIN = 2.0e-12         # F: swamps the oscillator's varactor wells and vwin's gates on vtune (~0.5 pF)
C2_MIN = 2.0e-12         # F: swamps the pump's switch drains, A1-A3 gates and wire on vctrl
# ---- what the blocks add on the filter's nodes (schematic, tt), in every figure below beside the
#      filter's own parts: the pump on vctrl 0.30 pF (.ac at 1 MHz, vctrl 0.4 / 0.85 / 1.3 V: 0.300 /
#      0.295 / 0.279 pF) with 15 fF of wire; the oscillator and vwin on vtune 0.14 pF (model bench,
#      tt: 'oscillator and vwin pins 0.141') with 10 fF of wire
PIN_C2 = 0.315e-12
PIN_C3 = 0.15e-12
# ---- kit (tt): res_high_po W = 0.69 um, R = 409 ohm + 471 ohm/um x (L + 0.247 um);
#      cap_mim_m3_1 C = 2.0 fF/um2 x (W + 0.15)(L + 0.15), a plate at most 30 um a side
R_HEAD, R_SQ, R_DL = 409.0, 471.0, 0.247
C_AREA, C_DW, PLATE_MAX = 2.0e-15, 0.15, 30.0

FREQ = np.logspace(3, 8, 1501)            # Hz, 1 kHz .. 100 MHz, 0.77 % steps


class DesignError(Exception):
    """A figure could not be computed from the transfer function given."""


def filter_z(s, r1, c1, c2, r3, c3):
    """Z(s) = 1 / (1/(R1 + 1/sC1) + sC2 + 1/(R3 + 1/sC3)), the impedance at vctrl."""
    return 1.0 / (1.0 / (r1 + 1.0 / (s * c1)) + s * c2 + 1.0 / (r3 + 1.0 / (s * c3)))


def filter_f(s, r1, c1, c2, r3, c3):
    """F(s) = Z(s) / (1 + s R3 C3): pump current to vtune."""
    return filter_z(s, r1, c1, c2, r3, c3) / (1.0 + s * r3 * c3)


def open_loop(f_hz, parts, icp=ICP_TT, kvco_hz=KVCO_TT_HZ, n_div=N_TT, tref=TREF):
    """G(j 2 pi f) = (Icp / 2 pi) F(s) Kvco / (N s) exp(-s T/2), Kvco in rad/s/V."""
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    return (icp / (2 * math.pi) * filter_f(s, *parts) * (2 * math.pi * kvco_hz) / (n_div * s)
            * np.exp(-s * tref / 2))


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


def loop_figures(parts, kvco_hz=KVCO_TT_HZ, icpr=1.0, n_div=N_TT, rf=1.0, cf=1.0):
    """Crossover, phase margin, bandwidth and peaking at |Kvco| = kvco_hz, Icp x R1 moved by icpr,
    every R scaled by rf and every C by cf (Icp follows 1/R of its resistor)."""
    r1, c1, c2, r3, c3 = parts
    scaled = (r1 * rf, c1 * cf, c2 * cf + PIN_C2, r3 * rf, c3 * cf + PIN_C3)
    g = open_loop(FREQ, scaled, icp=ICP_TT * icpr / rf, kvco_hz=kvco_hz, n_div=n_div)
    fc, pm = crossover(FREQ, g)
    bw, pk = bandwidth_and_peaking(FREQ, g / (1 + g))
    return {"fc": fc, "pm": pm, "bw": bw, "peak": pk}


def extremes(parts):
    """Every combination of |Kvco|, N, Icp x R1 and passives extremes; a list of figure dicts."""
    out = []
    for kv, n, icpr, (rf, cf) in itertools.product(KVCO_SPAN_HZ, N_SPAN, ICPR_SPAN, RC_SPAN):
        fig = loop_figures(parts, kvco_hz=kv, icpr=icpr, n_div=n, rf=rf, cf=cf)
        fig.update(kv=kv, n=n, icpr=icpr, rf=rf, cf=cf, gain=kv * icpr / n)
        out.append(fig)
    return out


def highest_gain(cases):
    """Of figure dicts with a 'gain' (|Kvco| x Icp R1 / N), those at the largest gain (one per RC)."""
    cases = list(cases)
    if not cases or any("gain" not in c or not math.isfinite(c["gain"]) for c in cases):
        raise DesignError("no case, or a case without a finite gain")
    top = max(c["gain"] for c in cases)
    return [c for c in cases if c["gain"] >= top * (1 - 1e-12)]


def worst(cases, key, largest):
    """The case with the largest (or smallest) value of key."""
    cases = list(cases)
    if not cases or any(key not in c or not math.isfinite(c[key]) for c in cases):
        raise DesignError(f"no case, or a case without a finite {key}")
    return (max if largest else min)(cases, key=lambda c: c[key])


def parts_for(fc, b, a, p3, c3r):
    """Filter values for crossover fc with C1/C2 = b, zero at fc/a, third pole at p3*fc and
    C3 = c3r*C2; the impedance level is set so that |G(fc)| = 1 at tt."""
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
    """Move fc (bisection in log) until the closed-loop bandwidth at tt is BW_TARGET."""
    lo, hi = 0.2e6, 1.5e6
    for _ in range(40):
        fc = math.sqrt(lo * hi)
        bw = loop_figures(parts_for(fc, b, a, p3, c3r))["bw"]
        if bw > BW_TARGET:
            hi = fc
        else:
            lo = fc
    return parts_for(math.sqrt(lo * hi), b, a, p3, c3r)


def misses(parts):
    """Targets missed by these parts (an empty list when all are met)."""
    tt = loop_figures(parts)
    ext = extremes(parts)
    out = []
    if min(c["pm"] for c in highest_gain(ext)) < PM_MIN:
        out.append("phase margin at the highest gain")
    if worst(ext, "peak", True)["peak"] > PEAK_MAX:
        out.append("peaking at the extremes")
    if abs(tt["bw"] / BW_TARGET - 1) > 0.03:
        out.append("bandwidth at tt")
    if worst(ext, "bw", False)["bw"] < BW_ROW[0] or worst(ext, "bw", True)["bw"] > BW_ROW[1]:
        out.append("bandwidth at the extremes")
    r1, c1, c2, r3, c3 = parts
    if 1 / (2 * math.pi * r3 * (c3 + PIN_C3)) / tt["fc"] < P3_MIN:
        out.append("third pole")
    if c3 < C3_MIN * 0.99 or c2 < C2_MIN * 0.99:
        out.append("C2 or C3 below its floor")
    return out


def r_noise_jitter(parts, temp_k=300.0, f_lo=10e3, f_hi=20e6):
    """rms jitter (s) at the oscillator from the thermal noise of R1 and R3, closed loop at tt:
    phi_out = (Kvco/s) v_n,tune / (1 + G); integrated over f_lo..f_hi (one-sided S_phi)."""
    r1, c1, c2, r3, c3 = parts = with_pins(parts)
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
    kv = 2 * math.pi * KVCO_TT_HZ
    h_vn = kv / s / (1 + g)
    s_phi = 4 * KB * temp_k * (r1 * np.abs(v1 * h_vn) ** 2 + r3 * np.abs(v3 * h_vn) ** 2)
    var = np.trapezoid(s_phi, f) if hasattr(np, "trapezoid") else np.trapz(s_phi, f)
    return math.sqrt(var) / (2 * math.pi * FREF * N_TT)


def with_pins(parts):
    """The filter's parts with the blocks' capacitance on vctrl and vtune beside C2 and C3."""
    r1, c1, c2, r3, c3 = parts
    return (r1, c1, c2 + PIN_C2, r3, c3 + PIN_C3)


def kit_resistor(r_ohm):
    """res_high_po W = 0.69 um: length (um, 0.01 um grid) and the resistance it gives."""
    length = round((r_ohm - R_HEAD) / R_SQ - R_DL, 2)
    if length < 0.5:
        raise DesignError(f"{r_ohm:.0f} ohm is below the kit resistor's useful range")
    return length, R_HEAD + R_SQ * (length + R_DL)


def kit_capacitor(c_f):
    """cap_mim_m3_1: the fewest square plates of at most PLATE_MAX a side; (side um, plates, C)."""
    plate_max = C_AREA * (PLATE_MAX + C_DW) ** 2
    m = max(1, math.ceil(c_f / plate_max - 1e-9))
    side = round(math.sqrt(c_f / m / C_AREA) - C_DW, 2)
    if side < 2.0:
        raise DesignError(f"{c_f*1e12:.3f} pF is below the kit capacitor's minimum plate")
    return side, m, m * C_AREA * (side + C_DW) ** 2


def search():
    best = None
    for b, a, p3, c3r in itertools.product((40, 50, 60, 70, 80),
                                           (5.0, 6.0, 7.0, 8.0),
                                           (10.0, 12.0, 15.0, 18.0, 20.0),
                                           (0.5, 1.0)):
        parts = design_for_bw(b, a, p3, c3r)
        if p3 < P3_MIN or misses(parts):
            continue
        area = parts[1] + parts[2] + parts[4]
        if best is None or area < best[0]:
            best = (area, (b, a, p3, c3r), parts)
    if best is None:
        raise DesignError("no trial meets phase margin, bandwidth and peaking together")
    return best


def report(parts, label):
    tt = loop_figures(parts)
    ext = extremes(parts)
    r1, c1, c2, r3, c3 = with_pins(parts)
    f3 = 1 / (2 * math.pi * r3 * c3)
    print(f"# {label} (C2 and C3 with the pins' {PIN_C2*1e12:.3f} and {PIN_C3*1e12:.3f} pF)")
    print(f"crossover = {tt['fc']/1e6:.3f} MHz")
    print(f"phase_margin = {tt['pm']:.2f} deg   (tt's lock: |Kvco| {KVCO_TT_HZ/1e6:.1f} MHz/V, "
          f"Icp {ICP_TT*1e6:.0f} uA, N {N_TT}, delay included)")
    print(f"bandwidth = {tt['bw']/1e6:.3f} MHz")
    print(f"peaking = {tt['peak']:.3f} dB")
    print(f"fz = {1/(2*math.pi*r1*c1)/1e3:.1f} kHz")
    print(f"f3 = {f3/1e6:.3f} MHz")
    print(f"third_pole_ratio = {f3/tt['fc']:.2f}")
    for c in highest_gain(ext):
        print(f"phase_margin_highest_gain = {c['pm']:.2f} deg   (|Kvco| {c['kv']/1e6:.1f} MHz/V, "
              f"IcpR1 x{c['icpr']}, N {c['n']}, R x{c['rf']}, C x{c['cf']}; delay e^(-sT/2) included)")
    pm_lo = worst(ext, "pm", False)
    pk_hi = worst(ext, "peak", True)
    bw_lo = worst(ext, "bw", False)
    bw_hi = worst(ext, "bw", True)
    for name, c, val in (("extremes_phase_margin_min", pm_lo, f"{pm_lo['pm']:.2f} deg"),
                         ("extremes_peaking_max", pk_hi, f"{pk_hi['peak']:.3f} dB"),
                         ("extremes_bandwidth_min", bw_lo, f"{bw_lo['bw']/1e6:.3f} MHz"),
                         ("extremes_bandwidth_max", bw_hi, f"{bw_hi['bw']/1e6:.3f} MHz")):
        print(f"{name} = {val}   (|Kvco| {c['kv']/1e6:.1f} MHz/V, IcpR1 x{c['icpr']}, N {c['n']}, "
              f"R x{c['rf']}, C x{c['cf']})")
    print(f"r_noise_jitter = {r_noise_jitter(parts)*1e15:.1f} fs   (R1 and R3 thermal, 300 K, 10 kHz..20 MHz)")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="exit 1 when a design target is missed")
    args = ap.parse_args(argv)
    _, (b, a, p3, c3r), parts = search()
    r1, c1, c2, r3, c3 = parts
    print("# hush-lane loop design (linear model of the type-II third-order loop, delay e^(-sT/2))")
    print(f"# |Kvco| {KVCO_SPAN_HZ[0]/1e6:.1f}..{KVCO_SPAN_HZ[1]/1e6:.1f} MHz/V, N {N_SPAN[0]}..{N_SPAN[1]}, "
          f"Icp x R1 x{ICPR_SPAN[0]}..x{ICPR_SPAN[1]}, R and C x0.85 (ff) .. x1.15 (ss)")
    print(f"# trial kept: C1/C2 = {b}, fc/fz = {a}, f3/fc = {p3}, C3/C2 = {c3r}")
    print(f"R1 = {r1/1e3:.3f} kohm")
    print(f"C1 = {c1*1e12:.2f} pF")
    print(f"C2 = {c2*1e12:.3f} pF")
    print(f"R3 = {r3/1e3:.3f} kohm")
    print(f"C3 = {c3*1e12:.3f} pF")
    report(parts, "figures of the exact values")
    (l1, kr1), (l3, kr3) = kit_resistor(r1), kit_resistor(r3)
    (s1, m1, kc1), (s2, m2, kc2), (s3, m3, kc3) = kit_capacitor(c1), kit_capacitor(c2), kit_capacitor(c3)
    kit = (kr1, kc1, kc2, kr3, kc3)
    print("# kit sizes (res_high_po W = 0.69; cap_mim_m3_1 square plates, m of them)")
    print(f"kit_R1 = {kr1/1e3:.3f} kohm   (L = {l1} um)")
    print(f"kit_C1 = {kc1*1e12:.2f} pF   (W = L = {s1} um, m = {m1})")
    print(f"kit_C2 = {kc2*1e12:.3f} pF   (W = L = {s2} um, m = {m2})")
    print(f"kit_R3 = {kr3/1e3:.3f} kohm   (L = {l3} um)")
    print(f"kit_C3 = {kc3*1e12:.3f} pF   (W = L = {s3} um, m = {m3})")
    report(kit, "figures of the kit sizes")
    missed = misses(kit)
    print("missed = " + (", ".join(missed) if missed else "none"))
    if args.check and missed:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
