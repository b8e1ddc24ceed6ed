"""The linearised loop: phase-domain transfer functions of the charge-pump loop at one lock point.

    Z(s)   = 1 / (1/(R1 + 1/sC1) + sC2 + 1/(R3 + 1/sC3))          impedance at vctrl
    z(s)   = Z(s) / (1 + s R3 C3)                                  pump current -> vtune (ohm)
    G(s)   = Icp/(2 pi) * z(s) * 2 pi |Kvco| / s / N * e^(-s T/2)  open loop, the detector's half-period delay
    H(s)   = G / (1 + G)                                           closed loop, reference -> feedback phase
Bandwidth: the first f where |H| falls 3 dB below |H(0)| = 1; peaking: the largest |H| in dB (>= 0).

The loop is negative feedback only when a late feedback edge raises the oscillator's frequency: the
pfd's up (reference leads) reaches the pump as up (pfd_to_cp = +1) or as dn (crossed, -1), so the
frequency moves by pfd_to_cp * Kvco per volt of the detector's up; that product must be positive.
A loop whose Kvco has the other sign is refused (LoopError), never given a bandwidth.
"""
from __future__ import annotations

import math

import numpy as np

F_BAND = (2.44e9, 2.56e9)     # Hz, the specification's oscillator range
V_WINDOW = (0.4, 1.3)         # V, the pump's window (architecture, block table: cp): where vtune may drift after lock
FREQ = np.logspace(3, 8.5, 2201)   # Hz, 1 kHz .. 316 MHz, 0.58 % steps


class LoopError(ValueError):
    """A loop that cannot be linearised or has no bandwidth (wrong sign, no -3 dB point)."""


class LinearLoop:
    """One lock point: n (division ratio), icp (A), kvco (Hz/V, signed), tref (s), the filter's parts,
    and the wiring sign pfd_to_cp."""

    def __init__(self, n, icp, kvco, tref, r1, c1, c2, r3, c3, pfd_to_cp=-1):
        for name, v in (("n", n), ("icp", icp), ("tref", tref), ("r1", r1), ("c1", c1), ("c2", c2),
                        ("r3", r3), ("c3", c3)):
            if not (isinstance(v, (int, float, np.floating)) and math.isfinite(v) and v > 0):
                raise LoopError(f"{name}: {v!r} is not a finite positive number")
        if not (isinstance(kvco, (int, float, np.floating)) and math.isfinite(kvco) and kvco != 0):
            raise LoopError(f"kvco: {kvco!r}")
        if pfd_to_cp not in (1, -1):
            raise LoopError(f"pfd_to_cp: {pfd_to_cp!r}")
        if kvco * pfd_to_cp <= 0:
            raise LoopError(f"positive feedback: Kvco {kvco / 1e6:+.2f} MHz/V with the pfd's up reaching the "
                            f"pump as {'up' if pfd_to_cp > 0 else 'dn'}; a late feedback edge would lower the frequency")
        self.n, self.icp, self.kvco, self.tref = float(n), float(icp), float(kvco), float(tref)
        self.r1, self.c1, self.c2, self.r3, self.c3 = (float(x) for x in (r1, c1, c2, r3, c3))
        self.pfd_to_cp = pfd_to_cp

    def z(self, f):
        """z(j 2 pi f) = Z / (1 + s R3 C3): pump current to vtune, ohm."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        zc = 1.0 / (1.0 / (self.r1 + 1.0 / (s * self.c1)) + s * self.c2 + 1.0 / (self.r3 + 1.0 / (s * self.c3)))
        return zc / (1.0 + s * self.r3 * self.c3)

    def g(self, f):
        """G = Icp/(2 pi) * z * 2 pi |Kvco| / (j 2 pi f) / N * exp(-j pi f Tref)."""
        f = np.asarray(f, dtype=float)
        s = 2j * math.pi * f
        return (self.icp / (2 * math.pi) * self.z(f) * 2 * math.pi * abs(self.kvco) / s / self.n
                * np.exp(-1j * math.pi * f * self.tref))

    def h(self, f):
        """H = G / (1 + G)."""
        g = self.g(f)
        return g / (1.0 + g)

    def bandwidth_hz(self, f=FREQ):
        """First frequency where |H| falls through -3 dB of |H| at the lowest frequency (log interpolation)."""
        f = np.asarray(f, dtype=float)
        db = 20 * np.log10(np.abs(self.h(f)) / abs(self.h(f[:1])[0]))
        idx = np.nonzero((db[:-1] >= -3.0) & (db[1:] < -3.0))[0]
        if idx.size == 0:
            raise LoopError("|H| never falls 3 dB in the frequency range")
        i = idx[0]
        x = (db[i] + 3.0) / (db[i] - db[i + 1])
        return math.exp(math.log(f[i]) + x * (math.log(f[i + 1]) - math.log(f[i])))

    def peaking_db(self, f=FREQ):
        """max 20 log10 |H| over |H| at the lowest frequency, never below 0 dB."""
        f = np.asarray(f, dtype=float)
        mag = np.abs(self.h(f))
        return max(0.0, float(20 * np.log10(mag.max() / mag[0])))

    def phase_margin_deg(self, f=FREQ):
        """180 + arg G at the first |G| = 1 (the detector's delay included)."""
        f = np.asarray(f, dtype=float)
        g = self.g(f)
        mag = np.abs(g)
        idx = np.nonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0))[0]
        if idx.size == 0:
            raise LoopError("|G| never crosses 1 in the frequency range")
        i = idx[0]
        x = math.log(mag[i]) / (math.log(mag[i]) - math.log(mag[i + 1]))
        ph = np.unwrap(np.angle(g))
        return 180.0 + math.degrees(ph[i] + x * (ph[i + 1] - ph[i]))


def lock_voltages(params, band, f_band=F_BAND, window=V_WINDOW):
    """Lock voltages of one band: the measured vtune points inside the pump's window, the window's
    ends, and where f(band, vtune) crosses the ends of f_band; kept where f is inside f_band."""
    v = [x for x in params.vt_grid if window[0] <= x <= window[1]] + list(window)
    fine = np.linspace(window[0], window[1], 181)
    ff = params.f_osc(band, fine)
    for target in f_band:
        s = np.nonzero(np.diff(np.sign(ff - target)) != 0)[0]
        for i in s:                             # bisection on the cubic between two fine points
            a, b = fine[i], fine[i + 1]
            for _ in range(40):
                m = 0.5 * (a + b)
                if (params.f_osc(band, a) - target) * (params.f_osc(band, m) - target) <= 0:
                    b = m
                else:
                    a = m
            v.append(0.5 * (a + b))
    out = []
    for x in sorted({round(x, 9) for x in v}):          # points closer than 2 mV count once (the window's end kept)
        if out and x - out[-1] < 2e-3:
            if any(abs(x - w) < 1e-12 for w in window):
                out[-1] = x
            continue
        out.append(x)
    return [x for x in out if f_band[0] * (1 - 1e-9) <= params.f_osc(band, x) <= f_band[1] * (1 + 1e-9)]


def loop_at(params, band, vlock, icp_code=2):
    """The LinearLoop of one band and lock voltage: N = f/fref, Icp the mean of up and dn at vctrl = vlock
    (no DC current through the filter at lock), Kvco the slope of the fitted f(band, vtune)."""
    f, kvco = params.f_and_kvco(band, vlock)
    return LinearLoop(n=f / params.fref, icp=params.icp(vlock, icp_code), kvco=kvco, tref=1.0 / params.fref,
                      r1=params.r1, c1=params.c1, c2=params.c2, r3=params.r3, c3=params.c3,
                      pfd_to_cp=params.pfd_to_cp)


def lock_window(params):
    """Where the loop can lock: the logic declares lock only with vtune inside vwin's window
    (architecture, Logic), so the lock voltages span vwin's measured thresholds."""
    return (params.vwin_lo, params.vwin_hi)


def loops(params, icp_code=2, window=None):
    """[(band, vlock, LinearLoop)] for every band and lock voltage that give 2.44..2.56 GHz inside
    `window` (default: the lock window, vwin's thresholds). Raises LoopError when no band reaches the
    range, or when any loop has the wrong sign."""
    window = lock_window(params) if window is None else window
    out = []
    for band in range(len(params.f_table)):
        for v in lock_voltages(params, band, window=window):
            out.append((band, v, loop_at(params, band, v, icp_code)))
    if not out:
        raise LoopError("no band reaches 2.44..2.56 GHz inside the pump's window")
    return out
