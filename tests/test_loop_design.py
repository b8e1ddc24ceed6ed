"""Short tests of tools/loop_design.py: known answers, worst-case picks in both orders, kit sizes,
the filter netlist against the script, and bad input."""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import loop_design as ld  # noqa: E402

F = np.logspace(4, 8, 4001)


def second_order(zeta, fn):
    s = 2j * math.pi * F
    wn = 2 * math.pi * fn
    return wn ** 2 / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


def test_peaking_and_bandwidth_of_a_second_order_response():
    zeta, fn = 0.3, 1e6
    bw, pk = ld.bandwidth_and_peaking(F, second_order(zeta, fn))
    pk_exact = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2))       # 4.85 dB
    bw_exact = fn * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))
    assert pk == pytest.approx(pk_exact, abs=0.02)
    assert bw == pytest.approx(bw_exact, rel=0.01)


def test_no_peaking_reads_zero():
    _, pk = ld.bandwidth_and_peaking(F, second_order(1.0, 1e6))
    assert pk == pytest.approx(0.0, abs=1e-6)


def test_crossover_and_phase_margin_of_known_loops():
    s = 2j * math.pi * F
    fc, pm = ld.crossover(F, 2 * math.pi * 1e6 / s)                      # integrator
    assert fc == pytest.approx(1e6, rel=0.005)
    assert pm == pytest.approx(90.0, abs=0.2)
    p = 2 * math.pi * 1e6                                                 # pole at 1 MHz
    k = 2 * math.pi * 1e6 * math.sqrt(2)                                  # |G| = 1 at 1 MHz
    fc, pm = ld.crossover(F, k / (s * (1 + s / p)))
    assert fc == pytest.approx(1e6, rel=0.005)
    assert pm == pytest.approx(45.0, abs=0.3)


def test_half_period_delay_costs_its_phase():
    # an integrator crossing at 1 MHz behind e^(-sT/2), T = 10 ns: 90 - 360 x 1 MHz x 5 ns = 88.2 deg;
    # a full period or no delay (a factor of 2 either way) reads 86.4 or 90
    s = 2j * math.pi * F
    fc, pm = ld.crossover(F, 2 * math.pi * 1e6 / s * np.exp(-s * ld.TREF / 2))
    assert fc == pytest.approx(1e6, rel=0.005)
    assert pm == pytest.approx(88.2, abs=0.2)


def test_open_loop_against_the_second_order_formula():
    # with C2, C3 tiny and R3 tiny the loop is G = Icp Kvco (R1 + 1/sC1) / (N s) e^(-sT/2) (Kvco in
    # rad/s/V, Icp/2pi in A/rad): a factor of 2 pi or 2, or the delay's sign, breaks this
    r1, c1 = 10e3, 100e-12
    parts = (r1, c1, 1e-18, 1e-3, 1e-18)
    f = np.array([1e5, 1e6, 5e6])
    s = 2j * math.pi * f
    want = (ld.ICP_TT / (2 * math.pi) * (r1 + 1 / (s * c1)) * 2 * math.pi * ld.KVCO_TT_HZ / (ld.N_TT * s)
            * np.exp(-s * ld.TREF / 2))
    got = ld.open_loop(f, parts)
    assert np.allclose(got, want, rtol=1e-6)


def test_highest_gain_and_worst_picks_in_both_orders():
    cases = [{"gain": 1.0, "pm": 70.0, "peak": 1.0, "bw": 1.0e6},
             {"gain": 1.3, "pm": 61.0, "peak": 0.5, "bw": 1.3e6},
             {"gain": 0.7, "pm": 65.0, "peak": 1.9, "bw": 0.7e6}]
    for order in (cases, cases[::-1]):
        assert ld.highest_gain(order) == [cases[1]]
        assert ld.worst(order, "peak", True) is cases[2]
        assert ld.worst(order, "pm", False) is cases[1]
        assert ld.worst(order, "bw", False) is cases[2]
        assert ld.worst(order, "bw", True) is cases[1]


def test_extremes_span_the_measured_gain_and_the_highest_gain_is_the_largest():
    parts = ld.design_for_bw(60, 6.0, 15.0, 1.0)
    ext = ld.extremes(parts)
    assert len(ext) == 2 * 2 * 2 * 3
    top = ld.highest_gain(ext)
    assert len(top) == 3                                         # nominal, ff and ss passives
    for c in top:
        assert (c["kv"], c["icpr"], c["n"]) == (30.4e6, 1.15, 24.4)
    # the type-II loop peaks more at its lowest gain than at its highest
    lo = ld.loop_figures(parts, kvco_hz=23.5e6, icpr=0.85, n_div=25.6)
    hi = ld.loop_figures(parts, kvco_hz=30.4e6, icpr=1.15, n_div=24.4)
    assert lo["peak"] > hi["peak"]
    assert lo["bw"] < hi["bw"]


def test_kit_sizes_known_answers():
    # res_high_po W = 0.69, L = 28.26 um: 409 + 471 x 28.507 = 13836 ohm (ngspice at tt: 13835.5)
    length, r = ld.kit_resistor(13836.0)
    assert length == pytest.approx(28.26, abs=0.01)
    assert r == pytest.approx(13836, rel=1e-3)
    # 1 pF of MIM: 2.0 fF/um2 x (W + 0.15)^2 -> W = 22.21 um, one plate (not 220 um)
    side, m, c = ld.kit_capacitor(1e-12)
    assert (m, side) == (1, pytest.approx(22.21, abs=0.01))
    assert c == pytest.approx(1e-12, rel=1e-3)
    # 10 pF needs plates of at most 30 um: 6 of them (5 would need 31.6 um)
    side, m, c = ld.kit_capacitor(10e-12)
    assert m == 6 and side <= ld.PLATE_MAX
    assert c == pytest.approx(10e-12, rel=1e-3)


@pytest.mark.parametrize("bad", [lambda: ld.kit_resistor(100.0), lambda: ld.kit_capacitor(1e-15),
                                 lambda: ld.highest_gain([]), lambda: ld.highest_gain([{"gain": math.nan}]),
                                 lambda: ld.worst([{"pm": 60.0}, {}], "pm", False)])
def test_out_of_range_or_missing_fails(bad):
    with pytest.raises(ld.DesignError):
        bad()


@pytest.mark.parametrize("bad", [
    (np.array([1.0, 2.0]), np.array([1.0, 0.5])),                         # too short
    (F, np.full(F.shape, np.nan)),                                        # not finite
    (F, second_order(0.5, 1e6)[:-1]),                                     # lengths differ
    (F[::-1], second_order(0.5, 1e6)),                                    # frequencies fall
])
def test_garbled_input_fails(bad):
    with pytest.raises(ld.DesignError):
        ld.bandwidth_and_peaking(*bad)


def test_missing_crossing_fails():
    with pytest.raises(ld.DesignError):
        ld.crossover(F, np.full(F.shape, 0.5 + 0j))
    with pytest.raises(ld.DesignError):
        ld.bandwidth_and_peaking(F, np.ones(F.shape))


def lf_sizes():
    """{device: (W or L, m)} of ip/lf.sp."""
    out = {}
    for line in (ROOT / "ip" / "lf.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].upper() in ("XR1", "XR3", "XC1", "XC2", "XC3"):
            kv = dict(w.split("=") for w in words if "=" in w)
            size = float(kv["L"]) if words[0].upper().startswith("XR") else float(kv["W"])
            out[words[0].upper()] = (size, int(kv.get("m", 1)))
    return out


def test_script_prints_every_value_meets_its_targets_and_the_filter_is_its_kit_sizes():
    out = subprocess.run([sys.executable, str(ROOT / "tools" / "loop_design.py"), "--check"],
                         capture_output=True, text=True, timeout=900)
    assert out.returncode == 0, out.stdout + out.stderr
    for key in ("R1 =", "C1 =", "C2 =", "R3 =", "C3 =", "crossover =", "phase_margin =",
                "phase_margin_highest_gain =", "bandwidth =", "peaking =", "missed = none"):
        assert key in out.stdout
    pm = [float(x) for x in re.findall(r"^phase_margin_highest_gain = (\S+)", out.stdout, re.M)]
    assert len(pm) == 6 and min(pm) >= ld.PM_MIN                 # exact and kit values, 3 passives each
    kit = {}
    for name, dev in (("R1", "XR1"), ("R3", "XR3")):
        kit[dev] = (float(re.search(rf"^kit_{name} = .*\(L = (\S+) um\)", out.stdout, re.M).group(1)), 1)
    for name, dev in (("C1", "XC1"), ("C2", "XC2"), ("C3", "XC3")):
        m = re.search(rf"^kit_{name} = .*\(W = L = (\S+) um, m = (\d+)\)", out.stdout, re.M)
        kit[dev] = (float(m.group(1)), int(m.group(2)))
    assert lf_sizes() == kit
