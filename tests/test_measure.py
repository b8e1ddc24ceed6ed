"""Tests of the measurement library (benches/measure.py): known answers tight enough to catch a factor
of 2, a swapped edge or a swapped sign; both orders wherever a worst is picked; and missing or
garbled inputs, which must raise."""
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import (MeasureError, band_overlap, correction_ok, count_err, divider_delays, edges,  # noqa: E402
                     freq_err_ppm, frequency, lock_err, mean_power, modulator_clocks, n_cmd_err, phase_errors,
                     quad_phases, read_wrdata, swing_edges)

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.mash import sequence  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F_OSC = 2.45e9
T_REF = 10e-9          # 100 MHz reference


def sine(f, cycles, per_cycle=100, jitter=0.0, seed=1):
    """A sine of f Hz, phase 0 at t = 0, sampled per_cycle times a cycle; jitter moves each sample
    by up to that share of a step (seeded), as a simulator's uneven steps do."""
    n = int(cycles * per_cycle) + 1
    t = np.arange(n) / (f * per_cycle)
    if jitter:
        rng = np.random.default_rng(seed)
        t[1:-1] += rng.uniform(-jitter, jitter, n - 2) / (f * per_cycle)
    return t, np.sin(2 * np.pi * f * t)


# ----------------------------------------------------------------------------- edges

def test_edges_rising_of_a_sine_sit_on_whole_periods():
    t, v = sine(F_OSC, 20)
    e = edges(t, v, 0.0, rising=True)
    k = np.arange(1, e.size + 1)           # t = 0 is the first sample, not a crossing from below
    assert e.size == 19
    assert np.max(np.abs(e - k / F_OSC)) < 1e-15


def test_edges_falling_sit_half_a_period_later():
    t, v = sine(F_OSC, 20)
    e = edges(t, v, 0.0, rising=False)
    assert e.size == 20
    assert np.max(np.abs(e - (np.arange(e.size) + 0.5) / F_OSC)) < 1e-15


def test_edges_interpolate_a_ramp_exactly_at_the_level():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 0.4, 1.2, 1.8])
    assert edges(t, v, 0.9)[0] == pytest.approx(1e-9 + 0.5 / 0.8 * 1e-9, rel=1e-12)
    assert edges(t, v, 0.9, rising=False).size == 0
    assert edges(t, v[::-1], 0.9, rising=False)[0] == pytest.approx(2e-9 - 0.5 / 0.8 * 1e-9, rel=1e-12)


@pytest.mark.parametrize("t, v", [
    (None, [0, 1]),
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),          # time not increasing
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),          # a repeated time
    ([0.0, 1.0, 2.0], [0.0, 1.0]),               # lengths differ
    ([[0.0, 1.0]], [[0.0, 1.0]]),                # two dimensions
    (["a", "b"], [0, 1]),
])
def test_edges_refuses_garbled_waveforms(t, v):
    with pytest.raises(MeasureError):
        edges(t, v, 0.5)


def test_edges_refuses_a_nan_level():
    with pytest.raises(MeasureError):
        edges([0.0, 1.0], [0.0, 1.0], float("nan"))


# ----------------------------------------------------------------------------- frequency

def test_frequency_of_a_2g45_sine_on_uneven_steps():
    t, v = sine(F_OSC, 200, per_cycle=50, jitter=0.3)
    assert frequency(t, v) == pytest.approx(F_OSC, rel=1e-6)


def test_frequency_of_a_square_wave_at_its_mid_level():
    # a 1.25 GHz rail-to-rail clock with 20 ps edges, read at vdd/2
    f, tr = 1.25e9, 20e-12
    t = np.arange(0, 100e-9, 1e-12)
    phase = (t * f) % 1.0
    v = np.clip((np.minimum(phase, 1 - phase) * 2 - 0.5) / (tr * f * 2) + 0.5, 0, 1) * 1.8
    assert frequency(t, v, level=0.9) == pytest.approx(f, rel=1e-6)


def test_frequency_skips_the_first_share():
    # 2.0 GHz for the first half, then 2.5 GHz, phase continuous: skip=0.5 reads the second part only
    t = np.linspace(0, 40e-9, 400001)
    f1, f2, ts = 2.0e9, 2.5e9, 20e-9
    phase = np.where(t < ts, f1 * t, f1 * ts + f2 * (t - ts))
    v = np.sin(2 * np.pi * phase)
    assert frequency(t, v, skip=0.5) == pytest.approx(f2, rel=1e-6)
    assert frequency(t, v, skip=0.0) == pytest.approx((f1 + f2) / 2, rel=0.02)


def test_frequency_needs_five_crossings():
    t, v = sine(1e9, 3.5)                  # three rising crossings after t = 0
    with pytest.raises(MeasureError):
        frequency(t, v, skip=0.0)
    with pytest.raises(MeasureError):
        frequency(np.linspace(0, 1e-9, 100), np.full(100, 0.3))   # a dead oscillator


@pytest.mark.parametrize("skip", [-0.1, 1.0, float("nan"), None])
def test_frequency_refuses_a_bad_skip(skip):
    t, v = sine(F_OSC, 20)
    with pytest.raises(MeasureError):
        frequency(t, v, skip=skip)


# ----------------------------------------------------------------------------- band_overlap

def test_band_overlap_known_pairs_worst_last():
    # centres 1.8, 2.6, 3.5 GHz: pair 0 = 100 (2.6 - 2.0) / 0.8 = 75 %, pair 1 = 100 (3.2 - 3.0) / 0.9 = 22.2 %
    worst, pair = band_overlap([1.0e9, 2.0e9, 3.0e9], [2.6e9, 3.2e9, 4.0e9])
    assert pair == pytest.approx([75.0, 200 / 9], rel=1e-12)
    assert worst == pytest.approx(200 / 9, rel=1e-12)


def test_band_overlap_known_pairs_worst_first():
    # the same bands mirrored: the 22.2 % pair now comes first
    lo = [1.0e9, 1.8e9, 2.4e9]
    hi = [2.0e9, 3.0e9, 4.0e9]
    # centres 1.5, 2.4, 3.2: pair 0 = 100 (2.0 - 1.8) / 0.9 = 22.2 %, pair 1 = 100 (3.0 - 2.4) / 0.8 = 75 %
    worst, pair = band_overlap(lo, hi)
    assert pair == pytest.approx([200 / 9, 75.0], rel=1e-12)
    assert worst == pytest.approx(200 / 9, rel=1e-12)


def test_band_overlap_gap_reads_negative():
    worst, pair = band_overlap([1.0e9, 2.2e9], [2.0e9, 3.2e9])   # a 0.2 GHz hole, spacing 1.2 GHz
    assert worst == pytest.approx(-100 * 0.2 / 1.2, rel=1e-12)


@pytest.mark.parametrize("lo, hi", [
    ([2.0e9, 1.0e9, 3.0e9], [3.0e9, 2.0e9, 4.0e9]),   # band 1 below band 0
    ([1.0e9, 3.0e9, 2.0e9], [2.0e9, 4.0e9, 3.0e9]),   # band 2 below band 1
])
def test_band_overlap_band_not_rising_reads_minus_100_in_both_places(lo, hi):
    worst, pair = band_overlap(lo, hi)
    assert worst == -100.0
    assert np.sum(pair == -100.0) == 1


def test_band_overlap_equal_centres_read_minus_100():
    worst, _ = band_overlap([1.0e9, 1.0e9], [2.0e9, 2.0e9])
    assert worst == -100.0


@pytest.mark.parametrize("lo, hi", [
    ([1.0e9], [2.0e9]),                       # one band: no pair
    ([1.0e9, 2.0e9], [2.0e9]),                # lengths differ
    ([1.0e9, 2.0e9], [2.5e9, np.nan]),
    ([1.0e9, 2.0e9], [0.5e9, 3.0e9]),         # highest below lowest
    (None, [1.0e9, 2.0e9]),
    ([], []),
])
def test_band_overlap_refuses_garbled_bands(lo, hi):
    with pytest.raises(MeasureError):
        band_overlap(lo, hi)


# ----------------------------------------------------------------------------- phase_errors, lock_err

REF = np.arange(40) * T_REF + 5e-9


def test_phase_errors_late_feedback_reads_positive():
    assert phase_errors(REF, REF + 400e-12, T_REF) == pytest.approx(np.full(40, 400e-12), abs=1e-18)


def test_phase_errors_early_feedback_reads_negative():
    assert phase_errors(REF, REF - 400e-12, T_REF) == pytest.approx(np.full(40, -400e-12), abs=1e-18)


def test_phase_errors_each_edge_its_own_and_the_nearest():
    err = np.linspace(-4e-9, 4.5e-9, 40)     # up to 0.45 period either way
    fb = np.sort(REF + err)
    assert phase_errors(REF, fb, T_REF) == pytest.approx(err, abs=1e-18)
    # a stray feedback edge far from every reference edge is ignored
    stray = np.sort(np.append(fb, REF[10] + 5.0e-9 + 0.2e-9))
    assert phase_errors(REF, stray, T_REF)[10] == pytest.approx(err[10], abs=1e-18)


def test_phase_errors_lost_edge_raises():
    fb = np.delete(REF + 400e-12, 17)
    with pytest.raises(MeasureError):
        phase_errors(REF, fb, T_REF)


@pytest.mark.parametrize("ref, fb, period", [
    (REF, REF, 0.0),
    (REF, REF, -T_REF),
    (REF, REF, float("nan")),
    (REF[::-1], REF, T_REF),
    (REF, np.append(REF[1:], REF[0]), T_REF),
    ([], REF, T_REF),
    (REF, [], T_REF),
    (REF, None, T_REF),
    (np.where(np.arange(40) == 3, np.nan, REF), REF, T_REF),
])
def test_phase_errors_refuses_garbled_edges(ref, fb, period):
    with pytest.raises(MeasureError):
        phase_errors(ref, fb, period)


def test_lock_err_uses_the_last_errors_and_their_magnitude():
    errors = np.concatenate([np.full(30, 400e-12), np.full(16, -20e-12)])
    assert lock_err(errors) == pytest.approx(20e-12, rel=1e-12)
    # one more error reaches back to the start: (400 - 16 * 20) / 17 ps
    assert lock_err(errors, last=17) == pytest.approx(80e-12 / 17, rel=1e-12)


def test_lock_err_mean_not_mean_of_magnitudes():
    # +-50 ps dithering around zero is a locked loop: the mean is 0, not 50 ps
    assert lock_err(np.tile([50e-12, -50e-12], 8)) == pytest.approx(0.0, abs=1e-24)


@pytest.mark.parametrize("errors, last", [
    (np.zeros(15), 16),
    ([], 16),
    (None, 16),
    (np.zeros(20), 0),
    (np.zeros(20), 2.5),
    (np.append(np.zeros(19), np.nan), 16),
])
def test_lock_err_refuses_short_or_garbled(errors, last):
    with pytest.raises(MeasureError):
        lock_err(errors, last=last)


# ----------------------------------------------------------------------------- count_err (R10)

T_OSC = 1 / 2.45e9
DELAY = 30e-12          # the divider's output follows the oscillator edge that ends a division


def divided(n_seq, extra=0):
    """Oscillator rising edges and divider edges for divisions of n_seq[k] cycles (+ extra)."""
    total = int(sum(n_seq)) + extra * len(n_seq) + 10
    osc = np.arange(total) * T_OSC + 1e-9
    idx = np.concatenate([[2], 2 + np.cumsum(np.asarray(n_seq) + extra)])
    return osc, osc[idx] + DELAY


def test_count_err_correct_division_reads_zero():
    n = [24, 25, 24, 25, 25, 24, 24, 25, 24, 25]
    osc, div = divided(n)
    assert count_err(osc, div, n) == 0


def test_count_err_one_n_plus_1_division_reads_one():
    n = [24, 25, 24, 25, 25, 24, 24, 25, 24, 25]
    wrong = list(n)
    wrong[6] += 1                           # the divider counts 25 where 24 was commanded, once
    osc, div = divided(wrong)
    assert count_err(osc, div, n) >= 1
    assert count_err(osc, div, n) == 1


def test_count_err_n_plus_1_every_time_reads_every_division():
    n = [24, 25, 24, 25, 25, 24, 24, 25, 24, 25]
    osc, div = divided(n, extra=1)
    assert count_err(osc, div, n) == len(n)


def test_count_err_sequence_order_matters():
    # the right counts in the wrong order are wrong divisions
    n = [24, 25] * 5
    osc, div = divided(n)
    assert count_err(osc, div, [25, 24] * 5) == 10


def test_count_err_edges_on_the_same_instant():
    # div edges exactly on oscillator edges: each division is (t_k, t_k+1], so it still counts N
    n = [24] * 6
    osc = np.arange(200) * T_OSC
    div = osc[np.arange(7) * 24 + 3]
    assert count_err(osc, div, n) == 0


def test_count_err_division_is_open_at_its_start_and_closed_at_its_end():
    # (t_k, t_k+1]: a division from 30 ps after osc edge 3 to exactly osc edge 27 holds edges 4..27 = 24
    osc = np.arange(100) * T_OSC
    div = np.array([osc[3] + DELAY, osc[27], osc[51] + DELAY])
    assert count_err(osc, div, [24, 24]) == 0
    assert count_err(osc, div, [23, 24]) == 1


def test_count_err_adds_lost_feedback_edges():
    n = [24] * 5
    osc, div = divided(n)
    assert count_err(osc, div, n, n_ref=40, n_fb=39) == 1
    assert count_err(osc, div, n, n_ref=39, n_fb=40) == 1
    assert count_err(osc, div, n, n_ref=40, n_fb=40) == 0


@pytest.mark.parametrize("case", ["short_n", "fractional_n", "one_count", "osc_late", "osc_early_end",
                                  "div_one", "div_unsorted", "nan_osc", "none_n", "negative_n"])
def test_count_err_refuses_garbled(case):
    n = [24] * 5
    osc, div = divided(n)
    args = dict(osc_edges=osc, div_edges=div, n_cmd=n)
    if case == "short_n":
        args["n_cmd"] = n[:4]
    elif case == "fractional_n":
        args["n_cmd"] = [24.5] * 5
    elif case == "one_count":
        args["n_ref"] = 40
    elif case == "osc_late":
        args["osc_edges"] = osc[osc > div[0] + T_OSC]
    elif case == "osc_early_end":
        args["osc_edges"] = osc[osc < div[-1] - T_OSC]
    elif case == "div_one":
        args["div_edges"] = div[:1]
    elif case == "div_unsorted":
        args["div_edges"] = div[::-1]
    elif case == "nan_osc":
        args["osc_edges"] = np.where(np.arange(osc.size) == 5, np.nan, osc)
    elif case == "none_n":
        args["n_cmd"] = None
    elif case == "negative_n":
        args["n_cmd"] = [-24] * 5
    with pytest.raises(MeasureError):
        count_err(**args)


# ----------------------------------------------------------------------------- n_cmd_err (R22, R27)

I_W, F_W = 24, 0x800005          # the loop bench's words
REF_SEQ = sequence(I_W, F_W, 1000)


def n_after(m):
    """The reference's N after m edges of its clock from reset release (0 edges: I)."""
    return I_W if m == 0 else REF_SEQ[m - 1]


def crossed_s(n):
    """N as the counters read it with S's two bits crossed between modulator and counters."""
    s = n & 3
    return (n & ~3) | ((s & 1) << 1) | (s >> 1)


def test_n_cmd_err_reads_zero_on_the_reference_at_its_alignment():
    # pre-rolled by 200 clocks: the logged divisions are N after 200, 201, ... edges
    logged = [n_after(200 + k) for k in range(60)]
    assert n_cmd_err(logged, I_W, F_W, 200) == 0
    # from reset, no pre-roll: the first division takes I, then the pipeline's zeros, then the sequence
    assert n_cmd_err([n_after(k) for k in range(40)], I_W, F_W, 0) == 0
    assert n_after(0) == 24 and len(set(REF_SEQ[100:160])) >= 4


def test_n_cmd_err_does_not_search_for_an_alignment():
    logged = [n_after(200 + k) for k in range(60)]
    for m in (199, 201):          # one clock either way is a wrong alignment, read as such
        assert n_cmd_err(logged, I_W, F_W, m) >= 20


def test_n_cmd_err_one_crossed_bit_counts_where_count_err_is_blind():
    # R22: S's bits crossed between modulator and counters. The counters divide by what they read,
    # so oscillator cycles and the N at their pins agree (count_err 0); against the reference every
    # division with S = 1 or 2 is wrong.
    ref = [n_after(200 + k) for k in range(40)]
    at_pins = [crossed_s(n) for n in ref]
    osc, div = divided(at_pins)
    assert count_err(osc, div, at_pins) == 0
    want = sum(1 for n in ref if n & 3 in (1, 2))
    assert want >= 5
    assert n_cmd_err(at_pins, I_W, F_W, 200) == want
    # crossed on one division only
    once = list(ref)
    k = next(i for i, n in enumerate(ref) if n & 3 in (1, 2))
    once[k] = crossed_s(once[k])
    assert n_cmd_err(once, I_W, F_W, 200) == 1


def test_n_cmd_err_with_count_err_catches_an_n_plus_1_division():
    # R10: the counters take the right N but count one more once: the word check reads 0, the
    # count check 1; the loop bench's lock_count is their sum.
    ref = [n_after(200 + k) for k in range(40)]
    counted = list(ref)
    counted[13] += 1
    osc, div = divided(counted)
    assert n_cmd_err(ref, I_W, F_W, 200) == 0
    assert count_err(osc, div, ref) == 1
    assert count_err(osc, div, ref) + n_cmd_err(ref, I_W, F_W, 200) >= 1


def test_n_cmd_err_reads_the_words():
    logged = [n_after(200 + k) for k in range(60)]
    assert n_cmd_err([n + 1 for n in logged], I_W + 1, F_W, 200) == 0
    assert n_cmd_err(logged, I_W + 1, F_W, 200) == 60
    assert n_cmd_err(logged, I_W, 0x2AAAAA, 200) >= 10
    # the dither's seed: its LSB reaches the output after about 420 clocks (model, these words)
    longer = [n_after(200 + k) for k in range(600)]
    assert n_cmd_err(longer, I_W, F_W, 200) == 0
    assert n_cmd_err(longer, I_W, F_W, 200, seed=0x155555) >= 1


@pytest.mark.parametrize("args", [
    ([], I_W, F_W, 0), (None, I_W, F_W, 0), ([24, np.nan], I_W, F_W, 0), ([24, 24.5], I_W, F_W, 0),
    ([[24, 24]], I_W, F_W, 0), ([24], I_W, F_W, -1), ([24], I_W, F_W, 2.5), ([24], I_W, F_W, None),
    ([24], 32, F_W, 0), ([24], I_W, 1 << 24, 0), ([24], I_W, -5, 0), ([24], None, F_W, 0),
    ([24], I_W, F_W, 0, (1 << 23) - 1), (["24"] * 2 + ["x"], I_W, F_W, 0),
])
def test_n_cmd_err_refuses_garbled(args):
    with pytest.raises(MeasureError):
        n_cmd_err(*args)


def test_modulator_clocks_counts_the_pre_roll_and_the_divisions_before_the_start():
    # 24 pre-roll pulses every 100 ps from 1.3 ns, then the divided clock every 10 ns from 5.1 ns;
    # the first logged division starts at the div edge of 45.0 ns, whose own clock edge follows at 45.1 ns
    mck = np.concatenate([1.3e-9 + np.arange(24) * 100e-12, 5.1e-9 + np.arange(8) * 10e-9])
    assert modulator_clocks(mck, 1.1e-9, 45.0e-9) == 24 + 4
    assert modulator_clocks(mck, 1.1e-9, 45.1e-9) == 24 + 4          # an edge on t_start is not before it
    assert modulator_clocks(mck, 1.1e-9, 45.2e-9) == 24 + 5
    assert modulator_clocks(mck, 1.35e-9, 45.0e-9) == 23 + 4         # edges before the release do not count
    # the loop bench's use: the logged divisions against the reference at that alignment
    m = modulator_clocks(mck, 1.1e-9, 45.0e-9)
    assert n_cmd_err([n_after(m + k) for k in range(20)], I_W, F_W, m) == 0


@pytest.mark.parametrize("args", [([], 1e-9, 2e-9), (None, 1e-9, 2e-9), ([3e-9, 2e-9], 1e-9, 4e-9),
                                  ([2e-9], 5e-9, 4e-9), ([2e-9], 1e-9, float("nan")), ([2e-9], 3e-9, 4e-9),
                                  ([2e-9], None, 4e-9)])
def test_modulator_clocks_refuses_garbled(args):
    with pytest.raises(MeasureError):
        modulator_clocks(*args)


# ----------------------------------------------------------------------------- freq_err_ppm (R22)

F_TGT = (I_W + F_W / 2 ** 24) * 100e6


def test_freq_err_ppm_of_oscillator_edges():
    for ppm in (+100.0, -100.0):
        osc = 1e-9 + np.arange(2000) / (F_TGT * (1 + ppm * 1e-6))
        assert freq_err_ppm(osc, I_W, F_W) == pytest.approx(ppm, abs=1e-3)
    osc = 1e-9 + np.arange(2000) / (F_TGT / 2)               # half the frequency
    assert freq_err_ppm(osc, I_W, F_W) == pytest.approx(-5e5, abs=1e-3)
    # the integer word counts: 25 instead of 24 is (24 + F) / (25 + F) - 1
    osc = 1e-9 + np.arange(2000) / F_TGT
    assert freq_err_ppm(osc, I_W + 1, F_W) == pytest.approx(1e6 * (F_TGT / (F_TGT + 100e6) - 1), abs=1e-3)


def test_freq_err_ppm_of_feedback_edges_with_their_counts():
    fb = 5e-9 + np.arange(41) * T_REF                          # feedback exactly on the reference
    assert freq_err_ppm(fb, 24, 0x800000, cycles=[25] * 40) == pytest.approx(1e6 * (25 / 24.5 - 1), rel=1e-9)
    assert freq_err_ppm(fb, 24, 0x800000, cycles=[24] * 40) == pytest.approx(1e6 * (24 / 24.5 - 1), rel=1e-9)
    assert freq_err_ppm(fb, 24, 0x800000, cycles=[24, 25] * 20) == pytest.approx(0.0, abs=1e-6)
    # R22: locked with S's bits crossed, the oscillator runs at the crossed word's mean ratio. The
    # crossing swaps N = 25 and 26 (S = 1 and 2), so over whole 4-division patterns (23, 25, 24, 26)
    # it moves nothing; the 40 divisions after 201 clocks hold a step of the pattern (25, 25), with
    # 11 N of 25 and 10 of 26, so the crossed words count one cycle more (model/mash.py).
    right = [n_after(201 + k) for k in range(40)]
    at_pins = [crossed_s(n) for n in right]
    assert sum(at_pins) == sum(right) + 1
    ratio = I_W + F_W / 2 ** 24
    ppm_right = freq_err_ppm(fb, I_W, F_W, cycles=right)
    ppm_crossed = freq_err_ppm(fb, I_W, F_W, cycles=at_pins)
    assert ppm_crossed == pytest.approx(1e6 * (sum(at_pins) / (40 * ratio) - 1), abs=1e-6)
    assert ppm_crossed - ppm_right == pytest.approx(1e6 / (40 * ratio), rel=1e-6)    # 1020 ppm


@pytest.mark.parametrize("case", ["one_edge", "unsorted", "nan", "counts_short", "count_zero",
                                  "count_fraction", "frac_wide", "int_zero", "fref_zero", "none"])
def test_freq_err_ppm_refuses_garbled(case):
    fb = 5e-9 + np.arange(11) * T_REF
    args = dict(edge_times=fb, int_word=I_W, frac_word=F_W, cycles=[24] * 10)
    if case == "one_edge":
        args.update(edge_times=fb[:1], cycles=None)
    elif case == "unsorted":
        args["edge_times"] = fb[::-1]
    elif case == "nan":
        args["edge_times"] = np.where(np.arange(11) == 4, np.nan, fb)
    elif case == "counts_short":
        args["cycles"] = [24] * 9
    elif case == "count_zero":
        args["cycles"] = [24] * 9 + [0]
    elif case == "count_fraction":
        args["cycles"] = [24.5] * 10
    elif case == "frac_wide":
        args["frac_word"] = 1 << 24
    elif case == "int_zero":
        args["int_word"] = 0
    elif case == "fref_zero":
        args["fref"] = 0.0
    elif case == "none":
        args["edge_times"] = None
    with pytest.raises(MeasureError):
        freq_err_ppm(**args)


# ----------------------------------------------------------------------------- divider_delays (R24)

def delay_edges(d_pre, d_ret):
    """Oscillator edges every T_OSC from 1 ns; pck d_pre after every 4th; fb d_ret after pck edge 7."""
    osc = 1e-9 + np.arange(200) * T_OSC
    pck = osc[2::4] + d_pre
    return osc, pck, pck[7] + d_ret


@pytest.mark.parametrize("d_pre, d_ret", [(150e-12, 80e-12), (60e-12, 230e-12)])
def test_divider_delays_known_in_both_orders(d_pre, d_ret):
    osc, pck, fb = delay_edges(d_pre, d_ret)
    got = divider_delays(osc, pck, fb)
    assert got == pytest.approx((d_pre, d_ret), abs=1e-16)


def test_divider_delays_reads_the_edges_before_not_after():
    # the pck edge after fb lies 1.5 ns on; the oscillator edge after pck 300 ps on: neither is read
    osc, pck, fb = delay_edges(100e-12, 50e-12)
    d_pre, d_ret = divider_delays(osc, pck, fb)
    assert 0 < d_pre < T_OSC and 0 < d_ret < pck[1] - pck[0]
    assert d_ret == pytest.approx(50e-12, abs=1e-16) and d_pre == pytest.approx(100e-12, abs=1e-16)


def test_divider_delays_needs_no_edge_after_the_one_it_reads():
    # the finding run may end soon after its fb edge: edges up to fb's pck edge and oscillator edge suffice
    osc, pck, fb = delay_edges(150e-12, 80e-12)
    assert divider_delays(osc[osc < pck[7]], pck[:8], fb) == pytest.approx((150e-12, 80e-12), abs=1e-16)


@pytest.mark.parametrize("case", ["fb_first", "pck_one_before", "pck_cut", "pck_lost", "osc_late", "osc_cut",
                                  "osc_lost", "nan", "unsorted", "fb_none", "fb_nan", "pck_one"])
def test_divider_delays_refuses_garbled(case):
    osc, pck, fb = delay_edges(150e-12, 80e-12)
    if case == "fb_first":
        fb = pck[0] - 10e-12                                  # no pck edge before it
    elif case == "pck_one_before":
        pck = pck[7:]                                         # fb's pck edge alone: no period to hold d_ret to
    elif case == "pck_cut":
        pck = pck[:6]                                         # the pck list stops two edges before fb's
    elif case == "pck_lost":
        pck = np.delete(pck, 7)                               # fb's own pck edge missing
    elif case == "osc_late":
        osc = osc[osc > pck[7]]                               # no oscillator edge before that pck edge
    elif case == "osc_cut":
        osc = osc[osc < pck[7] - 2 * T_OSC]                   # the oscillator list stops two edges early
    elif case == "osc_lost":
        osc = np.delete(osc, np.searchsorted(osc, pck[7]) - 1)   # pck's own oscillator edge missing
    elif case == "nan":
        osc = np.where(np.arange(osc.size) == 3, np.nan, osc)
    elif case == "unsorted":
        pck = pck[::-1]
    elif case == "fb_none":
        fb = None
    elif case == "fb_nan":
        fb = float("nan")
    elif case == "pck_one":
        pck = pck[7:8]
    with pytest.raises(MeasureError):
        divider_delays(osc, pck, fb)


# ----------------------------------------------------------------------------- swing_edges, quad_phases (R55)

def square(t, rises, period, vdd=1.8, rise=40e-12):
    """A 0/vdd square wave sampled at t: high for half a period from each rising edge's start,
    linear edges `rise` long (its mid crossing rise/2 after each start)."""
    pt, pv = [t[0]], [0.0]
    for r in rises:
        pt += [r, r + rise, r + period / 2, r + period / 2 + rise]
        pv += [0.0, vdd, vdd, 0.0]
    pt.append(t[-1] + 1e-9)
    pv.append(0.0)
    return np.interp(t, pt, pv)


def test_swing_edges_read_the_mid_crossing_of_full_swings_only():
    t = np.arange(0.0, 10e-9, 1e-12)
    v = square(t, [1e-9, 3e-9, 5e-9], 2e-9)
    assert swing_edges(t, v, 0.36, 1.44) == pytest.approx([1.02e-9, 3.02e-9, 5.02e-9], abs=1e-15)
    # a ripple across the mid level that never reaches both bounds has no edge
    ripple = 0.9 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    assert swing_edges(t, ripple, 0.36, 1.44).size == 0
    assert edges(t, ripple, 0.9).size == 9            # where a bare mid-level crossing would count nine


def test_swing_edges_take_the_last_mid_crossing_on_the_way_up():
    # up to 1.0 V, back under the mid level, then up to 1.8 V: one edge, at the second crossing
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-9
    v = np.array([0.0, 1.0, 0.5, 1.0, 1.8, 1.8])
    assert swing_edges(t, v, 0.36, 1.44) == pytest.approx([2.8e-9], abs=1e-18)


@pytest.mark.parametrize("args", [(None, [0, 1], 0.3, 1.5), ([0.0, 1.0], [0.0, np.nan], 0.3, 1.5),
                                  ([0.0, 1.0], [0.0, 1.8], 1.5, 0.3), ([0.0, 1.0], [0.0, 1.8], "lo", 1.5),
                                  ([1.0, 0.0], [0.0, 1.8], 0.3, 1.5)])
def test_swing_edges_refuse_garbled(args):
    with pytest.raises(MeasureError):
        swing_edges(*args)


T_Q = 1 / 2.45e9                 # oscillator period
D_Q = 35e-12                     # the divider's delay after its oscillator edge


def quad(n_osc=60, shift=None, drop=None, fast=None, swap=False):
    """Oscillator rising edges and the four phases' rising edges of a divide-by-2 with known faults:
    I on even oscillator edges, Ib on odd ones, Q and Qb half an oscillator period (90 degrees)
    after them. shift {phase index: s} moves a phase by s; drop: a phase with no edge; fast: a
    phase at the oscillator's rate; swap: Q and Qb exchanged."""
    osc = 1e-9 + np.arange(n_osc) * T_Q
    ph = [osc[0::2] + D_Q, osc[0::2] + D_Q + T_Q / 2, osc[1::2] + D_Q, osc[1::2] + D_Q + T_Q / 2]
    for k, s in (shift or {}).items():
        ph[k] = ph[k] + s
    if drop is not None:
        ph[drop] = np.array([])
    if fast is not None:
        ph[fast] = osc + D_Q + (fast % 2 and T_Q / 2)
    if swap:
        ph[1], ph[3] = ph[3], ph[1]
    return osc, ph


WIN = (1e-9 + 0.7 * T_Q, 1e-9 + 54.7 * T_Q)   # oscillator edges 1..54: 27 a phase expected


def test_quad_phases_in_order_at_half_rate_read_zero():
    osc, ph = quad()
    r = quad_phases(osc, ph, *WIN)
    assert r["n_osc"] == 54 and r["expected"] == 27.0
    assert r["counts"] == [27, 27, 27, 27]
    assert (r["count_err"], r["order_err"], r["err"]) == (0, 0, 0)
    assert r["skew_deg"] == pytest.approx(0.0, abs=1e-6)


def test_quad_phases_a_window_cut_anywhere_reads_zero_on_a_healthy_divider():
    osc, ph = quad(n_osc=80)
    for t0 in np.linspace(1.05e-9, 1.05e-9 + 2 * T_Q, 13):
        assert quad_phases(osc, ph, t0, t0 + 61.3 * T_Q)["err"] == 0


@pytest.mark.parametrize("k", range(4))
def test_quad_phases_a_dead_phase_counts_its_missing_edges(k):
    osc, ph = quad(drop=k)
    r = quad_phases(osc, ph, *WIN)
    assert r["counts"][k] == 0
    assert r["count_err"] == 27                       # |0 - 27|
    assert r["order_err"] == 1                        # the step into the dead phase: its predecessor's
    assert r["err"] == 28


def test_quad_phases_all_four_dead_count_each():
    osc, _ = quad()
    r = quad_phases(osc, [[], [], [], []], *WIN)
    assert r["counts"] == [0, 0, 0, 0] and r["count_err"] == 108 and r["skew_deg"] is None


@pytest.mark.parametrize("k", range(4))
def test_quad_phases_a_phase_at_the_oscillator_rate_counts(k):
    osc, ph = quad(fast=k)
    r = quad_phases(osc, ph, *WIN)
    assert r["counts"][k] == 54
    assert r["count_err"] == 27                       # |54 - 27|
    assert r["order_err"] >= 1


def test_quad_phases_q_and_qb_swapped_break_every_step():
    osc, ph = quad(swap=True)
    r = quad_phases(osc, ph, *WIN)
    assert r["counts"] == [27, 27, 27, 27] and r["count_err"] == 0
    assert r["order_err"] == 4                        # I->Qb, Qb->Ib, Ib->Q, Q->I
    assert r["err"] == 4


def test_quad_phases_i_and_ib_swapped_break_every_step():
    osc, ph = quad()
    ph[0], ph[2] = ph[2], ph[0]
    assert quad_phases(osc, ph, *WIN)["order_err"] == 4


@pytest.mark.parametrize("first, second", [(10.0, 30.0), (30.0, 10.0)])
def test_quad_phases_skew_is_the_worst_step_in_both_orders(first, second):
    # Q late by `first` degrees, Qb late by `second`: steps I->Q +first, Q->Ib -first, Ib->Qb
    # +second, Qb->I -second; the worst is 30 whichever phase carries it
    deg = T_Q * 2 / 360
    osc, ph = quad(shift={1: first * deg, 3: second * deg})
    r = quad_phases(osc, ph, *WIN)
    assert r["skew_deg"] == pytest.approx(30.0, abs=1e-6)
    assert r["err"] == 0


def test_quad_phases_a_phase_past_the_tolerance_breaks_two_steps():
    deg = T_Q * 2 / 360
    osc, ph = quad(shift={2: 50 * deg})               # Ib 50 degrees late: Q->Ib 140, Ib->Qb 40
    r = quad_phases(osc, ph, *WIN)
    assert r["skew_deg"] == pytest.approx(50.0, abs=1e-6)
    assert r["order_err"] == 2 and r["count_err"] == 0
    osc, ph = quad(shift={2: 40 * deg})               # 40 degrees: inside 45, counted in the skew only
    r = quad_phases(osc, ph, *WIN)
    assert r["order_err"] == 0 and r["skew_deg"] == pytest.approx(40.0, abs=1e-6)


def test_quad_phases_one_lost_edge_breaks_the_order():
    osc, ph = quad()
    ph[0] = np.delete(ph[0], 10)                      # one I edge lost: the count stays within 1
    r = quad_phases(osc, ph, *WIN)
    assert r["count_err"] == 0 and r["order_err"] == 1 and r["err"] == 1


@pytest.mark.parametrize("case", ["osc_none", "osc_short", "osc_nan", "three", "phase_none", "phase_unsorted",
                                  "phase_text", "dict", "window_empty", "window_outside", "tol_nan", "tol_90"])
def test_quad_phases_refuses_missing_or_garbled(case):
    osc, ph = quad()
    t0, t1, tol = WIN[0], WIN[1], 45.0
    if case == "osc_none":
        osc = None
    elif case == "osc_short":
        osc = osc[:1]
    elif case == "osc_nan":
        osc = np.where(np.arange(osc.size) == 5, np.nan, osc)
    elif case == "three":
        ph = ph[:3]
    elif case == "phase_none":
        ph[2] = None
    elif case == "phase_unsorted":
        ph[1] = ph[1][::-1]
    elif case == "phase_text":
        ph[3] = ["a", "b"]
    elif case == "dict":
        ph = dict(zip("abcd", ph))
    elif case == "window_empty":
        t1 = t0
    elif case == "window_outside":
        t0, t1 = WIN[1] + 1e-9, WIN[1] + 5e-9
    elif case == "tol_nan":
        tol = float("nan")
    elif case == "tol_90":
        tol = 90.0
    with pytest.raises(MeasureError):
        quad_phases(osc, ph, t0, t1, tol)


# ----------------------------------------------------------------------------- correction_ok

@pytest.mark.parametrize("err, dv, kvco, ok", [
    (+400e-12, -0.02, -25e6, 1),    # late; vtune falls on a negative-Kvco tank: frequency rises
    (+400e-12, +0.02, -25e6, 0),    # late; vtune rises: frequency falls, the error grows
    (-400e-12, +0.02, -25e6, 1),    # early; frequency falls
    (-400e-12, -0.02, -25e6, 0),
    (+400e-12, +0.02, +25e6, 1),    # a positive-Kvco oscillator
    (-400e-12, +0.02, +25e6, 0),
])
def test_correction_ok_sign(err, dv, kvco, ok):
    assert correction_ok(err, dv, kvco) == ok


@pytest.mark.parametrize("args", [(0.0, -0.02, -25e6), (400e-12, 0.0, -25e6), (400e-12, -0.02, 0.0),
                                  (float("nan"), -0.02, -25e6), (400e-12, None, -25e6),
                                  (400e-12, -0.02, "fast")])
def test_correction_ok_refuses_zero_or_nan(args):
    with pytest.raises(MeasureError):
        correction_ok(*args)


# ----------------------------------------------------------------------------- mean_power

def test_mean_power_of_a_steady_current():
    t = np.linspace(0, 100e-9, 1001)
    assert mean_power(t, np.full(t.size, 10e-3), 1.8, 20e-9, 80e-9) == pytest.approx(18e-3, rel=1e-12)


def test_mean_power_of_a_ramp_over_a_window_off_the_samples():
    # i = 1 mA + 1 mA/ns * t, window 2.25 .. 7.5 ns: mean i = 1 mA + 4.875 mA = 5.875 mA -> 10.575 mW at 1.8 V
    t = np.linspace(0, 10e-9, 11)
    i = 1e-3 + 1e6 * t
    assert mean_power(t, i, 1.8, 2.25e-9, 7.5e-9) == pytest.approx(1.8 * 5.875e-3, rel=1e-12)


def test_mean_power_of_a_pulsed_current_counts_its_duty():
    # 20 mA for 1 ns of every 4 ns (1 ps edges) over 10 whole periods: 5 mA mean -> 9 mW, not 18 or 36
    t = np.arange(0, 40e-9 + 1e-13, 1e-12)
    i = np.where((t % 4e-9) < 1e-9, 20e-3, 0.0)
    assert mean_power(t, i, 1.8, 0.0, 40e-9) == pytest.approx(9e-3, rel=2e-3)


@pytest.mark.parametrize("t0, t1", [(50e-9, 50e-9), (60e-9, 50e-9), (-1e-9, 50e-9), (10e-9, 101e-9),
                                    (float("nan"), 50e-9)])
def test_mean_power_refuses_a_bad_window(t0, t1):
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        mean_power(t, np.full(t.size, 1e-3), 1.8, t0, t1)


def test_mean_power_refuses_garbled_samples():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        mean_power(t, np.full(100, 1e-3), 1.8, 0, 50e-9)
    with pytest.raises(MeasureError):
        mean_power(t, np.where(t > 3e-8, np.nan, 1e-3), 1.8, 0, 50e-9)
    with pytest.raises(MeasureError):
        mean_power(t, np.full(101, 1e-3), None, 0, 50e-9)


# ----------------------------------------------------------------------------- read_wrdata

def test_read_wrdata_reads_ngspice_output():
    # tests/cases/wrdata_rc.txt: ngspice's own wrdata of an RC (1 kohm, 1 pF) step to 1 V at t = 0 with
    # 1 ps edge, written by tests/cases/wrdata_rc.sp; v(out) = 1 - exp(-t / 1 ns), i(vin) = -(1 - v(out)) / 1 kohm
    d = read_wrdata(CASES / "wrdata_rc.txt", ["out", "iin"])
    assert set(d) == {"t", "out", "iin"}
    t = d["t"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(5e-9)
    late = t > 0.1e-9
    assert d["out"][late] == pytest.approx(1 - np.exp(-t[late] / 1e-9), abs=2e-3)
    assert d["iin"][late] == pytest.approx(-np.exp(-t[late] / 1e-9) * 1e-3, abs=2e-6)


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_both_layouts_and_a_header(tmp_path):
    pairs = write(tmp_path / "pairs.txt", "0 1.0 0 -2.0\n1e-9 1.5 1e-9 -2.5\n2e-9 2.0 2e-9 -3.0\n")
    single = write(tmp_path / "single.txt", "0 1.0 -2.0\n1e-9 1.5 -2.5\n2e-9 2.0 -3.0\n")
    named = write(tmp_path / "named.txt", "time v(a) time i(b)\n0 1.0 0 -2.0\n1e-9 1.5 1e-9 -2.5\n2e-9 2.0 2e-9 -3.0\n")
    for path in (pairs, single, named):
        d = read_wrdata(path, ["a", "b"])
        assert d["t"] == pytest.approx([0, 1e-9, 2e-9])
        assert d["a"] == pytest.approx([1.0, 1.5, 2.0])      # not swapped with b
        assert d["b"] == pytest.approx([-2.0, -2.5, -3.0])


@pytest.mark.parametrize("text, names", [
    ("0 1.0 0 2.0\n", ["a", "b"]),                               # one row: short
    ("", ["a"]),                                                 # empty
    ("time v(a)\n", ["a"]),                                      # header only
    ("0 1.0 0 2.0\n1e-9 1.5 1e-9\n", ["a", "b"]),                # ragged row
    ("0 1.0 0 2.0\n1e-9 x 1e-9 2.5\n", ["a", "b"]),              # garbled number
    ("0 1.0 0 2.0\n1e-9 nan 1e-9 2.5\n", ["a", "b"]),            # NaN
    ("0 1.0 0 2.0\n1e-9 1.5 2e-9 2.5\n", ["a", "b"]),            # time columns disagree
    ("0 1.0\n0 1.5\n", ["a"]),                                   # time does not rise
    ("0 1.0\n1e-9 1.5\n1e-9 1.6\n2e-9 1.7\n", ["a"]),             # a repeat before the end
    ("0 1.0\n1e-9 1.5\n2e-9 1.6\n2e-9 1.7\n2e-9 1.8\n", ["a"]),  # the stop time three times
    ("0 1.0 0 2.0 0 3.0\n1e-9 1 1e-9 2 1e-9 3\n", ["a", "b"]),   # more vectors than names
    ("0 1.0 2.0\n1e-9 1.5 2.5\n", ["a", "b", "c"]),              # fewer
    ("0 1.0\n1e-9 1.5\n", []),                                   # no names
    ("0 1.0 2.0\n1e-9 1.5 2.5\n", ["a", "a"]),                   # a name twice
    ("0 1.0\n1e-9 1.5\n", ["t"]),                                # a name that hides the time
])
def test_read_wrdata_refuses_short_or_garbled(tmp_path, text, names):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(MeasureError):
        read_wrdata(path, names)


def test_read_wrdata_takes_the_stop_time_written_twice(tmp_path):
    # ngspice can write the stop time twice: the last row is kept, the one before it dropped
    path = write(tmp_path / "dup.txt", "0 1.0 0 -2.0\n1e-9 1.5 1e-9 -2.5\n2e-9 2.0 2e-9 -3.0\n2e-9 2.1 2e-9 -3.1\n")
    d = read_wrdata(path, ["a", "b"])
    assert d["t"] == pytest.approx([0, 1e-9, 2e-9])
    assert d["a"] == pytest.approx([1.0, 1.5, 2.1])
    assert d["b"] == pytest.approx([-2.0, -2.5, -3.1])


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["a"])
    with pytest.raises(MeasureError):
        read_wrdata(None, ["a"])
