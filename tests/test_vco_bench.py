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


def _pt(b, v, f):
    return {"band": b, "vtune": v, "freq_hz": f, "swing_v": 1.2 + 0.01 * b,
            "swing_se_v": 0.6, "swing_se_max_v": 0.7, "idd_a": 3.8e-3, "settle_hz": 1e4,
            "vib_v": 0.7, "ib_a": 100e-6, "stress_v": 1.5, "stress_dev": "xdut.xa gd",
            "amp_side_v": 0.65, "settle_amp_v": 0.6495, "settle_amp_change_v": 0.5e-3, "n_ic": 8, "n_loud": 22,
            "ic": {"vbt": 0.7}}


def plan(step=STEP, kvco=KVCO, shift=None, mid=None):
    """Synthetic points: f = F0 + b * step + kvco * (vtune - 0.4), optional {band: Hz} shifts; every
    band at vtune 0.4 and 1.3 V (indices 2b and 2b + 1), then every band at the middle point KVCO_MID
    (indices 64 + b), moved by mid {band: Hz} if given."""
    shift, mid = shift or {}, mid or {}
    pts = []
    for b in range(vco.NBANDS):
        for v in vco.VTUNES:
            pts.append(_pt(b, v, F0 + b * step + kvco * (v - 0.4) + shift.get(b, 0.0)))
    for b in range(vco.NBANDS):
        v = vco.KVCO_MID
        pts.append(_pt(b, v, F0 + b * step + kvco * (v - 0.4) + shift.get(b, 0.0) + mid.get(b, 0.0)))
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
    assert s["swing_side_min_v"] == pytest.approx(0.6)
    assert s["swing_side_max_v"] == pytest.approx(0.7)
    assert s["idd_max_ma"] == pytest.approx(3.8)
    assert s["stress_v"] == pytest.approx(1.5)
    assert s["ib_vco_min_ua"] == pytest.approx(100.0) and s["ib_vco_max_ua"] == pytest.approx(100.0)
    for b in (0, 17, 31):                              # a straight line: both halves at -25 MHz/V
        assert s[f"kvco_least_mhz_per_v_b{b:02d}"] == pytest.approx(-25.0, rel=1e-9)
        assert s[f"kvco_most_mhz_per_v_b{b:02d}"] == pytest.approx(-25.0, rel=1e-9)
    assert s["kvco_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert s["kvco_max_mhz_per_v"] == pytest.approx(-25.0, rel=1e-9)
    assert s["kvco_spread"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_kvco_halves_known_answer_in_both_orders(order):
    # band 7's middle point 4.5 MHz low: 0.4..0.85 V at -35, 0.85..1.3 V at -15 MHz/V, ratio 7/3;
    # band 20's 0.9 MHz high: -23 and -27 MHz/V, ratio 27/23
    pts = plan(mid={7: -4.5e6, 20: 0.9e6})
    s = vco.summarise(pts[::order])
    assert s["kvco_least_mhz_per_v_b07"] == pytest.approx(-15.0, rel=1e-9)
    assert s["kvco_most_mhz_per_v_b07"] == pytest.approx(-35.0, rel=1e-9)
    assert s["kvco_least_mhz_per_v_b20"] == pytest.approx(-23.0, rel=1e-9)
    assert s["kvco_most_mhz_per_v_b20"] == pytest.approx(-27.0, rel=1e-9)
    assert s["kvco_mhz_per_v_b07"] == pytest.approx(-25.0, rel=1e-9)        # the whole chord as before
    assert s["kvco_ratio"] == pytest.approx(35.0 / 15.0, rel=1e-9)
    assert s["kvco_ratio_band"] == 7
    assert s["kvco_max_mhz_per_v"] == pytest.approx(-15.0, rel=1e-9)
    assert s["kvco_min_mhz_per_v"] == pytest.approx(-35.0, rel=1e-9)
    assert s["kvco_abs_min_mhz_per_v"] == pytest.approx(15.0, rel=1e-9)
    assert s["kvco_spread"] == pytest.approx(35.0 / 15.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_kvco_sign_flip_inside_the_window_is_caught(order):
    # R56's slow-cold shape: band 3 flat-to-positive on the lower half (+2 MHz/V), steep on the upper
    # half; the whole chord stays negative, the halves show the flip
    pts = plan(mid={3: 12.15e6})                     # f(0.85) = f(0.4) + 0.9 MHz
    s = vco.summarise(pts[::order])
    assert s["kvco_mhz_per_v_b03"] < 0
    assert s["kvco_least_mhz_per_v_b03"] == pytest.approx(2.0, rel=1e-9)
    assert s["kvco_ratio"] == vco.KVCO_SIGN_BROKEN and s["kvco_ratio_band"] == 3
    assert s["kvco_max_mhz_per_v"] == pytest.approx(2.0, rel=1e-9)
    # a flat half (zero gain) loses the sign as well
    s = vco.summarise(plan(mid={9: 11.25e6}))       # f(0.85) = f(0.4)
    assert s["kvco_ratio"] == vco.KVCO_SIGN_BROKEN and s["kvco_ratio_band"] == 9
    # every chord positive: one sign, but not the loop's
    s = vco.summarise(plan(kvco=+25e6))
    assert s["kvco_ratio"] == vco.KVCO_SIGN_BROKEN


def test_kvco_missing_or_garbled_middle_fails():
    pts = plan()
    with pytest.raises(MeasureError):
        vco.summarise([p for p in pts if not (p["band"] == 12 and p["vtune"] == vco.KVCO_MID)])
    with pytest.raises(MeasureError):
        vco.kvco_figures({})
    f = {(p["band"], round(p["vtune"], 6)): p["freq_hz"] for p in pts}
    f[(5, round(vco.KVCO_MID, 6))] = float("inf")
    with pytest.raises(MeasureError):
        vco.kvco_figures(f)
    bad = [dict(p) for p in pts]
    bad[70]["freq_hz"] = -1.0                      # band 6's middle point
    with pytest.raises(MeasureError):
        vco.summarise(bad)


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
    pts[11]["swing_se_v"] = 0.45       # band 5 at vtune 1.3 V: smallest peak of one side
    pts[12]["swing_se_max_v"] = 0.95   # band 6 at vtune 0.4 V: largest peak of one side
    pts[63]["stress_v"] = 1.93         # band 31 at vtune 1.3 V: most stress
    pts[62]["stress_v"] = 1.90
    pts[63]["stress_dev"] = "xdut.xmvn gs"
    s = vco.summarise(pts[::order])
    gap = STEP + 8e6
    assert s["overlap_pct"] == pytest.approx(100 * (22.5e6 - gap) / gap, rel=1e-9)
    assert s["swing_min_v"] == pytest.approx(0.5)
    assert s["swing_side_min_v"] == pytest.approx(0.45)
    assert s["swing_side_max_v"] == pytest.approx(0.95)
    assert s["idd_max_ma"] == pytest.approx(4.4)
    assert s["stress_v"] == pytest.approx(1.93)
    assert s["stress_band"] == 31 and s["stress_vtune_v"] == pytest.approx(1.3)
    assert vco.worst_stress(pts[::order])["stress_dev"] == "xdut.xmvn gs"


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
    for garbled in (float("nan"), 0.0, None):
        bad = [dict(p) for p in pts]
        bad[9]["stress_v"] = garbled
        with pytest.raises(MeasureError):
            vco.summarise(bad)
    bad = [dict(p) for p in pts]
    del bad[9]["stress_v"]
    with pytest.raises(MeasureError):
        vco.summarise(bad)
    with pytest.raises(MeasureError):
        vco.summarise([])


def _sine(f=2.5e9, amp=0.3, n=4000, span=10e-9):
    rng = np.random.default_rng(1)
    t = np.sort(rng.uniform(0, span, n))          # uneven steps, as a simulator leaves them
    t[0], t[-1] = 0.0, span
    vp = amp * np.sin(2 * np.pi * f * t)
    return t, vp, -vp, np.full_like(t, -3.8e-3), np.full_like(t, 0.7), np.full_like(t, 68.7e-6)


def test_measure_point_known_sine():
    t, vp, vn, idd, vib, iib = _sine()
    m = vco.measure_point(t, vp, vn, idd, vib, iib)
    assert m["freq_hz"] == pytest.approx(2.5e9, rel=2e-4)
    assert m["swing_v"] == pytest.approx(0.6, rel=2e-3)       # differential peak of 2 x 0.3 V
    assert m["swing_se_v"] == pytest.approx(0.3, rel=2e-3)
    assert m["swing_se_max_v"] == pytest.approx(0.3, rel=2e-3)
    assert m["idd_a"] == pytest.approx(3.8e-3, rel=1e-9)      # drawn from vdd, positive
    assert m["ib_a"] == pytest.approx(68.7e-6, rel=1e-9)      # the bias block's tail reference, as sunk
    assert m["settle_hz"] < 1e6


@pytest.mark.parametrize("order", [1, -1])
def test_ib_figures_in_both_orders_and_bad_input(order):
    pts = plan()
    pts[7]["ib_a"] = 68.7e-6           # slow-cold: least current
    pts[50]["ib_a"] = 163.3e-6         # the most
    s = vco.ib_figures(pts[::order])
    assert s["ib_vco_min_ua"] == pytest.approx(68.7) and s["ib_vco_max_ua"] == pytest.approx(163.3)
    for bad in (None, float("nan"), -100e-6, 0.0):    # missing, garbled, an ammeter the wrong way, no bias
        pts = plan()
        if bad is None:
            del pts[3]["ib_a"]
        else:
            pts[3]["ib_a"] = bad
        with pytest.raises(MeasureError):
            vco.ib_figures(pts)
    with pytest.raises(MeasureError):
        vco.ib_figures([])


def test_measure_point_no_oscillation_fails():
    t, _, _, idd, vib, iib = _sine()
    flat = np.full_like(t, 1e-3)
    with pytest.raises(MeasureError):
        vco.measure_point(t, flat, -flat, idd, vib, iib)


def test_mean_over_time_uneven_steps():
    t = np.array([0.0, 1.0, 3.0])
    y = np.array([0.0, 2.0, 2.0])
    assert vco.mean_over_time(t, y) == pytest.approx((1.0 + 4.0) / 3.0)
    with pytest.raises(MeasureError):
        vco.mean_over_time(t[:1], y[:1])


def test_read_data(tmp_path):
    t, vp, vn, idd, vib, iib = _sine(n=200)
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([t, vp, t, vn, t, idd, t, vib, t, iib]))
    cols = vco.read_data(good)
    assert np.allclose(cols[1], vp) and np.allclose(cols[3], idd) and np.allclose(cols[5], iib)
    old = tmp_path / "old.txt"                      # the four pairs of a deck with no ammeter on ib
    np.savetxt(old, np.column_stack([t, vp, t, vn, t, idd, t, vib]))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\n4 five 6\n")
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([t, vp, t, vn])[:150])
    for path in (garbled, short, old, tmp_path / "absent.txt"):
        with pytest.raises(MeasureError):
            vco.read_data(path)


def test_band_ties():
    assert vco.bits_of(0b00101) == "vss vss vdd vss vdd"     # band4 .. band0
    assert vco.bits_of(31) == "vdd vdd vdd vdd vdd"
    for bad in (-1, 32, 2.0):
        with pytest.raises(ValueError):
            vco.bits_of(bad)


def test_side_peaks_of_an_offset_tank():
    # lp peaks +0.5 / -0.3 (0.1 V offset), ln the mirror: smallest side peak 0.3, largest 0.5
    t, vp, vn, idd, vib, iib = _sine(amp=0.4)
    m = vco.measure_point(t, vp + 0.1, vn - 0.1, idd, vib, iib)
    assert m["swing_se_v"] == pytest.approx(0.3, rel=5e-3)
    assert m["swing_se_max_v"] == pytest.approx(0.5, rel=5e-3)
    assert m["swing_v"] == pytest.approx(0.8, rel=5e-3)       # differential peak: the offset cancels in (max - min) / 2


# ---- stress: netlist side ----
NETLIST = """* a made-up cell for the stress tests
.subckt inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1   $ comment with = signs, ignored
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=2
+ L=0.15 nf=1
.ends inv
.subckt vco vdd vss vtune lp ln
XMP1 lp ln vs vs sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=4
XMV vtune vg vtune vtune sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1
XV vtune vg2 vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
XCF vdd lp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1
XC lp vg sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XR vg vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=9
XI1 lp y1 vdd vss inv
.ends vco
"""


def test_thin_devices_flatten_and_name_nets():
    devs = vco.thin_devices(NETLIST, "vco", ["vdd", "vss", "vtn", "lp", "ln"])
    by = {path: (kind, term) for path, kind, term in devs}
    assert set(by) == {"xdut.xmp1", "xdut.xmv", "xdut.xv", "xdut.xi1.xn", "xdut.xi1.xp"}   # no thick, MIM, res
    assert by["xdut.xmp1"] == ("mos", {"d": "lp", "g": "ln", "s": "xdut.vs", "b": "xdut.vs"})
    assert by["xdut.xmv"][1]["g"] == "xdut.vg" and by["xdut.xmv"][1]["s"] == "vtn"
    assert by["xdut.xv"] == ("var", {"g": "vtn", "w": "xdut.vg2"})
    assert by["xdut.xi1.xp"] == ("mos", {"d": "xdut.y1", "g": "lp", "s": "vdd", "b": "vdd"})   # continuation joined
    pairs = vco.stress_pairs(devs)
    assert ("xdut.vs", "xdut.vs") not in pairs and ("lp", "xdut.vs") in pairs
    assert pairs == sorted(set(pairs))


def test_thin_devices_missing_or_garbled_fail():
    for text in ("", NETLIST.replace(".subckt vco", ".subckt vcx"), NETLIST.replace(".ends vco", ""),
                 ".subckt vco a b\nXC a b sky130_fd_pr__cap_mim_m3_1 W=1 L=1\n.ends vco\n",
                 ".subckt vco a b\nXM a b a sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends vco\n"):
        with pytest.raises(MeasureError):
            vco.thin_devices(text, "vco", None)
    with pytest.raises(MeasureError):
        vco.thin_devices(NETLIST, "vco", ["vdd", "vss"])       # wrong number of connections


# ---- stress: waveform side ----
def _stress_case():
    devs = [("xdut.xa", "mos", {"d": "d", "g": "g", "s": "s", "b": "s"}),
            ("xdut.xv", "var", {"g": "vt", "w": "w"})]
    t = np.linspace(0, 4e-9, 2001)
    sn = np.sin(2 * np.pi * 1e9 * t)
    volts = {"g": 1.0 * sn, "s": np.zeros_like(t), "d": np.full_like(t, -0.5),      # gs 1.0, gd 1.5, ds 0.5
             "vt": np.full_like(t, 1.3), "w": 0.3 - 0.6 * sn}                        # gate to well 1.6
    return devs, volts


def test_device_stress_known_answer():
    devs, volts = _stress_case()
    pm = vco.pair_max_of(volts, vco.stress_pairs(devs))
    assert pm[("d", "g")] == pytest.approx(1.5, abs=2e-3)
    assert pm[("g", "s")] == pytest.approx(1.0, abs=2e-3)
    assert pm[("d", "s")] == pytest.approx(0.5, abs=1e-9)
    v, dev, pair = vco.device_stress(devs, pm)
    assert (dev, pair) == ("xdut.xv", "gw") and v == pytest.approx(1.6, abs=2e-3)
    # the drain's DC from -0.5 to +0.8 V: gate-drain now peaks at 1.8 V when the gate is at -1 V
    volts["d"] = np.full_like(volts["d"], +0.8)                                       # gd 1.8 now
    v, dev, pair = vco.device_stress(devs, vco.pair_max_of(volts, vco.stress_pairs(devs)))
    assert (dev, pair) == ("xdut.xa", "gd") and v == pytest.approx(1.8, abs=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_device_stress_worst_in_both_orders(order):
    devs, volts = _stress_case()
    pm = vco.pair_max_of(volts, vco.stress_pairs(devs))
    pm[("d", "s")] = 1.7                                                              # now the MOSFET's ds is worst
    v, dev, pair = vco.device_stress(devs[::order], pm)
    assert (dev, pair, v) == ("xdut.xa", "ds", 1.7)


def test_device_stress_missing_or_garbled_fail():
    devs, volts = _stress_case()
    pairs = vco.stress_pairs(devs)
    del volts["w"]
    with pytest.raises(MeasureError):
        vco.pair_max_of(volts, pairs)
    devs, volts = _stress_case()
    pm = vco.pair_max_of(volts, pairs)
    for bad in (float("nan"), -0.1):
        broken = dict(pm)
        broken[("g", "s")] = bad
        with pytest.raises(MeasureError):
            vco.device_stress(devs, broken)
    broken = dict(pm)
    del broken[("vt", "w")]
    with pytest.raises(MeasureError):
        vco.device_stress(devs, broken)
    with pytest.raises(MeasureError):
        vco.device_stress([], pm)


def test_stress_log_round_trip_and_garbled():
    pairs = [("a", "b"), ("a", "c"), ("b", "c")]
    ctl = vco.stress_control(pairs)
    assert "vecmax(abs(v(a) - v(c)))" in ctl and ctl.count("echo stress_pair") == 3
    log = "note\nstress_pair 0 1.250000e+00\nstress_pair 1 = 0.5\nstress_pair 2 1.9e+00\n"
    assert vco.read_stress_log(log, pairs) == {("a", "b"): 1.25, ("a", "c"): 0.5, ("b", "c"): 1.9}
    for bad in (log.replace("stress_pair 2 1.9e+00\n", ""),                 # one missing
                log + "stress_pair 2 1.9\n",                                # repeated
                log.replace("1.9e+00", "x1.9"),                             # garbled value
                log.replace("stress_pair 1 = 0.5", "stress_pair one 0.5"),  # garbled index
                log + "stress_pair 7 1.0\n", ""):                           # unknown pair, empty log
        with pytest.raises(MeasureError):
            vco.read_stress_log(bad, pairs)


# ---- power-up: settling time ----
def _chirp(f_final=2.5e9, df0=20e6, tau=50e-9, span=400e-9, h=2e-12):
    """A tank whose frequency approaches f_final as df0 exp(-t / tau) (phase integrated exactly)."""
    t = np.arange(0.0, span, h)
    phase = 2 * np.pi * (f_final * t + df0 * tau * (1 - np.exp(-t / tau)))
    return t, np.sin(phase)


def test_settle_time_known_answer():
    # |df| = 20 MHz exp(-t / 50 ns) falls below 1.25 MHz at 50 ns ln 16 = 138.6 ns; a 16-cycle reading
    # ends about 6.4 ns after the cycles it averages, so the answer lies within one window of it
    t, vd = _chirp()
    t_up, f_end = vco.settle_time(t, vd, 2.5e9, 1.25e6)
    assert 138.6e-9 <= t_up <= 138.6e-9 + 8e-9
    assert f_end == pytest.approx(2.5e9, abs=0.1e6)
    # a tolerance twice as wide settles one time constant x ln 2 = 34.7 ns earlier
    t_up2, _ = vco.settle_time(t, vd, 2.5e9, 2.5e6)
    assert t_up - t_up2 == pytest.approx(34.7e-9, abs=7e-9)
    # approaching from below (negative df0) gives the same time
    t, vd = _chirp(df0=-20e6)
    assert vco.settle_time(t, vd, 2.5e9, 1.25e6)[0] == pytest.approx(t_up, abs=2e-9)


def test_settle_time_unsettled_or_dead_fails():
    t, vd = _chirp(tau=400e-9)                      # still 7 MHz off at the end
    with pytest.raises(MeasureError):
        vco.settle_time(t, vd, 2.5e9, 1.25e6)
    t, vd = _chirp()
    with pytest.raises(MeasureError):
        vco.settle_time(t, vd, 2.4e9, 1.25e6)       # wrong final frequency: never within 1.25 MHz
    with pytest.raises(MeasureError):
        vco.settle_time(t, np.full_like(t, 1e-3), 2.5e9, 1.25e6)   # no oscillation
    with pytest.raises(MeasureError):
        vco.settle_time(t, vd, 2.5e9, 0.0)


def _up_run(f_final=2.475e9, df0=20e6, tau=50e-9, span=400e-9, amp=0.63):
    t, vd = _chirp(f_final=f_final, df0=df0, tau=tau, span=span)
    return (t, vd, {"stress_v": 1.0, "ib_end_a": 1e-4, "amp_end_v": amp})


def test_powerup_figures_against_the_runs_own_end():
    # the run settles to 2.475 GHz (its own step's warping, 1 % under the measure run's 2.5 GHz): read
    # against its own end it settles at the chirp's known 138.6 ns (tolerance 1/8 of the 20 MHz spacing,
    # 2.5 MHz: one time constant x ln 2 earlier than at 1.25 MHz); the spacing stays the measure runs'
    final, other = {"freq_hz": 2.5e9, "amp_side_v": 0.635}, {"freq_hz": 2.52e9}
    up = vco.powerup_figures(15, 0.85, _up_run(), final, other)
    assert up["spacing_hz"] == pytest.approx(20e6) and up["freq_hz"] == 2.5e9
    assert up["f_end_hz"] == pytest.approx(2.475e9, abs=0.2e6)
    assert 138.6e-9 - 34.7e-9 - 8e-9 <= up["t_up_s"] <= 138.6e-9 - 34.7e-9 + 8e-9
    # the spacing from the other band's side gives the same
    assert vco.powerup_figures(15, 0.85, _up_run(), final, {"freq_hz": 2.48e9})["t_up_s"] == up["t_up_s"]


def test_powerup_figures_wrong_end_or_still_moving_fails():
    final, other = {"freq_hz": 2.5e9, "amp_side_v": 0.635}, {"freq_hz": 2.52e9}
    with pytest.raises(MeasureError):       # ends 2.4 % under the settled point: another state
        vco.powerup_figures(15, 0.85, _up_run(f_final=2.44e9), final, other)
    with pytest.raises(MeasureError):       # ends 2 % over it (the sign of the bound)
        vco.powerup_figures(15, 0.85, _up_run(f_final=2.55e9), final, other)
    with pytest.raises(MeasureError):       # the loop ends 20 mV under the settled amplitude
        vco.powerup_figures(15, 0.85, _up_run(amp=0.615), final, other)
    with pytest.raises(MeasureError):       # ... or 20 mV over it
        vco.powerup_figures(15, 0.85, _up_run(amp=0.655), final, other)
    with pytest.raises(MeasureError):       # no end amplitude
        run = _up_run(); del run[2]["amp_end_v"]
        vco.powerup_figures(15, 0.85, run, final, other)
    with pytest.raises(MeasureError):       # still drifting: tau 400 ns, 7 MHz off at 400 ns
        vco.powerup_figures(15, 0.85, _up_run(tau=400e-9), final, other)
    with pytest.raises(MeasureError):       # settled only 100 ns before the end (tau 50 ns, 250 ns run)
        vco.powerup_figures(15, 0.85, _up_run(span=250e-9), final, other)
    with pytest.raises(MeasureError):       # no oscillation
        t, vd, rest = _up_run()
        vco.powerup_figures(15, 0.85, (t, np.full_like(t, 1e-3), rest), final, other)


def test_band_ties_and_port_order():
    assert vco.PORTS.split() == ["vdd", "vss", "vtune", "band4", "band3", "band2", "band1", "band0", "fast",
                                 "ib", "lp", "ln", "outp", "outn"]


def test_decks_of_the_cell(tmp_path):
    """Decks written for the project's own cell: ports in order, fast high in the settle run, low in a
    point, high then low in the power-up and ramp runs, the settle run's presets in the point, every
    stress pair printed once in the power-up and ramp runs (no simulation)."""
    netlist = pathlib.Path(vco.ROOT) / "ip" / "vco.sp"
    header = tmp_path / "header.spice"
    header.write_text("* no models: the deck is only written here\n")
    deck = vco.write_deck(5, 0.4, header, netlist, tmp_path)[0]     # no preset: the operating point (vco_ends)
    assert ".ic v(lp)=0.1 v(ln)=-0.1\n" in deck.read_text() and ".ic v(xdut" not in deck.read_text()
    deck, _, _, _, devices, pairs = vco.write_deck(5, 0.4, header, netlist, tmp_path, "point", {"vbt": 0.7, "xsub.n1": 0.25})
    text = deck.read_text()
    assert "Xdut vdd vss vtune vss vss vdd vss vdd fast ib lp ln outp outn vco" in text
    assert "Vfast fast 0 0\n" in text and "Ven en 0 {vdd}\n" in text
    assert "Xbias vbb vss en vbb ibs vb_cml vbb bias" in text and "Vib ib ibs 0" in text   # the bias block feeds ib
    assert ".ic v(lp)=0.1 v(ln)=-0.1\n.ic v(xdut.vbt)=0.700000\n.ic v(xdut.xsub.n1)=0.250000\n" in text
    assert f"tran {vco.TMAX:g} 1.4e-08 8e-09 {vco.TMAX:g}" in text and "XLp1 outp vss" in text
    assert any(kind == "mos" and term["g"] == "xdut.vgp" for _, kind, term in devices)   # the varactor is covered
    deck, _, nodes, _, _, _ = vco.write_deck(5, 0.4, header, netlist, tmp_path, "settle")
    text = deck.read_text()
    assert "Vfast fast 0 {vdd}\n" in text and "tran 2e-11 3e-07 2.89e-07 2e-11" in text
    assert ".ic v(lp)=0.1 v(ln)=-0.1\n" in text and ".ic v(xdut" not in text
    written = [ln for ln in text.splitlines() if ln.startswith(f"wrdata {nodes}")][0]
    assert "v(xdut.vbt)" in written and "v(xdut.vvb)" in written and "v(outp)" in written and "v(vss)" not in written
    assert written.count("v(xdut.") == len(vco.inner_nets(netlist.read_text()))
    deck, _, _, _, _, pairs = vco.write_deck(5, 0.4, header, netlist, tmp_path, "powerup")
    text = deck.read_text()
    assert f"pwl(0 {{vdd}} {vco.T_FAST:g} {{vdd}}" in text and "Ven en 0 pwl(0 0 1n 0 1.1n {vdd})" in text
    assert text.count("echo stress_pair") == len(pairs) > 20
    deck, data, _, _, _, pairs = vco.write_deck(31, 0.4, header, netlist, tmp_path, "ramp")
    text = deck.read_text()
    assert "Vdd vdd 0 pwl(0 0 1e-05 {vdd})" in text and "Vbb vbb 0 pwl(0 0 1e-05 {vdd})" in text
    assert "Ven en vbb 0" in text and "Vfast fast 0 pwl(0 0 1e-05 {vdd} 1.05e-05 {vdd} 1.0501e-05 0)" in text
    assert "tran 2e-11 1.1e-05 0 2e-11" in text and text.count("echo stress_pair") == len(pairs)
    assert "mean(time ge 1.099e-05)" in text and f"wrdata {data} wv1 wv2 wv3 wv4 wv5" in text
    assert text.index("echo stress_pair") < text.index("setscale wt")     # the stress before the scale changes
    with pytest.raises(ValueError):
        vco.write_deck(5, 0.4, header, netlist, tmp_path, "other")


def test_dividers_deck(tmp_path):
    """The dividers run's deck on the project's cells (schematics of vco, presc and qdiv): the dividers in
    place of the load capacitors, qdiv's 57 nets with every trim at code 32, the settle run's presets."""
    netlist = tmp_path / "cells.sp"
    netlist.write_text("".join((pathlib.Path(vco.ROOT) / "ip" / f"{c}.sp").read_text() for c in ("vco", "presc", "qdiv")))
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    deck, _, nodes, _, devices, pairs = vco.write_deck(31, 0.4, header, netlist, tmp_path, "dividers", {"vbt": 0.7})
    text = deck.read_text()
    assert "XLp1" not in text and "Xpresc vdv vss outp outn vb_cml vss pck presc" in text
    q = [ln for ln in text.splitlines() if ln.startswith("Xqdiv ")][0].split()
    assert len(q) == 1 + 57 + 1 and q[1:6] == ["vdv", "vss", "outp", "outn", "vb_cml"] and q[-5:] == ["ph_i", "ph_ib", "ph_q", "ph_qb", "qdiv"]
    assert q[6:12] == ["hi", "vss", "vss", "vss", "vss", "vss"] and q.count("hi") == 8
    assert ".ic v(xdut.vbt)=0.700000" in text and "Vfast fast 0 0\n" in text
    assert any(d[0].startswith("xqdiv.") for d in devices) and any(d[0].startswith("xpresc.") for d in devices)
    assert f"wrdata {nodes} " in text and "v(xqdiv.ckpi)" in text
    on = vco.tank_devices(netlist.read_text(), devices)
    assert {d[0] for d in on} >= {"xpresc.xmb1", "xpresc.xmb2", "xqdiv.xmmck1", "xqdiv.xmsck2"}
    with pytest.raises(MeasureError):                     # never from the operating point
        vco.write_deck(31, 0.4, header, netlist, tmp_path, "dividers")


# ---- the --msb run (bench vco_msb): bands 15 and 16 only ----

def msb_points(shift16=0.0):
    return [p for p in plan(shift={16: shift16}) if p["band"] in vco.MSB_BANDS and p["vtune"] in vco.VTUNES]


def test_msb_known():
    s = vco.summarise_msb(msb_points())
    tune = 25e6 * 0.9
    assert s["msb_overlap_pct"] == pytest.approx(100 * (tune - STEP) / STEP, rel=1e-9)   # 125 %
    assert s["fmin_ghz_b15"] == pytest.approx((F0 + 15 * STEP - tune) / 1e9, abs=1e-9)
    assert s["fmax_ghz_b16"] == pytest.approx((F0 + 16 * STEP) / 1e9, abs=1e-9)


def test_msb_band16_below_band15_reads_negative():
    # the MSB at a quarter of its weight: band 16 lands below band 15 (spacing <= 0 reads -100 %)
    s = vco.summarise_msb(msb_points(shift16=-3 * STEP))
    assert s["msb_overlap_pct"] == pytest.approx(-100.0)
    # a band 16 only 1.5 spacings higher reads the smaller overlap, in either order of the points
    for order in (1, -1):
        s = vco.summarise_msb(msb_points(shift16=0.5 * STEP)[::order])
        assert s["msb_overlap_pct"] == pytest.approx(100 * (25e6 * 0.9 - 1.5 * STEP) / (1.5 * STEP), rel=1e-9)


def test_msb_missing_or_garbled_fails():
    pts = msb_points()
    with pytest.raises(MeasureError):
        vco.summarise_msb(pts[:-1])
    with pytest.raises(MeasureError):
        vco.summarise_msb(pts + [dict(pts[0])])
    with pytest.raises(MeasureError):
        vco.summarise_msb(pts + [p for p in plan() if p["band"] == 14])
    bad = [dict(p) for p in pts]
    bad[0]["freq_hz"] = float("nan")
    with pytest.raises(MeasureError):
        vco.summarise_msb(bad)


# ---- the bench's two entry points, with the simulations replaced by the synthetic plan ----

def _fake_runs(monkeypatch, tmp_path, argv, ramp_stress=1.3, div_stress=1.4):
    table = {(p["band"], p["vtune"]): p for p in plan()}
    table[(20, vco.KVCO_MID)]["stress_v"] = 1.55          # the points' worst: band 20 at 0.85 V
    monkeypatch.setattr(vco, "simulate_point", lambda b, v, *a: dict(table[(b, v)]))
    # a power-up run whose frequency settles at band 15's 0.85 V point (F0 + 15 STEP + KVCO 0.45) by 0.2 us
    f_up = F0 + 15 * STEP + KVCO * 0.45
    t, vd = _chirp(f_final=f_up, df0=20e6, tau=30e-9, span=300e-9, h=10e-12)
    monkeypatch.setattr(vco, "run_powerup", lambda *a: (t, vd, {"ib_end_a": 99e-6, "stress_v": 1.2, "amp_end_v": 0.648,
                                                             "stress_dev": "xdut.xa gs"}))
    monkeypatch.setattr(vco, "simulate_ramp", lambda *a: {
        "stress_v": ramp_stress, "stress_dev": "xdut.xmp1 gs", "amp_v": 0.64, "f_end_hz": 2.6e9, "ib_end_a": 98e-6,
        "band": vco.RAMP_BAND, "vtune": vco.RAMP_VTUNE})
    monkeypatch.setattr(vco, "simulate_dividers", lambda h, n, w, ic: {
        "band": 31, "vtune": 0.4, "amp_v": 0.63, "freq_hz": 2.6e9, "stress_div_v": div_stress,
        "stress_div_dev": "xqdiv.x401 gs", "stress_div_all_v": 1.91, "stress_div_all_dev": "xqdiv.x298 gs",
        "stress_vco_v": 1.45, "stress_vco_dev": "xdut.xmp2 gs", "ic": ic})
    for k, v in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                 "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(k, v)
    monkeypatch.setattr(sys, "argv", ["vco.py"] + argv)


def test_main_whole_plan(monkeypatch, tmp_path, capsys):
    _fake_runs(monkeypatch, tmp_path, [])
    assert vco.main() == 0
    out = capsys.readouterr().out
    assert "overlap_pct = 125" in out and "powerup_ib_vco_ua = 99" in out
    # |df| = 20 MHz exp(-t / 30 ns) falls below 1/8 of the 10 MHz spacing at 30 ns ln 16 = 83.2 ns
    up = float(out.split("powerup_us = ")[1].split()[0])
    assert 0.0832 <= up <= 0.0832 + 0.008
    assert "ib_vco_min_ua = 100" in out and "swing_side_min_v = 0.6" in out
    assert "ramp_stress_v = 1.3\n" in out and "ramp_amp_v = 0.64\n" in out and "ramp_band = 31\n" in out
    assert "ramp_vtune_v = 0.4\n" in out and "stress_div_v = 1.4\n" in out and "stress_div_all_v = 1.91\n" in out
    # the dividers' worst device over all (1.91 V) is not counted: stress_v is the points' worst
    assert "\nstress_v = 1.55\n" in out and "points_stress_v = 1.55\n" in out and "stress_band = 20\n" in out
    assert "settle_amp_max_mv = 0.5\n" in out
    assert (tmp_path / "vco_bands.csv").read_text().count("\n") == 1 + 3 * vco.NBANDS


def test_main_stress_over_runs(monkeypatch, tmp_path, capsys):
    """stress_v is the largest of the points', the power-up's, the ramp's and the dividers' tank devices."""
    _fake_runs(monkeypatch, tmp_path, [], ramp_stress=1.92, div_stress=1.4)
    assert vco.main() == 0
    out = capsys.readouterr().out
    assert "\nstress_v = 1.92\n" in out and "points_stress_v = 1.55\n" in out and "(ramp run)" in out
    assert "stress_band = 31\n" in out and "stress_vtune_v = 0.4\n" in out
    assert "ramp_at_worst = 0\n" in out and "# ramp_at_worst 0: the points' worst stress is at band 20 vtune 0.85" in out
    _fake_runs(monkeypatch, tmp_path, [], ramp_stress=1.2, div_stress=1.93)
    assert vco.main() == 0
    out = capsys.readouterr().out
    assert "\nstress_v = 1.93\n" in out and "(dividers run)" in out and "xqdiv.x401 gs" in out


def test_main_msb(monkeypatch, tmp_path, capsys):
    _fake_runs(monkeypatch, tmp_path, ["--msb"])
    assert vco.main() == 0
    out = capsys.readouterr().out
    assert "msb_overlap_pct = 125" in out and "ib_vco_max_ua = 100" in out and "swing_side_max_v = 0.7" in out


def test_main_failed_point_fails(monkeypatch, tmp_path):
    _fake_runs(monkeypatch, tmp_path, ["--msb"])
    def broken(b, v, *a):
        raise RuntimeError("ngspice failed")
    monkeypatch.setattr(vco, "simulate_point", broken)
    assert vco.main() == 1
    monkeypatch.setattr(sys, "argv", ["vco.py", "--bands"])
    assert vco.main() == 2


# ---- settled points: the quiet nets, their presets and the settle run's reading ----

def _settle_wave(t):
    """Settle-run waveforms over 79..90 ns: a still net at 0.7 V with 2 mV peak-to-peak of ripple, one
    with 20 mV, one drifting 0.8 mV/ns (8 mV over the last 10 ns: quiet) and one 1.2 mV/ns (12 mV: not)."""
    ripple = np.sin(2 * np.pi * 5e9 * t)
    return {"quiet": 0.7 + 1e-3 * ripple, "loud": 0.9 + 10e-3 * ripple,
            "slow": 0.3 + 0.8e6 * (t - 90e-9), "fast": 0.3 + 1.2e6 * (t - 90e-9)}


def test_quiet_nets_known_answer():
    t = np.linspace(79e-9, 90e-9, 2201)
    ic, loud = vco.quiet_ic(t, _settle_wave(t))
    assert sorted(ic) == ["quiet", "slow"] and loud == ["fast", "loud"]
    assert ic["quiet"] == pytest.approx(0.7, abs=0.05e-3)
    # the mean over the last 5 ns: 2.5 ns before the end (0.3 - 2 mV); over 10 ns it would read 0.3 - 4 mV
    assert ic["slow"] == pytest.approx(0.3 - 0.8e6 * 2.5e-9, abs=0.05e-3)


def test_quiet_nets_short_run_or_garbled_fail():
    t = np.linspace(85e-9, 90e-9, 1001)                 # only 5 ns written: the 10 ns test cannot run
    with pytest.raises(MeasureError):
        vco.quiet_ic(t, _settle_wave(t))
    t = np.linspace(79e-9, 90e-9, 2201)
    w = _settle_wave(t)
    w["quiet"][-3] = np.nan
    with pytest.raises(MeasureError):
        vco.quiet_ic(t, w)
    with pytest.raises(MeasureError):
        vco.quiet_ic(t, {"short": np.zeros(10)})
    with pytest.raises(MeasureError):
        vco.quiet_ic(t, {})


def _write_pairs(path, t, columns):
    np.savetxt(path, np.column_stack([x for c in columns for x in (t, c)]))


def test_settle_file_round_trip_and_bad_files(tmp_path):
    t = np.linspace(79e-9, 90e-9, 551)
    w = _settle_wave(t)
    names = ["xdut.quiet", "xdut.loud", "xdut.slow"]
    good = tmp_path / "good.txt"
    _write_pairs(good, t, [w["quiet"], w["loud"], w["slow"]])
    tt, volts = vco.read_nodes(good, names)
    ic, loud = vco.quiet_ic(tt, volts)
    assert sorted(ic) == ["xdut.quiet", "xdut.slow"] and loud == ["xdut.loud"]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("e-08", "e-O8", 1))
    missing_col = tmp_path / "missing.txt"
    _write_pairs(missing_col, t, [w["quiet"], w["loud"]])
    skewed = tmp_path / "skewed.txt"                    # one vector on another time base
    np.savetxt(skewed, np.column_stack([t, w["quiet"], t, w["loud"], t + 1e-12, w["slow"]]))
    short = tmp_path / "short.txt"
    _write_pairs(short, t[:50], [w["quiet"][:50], w["loud"][:50], w["slow"][:50]])
    for path in (garbled, missing_col, skewed, short, tmp_path / "absent.txt"):
        with pytest.raises(MeasureError):
            vco.read_nodes(path, names)


def test_ic_lines():
    text = vco.ic_lines({"vbt": 0.7042414, "xsub.n1": -0.25, "vvb": 0.3}, "xvco")
    assert text.splitlines() == [".ic v(xvco.vbt)=0.704241", ".ic v(xvco.vvb)=0.300000",
                                 ".ic v(xvco.xsub.n1)=-0.250000"]
    assert vco.ic_lines({"vbt": np.float64(1.1)}, "xtop.xvco") == ".ic v(xtop.xvco.vbt)=1.100000"
    for ic, prefix in (({"vbt": float("nan")}, "xvco"), ({"vbt": None}, "xvco"), ({"vbt": "0.7"}, "xvco"),
                       ({"": 0.7}, "xvco"), ({"v bt": 0.7}, "xvco"), ({"vbt": 0.7}, ""), ({"vbt": 0.7}, "x(1)")):
        with pytest.raises(ValueError):
            vco.ic_lines(ic, prefix)
    assert vco.ic_lines({}, "xvco") == ""


def test_settle_point_reads_its_run(monkeypatch, tmp_path):
    """settle_point on the project's cell with ngspice replaced by a file of known waveforms: the quiet
    inner nets preset at their means, the tank's amplitude read, a run with no quiet net fails."""
    netlist = pathlib.Path(vco.ROOT) / "ip" / "vco.sp"
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    names = vco.settle_nets(netlist.read_text(), 31)
    t = np.arange(79e-9, 90e-9 + 1e-15, 20e-12)
    tank = 0.65 * np.sin(2 * np.pi * 2.6e9 * t)

    def fake_run(loud_everywhere):
        def run(deck, log, data, timeout):
            cols = []
            for n in names:
                if n in ("outp", "lp"):
                    cols.append(tank)
                elif n in ("outn", "ln"):
                    cols.append(-tank)
                elif n == "xdut.vbt" or not loud_everywhere:
                    cols.append(np.full_like(t, 0.7042) + (0.05 * tank if n == "xdut.vgp" else 0.0))
                else:
                    cols.append(0.5 + 0.1 * tank)
            _write_pairs(data[0], t, cols)
            log.write_text("")
        return run

    monkeypatch.setattr(vco, "_run", fake_run(False))
    s = vco.settle_point(31, 0.4, header, netlist, tmp_path)
    assert s["ic"]["vbt"] == pytest.approx(0.7042) and "vgp" in s["loud"] and "vgp" not in s["ic"]
    assert len(s["ic"]) + len(s["loud"]) == len(vco.inner_nets(netlist.read_text())) - len(vco.fast_driven(netlist.read_text()))
    assert "fastb" not in s["ic"] and "fastb" not in s["loud"]   # driven from fast: never preset
    assert s["amp_side_v"] == pytest.approx(0.65, rel=2e-3)
    monkeypatch.setattr(vco, "_run", fake_run(True))
    assert list(vco.settle_point(31, 0.4, header, netlist, tmp_path)["ic"]) == ["vbt"]
    names = [n for n in names if n != "xdut.vbt"] + ["xdut.vbt"]     # the file's columns in another order
    monkeypatch.setattr(vco, "_run", fake_run(True))
    s = vco.settle_point(31, 0.4, header, netlist, tmp_path)         # read by position: vbt's column is loud now
    assert "vbt" not in s["ic"] and len(s["ic"]) == 1
    # a still tank (no oscillation in the settle run) fails
    tank = np.zeros_like(t)
    monkeypatch.setattr(vco, "_run", fake_run(False))
    with pytest.raises(MeasureError):
        vco.settle_point(31, 0.4, header, netlist, tmp_path)


def test_amplitude_known_sine():
    # 2.6 GHz sampled every 20 ps (about 19 samples a cycle): peaks refined between samples
    t = np.arange(0, 5e-9, 20e-12)
    v = 0.1 + 0.65 * np.sin(2 * np.pi * 2.6e9 * t + 0.3)
    assert vco.side_amplitude(t, v) == pytest.approx(0.65, rel=5e-4)
    assert vco.tank_amplitude(t, v, 0.2 - 0.5 * (v - 0.1)) == pytest.approx((0.65 + 0.325) / 2, rel=5e-4)
    for bad in (np.full(4, 0.1), np.array([0.0, 1.0, np.nan, 1.0, 0.0, 1.0])):
        with pytest.raises(MeasureError):
            vco.side_amplitude(np.arange(bad.size) * 1e-12, bad)


# ---- the swing rows' picks, the ramp's and the dividers' readers ----

@pytest.mark.parametrize("order", [1, -1])
def test_swing_band_and_vtune_in_both_orders(order):
    pts = plan()
    pts[11]["swing_se_v"] = 0.45       # band 5 at vtune 1.3 V: smallest peak of one side
    pts[70]["swing_se_v"] = 0.47       # band 6 at 0.85 V: next smallest
    pts[12]["swing_se_max_v"] = 0.95   # band 6 at vtune 0.4 V: largest
    pts[95]["swing_se_max_v"] = 0.93   # band 31 at 0.85 V: next largest
    s = vco.swing_figures(pts[::order])
    assert (s["swing_side_min_v"], s["swing_side_min_band"], s["swing_side_min_vtune_v"]) == (0.45, 5, 1.3)
    assert (s["swing_side_max_v"], s["swing_side_max_band"], s["swing_side_max_vtune_v"]) == (0.95, 6, 0.4)
    s = vco.summarise(pts[::order])
    assert s["swing_side_min_band"] == 5 and s["swing_side_max_vtune_v"] == pytest.approx(0.4)


def test_swing_and_settle_missing_or_garbled_fail():
    for key in ("swing_se_v", "swing_se_max_v", "settle_amp_change_v", "n_ic"):
        for bad in (None, float("nan"), "x"):
            pts = plan()
            pts[3][key] = bad
            with pytest.raises(MeasureError):
                vco.summarise(pts)
        pts = plan()
        del pts[3][key]
        with pytest.raises(MeasureError):
            vco.summarise(pts)
    with pytest.raises(MeasureError):
        vco.swing_figures([])


@pytest.mark.parametrize("order", [1, -1])
def test_settle_amp_largest_change_in_both_orders(order):
    pts = plan()
    pts[20]["settle_amp_change_v"] = -3.2e-3      # band 10 at 0.4 V: the largest change, downward
    pts[21]["settle_amp_change_v"] = 2.9e-3
    pts[5]["n_ic"] = 6
    s = vco.summarise(pts[::order])
    assert s["settle_amp_max_mv"] == pytest.approx(3.2) and s["settle_amp_band"] == 10
    assert s["settle_amp_vtune_v"] == pytest.approx(0.4) and (s["n_ic_min"], s["n_ic_max"]) == (6, 8)


def _ramp_case(tmp_path, t0=vco.T_RAMP_END - vco.RAMP_WINDOW, t1=vco.T_RAMP_END):
    devs = [("xdut.xa", "mos", {"d": "d", "g": "g", "s": "s", "b": "s"}),
            ("xdut.xv", "var", {"g": "vt", "w": "w"})]
    pairs = vco.stress_pairs(devs)                    # (d, g) (d, s) (g, s) (vt, w)
    log = "".join(f"stress_pair {k} {v}\n" for k, v in enumerate((1.61, 0.4, 1.2, 1.72)))
    t = np.arange(t0, t1 + 1e-15, 5e-12)
    vp = 0.62 * np.sin(2 * np.pi * 2.6e9 * t)
    data = tmp_path / "ramp.txt"
    np.savetxt(data, np.column_stack([t, vp, t, -vp, t, np.full_like(t, -4e-3), t, np.full_like(t, 0.7),
                                      t, np.full_like(t, 98e-6)]))
    return log, data, devs, pairs


def test_ramp_figures_known_answer(tmp_path):
    log, data, devs, pairs = _ramp_case(tmp_path)
    r = vco.ramp_figures(log, data, devs, pairs, 31, 0.4)
    assert r["stress_v"] == pytest.approx(1.72) and r["stress_dev"] == "xdut.xv gw"
    assert r["amp_v"] == pytest.approx(0.62, rel=1e-3) and r["f_end_hz"] == pytest.approx(2.6e9, rel=1e-4)
    assert r["ib_end_a"] == pytest.approx(98e-6) and (r["band"], r["vtune"]) == (31, 0.4)
    # the varactor's figure lower: the MOSFET's gate-drain is worst
    r = vco.ramp_figures(log.replace("stress_pair 3 1.72", "stress_pair 3 1.5"), data, devs, pairs, 31, 0.4)
    assert (r["stress_v"], r["stress_dev"]) == (1.61, "xdut.xa gd")


def test_ramp_figures_missing_or_garbled_fail(tmp_path):
    log, data, devs, pairs = _ramp_case(tmp_path)
    for bad in (log.replace("stress_pair 2 1.2\n", ""), log.replace("1.72", "1,72"), ""):
        with pytest.raises(MeasureError):
            vco.ramp_figures(bad, data, devs, pairs, 31, 0.4)
    # a tail that is not the run's last 10 ns: too short, or written from the start of the run
    _, early, _, _ = _ramp_case(tmp_path, t0=vco.T_RAMP_END - 5e-9)
    with pytest.raises(MeasureError):
        vco.ramp_figures(log, early, devs, pairs, 31, 0.4)
    _, whole, _, _ = _ramp_case(tmp_path, t0=vco.T_RAMP_END - 40e-9)
    with pytest.raises(MeasureError):
        vco.ramp_figures(log, whole, devs, pairs, 31, 0.4)
    data.write_text("1 2 3\n")
    with pytest.raises(MeasureError):
        vco.ramp_figures(log, data, devs, pairs, 31, 0.4)


DIV_NETLIST = """* made-up dividers for the tests: each AC-couples the tank through a kit MIM
.subckt presc vdd vss ckp ckn vb mc pck
XCCP ckp ckpa sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCN ckn ckna sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XMB1 bon ckpa bcs vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMB2 bop ckna bcs vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XCX bon bx sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XMX bx bx vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMO pck bon vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ends presc
.subckt qdiv vdd vss ckp ckn vb """ + " ".join(f"c{k}" for k in range(48)) + """ i ib q qb
X1 ckp ckpi sky130_fd_pr__cap_mim_m3_1 l=6 w=6
Cw1 ckn mt 1.3e-16
X2 msn ckpi mt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
X3 mhd mt mt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X4 i mn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
.ends qdiv
"""


def test_tank_devices_of_the_dividers():
    devs = vco.divider_devices(DIV_NETLIST)
    assert {d[0] for d in devs} == {"xpresc.xmb1", "xpresc.xmb2", "xpresc.xmx", "xpresc.xmo",
                                    "xqdiv.x2", "xqdiv.x3", "xqdiv.x4"}
    on = vco.tank_devices(DIV_NETLIST, devs)
    # gates on the MIM-coupled copies of the tank only: not through another MIM (xmx), nor a wire's C (x3)
    assert sorted(d[0] for d in on) == ["xpresc.xmb1", "xpresc.xmb2", "xqdiv.x2"]
    assert {p: term for p, _, term in devs}["xqdiv.x4"]["d"] == "ph_i"          # qdiv's i as the run names it, apart from the vco's ib
    with pytest.raises(MeasureError):
        vco.divider_devices(DIV_NETLIST.replace(".subckt qdiv", ".subckt qdix"))
    with pytest.raises(MeasureError):
        vco.tank_devices(DIV_NETLIST, [d for d in devs if d[0] in ("xpresc.xmo", "xqdiv.x4")])


@pytest.mark.parametrize("order", [1, -1])
def test_dividers_figures_known_answer_in_both_orders(order):
    devs = vco.divider_devices(DIV_NETLIST) + [("xdut.xmp1", "mos", {"d": "lp", "g": "ln", "s": "xdut.vs", "b": "xdut.vs"})]
    on = vco.tank_devices(DIV_NETLIST, devs)
    pm = {p: 0.5 for p in vco.stress_pairs(devs)}
    pm[("xpresc.bcs", "xpresc.ckpa")] = 1.61          # xmb1 gate-source: a tank device
    pm[("xqdiv.ckpi", "xqdiv.msn")] = 1.63            # x2 gate-drain: the tank devices' worst
    pm[("vdv", "xpresc.bon")] = 1.9                   # xmo gate-source: off the tank, only in the _all figure
    pm[("ln", "lp")] = 1.7                            # the oscillator's own pair
    t = np.arange(0, 6e-9, 2.5e-12)
    vp = 0.63 * np.sin(2 * np.pi * 2.6e9 * t)
    d = vco.dividers_figures(devs[::order], on[::order], pm, t, vp, -vp, 31, 0.4)
    assert (d["stress_div_v"], d["stress_div_dev"]) == (1.63, "xqdiv.x2 gd")
    assert (d["stress_div_all_v"], d["stress_div_all_dev"]) == (1.9, "xpresc.xmo gs")
    assert (d["stress_vco_v"], d["stress_vco_dev"]) == (1.7, "xdut.xmp1 gd")
    assert d["amp_v"] == pytest.approx(0.63, rel=1e-3) and d["freq_hz"] == pytest.approx(2.6e9, rel=1e-3)
    del pm[("xqdiv.ckpi", "xqdiv.msn")]
    with pytest.raises(MeasureError):
        vco.dividers_figures(devs, on, pm, t, vp, -vp, 31, 0.4)


def test_ramp_at_worst_and_worst_of_runs_in_both_orders():
    pts = plan()
    pts[62]["stress_v"] = 1.9                          # band 31 at 0.4 V
    pts[63]["stress_v"] = 1.8
    for order in (1, -1):
        assert vco.ramp_at_worst(pts[::order])[0] == 1.0
    pts[63]["stress_v"] = 1.95                         # band 31 at 1.3 V now
    at, p = vco.ramp_at_worst(pts)
    assert at == 0.0 and (p["band"], p["vtune"]) == (31, 1.3)
    up = {"stress_v": 1.2, "band": 15, "vtune": 0.85, "stress_dev": "xdut.xa gs"}
    ramp = {"stress_v": 1.97, "band": 31, "vtune": 0.4, "stress_dev": "xdut.xmp1 gs"}
    div = {"stress_div_v": 1.96, "band": 31, "vtune": 0.4, "stress_div_dev": "xqdiv.x2 gd",
           "stress_vco_v": 1.5, "stress_vco_dev": "xdut.xmp2 gs"}
    assert vco.worst_of_runs(pts, up, ramp, div)[3:] == ("xdut.xmp1 gs", "ramp run")
    assert vco.worst_of_runs(pts[::-1], up, dict(ramp, stress_v=1.0), div)[3:] == ("xqdiv.x2 gd", "dividers run")
    assert vco.worst_of_runs(pts, up, dict(ramp, stress_v=1.0), dict(div, stress_div_v=1.0))[:3] == (1.95, 31, 1.3)
    with pytest.raises(MeasureError):
        vco.worst_of_runs(pts, up, dict(ramp, stress_v=float("nan")), div)


NESTED = """* a made-up cell with a nested inner net
.subckt buf a y vdd vss
XN1 n1 a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XP1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XN2 y n1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends buf
.subckt vco vdd vss lp ln
XB lp mid vdd vss buf
Cw mid 0 2f
R1 mid ln 1k
.ends vco
"""


def test_inner_nets_nested_and_bad():
    assert vco.inner_nets(NESTED) == ["mid", "xb.n1"]
    devs = vco.thin_devices(NESTED, "vco", ["vdd", "vss", "tp", "tn"])
    assert dict((p, term) for p, _, term in devs)["xdut.xb.xn1"]["d"] == "xdut.xb.n1"
    with pytest.raises(MeasureError):
        vco.inner_nets(NESTED.replace("R1 mid ln 1k", "Q1 mid ln vss npn"))    # a kind not read here
    with pytest.raises(MeasureError):
        vco.inner_nets(NESTED.replace(".subckt vco", ".subckt vcx"))
