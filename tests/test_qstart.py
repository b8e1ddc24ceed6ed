"""Tests of the start-up bench's own code (benches/qstart.py): its figures from waveforms of known
answer (a divider that divides, one that is dead, one at the wrong rate, one misordered, one with
half-swing outputs, one that starts late), the latest start picked in both orders, the deck it
writes, and missing or garbled inputs, which must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import qstart  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
FT = 2.5e9                   # the stand-in tank's frequency
T_END = 200e-9               # s: stand-in runs are shorter than the bench's; the window is the same 50 ns
DT = 5e-12


def run(starts=(0.0, 0.0, 0.0, 0.0), ratio=2.0, order=(0, 1, 2, 3), lo=0.0, hi=VDD, amp=0.6, dead=(),
        t_end=T_END):
    """Stand-in vectors: a tank of amp a side at FT from t = 0; phase k (I, Q, Ib, Qb) a square wave
    at FT / ratio between lo and hi, rising at (order[k] x 90 deg) of its period, from starts[k] on
    (0 V before); a phase in `dead` stays at 0 V."""
    t = np.arange(0.0, t_end + DT / 2, DT)
    w = {"t": t, "outp": amp * np.sin(2 * math.pi * FT * t), "outn": -amp * np.sin(2 * math.pi * FT * t)}
    fp = FT / ratio
    for k, name in enumerate(qstart.PHASES):
        # high while sin(theta) > 0, theta = 2 pi fp t - phase: rising at theta = 0
        ph = 2 * math.pi * order[k] / 4
        sq = 0.5 * (1 + np.tanh(30 * np.sin(2 * math.pi * fp * t - ph)))
        v = lo + (hi - lo) * sq
        v = np.where(t >= starts[k], v, 0.0)
        w[name] = np.zeros_like(t) if name in dead else v
    return w


def test_dividing_reads_zero():
    f = qstart.start_figures(run(), VDD)
    assert f["start_err"] == 0 and f["start_count_err"] == 0 and f["start_order_err"] == 0
    assert f["edges_expected"] == pytest.approx(62.5, abs=0.6)
    assert f["ftank_ghz"] == pytest.approx(2.5, rel=1e-3)
    assert f["fphase_ghz"] == pytest.approx(1.25, rel=1e-3)
    assert f["start_skew_deg"] < 1.0
    assert f["phase_high_min"] > 0.99 and f["phase_low_max"] < 0.01
    assert f["tank_amp_v"] == pytest.approx(0.6, rel=1e-3)


def test_tank_that_starts_late_with_noise_before():
    # before 80 ns the tank is a small noisy signal crossing zero at random (many more crossings than
    # the tank's own rate), then it runs at FT, and the phases rise from 100 ns: the figures are those
    # of the window alone, and the start's amplitude the tank's over 90..100 ns
    w = run(starts=(100e-9,) * 4)
    rng = np.random.default_rng(1)
    early = w["t"] < 80e-9
    noise = 1e-3 * rng.standard_normal(w["t"].size)
    w["outp"] = np.where(early, noise, w["outp"])
    w["outn"] = np.where(early, -noise, w["outn"])
    f = qstart.start_figures(w, VDD)
    assert f["start_err"] == 0
    assert f["ftank_ghz"] == pytest.approx(2.5, rel=1e-3)
    assert f["t_start_us"] == pytest.approx(0.100, abs=0.0009)
    assert f["start_amp_v"] == pytest.approx(0.6, rel=1e-3)


def test_dead_divider_counts_every_phase():
    f = qstart.start_figures(run(dead=("i", "q", "ib", "qb")), VDD)
    assert f["start_count_err"] == pytest.approx(4 * 63, abs=4)       # every phase about 62.5 short
    assert f["phase_high_min"] == 0.0
    assert f["t_start_us"] == -1 and f["start_amp_v"] == -1


def test_one_dead_phase_shows():
    f = qstart.start_figures(run(dead=("ib",)), VDD)
    assert 62 <= f["start_count_err"] <= 64
    assert f["start_order_err"] == 1                                 # Q -> Ib broken (Ib has no step of its own)
    assert f["edges_ib"] == 0 and f["edges_i"] > 60


def test_wrong_rate_counts():
    # divide by 4 (half the edges) and by 1 (twice): both miss by about half the expected count a phase
    for ratio in (4.0, 1.0):
        f = qstart.start_figures(run(ratio=ratio), VDD)
        assert f["start_count_err"] >= 4 * 30, ratio


def test_swapped_q_and_qb_is_an_order_error():
    f = qstart.start_figures(run(order=(0, 3, 2, 1)), VDD)          # Q rises where Qb should
    assert f["start_count_err"] == 0 and f["start_order_err"] == 4


def test_half_swing_has_no_edge():
    f = qstart.start_figures(run(lo=0.3 * VDD, hi=0.7 * VDD), VDD)
    assert f["start_count_err"] >= 4 * 60
    assert f["phase_high_min"] == pytest.approx(0.7, abs=0.01)
    assert f["phase_low_max"] == pytest.approx(0.3, abs=0.01)


def test_late_start_picks_the_latest_phase_in_both_orders():
    a = qstart.start_figures(run(starts=(20e-9, 60e-9, 20e-9, 20e-9)), VDD)
    b = qstart.start_figures(run(starts=(60e-9, 20e-9, 20e-9, 20e-9)), VDD)
    for f in (a, b):
        assert f["start_err"] == 0
        assert f["t_start_us"] == pytest.approx(0.060, abs=0.0009)  # within a divided period (0.8 ns)
        assert f["start_amp_v"] == pytest.approx(0.6, rel=1e-3)


def test_start_outside_window_still_started():
    # a phase that stops 10 ns before the end has no run to the end: t_start -1, and counts show it
    w = run()
    s = w["t"] > T_END - 10e-9
    w["q"] = np.where(s, 0.0, w["q"])
    f = qstart.start_figures(w, VDD)
    assert f["t_start_us"] == -1
    assert f["edges_q"] < f["edges_expected"] - 5


def test_run_start():
    e = np.array([1.0, 2.0, 3.0, 10.0, 11.0, 12.0])
    assert qstart.run_start(e, 12.5, 1.0) == 10.0
    assert qstart.run_start(e, 14.0, 1.0) is None                     # last edge too far from the end
    assert qstart.run_start(np.array([]), 1.0, 1.0) is None
    assert qstart.run_start(np.array([1.0, 2.0]), 2.0, 1.0) == 1.0
    with pytest.raises(MeasureError):
        qstart.run_start(e, 12.5, 0.0)


def test_missing_or_garbled_input_fails():
    w = run()
    del w["qb"]
    with pytest.raises(MeasureError):
        qstart.start_figures(w, VDD)
    w = run()
    w["i"] = w["i"].copy()
    w["i"][100] = np.nan
    with pytest.raises(MeasureError):
        qstart.start_figures(w, VDD)
    with pytest.raises(MeasureError):
        qstart.start_figures(run(t_end=40e-9), VDD)                   # shorter than the window
    with pytest.raises(MeasureError):
        qstart.start_figures(run(), 0.0)
    w = run(amp=0.0)                                                  # a still tank: no edge to count against
    with pytest.raises(MeasureError):
        qstart.start_figures(w, VDD)


def test_ties():
    assert qstart.bits_of(16) == "vdd vss vss vss vss"
    assert qstart.bits_of(1) == "vss vss vss vss vdd"
    assert qstart.trim_ties(32).split() == ["hi", "vss", "vss", "vss", "vss", "vss"] * 8
    assert qstart.trim_ties(1).split()[:6] == ["vss"] * 5 + ["hi"]
    for bad in (32, -1, 1.0):
        with pytest.raises(ValueError):
            qstart.bits_of(bad)
    with pytest.raises(ValueError):
        qstart.trim_ties(64)


def test_deck_has_no_preset_and_the_power_up(tmp_path):
    deck, data = qstart.write_deck("tt", tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    text = deck.read_text()
    assert ".ic" not in text.lower() and ".nodeset" not in text.lower()
    assert "Ven en 0 pwl(0 0 1e-09 0 1.1e-09 {vdd})" in text
    assert "Xvco vdd vss vtune vdd vss vss vss vss fast ib_vco lp ln outp outn vco" in text
    assert "Vfast fast 0 {vdd}" in text
    assert "Vtn vts 0 {0.472222*vdd}" in text
    assert "Xqdiv vdd vss outp outn vb_cml " + qstart.trim_ties(32) + " i ib q qb qdiv" in text
    assert "Xpresc vdd vss outp outn vb_cml vss pck presc" in text
    assert f"wrdata {data}" in text
