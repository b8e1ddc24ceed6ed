"""The edge-by-edge loop: one reference edge, one feedback edge, one pump pulse at a time.

Between two events (an edge at the detector, the end of its reset, a change of an input) the pump's
current is constant and the filter is a linear network, so its state is advanced exactly:

    C dx/dt = -G x + b,     x = [v_C1, vctrl, vtune],  b = [0, i_cp + vmid/R_hold (hold), 0]    (filter)
    x(t0 + tau) = e^(A tau) x(t0) + (e^(A tau) - 1) A^-1 b,  A = -C^-1 G  (by its eigenvalues; A^-1 on
                  the zero eigenvalue read as tau)                                               (exact step)

and the oscillator's phase is integrated from the fitted tuning curve along that exact vtune(t):

    theta(t) = theta(t0) + integral f(band, vtune(t')) + df_drift dt'                              (phase)

in steps of at most 0.5 ns, each taken as f(mean vtune over the step) x step, the mean exact from
the integral of x(t) (exact where f is linear in vtune).

Its rising crossings theta = m (whole cycles) clock the prescaler; the pulse-swallow counters
divide by N_k = 4 P_k + S_k, with P and S as driven at the load edge (the MASH's output, one
division late, or the band search's P = 6, S = 0), so the k-th division ends at

    theta_k+1 = theta_k + 4 P_k + S_k                                                            (divider)
    t_fb = t(theta_k+1) + d_pre + d_ret                                                          (feedback edge)

and pck's edges inside a division fall after 4, then S times 5, then 4 cycles (counters' header).
The detector is the tri-state one: an edge sets its flag; once both are set they fall d_up and d_dn
later (the measured reset pulses), so the charge of one reference cycle is

    q = I_up(vctrl) t_up - I_dn(vctrl) t_dn                                                       (charge per edge)

with the up and dn the pump sees (the top level crosses them when pfd_to_cp = -1). The pump's
currents are those measured at vctrl at the start of each piece (pieces of at most 1 ns while the
pump drives). hold replaces the pump by vmid through R_hold, the resistance that parks vctrl from
0 V in the measured t_park.
"""
from __future__ import annotations

import collections
import math

import numpy as np

from model.params import Params, ParamsError

PIECE_ON = 1e-9          # s: the longest piece while the pump drives (its current follows vctrl)
SAMPLE = 0.5e-9          # s: phase samples at most this far apart (crossings by linear interpolation)
PARK_TOL = 0.020         # V: "parked" is vctrl within 20 mV of vmid (the hold bench's criterion)


class Filter:
    """R1 C1 C2 R3 C3 (optionally vmid through r_hold on vctrl) solved by its eigenvalues."""

    def __init__(self, r1, c1, c2, r3, c3, r_hold=None):
        g = np.array([[1 / r1, -1 / r1, 0.0],
                      [-1 / r1, 1 / r1 + 1 / r3 + (1 / r_hold if r_hold else 0.0), -1 / r3],
                      [0.0, -1 / r3, 1 / r3]])
        c = np.array([c1, c2, c3])
        ch = 1 / np.sqrt(c)
        s = -(ch[:, None] * g * ch[None, :])            # symmetric: C^-1/2 (-G) C^-1/2
        lam, q = np.linalg.eigh(s)
        self.lam = lam                                   # A's eigenvalues (1/s), <= 0
        self.v = ch[:, None] * q                         # A = V diag(lam) V^-1
        self.vinv = q.T * np.sqrt(c)[None, :]
        self.c2 = c2
        self.r_hold = r_hold

    def states(self, x0, i_cp, v_hold, taus, integrals=False):
        """x(t0 + tau) for each tau (array), with a constant pump current i_cp into vctrl and, in hold,
        v_hold through r_hold: x(tau) = V [e^(lam tau) z0 + phi(lam, tau) beta]; with integrals=True
        also X(tau) = integral_0^tau x dt = V [phi(lam, tau) z0 + psi(lam, tau) beta], psi = (phi - tau) / lam."""
        taus = np.atleast_1d(np.asarray(taus, float))
        b = np.array([0.0, (i_cp + (v_hold / self.r_hold if self.r_hold else 0.0)) / self.c2, 0.0])
        z0, beta = self.vinv @ x0, self.vinv @ b
        lt = np.outer(taus, self.lam)
        tt = taus[:, None]
        lam_safe = np.where(self.lam == 0, 1.0, self.lam)[None, :]
        # phi = (e^(lam tau) - 1) / lam and psi = (phi - tau) / lam, by their series where lam tau is small
        small = np.abs(lt) < 1e-4
        phi = np.where(small, tt * (1 + lt / 2 + lt ** 2 / 6), np.expm1(lt) / lam_safe)
        z = np.exp(lt) * z0[None, :] + phi * beta[None, :]
        if not integrals:
            return z @ self.v.T
        psi = np.where(small, tt ** 2 / 2 * (1 + lt / 3 + lt ** 2 / 12), (phi - tt) / lam_safe)
        zi = phi * z0[None, :] + psi * beta[None, :]
        return z @ self.v.T, zi @ self.v.T


def hold_resistance(params):
    """R_hold: the resistance from vmid to vctrl that parks the filter from 0 V (every node) to within
    20 mV of vmid, and keeps it there, exactly at the measured t_park (bisection on log R)."""
    def settle(r):
        flt = Filter(params.r1, params.c1, params.c2, params.r3, params.c3, r_hold=r)
        t = np.linspace(0, 20 * params.t_park, 4001)
        vc = flt.states(np.zeros(3), 0.0, params.vmid, t)[:, 1]
        out = np.nonzero(np.abs(vc - params.vmid) > PARK_TOL)[0]
        if out.size and out[-1] + 1 >= t.size:
            return math.inf                      # not parked within the span: slower than any t_park
        return t[out[-1] + 1] if out.size else 0.0
    lo, hi = 1.0, 1e9
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        if settle(mid) > params.t_park:
            hi = mid
        else:
            lo = mid
    return math.sqrt(lo * hi)


class EdgeLoop:
    """The loop's state and its event-driven advance (used by Plant and phase_step)."""

    def __init__(self, params: Params, band=16, icp_code=2, t0=0.0):
        if not isinstance(params, Params):
            raise ParamsError("EdgeLoop needs a Params object")
        self.p = params
        self.tref = 1.0 / params.fref
        self.d_fb = params.d_pre + params.d_ret                # oscillator edge -> fb at the detector
        self.flt = Filter(params.r1, params.c1, params.c2, params.r3, params.c3)
        self._flt_hold = None                                    # made at the first hold (R_hold's search)
        self.t = float(t0)
        self.x = np.zeros(3)
        self.band, self.icp_code = band, icp_code
        self.en, self.hold = True, False
        self.drift_hz = 0.0
        self.osc_on = False
        self.theta = 0.0
        self.up = self.dn = False                                # detector flags (pfd's own up, dn)
        self.rst_up = self.rst_dn = None                         # times the reset takes them down
        self.k_ref = math.ceil(self.t / self.tref - 1e-9)        # next reference edge k x Tref
        self.ps_out = (6, 0)                                     # P, S at the counters' pins
        self.mash = None
        self.pck = collections.deque()                           # phases of this division's pck edges
        self.n_div = None
        self.jc = 0                                              # Johnson count state (cg = 0,1,3,2)
        self.fb_pending = collections.deque()
        self.cg_pending = collections.deque()
        self.fb_out, self.cg_out = [], []
        self.divisions = []                                      # (t_osc, N) of each division started

    # ------------------------------------------------------------------ oscillator and divider
    def start_oscillator(self, theta_boundary=0.0):
        """The oscillator runs from now; a division ends at phase theta_boundary (>= 0)."""
        self.osc_on = True
        self.theta = 0.0
        self.pck.clear()
        self.pck.append(float(theta_boundary))
        self.n_div = None

    def load_division(self, theta_b, t_osc):
        """Load edge at phase theta_b: N = 4P + S from the pins, then the MASH's clock edge."""
        p, s = self.ps_out
        if not (5 <= p <= 7 and 0 <= s <= 3 and s < p):
            raise ParamsError(f"divider: P {p}, S {s} outside the counters' range")
        n = 4 * p + s
        self.n_div = n
        self.divisions.append((t_osc, n))
        # pck edges of this division: after 4, then S times 5, then 4 cycles; the last is the next load edge
        steps = [4] + [5] * s + [4] * (p - s - 1)
        acc = theta_b
        for st in steps:
            acc += st
            self.pck.append(acc)
        if self.mash is not None:
            self.ps_out = self.mash.step()

    def f_now(self, vtune):
        return self.p.f_osc(self.band, vtune) + self.drift_hz

    # ------------------------------------------------------------------ pump
    def pump_current(self, vctrl):
        """i into vctrl: I_up t_up - I_dn t_dn per edge; the pump's up is the pfd's up (+1) or dn (-1)."""
        if not self.en or self.hold:
            return 0.0
        cp_up, cp_dn = (self.up, self.dn) if self.p.pfd_to_cp > 0 else (self.dn, self.up)
        i = 0.0
        if cp_up:
            i += self.p.i_up(vctrl, self.icp_code)
        if cp_dn:
            i -= self.p.i_dn(vctrl, self.icp_code)
        return i

    # ------------------------------------------------------------------ detector
    def ref_edge(self, t):
        if not self.up:
            self.up = True
            self._both(t)

    def fb_edge(self, t):
        self.fb_out.append(t)
        if not self.dn:
            self.dn = True
            self._both(t)

    def _both(self, t):
        if self.up and self.dn and self.rst_up is None:
            self.rst_up, self.rst_dn = t + self.p.t_reset_up, t + self.p.t_reset_dn

    # ------------------------------------------------------------------ the run
    def advance(self, t_end, osc_up_at=None):
        """Run to t_end; osc_up_at: the time the oscillator starts, if it is not running yet."""
        guard = 0
        while True:
            guard += 1
            if guard > 10_000_000:
                raise RuntimeError("EdgeLoop: no progress")
            cands = [t_end, self.k_ref * self.tref]
            if self.rst_up is not None:
                cands.append(self.rst_up)
            if self.rst_dn is not None:
                cands.append(self.rst_dn)
            if self.fb_pending:
                cands.append(self.fb_pending[0])
            if not self.osc_on and osc_up_at is not None and osc_up_at > self.t:
                cands.append(osc_up_at)
            t_next = max(min(cands), self.t)
            i_cp = self.pump_current(self.x[1])
            if i_cp != 0.0:
                t_next = min(t_next, self.t + PIECE_ON)
            self._flow(t_next, i_cp)
            # events at this time: feedback edges, reference edge, ends of the reset, the oscillator's start
            eps = 1e-16
            while self.fb_pending and self.fb_pending[0] <= self.t + eps:
                self.fb_edge(self.fb_pending.popleft())
            if self.k_ref * self.tref <= self.t + eps:
                self.ref_edge(self.k_ref * self.tref)
                self.k_ref += 1
            if self.rst_up is not None and self.rst_up <= self.t + eps:
                self.up, self.rst_up = False, None
            if self.rst_dn is not None and self.rst_dn <= self.t + eps:
                self.dn, self.rst_dn = False, None
            if not self.osc_on and osc_up_at is not None and osc_up_at <= self.t + eps:
                self.start_oscillator(0.0)
            if self.t >= t_end:
                break
        fb = [t for t in self.fb_out]
        self.fb_out = []
        cg = []
        while self.cg_pending and self.cg_pending[0][0] <= t_end:
            cg.append(self.cg_pending.popleft())
        return fb, cg

    def _flow(self, t_next, i_cp):
        """Advance the filter exactly and the phase by quadrature from self.t to t_next, firing the
        divider's crossings; stops early at a feedback edge that falls inside."""
        h = t_next - self.t
        if h <= 0:
            self._cross(np.array([self.t]), np.array([self.theta]))
            return
        if self.hold and self.en and self._flt_hold is None:
            p = self.p
            self._flt_hold = Filter(p.r1, p.c1, p.c2, p.r3, p.c3, r_hold=hold_resistance(p))
        flt = self._flt_hold if self.hold and self.en else self.flt
        v_hold = self.p.vmid if self.hold and self.en else 0.0
        n = max(4, int(math.ceil(h / SAMPLE)))
        taus = np.linspace(0.0, h, n + 1)
        xs, xi = flt.states(self.x, i_cp, v_hold, taus, integrals=True)
        if self.osc_on:
            # each sample step: its exact mean vtune, then f of that mean (exact where f is linear)
            dt = np.diff(taus)
            vbar = np.diff(xi[:, 2]) / dt
            theta = self.theta + np.concatenate(([0.0], np.cumsum(self.f_now(vbar) * dt)))
            # a division's end inside this piece: stop at its feedback edge, so the detector sees it in time
            if self.pck and self.pck[-1] <= theta[-1] and self.pck[-1] >= self.theta:
                tb = self._time_of(self.pck[-1], taus, theta) + self.t
                if tb + self.d_fb < t_next:
                    return self._flow(tb + self.d_fb, i_cp)
            self._cross(self.t + taus, theta)
            self.theta = float(theta[-1])
        self.x = xs[-1].copy()
        self.t = float(t_next)

    @staticmethod
    def _time_of(phi, taus, theta):
        j = int(np.searchsorted(theta, phi))
        if j <= 0:
            return float(taus[0])
        if j >= len(theta):
            return float(taus[-1])
        return float(taus[j - 1] + (phi - theta[j - 1]) * (taus[j] - taus[j - 1]) / (theta[j] - theta[j - 1]))

    def _cross(self, ts, theta):
        """Fire every pck edge whose phase lies at or below theta[-1]; a division's last pck edge loads
        the next division and sends a feedback edge."""
        if not self.osc_on:
            return
        while self.pck and self.pck[0] <= theta[-1]:
            phi = self.pck.popleft()
            t_osc = self._time_of(phi, ts - ts[0], theta) + ts[0]
            self.jc = (self.jc + 1) % 4
            self.cg_pending.append((t_osc + self.d_fb, (0, 1, 3, 2)[self.jc]))
            if not self.pck:                       # the load edge: the division ends here
                self.fb_pending.append(t_osc + self.d_fb)
                self.load_division(phi, t_osc)


def phase_step(params, band, vlock, mash, start_late=400e-12, cycles=320, icp_code=2):
    """Phase error (s, t_fb - t_ref, positive late) at each of `cycles` reference edges k x Tref from
    a loop at lock at (band, vlock) whose first feedback edge comes start_late after the first
    reference edge. Every node of the filter starts at vlock; the modulator `mash` is taken as it
    stands (pre-rolled by the caller): its present output is what the counters load at the start
    edge, and it steps once at each load edge after that."""
    if not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles {cycles!r}")
    eng = EdgeLoop(params, band=band, icp_code=icp_code, t0=-2e-9)
    eng.x = np.full(3, float(vlock))
    eng.mash = mash
    eng.ps_out = mash.out() if hasattr(mash, "out") else divmod(mash.int_word, 4)
    f0 = params.f_osc(band, vlock)
    eng.start_oscillator(theta_boundary=f0 * (start_late - eng.d_fb + 2e-9))
    fb = []
    t_stop = (cycles - 0.5) * eng.tref
    while eng.t < t_stop:
        got, _ = eng.advance(min(eng.t + 100 * eng.tref, t_stop))
        fb += got
    ref = np.arange(cycles) * eng.tref
    fb = np.asarray(fb)
    if fb.size == 0:
        raise RuntimeError("phase_step: no feedback edge")
    j = np.searchsorted(fb, ref)
    before = fb[np.clip(j - 1, 0, fb.size - 1)] - ref
    after = fb[np.clip(j, 0, fb.size - 1)] - ref
    return np.where(np.abs(before) <= np.abs(after), before, after)


def agree_pct(model_err, run_err, start_late=400e-12, block=4):
    """Agreement of two phase-step responses: the largest difference of their `block`-cycle means
    (cycles 0..block-1, block..2 block-1, ...), as a share of the start error, in %:
        agree = 100 max_j |mean(e_model[j]) - mean(e_run[j])| / start_late
    over the whole blocks that both responses cover."""
    a = np.asarray(model_err, dtype=float)
    b = np.asarray(run_err, dtype=float)
    if a.ndim != 1 or b.ndim != 1 or not (isinstance(block, int) and block >= 1):
        raise ValueError("agree_pct: two 1-D responses and a whole block length are needed")
    n = min(a.size, b.size) // block * block
    if n < block:
        raise ValueError(f"agree_pct: {min(a.size, b.size)} cycles, at least {block} needed")
    if not (np.all(np.isfinite(a[:n])) and np.all(np.isfinite(b[:n]))):
        raise ValueError("agree_pct: a phase error is not finite")
    if not start_late > 0:
        raise ValueError(f"agree_pct: start error {start_late!r}")
    ma = a[:n].reshape(-1, block).mean(axis=1)
    mb = b[:n].reshape(-1, block).mean(axis=1)
    return float(100 * np.max(np.abs(ma - mb)) / start_late)
