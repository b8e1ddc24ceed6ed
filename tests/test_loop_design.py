"""Short tests of tools/loop_design.py: known answers, worst-case picks and bad input."""
import math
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


def test_open_loop_against_the_second_order_formula():
    # with C2, C3 tiny and R3 tiny the loop is G = Icp Kvco (R1 + 1/sC1) / (N s) (Kvco in rad/s/V,
    # Icp/2pi in A/rad): a factor of 2 pi or 2 anywhere breaks this
    r1, c1 = 10e3, 100e-12
    parts = (r1, c1, 1e-18, 1e-3, 1e-18)
    f = np.array([1e5, 1e6])
    s = 2j * math.pi * f
    want = ld.ICP / (2 * math.pi) * (r1 + 1 / (s * c1)) * 2 * math.pi * ld.KVCO_HZ / (ld.N_DIV * s)
    got = ld.open_loop(f, parts)
    assert np.allclose(got, want, rtol=1e-6)


def test_worst_peaking_is_the_largest_in_either_order():
    parts = ld.design_for_bw(50, 6.0, 12.0, 1.0)
    ext = ld.extremes(parts)
    worst = max(x["peak"] for x in ext)
    assert worst == max(x["peak"] for x in reversed(ext))
    # the low-gain corner peaks more than the high-gain corner in a type-II loop
    lo = ld.loop_figures(parts, gain=0.8 * 0.85, n_div=25.6)
    hi = ld.loop_figures(parts, gain=1.2 * 1.15, n_div=24.4)
    assert lo["peak"] > hi["peak"]
    assert worst >= lo["peak"]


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


def test_script_prints_every_value_and_meets_its_targets():
    out = subprocess.run([sys.executable, str(ROOT / "tools" / "loop_design.py"), "--check"],
                         capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stdout + out.stderr
    for key in ("R1 =", "C1 =", "C2 =", "R3 =", "C3 =", "crossover =", "phase_margin =",
                "bandwidth =", "peaking =", "missed = none"):
        assert key in out.stdout
