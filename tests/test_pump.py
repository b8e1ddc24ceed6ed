"""Short tests of the pump bench's measurements (benches/pump.py): the tone, the spur, the pulse width,
the modulator's offsets, the net-charge interpolation and its sign."""
import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
pump = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pump)

F = pump.FREF


def uneven_time(t_end, seed=3):
    """Unevenly spaced samples, as the simulator's own steps (fixed seed)."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 20e-12, int(t_end / 5e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_end + 20e-12]


def test_tone_amplitude_and_frequency():
    t = uneven_time(170e-9)
    v = 0.85 + 1.3e-3 * np.sin(2 * np.pi * F * t + 0.4) + 0.4e-3 * np.sin(2 * np.pi * 3 * F * t)
    a1, _ = pump.tone(t, v, F, 10e-9, 170e-9)
    a2, _ = pump.tone(t, v, 2 * F, 10e-9, 170e-9)
    a3, _ = pump.tone(t, v, 3 * F, 10e-9, 170e-9)
    assert a1 == pytest.approx(1.3e-3, rel=2e-3)       # a factor of 2 (peak against peak-to-peak) fails
    assert a2 < 2e-6                                   # nothing at 200 MHz
    assert a3 == pytest.approx(0.4e-3, rel=5e-3)       # a tone elsewhere is not read at 100 MHz


def test_tone_removes_drift_of_either_sign():
    t = uneven_time(170e-9)
    for slope in (+2e5, -2e5):                         # V/s: 32 mV over the window, far above the tone
        v = 0.85 + slope * t + 0.5e-3 * np.cos(2 * np.pi * F * t)
        a, _ = pump.tone(t, v, F, 10e-9, 170e-9)
        assert a == pytest.approx(0.5e-3, rel=5e-3)


def test_tone_phase_follows_the_sign():
    t = uneven_time(90e-9)
    c_pos = pump.tone_c(t, 1e-3 * np.sin(2 * np.pi * F * t), F, 10e-9, 90e-9)
    c_neg = pump.tone_c(t, -1e-3 * np.sin(2 * np.pi * F * t), F, 10e-9, 90e-9)
    assert abs(c_pos + c_neg) < 1e-6 and abs(c_pos) == pytest.approx(1e-3, rel=2e-3)


def test_tone_rejects_bad_windows_and_data():
    t = uneven_time(90e-9)
    v = np.sin(2 * np.pi * F * t)
    with pytest.raises(pump.BenchError):
        pump.tone(t, v, F, 10e-9, 85e-9)               # 7.5 periods, not whole
    with pytest.raises(pump.BenchError):
        pump.tone(t, v, F, 10e-9, 190e-9)              # beyond the data
    with pytest.raises(pump.BenchError):
        pump.tone(t[:-1], v, F, 10e-9, 80e-9)          # garbled: lengths differ
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(pump.BenchError):
        pump.tone(t, bad, F, 10e-9, 80e-9)
    with pytest.raises(pump.BenchError):
        pump.tone(t[::-1], v, F, 10e-9, 80e-9)         # time running backwards


def test_spur_narrow_band_fm():
    # 30 MHz/V x 1 mV = 30 kHz peak deviation at 100 MHz: beta = 3e-4, sidebands beta/2 = -76.48 dBc
    assert pump.spur_dbc(30e6, 1e-3, F) == pytest.approx(20 * math.log10(1.5e-4), abs=1e-9)
    assert pump.spur_dbc(-30e6, 1e-3, F) == pump.spur_dbc(30e6, 1e-3, F)   # Kvco's sign does not matter
    assert pump.spur_dbc(30e6, 2e-3, F) - pump.spur_dbc(30e6, 1e-3, F) == pytest.approx(6.0206, abs=1e-3)
    assert pump.spur_dbc(30e6, 1e-3, 2 * F) - pump.spur_dbc(30e6, 1e-3, F) == pytest.approx(-6.0206, abs=1e-3)
    for args in ((0.0, 1e-3, F), (30e6, -1e-3, F), (30e6, float("nan"), F), (30e6, 1e-3, 0.0), (30e6, 2.0, F)):
        with pytest.raises(pump.BenchError):
            pump.spur_dbc(*args)


def test_worst_spur_in_both_orders():
    kv = 30e6
    lo, hi = {1: 1e-3, 2: 3e-3}, {1: 3e-3, 2: 1e-3}
    assert pump.worst_spur(kv, lo) == (pump.spur_dbc(kv, 3e-3, 2 * F), 2)
    assert pump.worst_spur(kv, hi) == (pump.spur_dbc(kv, 3e-3, F), 1)
    with pytest.raises(pump.BenchError):
        pump.worst_spur(kv, {})


def test_pulse_width():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 3e-9) & (t < 3.2e-9), 1.8, 0.0)
    assert pump.pulse_width(t, v, 0.9, 2e-9, 5e-9) == pytest.approx(200e-12, abs=2e-12)
    with pytest.raises(pump.BenchError):
        pump.pulse_width(t, v, 0.9, 4e-9, 5e-9)        # no pulse in the window
    with pytest.raises(pump.BenchError):
        pump.pulse_width(t, np.where(t > 3e-9, 1.8, 0.0), 0.9, 2e-9, 5e-9)   # never falls


def test_mash_offsets_at_one_half():
    e, seq = pump.mash_offsets(17)
    assert len(e) == 17 and e[0] == 0.0
    n_mean = pump.INT_WORD + (pump.FRAC_WORD + 0.5) / 2 ** 24
    tvco = pump.TREF / n_mean
    # e_k - e_{k-1} = (N_k - N_mean) T_vco: the later edge for the longer division
    assert np.allclose(np.diff(e), (np.asarray(seq[1:]) - n_mean) * tvco)
    assert min(seq) >= 21 and max(seq) <= 29
    assert abs(np.mean(seq[1:]) - n_mean) < 0.2
    assert np.ptp(e) < 4 * tvco                         # a second-order shaped phase: a few cycles at most


def test_next_offset_sign():
    # more charge into vctrl than zero: fb must come later (the pump's dn follows the pfd's up)
    assert pump.next_offset(-200e-12, +15e-15) == pytest.approx(-150e-12)
    assert pump.next_offset(-200e-12, -15e-15) == pytest.approx(-250e-12)
    with pytest.raises(pump.BenchError):
        pump.next_offset(0.0, 1e-12)                   # a 3 ns step: a broken pump
    with pytest.raises(pump.BenchError):
        pump.next_offset(0.0, float("nan"))


def test_at_zero_charge_interpolates_and_checks_the_sign():
    a = (-200e-12, +15e-15, {"x": 2e-3 + 0j})
    b = (-150e-12, -5e-15, {"x": 1e-3 + 1e-3j})
    tones, x = pump.at_zero_charge(a, b)
    assert x == pytest.approx(0.75)
    assert tones["x"] == pytest.approx(1.25e-3 + 0.75e-3j)
    # same runs in the other order: the same answer
    tones2, x2 = pump.at_zero_charge(b, a)
    assert x2 == pytest.approx(0.25) and tones2["x"] == pytest.approx(tones["x"])
    # charge rising as fb comes later: up and dn not crossed, which must fail
    with pytest.raises(pump.BenchError):
        pump.at_zero_charge((-200e-12, -15e-15, {"x": 0j}), (-150e-12, +5e-15, {"x": 0j}))
    with pytest.raises(pump.BenchError):
        pump.at_zero_charge(a, (-150e-12, +15e-15, {"x": 0j}))   # equal charges
    with pytest.raises(pump.BenchError):
        pump.at_zero_charge(a, (-150e-12, -5e-15, {"y": 0j}))    # different tones


def test_read_columns_rejects_garbled(tmp_path):
    good = tmp_path / "good.txt"
    t = np.linspace(0, 1e-9, 20)
    np.savetxt(good, np.column_stack([t, t * 2, t, t * 3]))
    w = pump.read_columns(good, ["a", "b"])
    assert np.allclose(w["b"], t * 3)
    with pytest.raises(pump.BenchError):
        pump.read_columns(good, ["a", "b", "c"])       # a missing column
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(pump.BenchError):
        pump.read_columns(bad, ["a"])
    with pytest.raises(pump.BenchError):
        pump.read_columns(tmp_path / "missing.txt", ["a"])


def test_bench_fails_without_its_environment(monkeypatch):
    for k in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert pump.main() != 0


def test_bench_fails_at_a_corner_with_no_gain(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    assert pump.main() != 0


def test_pattern_period():
    assert pump.pattern_period([23, 25, 24, 26] * 3) == 4
    assert pump.pattern_period([24] * 5) == 1
    assert pump.pattern_period([23, 25, 24, 26, 23, 25, 24, 26, 23]) == 4
    with pytest.raises(pump.BenchError):
        pump.pattern_period([23, 25, 24, 26, 23, 25, 24, 27])
    _, seq = pump.mash_offsets(pump.N_WARM + pump.N_WIN + 1)
    p = pump.pattern_period(seq[1:])
    assert pump.N_WIN % p == 0 and pump.N_WIN >= 2 * p


def test_tone_drift_over_a_longer_pattern():
    # a waveform that repeats every 4 periods (the modulator's pattern) plus a ramp: the drift taken
    # between whole patterns leaves the 100 MHz tone exact; taken between single periods it would not
    t = uneven_time(170e-9)
    v = 0.85 + 1e5 * t + 0.7e-3 * np.sin(2 * np.pi * F * t) + 2e-3 * np.sin(2 * np.pi * F / 4 * t + 1.0)
    a, _ = pump.tone(t, v, F, 10e-9, 170e-9, period=4 * pump.TREF)
    assert a == pytest.approx(0.7e-3, rel=5e-3)
    with pytest.raises(pump.BenchError):
        pump.tone(t, v, F, 10e-9, 130e-9, period=5 * pump.TREF)   # 12 periods: no whole pattern of 5
