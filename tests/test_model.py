"""Tests of the loop model (model/params.py, linear.py, loop.py, plant.py) and of the model bench's
own measurements (benches/model.py): known answers, both signs, missing and garbled inputs."""
import importlib.util
import json
import math
import pathlib

import numpy as np
import pytest

from model.params import Params, ParamsError, NBANDS
from model import linear
from model.linear import LinearLoop, LoopError
from model.loop import EdgeLoop, Filter, phase_step, hold_resistance
from model.plant import Plant

ROOT = pathlib.Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


class FixedMash:
    """A modulator that always asks for the same P, S (an integer-N loop)."""

    def __init__(self, p=6, s=0):
        self.ps, self.int_word = (p, s), 4 * p + s

    def out(self):
        return self.ps

    def step(self):
        return self.ps


def linear_params(kvco=-30e6, f0=2.4e9, v0=1.0, icp=300e-6, **kw):
    """A loop whose every part is known: f = f0 + kvco (v - v0) in every band, flat pump currents."""
    d = Params.nominal().to_dict()
    vt = [0.0, 1.0, 2.0]
    d.update(vt_grid=vt, f_table=[[f0 + kvco * (v - v0) for v in vt] for _ in range(NBANDS)],
             vctrl_grid=[0.0, 1.8], icp_up=[icp, icp], icp_dn=[icp, icp], corner="test", source="test values")
    d.update(kw)
    return Params(**d)


# ---------------------------------------------------------------------------- filter: the exact step

def rk4(flt_parts, x0, i_cp, h, steps=20000):
    r1, c1, c2, r3, c3 = flt_parts

    def der(x):
        return np.array([(x[1] - x[0]) / (r1 * c1),
                         (i_cp + (x[0] - x[1]) / r1 + (x[2] - x[1]) / r3) / c2,
                         (x[1] - x[2]) / (r3 * c3)])
    x, dt = np.array(x0, float), h / steps
    for _ in range(steps):
        k1 = der(x)
        k2 = der(x + dt / 2 * k1)
        k3 = der(x + dt / 2 * k2)
        k4 = der(x + dt * k3)
        x = x + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return x


def test_filter_step_is_exact():
    parts = (13.84e3, 109.1e-12, 2.18e-12, 9.61e3, 2.18e-12)
    flt = Filter(*parts)
    x0 = np.array([0.80, 0.85, 0.83])
    for i_cp, h in ((300e-6, 0.4e-9), (-290e-6, 2e-9), (0.0, 50e-9)):
        x = flt.states(x0, i_cp, 0.0, [h])[0]
        ref = rk4(parts, x0, i_cp, h)
        assert np.allclose(x, ref, rtol=0, atol=1e-7), (x, ref)
        # charge: sum C v grows by exactly I h
        q = parts[1] * (x[0] - x0[0]) + parts[2] * (x[1] - x0[1]) + parts[4] * (x[2] - x0[2])
        assert q == pytest.approx(i_cp * h, rel=1e-9, abs=1e-22)
    # long after, every node at the same voltage
    x = flt.states(x0, 0.0, 0.0, [1e-3])[0]
    assert np.ptp(x) < 1e-9


def test_hold_parks_in_t_park():
    p = Params.nominal()
    r = hold_resistance(p)
    flt = Filter(p.r1, p.c1, p.c2, p.r3, p.c3, r_hold=r)
    t = np.linspace(0, 3 * p.t_park, 3001)
    vc = flt.states(np.zeros(3), 0.0, p.vmid, t)[:, 1]
    assert abs(vc[t >= p.t_park * 1.01] - p.vmid).max() <= 0.020
    assert abs(vc[t <= p.t_park * 0.95] - p.vmid).max() > 0.020


# ---------------------------------------------------------------------------- charge per edge

@pytest.mark.parametrize("wiring", [-1, 1])
def test_charge_per_edge_sign(wiring):
    p = linear_params(pfd_to_cp=wiring, kvco=-30e6 * wiring, t_reset_up=250e-12, t_reset_dn=200e-12,
                      icp_up=[310e-6, 310e-6], icp_dn=[290e-6, 290e-6])
    eng = EdgeLoop(p, t0=-1e-9)
    eng.x = np.full(3, 0.85)
    eng.fb_pending.append(400e-12)                 # feedback 400 ps late: the pfd's up for 400 ps + reset
    eng.advance(5e-9)
    q = p.c1 * (eng.x[0] - 0.85) + p.c2 * (eng.x[1] - 0.85) + p.c3 * (eng.x[2] - 0.85)
    t_up, t_dn = 400e-12 + 250e-12, 200e-12        # the pfd's up and dn widths
    if wiring < 0:   # crossed: the pfd's up drives the pump's dn
        expect = 310e-6 * t_dn - 290e-6 * t_up
    else:
        expect = 310e-6 * t_up - 290e-6 * t_dn
    assert q == pytest.approx(expect, rel=2e-3)
    assert np.sign(q) == wiring
    assert not eng.up and not eng.dn


# ---------------------------------------------------------------------------- the edge-by-edge loop

def test_one_pole_loop_decay():
    """No integrating filter: vtune = vctrl + Icp R1 while the pump drives, so each cycle's late
    edge e shrinks to e f0 / (f0 + |Kvco| Icp R1) (the oscillator runs fast for the pulse's length)."""
    f0, kv, icp = 2.4e9, -30e6, 300e-6
    a = f0 / 9                                     # frequency step while the pump drives: ratio 0.9
    p = linear_params(kvco=kv, f0=f0, icp=icp, r1=a / (abs(kv) * icp), c1=1e-6, c2=1e-17, r3=1.0, c3=1e-17,
                      d_pre=1e-15, d_ret=1e-15, t_reset_up=200e-12, t_reset_dn=200e-12)
    e = phase_step(p, 16, 1.0, FixedMash(), start_late=400e-12, cycles=8)
    ratio = f0 / (f0 + a)
    for k in range(6):      # the pulse that starts at edge k already pulls edge k in
        assert e[k] == pytest.approx(400e-12 * ratio ** (k + 1), rel=0.005), (k, e[:6])


def test_swapped_kvco_sign_diverges():
    f0, kv, icp = 2.4e9, +30e6, 300e-6               # Kvco > 0 with the crossed wiring: positive feedback
    a = f0 / 9
    p = linear_params(kvco=kv, f0=f0, icp=icp, r1=a / (abs(kv) * icp), c1=1e-6, c2=1e-17, r3=1.0, c3=1e-17,
                      d_pre=1e-15, d_ret=1e-15)
    e = phase_step(p, 16, 1.0, FixedMash(), start_late=100e-12, cycles=5)
    assert e[3] > 1.3 * e[0] > 0
    with pytest.raises(LoopError):
        linear.loops(p)


def test_phase_step_locks_with_mash():
    from model.mash import Mash
    p = Params.nominal()
    band, vlock = bench().lock_point(p, 24, 0x800000)
    m = Mash(24, 0x800000, 0)
    for _ in range(40):
        m.step()
    e = phase_step(p, band, vlock, m, cycles=300)
    assert abs(e[0] - 400e-12) < 1e-12
    assert abs(np.mean(e[-16:])) < 40e-12
    assert np.max(np.abs(e[-64:])) < 1.2e-9           # the modulator's swing, no slip


# ---------------------------------------------------------------------------- linear loop

def test_textbook_second_order_bandwidth():
    icp, kv, n, r1, c1 = 300e-6, -25e6, 25.0, 10e3, 100e-12
    lp = LinearLoop(n, icp, kv, 1e-15, r1, c1, 1e-19, 1e-3, 1e-19)
    wn = math.sqrt(icp * 2 * math.pi * abs(kv) / (2 * math.pi * n * c1))
    zeta = r1 * c1 * wn / 2
    b = 1 + 2 * zeta ** 2
    w3 = wn * math.sqrt(b + math.sqrt(b * b + 1))
    assert lp.bandwidth_hz() == pytest.approx(w3 / (2 * math.pi), rel=0.01)
    # the detector's half-period delay takes 180 fc T degrees of margin at the crossover fc
    lp_t = LinearLoop(n, icp, kv, 10e-9, r1, c1, 1e-19, 1e-3, 1e-19)
    g = np.abs(lp.g(linear.FREQ))
    i = np.nonzero(g < 1)[0][0]
    fc = linear.FREQ[i]
    assert lp.phase_margin_deg() - lp_t.phase_margin_deg() == pytest.approx(180 * fc * 10e-9, abs=0.05)


def test_peaking_grows_with_lower_damping():
    hi = LinearLoop(25, 300e-6, -25e6, 10e-9, 20e3, 100e-12, 2e-12, 10e3, 2e-12)
    lo = LinearLoop(25, 300e-6, -25e6, 10e-9, 5e3, 100e-12, 2e-12, 10e3, 2e-12)
    assert lo.peaking_db() > hi.peaking_db() >= 0


def test_linear_refuses_wrong_sign_and_garbage():
    with pytest.raises(LoopError):
        LinearLoop(25, 300e-6, +25e6, 10e-9, 13e3, 100e-12, 2e-12, 10e3, 2e-12, pfd_to_cp=-1)
    LinearLoop(25, 300e-6, +25e6, 10e-9, 13e3, 100e-12, 2e-12, 10e3, 2e-12, pfd_to_cp=+1)
    with pytest.raises(LoopError):
        LinearLoop(25, float("nan"), -25e6, 10e-9, 13e3, 100e-12, 2e-12, 10e3, 2e-12)
    with pytest.raises(LoopError):
        LinearLoop(25, 300e-6, -25e6, 10e-9, -13e3, 100e-12, 2e-12, 10e3, 2e-12)


def test_loops_cover_the_range():
    p = Params.nominal()
    ls = linear.loops(p)
    bands = sorted({b for b, _, _ in ls})
    for b, v, lp in ls:
        assert 2.44e9 * (1 - 1e-9) <= lp.n * p.fref <= 2.56e9 * (1 + 1e-9)
        assert p.vwin_lo <= v <= p.vwin_hi
        assert lp.kvco == pytest.approx(-27e6, rel=1e-6)
    # every band that reaches 2.44..2.56 GHz inside the lock window is there, and none other
    lo, hi = p.vwin_lo, p.vwin_hi
    want = [b for b in range(NBANDS)
            if max(p.f_osc(b, lo), p.f_osc(b, hi)) >= 2.44e9 and min(p.f_osc(b, lo), p.f_osc(b, hi)) <= 2.56e9]
    assert bands == want
    # the window's ends are lock voltages of a band that spans the range there
    assert any(abs(v - lo) < 1e-9 for _, v, _ in ls) and any(abs(v - hi) < 1e-9 for _, v, _ in ls)
    wide = linear.loops(p, window=linear.V_WINDOW)
    assert any(abs(v - 0.4) < 1e-9 for _, v, _ in wide) and not any(v < lo - 1e-9 for _, v, _ in ls)


# ---------------------------------------------------------------------------- params

def test_params_round_trip_and_failures(tmp_path):
    p = Params.nominal()
    f = tmp_path / "p.json"
    p.save(f)
    q = Params.load(f)
    assert q.to_dict() == p.to_dict()
    d = json.loads(f.read_text())
    for bad in ({k: v for k, v in d.items() if k != "r1"},                 # missing
                {**d, "r1": "13k"},                                          # garbled
                {**d, "c2": -1e-12},                                         # negative
                {**d, "f_table": d["f_table"][:31]},                         # a band missing
                {**d, "vt_grid": [0.3, 0.2] + d["vt_grid"][2:]},             # not rising
                {**d, "icp_trim": [0.75, 0.875, 1.1, 1.125]},                # reference code not 1
                {**d, "pfd_to_cp": 0},
                {**d, "extra": 1}):
        f.write_text(json.dumps(bad))
        with pytest.raises(ParamsError):
            Params.load(f)
    f.write_text("{ not json")
    with pytest.raises(ParamsError):
        Params.load(f)
    with pytest.raises(ParamsError):
        Params.load(tmp_path / "absent.json")
    d2 = dict(d)
    d2["f_table"] = [list(r) for r in d["f_table"]]
    d2["f_table"][3][2] = float("nan")
    with pytest.raises(ParamsError):
        Params.from_dict(d2)


def test_tuning_curve_interpolates_and_extrapolates():
    p = linear_params(kvco=-30e6)
    assert p.f_osc(5, 1.5) == pytest.approx(2.4e9 - 15e6)
    assert p.f_osc(5, 2.5) == pytest.approx(2.4e9 - 45e6)      # beyond the grid: the end slope
    assert p.kvco(5, 0.7) == pytest.approx(-30e6)
    with pytest.raises(ParamsError):
        p.f_osc(32, 1.0)


# ---------------------------------------------------------------------------- plant

def count_pck(pl, t0, t1):
    pl.advance(t0)
    r = pl.advance(t1)
    return len(r["cg"]), r


@pytest.mark.parametrize("int_word", [24, 25])
def test_plant_search_counts_pck_of_the_oscillator(int_word):
    p = Params.nominal()
    pl = Plant(p, int_word, 0x800000)
    pl.set(en=True, fast=True, hold=True, search=True, band=20)
    n, r = count_pck(pl, 3e-6, 3e-6 + 1.44e-6)
    expect = p.f_osc(20, float(r["vtune"])) * 1.44e-6 / 4
    assert abs(n - expect) <= 1.0
    vals = [v for _, v in r["cg"]]
    nxt = {0: 1, 1: 3, 3: 2, 2: 0}
    assert all(nxt[a] == b for a, b in zip(vals, vals[1:]))
    # the divided clock counted instead (S2's case): 24 or 25 cycles a division, far from f/4
    fb = len(r["fb"])
    assert abs(fb * 24 / 4 - expect) <= 6


def test_plant_mash_drives_s_after_search():
    p = Params.nominal()
    pl = Plant(p, 25, 0x000000)                     # N = 25: P 6, S 1 once the MASH drives
    pl.set(en=True, fast=True, hold=True, search=False, band=20)
    pl.advance(3e-6)
    r = pl.advance(4e-6)
    f = p.f_osc(20, r["vtune"])
    assert len(r["fb"]) == pytest.approx(f * 1e-6 / 25, abs=1)
    assert len(r["cg"]) == pytest.approx(len(r["fb"]) * 6, abs=6)   # P pck edges a division


def test_plant_dead_oscillator_and_power_up():
    p = Params.nominal()
    dead = Plant(p, osc_dead=True)
    dead.set(en=True, fast=True)
    r = dead.advance(5e-6)
    assert r["fb"] == [] and r["cg"] == [] and r["f_osc"] == 0.0
    live = Plant(p)
    live.set(en=True, fast=True)
    r = live.advance(p.t_osc_up * 0.99)
    assert r["fb"] == [] and r["cg"] == []
    r = live.advance(p.t_osc_up + 100e-9)
    assert len(r["fb"]) >= 3 and len(r["cg"]) > 0


def test_plant_hold_parks_and_window():
    p = Params.nominal()
    pl = Plant(p)
    r = pl.advance(1e-7)
    assert r["lo"] and not r["hi"] and r["vtune"] == 0.0
    pl.set(en=True, fast=True, hold=True)
    pl.advance(1e-7 + p.t_park * 1.02)
    assert abs(pl.eng.x[1] - p.vmid) <= 0.020
    with pytest.raises(ParamsError):
        pl.set(band=40)
    with pytest.raises(ParamsError):
        pl.set(nothing=1)


def test_plant_slip_adds_one_feedback_edge():
    p = Params.nominal()
    band, _ = bench().lock_point(p, 24, 0)
    pl = Plant(p, 24, 0)
    pl.set(en=True, fast=True, hold=True, search=False, band=band)
    pl.advance(3e-6)
    pl.set(hold=False)
    pl.advance(20.005e-6)                          # windows end on the reference's falling edges
    a = len(pl.advance(21.005e-6)["fb"])
    pl.slip()
    b = len(pl.advance(22.005e-6)["fb"])
    assert a == 100 and b == 101


# ---------------------------------------------------------------------------- the bench's own measurements

def test_unwarp_known_answer():
    mb = bench()
    f, h = 2.5e9, 5e-12
    f_sim = math.atan(math.pi * f * h) / (math.pi * h)         # what a trapezoidal LC rings at
    assert mb.unwarp(f_sim, h) == pytest.approx(f, rel=1e-12)
    assert f_sim < f
    with pytest.raises(mb.BenchError):
        mb.unwarp(-1.0, h)


def test_level_frequencies_known_and_garbled():
    mb = bench()
    t = np.arange(0, 12e-9, 1e-13)
    f = np.where(t < 6e-9, 2.45e9, 2.52e9)
    vd = np.sin(2 * np.pi * np.cumsum(f) * 1e-13)
    got = mb.level_frequencies(t, vd, [(3e-9, 6e-9), (9e-9, 12e-9)], 1e-15)
    assert got[0] == pytest.approx(2.45e9, rel=2e-4) and got[1] == pytest.approx(2.52e9, rel=2e-4)
    with pytest.raises(mb.BenchError):
        mb.level_frequencies(t, np.zeros_like(t), [(3e-9, 6e-9)], 1e-15)


def test_side_peak_known_offset_and_garbled():
    mb = bench()
    t = np.linspace(0, 4e-9, 4001)
    vp = 0.4 * np.sin(2 * np.pi * 2.5e9 * t)
    # one node offset +0.05 V: its negative peak 0.35 V is the smallest of the four (not 0.4, not 0.8 differential)
    assert mb.side_peak(vp + 0.05, -vp) == pytest.approx(0.35, abs=1e-4)
    assert mb.side_peak(-vp, vp + 0.05) == pytest.approx(0.35, abs=1e-4)      # either node
    for bad in ((vp[:2], vp[:2]), (vp, vp[:-1]), (vp + np.nan, -vp), (vp + 1.0, -vp)):
        with pytest.raises(mb.BenchError):
            mb.side_peak(*bad)


@pytest.mark.parametrize("order", [1, -1])
def test_drive_swing_smallest_inside_the_window_in_both_orders(order):
    mb = bench()
    grid = (0.35, 0.45, 0.8, 1.25, 1.4)
    rows = {3: [0.10, 0.50, 0.52, 0.55, 0.20],     # smallest values lie outside the window: not taken
            9: [0.60, 0.48, 0.47, 0.46, 0.60],
            20: [0.70, 0.66, 0.42, 0.61, 0.70]}    # band 20 at 0.8 V: the smallest inside 0.4..1.3 V
    rows = dict(list(rows.items())[::order])
    assert mb.drive_swing(rows, grid, (0.4, 1.3)) == (pytest.approx(0.42), 20, 0.8)
    with pytest.raises(mb.BenchError):
        mb.drive_swing({}, grid, (0.4, 1.3))
    with pytest.raises(mb.BenchError):
        mb.drive_swing({3: [0.5, 0.5]}, grid, (0.4, 1.3))                     # a band short of levels
    with pytest.raises(mb.BenchError):
        mb.drive_swing({3: [0.5, float("nan"), 0.5, 0.5, 0.5]}, grid, (0.4, 1.3))
    with pytest.raises(mb.BenchError):
        mb.drive_swing({3: [0.5] * 5}, grid, (1.5, 1.7))                       # no level in the window


def test_settle_time_known_answer():
    mb = bench()
    dt = 2e-12
    t = np.arange(0, 600e-9, dt)
    tau, f_end, df0 = 50e-9, 2.5e9, 30e6
    f = f_end + df0 * np.exp(-t / tau)
    vd = np.sin(2 * np.pi * np.cumsum(f) * dt)
    got = mb.settle_time(t, vd, 0.0, f_end, 1e6, 1e-18)
    assert got == pytest.approx(tau * math.log(df0 / 1e6), rel=0.03)
    with pytest.raises(mb.BenchError):                          # never settles within the run
        mb.settle_time(t, vd, 0.0, f_end + 5e6, 1e6, 1e-18)


def test_park_time_known_and_unparked():
    mb = bench()
    t = np.linspace(0, 20e-6, 20001)
    v = 0.85 * (1 - np.exp(-t / 1e-6))
    tp, vm = mb.park_time(t, v)
    assert vm == pytest.approx(0.85, abs=1e-6)
    assert tp == pytest.approx(1e-6 * math.log(0.85 / 0.020), rel=0.01)
    with pytest.raises(mb.BenchError):
        mb.park_time(t, 0.85 * t / t[-1])                      # still moving at the end


def test_delays_known_answer():
    mb = bench()
    dt = 1e-12
    t = np.arange(0, 30e-9, dt)
    fo = 2.4e9
    vd = np.sin(2 * np.pi * fo * t)                             # rising crossings at k / fo
    osc = np.arange(0, 30e-9, 1 / fo)
    pck_edges = osc[::4] + 300e-12
    fb_edges = pck_edges[6::6] + 150e-12

    def square(edges, width=0.5e-9):
        y = np.zeros_like(t)
        for e in edges:
            y += 1.8 * ((t >= e) & (t < e + width))
        return np.minimum(y, 1.8)
    d_pre, d_ret = mb.delays(t, vd, square(pck_edges), square(fb_edges), 1.8, 5e-9)
    assert d_pre == pytest.approx(300e-12, abs=2e-12)
    assert d_ret == pytest.approx(150e-12, abs=2e-12)
    with pytest.raises(mb.BenchError):
        mb.delays(t, vd, square(pck_edges), np.zeros_like(t), 1.8, 5e-9)


def test_vwin_thresholds_both_directions():
    mb = bench()
    vu = np.linspace(0.2, 1.5, 651)
    vd = vu[::-1]
    lo_u, hi_u = np.where(vu < 0.52, 1.8, 0.0), np.where(vu > 1.21, 1.8, 0.0)     # rising: hysteresis up
    lo_d, hi_d = np.where(vd < 0.48, 1.8, 0.0), np.where(vd > 1.19, 1.8, 0.0)
    lo, hi = mb.thresholds(vu, lo_u, hi_u, vd, lo_d, hi_d, 1.8)
    assert lo == pytest.approx(0.50, abs=0.003) and hi == pytest.approx(1.20, abs=0.003)
    with pytest.raises(mb.BenchError):
        mb.thresholds(vu, np.zeros_like(vu), hi_u, vd, lo_d, hi_d, 1.8)


def test_group_filter_topology():
    mb = bench()
    devs = [("r", "vctrl", "n1", 13.8e3), ("c", "n1", "vss", 50e-12), ("c", "vss", "n1", 59e-12),
            ("c", "vctrl", "vss", 2.1e-12), ("r", "vctrl", "vtune", 9.6e3), ("c", "vtune", "vss", 2.2e-12)]
    want = (13.8e3, 109e-12, 2.1e-12, 9.6e3, 2.2e-12)
    assert mb.group_filter(devs, ("vctrl", "vtune", "vss")) == pytest.approx(want)
    assert mb.group_filter(devs[::-1], ("vctrl", "vtune", "vss")) == pytest.approx(want)
    two = devs + [("r", "vctrl", "vtune", 9.6e3)]                 # two R3 in parallel
    assert mb.group_filter(two, ("vctrl", "vtune", "vss"))[3] == pytest.approx(4.8e3)
    with pytest.raises(mb.BenchError):
        mb.group_filter(devs[1:], ("vctrl", "vtune", "vss"))      # no R1
    with pytest.raises(mb.BenchError):
        mb.group_filter(devs + [("c", "n1", "vtune", 1e-12)], ("vctrl", "vtune", "vss"))


def test_wiring_sign_from_the_top_level():
    mb = bench()
    crossed = "Xpfd vdd vss ref fb up upb dn dnb pfd\nXcp vdd vss dn dnb up upb ib hold i1 i0 vctrl cp\n"
    straight = "Xpfd vdd vss ref fb up upb dn dnb pfd\nXcp vdd vss up upb dn dnb ib hold i1 i0 vctrl cp\n"
    assert mb.pfd_to_cp_sign(crossed) == -1
    assert mb.pfd_to_cp_sign(straight) == 1
    assert mb.pfd_to_cp_sign(mb.TOP.read_text()) == -1
    with pytest.raises(mb.BenchError):
        mb.pfd_to_cp_sign("Xpfd vdd vss ref fb up upb dn dnb pfd\n")
    with pytest.raises(mb.BenchError):
        mb.pfd_to_cp_sign("Xpfd vdd vss ref fb up upb dn dnb pfd\nXcp vdd vss up upb up upb ib hold i1 i0 vctrl cp\n")


def test_printed_values_and_missing():
    mb = bench()
    out = "c_p = 2.6e-14\nnoise line\nc_n = 2.7e-14\n"
    assert mb.printed(out, ["c_p", "c_n"]) == {"c_p": 2.6e-14, "c_n": 2.7e-14}
    with pytest.raises(mb.BenchError):
        mb.printed(out, ["c_p", "g_p"])
    assert mb.spice_number("20f") == pytest.approx(20e-15)
    assert mb.spice_number("5meg") == pytest.approx(5e6)
    with pytest.raises(mb.BenchError):
        mb.spice_number("abc")


def test_figures_one_line_per_lock_point():
    mb = bench()
    p = Params.nominal()
    figs = mb.loop_figures(p)
    assert len(figs) == len(linear.loops(p))
    assert all(0.5e6 < bw < 2e6 and 0 <= pk < 3 for _, _, bw, pk, _ in figs)


def test_agree_pct_known_and_garbled():
    from model.loop import agree_pct
    a = np.array([400, 300, 200, 100, 0, 0, 0, 0]) * 1e-12
    b = a.copy()
    b[4:8] += 40e-12                        # block 2 differs by 40 ps: 10 % of 400 ps
    assert agree_pct(a, b) == pytest.approx(10.0)
    assert agree_pct(b, a) == pytest.approx(10.0)
    c = a.copy()
    c[0:4] -= 80e-12                        # a larger difference in the other block, other sign: it wins
    assert agree_pct(c, b) == pytest.approx(20.0)
    assert agree_pct(b, c) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        agree_pct(a[:3], b[:3])
    with pytest.raises(ValueError):
        agree_pct(np.array([np.nan] * 4), b[:4])


def averaged_loop(p, band, v, step, cycles, dt=0.05e-9):
    """The same loop averaged over the reference period, integrated by Euler from R and C directly:
    i = -Icp e / Tref (the crossed wiring), C dv/dt = -G v + i, de/dt = -Kvco v_tune / f0."""
    g = np.array([[1 / p.r1, -1 / p.r1, 0], [-1 / p.r1, 1 / p.r1 + 1 / p.r3, -1 / p.r3], [0, -1 / p.r3, 1 / p.r3]])
    c = np.array([p.c1, p.c2, p.c3])
    f0, kv, icp, tref = p.f_osc(band, v), p.kvco(band, v), p.icp(v), 1 / p.fref
    x, e, out = np.zeros(3), step, []
    per = int(round(tref / dt))
    for i in range(cycles * per):
        if i % per == 0:
            out.append(e)
        x = x + dt * (-(g @ x) + np.array([0.0, -icp * e / tref, 0.0])) / c
        e -= kv * x[2] / f0 * dt
    return np.array(out)


def test_edge_model_follows_the_averaged_loop():
    p = Params.nominal()
    band = 6
    vs = np.linspace(0.5, 1.2, 7001)
    v = float(vs[np.argmin(np.abs(p.f_osc(band, vs) - 2.4e9))])
    ref = averaged_loop(p, band, v, 100e-12, 201)
    for step in (100e-12, -100e-12):
        e = phase_step(p, band, v, FixedMash(), start_late=step, cycles=201)
        for k in (5, 10, 20, 40, 60, 80, 120, 200):
            assert e[k] * 100e-12 / step == pytest.approx(ref[k], abs=2.5e-12), (k, e[k], ref[k])


@pytest.mark.parametrize("weak", ["dn", "up"])
def test_pump_mismatch_static_offset(weak):
    """Lock holds where the charges cancel: a pump dn 3 % weak leaves fb late by t_r / 0.97 - t_r, an up
    3 % weak leaves it early by as much (the crossed wiring: the pfd's up drives the pump's dn)."""
    i_up, i_dn = (300e-6, 291e-6) if weak == "dn" else (291e-6, 300e-6)
    p = linear_params(kvco=-27e6, f0=2.4e9, v0=0.85, icp_up=[i_up, i_up], icp_dn=[i_dn, i_dn],
                      r1=Params.nominal().r1, c1=Params.nominal().c1, t_reset_up=225e-12, t_reset_dn=225e-12)
    e = phase_step(p, 6, 0.85, FixedMash(), start_late=0.0, cycles=700)
    off = 225e-12 / 0.97 - 225e-12
    assert np.mean(e[-50:]) == pytest.approx(off if weak == "dn" else -off, abs=0.3e-12)


def test_partial_params_refuse_what_was_not_measured(tmp_path):
    """A bench that measured only some bands and no power-up (the loop bench) gets Params whose
    unmeasured parts raise when used, and whose measured parts give the full table's answers."""
    full = Params.nominal()
    d = full.to_dict()
    d["f_table"] = [row if 10 <= b <= 14 else None for b, row in enumerate(d["f_table"])]
    d["t_osc_up"] = d["t_osc_up_slow"] = None
    p = Params.from_dict(d)
    assert p.measured_bands() == [10, 11, 12, 13, 14]
    assert p.f_and_kvco(12, 0.8) == full.f_and_kvco(12, 0.8)
    with pytest.raises(ParamsError, match="band 20 was not measured"):
        p.f_osc(20, 0.8)
    with pytest.raises(ParamsError, match="power-up"):
        p.t_up(True)
    with pytest.raises(ParamsError, match="fast low"):
        p.t_up(False)
    assert full.t_up(True) == full.t_osc_up and full.t_up(False) == full.t_osc_up_slow
    p.save(tmp_path / "p.json")                    # None survives the round trip
    assert Params.load(tmp_path / "p.json").measured_bands() == [10, 11, 12, 13, 14]
    d["f_table"] = [None] * NBANDS
    with pytest.raises(ParamsError, match="no band measured"):
        Params.from_dict(d)
    d = full.to_dict()
    d["t_osc_up"] = float("nan")                   # a garbled time still fails; only None means unmeasured
    with pytest.raises(ParamsError):
        Params.from_dict(d)
