"""Params: every figure the loop model needs, measured at one corner.

One object carries the loop's parameters from the block benches (benches/model.py, measure_params)
into the model: the oscillator's f(band, vtune) over all 32 bands, the pump's up and down currents
over vctrl, the filter's parts, the detector's reset pulse, the hold's park time, the dividers'
delays, the oscillator's power-up time and the window comparator's thresholds. Nothing here is typed
in except in Params.nominal(), which returns the architecture's planned figures for the logic's
bench alone (never for a sign-off row of the model) and says so in its `source`.

Units are SI: Hz, V, A, ohm, F, s.
"""
from __future__ import annotations

import dataclasses
import json
import math
import pathlib

import numpy as np

NBANDS = 32


class ParamsError(ValueError):
    """A parameter that is missing, garbled or outside what the model can use."""


def pchip_slopes(x, y):
    """Slopes d_i of the shape-preserving cubic (Fritsch and Carlson) through the points (x_i, y_i):
    d_i = weighted harmonic mean of the neighbouring secants where they agree in sign, else 0."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    h = np.diff(x)
    delta = np.diff(y) / h                                       # secant of each interval
    d = np.zeros_like(y)
    if len(x) == 2:
        return np.full_like(y, delta[0])
    for i in range(1, len(x) - 1):
        if delta[i - 1] * delta[i] > 0:
            w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
            d[i] = (w1 + w2) / (w1 / delta[i - 1] + w2 / delta[i])
    # ends: three-point formula, kept within the shape (Fritsch and Carlson's end rule)
    for i, (hk, hn, dk, dn) in ((0, (h[0], h[1], delta[0], delta[1])),
                                (-1, (h[-1], h[-2], delta[-1], delta[-2]))):
        e = ((2 * hk + hn) * dk - hk * dn) / (hk + hn)
        if e * dk <= 0:
            e = 0.0
        elif dk * dn < 0 and abs(e) > 3 * abs(dk):
            e = 3 * dk
        d[i] = e
    return d


def pchip_eval(x, y, d, xq):
    """Value and derivative of the cubic Hermite interpolant at xq; straight lines with the end
    slopes outside [x_0, x_n] (vtune may leave the measured grid during acquisition)."""
    x, y, d = np.asarray(x, float), np.asarray(y, float), np.asarray(d, float)
    xq = np.asarray(xq, float)
    k = np.clip(np.searchsorted(x, xq) - 1, 0, len(x) - 2)
    h = x[k + 1] - x[k]
    s = (xq - x[k]) / h
    h00, h10 = 2 * s ** 3 - 3 * s ** 2 + 1, s ** 3 - 2 * s ** 2 + s
    h01, h11 = -2 * s ** 3 + 3 * s ** 2, s ** 3 - s ** 2
    val = h00 * y[k] + h10 * h * d[k] + h01 * y[k + 1] + h11 * h * d[k + 1]
    der = ((6 * s ** 2 - 6 * s) * y[k] + (3 * s ** 2 - 4 * s + 1) * h * d[k]
           + (-6 * s ** 2 + 6 * s) * y[k + 1] + (3 * s ** 2 - 2 * s) * h * d[k + 1]) / h
    lo, hi = xq < x[0], xq > x[-1]
    val = np.where(lo, y[0] + d[0] * (xq - x[0]), np.where(hi, y[-1] + d[-1] * (xq - x[-1]), val))
    der = np.where(lo, d[0], np.where(hi, d[-1], der))
    return val, der


@dataclasses.dataclass
class Params:
    """The loop's parameters at one corner (see the module's text). Every field is required, except
    that a bench which needs only some bands may leave the other rows of f_table unmeasured (None),
    and one that needs no power-up may leave t_osc_up and t_osc_up_slow unmeasured (None): using an
    unmeasured band or power-up time raises ParamsError."""
    corner: str              # corner name, as signoff names it
    source: str              # the run that measured them ("schematic block benches at tt, model bench")
    vdd: float               # V, supply of the corner
    fref: float              # Hz, reference (specification: 100 MHz)
    vt_grid: list            # V, vtune points of f_table (rising)
    f_table: list            # Hz, f_table[band][j] at vt_grid[j], bands 0..31
    vctrl_grid: list         # V, vctrl points of icp_up and icp_dn (rising)
    icp_up: list             # A, current the pump's up input sources into vctrl (icp code 2)
    icp_dn: list             # A, current the pump's dn input sinks from vctrl (icp code 2)
    icp_trim: list           # pump current at icp codes 0..3 over code 2 (four ratios)
    pfd_to_cp: int           # +1: the pfd's up drives the pump's up; -1: crossed at the top level
    r1: float                # ohm  filter: R1 in series with C1, vctrl to vss
    c1: float                # F
    c2: float                # F    C2 vctrl to vss
    r3: float                # ohm  R3 vctrl to vtune
    c3: float                # F    C3 vtune to vss
    t_reset_up: float        # s, width of the pfd's up with aligned inputs (the reset pulse)
    t_reset_dn: float        # s, width of its dn with aligned inputs
    t_park: float            # s, hold from 0 V until vctrl stays within 20 mV of vmid
    vmid: float              # V, where hold parks vctrl
    t_osc_up: float          # s, en rising to the oscillator within 1/8 band of its final frequency (fast high); None: not measured
    t_osc_up_slow: float     # s, the same with fast low (the tail filter not bypassed); None: not measured
    d_pre: float             # s, oscillator rising crossing to pck rising (presc), modulo an oscillator period
    d_ret: float             # s, pck rising to fb rising (counters' load edge and retime)
    vwin_lo: float           # V, vwin's lo threshold (lo = vtune below it)
    vwin_hi: float           # V, vwin's hi threshold (hi = vtune above it)

    # ------------------------------------------------------------------ checks
    def __post_init__(self):
        self.check()

    def check(self):
        """Raise ParamsError on anything missing, garbled or unusable."""
        def num(name, positive=True):
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, (int, float, np.floating, np.integer)):
                raise ParamsError(f"{name}: {v!r} is not a number")
            if not math.isfinite(float(v)) or (positive and float(v) <= 0):
                raise ParamsError(f"{name}: {v!r} is not a finite{' positive' if positive else ''} number")
            setattr(self, name, float(v))

        if not isinstance(self.corner, str) or not self.corner:
            raise ParamsError(f"corner: {self.corner!r}")
        if not isinstance(self.source, str) or not self.source:
            raise ParamsError(f"source: {self.source!r}")
        for name in ("vdd", "fref", "r1", "c1", "c2", "r3", "c3", "t_reset_up", "t_reset_dn", "t_park",
                     "vmid", "d_pre", "d_ret", "vwin_lo", "vwin_hi"):
            num(name)
        for name in ("t_osc_up", "t_osc_up_slow"):
            if getattr(self, name) is not None:
                num(name)
        if self.pfd_to_cp not in (1, -1) or isinstance(self.pfd_to_cp, bool):
            raise ParamsError(f"pfd_to_cp: {self.pfd_to_cp!r} is not +1 or -1")
        if not self.vwin_lo < self.vmid < self.vwin_hi < self.vdd:
            raise ParamsError(f"vwin {self.vwin_lo}..{self.vwin_hi} V and vmid {self.vmid} V out of order")
        self.vt_grid = self._vector("vt_grid", self.vt_grid, rising=True)
        self.vctrl_grid = self._vector("vctrl_grid", self.vctrl_grid, rising=True)
        table = self.f_table
        if not isinstance(table, (list, tuple, np.ndarray)) or len(table) != NBANDS:
            raise ParamsError(f"f_table: {NBANDS} bands needed")
        self.f_table = [None if row is None else self._vector(f"f_table[{b}]", row, n=len(self.vt_grid), positive=True)
                        for b, row in enumerate(table)]
        if all(row is None for row in self.f_table):
            raise ParamsError("f_table: no band measured")
        self.icp_up = self._vector("icp_up", self.icp_up, n=len(self.vctrl_grid))
        self.icp_dn = self._vector("icp_dn", self.icp_dn, n=len(self.vctrl_grid))
        self.icp_trim = self._vector("icp_trim", self.icp_trim, n=4, positive=True)
        if abs(self.icp_trim[2] - 1.0) > 1e-9:
            raise ParamsError(f"icp_trim[2] is {self.icp_trim[2]}, the reference code's ratio must be 1")
        mid = int(np.argmin(np.abs(np.asarray(self.vctrl_grid) - self.vmid)))
        if self.icp_up[mid] <= 0 or self.icp_dn[mid] <= 0:
            raise ParamsError("icp_up and icp_dn must be positive at vmid (a current sourced and a current sunk)")
        self._slopes = [None if row is None else pchip_slopes(self.vt_grid, row) for row in self.f_table]

    @staticmethod
    def _vector(name, v, n=None, rising=False, positive=False):
        if not isinstance(v, (list, tuple, np.ndarray)):
            raise ParamsError(f"{name}: {v!r} is not a list")
        try:
            a = np.asarray(v, dtype=float)
        except (TypeError, ValueError) as exc:
            raise ParamsError(f"{name}: not numbers ({exc})") from exc
        if a.ndim != 1 or a.size < 2 or (n is not None and a.size != n):
            raise ParamsError(f"{name}: {a.size} values, {n if n is not None else '>= 2'} needed")
        if not np.all(np.isfinite(a)):
            raise ParamsError(f"{name}: a value is not finite")
        if rising and not np.all(np.diff(a) > 0):
            raise ParamsError(f"{name}: values must rise")
        if positive and not np.all(a > 0):
            raise ParamsError(f"{name}: values must be positive")
        return [float(x) for x in a]

    # ------------------------------------------------------------------ the oscillator
    def f_osc(self, band, vtune):
        """f = f_band(vtune): the measured points joined by a shape-preserving cubic, Hz."""
        return self.f_and_kvco(band, vtune)[0]

    def kvco(self, band, vtune):
        """Kvco = df/dvtune of the same cubic, Hz/V, signed."""
        return self.f_and_kvco(band, vtune)[1]

    def f_and_kvco(self, band, vtune):
        if not (isinstance(band, (int, np.integer)) and 0 <= band < NBANDS):
            raise ParamsError(f"band {band!r} is not a code 0..{NBANDS - 1}")
        if self.f_table[band] is None:
            raise ParamsError(f"band {band} was not measured ({self.source})")
        f, k = pchip_eval(self.vt_grid, self.f_table[band], self._slopes[band], vtune)
        if np.ndim(f) == 0:
            return float(f), float(k)
        return f, k

    def measured_bands(self):
        """The bands whose f(vtune) was measured."""
        return [b for b, row in enumerate(self.f_table) if row is not None]

    def t_up(self, fast):
        """en rising to the oscillator's start, with the tail filter bypassed (fast) or not."""
        t = self.t_osc_up if fast else self.t_osc_up_slow
        if t is None:
            raise ParamsError(f"the oscillator's power-up{'' if fast else ' with fast low'} was not measured ({self.source})")
        return t

    # ------------------------------------------------------------------ the pump
    def i_up(self, vctrl, code=2):
        """Current the pump's up input sources into vctrl at code `code`, A (measured points joined by lines)."""
        return float(np.interp(vctrl, self.vctrl_grid, self.icp_up)) * self._trim(code)

    def i_dn(self, vctrl, code=2):
        """Current the pump's dn input sinks from vctrl at code `code`, A."""
        return float(np.interp(vctrl, self.vctrl_grid, self.icp_dn)) * self._trim(code)

    def icp(self, vctrl, code=2):
        """Icp = (I_up + I_dn) / 2 at vctrl, A."""
        return 0.5 * (self.i_up(vctrl, code) + self.i_dn(vctrl, code))

    def _trim(self, code):
        if not (isinstance(code, (int, np.integer)) and 0 <= code <= 3):
            raise ParamsError(f"icp code {code!r} is not 0..3")
        return self.icp_trim[code]

    # ------------------------------------------------------------------ files
    def to_dict(self):
        return {f.name: getattr(self, f.name) for f in dataclasses.fields(self)}

    def save(self, path):
        pathlib.Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_dict(cls, d):
        if not isinstance(d, dict):
            raise ParamsError("parameters: a JSON object is needed")
        names = [f.name for f in dataclasses.fields(cls)]
        missing = [n for n in names if n not in d]
        extra = [k for k in d if k not in names]
        if missing or extra:
            raise ParamsError(f"parameters: missing {missing}, unknown {extra}")
        return cls(**{n: d[n] for n in names})

    @classmethod
    def load(cls, path):
        try:
            d = json.loads(pathlib.Path(path).read_text())
        except (OSError, json.JSONDecodeError) as exc:
            raise ParamsError(f"{path}: unreadable ({exc})") from exc
        return cls.from_dict(d)

    # ------------------------------------------------------------------ the plan
    @classmethod
    def nominal(cls):
        """The architecture's planned figures, NOT measured: for the logic's bench alone, never for
        a sign-off row of the model. Band plan 32 bands over 2.33..2.68 GHz (architecture, budgets),
        each tuning 2.3 spacings over 0.4..1.3 V with Kvco -27 MHz/V; Icp 300 uA; the filter of the
        block's plan (R1 13.84 kohm, C1 109.1 pF, C2 2.18 pF, R3 9.61 kohm, C3 2.18 pF); reset pulse
        225 ps (middle of 150..300 ps); hold parks in 2 us; oscillator up in 1 us with `fast`, 40 us
        without (the 20 kHz tail filter); dividers' delays 350 ps and 150 ps; vwin 0.5 and 1.2 V."""
        vt = [0.2, 0.4, 0.625, 0.85, 1.075, 1.3, 1.5]
        centres = np.linspace(2.33e9, 2.68e9, NBANDS)
        kv = -27e6
        table = [[float(fc + kv * (v - 0.85)) for v in vt] for fc in centres]
        vc = [0.0, 0.1, 0.2, 0.3, 0.4, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8]
        up = [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.95, 0.8, 0.5, 0.2, 0.0]      # the source runs out near vdd
        dn = [0.0, 0.2, 0.5, 0.8, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]       # the sink near 0 V; equal in the window
        return cls(corner="nominal", source="nominal: the architecture's planned figures, not measured",
                   vdd=1.8, fref=100e6, vt_grid=vt, f_table=table, vctrl_grid=vc,
                   icp_up=[300e-6 * r for r in up], icp_dn=[300e-6 * r for r in dn],
                   icp_trim=[0.75, 0.875, 1.0, 1.125], pfd_to_cp=-1,
                   r1=13.84e3, c1=109.1e-12, c2=2.18e-12, r3=9.61e3, c3=2.18e-12,
                   t_reset_up=225e-12, t_reset_dn=225e-12, t_park=2e-6, vmid=0.85,
                   t_osc_up=1e-6, t_osc_up_slow=40e-6, d_pre=350e-12, d_ret=150e-12,
                   vwin_lo=0.5, vwin_hi=1.2)
