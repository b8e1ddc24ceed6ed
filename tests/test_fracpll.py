"""The loop model held to an outside package: fracpll 0.7.0 (a charge-pump fractional-N design
package: the averaged loop, the exact per-cycle loop, the MASH's noise and its exact line spectrum).

At one lock point of the model bench's run at tt (`signoff sim signoff/hushlane.toml model --corner tt`
at commit e5ad416, its params.json copied unchanged into tests/cases/model_params_tt_e5ad416.json):
the band whose frequency at vmid lies nearest 2.45 GHz (N 24.5, a word near one half), locked at vmid.
The model's bandwidth, peaking and phase margin (model/linear.py) and the MASH's open-loop phase noise
(model/noise.py, mash_open) are each held within 5 % of fracpll's.

The two sides' definitions (fracpll's from its own docstrings):
  filter      fracpll's third_order_impedance names the shunt capacitor C1 and the series branch
              R2-C2; the model names the branch R1-C1 and the shunt C2. R3-C3 is the same in both, and
              both drive the oscillator from C3's voltage.
  open loop   fracpll: L = Icp |Kvco| Z / (s N), the averaged loop (a negative-Kvco oscillator with
              the pump crossed, so it takes |Kvco|). The model: G = L e^(-sT/2), the detector's
              half-period delay (a hold of the pump's charge over the reference period).
  bandwidth   both of H = G / (1 + G), reference to feedback phase: the model the first fall through
              3 dB under |H| at its lowest frequency (its grid, log-interpolated); fracpll the last
              fall of |H|^2 through 1/2 (root finding).
  peaking     both 20 log10 max |H|, never below 0.
  margin      both 180 deg + arg G at |G| = 1.
  MASH        both one-sided S_phi of the oscillator's phase, (2 pi)^2 / (6 fref) (2 sin(pi f / fref))^4
              at order 3 (L(f) is half of it).
The hold is the one difference of definition between the averaged loops: 2..3 % on every figure.
A second test folds it into fracpll's impedance and holds the two to far less, so the difference is
shown to be the hold and nothing else; a third holds the model against fracpll's exact per-cycle
loop, which has no hold (fracpll's per-cycle loop takes no R3-C3 section: that test removes R3 on
both sides, C3 joining the shunt).
"""
import dataclasses
import json
import math
import pathlib

import numpy as np
import pytest

import fracpll

from model import linear
from model.linear import LinearLoop
from model.noise import integrate, mash_open
from model.params import Params, ParamsError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model_params_tt_e5ad416.json"
TOL = 0.05                  # the cross-check's limit: 5 % of fracpll's figure
F_TARGET = 2.45e9           # Hz: N 24.5 at 100 MHz
# fields a recorded run may predate: the charge curve (read by the edge-by-edge loop, never by the
# linear loop); they are taken from Params.nominal() when a file has none
LATER_FIELDS = ("q_dt", "q_vctrl", "q_cycle")


# ---------------------------------------------------------------------------- the two sides

def recorded_params(path=CASE):
    """Params of a recorded model bench run. A missing or garbled file, or one without a field the
    linear loop reads, fails (ParamsError); only LATER_FIELDS may be absent."""
    try:
        d = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as exc:
        raise ParamsError(f"{path}: unreadable ({exc})") from exc
    if not isinstance(d, dict):
        raise ParamsError(f"{path}: not a JSON object")
    names = [f.name for f in dataclasses.fields(Params)]
    plan = None
    for name in names:
        if name not in d and name in LATER_FIELDS:
            plan = plan or Params.nominal().to_dict()
            d[name] = plan[name]
    return Params.from_dict(d)


def lock_point(params, f_target=F_TARGET):
    """(band, vlock): the measured band whose f at vmid lies nearest f_target, at vmid."""
    bands = params.measured_bands()
    band = min(bands, key=lambda b: abs(params.f_osc(b, params.vmid) - f_target))
    return band, params.vmid


def z_fracpll(loop, hold=False):
    """The model's filter as fracpll's third-order impedance (names mapped: fracpll's shunt C1 is the
    model's C2, fracpll's branch R2-C2 the model's R1-C1), optionally times the model's hold."""
    def z(w):
        zz = fracpll.third_order_impedance(w, c1=loop.c2, r2=loop.r1, c2=loop.c1, r3=loop.r3, c3=loop.c3)
        if hold:
            zz = zz * np.exp(-1j * np.asarray(w) * loop.tref / 2)
        return zz
    return z


def fracpll_figures(loop, hold=False):
    """fracpll's averaged closed loop: f_3db_hz, peaking_db, phase_margin_deg, f_crossover_hz."""
    if loop.kvco * loop.pfd_to_cp <= 0:
        raise ValueError("the loop's sign is wrong: fracpll's averaged loop takes |Kvco| only for a "
                         "negative-Kvco oscillator with the pump crossed")
    return fracpll.closed_loop_response(loop.icp, abs(loop.kvco), loop.n, z_fracpll(loop, hold), 1.0 / loop.tref)


def model_figures(loop):
    return {"f_3db_hz": loop.bandwidth_hz(), "peaking_db": loop.peaking_db(),
            "phase_margin_deg": loop.phase_margin_deg()}


def rel(a, b):
    """(a - b) / |b|: the model's figure a against fracpll's b."""
    if not (math.isfinite(a) and math.isfinite(b)) or b == 0:
        raise ValueError(f"no relative difference of {a!r} against {b!r}")
    return (a - b) / abs(b)


FIGS = ("f_3db_hz", "peaking_db", "phase_margin_deg")


@pytest.fixture(scope="module")
def point():
    p = recorded_params()
    band, v = lock_point(p)
    return p, band, v, linear.loop_at(p, band, v)


# ---------------------------------------------------------------------------- the package and the case

def test_pinned_version():
    assert fracpll.__version__ == "0.7.0"


def test_case_is_the_recorded_run(point):
    p, band, v, loop = point
    assert p.corner == "tt" and "model bench" in p.source
    assert (band, round(v, 4)) == (14, 0.847)             # the case's known lock point
    assert abs(loop.n - 24.49) < 0.01 and loop.kvco < 0 and loop.pfd_to_cp == -1
    assert 280e-6 < loop.icp < 300e-6                      # the pump's 290 uA at vmid (datasheet)
    # the linear loop reads the run's measured currents, never a field filled from the plan
    assert loop.icp == 0.5 * (p.i_up(v) + p.i_dn(v))


def test_lock_point_known_answer_both_orders():
    """The plan's bands (centres 2.33 .. 2.68 GHz in 32 steps of 11.29 MHz): 2.45 GHz lies 4.2 MHz
    from band 11 and 7.1 MHz from band 10; with the table's bands reversed, band 20."""
    p = Params.nominal()
    assert lock_point(p) == (11, p.vmid)
    d = p.to_dict()
    d["f_table"] = list(reversed(d["f_table"]))
    assert lock_point(Params.from_dict(d)) == (20, p.vmid)
    assert lock_point(p, 2.60e9)[0] == 24


def test_recorded_params_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(ParamsError):
        recorded_params(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{\"corner\": \"tt\", ")
    with pytest.raises(ParamsError):
        recorded_params(bad)
    d = json.loads(CASE.read_text())
    del d["r1"]                                            # a field the linear loop reads
    short = tmp_path / "short.json"
    short.write_text(json.dumps(d))
    with pytest.raises(ParamsError, match="r1"):
        recorded_params(short)
    bad.write_text("[1, 2]")
    with pytest.raises(ParamsError):
        recorded_params(bad)


# ---------------------------------------------------------------------------- the loop's algebra

def test_open_loop_is_fracpll_times_the_hold(point):
    """The model's G against fracpll's L e^(-sT/2), names mapped: the same to rounding."""
    _, _, _, loop = point
    f = linear.FREQ
    lg = fracpll.open_loop(2 * np.pi * f, loop.icp, abs(loop.kvco), loop.n, z_fracpll(loop))
    assert np.max(np.abs(loop.g(f) / (lg * np.exp(-1j * np.pi * f * loop.tref)) - 1)) < 1e-9


def test_open_loop_check_sees_a_wrong_mapping_and_sign(point):
    """The algebra check is not blind: the names taken literally (fracpll's C1 as the model's C1) or
    Icp doubled miss by far; the model's signed Kvco is refused by fracpll's averaged loop."""
    _, _, _, loop = point
    f = linear.FREQ
    g = loop.g(f) / np.exp(-1j * np.pi * f * loop.tref)
    literal = lambda w: fracpll.third_order_impedance(w, c1=loop.c1, r2=loop.r1, c2=loop.c2, r3=loop.r3, c3=loop.c3)
    lg = fracpll.open_loop(2 * np.pi * f, loop.icp, abs(loop.kvco), loop.n, literal)
    assert np.max(np.abs(g / lg - 1)) > 0.5
    lg2 = fracpll.open_loop(2 * np.pi * f, 2 * loop.icp, abs(loop.kvco), loop.n, z_fracpll(loop))
    assert np.max(np.abs(g / lg2 - 1)) > 0.4
    with pytest.raises(ValueError):
        fracpll.open_loop(2 * np.pi * f, loop.icp, loop.kvco, loop.n, z_fracpll(loop))
    with pytest.raises(linear.LoopError):                  # and LinearLoop itself the other wiring
        LinearLoop(loop.n, loop.icp, loop.kvco, loop.tref, loop.r1, loop.c1, loop.c2, loop.r3, loop.c3, pfd_to_cp=+1)


# ---------------------------------------------------------------------------- the figures, 5 %

@pytest.mark.parametrize("fig", FIGS)
def test_figure_within_5pct(point, fig):
    _, _, _, loop = point
    m, r = model_figures(loop), fracpll_figures(loop)
    print(f"xcheck {fig}: model {m[fig]:.6g}, fracpll {r[fig]:.6g}, {100 * rel(m[fig], r[fig]):+.2f} %")
    assert abs(rel(m[fig], r[fig])) <= TOL, (fig, m[fig], r[fig])


def test_hold_is_the_whole_difference(point):
    """With the model's e^(-sT/2) folded into fracpll's impedance the figures meet far inside the
    2..3 % the hold makes: bandwidth within 0.5 % (the model's 0.58 % grid), peaking 0.5 %, margin
    0.01 %; without it the margin differs by about 180 deg x f_crossover / fref."""
    _, _, _, loop = point
    m, plain, held = model_figures(loop), fracpll_figures(loop), fracpll_figures(loop, hold=True)
    print("xcheck with the hold: " + ", ".join(f"{k} fracpll {held[k]:.6g} ({100 * rel(m[k], held[k]):+.3f} %)"
                                              for k in FIGS))
    assert abs(rel(m["f_3db_hz"], held["f_3db_hz"])) < 5e-3
    assert abs(rel(m["peaking_db"], held["peaking_db"])) < 5e-3
    assert abs(rel(m["phase_margin_deg"], held["phase_margin_deg"])) < 1e-4
    for fig in FIGS:                                       # the hold moves every figure by more than that
        assert abs(rel(m[fig], plain[fig])) > 1e-2
    lost = plain["phase_margin_deg"] - m["phase_margin_deg"]
    assert abs(lost - 180.0 * plain["f_crossover_hz"] * loop.tref) < 0.02


def test_margin_against_the_exact_per_cycle_loop(point):
    """fracpll's exact per-cycle loop (sampled_margins: the charge of each reference edge as a kick, the
    phase sampled at the following edges, the averaged gain plus its aliases) on the loop with R3
    removed (C3 joins the shunt; the per-cycle loop takes no R3-C3 section). The model's margin, with
    its hold, is within 5 % of it; the averaged loop without the hold is within 0.1 deg of it, so the
    hold takes about 1.2 deg that the per-cycle loop does not lose."""
    _, _, _, loop = point
    two = LinearLoop(loop.n, loop.icp, loop.kvco, loop.tref, loop.r1, loop.c1, loop.c2, 1e-9, loop.c3,
                     pfd_to_cp=loop.pfd_to_cp)
    exact = fracpll.sampled_margins(loop.icp, loop.kvco, loop.n, 1.0 / loop.tref, loop.c2 + loop.c3,
                                    [(loop.r1, loop.c1)], pump_polarity=loop.pfd_to_cp)
    assert exact["stable"]
    pm = two.phase_margin_deg()
    z2 = lambda w: fracpll.loop_filter_impedance(w, loop.c2 + loop.c3, [(loop.r1, loop.c1)])
    avg = fracpll.stability(loop.icp, abs(loop.kvco), loop.n, z2, 1.0 / loop.tref)
    print(f"xcheck R3 removed: margin model {pm:.3f} deg, fracpll per-cycle {exact['phase_margin_deg']:.3f}, "
          f"fracpll averaged {avg['phase_margin_deg']:.3f}")
    assert abs(rel(pm, exact["phase_margin_deg"])) <= TOL
    assert abs(avg["phase_margin_deg"] - exact["phase_margin_deg"]) < 0.1
    assert 0.8 < exact["phase_margin_deg"] - pm < 1.6


def test_third_pole_left_out_is_a_miss(point):
    """fracpll's per-cycle loop has no R3-C3 section; fed R3-C3 as a plain branch at vctrl (the
    oscillator then at vctrl, the third pole at 1/(2 pi R3 C3) left out) it reads a margin more than
    5 % over the model's: a comparison made that way misses by definition, so the figures above use
    the averaged third-order impedance."""
    _, _, _, loop = point
    branch = fracpll.sampled_margins(loop.icp, loop.kvco, loop.n, 1.0 / loop.tref, loop.c2,
                                     [(loop.r1, loop.c1), (loop.r3, loop.c3)], pump_polarity=loop.pfd_to_cp)
    pm = loop.phase_margin_deg()
    pole = 1.0 / (2 * math.pi * loop.r3 * loop.c3)
    print(f"xcheck R3-C3 as a branch: fracpll per-cycle margin {branch['phase_margin_deg']:.3f} deg against "
          f"the model's {pm:.3f} ({100 * rel(pm, branch['phase_margin_deg']):+.2f} %), third pole {pole / 1e6:.2f} MHz")
    assert rel(pm, branch["phase_margin_deg"]) < -TOL


def test_every_lock_point_within_5pct():
    """The same three figures at every band and lock voltage of the recorded run (68 points)."""
    p = recorded_params()
    pts = linear.loops(p)
    assert len(pts) == 68
    worst = {fig: 0.0 for fig in FIGS}
    for _, _, loop in pts:
        m, r = model_figures(loop), fracpll_figures(loop)
        for fig in FIGS:
            worst[fig] = max(worst[fig], abs(rel(m[fig], r[fig])))
    print("xcheck every lock point, largest |difference|: " + ", ".join(f"{k} {100 * w:.2f} %" for k, w in worst.items()))
    assert all(w <= TOL for w in worst.values()), worst


def test_comparison_catches_a_doubled_pump(point):
    """A pump current twice the model's on fracpll's side misses the bandwidth by far more than 5 %."""
    _, _, _, loop = point
    twice = LinearLoop(loop.n, 2 * loop.icp, loop.kvco, loop.tref, loop.r1, loop.c1, loop.c2, loop.r3,
                       loop.c3, pfd_to_cp=loop.pfd_to_cp)
    assert abs(rel(loop.bandwidth_hz(), fracpll_figures(twice)["f_3db_hz"])) > 0.2
    with pytest.raises(ValueError):
        rel(1.0, 0.0)
    with pytest.raises(ValueError):
        rel(float("nan"), 1.0)


# ---------------------------------------------------------------------------- the MASH

F_MASH = np.logspace(3, math.log10(50e6), 801)


@pytest.mark.parametrize("order", (2, 3))
def test_mash_open_is_fracpll_dsm_psd(order):
    """mash_open against fracpll's dsm_phase_psd: both one-sided, oscillator-referred; the same."""
    fref = 100e6
    a, b = mash_open(F_MASH, fref, order), fracpll.dsm_phase_psd(F_MASH, fref, order)
    assert np.max(np.abs(a / b - 1)) < 1e-12
    # a two-sided density, or L(f) taken for S_phi, is 3 dB off: the check sees it
    assert np.max(np.abs(a / 2 / b - 1)) > 0.4


def test_mash_open_against_exact_lines():
    """fracpll's exact line spectrum of a MASH 1-1-1 at 0x80005 / 2^20 (near one half; no dither,
    period 2^21) summed over decades against the integral of mash_open: within 5 % in each, and the
    whole phase variance too."""
    fref = 100e6
    lines = fracpll.mash_line_spectrum(0x80005, 1 << 20, 3, fref)
    f, pw = lines["f_hz"], lines["line_rad2"]
    for lo, hi in ((1e5, 1e6), (1e6, 1e7), (1e7, 5e7)):
        grid = np.logspace(math.log10(lo), math.log10(hi), 2001)
        model = integrate(grid, mash_open(grid, fref), lo, hi)
        exact = pw[(f >= lo) & (f < hi)].sum()
        print(f"xcheck MASH lines {lo:g}..{hi:g} Hz: mash_open {model:.4g} rad^2, lines {exact:.4g} ({100 * rel(model, exact):+.2f} %)")
        assert abs(rel(model, exact)) <= TOL, (lo, hi, model, exact)
    grid = np.linspace(1.0, fref / 2, 200001)
    total = np.trapezoid(mash_open(grid, fref), grid)
    print(f"xcheck MASH variance: mash_open {total:.4g} rad^2, lines {lines['variance_rad2']:.4g}")
    assert abs(rel(total, lines["variance_rad2"])) <= TOL


def test_mash_closed_loop_jitter_within_5pct(point):
    """The MASH's share of the jitter (10 kHz .. 20 MHz) through the model's |H|^2 against fracpll's
    synthesizer_psd through its averaged loop (no hold): within 5 %."""
    p, _, _, loop = point
    f = np.logspace(4, math.log10(20e6), 1201)
    f0 = loop.n * p.fref
    h = loop.h(f)
    model = math.sqrt(integrate(f, mash_open(f, p.fref) * np.abs(h) ** 2)) / (2 * math.pi * f0)
    lg = fracpll.open_loop(2 * np.pi * f, loop.icp, abs(loop.kvco), loop.n, z_fracpll(loop))
    s = fracpll.synthesizer_psd(f, lg, loop.n, s_dsm=fracpll.dsm_phase_psd(f, p.fref, 3))["s_dsm_closed"]
    ref = fracpll.rms_jitter(f, s, f0, method="loglog")
    print(f"xcheck MASH jitter: model {model * 1e12:.4f} ps, fracpll {ref * 1e12:.4f} ps ({100 * rel(model, ref):+.2f} %)")
    assert abs(rel(model, ref)) <= TOL, (model, ref)
