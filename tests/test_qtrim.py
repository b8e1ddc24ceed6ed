"""Tests of the qtrim bench's measurements, fit, decks and engine wrapper (benches/qtrim_*.py):
known answers tight enough to catch a factor of two, a swapped edge or a sign; unequal values in
both orders where a worst is picked; garbled or missing input fails."""
import json
import math
import re
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import qtrim_decks as decks  # noqa: E402
import qtrim_meas as meas    # noqa: E402
import qtrim                  # noqa: E402  (imported here, at collection, while benches/ is on the path)
import qtrim_engine           # noqa: E402

FIN = 2.5e9
TN = 2 / FIN
DT = 1e-12


def square(rise_deg, duty_pct, t_end=4 * TN, tr=40e-12, vdd=1.8):
    """A trapezoid clock of period TN: 50 % crossings at rise_deg and duty_pct later; 1 ps points."""
    t, v = [], []
    n = int(round(t_end / DT))
    r = rise_deg / 360 * TN
    f = r + duty_pct / 100 * TN
    for k in range(n + 1):
        x = k * DT
        ph = x % TN
        best = None
        for shift in (-TN, 0.0, TN):
            for edge, up in ((r + shift, True), (f + shift, False)):
                if abs(ph - edge) < tr / 2:
                    frac = (ph - edge) / tr + 0.5
                    best = vdd * (frac if up else 1 - frac)
        if best is None:
            rr, ff = r % TN, f % TN
            high = (rr <= ph < ff) if rr < ff else (ph >= rr or ph < ff)
            best = vdd if high else 0.0
        t.append(x)
        v.append(best)
    return t, v


def four(rise, duty):
    w = {}
    for p in meas.PHASES:
        t, v = square(rise[p], duty[p])
        w["t"], w[p] = t, v
    return w


NOM = {"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0}
HALF = {p: 50.0 for p in meas.PHASES}


# ---- edges, spacings, duty ----

def test_crossings_linear_known_answer():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 0.0, 1.0]
    assert meas.crossings(t, v, 0.25, True) == pytest.approx([0.25, 2.25])
    assert meas.crossings(t, v, 0.25, False) == pytest.approx([1.75])


def test_crossings_garbled():
    with pytest.raises(ValueError):
        meas.crossings([0.0, 1.0], [0.0], 0.5, True)
    with pytest.raises(ValueError):
        meas.crossings([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], 0.5, True)


def test_phase_state_known_spacings_and_duty():
    rise = {"i": 10.0, "q": 102.0, "ib": 190.0, "qb": 280.0}          # Q 2 deg late
    duty = {"i": 52.0, "ib": 50.0, "q": 49.0, "qb": 50.0}
    s = meas.phase_state(four(rise, duty), 0.9, 0.0, 4 * TN, FIN)
    assert s["spacing"] == pytest.approx([92.0, 88.0, 90.0, 90.0], abs=0.01)
    assert s["quad_err"] == pytest.approx(2.0, abs=0.01)
    assert s["duty"]["i"] == pytest.approx(52.0, abs=0.01)
    assert s["duty"]["q"] == pytest.approx(49.0, abs=0.01)
    assert s["duty_err"] == pytest.approx(2.0, abs=0.01)
    assert s["rise"]["i"] == pytest.approx(10.0, abs=0.01)


def test_phase_state_sign_of_a_late_edge():
    early = dict(NOM, q=88.0)
    s = meas.phase_state(four(early, HALF), 0.9, 0.0, 4 * TN, FIN)
    assert s["spacing"][0] == pytest.approx(88.0, abs=0.01)     # I->Q short, not long
    assert s["spacing"][1] == pytest.approx(92.0, abs=0.01)


def test_phase_state_wrap_at_360():
    rise = {"i": 359.0, "q": 89.0, "ib": 179.0, "qb": 269.0}
    s = meas.phase_state(four(rise, HALF), 0.9, 0.0, 4 * TN, FIN)
    assert s["rise"]["i"] == pytest.approx(359.0, abs=0.02)
    assert s["quad_err"] == pytest.approx(0.0, abs=0.02)


def test_phase_state_wrong_ratio_fails():
    w = four(NOM, HALF)
    with pytest.raises(ValueError):
        meas.phase_state(w, 0.9, 0.0, 4 * TN, FIN * 1.5)


def test_phase_state_flat_fails():
    w = four(NOM, HALF)
    w["qb"] = [0.0] * len(w["t"])
    with pytest.raises(ValueError):
        meas.phase_state(w, 0.9, 0.0, 4 * TN, FIN)


def test_worst_spacing_both_orders():
    assert meas.worst_spacing([91.0, 87.0, 90.0, 92.0]) == pytest.approx(3.0)
    assert meas.worst_spacing([92.0, 90.0, 87.0, 91.0]) == pytest.approx(3.0)
    assert meas.worst_spacing([93.5, 90.0, 89.0, 87.5]) == pytest.approx(3.5)
    assert meas.worst_spacing([87.5, 89.0, 90.0, 93.5]) == pytest.approx(3.5)
    with pytest.raises(ValueError):
        meas.worst_spacing([90.0, 90.0, 90.0])


def test_spacings_order_is_i_q_ib_qb():
    rise = {"i": 0.0, "q": 95.0, "ib": 180.0, "qb": 270.0}
    assert meas.spacings(rise) == pytest.approx([95.0, 85.0, 90.0, 90.0])


def test_worst_duty_both_orders():
    assert meas.worst_duty({"i": 51.0, "ib": 47.5, "q": 50.0, "qb": 50.2}) == pytest.approx(2.5)
    assert meas.worst_duty({"i": 47.5, "ib": 51.0, "q": 50.2, "qb": 50.0}) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        meas.worst_duty({"i": 50.0, "ib": 50.0, "q": 50.0})


def test_read_wrdata(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text(" 0.0 1 2\n 1e-12 3 4\n")
    d = meas.read_wrdata(f, ["a", "b"])
    assert d["t"] == [0.0, 1e-12] and d["b"] == [2.0, 4.0]
    f.write_text(" 0.0 1 2\n 1e-12 3\n")
    with pytest.raises(ValueError):
        meas.read_wrdata(f, ["a", "b"])
    f.write_text(" 0.0 1 2\n 1e-12 x 4\n")
    with pytest.raises(ValueError):
        meas.read_wrdata(f, ["a", "b"])
    f.write_text(" 0.0 1 2\n 1e-12 nan 4\n")
    with pytest.raises(ValueError):
        meas.read_wrdata(f, ["a", "b"])
    f.write_text("")
    with pytest.raises(ValueError):
        meas.read_wrdata(f, ["a", "b"])
    with pytest.raises(OSError):
        meas.read_wrdata(tmp_path / "none.txt", ["a", "b"])


def test_parse_figures():
    assert meas.parse_figures("x_deg = 1.5\n* c = 2\nnoise\n") == {"x_deg": 1.5}
    with pytest.raises(ValueError):
        meas.parse_figures("x_deg = abc\n")


# ---- the fit ----

def test_interp_known_answer_and_garbled():
    assert meas.interp([0, 10, 20], [0.0, 5.0, 20.0], 15) == pytest.approx(12.5)
    assert meas.interp([0, 10, 20], [0.0, 5.0, 20.0], 25) == pytest.approx(27.5)   # end segment
    with pytest.raises(ValueError):
        meas.interp([0, 20, 10], [0.0, 5.0, 20.0], 5)
    with pytest.raises(ValueError):
        meas.interp([0], [0.0], 0)


def linear_fit(e0=0.0, d0=0.0, dly=0.25, dty=0.3, edge=-0.5, nominal=0.0):
    dc, tc = [0, 16, 32, 48, 63], [0, 8, 16, 24, 32, 40, 48, 56, 63]
    return meas.PhaseFit(nominal + e0, 50 + d0, dc, [nominal + e0 + dly * (c - 32) for c in dc], [50 + d0] * 5,
                         tc, [nominal + e0 + edge * (c - 32) for c in tc], [50 + d0 + dty * (c - 32) for c in tc])


def test_phasefit_terms_add_and_are_zero_at_32():
    f = linear_fit(e0=1.0, d0=-2.0)
    assert f.rise(32, 32) == pytest.approx(1.0)
    assert f.rise(36, 32) == pytest.approx(2.0)          # 4 codes x 0.25 deg
    assert f.rise(32, 36) == pytest.approx(-1.0)         # duty code's edge: 4 x -0.5
    assert f.duty(32, 42) == pytest.approx(51.0)         # 48 % + 10 x 0.3
    g = meas.PhaseFit.from_dict(json.loads(json.dumps(f.as_dict())))
    assert g.rise(40, 20) == pytest.approx(f.rise(40, 20))
    with pytest.raises(ValueError):
        meas.PhaseFit(0, 50, [0, 16, 48, 63], [0] * 4, [50] * 4, [0, 32, 63], [0] * 3, [50] * 3)


def fits_with(e0, d0):
    return {p: linear_fit(e0=e0.get(p, 0.0), d0=d0.get(p, 0.0), nominal=NOM[p]) for p in meas.PHASES}


STATES = ((0, 0), (0, 1), (1, 0), (1, 1))
THR0 = {s: {st: (0.0, 1) for st in STATES} for s in range(8)}


def four_states(t00, t01, t10, t11, sense=1):
    return {(0, 0): (t00, sense), (0, 1): (t01, sense), (1, 0): (t10, sense), (1, 1): (t11, sense)}


def test_reading_of_s1_case():
    e = {"i": 0.0, "q": 0.0, "ib": 5.0, "qb": 0.0}        # Ib alone 5 deg late
    d = {p: 0.0 for p in meas.PHASES}
    assert meas.reading_of(e, d, 1) == pytest.approx(5.0)   # sel 1: Ib against Q, Qb
    assert meas.reading_of(e, d, 0) == pytest.approx(0.0)
    assert meas.reading_of(e, d, 2) == pytest.approx(-2.5)  # Q against I, Ib
    d["i"] = 1.0                                             # 1 % of duty on I reads 1.8 deg on sel 0
    assert meas.reading_of({p: 0.0 for p in meas.PHASES}, d, 0) == pytest.approx(1.8)
    assert meas.reading_of(e, d, 4) == pytest.approx(1.0)


def test_fitted_dec_threshold_and_sense():
    # Ib 1 deg late reads 1.0 on sel 1; each state its own threshold, rot included
    m = meas.Fitted(fits_with({"ib": 1.0}, {}), {**THR0, 1: four_states(0.5, 1.5, 0.7, 1.2)})
    codes = {f"{k}_{p}": 32 for k in ("dly", "dty") for p in meas.PHASES}
    assert m.reading(codes, 1) == pytest.approx(1.0)
    assert [m.dec(codes, 1, c, r) for c, r in STATES] == [1, 0, 1, 0]
    m2 = meas.Fitted(fits_with({"ib": 1.0}, {}), {**THR0, 1: four_states(0.5, 1.5, 0.7, 1.2, sense=-1)})
    assert [m2.dec(codes, 1, c, r) for c, r in STATES] == [0, 1, 0, 1]
    m3 = meas.Fitted(fits_with({}, {}), THR0, {"dly_ib": 8})      # hidden: 8 codes = 2 deg late
    e, _ = m3.state(codes)
    assert e["ib"] == pytest.approx(2.0) and e["i"] == pytest.approx(0.0)
    assert m3.physical({"dly_ib": 60})["dly_ib"] == 63
    with pytest.raises(ValueError):
        m.dec(codes, 1, 0, 2)
    with pytest.raises(ValueError):
        m.dec(codes, 8, 0, 0)


def test_fitted_takes_the_engine_json_keys():
    thr = {s: four_states(0.1 * s, 0.2, -0.3, 0.4) for s in range(8)}
    js = json.loads(json.dumps(meas.thr_json(thr)))
    assert js["3"]["01"] == [0.2, 1] and js["3"]["10"] == [-0.3, 1] and js["5"]["00"] == [pytest.approx(0.5), 1]
    back = meas.normalise_thr(js)
    assert back[3][(1, 0)] == (-0.3, 1) and back[3][(0, 1)] == (0.2, 1)
    fits = fits_with({"q": 0.25}, {})
    codes = {f"{k}_{p}": 32 for k in ("dly", "dty") for p in meas.PHASES}
    a, b = meas.Fitted(fits, thr), meas.Fitted(fits, js)
    for s in range(8):
        for c, r in STATES:
            assert a.dec(codes, s, c, r) == b.dec(codes, s, c, r)
    # sel 2 reads +0.25 deg: above 0.2 in state 01, below 0.4 in 11
    assert b.dec(codes, 2, 0, 1) == 1 and b.dec(codes, 2, 1, 1) == 0


def test_missing_or_garbled_state_raises():
    for bad in ({**THR0, 2: {k: v for k, v in THR0[2].items() if k != (1, 1)}},     # state 11 missing
                {k: v for k, v in THR0.items() if k != 7},                           # sel 7 missing
                {**THR0, 0: {**THR0[0], (0, 2): (0.0, 1)}},                          # no such state
                {**THR0, 0: {**THR0[0], (0, 1): (0.0, 0)}},                          # sense 0
                {**THR0, 0: {**THR0[0], (0, 1): (float("nan"), 1)}}):
        with pytest.raises(ValueError):
            meas.normalise_thr(bad)
    codes = {f"{k}_{p}": 32 for k in ("dly", "dty") for p in meas.PHASES}
    m = meas.Fitted(fits_with({}, {}), {**THR0, 2: {k: v for k, v in THR0[2].items() if k != (1, 1)}})
    assert m.dec(codes, 2, 1, 0) == 0
    with pytest.raises(ValueError):                        # the missing state: never another in its place
        m.dec(codes, 2, 1, 1)
    with pytest.raises(ValueError):
        meas.Fitted(fits_with({}, {}), {k: v for k, v in THR0.items() if k != 7}).dec(codes, 7, 0, 0)
    for bad in ({**THR0, 0: {**THR0[0], (0, 2): (0.0, 1)}}, {**THR0, 0: {**THR0[0], (0, 1): (0.0, 0)}}):
        with pytest.raises(ValueError):
            meas.Fitted(fits_with({}, {}), bad)
    js = meas.thr_json(THR0)
    for key in ("0x", "2", "001"):
        g = json.loads(json.dumps(js))
        g["4"][key] = g["4"].pop("10")
        with pytest.raises(ValueError):
            meas.normalise_thr(g)


def test_combined_null_is_the_mean_of_four():
    thr = {**THR0, 3: four_states(1.0, 2.0, 3.0, 6.0)}
    assert meas.combined_null(thr, 3) == pytest.approx(3.0)
    thr = {**THR0, 3: four_states(6.0, 3.0, 2.0, 1.0)}
    assert meas.combined_null(thr, 3) == pytest.approx(3.0)
    with pytest.raises(KeyError):
        meas.combined_null({3: {(0, 0): (1.0, 1)}}, 3)


def test_monitor_thresholds_known_answer():
    # sel 0, four states: +20 mV/deg in chop 0, -20 mV/deg in chop 1 (the routes swap); each its
    # own null; the two passes read at different places in each state
    g = {(0, 0): 0.020, (0, 1): 0.025, (1, 0): -0.020, (1, 1): -0.015}
    null = {(0, 0): -0.2, (0, 1): 0.3, (1, 0): -0.1, (1, 1): 0.6}
    ra = {(0, c, r): 0.1 + 0.05 * k for k, (c, r) in enumerate(STATES)}
    rb = {(0, c, r): 2.1 - 0.05 * k for k, (c, r) in enumerate(STATES)}
    ma = {k: g[k[1:]] * (ra[k] - null[k[1:]]) for k in ra}
    mb = {k: g[k[1:]] * (rb[k] - null[k[1:]]) for k in rb}
    th, gain = meas.monitor_thresholds(ma, mb, ra, rb, 1)
    for st in STATES:
        assert th[0][st] == (pytest.approx(null[st]), 1)
        assert gain[(0, *st)] == pytest.approx(g[st])
    th, _ = meas.monitor_thresholds(mb, ma, rb, ra, 1)                  # the passes the other way round
    assert th[0][(1, 1)] == (pytest.approx(0.6), 1)
    th, _ = meas.monitor_thresholds(ma, mb, ra, rb, -1)                 # the comparator the other way round
    assert all(th[0][st][1] == -1 for st in STATES)
    wrong = {**mb, (0, 0, 1): -mb[(0, 0, 1)]}                     # state 01 reads the wrong way
    th, _ = meas.monitor_thresholds(ma, wrong, ra, rb, 1)
    assert th[0][(0, 1)][1] == -1 and th[0][(0, 0)][1] == 1
    with pytest.raises(ValueError):                                      # a state missing in one input
        meas.monitor_thresholds(ma, {k: v for k, v in mb.items() if k != (0, 1, 1)}, ra, rb, 1)
    part = {k: v for k, v in ma.items() if k != (0, 1, 0)}
    with pytest.raises(ValueError):                                      # a state missing in all
        meas.monitor_thresholds(part, {k: mb[k] for k in part}, {k: ra[k] for k in part},
                                {k: rb[k] for k in part}, 1)
    with pytest.raises(ValueError):                                      # the step did not move the reading
        meas.monitor_thresholds(ma, mb, ra, {k: ra[k] + 0.1 for k in ra}, 1)
    with pytest.raises(ValueError):                                      # no gain
        meas.monitor_thresholds(ma, dict(ma), ra, rb, 1)
    with pytest.raises(ValueError):
        meas.monitor_thresholds(ma, mb, ra, rb, 0)


def test_transition_times_known_and_swapped():
    def trap(rise, fall, tp=0.8e-9, dt=1e-12, n=4):
        t, v = [], []
        for k in range(int(n * tp / dt) + 1):
            x = (k * dt) % tp
            if x < rise:
                y = x / rise
            elif x < tp / 2:
                y = 1.0
            elif x < tp / 2 + fall:
                y = 1.0 - (x - tp / 2) / fall
            else:
                y = 0.0
            t.append(k * dt)
            v.append(1.8 * y)
        return t, v
    t, v = trap(150e-12, 65e-12)
    r, f = meas.transition_times(t, v, 1.8, 0.1e-9, 3.1e-9)
    assert r == pytest.approx(90e-12, abs=1e-12) and f == pytest.approx(39e-12, abs=1e-12)
    t, v = trap(65e-12, 150e-12)
    r, f = meas.transition_times(t, v, 1.8, 0.1e-9, 3.1e-9)
    assert r == pytest.approx(39e-12, abs=1e-12) and f == pytest.approx(90e-12, abs=1e-12)
    with pytest.raises(ValueError):
        meas.transition_times(t, [0.0] * len(t), 1.8, 0.0, 3e-9)


def test_polarity():
    assert meas.polarity(1, 0) == 1
    assert meas.polarity(0, 1) == -1
    for bad in ((1, 1), (0, 0)):
        with pytest.raises(ValueError):
            meas.polarity(*bad)


def test_window_mean_and_means():
    t = [k * 1e-12 for k in range(4001)]
    v = [1.8 if (k % 800) < 200 else 0.0 for k in range(4001)]          # 25 % high
    assert meas.window_mean(t, v, 0.0, 8e-10) == pytest.approx(0.45, abs=0.01)
    assert meas.window_mean(t, v, 0.05e-9, 0.15e-9) == pytest.approx(1.8)
    assert meas.window_mean(t, v, 0.3e-9, 0.8e-9) == pytest.approx(0.0, abs=0.01)
    data = {"t": t, "xa": v, "xb": [0.9] * len(t)}
    m = meas.window_means(data, {"x": (0.4e-9, 1.2e-9), "y": (0.0, 0.2e-9)})
    assert m["x"] == pytest.approx(-0.45, abs=0.01) and m["y"] == pytest.approx(0.9, abs=0.01)
    with pytest.raises(ValueError):
        meas.window_mean(t, v, 3.9e-9, 4.5e-9)


# ---- the bench's own pieces ----

def test_code_offset_and_injections():
    import qtrim
    fits = fits_with({}, {})
    inj, made = qtrim.case_injections(fits)
    assert inj["s1"] == {"dly_ib": 20} and made["s1_inject_deg"] == pytest.approx(5.0)
    assert inj["r3"] == {"dty_i": 7, "dty_ib": 7}           # 0.3 %/code: 2.1 % nearest 2
    assert inj["r4"]["dty_i"] == 3 and inj["r4"]["dty_q"] == -3


def test_straddle_counts():
    import qtrim
    base = {"rise": dict(NOM), "duty": dict(HALF)}

    def moved(kind, k):
        s = {"rise": dict(NOM), "duty": dict(HALF)}
        for p in meas.PHASES:
            if kind == "dly":
                s["rise"][p] += 0.25 * k
            else:
                s["duty"][p] += 0.3 * k
        return s
    plus = {"dly": moved("dly", 1), "dty": moved("dty", 1)}
    minus = {"dly": moved("dly", -1), "dty": moved("dty", -1)}
    res, n = qtrim.straddle(base, plus, minus, THR0, 0.0)
    assert n == 8
    assert res["dly_i"] == (pytest.approx(-0.25), pytest.approx(0.25))
    res, n = qtrim.straddle(base, minus, plus, THR0, 0.0)       # swapped: nothing straddles
    assert n == 0
    off = {**THR0, 0: four_states(0.5, 0.5, 0.5, 0.5)}         # sel 0's null 0.5 deg up: I's delay code misses
    res, n = qtrim.straddle(base, plus, minus, off, 0.0)
    assert n == 7 and res["dly_i"][0] == pytest.approx(-0.75)
    spread = {**THR0, 0: four_states(1.0, -1.0, 0.6, -0.6)}    # the states apart, their mean at 0: straddles
    assert qtrim.straddle(base, plus, minus, spread, 0.0)[1] == 8
    one = {**THR0, 0: four_states(2.0, 0.0, 0.0, 0.0)}         # one state alone moves the mean 0.5 deg
    assert qtrim.straddle(base, plus, minus, one, 0.0)[1] == 7
    bad = {**THR0, 5: {**THR0[5], (1, 1): (0.0, -1)}}          # one state of sel 5 read the wrong way
    res, n = qtrim.straddle(base, plus, minus, bad, 0.0)
    assert n == 7
    with pytest.raises(ValueError):
        qtrim.straddle(base, plus, minus, {**THR0, 5: {(0, 0): (0.0, 1), (1, 0): (0.0, 1)}}, 0.0)


def test_code_pwl_bits():
    sch = [(0.0, {"dly_i": 32}), (1e-9, {"dly_i": 33}), (2e-9, {"dly_i": 33})]
    assert decks.code_pwl(sch, "dly", "i", 5) == "0.0000e+00 {vdd}"
    assert decks.code_pwl(sch, "dly", "i", 0) == "0.0000e+00 0 1.0000e-09 0 1.0200e-09 {vdd}"


def test_divider_deck_holds_every_bit_and_the_loads():
    sch = [(0.0, {f"{k}_{p}": 32 for k in ("dly", "dty") for p in meas.PHASES})]
    txt = decks.divider_deck("h.spice", "c.spice", sch, 1e-9, 5e-12, "o.txt")
    assert txt.count("PWL(") == 48
    assert txt.count("cap_mim_m3_1 W=4.3 L=4.3") == 4
    assert "set num_threads=1" in txt
    xmon = [ln for ln in txt.splitlines() if ln.startswith("Xmon ")]
    assert len(xmon) == 1 and xmon[0].split("$")[0].split()[1:] == \
        ["vdd", "0", "i", "ib", "q", "qb", "0", "0", "0", "0", "0", "0", "ibias", "dec", "mon"]
    assert len(xmon[0].split("$")[0].split()) - 2 == len(decks.MON_PORTS)
    for n in ("a1", "a2", "b1", "b2"):
        assert re.search(rf"^SH{n} hold xmon\.{n} holdc 0 swhold", txt, re.M)
    assert "wrdata o.txt v(i) v(ib) v(q) v(qb) v(xmon.x_a) v(xmon.x_b)" in txt


def test_divider_deck_with_the_monitor_stepping():
    sch = [(0.0, {f"{k}_{p}": 32 for k in ("dly", "dty") for p in meas.PHASES})]
    mon = [(0.0, (0, 0, 0)), (2.8e-9, (0, 0, 1)), (5.6e-9, (5, 1, 0))]
    idle = decks.divider_deck("h.spice", "c.spice", sch, 1e-9, 5e-12, "o.txt")
    txt = decks.divider_deck("h.spice", "c.spice", sch, 1e-9, 5e-12, "o.txt", mon=mon)
    assert txt.count("PWL(") == 48 + 5
    xmon = [ln for ln in txt.splitlines() if ln.startswith("Xmon ")][0].split("$")[0].split()
    assert xmon[1:] == ["vdd", "0", "i", "ib", "q", "qb", "sel2", "sel1", "sel0", "chop", "rot", "0",
                        "ibias", "dec", "mon"]
    assert "Vrot rot 0 PWL(0.0000e+00 0 2.8000e-09 0 2.8200e-09 {vdd} 5.6000e-09 {vdd} 5.6200e-09 0)" in txt
    assert "Vsel2 sel2 0 PWL(0.0000e+00 0 5.6000e-09 0 5.6200e-09 {vdd})" in txt
    assert "Vchop chop 0 PWL(0.0000e+00 0 5.6000e-09 0 5.6200e-09 {vdd})" in txt
    assert "Vsel1 sel1 0 PWL(0.0000e+00 0)" in txt
    # the kit devices in the same order as in the idle deck: the same mismatch draws
    devs = lambda d: [ln.split()[0] for ln in d.splitlines() if ln.startswith("X")]   # noqa: E731
    assert devs(txt) == devs(idle)


def test_mon_pwl_and_bits():
    assert decks.mon_bit((6, 1, 0), "sel2") == 1 and decks.mon_bit((6, 1, 0), "sel0") == 0
    assert decks.mon_bit((6, 1, 0), "chop") == 1 and decks.mon_bit((6, 1, 0), "rot") == 0
    assert decks.mon_bit((1, 0, 1), "sel0") == 1 and decks.mon_bit((1, 0, 1), "rot") == 1
    assert decks.MON_STATES[:4] == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1)] and len(decks.MON_STATES) == 32
    with pytest.raises(ValueError):
        decks.mon_pwl([(1e-9, (0, 0, 0))], "rot")


def test_polarity_deck():
    txt = decks.polarity_deck("h", "n")
    assert txt.count("\ntran ") == 1 and "set num_threads=1" in txt
    xmon = [ln for ln in txt.splitlines() if ln.startswith("Xmon ")][0].split()
    assert xmon[1:] == ["vdd", "0", "i", "ib", "q", "qb", "0", "0", "0", "chop", "0", "clk", "ibias", "dec", "mon"]
    assert "v(xmon.a2)={vdd/2+0.01}" in txt and "v(xmon.b2)={vdd/2-0.01}" in txt
    assert 'echo "pol_c0 = $&pol_c0"' in txt and "echo qtrim_monitor_done = 1" in txt


def four_state_thr(deg, pct):
    """Thresholds in the engine's four-state form: t = a s_chop + b s_rot (s = +1 in state 0, -1 in
    state 1), (a, b) = deg for sel 0..3 and pct for 4..7; the mean of the four states is 0."""
    out = {}
    for s in range(8):
        a, b = deg if s < 4 else pct
        out[str(s)] = {f"{c}{r}": [a * (1 - 2 * c) + b * (1 - 2 * r), 1] for c in (0, 1) for r in (0, 1)}
    return out


def test_engine_thresholds_four_states_known_answer():
    thr = qtrim_engine.thresholds_of(four_state_thr((0.9, 0.6), (0.6, 0.45)))
    assert thr[0][(0, 0)] == (pytest.approx(1.5), 1) and thr[0][(1, 1)] == (pytest.approx(-1.5), 1)
    assert thr[2][(0, 1)] == (pytest.approx(0.3), 1) and thr[2][(1, 0)] == (pytest.approx(-0.3), 1)
    assert thr[5][(0, 1)] == (pytest.approx(0.15), 1) and thr[5][(1, 0)] == (pytest.approx(-0.15), 1)
    fits = fits_with({"ib": 1.0}, {})                       # sel 1 reads +1 deg
    m = meas.Fitted(fits, thr)
    codes = {f"{k}_{p}": 32 for k in ("dly", "dty") for p in meas.PHASES}
    # 1 deg against 1.5 / 0.3 / -0.3 / -1.5: only (0,0) reads below its threshold; chop and rot
    # swapped would move the 0 to (0,1) or (1,0)
    got = [qtrim_engine.decide(m, thr, codes, 1, c, r) for c, r in qtrim_engine.STATES]
    assert got == [0, 1, 1, 1]
    thr[1][(0, 1)] = (0.3, -1)                              # a state read with the wrong sign
    assert qtrim_engine.decide(m, thr, codes, 1, 0, 1) == 0


def test_engine_thresholds_missing_or_garbled_fail():
    good = four_state_thr((0.9, 0.6), (0.6, 0.45))
    two = {str(s): {str(c): [0.0, 1] for c in (0, 1)} for s in range(8)}     # chop states alone
    with pytest.raises(qtrim_engine.EngineInputError, match="chop states"):
        qtrim_engine.thresholds_of(two)
    missing = json.loads(json.dumps(good))
    del missing["3"]["10"]
    with pytest.raises(qtrim_engine.EngineInputError):
        qtrim_engine.thresholds_of(missing)
    no_sel = json.loads(json.dumps(good))
    del no_sel["7"]
    with pytest.raises(qtrim_engine.EngineInputError):
        qtrim_engine.thresholds_of(no_sel)
    for bad in ([0.1], [0.1, 0], ["x", 1], [float("nan"), 1], [0.1, True]):
        g = json.loads(json.dumps(good))
        g["4"]["01"] = bad
        with pytest.raises(qtrim_engine.EngineInputError):
            qtrim_engine.thresholds_of(g)
    extra = json.loads(json.dumps(good))
    extra["0"]["2,0"] = [0.0, 1]
    with pytest.raises(qtrim_engine.EngineInputError):
        qtrim_engine.thresholds_of(extra)
    with pytest.raises(qtrim_engine.EngineInputError):
        qtrim_engine.thresholds_of(None)
    thr = qtrim_engine.thresholds_of(good)
    del thr[0][(1, 1)]
    with pytest.raises(qtrim_engine.EngineInputError):
        qtrim_engine.decide(meas.Fitted(fits_with({}, {}), thr), thr,
                            {f"{k}_{p}": 32 for k in ("dly", "dty") for p in meas.PHASES}, 0, 1, 1)


def test_engine_run_refuses_two_state_fit(tmp_path):
    """run() fails on a fit with chop states alone before it builds anything."""
    fits = fits_with({}, {})
    cfg = {"fits": {p: f.as_dict() for p, f in fits.items()},
           "thr": {s: {c: [0.0, 1] for c in (0, 1)} for s in range(8)}, "cases": [{"name": "sample"}]}
    (tmp_path / "in.json").write_text(json.dumps(cfg))
    with pytest.raises(qtrim_engine.EngineInputError):
        qtrim_engine.run(tmp_path / "in.json", tmp_path / "out.json", tmp_path / "b")
    assert not (tmp_path / "b").exists()


def test_engine_nulls_known_errors(tmp_path):
    """The RTL engine on a linear stand-in: I's duty 1 % high, Q 1 deg late, Ib 5 deg late (hidden).
    The monitor's thresholds differ in its four states (0.9 deg with chop, 0.6 deg with rot; 0.6 %
    and 0.45 % in duty) and cancel only in their mean."""
    pytest.importorskip("cocotb_tools")
    import qtrim_engine
    fits = fits_with({"q": 1.0}, {"i": 1.0})
    thr_in = four_state_thr((0.9, 0.6), (0.6, 0.45))
    cfg = {"fits": {p: f.as_dict() for p, f in fits.items()}, "thr": thr_in,
           "cases": [{"name": "sample"}, {"name": "s1", "inject": {"dly_ib": 20}}]}
    (tmp_path / "in.json").write_text(json.dumps(cfg))
    r = qtrim_engine.run(tmp_path / "in.json", tmp_path / "out.json", tmp_path / "b")
    m = meas.Fitted(fits, qtrim_engine.thresholds_of(thr_in))
    for name, inj in (("sample", {}), ("s1", {"dly_ib": 20})):
        m.inject = inj
        e, d = m.state(r[name]["codes"])
        assert r[name]["decisions"] == 288
        assert r[name]["states"] == {"00": 72, "01": 72, "10": 72, "11": 72}
        assert max(abs(x) for x in d.values()) <= 0.3 + 1e-9          # one duty step
        sp = meas.spacings({p: e[p] + NOM[p] for p in meas.PHASES})
        assert meas.worst_spacing(sp) <= 1.0
    assert r["s1"]["codes"]["dly_ib"] - r["sample"]["codes"]["dly_ib"] in (-21, -20, -19)
    assert r["sample"]["codes"]["dty_i"] in (28, 29)                      # 1 % / 0.3 % a code


def test_schedule_windows_end_each_segment():
    import qtrim
    segs = [("a", {}, 14e-9), ("b", {}, 3.2e-9)]
    sch, win, tstop = qtrim.schedule(segs)
    assert [t for t, _ in sch] == pytest.approx([0.0, 14e-9])
    assert win[1] == ("b", pytest.approx(17.2e-9 - qtrim.MEAS), pytest.approx(17.2e-9))
    assert tstop > 17.2e-9
    labels = [s[0] for s in qtrim.steps_segments()]
    assert labels[0] == "dty0" and "dty32" in labels and "dly32" in labels and len(labels) == 14


def test_check_log_needs_the_marker_and_no_error(tmp_path):
    import qtrim
    log = tmp_path / "x.log"
    log.write_text("ok\nqtrim_divider_done = 1\n")
    assert "done" in qtrim.check_log(log, 0, "qtrim_divider_done")
    for text, rc in (("ok\n", 0), ("Error: bad\nqtrim_divider_done = 1\n", 0),
                     ("doAnalyses: TRAN:  Timestep too small\nqtrim_divider_done = 1\n", 0),
                     ("qtrim_divider_done = 1\n", 1), ("qtrim_divider_done = 0\n", 0)):
        log.write_text(text)
        with pytest.raises(qtrim.BenchError):
            qtrim.check_log(log, rc, "qtrim_divider_done")


def test_build_fits_from_states():
    import qtrim
    st = {}
    for c in qtrim.DTY_CODES:
        st[f"dty{c}"] = {"rise": {p: (NOM[p] + 359.5 - 0.4 * (c - 32)) % 360 for p in meas.PHASES},
                         "duty": {p: 50 + 0.25 * (c - 32) for p in meas.PHASES}}
    for c in qtrim.DLY_CODES:
        st[f"dly{c}"] = {"rise": {p: (NOM[p] + 359.5 + 0.25 * (c - 32)) % 360 for p in meas.PHASES},
                         "duty": {p: 50.0 for p in meas.PHASES}}
    fits = qtrim.build_fits(st)
    f = fits["i"]                     # I sits at 359.5 deg: the codes move it across 0 (unwrapped)
    assert f.rise(40, 32) - f.rise(32, 32) == pytest.approx(2.0)
    assert f.rise(32, 40) - f.rise(32, 32) == pytest.approx(-3.2)
    assert f.duty(32, 24) == pytest.approx(48.0)


def test_mon_pass_and_schedule():
    import qtrim
    seg = qtrim.mon_pass("a", qtrim.all_codes(), 14e-9)
    assert len(seg) == 33 and seg[0][0] == "a_settle" and seg[1][0] == "a_s0_00" and seg[-1][0] == "a_s7_11"
    mon = qtrim.mon_schedule(seg)
    assert mon[0] == (0.0, (0, 0, 0)) and mon[1] == (pytest.approx(14e-9), (0, 0, 0))
    assert mon[2] == (pytest.approx(14e-9 + decks.MON_STATE), (0, 0, 1))
    assert mon[5] == (pytest.approx(14e-9 + 4 * decks.MON_STATE), (1, 0, 0))
    assert mon[9] == (pytest.approx(14e-9 + 8 * decks.MON_STATE + decks.MON_SEL_EXTRA), (2, 0, 0))
    assert seg[5][2] == pytest.approx(decks.MON_STATE + decks.MON_SEL_EXTRA)       # sel 0 to 1: more settling
    assert seg[1][2] == seg[2][2] == pytest.approx(decks.MON_STATE)                # after a_settle, then chop or rot
    assert qtrim.mon_schedule(qtrim.steps_segments()) is None
    both = qtrim.steps_segments() + qtrim.mon_pass("b", qtrim.codes_b(), 4.8e-9)
    mb = qtrim.mon_schedule(both)
    assert mb[0] == (0.0, (0, 0, 0)) and mb[-1][1] == (7, 1, 1)
    b = qtrim.codes_b()
    assert (b["dly_i"], b["dly_ib"], b["dly_q"], b["dly_qb"]) == (40, 24, 40, 24)
    assert all(b[f"dty_{p}"] == 40 for p in meas.PHASES)


def test_pass_figures_known_answer():
    """A pass of 32 states: Q 1 deg late throughout, the XOR pair's mean difference 10 mV times the
    state's index in its last period and 0 before it."""
    import qtrim
    seg = qtrim.mon_pass("a", qtrim.all_codes(), 1.6e-9)
    _, win, tstop = qtrim.schedule(seg)
    rise = {p: NOM[p] + 10.0 + (1.0 if p == "q" else 0.0) for p in meas.PHASES}
    dt = DT
    w = {}
    for p in meas.PHASES:
        w["t"], w[p] = square(rise[p], 50.0, t_end=tstop)
    n = len(w["t"])
    w["xb"] = [0.9] * n
    xa = [0.9] * n
    end = 0.0
    for seg_ in seg:
        end += seg_[2]
        if seg_[0] == "a_settle":
            continue
        k = decks.MON_STATES.index(seg_[3])
        lo = end - decks.MON_TP
        for j in range(int(lo / dt) + 1, min(n, int(end / dt) + 1)):
            xa[j] = 0.9 + 0.01 * k
    w["xa"] = xa
    qtrim.VDD = 1.8
    st = qtrim.states_of(w, win)
    # the monitor's load in state (2, 1, 1): Q 0.3 deg later and its duty 0.2 % up there
    st["a_s2_11"]["rise"]["q"] += 0.3
    st["a_s2_11"]["duty"]["q"] += 0.2
    mean, reading, settle, load = qtrim.pass_figures("a", w, seg, st)
    assert mean[(0, 0, 0)] == pytest.approx(0.0, abs=2e-4)
    assert mean[(2, 1, 0)] == pytest.approx(0.10, abs=2e-4)           # state 10: sel 2, chop 1, rot 0
    assert settle[(2, 1, 0)] == pytest.approx(0.05, abs=2e-4)          # half of the last period only
    assert reading[(0, 0, 0)] == pytest.approx(-0.5, abs=0.02)        # I against Q, Qb: -(1 + 0)/2
    assert reading[(2, 1, 1)] == pytest.approx(1.0, abs=0.02)         # Q against I, Ib: from state (2, 0, 0)
    assert load[(2, 1, 1)] == (pytest.approx(0.3, abs=1e-9), pytest.approx(0.2, abs=1e-9))
    assert load[(2, 0, 1)] == (pytest.approx(0.0, abs=1e-6), pytest.approx(0.0, abs=1e-6))
    assert reading[(1, 0, 0)] == pytest.approx(-0.5, abs=0.02)
    assert reading[(6, 0, 0)] == pytest.approx(0.0, abs=0.02)         # Q's duty
    with pytest.raises(qtrim.BenchError):
        qtrim.pass_figures("b", w, seg, st)


NET_OK = """.subckt qdiv vdd vss a b
.ends qdiv
.subckt mon vdd vss i ib q qb sel2 sel1 sel0 chop rot clk ibias dec
X1 x_a n vss vss n1
X2 x_b n vss vss n1
R1 x_a a1 1k
R2 a1 a2 1k
R3 x_b b1 1k
R4 b1 b2 1k
.ends mon
"""


def test_check_netlist():
    import qtrim
    qtrim.check_netlist(NET_OK)
    for bad in (NET_OK.replace("chop rot clk", "chop clk"),                  # the present monitor's ports
                NET_OK.replace("chop rot clk", "rot chop clk"),
                NET_OK.replace("x_b", "xb"),
                NET_OK.replace(".subckt qdiv", ".subckt qdiv2"),
                NET_OK.replace(".subckt mon ", ".subckt mon2 ")):
        with pytest.raises(qtrim.BenchError):
            qtrim.check_netlist(bad)
    qtrim.check_netlist(NET_OK.replace("sel0 chop rot clk ibias dec", "sel0 chop\n+ rot clk ibias dec"))


def test_run_decks_waits_for_all_and_fails_on_any(tmp_path, monkeypatch):
    import subprocess
    import qtrim
    started = []

    def fake(deck, log, marker):
        started.append(deck.name)
        fh = open(log, "w")
        text = deck.read_text()
        return subprocess.Popen(["sh", "-c", text], stdout=fh, stderr=subprocess.STDOUT), fh, log, marker
    monkeypatch.setattr(qtrim, "run_ngspice", fake)
    runs = []
    for k, body in enumerate(["sleep 0.3; echo 'm = 1'", "echo 'm = 1'", "echo 'm = 1'"]):
        d = tmp_path / f"d{k}.sp"
        d.write_text(body)
        runs.append((d, tmp_path / f"d{k}.log", "m"))
    out = qtrim.run_decks(runs, parallel=2)
    assert sorted(out) == ["d0.sp", "d1.sp", "d2.sp"] and started == ["d0.sp", "d1.sp", "d2.sp"]
    runs[1][0].write_text("echo 'Error: no such thing'; echo 'm = 1'")
    runs[2][0].write_text("exit 3")
    with pytest.raises(qtrim.BenchError) as exc:
        qtrim.run_decks(runs, parallel=2)
    assert "d1.log" in str(exc.value) and "d2.log" in str(exc.value)
