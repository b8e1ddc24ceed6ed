"""Short tests of the jitter estimate (model/noise.py) and its plot (tools/plot_phase_noise.py):
known answers tight enough to catch a factor of 2 or a swapped sign, and missing or garbled input,
which must fail. No simulation runs here; measure() itself is exercised by the model bench."""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402
from model.noise import NoiseError  # noqa: E402

F0 = 2.45e9
FREF = 100e6
F = np.logspace(3, 8, 2001)


class StandIn:
    """A loop with a given open-loop gain g(f) and the LinearLoop attributes."""

    def __init__(self, g, n=24.5, icp=300e-6, kvco=-25e6, tref=10e-9):
        self._g, self.n, self.icp, self.kvco, self.tref = g, n, icp, kvco, tref

    def g(self, f):
        return self._g(np.asarray(f, dtype=float))


def first_order(fc):
    """G = fc / (j f): closed loop H = 1 / (1 + j f / fc), 1 / (1 + G) = j f / (fc + j f)."""
    return StandIn(lambda f: fc / (1j * f))


def synthetic(**over):
    """NoiseData with one coil device, flat white density, ISF k(x) = K1 cos x, no other sources."""
    npts = 16
    x = np.arange(npts) * 2 * np.pi / npts
    kx = (np.arange(32) * 0.618034 % 1.0) * 2 * np.pi
    base = dict(corner="tt", band=10, vlock=0.85, f0=F0, fref=FREF,
                isf_x=list(kx), isf_k=list(7e11 * np.cos(kx)), isf_resid=0.0, bias_x=list(x),
                f_lf=list(np.logspace(3, 8, 26)), osc_white={"xcoil.rhp": [1e-23] * npts},
                osc_flicker={}, osc_cm={}, osc_cm_fl={}, groups={"xcoil.rhp": "coil"}, k_push=0.0,
                cp_on={}, cp_off={}, cp_duty=0.0, lf_vtune={}, edge_sigma=0.0, runs={})
    base.update(over)
    return noise.NoiseData(**base)


# ---------------------------------------------------------------- integration and jitter

def test_flat_spectrum_integrates_to_the_analytic_jitter():
    s0 = 1e-12
    tot, share = noise.jitter(F, {"flat": np.full_like(F, s0)}, F0)
    want = math.sqrt(s0 * (20e6 - 10e3)) / (2 * math.pi * F0)
    assert tot == pytest.approx(want, rel=1e-9)
    assert share["flat"] == pytest.approx(want, rel=1e-9)
    # a factor of 2 in the density is sqrt(2) in jitter, not 1 or 2
    tot2, _ = noise.jitter(F, {"flat": np.full_like(F, 2 * s0)}, F0)
    assert tot2 / tot == pytest.approx(math.sqrt(2), rel=1e-9)


def test_oscillator_line_through_first_order_highpass():
    # L = -110 dBc/Hz at 1 MHz, 1/f^2: S_phi = 2 L; through |j f / (fc + j f)|^2 the integral is
    # 2e-11 * 1e12 / fc * (atan(f2 / fc) - atan(f1 / fc))
    fc = 1e6
    s_phi = 2 * 1e-11 * (1e6 / F) ** 2 * F ** 2 / (F ** 2 + fc ** 2)
    tot, _ = noise.jitter(F, {"osc": s_phi}, F0)
    want = math.sqrt(20.0 / fc * (math.atan(20e6 / fc) - math.atan(10e3 / fc))) / (2 * math.pi * F0)
    assert tot == pytest.approx(want, rel=2e-3)
    assert 0.30e-12 < tot < 0.40e-12          # the figure itself, 0.35 ps


def test_power_law_pieces_are_exact():
    s = 1e-8 * (1e4 / F) ** 3
    got = noise.integrate(F[::200], s[::200])      # 11 points only
    want = 1e-8 * 1e12 / 2 * (1 / 10e3 ** 2 - 1 / 20e6 ** 2)
    assert got == pytest.approx(want, rel=1e-9)


def test_shares_add_in_quadrature():
    a, b = np.full_like(F, 1e-12), np.full_like(F, 4e-12)
    tot, share = noise.jitter(F, {"a": a, "b": b}, F0)
    assert share["b"] == pytest.approx(2 * share["a"], rel=1e-9)
    assert tot == pytest.approx(math.hypot(share["a"], share["b"]), rel=1e-12)


@pytest.mark.parametrize("f, s, f0", [
    (np.logspace(4.5, 8, 50), np.ones(50), F0),         # grid misses 10 kHz
    (np.logspace(3, 7, 50), np.ones(50), F0),           # grid misses 20 MHz
    (F, -np.ones_like(F), F0),                          # negative density
    (F, np.where(F > 1e6, np.nan, 1.0), F0),            # NaN
    (F, np.ones(10), F0),                               # wrong length
    (F[::-1], np.ones_like(F), F0),                     # falling frequencies
    (F, np.ones_like(F), 0.0),                          # no carrier
    (None, np.ones_like(F), F0),                        # missing
])
def test_bad_input_fails(f, s, f0):
    with pytest.raises(NoiseError):
        noise.jitter(f, {"x": s}, f0)


def test_no_sources_fails():
    with pytest.raises(NoiseError):
        noise.jitter(F, {}, F0)


def test_l_dbc_is_half_of_s_phi():
    assert noise.l_dbc(2e-11) == pytest.approx(-110.0, abs=1e-9)
    with pytest.raises(NoiseError):
        noise.l_dbc(0.0)


# ---------------------------------------------------------------- ISF

def _isf_true(x):
    return 0.1 + np.cos(x) + 0.3 * np.sin(2 * x)


def test_isf_fit_recovers_a_known_isf():
    x = (np.arange(32) * 0.618034 % 1.0) * 2 * np.pi
    coef = noise.fit_isf(x, _isf_true(x))
    xs = np.linspace(0, 2 * np.pi, 50)
    assert np.allclose(noise.eval_isf(coef, xs), _isf_true(xs), atol=1e-9)
    assert coef[0] == pytest.approx(0.1, abs=1e-9)


def test_isf_fit_refuses_a_gap_and_too_few_kicks():
    x = np.linspace(0, np.pi, 32)                     # half the cycle never kicked
    with pytest.raises(NoiseError):
        noise.fit_isf(x, np.cos(x))
    with pytest.raises(NoiseError):
        noise.fit_isf(x[:5], np.cos(x[:5]))


def _runs(k_of_x, q, dfp, push_i, f0=2.5e9, nkick=32):
    """Plain and kicked sine waveforms: each kick advances the phase by k(x) q, the tail step moves
    the frequency by dfp."""
    gap = 12.382 / f0
    kick_t = 5e-9 + gap * np.arange(nkick)
    push_t = kick_t[-1] + gap
    t = np.arange(0, push_t + 10e-9, 1e-12)
    phi = np.zeros_like(t)
    x_true = []
    for tk in kick_t:
        x = (2 * np.pi * f0 * tk) % (2 * np.pi)    # vd = sin(2 pi f0 t): rising crossing at phase 0
        x_true.append(x)
        phi += np.where(t > tk, k_of_x(x) * q, 0.0)
    phi += np.where(t > push_t, 2 * np.pi * dfp * (t - push_t), 0.0)
    ref = np.sin(2 * np.pi * f0 * t)
    kick = np.sin(2 * np.pi * f0 * t + phi)
    return t, ref, kick, kick_t, push_t, np.array(x_true)


def test_isf_and_pushing_from_runs_known_answer():
    q, push_i, dfp = 10e-15, 0.1e-3, -1.2e6
    k_of_x = lambda x: 7e11 * np.cos(x) + 1e11     # noqa: E731
    t, ref, kick, kick_t, push_t, x_true = _runs(k_of_x, q, dfp, push_i)
    f0, xs, ks, k_push, _ = noise.isf_from_runs(t, ref, t, kick, kick_t, q, push_t, push_i)
    assert f0 == pytest.approx(2.5e9, rel=1e-6)
    dx = np.angle(np.exp(1j * (xs - x_true)))
    assert np.max(np.abs(dx)) < 0.02
    assert np.allclose(ks, k_of_x(x_true), rtol=0, atol=0.01 * 7e11)
    assert k_push == pytest.approx(dfp / push_i, rel=0.01)       # sign kept: negative pushing


def test_isf_sign_of_a_retarding_kick():
    q = 10e-15
    t, ref, kick, kick_t, push_t, x_true = _runs(lambda x: -5e11 + 0 * x, q, 0.0, 1e-4)
    _, _, ks, _, _ = noise.isf_from_runs(t, ref, t, kick, kick_t, q, push_t, 1e-4)
    assert np.all(ks < 0)
    assert np.allclose(ks, -5e11, rtol=0.01)


def test_alternating_kicks_and_the_scatter_check():
    q = 10e-15 * (1 - 2 * (np.arange(32) % 2))
    k_of_x = lambda x: 7e11 * np.cos(x)            # noqa: E731
    gap = 12.382 / 2.5e9
    kick_t = 5e-9 + gap * np.arange(32)
    push_t = kick_t[-1] + gap
    t = np.arange(0, push_t + 10e-9, 1e-12)
    phi = np.zeros_like(t)
    for tk, qk in zip(kick_t, q):
        phi += np.where(t > tk, k_of_x((2 * np.pi * 2.5e9 * tk) % (2 * np.pi)) * qk, 0.0)
    ref, kick = np.sin(2 * np.pi * 2.5e9 * t), np.sin(2 * np.pi * 2.5e9 * t + phi)
    _, xs, ks, _, _ = noise.isf_from_runs(t, ref, t, kick, kick_t, q, push_t, 1e-4)
    assert noise.isf_residual(xs, ks) < 0.02
    # a part of the response that does not flip with the kick's sign (a phase jump of its own at
    # each kick, 30 % of the ISF's rms): it reads as +-b/q about the fit and must be refused
    ks_bad = ks + 0.3 * 7e11 / np.sqrt(2) * np.sign(q)
    with pytest.raises(NoiseError):
        noise.isf_residual(xs, ks_bad)


def test_isf_from_runs_refuses_short_or_mismatched_runs():
    t = np.arange(0, 5e-9, 1e-12)
    v = np.sin(2 * np.pi * 2.5e9 * t)
    with pytest.raises(NoiseError):
        noise.isf_from_runs(t, v, t, v, [2e-9], 1e-14, 4e-9, 1e-4)


# ---------------------------------------------------------------- oscillator, pushing, loop

def test_white_oscillator_source_known_answer():
    d = synthetic()
    s = noise.oscillator_open(d, F)["osc coil"]
    want = (7e11) ** 2 / 2 * 1e-23 / (2 * np.pi * F) ** 2      # mean of k^2 = K1^2 / 2
    assert np.allclose(s, want, rtol=1e-6)


def test_flicker_through_the_isf_mean_known_answer():
    npts, flf = 16, np.logspace(3, 8, 26)
    kx = (np.arange(32) * 0.618034 % 1.0) * 2 * np.pi
    c0 = 2e11
    d = synthetic(isf_k=list(c0 + 7e11 * np.cos(kx)), groups={"xdut.xmp1": "pair"},
                  osc_white={"xdut.xmp1": [0.0] * npts},
                  osc_flicker={"xdut.xmp1": [list(1e-17 / flf) for _ in range(npts)]})
    s = noise.oscillator_open(d, F)["osc pair"]
    want = c0 ** 2 * 1e-17 / F / (2 * np.pi * F) ** 2
    assert np.allclose(s, want, rtol=1e-6)
    assert noise.flicker_corner(d, F) == pytest.approx(F[-1])   # no white part: flicker everywhere


def test_pushing_known_answer_and_flicker_corner():
    flf = np.logspace(3, 8, 26)
    s_cm = 1e-18 * (1 + 1e5 / flf)            # flicker corner of the current: 100 kHz
    d = synthetic(groups={"xdut.xmt1": "tail"}, osc_white={"xdut.xmt1": [0.0] * 16},
                  osc_cm={"xdut.xmt1": list(s_cm)}, osc_cm_fl={"xdut.xmt1": list(1e-18 * 1e5 / flf)},
                  k_push=-1.2e10)
    s = noise.oscillator_open(d, flf)["osc tail pushing"]         # at the grid's own points: exact
    assert np.allclose(s, 1.44e20 * 1e-18 * (1 + 1e5 / flf) / flf ** 2, rtol=1e-9)
    s = noise.oscillator_open(d, F)["osc tail pushing"]           # between them: log-log, within 3 %
    assert np.allclose(s, 1.44e20 * 1e-18 * (1 + 1e5 / F) / F ** 2, rtol=0.03)
    assert noise.flicker_corner(d, F) == pytest.approx(1e5, rel=0.02)


def test_closed_loop_shapes_and_sources():
    fc = 1e6
    loop = first_order(fc)
    flf = list(np.logspace(3, 8, 26))
    d = synthetic(cp_on={"xcp.xmns": [1e-20] * 26}, cp_off={"xcp.xmns": [0.0] * 26}, cp_duty=0.05,
                  lf_vtune={"R1": [1e-16] * 26}, edge_sigma=100e-15, f_lf=flf)
    pn = noise.phase_noise(d, loop, F)
    lp = 1 / (1 + (F / fc) ** 2)
    hp = (F / fc) ** 2 / (1 + (F / fc) ** 2)
    # pump: input-referred (2 pi / Icp)^2 S_i, times N^2 |H|^2, S_i the duty-weighted density
    assert np.allclose(pn["pump"], 0.05 * 1e-20 * (2 * np.pi / 300e-6) ** 2 * 24.5 ** 2 * lp, rtol=1e-6)
    # filter: vtune noise times (Kvco / f)^2 (|Kvco|: the sign of the gain does not enter), times |1/(1+G)|^2
    assert np.allclose(pn["filter R1"], 1e-16 * (25e6 / F) ** 2 * hp, rtol=1e-6)
    # oscillator: high-passed
    s_open = noise.oscillator_open(d, F)["osc coil"]
    assert np.allclose(pn["osc coil"], s_open * hp, rtol=1e-9)
    # MASH: (2 pi)^2 / (12 fref) * 2 * (2 sin(pi f / fref))^4, low-passed, no N
    m = (2 * np.pi) ** 2 / (12 * FREF) * 2 * (2 * np.sin(np.pi * F / FREF)) ** 4 * lp
    assert np.allclose(pn["mash"], m, rtol=1e-9)
    # edges: a white time jitter passes as time: 2 sigma^2 / fref (2 pi f0)^2 in band
    e = (2 * np.pi * F0) ** 2 * 2 * (100e-15) ** 2 / FREF * lp
    assert np.allclose(pn["dividers, retime, pfd"], e, rtol=1e-3)


def test_mash_formula_against_a_shaped_sequence():
    rng = np.random.default_rng(7)
    n, m = 1 << 18, 1 << 10
    e = rng.uniform(-0.5, 0.5, n)
    y = e.copy()
    y[1:] -= 2 * e[:-1]
    y[2:] += e[:-2]                              # cycles of the oscillator: e (1 - z^-1)^2
    phi = 2 * np.pi * y
    seg = phi[: (n // m) * m].reshape(-1, m)
    psd = np.mean(np.abs(np.fft.rfft(seg, axis=1)) ** 2, axis=0) * 2 / (m * FREF)    # single-sided
    fk = np.fft.rfftfreq(m, 1 / FREF)
    band = (fk > 5e6) & (fk < 45e6)
    ratio = psd[band] / noise.mash_open(fk[band], FREF)
    assert np.mean(ratio) == pytest.approx(1.0, rel=0.05)
    assert np.sum(psd[1:-1]) * (fk[1] - fk[0]) == pytest.approx(np.var(phi), rel=0.05)


def test_phase_noise_refuses_a_bad_loop_or_data():
    d = synthetic()
    with pytest.raises(NoiseError):
        noise.phase_noise(d, StandIn(lambda f: np.full_like(f, np.nan)), F)
    with pytest.raises(NoiseError):
        noise.phase_noise(d, StandIn(lambda f: 1 / (1j * f), icp=0.0), F)
    bad = synthetic(osc_white={"xcoil.rhp": [1e-23] * 3})
    with pytest.raises(NoiseError):
        noise.phase_noise(bad, first_order(1e6), F)
    bad = synthetic(cp_duty=1.5)
    with pytest.raises(NoiseError):
        noise.phase_noise(bad, first_order(1e6), F)
    bad = synthetic(cp_on={"a": [-1e-20] * 26}, cp_off={"a": [0.0] * 26})      # a negative density
    with pytest.raises(NoiseError):
        noise.phase_noise(bad, first_order(1e6), F)
    bad = synthetic(lf_vtune={"R1": [1e-16] * 25})                               # one point short
    with pytest.raises(NoiseError):
        noise.phase_noise(bad, first_order(1e6), F)


# ---------------------------------------------------------------- decks' output and netlists

def test_wrdata_and_device_densities(tmp_path):
    p = tmp_path / "n.txt"
    p.write_text("frequency onoise.m.xdut.xmp1.msky130_fd_pr__pfet_01v8 "
                 "onoise.m.xdut.xmp1.msky130_fd_pr__pfet_01v8.1overf onoise_r.xcoil.rhp "
                 "onoise_r.xcoil.rhp_thermal onoise_r.xcoil.rhp_1overf\n"
                 "1e3 3e-10 2e-10 1e-11 1e-11 0\n1e4 2e-10 1e-10 1e-11 1e-11 0\n")
    v = noise.read_wrdata(p)
    tot, fl = noise.device_densities(v), noise.device_densities(v, flicker=True)
    assert tot["xdut.xmp1"][0] == pytest.approx(9e-20)          # densities in V/sqrt(Hz), squared
    assert fl["xdut.xmp1"][1] == pytest.approx(1e-20)
    assert tot["xcoil.rhp"][0] == pytest.approx(1e-22) and fl["xcoil.rhp"][0] == 0


def test_wrdata_garbled_or_missing_fails(tmp_path):
    p = tmp_path / "g.txt"
    p.write_text("frequency onoise_r.x.r1\n1e3 abc\n")
    with pytest.raises(NoiseError):
        noise.read_wrdata(p)
    with pytest.raises(NoiseError):
        noise.read_wrdata(tmp_path / "none.txt")
    p.write_text("frequency onoise_spectrum\n1e3 1e-9\n")
    with pytest.raises(NoiseError):
        noise.device_densities(noise.read_wrdata(p))


VCO_OLD = """.subckt vco vdd vss vtune band4 band3 band2 band1 band0 ib lp ln outp outn
XMT1 vs vbt vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25
XRF ib vbt vss sky130_fd_pr__res_xhigh_po W=0.35 L=7
XMD ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25
XMP1 lp ln vs vs sky130_fd_pr__pfet_01v8 W=5 L=0.15
XMP2 ln lp vs vs sky130_fd_pr__pfet_01v8 W=5 L=0.15
XMV vtune lp vtune vtune sky130_fd_pr__pfet_01v8 W=2 L=0.5
XC4 lp bp4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XS4 bp4 g4 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
.ends vco
"""
VCO_NEW = VCO_OLD.replace("band0 ib", "band0 fast ib")


def test_vco_ports_old_and_new_and_unknown():
    assert noise.vco_instance(VCO_OLD, 10) == "vdd vss vtune vss vdd vss vdd vss ib_vco lp ln outp outn"
    assert noise.vco_instance(VCO_NEW, 10) == "vdd vss vtune vss vdd vss vdd vss vss ib_vco lp ln outp outn"
    with pytest.raises(NoiseError):
        noise.vco_instance(VCO_OLD.replace("outn\n", "outn trim\n", 1), 10)
    with pytest.raises(NoiseError):
        noise.vco_instance("* no oscillator here\n", 10)


def test_vco_groups():
    g, tail = noise.vco_groups(VCO_NEW)
    assert tail == "vs"
    assert g == {"xmt1": "tail", "xrf": "tail", "xmd": "tail", "xmp1": "pair", "xmp2": "pair",
                 "xmv": "tank", "xc4": "tank", "xs4": "tank"}
    assert noise.group_of("xdut.xrf.rbody", g) == "tail"
    assert noise.group_of("xcoil.rhp", g) == "coil" and noise.group_of("xbias.xmn1", g) == "bias"
    with pytest.raises(NoiseError):
        noise.vco_groups(VCO_OLD.replace("XMP2 ln lp", "XMP2 ln vtune"))


def test_data_round_trip_and_garbled_file(tmp_path):
    d = synthetic()
    d.save(tmp_path / "d.json")
    assert noise.NoiseData.load(tmp_path / "d.json") == d
    (tmp_path / "bad.json").write_text("{\"corner\": 1")
    with pytest.raises(NoiseError):
        noise.NoiseData.load(tmp_path / "bad.json")


def test_edge_sigma_known_answer():
    # one stage of 10 fF at 10 V/ns, 300 K: sqrt(kT/C) = 0.643 mV -> 64.3 fs
    s = noise.edge_sigma([("x", 10e-15, 1e10)], 300.0)
    assert s == pytest.approx(math.sqrt(noise.KB * 300 / 10e-15) / 1e10, rel=1e-12)
    assert 60e-15 < s < 70e-15
    with pytest.raises(NoiseError):
        noise.edge_sigma([("x", 0.0, 1e10)], 300.0)


# ---------------------------------------------------------------- the plot

def test_plot_from_csv_and_refuses_garbled(tmp_path):
    loop = first_order(1e6)
    d = synthetic(cp_on={"a": [1e-20] * 26}, cp_off={"a": [0.0] * 26}, cp_duty=0.05,
                  lf_vtune={"R1": [1e-16] * 26})
    pn = noise.phase_noise(d, loop, F)
    csv = tmp_path / "pn.csv"
    noise.write_csv(csv, F, pn)
    png = tmp_path / "pn.png"
    tool = ROOT / "tools" / "plot_phase_noise.py"
    r = subprocess.run([sys.executable, str(tool), str(csv), "--out", str(png), "--title", "test"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert png.exists() and png.stat().st_size > 1000
    bad = tmp_path / "bad.csv"
    bad.write_text("f_hz,a,total\n1e3,1e-10\n")
    r = subprocess.run([sys.executable, str(tool), str(bad), "--out", str(tmp_path / "b.png")],
                       capture_output=True, text=True)
    assert r.returncode != 0
    r = subprocess.run([sys.executable, str(tool), str(tmp_path / "none.csv"), "--out", str(tmp_path / "c.png")],
                       capture_output=True, text=True)
    assert r.returncode != 0


def test_figures_agree_with_jitter_and_write_the_csv(tmp_path):
    loop = first_order(1e6)
    d = synthetic(cp_on={"a": [1e-20] * 26}, cp_off={"a": [0.0] * 26}, cp_duty=0.05,
                  lf_vtune={"R1": [1e-16] * 26}, edge_sigma=50e-15)
    fig = noise.figures(d, loop, tmp_path)
    tot, share = noise.jitter(noise.F_GRID, noise.phase_noise(d, loop, noise.F_GRID), F0)
    assert fig["jitter_ps"] == pytest.approx(tot * 1e12, rel=1e-12)
    assert fig["jitter_pump_ps"] == pytest.approx(share["pump"] * 1e12, rel=1e-12)
    want = 10 * math.log10((7e11) ** 2 / 2 * 1e-23 / (2 * math.pi * 1e6) ** 2 / 2)
    assert fig["osc_l1m_dbc"] == pytest.approx(want, abs=1e-6)
    head = (tmp_path / "phase_noise.csv").read_text().splitlines()[0].split(",")
    assert head[0] == "f_hz" and head[-1] == "total" and "pump" in head
    assert any("estimate" in ln for ln in noise.describe(d, StandIn(lambda f: 1 / f)))


def test_measure_refuses_missing_or_garbled_input_before_any_run(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(VCO_NEW + ".subckt bias vdd vss en ib_cp ib_vco vb_cml ib_mon\n.ends bias\n"
                     ".subckt lf vctrl vtune vss\n.ends lf\n"
                     ".subckt cp vdd vss up upb dn dnb ib hold icp1 icp0 vctrl\n.ends cp\n")
    params = {"corner": "tt", "fref": 100e6, "t_reset_up": 300e-12, "t_reset_dn": 300e-12}
    work = tmp_path / "w"
    with pytest.raises(NoiseError):                                   # no header
        noise.measure(tmp_path / "none.spice", cells, work, params, 10, 0.85)
    with pytest.raises(NoiseError):                                   # no netlist
        noise.measure(header, tmp_path / "none.spice", work, params, 10, 0.85)
    bad = tmp_path / "bad.spice"
    bad.write_text(".temp 27\n")                                      # header without vdd
    with pytest.raises(NoiseError):
        noise.measure(bad, cells, work, params, 10, 0.85)
    with pytest.raises(NoiseError):                                   # no reset pulse in params
        noise.measure(header, cells, work, {"corner": "tt"}, 10, 0.85)
    with pytest.raises(NoiseError):                                   # no band 40
        noise.measure(header, cells, work, params, 40, 0.85)
    nocp = tmp_path / "nocp.spice"
    nocp.write_text(cells.read_text().replace("vctrl\n.ends cp", "vctrl extra\n.ends cp"))
    with pytest.raises(NoiseError):                                   # pump ports not the block table's
        noise.measure(header, nocp, work, params, 10, 0.85)
    g5 = tmp_path / "g5.spice"
    g5.write_text(cells.read_text().replace("XS4 bp4 g4 vss vss sky130_fd_pr__nfet_01v8",
                                            "XS4 bp4 g4 vss vss sky130_fd_pr__nfet_g5v0d10v5"))
    with pytest.raises(NoiseError, match="g5v0d10v5"):               # the kit's negative-noise device
        noise.measure(header, g5, work, params, 10, 0.85)
    assert not list(work.glob("*.log"))                               # nothing was run


def test_top_tank_wires(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("Cw_outp outp vss 5f   $ wire\nCw_outn outn vss 6f\n")
    assert noise.top_tank_wires(top) == "Cw_outp outp vss 5f\nCw_outn outn vss 6f"
    top.write_text("Cw_outp outp vss 5f\n")
    with pytest.raises(NoiseError):
        noise.top_tank_wires(top)
    with pytest.raises(NoiseError):
        noise.top_tank_wires(tmp_path / "none.sp")


# ---------------------------------------------------------------- the amplitude loop's response

def _single_pole(f, t0, fp):
    """|1 / (1 + T(f))|^2 for T = t0 / (1 + j f / fp): the analytic answer for a loop of one pole."""
    return np.abs(1 / (1 + t0 / (1 + 1j * np.asarray(f) / fp))) ** 2


def _enveloped(amp_of_t, f0=2.5e9, span=1.52e-6, h=20e-12):
    t = np.arange(0.0, span, h)
    return t, 2 * amp_of_t(t) * np.sin(2 * np.pi * f0 * t)


def test_envelope_reads_the_amplitude_a_side():
    t, vd = _enveloped(lambda t: np.full_like(t, 0.63), span=200e-9)
    tm, a = noise.envelope(t, vd)
    assert np.allclose(a, 0.63, rtol=2e-3)                  # half of vd's peak, not vd's peak or rms
    assert np.all(np.diff(tm) == pytest.approx(10 / 2.5e9, rel=1e-3))
    with pytest.raises(NoiseError):
        noise.envelope(t[:100], vd[:100])                   # under two readings


def test_response_suppression_of_a_single_pole_loop():
    # r(t) = 1/(1+T0) + T0/(1+T0) exp(-t/tau_c), tau_c = 1/(2 pi fp (1+T0)), settled within the record:
    # the bound is the single pole's |H|^2
    t0, fp = 80.0, 15e3
    tau = 1 / (2 * np.pi * fp * (1 + t0))
    tr = np.arange(1, 4000) * 4e-9
    r = 1 / (1 + t0) + t0 / (1 + t0) * np.exp(-tr / tau)
    f = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    got = noise.response_suppression(f, tr, r, 0.0)
    assert np.allclose(got, _single_pole(f, t0, fp), rtol=0.03)
    assert got[0] == pytest.approx(1 / 81 ** 2, rel=0.03)          # a factor 2 in the gain is 4 here
    assert got[-1] == pytest.approx(1.0, abs=0.02)
    for bad in ((tr[:1], r[:1], 0.0), (tr, r[:-1], 0.0), (tr[::-1], r, 0.0),
                (tr, np.where(tr > 1e-6, np.nan, r), 0.0), (tr, r, -1.0)):
        with pytest.raises(NoiseError):
            noise.response_suppression(f, *bad)


def test_response_suppression_bounds_a_record_cut_short():
    # a slow loop (T0 = 20, fp = 5 kHz: tau_c 1.5 us) recorded for 1.5 us only: the bound stays above
    # the true |H|^2 at every offset, and within (2 r_end / r_inf)^2 of it at the lowest
    t0, fp = 20.0, 5e3
    tau = 1 / (2 * np.pi * fp * (1 + t0))
    tr = np.arange(1, 376) * 4e-9
    r = 1 / (1 + t0) + t0 / (1 + t0) * np.exp(-tr / tau)
    slope = t0 / (1 + t0) / tau * np.exp(-tr[-1] / tau)
    f = np.logspace(3, 8, 51)
    got = noise.response_suppression(f, tr, r, slope)
    want = _single_pole(f, t0, fp)
    assert np.all(got >= want * 0.999)
    assert got[0] <= want[0] * (2 * r[-1] * (1 + t0)) ** 2 * 1.01
    # without the tail's bound (slope 0, r_end counted nowhere) the low offsets would read too good
    h_run = np.sqrt(noise.response_suppression(f, tr, r, 0.0))
    assert np.all(np.abs(h_run - np.sqrt(got)) <= r[-1] + 1e-12)


def _loop_runs(b=0.06, c=0.75e-3, tau=150e-9, ts=20e-9):
    ref = _enveloped(lambda t: np.full_like(t, 0.63))
    step = _enveloped(lambda t: 0.63 + (t > ts) * (c + b * np.exp(-(t - ts) / tau)))
    return ref, step


def test_loop_response_known_answer():
    # envelope step b + c = 60.75 mV, the loop leaves c = 0.75 mV: r(end) = 0.0123 (T0 = 80)
    (tr, vr), (tst, vs) = _loop_runs()
    t, r, slope = noise.loop_response(tr, vr, tst, vs, 20e-9, 1.5e-6)
    assert r[-1] == pytest.approx(0.75 / 60.75, rel=0.05)
    want = (0.75e-3 + 0.06 * np.exp(-t / 150e-9)) / 60.75e-3
    assert np.allclose(r, want, atol=0.01)
    assert slope == pytest.approx(0.06 / 60.75e-3 / 150e-9 * np.exp(-t[-1] / 150e-9), abs=2e3)
    f = np.array([1e4, 1e5, 1e6])
    fp = 1 / (2 * np.pi * 150e-9 * 81)
    got, want = noise.response_suppression(f, t, r, slope), _single_pole(f, 80, fp)
    assert np.all(got >= 0.97 * want)                      # a bound: never below the loop's own
    assert got[0] <= 4.2 * want[0]                         # at most r_end again at the lowest offsets
    assert got[-1] == pytest.approx(want[-1], rel=0.1)     # near the crossover the record decides
    # a loop of twice the gain leaves half as much
    (tr, vr), (tst, vs) = _loop_runs(c=0.375e-3, tau=75e-9)
    assert noise.loop_response(tr, vr, tst, vs, 20e-9, 1.5e-6)[1][-1] == pytest.approx(0.375 / 60.375, rel=0.06)


def test_loop_response_wrong_or_unresolved_fails():
    (tr, vr), (tst, vs) = _loop_runs()
    with pytest.raises(NoiseError):                         # the runs swapped: the step lowers the envelope
        noise.loop_response(tst, vs, tr, vr, 20e-9, 1.5e-6)
    (tr, vr), (tst, vs) = _loop_runs(c=-2e-3)
    with pytest.raises(NoiseError):                         # the loop overshoots past zero
        noise.loop_response(tr, vr, tst, vs, 20e-9, 1.5e-6)
    ref = _enveloped(lambda t: np.full_like(t, 0.63))
    rising = _enveloped(lambda t: 0.63 + (t > 20e-9) * (0.03 + 0.03 * np.exp(-(t - 20e-9) / 150e-9)
                                                         + 2e4 * np.maximum(t - 1.2e-6, 0.0)))
    with pytest.raises(NoiseError):                         # the tail turns up at the end: no bound holds
        noise.loop_response(*ref, *rising, 20e-9, 1.5e-6)
    with pytest.raises(NoiseError):                         # nothing after the step
        noise.loop_response(ref[0][:2000], ref[1][:2000], rising[0][:2000], rising[1][:2000], 20e-9, 1.5e-6)


def test_pushing_through_the_amplitude_loop():
    flf = np.logspace(3, 8, 26)
    base = dict(groups={"xdut.xmt1": "tail"}, osc_white={"xdut.xmt1": [0.0] * 16},
                osc_cm={"xdut.xmt1": list(1e-18 * (1 + 1e5 / flf))}, osc_cm_fl={"xdut.xmt1": list(1e-18 * 1e5 / flf)},
                k_push=-1.2e10)
    tr = list(np.arange(1, 4000) * 4e-9)
    tau = 1 / (2 * np.pi * 15e3 * 81)
    r = list(1 / 81 + 80 / 81 * np.exp(-np.array(tr) / tau))
    s_open = noise.oscillator_open(synthetic(**base), F)["osc tail pushing"]
    s_closed = noise.oscillator_open(synthetic(loop_t=tr, loop_r=r, loop_slope=0.0, **base), F)["osc tail pushing"]
    assert np.allclose(s_closed, s_open * noise.response_suppression(F, tr, r, 0.0), rtol=1e-12)
    assert s_closed[0] < s_open[0] / 1000                  # at 1 kHz about 1 / 81^2
    # the coil's own noise does not pass through the amplitude loop
    d = synthetic(loop_t=tr, loop_r=r, loop_slope=0.0)
    assert np.allclose(noise.oscillator_open(d, F)["osc coil"], noise.oscillator_open(synthetic(), F)["osc coil"])
