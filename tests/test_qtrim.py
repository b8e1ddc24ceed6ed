"""Tests of the qtrim bench's measurements, fit, decks and engine wrapper (benches/qtrim_*.py):
known answers tight enough to catch a factor of two, a swapped edge or a sign; unequal values in
both orders where a worst is picked; garbled or missing input fails."""
import json
import math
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


THR0 = {s: {0: (0.0, 1), 1: (0.0, 1)} for s in range(8)}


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
    m = meas.Fitted(fits_with({"ib": 1.0}, {}), {**THR0, 1: {0: (0.5, 1), 1: (1.5, 1)}})
    codes = {f"{k}_{p}": 32 for k in ("dly", "dty") for p in meas.PHASES}
    assert m.dec(codes, 1, 0) == 1 and m.dec(codes, 1, 1) == 0
    m.thr[1] = {0: (0.5, -1), 1: (1.5, -1)}
    assert m.dec(codes, 1, 0) == 0 and m.dec(codes, 1, 1) == 1
    m2 = meas.Fitted(fits_with({}, {}), THR0, {"dly_ib": 8})      # hidden: 8 codes = 2 deg late
    e, _ = m2.state(codes)
    assert e["ib"] == pytest.approx(2.0) and e["i"] == pytest.approx(0.0)
    assert m2.physical({"dly_ib": 60})["dly_ib"] == 63


def test_monitor_thresholds_known_answer():
    # chop 0 reads +20 mV/deg, chop 1 -20 mV/deg (the routes swap); path offsets +4 and -2 mV
    mean_a = {(0, 0): 0.004, (0, 1): -0.002}
    mean_b = {(0, 0): 0.024, (0, 1): -0.022}
    th = meas.monitor_thresholds(mean_a, mean_b, {0: 1.0}, 1)
    assert th[0][0] == (pytest.approx(-0.2), 1)
    assert th[0][1] == (pytest.approx(-0.1), 1)
    th = meas.monitor_thresholds(mean_a, mean_b, {0: 1.0}, -1)      # the comparator the other way round
    assert th[0][0][1] == -1 and th[0][1][1] == -1
    wrong = meas.monitor_thresholds({(0, 0): 0.0}, {(0, 0): -0.02}, {0: 1.0}, 1)
    assert wrong[0][0][1] == -1
    with pytest.raises(ValueError):
        meas.monitor_thresholds({(0, 0): 0.0}, {(0, 0): 0.0}, {0: 1.0}, 1)
    with pytest.raises(ValueError):
        meas.monitor_thresholds(mean_a, mean_b, {0: 1.0}, 0)


def test_polarity():
    assert meas.polarity(1, 0) == 1
    assert meas.polarity(0, 1) == -1
    for bad in ((1, 1), (0, 0)):
        with pytest.raises(ValueError):
            meas.polarity(*bad)


def test_window_and_state_means():
    t = [k * 1e-12 for k in range(4001)]
    v = [1.8 if (k % 800) < 200 else 0.0 for k in range(4001)]          # 25 % high
    assert meas.window_mean(t, v, 0.0, 8e-10) == pytest.approx(0.45, abs=0.01)
    data = {"t": t, "xa": v, "xb": [0.9] * len(t)}
    m = meas.state_means(data, [(0, 0), (0, 1)], 1.6e-9, 0.4e-9, 0.8e-9)
    assert m[(0, 0)] == pytest.approx(-0.45, abs=0.01)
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
    off = {**THR0, 0: {0: (0.5, 1), 1: (0.5, 1)}}              # sel 0's null 0.5 deg up: I's delay code misses
    res, n = qtrim.straddle(base, plus, minus, off, 0.0)
    assert n == 7


def test_code_pwl_bits():
    sch = [(0.0, {"dly_i": 32}), (1e-9, {"dly_i": 33}), (2e-9, {"dly_i": 33})]
    assert decks.code_pwl(sch, "dly", "i", 5) == "0.0000e+00 {vdd}"
    assert decks.code_pwl(sch, "dly", "i", 0) == "0.0000e+00 0 1.0000e-09 0 1.0200e-09 {vdd}"


def test_divider_deck_holds_every_bit_and_the_loads():
    sch = [(0.0, {f"{k}_{p}": 32 for k in ("dly", "dty") for p in meas.PHASES})]
    txt = decks.divider_deck("h.spice", "c.spice", sch, 1e-9, 5e-12, "o.txt")
    assert txt.count("PWL(") == 48
    assert "Xmon vdd 0 i ib q qb" in txt and txt.count("cap_mim_m3_1 W=4.3 L=4.3") == 4
    assert "set num_threads=1" in txt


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


def _job(tmp_path, text, rc=0):
    import subprocess
    import qtrim
    log = tmp_path / "x.log"
    fh = open(log, "w")
    proc = subprocess.Popen(["sh", "-c", f"printf '{text}'; exit {rc}"], stdout=fh)
    return proc, fh, log, "qtrim_divider_done"


def test_wait_ngspice_needs_the_marker_and_no_error(tmp_path):
    import qtrim
    assert "done" in qtrim.wait_ngspice(_job(tmp_path, "ok\\nqtrim_divider_done = 1\\n"))
    for text, rc in (("ok\\n", 0), ("Error: bad\\nqtrim_divider_done = 1\\n", 0),
                     ("doAnalyses: TRAN:  Timestep too small\\nqtrim_divider_done = 1\\n", 0),
                     ("qtrim_divider_done = 1\\n", 1)):
        with pytest.raises(qtrim.BenchError):
            qtrim.wait_ngspice(_job(tmp_path, text, rc))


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


def test_monitor_deck_runs_past_the_last_window():
    import re
    txt = decks.monitor_deck("h", "n", {k: k for k in ("xa", "xb", "a1", "a2", "b1", "b2")}, "o")
    stops = [float(x) for x in re.findall(r"^tran 2p (\S+) 0 5p", txt, re.M)]
    last = len(decks.MON_STATES) * decks.MON_STATE
    assert len(stops) == 3 and all(s > last for s in stops[:2])
    assert txt.count("alterparam pol=1") == 1 and "set num_threads=1" in txt
