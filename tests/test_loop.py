"""Short tests of the loop bench's own code (benches/loop.py) and of tools/plots.py.

Each has a known answer tight enough to catch a factor of 2, a swapped bit or a swapped sign, and a
missing or garbled input that must fail. No simulator runs here. The figures' code (design review
R24): the commanded N of each division (sampled_n, the bench's and the checked one in
benches/measure.py), and the transistor run's figures (transistor_figures: division windows,
count_err, the first correction's sign, the power window) on a synthetic run with known answers.
"""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import loop  # noqa: E402
import measure  # noqa: E402
import plots  # noqa: E402

sys.path.insert(0, str(ROOT))
from model.mash import sequence  # noqa: E402

VDD = 1.8
LF_TEXT = """* a filter
.subckt lf vctrl vtune vss
R1 vctrl n1 14.92k
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
C2 vctrl vss 1p
XR3 vctrl vtune vss sky130_fd_pr__res_high_po W=0.69 L=20
C3 vtune vss 0.3p $ last pole
.ends lf
"""


# ---------------------------------------------------------------- netlists

def test_lf_nodes_are_every_filter_node_but_ground():
    assert loop.lf_nodes(LF_TEXT) == ["xip.vctrl", "xip.vtune", "xip.xlf.n1"]


def test_lf_nodes_follow_the_port_order_not_the_names():
    text = LF_TEXT.replace(".subckt lf vctrl vtune vss", ".subckt lf a b g").replace("vctrl", "a") \
        .replace("vtune", "b").replace(" vss ", " g ")
    assert loop.lf_nodes(text) == ["xip.vctrl", "xip.vtune", "xip.xlf.n1"]


def test_lf_nodes_refuse_an_unknown_device_and_a_missing_filter():
    with pytest.raises(loop.BenchError):
        loop.lf_nodes(LF_TEXT.replace("C2 vctrl vss 1p", "E2 vctrl vss vtune vss 1"))
    with pytest.raises(KeyError):
        loop.lf_nodes(LF_TEXT.replace(".subckt lf", ".subckt filt"))


def test_drop_subckts_removes_only_the_named_blocks():
    text = LF_TEXT + ".subckt vco a b\nR1 a b 1\n.ends vco\n"
    left = loop.drop_subckts(text, {"vco"})
    assert set(loop.subckts(left)) == {"lf"}
    assert set(loop.subckts(loop.drop_subckts(text, {"lf"}))) == {"vco"}


def test_cells_file_refuses_a_netlist_without_every_cell(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(LF_TEXT)
    with pytest.raises(loop.BenchError):
        loop.cells_file(net, ("vco",), tmp_path / "out.spice")


# ---------------------------------------------------------------- reference source

def pwl_points(text):
    v = np.array([float(x) for x in text.split()])
    return v[0::2], v[1::2]


def test_ref_pwl_puts_each_mid_crossing_on_its_time():
    want = [3.0e-9, 12.7e-9, 22.7e-9, 32.7e-9]
    t, v = pwl_points(loop.ref_pwl(VDD, want, 40e-9))
    got = measure.edges(t, v, VDD / 2)
    assert np.allclose(got, want, atol=1e-13)
    # 100 ps edges, high 4.9 ns at 100 MHz
    fall = measure.edges(t, v, VDD / 2, rising=False)
    assert np.allclose(fall[1:3] - got[1:3], 5.0e-9, atol=1e-13)


def test_ref_pwl_refuses_edges_too_close():
    with pytest.raises(loop.BenchError):
        loop.ref_pwl(VDD, [3.0e-9, 3.2e-9], 10e-9)


# ---------------------------------------------------------------- commanded N

def logic_wave(t, times, levels):
    """A 0/vdd waveform that steps to levels[k] at times[k] (10 ps edges)."""
    v = np.zeros_like(t)
    for tk, lv in zip(times, levels):
        v = np.where(t >= tk, lv * VDD, v)
    return v


SAMPLERS = [measure.sampled_n]          # the loop bench reads N_k with this one
SAMPLER_IDS = ["measure"]


@pytest.mark.parametrize("sampled_n", SAMPLERS, ids=SAMPLER_IDS)
def test_sampled_n_reads_p_and_s_before_the_load_edge(sampled_n):
    t = np.linspace(0, 40e-9, 40001)
    # pck rising every 2 ns (at 1, 3, 5, ... ns); div rising 0.2 ns after the load edges 9 ns and 19 ns
    pck = ((t - 1e-9) % 2e-9 < 1e-9).astype(float) * VDD
    div = logic_wave(t, [9.2e-9, 11e-9, 19.2e-9, 21e-9], [1, 0, 1, 0])
    # P, S = (6, 1) before 9 ns, then (5, 3) from 9.3 ns (after the load edge: it sets the next division)
    w = {"t": t, "pck": pck, "div": div,
         "p2": logic_wave(t, [0, 9.3e-9], [1, 1]), "p1": logic_wave(t, [0, 9.3e-9], [1, 0]),
         "p0": logic_wave(t, [0, 9.3e-9], [0, 1]), "s1": logic_wave(t, [0, 9.3e-9], [0, 1]),
         "s0": logic_wave(t, [0, 9.3e-9], [1, 1])}
    div_edges = measure.edges(t, div, VDD / 2)
    assert sampled_n(w, div_edges, VDD) == [4 * 6 + 1, 4 * 5 + 3]


@pytest.mark.parametrize("sampled_n", SAMPLERS, ids=SAMPLER_IDS)
def test_sampled_n_refuses_a_div_edge_before_any_pck_edge(sampled_n):
    t = np.linspace(0, 10e-9, 1001)
    w = {"t": t, "pck": logic_wave(t, [5e-9], [1])}
    w.update({k: np.zeros_like(t) for k in ("p2", "p1", "p0", "s1", "s0")})
    with pytest.raises(measure.MeasureError):
        sampled_n(w, np.array([2e-9]), VDD)


# ---------------------------------------------------------------- a synthetic transistor run

T_OSC = 1.0 / loop.F_TARGET       # the oscillator exactly at the target
D_PRE = 100e-12                   # osc -> pck
D_DIV = 200e-12                   # load edge -> div rising (counters)
D_PS = 300e-12                    # div rising -> new P, S at the counters' pins
D_RET = 150e-12                   # div -> fb (retiming, as an edge list here)
D_MCK = 60e-12                    # div -> the modulator's clock (kit buffer)
RISE = 10e-12
T_RELEASE = 0.2e-9                # the modulator's reset released
T_OSC0 = 3.0e-9                   # the oscillator's first rising edge, after the pre-roll train
N_PREROLL = 25                    # pre-roll clocks, 100 ps apart from 0.3 ns


def steps_wave(t, steps, v0=0.0):
    """A 0/VDD waveform from (time, level) steps with RISE edges (levels 0 or 1)."""
    pt, pv, lv = [t[0]], [v0 * VDD], v0
    for tk, new in steps:
        pt += [tk, tk + RISE]
        pv += [lv * VDD, new * VDD]
        lv = new
    pt.append(max(t[-1], pt[-1]) + 1e-12)
    pv.append(lv * VDD)
    return np.interp(t, pt, pv)


D_QD = 40e-12                     # osc -> the quadrature divider's phases


def quad_waves(t, osc, fault=None):
    """I, Q, Ib, Qb of a divide-by-2 on the oscillator edges osc: I rises on even edges, Ib on odd
    ones, Q and Qb half an oscillator period (90 degrees of theirs) after them, each high for one
    oscillator period. fault: 'dead_q' (Q rests low), 'fast_ib' (Ib at the oscillator's rate),
    'swap' (Q and Qb exchanged), 'half_q' (Q swings 0.6 to 1.2 V only)."""
    rises = {"i": osc[0::2] + D_QD, "q": osc[0::2] + D_QD + T_OSC / 2,
             "ib": osc[1::2] + D_QD, "qb": osc[1::2] + D_QD + T_OSC / 2}
    high = {k: T_OSC for k in rises}
    if fault == "fast_ib":
        rises["ib"], high["ib"] = osc + D_QD, T_OSC / 2
    if fault == "swap":
        rises["q"], rises["qb"] = rises["qb"], rises["q"]
    out = {k: steps_wave(t, [x for r in rises[k] for x in ((r, 1), (r + high[k], 0))]) for k in rises}
    if fault == "dead_q":
        out["q"] = np.zeros_like(t)
    if fault == "half_q":
        out["q"] = 0.6 + out["q"] / VDD * 0.6
    return out


def synthetic_run(n_cmd, counted=None, bits_of=None, cycles=10, dv=-13e-3, i_run=10e-3, i_before=50e-3,
                  quad_fault=None):
    """A transistor run's logged vectors with known answers.

    n_cmd[k] is what the pins show for division k; counted[k] the oscillator cycles the counters
    take for it (default n_cmd); bits_of maps N to the (p2, p1, p0, s1, s0) levels at the pins.
    The reference starts 400 ps before fb edge 2; vtune moves by dv over the first reference cycle;
    the supply draws i_before until 2 ns before the start and i_run from there. The modulator's
    clock mck: N_PREROLL pre-roll pulses after T_RELEASE, then div through a buffer, so division k
    takes the N of the modulator after N_PREROLL + k clocks. The four phases: quad_waves with quad_fault."""
    counted = list(n_cmd) if counted is None else counted
    bits_of = bits_of or (lambda n: [(n >> 4) & 1, (n >> 3) & 1, (n >> 2) & 1, (n >> 1) & 1, n & 1])
    o = np.concatenate([[3], 3 + np.cumsum(counted)])            # oscillator index of each division's start
    osc = T_OSC0 + np.arange(o[-1] + 30) * T_OSC                  # oscillator rising edges
    load = osc[o] + D_PRE                                         # load edges (pck)
    div = load + D_DIV
    fb = div + D_RET
    start = fb[2] - loop.START_LATE
    tstop = start + (cycles + 0.5) * loop.TREF
    t = np.arange(0.0, tstop + 1e-13, 2e-12)
    assert div[-1] > tstop
    pck_up = []
    for k, n in enumerate(counted):                               # /4 once, /5 S times, then /4
        p, s = divmod(n, 4)
        lengths = [4] + [5] * s + [4] * (p - 1 - s)
        pck_up += list(osc[o[k] + np.concatenate([[0], np.cumsum(lengths)[:-1]])] + D_PRE)
    pck_steps = []
    for a, b in zip(pck_up, pck_up[1:] + [pck_up[-1] + 4 * T_OSC]):
        pck_steps += [(a, 1), ((a + b) / 2, 0)]
    ref = start + np.arange(cycles + 1) * loop.TREF
    w = {"t": t, "pck": steps_wave(t, pck_steps),
         "div": steps_wave(t, [x for d in div for x in ((d, 1), (d + 0.8e-9, 0))]),
         "vosc": np.sin(2 * np.pi * (t - T_OSC0) / T_OSC),
         "mck": steps_wave(t, [x for k in range(N_PREROLL) for x in ((0.3e-9 + k * 1e-10, 1), (0.35e-9 + k * 1e-10, 0))]
                           + [x for d in div for x in ((d + D_MCK, 1), (d + D_MCK + 0.8e-9, 0))]),
         "vtune": 0.85 + dv * np.clip((t - ref[0]) / 5e-9, 0.0, 1.0),
         "idd": np.where(t < start - 2e-9, i_before, i_run)}
    w.update(quad_waves(t, osc[osc < tstop + 1e-9], quad_fault))
    levels = [bits_of(n) for n in n_cmd]
    for b, name in enumerate(("p2", "p1", "p0", "s1", "s0")):
        w[name] = steps_wave(t, [(div[k] + D_PS, levels[k + 1][b]) for k in range(len(n_cmd) - 1)],
                             v0=levels[0][b])
    return {"w": w, "start": start, "tstop": tstop, "ref": ref, "fb": fb[fb < tstop],
            "div": div, "load": load, "osc": osc}


N_REF = sequence(loop.INT_WORD, loop.FRAC_WORD, N_PREROLL + 40)[N_PREROLL - 1:]


def figures(run, kvco=-25e6, err0=400e-12, fb=None):
    err = np.full(len(run["ref"]), err0)
    return loop.transistor_figures(run["w"], run["start"], run["tstop"], VDD, kvco, run["ref"],
                                   run["fb"] if fb is None else fb, err)


@pytest.mark.parametrize("sampled_n", SAMPLERS, ids=SAMPLER_IDS)
def test_sampled_n_reads_every_bit_at_its_weight(sampled_n):
    # N 21, 26, 29, 22, 28, 25, 23: each of the five bits both ways; a swapped pair or weight misreads
    n = [21, 26, 29, 22, 28, 25, 23, 24, 27]
    run = synthetic_run(n, cycles=1)
    div = measure.edges(run["w"]["t"], run["w"]["div"], VDD / 2)
    assert div == pytest.approx(run["div"][:div.size] + RISE / 2, abs=1e-13)
    assert sampled_n(run["w"], div, VDD) == n[:div.size]


@pytest.mark.parametrize("sampled_n", SAMPLERS, ids=SAMPLER_IDS)
@pytest.mark.parametrize("bad", [VDD / 2, np.nan])
def test_sampled_n_refuses_a_bit_at_neither_level(sampled_n, bad):
    run = synthetic_run([24, 25, 24, 25], cycles=1)
    w = dict(run["w"])
    w["s0"] = np.where(w["t"] > run["div"][1], bad, w["s0"])
    div = run["div"][:3]
    raised = False
    try:
        sampled_n(w, div, VDD)
    except (measure.MeasureError, ValueError):
        raised = True
    assert raised


@pytest.mark.parametrize("sampled_n", SAMPLERS, ids=SAMPLER_IDS)
def test_sampled_n_refuses_a_missing_bit(sampled_n):
    run = synthetic_run([24, 25, 24, 25], cycles=1)
    w = {k: v for k, v in run["w"].items() if k != "p1"}
    with pytest.raises((measure.MeasureError, KeyError)):
        sampled_n(w, run["div"][:3], VDD)


def test_transistor_figures_known_answers():
    run = synthetic_run(N_REF[:14])
    f = figures(run)
    assert f["count_err"] == 0
    assert f["correction_ok"] == 1
    assert f["power_mw"] == pytest.approx(1.8 * 10.0, rel=1e-9)       # 10 mA in the window, 50 mA before it
    assert f["start_err_ps"] == pytest.approx(400.0)
    assert f["dvtune_mv"] == pytest.approx(-13.0, abs=1e-6)
    assert f["n_ref"] == f["n_fb"] in (10, 11)     # the last edge's window ends on tstop itself
    # div edges logged from one reference period before the start: 15.1 ns .. 124.5 ns, 12 edges
    assert f["divisions"] == 11


def test_transistor_figures_phases_known_answer():
    f = figures(synthetic_run(N_REF[:14]))
    # the window from the start to tstop holds 10.5 reference cycles of 2.45 GHz: 257 oscillator edges
    assert f["phase_osc_edges"] == 257 and f["phase_expected"] == 128.5
    assert all(abs(n - 128.5) <= 1 for n in f["phase_counts"])
    assert (f["phase_count_err"], f["phase_order_err"]) == (0, 0)
    assert f["phase_skew_deg"] == pytest.approx(0.0, abs=0.5)     # 2 ps samples: 0.35 degrees at most


@pytest.mark.parametrize("fault, count, order", [
    ("dead_q", 129, 1),        # |0 - 128.5| rounded up; I->Q broken
    ("half_q", 129, 1),        # a swing that reaches neither 20 % nor 80 % of vdd drives no logic
    ("fast_ib", 129, 2),       # 257 against 128.5 (rounded up); its extra edges fall on I's: I->Ib, Ib->Q break
    ("swap", 0, 4),            # every step out of turn
])
def test_transistor_figures_count_a_dead_fast_or_misordered_phase(fault, count, order):
    f = figures(synthetic_run(N_REF[:14], quad_fault=fault))
    assert (f["phase_count_err"], f["phase_order_err"]) == (count, order)
    assert f["count_err"] == count + order                         # the divisions themselves are right


def test_transistor_figures_refuse_a_missing_phase():
    run = synthetic_run(N_REF[:14])
    del run["w"]["qb"]
    with pytest.raises(KeyError):
        figures(run)
    run = synthetic_run(N_REF[:14])
    run["w"]["ib"] = run["w"]["ib"][:-5]
    with pytest.raises(measure.MeasureError):
        figures(run)


def test_transistor_figures_count_an_n_plus_1_division_and_a_lost_fb_edge():
    counted = list(N_REF[:14])
    counted[5] += 1                                                    # R10: one division one cycle long
    assert figures(synthetic_run(N_REF[:14], counted=counted))["count_err"] == 1
    run = synthetic_run(N_REF[:14])
    assert figures(run, fb=np.delete(run["fb"], 4))["count_err"] == 1


def test_transistor_figures_correction_sign_both_ways():
    assert figures(synthetic_run(N_REF[:14], dv=+13e-3))["correction_ok"] == 0
    assert figures(synthetic_run(N_REF[:14]), kvco=+25e6)["correction_ok"] == 0
    assert figures(synthetic_run(N_REF[:14]), err0=-400e-12)["correction_ok"] == 0
    assert figures(synthetic_run(N_REF[:14], dv=+13e-3), err0=-400e-12)["correction_ok"] == 1


def test_transistor_figures_power_window():
    # twice the current in the window reads twice the power; the current before the start never counts
    assert figures(synthetic_run(N_REF[:14], i_run=20e-3))["power_mw"] == pytest.approx(36.0, rel=1e-9)
    assert figures(synthetic_run(N_REF[:14], i_before=0.0))["power_mw"] == pytest.approx(18.0, rel=1e-9)


def test_transistor_figures_refuse_a_garbled_run():
    run = synthetic_run(N_REF[:14])
    run["w"]["vtune"] = np.full(run["w"]["t"].size, np.nan)
    with pytest.raises(measure.MeasureError):
        figures(run)
    run = synthetic_run(N_REF[:14])
    del run["w"]["idd"]
    with pytest.raises(KeyError):
        figures(run)


def preroll_deviation(m, k_max=40):
    """Largest |sum of N over the first K divisions - K (I + F / 2^24)|, K = 1..k_max, for divisions
    that start after m clocks of the modulator (the model's reference)."""
    seq = sequence(loop.INT_WORD, loop.FRAC_WORD, m + k_max)
    n = [loop.INT_WORD if m + k == 0 else seq[m + k - 1] for k in range(k_max)]
    ratio = loop.INT_WORD + loop.FRAC_WORD / 2 ** 24
    return max(abs(sum(n[:k]) - k * ratio) for k in range(1, k_max + 1))


def test_preroll_fills_the_modulator_pipeline():
    # R27. With the pipeline full, N = I + z^-6 (F + d) / 2^24 - (1 - z^-1)^3 r / 2^24 (0 <= r < 2^24),
    # so over any K divisions sum N - K (I + F/2^24) = -(1 - z^-1)^2 r / 2^24 at both ends (+ the
    # dither): always within +-4. From reset the pipeline's first clocks carry no F: 9 clocks of I
    # alone, 4.5 cycles behind (the phase drift the review found).
    assert preroll_deviation(loop.PREROLL) < 4.0
    assert all(preroll_deviation(m) < 4.0 for m in range(loop.PREROLL, loop.PREROLL + 60))
    ratio = loop.INT_WORD + loop.FRAC_WORD / 2 ** 24
    assert sequence(loop.INT_WORD, loop.FRAC_WORD, 8) == [loop.INT_WORD] * 8
    # from reset: 9 N of I, then the sequence: 4.5 cycles short at K = 39 (plus K x 3e-7 of the word's offset)
    assert preroll_deviation(0) == pytest.approx(9 * (ratio - loop.INT_WORD) + 30 * (ratio - 24.5), abs=1e-9)
    assert preroll_deviation(0) >= 4.0


def crossed_s_bits(n):
    """The pins' levels with S's two bits crossed between modulator and counters."""
    return [(n >> 4) & 1, (n >> 3) & 1, (n >> 2) & 1, n & 1, (n >> 1) & 1]


def test_lock_count_with_the_reference_sees_a_crossed_bit():
    # R22: the counters divide by what their pins show, so the divisions alone read right; the
    # commanded N against the modulator's reference (measure.n_cmd_err, aligned by the pre-roll)
    # reads each division with S = 1 or 2, and the bench's count_err adds it.
    crossed = [int("".join(map(str, crossed_s_bits(n))), 2) for n in N_REF[:14]]
    run = synthetic_run(N_REF[:14], counted=crossed, bits_of=crossed_s_bits)
    w, div = run["w"], run["div"][run["div"] < run["tstop"]]
    n_pins = measure.sampled_n(w, div, VDD)
    assert n_pins == crossed[:div.size]
    fig = figures(run)
    assert fig["word_err"] >= 1 and fig["count_err"] == fig["word_err"]
    # the alignment as the bench takes it: the modulator's clock edges from reset release to div edge 0
    m = measure.modulator_clocks(measure.edges(w["t"], w["mck"], VDD / 2), T_RELEASE, div[0])
    assert m == N_PREROLL
    assert measure.n_cmd_err(n_pins, loop.INT_WORD, loop.FRAC_WORD, m) == \
        sum(1 for n in N_REF[:div.size] if n & 3 in (1, 2)) >= 1
    # from the transistor run's first division on (one reference period before the start)
    first = int(np.searchsorted(div, run["start"] - loop.TREF))
    m = measure.modulator_clocks(measure.edges(w["t"], w["mck"], VDD / 2), T_RELEASE, div[first])
    assert m == N_PREROLL + first and first >= 1
    assert measure.n_cmd_err(n_pins[first:], loop.INT_WORD, loop.FRAC_WORD, m) == \
        sum(1 for n in N_REF[first:div.size] if n & 3 in (1, 2))
    assert measure.n_cmd_err(n_pins[first:], loop.INT_WORD, loop.FRAC_WORD, m - 1) >= 3
    # the right modulator at the same alignment reads 0
    right = synthetic_run(N_REF[:14])
    n_right = measure.sampled_n(right["w"], right["div"][right["div"] < right["tstop"]], VDD)
    assert measure.n_cmd_err(n_right, loop.INT_WORD, loop.FRAC_WORD, N_PREROLL) == 0


# ---------------------------------------------------------------- fit

def fake_vco(monkeypatch, kvco, f_of_band):
    """The fit's point simulation replaced by a made-up oscillator: f = f_of_band(band) + kvco (vtune - 0.85)
    + 2 MHz/V^2 (vtune - 0.85)^2; the fit's cut of the top level is not written."""
    monkeypatch.setattr(loop, "fit_top", lambda out_path: (out_path, []))
    monkeypatch.setattr(loop, "fit_point", lambda band, vtune, *rest: f_of_band(band) + kvco * (vtune - 0.85)
                        + 2e6 * (vtune - 0.85) ** 2)


@pytest.mark.parametrize("kvco", [-25e6, 25e6])
def test_fit_picks_the_band_nearest_the_centre_and_keeps_kvco_sign(tmp_path, monkeypatch, kvco):
    # bands 11.3 MHz apart; the target lies 3 MHz above band 13's centre frequency
    plan = lambda b: loop.F_TARGET - 3e6 + (b - 13) * 11.3e6  # noqa: E731
    fake_vco(monkeypatch, kvco, plan)
    band, vlock, k, table = loop.fit("h", "c", VDD, tmp_path)
    assert band == 13
    assert k == pytest.approx(kvco + 4e6 * (vlock - 0.85), rel=1e-6)
    assert np.sign(k) == np.sign(kvco)
    assert plan(13) + kvco * (vlock - 0.85) + 2e6 * (vlock - 0.85) ** 2 == pytest.approx(loop.F_TARGET, abs=1.0)
    assert abs(vlock - 0.85) == pytest.approx(3e6 / 25e6, rel=0.05)


def test_fit_prefers_the_nearer_band_in_either_order(tmp_path, monkeypatch):
    # target 4 MHz above band 12 and 7.3 MHz below band 13: band 12; mirrored: band 13
    up = lambda b: loop.F_TARGET - 4e6 + (b - 12) * 11.3e6  # noqa: E731
    dn = lambda b: loop.F_TARGET + 4e6 + (b - 13) * 11.3e6  # noqa: E731
    fake_vco(monkeypatch, -25e6, up)
    assert loop.fit("h", "c", VDD, tmp_path)[0] == 12
    fake_vco(monkeypatch, -25e6, dn)
    assert loop.fit("h", "c", VDD, tmp_path)[0] == 13


def test_fit_fails_when_lock_lies_outside_the_window(tmp_path, monkeypatch):
    # every band 40 MHz off the target at the window's centre: with 25 MHz/V, lock is 1.6 V away
    far = lambda b: loop.F_TARGET + 40e6 + (b - 13) * 200e6  # noqa: E731
    fake_vco(monkeypatch, -25e6, far)
    with pytest.raises(loop.BenchError):
        loop.fit("h", "c", VDD, tmp_path)


def test_fit_fails_on_a_point_without_frequency(tmp_path, monkeypatch):
    fake_vco(monkeypatch, -25e6, lambda b: float("nan"))
    with pytest.raises(loop.BenchError):
        loop.fit("h", "c", VDD, tmp_path)


# ---------------------------------------------------------------- plots

def write_run(folder, settle_rows=40, header=",".join(plots.COLUMNS)):
    folder.mkdir(parents=True)
    for name, n in (("loop_settle.csv", settle_rows), ("loop_transistor.csv", 10)):
        rows = [header] + [f"{k},{10 * k:.1f},{400 * 0.9 ** k:.2f},{0.85 - 0.001 * k:.4f}" for k in range(n)]
        (folder / name).write_text("\n".join(rows) + "\n")
    (folder / "loop_runs.txt").write_text("settle: behavioural oscillator\ntransistor: whole IP\n")


def test_plots_reads_a_run_and_writes_a_small_png(tmp_path):
    write_run(tmp_path / "signoff" / "hushlane" / "spec" / "loop" / "tt")
    assert plots.main(["--from", str(tmp_path / "signoff"), "--out", str(tmp_path / "plots")]) == 0
    png = tmp_path / "plots" / "lock_tt.png"
    assert png.is_file() and 1000 < png.stat().st_size < 100_000
    data = plots.read_cycles(tmp_path / "signoff" / "hushlane" / "spec" / "loop" / "tt" / "loop_settle.csv")
    assert data["phase_err_ps"][1] == pytest.approx(360.0)


def test_plots_fails_on_a_missing_run_and_a_garbled_csv(tmp_path):
    assert plots.main(["--from", str(tmp_path / "none"), "--out", str(tmp_path / "plots")]) == 1
    write_run(tmp_path / "s" / "x" / "spec" / "loop" / "tt", header="cycle,t,err,v")
    assert plots.main(["--from", str(tmp_path / "s"), "--out", str(tmp_path / "plots")]) == 1


# ---------------------------------------------------------------- settling run's top level

def test_settle_top_drops_only_the_tank_wires(tmp_path, monkeypatch):
    top = tmp_path / "top.sp"
    top.write_text(".subckt hushlane a b\nCw_outp outp vss 5f\nCw_outn outn vss 5f\nCw_outpx x vss 1f\n.ends\n")
    monkeypatch.setattr(loop, "TOP", top)
    lines = pathlib.Path(loop.settle_top(tmp_path / "s.sp")).read_text().splitlines()
    firsts = [ln.split()[0] for ln in lines if ln.strip()]
    assert "Cw_outp" not in firsts and "Cw_outn" not in firsts
    assert "Cw_outpx x vss 1f" in lines and len(lines) == 4


def test_settle_top_refuses_a_top_level_without_them(tmp_path, monkeypatch):
    top = tmp_path / "top.sp"
    top.write_text(".subckt hushlane a b\nCw_outp outp vss 5f\n.ends\n")
    monkeypatch.setattr(loop, "TOP", top)
    with pytest.raises(loop.BenchError):
        loop.settle_top(tmp_path / "s.sp")


def test_the_real_top_level_has_the_tank_wires_once(tmp_path):
    assert loop.settle_top(tmp_path / "s.sp").is_file()


# ---- the model's own lock point near the fit's (planned band plan: 11.29 MHz a band, -27 MHz/V)

def test_model_lock_point_keeps_the_fit_band_when_it_reaches():
    from model.params import Params
    p = Params.nominal()
    b, v = loop.model_lock_point(p, 11, 1.0)
    assert b == 11
    # band 11 runs 2.45419 GHz at 0.85 V; 4.19 MHz lower at -27 MHz/V is 0.155 V higher: 1.005 V
    assert v == pytest.approx(0.85 + ((2.33e9 + 11 * 0.35e9 / 31) - 2.45e9) / 27e6, abs=1e-3)


def test_model_lock_point_takes_the_neighbour_nearest_the_fit_vtune():
    from model.params import Params
    p = Params.nominal()
    # bands 12 and 9 do not reach the target inside 0.4..1.3 V; band 11 locks at 1.005 V and band 10
    # at 0.587 V: the one nearer the fit's vtune is taken, in both orders
    assert loop.model_lock_point(p, 12, 1.0)[0] == 11
    assert loop.model_lock_point(p, 12, 0.6)[0] == 10
    assert loop.model_lock_point(p, 9, 0.6)[0] == 10
    assert loop.model_lock_point(p, 9, 1.0)[0] == 11


def test_model_lock_point_refuses_when_no_near_band_reaches():
    from model.params import Params
    p = Params.nominal()
    with pytest.raises(loop.BenchError):
        loop.model_lock_point(p, 30, 0.85)


def test_netlist_kind_names_extracted_cells():
    """The loop bench's run labels: plain schematic, or the cells signoff gave as extractions."""
    assert loop.netlist_kind("* The cells of bench loop\n* vco\n.subckt vco a b\n.ends\n") == "schematic"
    text = "* qdiv, extracted by the project\n.subckt qdiv a\n.ends\n* vco\n.subckt vco a\n.ends\n"
    assert loop.netlist_kind(text) == "schematic, qdiv extracted"
    text += "* mon, extracted by Magic\n.subckt mon a\n.ends\n"
    assert loop.netlist_kind(text) == "schematic, mon and qdiv extracted"


def test_the_transistor_runs_log_the_four_phases_and_the_settling_run_does_not(tmp_path):
    names = loop.log_names(loop.TOP)
    assert [n for n in names if n in loop.PHASES] == ["i", "q", "ib", "qb"]
    assert not set(loop.TANK_ONLY) & set(loop.log_names(tmp_path / "hushlane_settle.sp"))
    # each phase is the net that ip_nets gives the IP's port of that name
    nets = loop.ip_nets(12)
    vec = dict(zip(loop.LOG_NAMES, loop.LOG_VECS))
    assert [vec[p] for p in loop.PHASES] == [f"v({nets[p]})" for p in loop.PHASES]
    text = loop.deck_text(title="t", header="h", cells="c", vdd=VDD, band=12, vlock=0.8, ic_nodes=["xip.vtune"],
                          ref_edges=None, tstop=28e-9, tmax=5e-12, data=tmp_path / "d.txt")
    wr = [ln for ln in text.splitlines() if ln.startswith("wrdata")][0].split()[2:]
    assert wr == loop.LOG_VECS and "set wr_singlescale" in text
