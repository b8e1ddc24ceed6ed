"""Short tests of the vco bench's own measurements (benches/vco.py): known answers, worst picked in
both orders, and missing or garbled input, which must fail."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import vco  # noqa: E402
from measure import MeasureError  # noqa: E402

F0 = 2.40e9        # band 0 at vtune 0.4 V
STEP = 10e6        # band spacing
KVCO = -25e6       # Hz/V


def plan(step=STEP, kvco=KVCO, shift=None):
    """Synthetic points: f = F0 + b * step + kvco * (vtune - 0.4), optional {band: Hz} shifts."""
    shift = shift or {}
    pts = []
    for b in range(vco.NBANDS):
        for v in vco.VTUNES:
            f = F0 + b * step + kvco * (v - 0.4) + shift.get(b, 0.0)
            pts.append({"band": b, "vtune": v, "freq_hz": f, "swing_v": 1.2 + 0.01 * b,
                        "swing_se_v": 0.6, "idd_a": 3.8e-3, "settle_hz": 1e4, "vib_v": 0.7})
    return pts


def test_known_plan():
    s = vco.summarise(plan())
    tune = 25e6 * 0.9                                   # 22.5 MHz over the window
    assert s["fmin_ghz"] == pytest.approx((F0 - tune) / 1e9, abs=1e-9)
    assert s["fmax_ghz"] == pytest.approx((F0 + 31 * STEP) / 1e9, abs=1e-9)
    assert s["overlap_pct"] == pytest.approx(100 * (tune - STEP) / STEP, rel=1e-9)   # 125 %
    for b in (0, 17, 31):
        assert s[f"kvco_mhz_per_v_b{b:02d}"] == pytest.approx(-25.0, rel=1e-9)      # sign kept
        assert s[f"tune_over_spacing_b{b:02d}"] == pytest.approx(2.25, rel=1e-9)
    assert s["swing_min_v"] == pytest.approx(1.2)
    assert s["idd_max_ma"] == pytest.approx(3.8)


def test_positive_kvco_keeps_its_sign():
    s = vco.summarise(plan(kvco=+25e6))
    assert s["kvco_mhz_per_v_b05"] == pytest.approx(25.0, rel=1e-9)
    assert s["overlap_pct"] == pytest.approx(125.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_and_minimum_in_both_orders(order):
    # band 9 moved up 8 MHz: pair 8/9 overlaps least, pair 9/10 most
    pts = plan(shift={9: 8e6})
    pts[3]["swing_v"] = 0.5            # band 1 at vtune 1.3 V: smallest swing
    pts[40]["idd_a"] = 4.4e-3          # band 20 at vtune 0.4 V: largest current
    s = vco.summarise(pts[::order])
    gap = STEP + 8e6
    assert s["overlap_pct"] == pytest.approx(100 * (22.5e6 - gap) / gap, rel=1e-9)
    assert s["swing_min_v"] == pytest.approx(0.5)
    assert s["idd_max_ma"] == pytest.approx(4.4)


def test_bands_out_of_order_read_as_no_overlap():
    s = vco.summarise(plan(shift={12: -30e6}))      # band 12 below band 11
    assert s["overlap_pct"] <= -100.0 + 1e-9


def test_missing_duplicate_and_bad_points_fail():
    pts = plan()
    with pytest.raises(MeasureError):
        vco.summarise(pts[:-1])
    with pytest.raises(MeasureError):
        vco.summarise(pts + [dict(pts[0])])
    bad = [dict(p) for p in pts]
    bad[7]["freq_hz"] = float("nan")
    with pytest.raises(MeasureError):
        vco.summarise(bad)
    with pytest.raises(MeasureError):
        vco.summarise([])


def _sine(f=2.5e9, amp=0.3, n=4000, span=10e-9):
    rng = np.random.default_rng(1)
    t = np.sort(rng.uniform(0, span, n))          # uneven steps, as a simulator leaves them
    t[0], t[-1] = 0.0, span
    vp = amp * np.sin(2 * np.pi * f * t)
    return t, vp, -vp, np.full_like(t, -3.8e-3), np.full_like(t, 0.7)


def test_measure_point_known_sine():
    t, vp, vn, idd, vib = _sine()
    m = vco.measure_point(t, vp, vn, idd, vib)
    assert m["freq_hz"] == pytest.approx(2.5e9, rel=2e-4)
    assert m["swing_v"] == pytest.approx(0.6, rel=2e-3)       # differential peak of 2 x 0.3 V
    assert m["swing_se_v"] == pytest.approx(0.3, rel=2e-3)
    assert m["idd_a"] == pytest.approx(3.8e-3, rel=1e-9)      # drawn from vdd, positive
    assert m["settle_hz"] < 1e6


def test_measure_point_no_oscillation_fails():
    t, _, _, idd, vib = _sine()
    flat = np.full_like(t, 1e-3)
    with pytest.raises(MeasureError):
        vco.measure_point(t, flat, -flat, idd, vib)


def test_mean_over_time_uneven_steps():
    t = np.array([0.0, 1.0, 3.0])
    y = np.array([0.0, 2.0, 2.0])
    assert vco.mean_over_time(t, y) == pytest.approx((1.0 + 4.0) / 3.0)
    with pytest.raises(MeasureError):
        vco.mean_over_time(t[:1], y[:1])


def test_read_data(tmp_path):
    t, vp, vn, idd, vib = _sine(n=200)
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([t, vp, t, vn, t, idd, t, vib]))
    cols = vco.read_data(good)
    assert np.allclose(cols[1], vp) and np.allclose(cols[3], idd)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\n4 five 6\n")
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([t, vp, t, vn])[:150])
    for path in (garbled, short, tmp_path / "absent.txt"):
        with pytest.raises(MeasureError):
            vco.read_data(path)


def test_band_ties():
    assert vco.bits_of(0b00101) == "vss vss vdd vss vdd"     # band4 .. band0
    assert vco.bits_of(31) == "vdd vdd vdd vdd vdd"
    for bad in (-1, 32, 2.0):
        with pytest.raises(ValueError):
            vco.bits_of(bad)
