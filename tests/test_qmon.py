"""Tests of the qmon bench's own measurements (benches/qmon.py) on synthetic inputs with known
answers; no simulation."""
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("qmon", ROOT / "benches" / "qmon.py")
qmon = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(qmon)

TP = qmon.TP
VDD = 1.8


def square(t, t_rise, high, period=TP, tr=20e-12):
    """A square wave with rising edges at t_rise + n period, high for `high` s, linear edges."""
    x = (t - t_rise) % period
    # linear edges centred on the switching times (the next rising edge too)
    y = np.clip(np.minimum((x + tr / 2) / tr, (high - x) / tr + 0.5), 0, 1)
    y = np.maximum(y, np.clip((x - period + tr / 2) / tr, 0, 1))
    return VDD * y


def dev_of(t, lvl, phase):
    nominal = qmon.TD0 + qmon.NOMINAL[phase] * TP + (0 if lvl else TP / 2)
    return t - nominal - round((t - nominal) / TP) * TP


def test_edges_move_only_the_selected_phase_in_its_block():
    cases = [(2, 0, 1, 1), (2, 0, 1, -1), (0, 1, 0, 1), (0, 1, 0, -1)]   # Q, then I
    t_end = qmon.seg_start(2)
    shift = TP / 360
    b0, b1 = qmon.seg_start(0), qmon.seg_start(1)
    seen = {"q": set(), "i": set()}
    for phase in ("q", "i", "ib", "qb"):
        for t, lvl in qmon.edges(phase, cases, t_end):
            dev = dev_of(t, lvl, phase)
            t0 = t - dev
            if phase == "q" and b0 <= t0 < b1:
                want = shift if t0 - b0 < qmon.SWITCH else -shift
            elif phase == "i" and b1 <= t0 < qmon.seg_start(2):
                want = shift if t0 - b1 < qmon.SWITCH else -shift
            else:
                want = 0.0
            assert dev == pytest.approx(want, abs=1e-16), (phase, t)
            if want:
                seen[phase].add(want > 0)
    assert seen == {"q": {True, False}, "i": {True, False}}


def test_windows_and_blocks():
    assert qmon.window(0) == pytest.approx((qmon.T_START + 3 * TP, qmon.T_START + 4 * TP))
    assert qmon.window(3) == pytest.approx((qmon.seg_start(1) + 6 * TP, qmon.seg_start(1) + 7 * TP))
    # three periods to settle before the +1 deg window, which ends at the error's switch
    assert qmon.window(0)[0] - qmon.seg_start(0) == pytest.approx(3 * TP)
    assert qmon.window(0)[1] - qmon.seg_start(0) == pytest.approx(qmon.SWITCH)
    # two whole periods between the error's switch and the -1 deg window
    assert qmon.window(1)[0] - qmon.seg_start(0) - qmon.SWITCH == pytest.approx(2 * TP)
    assert qmon.window(1)[1] == pytest.approx(qmon.seg_start(1))
    assert len(qmon.CASES) == 32
    assert qmon.blocks(qmon.CASES) == [(s, c, r) for s in range(4) for c, r in ((0, 0), (0, 1), (1, 0), (1, 1))]
    # the four states give the four rotations r = chop + 2 rot once each
    assert sorted(c + 2 * r for c, r in qmon.STATES) == [0, 1, 2, 3]
    with pytest.raises(qmon.QmonError):
        qmon.blocks([(0, 0, 0, -1), (0, 0, 0, 1)])          # -1 before +1
    with pytest.raises(qmon.QmonError):
        qmon.blocks([(0, 0, 0, 1), (1, 0, 0, -1)])          # two selections in one block
    with pytest.raises(qmon.QmonError):
        qmon.blocks([(0, 0, 0, 1), (0, 0, 1, -1)])          # two rotations in one block
    with pytest.raises(qmon.QmonError):
        qmon.blocks([(0, 0, 0, 1)])                         # half a pair


def test_front_deck_steps_rot_and_chop_per_block():
    deck = qmon.front_deck("h.sp", "n.sp", VDD)
    line = next(l for l in deck.splitlines() if l.startswith("Vrt rt 0 "))
    # rot is 0, 1, 0, 1 over each sel's four blocks: a step at every block from the second
    steps = line.count("p ")
    assert steps == 2 * 15, line
    assert "Xmon vddm 0 im ib q qb s2 s1 s0 ch rt clk ibmon dec mon" in deck


def test_levels_at_zero_are_the_square_waves():
    assert qmon.level_at0("i") == 0          # rises at TD0
    assert qmon.level_at0("ib") == 1         # I's complement
    assert qmon.level_at0("q") == 1          # Q: high from TD0 - 3 TP/4 to TD0 - TP/4 + ...
    assert qmon.level_at0("qb") == 0         # ... its complement


def test_mean_over_a_known_duty():
    t = np.linspace(0, 10 * TP, 20001)
    y = square(t, 0.1e-9, 0.3 * TP)
    assert qmon.mean_over(t, y, 2 * TP, 3 * TP) == pytest.approx(0.3 * VDD, rel=2e-3)
    assert qmon.mean_over(t, y, 2.37 * TP, 3.37 * TP) == pytest.approx(0.3 * VDD, rel=2e-3)
    with pytest.raises(qmon.QmonError):
        qmon.mean_over(t, y, 9.5 * TP, 10.5 * TP)


def test_edge_dev_delay_and_duty():
    t = np.linspace(0, 6 * TP, 60001)
    dt = 3e-12
    # Q late by dt, 50 % duty: deviation dt
    y = square(t, qmon.TD0 + 0.25 * TP + dt, TP / 2)
    assert qmon.edge_dev(t, y, VDD, "q", 2 * TP, 3 * TP) == pytest.approx(dt, abs=1e-14)
    # falling edge 4 ps late (duty up): the mean moves by half of it
    y = square(t, qmon.TD0 + 0.25 * TP, TP / 2 + 4e-12)
    assert qmon.edge_dev(t, y, VDD, "q", 2 * TP, 3 * TP) == pytest.approx(2e-12, abs=1e-14)
    # early by dt, read as negative, not wrapped into a period late
    y = square(t, qmon.TD0 - dt, TP / 2)
    assert qmon.edge_dev(t, y, VDD, "i", 2 * TP, 3 * TP) == pytest.approx(-dt, abs=1e-14)
    # a window of half a period has no falling edge of some phase: refused
    with pytest.raises(qmon.QmonError):
        qmon.edge_dev(t, y, VDD, "i", 2 * TP, 2.3 * TP)


def test_fed_error_signs():
    one = TP / 360
    devs = {"i": one, "ib": 0.0, "q": 0.0, "qb": 0.0}
    assert qmon.fed_error_deg(devs, "i") == pytest.approx(1.0)
    assert qmon.fed_error_deg(devs, "q") == pytest.approx(-0.5)    # I is Q's lead
    assert qmon.fed_error_deg(devs, "qb") == pytest.approx(-0.5)   # I is Qb's lag
    assert qmon.fed_error_deg(devs, "ib") == pytest.approx(0.0)


def synthetic_front(offsets, gain=0.02, comp=0.0, gains=None):
    """Front cases whose readings follow d = sense 2 g (r - off) with sense -1 in chop 0, and
    decisions from d against a comparator offset (V, on a2 - b2). offsets: {(sel, chop, rot): deg},
    the front end's null of each state; gains: {(sel, chop, rot): g} where they differ."""
    front, dec = [], []
    for s, c, rt, e in qmon.CASES:
        r = e * 1.0
        sense = -1 if c == 0 else 1
        g = (gains or {}).get((s, c, rt), gain)
        d = sense * g * (r - offsets[(s, c, rt)])
        xa, xb = 0.9 + d / 2, 0.9 - d / 2
        front.append({"sel": s, "chop": c, "rot": rt, "err": e, "xa": xa, "xb": xb, "fed_deg": r})
        # comparator: qr = (a2 - b2 > comp); dec = not qr in chop 0, qr in chop 1
        qr = 1 if d > comp else 0
        dec.append((1 - qr if c == 0 else qr, d))
    return front, dec


def zero_offsets():
    return {(s, c, r): 0.0 for s in range(4) for c, r in qmon.STATES}


def test_states_that_cancel():
    """Single states 2 deg and 1.5 deg off, cancelling in the mean: the monitor's reading is right
    though half its single decisions are not."""
    offs = zero_offsets()
    for s in range(4):
        offs[(s, 0, 0)], offs[(s, 0, 1)], offs[(s, 1, 0)], offs[(s, 1, 1)] = 2.0, -2.0, 1.5, -1.5
    f = qmon.figures(*synthetic_front(offs), 0.0)
    assert f["offset_deg"] == pytest.approx(0.0, abs=1e-12)
    assert f["sign_ok"] == 1
    assert f["states_ok"] == 0
    assert f["read_s2_p_deg"] == pytest.approx(1.0)
    assert f["read_s2_m_deg"] == pytest.approx(-1.0)
    assert f["off_s1_c0_r1_deg"] == pytest.approx(-2.0)
    assert f["dec_s1_c0_r0_p"] == 0 and f["dec_s1_c0_r1_m"] == 1          # +2 deg reads +1 as early, -2 reads -1 as late


def test_states_that_do_not_cancel():
    """All four states 1.2 deg off on sel 3: the mean code is 1.2 deg off and -1 deg reads late."""
    offs = zero_offsets()
    for c, r in qmon.STATES:
        offs[(3, c, r)] = 1.2
    f = qmon.figures(*synthetic_front(offs), 0.0)
    assert f["offset_s3_deg"] == pytest.approx(1.2)
    assert f["offset_deg"] == pytest.approx(1.2)
    assert f["read_s3_m_deg"] == pytest.approx(-2.2)
    assert f["read_s3_p_deg"] == pytest.approx(-0.2)
    assert f["sign_ok"] == 0 and f["states_ok"] == 0
    # 0.3 deg in every state: not cancelled either (0.3), but the sign holds
    for c, r in qmon.STATES:
        offs[(3, c, r)] = 0.3
    f = qmon.figures(*synthetic_front(offs), 0.0)
    assert f["offset_deg"] == pytest.approx(0.3)
    assert f["sign_ok"] == 1 and f["states_ok"] == 1


def test_figures_known_offsets_and_the_worst_in_both_orders():
    offs = zero_offsets()
    offs[(1, 0, 0)], offs[(1, 0, 1)], offs[(1, 1, 0)], offs[(1, 1, 1)] = 0.3, -0.1, 0.2, 0.0   # +0.1
    offs[(3, 0, 0)], offs[(3, 0, 1)], offs[(3, 1, 0)], offs[(3, 1, 1)] = -0.2, -0.2, -0.3, -0.1  # -0.2
    f = qmon.figures(*synthetic_front(offs), 0.0)
    assert f["sign_ok"] == 1
    assert f["offset_s1_deg"] == pytest.approx(0.1)
    assert f["offset_s3_deg"] == pytest.approx(-0.2)
    assert f["offset_deg"] == pytest.approx(0.2)
    assert f["offset_signed_deg"] == pytest.approx(-0.2)
    assert f["gain_mv_deg"] == pytest.approx(20.0)
    assert f["off_s1_c0_r0_deg"] == pytest.approx(0.3)
    assert f["null_c0_r0_worst_deg"] == pytest.approx(0.3)       # sel 1 against sel 3's -0.2
    assert f["null_c1_r0_worst_deg"] == pytest.approx(-0.3)      # sel 3 against sel 1's 0.2
    # the worst found in the other order too: sel 0 (the first) now the largest
    offs[(0, 0, 0)], offs[(0, 0, 1)], offs[(0, 1, 0)], offs[(0, 1, 1)] = 0.5, 0.3, 0.4, 0.4    # +0.4
    f = qmon.figures(*synthetic_front(offs), 0.0)
    assert f["offset_deg"] == pytest.approx(0.4)
    assert f["offset_signed_deg"] == pytest.approx(0.4)
    assert f["null_c0_r0_worst_deg"] == pytest.approx(0.5)


def test_comparator_offset_in_each_threshold():
    front, dec = synthetic_front(zero_offsets(), comp=0.004)
    f = qmon.figures(front, dec, 0.004)
    # 4 mV at 20 mV/deg on a2 - b2: 0.2 deg, opposite in the two chop states; chop 0 reads
    # -20 mV/deg, so its decision (a2 - b2 < 4 mV) flips 0.2 deg early
    assert f["off_s0_c0_r0_deg"] == pytest.approx(-0.2)
    assert f["off_s0_c0_r1_deg"] == pytest.approx(-0.2)
    assert f["off_s0_c1_r0_deg"] == pytest.approx(0.2)
    assert f["offset_deg"] == pytest.approx(0.0, abs=1e-12)
    # with unequal gains the comparator's share does not cancel: chop 0 at 10 mV/deg, chop 1 at 20
    gains = {(s, c, r): (0.01 if c == 0 else 0.02) for s in range(4) for c, r in qmon.STATES}
    front, dec = synthetic_front(zero_offsets(), comp=0.004, gains=gains)
    f = qmon.figures(front, dec, 0.004)
    assert f["off_s2_c0_r1_deg"] == pytest.approx(-0.4)
    assert f["offset_deg"] == pytest.approx(0.1)                 # (-0.4 - 0.4 + 0.2 + 0.2) / 4
    assert f["offset_signed_deg"] == pytest.approx(-0.1)


def test_sign_and_states_catch_wrong_decisions_readings_and_feeds():
    front, dec = synthetic_front(zero_offsets())
    f = qmon.figures(front, dec, 0.0)
    assert f["sign_ok"] == 1 and f["states_ok"] == 1
    dec[5] = (1 - dec[5][0], dec[5][1])                          # one single decision wrong
    f = qmon.figures(front, dec, 0.0)
    assert f["states_ok"] == 0 and f["sign_ok"] == 1
    front, dec = synthetic_front(zero_offsets())
    d = front[2]["xa"] - front[2]["xb"]                          # one state's gain inverted
    front[2]["xa"], front[2]["xb"] = 0.9 - 2 * d, 0.9 + 2 * d
    f = qmon.figures(front, dec, 0.0)
    assert f["sign_ok"] == 0 and f["states_ok"] == 0
    front, dec = synthetic_front(zero_offsets())
    front[0]["fed_deg"] = -0.2                                   # the drivers fed the wrong sign
    assert qmon.figures(front, dec, 0.0)["sign_ok"] == 0


def test_figures_refuse_missing_and_garbled_inputs():
    front, dec = synthetic_front(zero_offsets())
    with pytest.raises(qmon.QmonError):                          # a case missing
        qmon.figures(front[:-1], dec[:-1], 0.0)
    with pytest.raises(qmon.QmonError):                          # decisions and cases unequal
        qmon.figures(front, dec[:-1], 0.0)
    twice = [dict(f) for f in front]
    twice[3]["rot"] = 0                                          # a state given twice, another not at all
    with pytest.raises(qmon.QmonError):
        qmon.figures(twice, dec, 0.0)
    same = [dict(f) for f in front]
    same[1]["fed_deg"] = same[0]["fed_deg"]                      # +1 and -1 deg fed alike
    with pytest.raises(qmon.QmonError):
        qmon.figures(same, dec, 0.0)
    flat = [dict(f) for f in front]
    flat[1]["xa"], flat[1]["xb"] = flat[0]["xa"], flat[0]["xb"]  # no gain
    with pytest.raises(qmon.QmonError):
        qmon.figures(flat, dec, 0.0)
    with pytest.raises(qmon.QmonError):                          # no comparator offset
        qmon.figures(front, dec, float("nan"))


def dec_line(k, dec=1.8, st=1.8, o1=0.0, o2=1.8, dab=0.01):
    return f"qmon_dec k={k} dec_v={dec} st_v={st} o1_v={o1} o2_v={o2} dab_v={dab}"


def test_parse_decisions():
    log = "\n".join(dec_line(k, dec=1.8 if k % 2 else 0.0) for k in range(32))
    rows = qmon.parse_decisions(log, VDD, 32)
    assert [r[0] for r in rows] == [k % 2 for k in range(32)]
    assert rows[0][1] == pytest.approx(0.01)
    with pytest.raises(qmon.QmonError):              # a case missing
        qmon.parse_decisions("\n".join(dec_line(k) for k in range(31)), VDD, 32)
    with pytest.raises(qmon.QmonError):              # garbled
        qmon.parse_decisions(log + "\nqmon_dec k=3 dec_v=x", VDD, 32)
    with pytest.raises(qmon.QmonError):              # dec between levels
        qmon.parse_decisions(log.replace(dec_line(3, dec=1.8), dec_line(3, dec=0.9)), VDD, 32)
    with pytest.raises(qmon.QmonError):              # the latch never fired
        qmon.parse_decisions(log.replace(dec_line(4, dec=0.0), dec_line(4, dec=0.0, o1=1.8)), VDD, 32)
    with pytest.raises(qmon.QmonError):              # strobe low
        qmon.parse_decisions(log.replace(dec_line(4, dec=0.0), dec_line(4, dec=0.0, st=0.1)), VDD, 32)


def search_log(offset):
    """The lines the deck's search prints for a comparator whose dec = 1 while mid < offset."""
    lo, hi, out = -qmon.SEARCH_SPAN / 2, qmon.SEARCH_SPAN / 2, []
    for _ in range(qmon.SEARCH_STEPS):
        mid = (lo + hi) / 2
        d = 1 if mid < offset else 0
        out.append(f"qmon_search mid_v={mid!r} dec_v={1.8 * d} st_v=1.8 o1_v={0.0 if d else 1.8} "
                   f"o2_v={1.8 if d else 0.0}")
        lo, hi = (mid, hi) if d else (lo, mid)
    return "\n".join(out)


def test_parse_search():
    step = qmon.SEARCH_SPAN / 2 ** qmon.SEARCH_STEPS
    assert qmon.parse_search(search_log(0.0021), VDD) == pytest.approx(0.0021, abs=step)
    assert qmon.parse_search(search_log(-0.0035), VDD) == pytest.approx(-0.0035, abs=step)
    with pytest.raises(qmon.QmonError):              # a step missing
        qmon.parse_search("\n".join(search_log(0.001).splitlines()[:-1]), VDD)
    with pytest.raises(qmon.QmonError):              # offset beyond the search's span
        qmon.parse_search(search_log(0.02), VDD)
    with pytest.raises(qmon.QmonError):              # a step out of order
        lines = search_log(0.001).splitlines()
        qmon.parse_search("\n".join([lines[1], lines[0]] + lines[2:]), VDD)


def test_read_wrdata_refuses_missing_and_short(tmp_path):
    with pytest.raises(qmon.QmonError):
        qmon.read_wrdata(tmp_path / "none.txt", ["a"])
    p = tmp_path / "w.txt"
    np.savetxt(p, np.zeros((20, 3)))
    with pytest.raises(qmon.QmonError):
        qmon.read_wrdata(p, ["a", "b"])
    np.savetxt(p, np.arange(40.0).reshape(20, 2))
    t, w = qmon.read_wrdata(p, ["a"])
    assert w["a"][1] == 3.0


def test_input_load_known_charge():
    """A pin whose current is C dv/dt of 5 fF reads 5 fF."""
    t = np.linspace(0, qmon.T_START + 6 * TP, 200001)
    v = square(t, qmon.TD0, TP / 2, tr=40e-12)
    i = 5e-15 * np.gradient(v, t)
    assert qmon.input_load_ff(t, {"i": v, "ii": i}, VDD) == pytest.approx(5.0, rel=0.02)


def test_power_sign_and_value():
    t = np.linspace(0, qmon.T_START + 4 * TP, 1001)
    assert qmon.power_uw(t, {"idd": np.full_like(t, 500e-6)}, VDD) == pytest.approx(900.0)
    with pytest.raises(qmon.QmonError):
        qmon.power_uw(t, {"idd": np.full_like(t, -500e-6)}, VDD)


def test_edges_take_off_the_drivers_skew():
    cases = [(0, 0, 0, 1), (0, 0, 0, -1)]
    skew = {"i": (3e-12, -1e-12), "ib": (0.0, 2e-12), "q": (0.0, 0.0), "qb": (-4e-12, 0.0)}
    t_end = qmon.seg_start(1)
    for phase in qmon.PHASES:
        plain = qmon.edges(phase, cases, t_end)
        moved = qmon.edges(phase, cases, t_end, skew)
        assert len(plain) == len(moved)
        for (t0, l0), (t1, l1) in zip(plain, moved):
            assert l0 == l1
            assert t1 - t0 == pytest.approx(-skew[phase][0 if l0 else 1], abs=1e-18)


def drivers_wave(shifts):
    """Pins whose rising and falling edges sit at their nominal times plus shifts[p] = (rise, fall)."""
    t = np.linspace(0, qmon.T_START + (qmon.DRV_PERIODS + 0.25) * TP, 120001)
    w = {}
    for p in qmon.PHASES:
        r, f = shifts[p]
        rise = qmon.TD0 + qmon.NOMINAL[p] * TP + r
        w[p] = square(t, rise, TP / 2 + f - r)
    return t, w


def test_driver_skew_known_answer_and_refusals():
    shifts = {"i": (4e-12, 2e-12), "ib": (0.0, 0.0), "q": (-2e-12, 6e-12), "qb": (0.0, -2e-12)}
    t, w = drivers_wave(shifts)
    sk = qmon.driver_skew(t, w, VDD)
    common = np.mean([v for pair in shifts.values() for v in pair])      # 1 ps
    for p in qmon.PHASES:
        assert sk[p][0] == pytest.approx(shifts[p][0] - common, abs=2e-14), p
        assert sk[p][1] == pytest.approx(shifts[p][1] - common, abs=2e-14), p
    assert sk["q"][1] > sk["i"][1] > sk["q"][0]                         # the order of unequal values kept
    # a pin held (no edges in the measured period) is refused
    w["qb"] = np.zeros_like(t)
    with pytest.raises(qmon.QmonError):
        qmon.driver_skew(t, w, VDD)


def test_drivers_deck_runs_the_nominal_phases():
    deck = qmon.drivers_deck("h.sp", "n.sp", VDD)
    assert "wrdata drivers.txt v(i) v(ib) v(q) v(qb)" in deck
    assert "Vrt rt 0 0" in deck and "Xmon vddm 0 im ib q qb s2 s1 s0 ch rt clk ibmon dec mon" in deck
