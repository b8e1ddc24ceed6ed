"""Tests of the quadrature divider benches' own measurements (benches/quad.sp, benches/qdiv.sp).

Each test runs the bench's deck as written, measurement block and code counter included, with the
divider replaced by ideal smooth square waves whose edges are set by formula: a known answer tight
enough to catch a factor of 2, a swapped edge or a swapped sign; unequal values in both orders where
a worst is picked; and a missing phase or a wrong division, which must not pass.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
QUAD = ROOT / "benches" / "quad.sp"
CODES = ROOT / "benches" / "qdiv.sp"
FOUT = 1.25e9
NUMBER = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def square(name, rise_deg, duty_pct, f=FOUT):
    """A smooth square wave on node `name` (0..1.8 V) rising through 0.9 V at rise_deg of its period
    and high for duty_pct of it. High while sin(theta) + dd > 0 with theta = w t - ph: the share
    high is 0.5 + asin(dd)/pi and the rising crossing sits at theta = -asin(dd)."""
    dd = math.sin(math.pi * (duty_pct / 100 - 0.5))
    ph = math.radians(rise_deg) + math.pi * (duty_pct / 100 - 0.5)
    return f"B{name} {name} 0 V = 0.9*(1 + tanh(20*(sin(2*pi*{f:.6g}*time - {ph:.9g}) + {dd:.9g})))"


# The benches feed the divider from the bias block and the oscillator, included by path; the
# stand-ins drop them with the divider and put in their place a tank of known swing and frequency
# and a known reference current through the bench's ammeter.
DROP = ("XCl", "XMb", ".ic", ".include", "Xbias", "Xvco", "Xcoil", "XCp")
TANK_V = 0.45                        # the stand-in tank's peak a side (V)
IREF = 80e-6                         # the stand-in bias block's ib_vco (A)


def tank(f=2 * FOUT, amp=TANK_V):
    """The stand-in tank on ckp/ckn and the reference current through the ammeter Vmib."""
    return [f"Vtkp ckp 0 SIN(0 {amp} {f:.6g} 0 0 0)", f"Vtkn ckn 0 SIN(0 {amp} {f:.6g} 0 0 180)",
            f"Iib ib_vco ib_vco_m {IREF:g}", "Rib ib_vco 0 1k", "Rb vb 0 5k"]


def kept(bench, dut=False):
    """The bench's lines without the bias block, the oscillator, their includes and (unless dut)
    the divider."""
    out, skip = [], False
    for line in bench.read_text().splitlines():
        word = line.split()[0] if line.split() else ""
        if word.lower() == "xdut" and not dut:
            skip = True
            continue
        if skip and line.startswith("+"):
            continue
        skip = False
        if word.startswith(DROP):
            continue
        out.append(line)
    return out


def stand_in(bench, sources, tank_lines=None):
    """The bench's deck with the divider, the kit devices, the bias block, the oscillator and the
    start state replaced: sources stand in for the divider's outputs and the tank; everything else
    (measurement and counter) is kept."""
    out = []
    for line in kept(bench):
        if line.split()[:1] == [".control"]:
            out += [*(tank() if tank_lines is None else tank_lines), *sources]
        out.append(line)
    out.insert(1, ".param vdd=1.8")
    return "\n".join(out) + "\n"


def run(tmp_path, bench, sources, name="deck", tank_lines=None):
    """Runs the stand-in deck; returns (figures, log). Every 'name = number' line is a figure."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path: the bench measurements cannot be tested")
    deck = tmp_path / f"{name}.sp"
    deck.write_text(stand_in(bench, sources, tank_lines))
    res = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600,
                         cwd=tmp_path)
    log = res.stdout + res.stderr
    figures = {}
    for line in log.splitlines():
        m = NUMBER.match(line.strip())
        if m:
            figures[m[1]] = float(m[2])
    return figures, log


# ------------------------------------------------------------------------------------ quad bench

def quad_sources(rises, duties, f=FOUT):
    return [square(n, r, d, f) for n, r, d in zip(("i", "q", "ib", "qb"), rises, duties)]


def test_quad_ideal_phases(tmp_path):
    fig, log = run(tmp_path, QUAD, quad_sources((0, 90, 180, 270), (50, 50, 50, 50)))
    assert fig["ratio"] == pytest.approx(2.0, abs=1e-3)
    assert fig["ftank_ghz"] == pytest.approx(2.5, abs=1e-3)
    assert fig["swing_v"] == pytest.approx(TANK_V, abs=2e-3)
    assert fig["ibias_ua"] == pytest.approx(IREF * 1e6, abs=0.01)
    assert fig["skew_deg"] == pytest.approx(0.0, abs=0.02)
    assert fig["duty_pct"] == pytest.approx(0.0, abs=0.02)
    for k in ("iq", "qib", "ibqb", "qbi"):
        assert fig[k] == pytest.approx(90.0, abs=0.02)


@pytest.mark.parametrize("rises, spacings", [
    ((0, 91, 180, 273), (91, 89, 93, 87)),     # worst at Ib->Qb and Qb->I
    ((0, 93, 180, 271), (93, 87, 91, 89)),     # the same values in the other order
])
def test_quad_skew_both_orders(tmp_path, rises, spacings):
    fig, _ = run(tmp_path, QUAD, quad_sources(rises, (50, 50, 50, 50)))
    for k, s in zip(("iq", "qib", "ibqb", "qbi"), spacings):
        assert fig[k] == pytest.approx(s, abs=0.03)
    assert fig["skew_deg"] == pytest.approx(3.0, abs=0.03)


@pytest.mark.parametrize("duties, worst", [
    ((52, 49, 50, 47), 3.0),                    # Qb low: the worst is a duty below 50
    ((47, 50, 49, 52), 3.0),                    # the other order
    ((51, 50, 50, 50), 1.0),
])
def test_quad_duty_both_orders(tmp_path, duties, worst):
    fig, _ = run(tmp_path, QUAD, quad_sources((0, 90, 180, 270), duties))
    for k, d in zip(("dty_i", "dty_q", "dty_ib", "dty_qb"), duties):
        assert fig[k] == pytest.approx(d, abs=0.03)       # a swapped edge would read 100 - d
    assert fig["duty_pct"] == pytest.approx(worst, abs=0.03)


def test_quad_missing_phase_does_not_pass(tmp_path):
    src = quad_sources((0, 90, 180, 270), (50, 50, 50, 50))
    src[1] = "Vq q 0 0"                                     # Q stuck low
    fig, log = run(tmp_path, QUAD, src)
    assert fig.get("skew_deg", 999) == 999, "a missing phase printed a passing skew figure"


@pytest.mark.parametrize("amp, iref", [(0.3, 60e-6), (0.6, 150e-6)])
def test_quad_swing_and_bias_known(tmp_path, amp, iref):
    """The tank's peak a side and the bias current as fed: half or twice either would show."""
    lines = tank(amp=amp)
    lines[2] = f"Iib ib_vco ib_vco_m {iref:g}"
    fig, _ = run(tmp_path, QUAD, quad_sources((0, 90, 180, 270), (50, 50, 50, 50)), tank_lines=lines)
    assert fig["swing_v"] == pytest.approx(amp, abs=2e-3)
    assert fig["ibias_ua"] == pytest.approx(iref * 1e6, abs=0.01)


def test_quad_still_tank_does_not_pass(tmp_path):
    """A tank that does not oscillate: no tank frequency, so no figure may pass."""
    lines = ["Vtkp ckp 0 0", "Vtkn ckn 0 0", f"Iib ib_vco ib_vco_m {IREF:g}", "Rib ib_vco 0 1k", "Rb vb 0 5k"]
    fig, _ = run(tmp_path, QUAD, quad_sources((0, 90, 180, 270), (50, 50, 50, 50)), tank_lines=lines)
    assert fig.get("skew_deg", 999) == 999


def test_quad_wrong_division_fails(tmp_path):
    """Outputs at the 2.5 GHz tank / 2.2, spaced right: the skew figure is forced to 999."""
    fig, _ = run(tmp_path, QUAD, quad_sources((0, 90, 180, 270), (50, 50, 50, 50), f=2.5e9 / 2.2))
    assert fig["ratio"] == pytest.approx(2.2, abs=1e-2)
    assert fig["skew_deg"] == 999


def test_quad_division_by_three_does_not_pass(tmp_path):
    """At 2.5 GHz / 3 the run ends before its fourth period: no skew figure, or 999."""
    fig, _ = run(tmp_path, QUAD, quad_sources((0, 90, 180, 270), (50, 50, 50, 50), f=2.5e9 / 3))
    assert fig.get("skew_deg", 999) == 999


# ------------------------------------------------------------------------------ code bench

def code_expr(prefix):
    """The code that the bench's counter puts on phase I's six bits of one trim, read from them."""
    return "(" + " + ".join(f"{2 ** k}*u(v({prefix}{k}) - 0.9)" for k in range(6)) + ")"


def code_sources(shift_deg, duty_pct):
    """Phase I whose rising edge is shift_deg(code_dly) degrees late and whose duty is
    duty_pct(code_dty) %, both as ngspice expressions of the variables cl and ct; Q at 90 deg, 50 %."""
    cl, ct = code_expr("dly_i"), code_expr("dty_i")
    sh = shift_deg.replace("cl", cl)
    du = duty_pct.replace("ct", ct)
    dd = f"sin(pi*(({du})/100 - 0.5))"
    ph = f"(pi/180*({sh}) + pi*(({du})/100 - 0.5))"
    return [f"Bi i 0 V = 0.9*(1 + tanh(20*(sin(2*pi*{FOUT:.6g}*time - {ph}) + {dd})))",
            square("q", 90, 50)]


def sweep_figures(values):
    steps = [b - a for a, b in zip(values, values[1:])]
    return min(steps), max(steps), values[33] - values[32], values[0] - values[32], values[63] - values[32]


def check_sweep(fig, trim, values, tol):
    smin, smax, smid, lo, hi = sweep_figures(values)
    assert fig[f"{trim}_missing"] == 0
    assert fig[f"{trim}_step_min"] == pytest.approx(smin, abs=tol)
    assert fig[f"{trim}_step_max"] == pytest.approx(smax, abs=tol)
    assert fig[f"{trim}_step_mid"] == pytest.approx(smid, abs=tol)
    assert fig[f"{trim}_lo"] == pytest.approx(lo, abs=4 * tol)
    assert fig[f"{trim}_hi"] == pytest.approx(hi, abs=4 * tol)
    assert fig[f"{trim}_mono"] == (1 if smin > 0 else 0)
    assert fig[f"{trim}_ratio"] == pytest.approx(2.0, abs=1e-3)


def test_codes_linear_known_answer(tmp_path):
    """0.5 deg a dly code (later with a higher code) and 0.2 % a dty code about 50 %."""
    fig, log = run(tmp_path, CODES, code_sources("0.5*(cl - 32)", "50 + 0.2*(ct - 32)"))
    check_sweep(fig, "dly", [0.5 * (c - 32) for c in range(64)], 0.01)
    check_sweep(fig, "dty", [50 + 0.2 * (c - 32) for c in range(64)], 0.01)
    assert fig["dly_c0"] == pytest.approx(-16.0, abs=0.04)     # a higher code is later: a swapped sign reads +16
    assert fig["dty_c63"] == pytest.approx(56.2, abs=0.04)
    # the stand-in's codes move one thing each: side effects read zero
    assert fig["dly_duty_lo"] == pytest.approx(0.0, abs=0.02)
    assert fig["dty_edge_hi"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("small_first", [True, False])
def test_codes_uneven_steps_both_orders(tmp_path, small_first):
    a, b = (0.3, 0.7) if small_first else (0.7, 0.3)
    shift = f"{a}*min(cl, 20) + {b}*max(cl - 20, 0)"
    duty = f"50 + {a / 2}*min(ct, 40) + {b / 2}*max(ct - 40, 0)"
    fig, _ = run(tmp_path, CODES, code_sources(shift, duty))
    check_sweep(fig, "dly", [a * min(c, 20) + b * max(c - 20, 0) for c in range(64)], 0.01)
    check_sweep(fig, "dty", [50 + a / 2 * min(c, 40) + b / 2 * max(c - 40, 0) for c in range(64)], 0.01)


def test_codes_non_monotonic_is_flagged(tmp_path):
    """One code whose step goes back (delay code 40, duty code 10) must read as not monotonic."""
    shift = "0.4*cl - 0.9*u(cl - 39.5)"
    duty = "50 + 0.2*ct - 0.5*u(ct - 9.5)"
    fig, _ = run(tmp_path, CODES, code_sources(shift, duty))
    assert fig["dly_mono"] == 0 and fig["dly_step_min"] == pytest.approx(-0.5, abs=0.01)
    assert fig["dty_mono"] == 0 and fig["dty_step_min"] == pytest.approx(-0.3, abs=0.01)


def test_codes_missing_phase_voids_the_sweep(tmp_path):
    src = code_sources("0.5*(cl - 32)", "50 + 0.2*(ct - 32)")
    src[1] = "Vq q 0 0"                                     # Q stuck low: no reference edge
    fig, _ = run(tmp_path, CODES, src)
    for trim in ("dly", "dty"):
        assert fig[f"{trim}_missing"] > 0
        assert fig[f"{trim}_mono"] == 0
        for k in ("step_min", "step_max", "step_mid", "lo", "hi"):
            assert fig[f"{trim}_{k}"] == 999


# ------------------------------------------------------------------------------- noise bench

NOISE = ROOT / "benches" / "qdiv_noise.sp"
KT = 1.380649e-23 * 300.15          # the simulator's default 27 C


def noise_cells(r_b, amp_b):
    """Stand-in cells for the noise bench: the slice's node b is a resistor r_b to ground (known
    thermal noise); in the divider, phase I's slice has a node b driven by a 1.25 GHz sine of amp_b
    about 0.9 V (known slope)."""
    code = " ".join(f"c{k}" for k in range(48))
    return f"""
.subckt qslice vdd vss in d5 d4 d3 d2 d1 d0 t5 t4 t3 t2 t1 t0 out
Rb b vss {r_b}
Rin in vss 1meg
Rout out vss 1meg
.ends qslice
.subckt bnode vss
Bb b vss V = 0.9 + {amp_b}*sin(2*pi*1.25e9*time)
.ends bnode
.subckt qdiv vdd vss ckp ckn vb {code} i ib q qb
Xsi vss bnode
Rck ckp ckn 1k
Rvb vb vss 1meg
Ri i vss 1meg
Rib ib vss 1meg
Rq q vss 1meg
Rqb qb vss 1meg
.ends qdiv
"""


def run_noise(tmp_path, r_b, amp_b):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path: the noise bench cannot be tested")
    lines = kept(NOISE, dut=True)
    k = next(i for i, l in enumerate(lines) if l.split()[:1] == [".control"])
    lines[k:k] = tank()
    deck = tmp_path / "noise.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=1.8", noise_cells(r_b, amp_b), *lines[1:]]) + "\n")
    res = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600, cwd=tmp_path)
    fig = {}
    for line in (res.stdout + res.stderr).splitlines():
        m = NUMBER.match(line.strip())
        if m:
            fig[m[1]] = float(m[2])
    return fig


@pytest.mark.parametrize("r_b, amp_b", [(1e3, 0.9), (4e3, 0.45)])
def test_noise_known_answer(tmp_path, r_b, amp_b):
    """Thermal noise of r_b over a sine's slope: a 4x resistor and half the swing give 4x the jitter."""
    fig = run_noise(tmp_path, r_b, amp_b)
    w = 2 * math.pi * 1.25e9
    slope = 0.2 / (2 * math.asin(0.1 / amp_b) / w)          # the bench's 0.2 V about the middle
    band = math.sqrt(4 * KT * r_b * (20e6 - 10e3))
    total = math.sqrt(4 * KT * r_b * (10e9 - 10e3))
    assert fig["slope_b_v_per_ns"] == pytest.approx(slope * 1e-9, rel=0.01)
    assert fig["vn_b_band_uv"] == pytest.approx(band * 1e6, rel=0.02)
    assert fig["vn_b_total_uv"] == pytest.approx(total * 1e6, rel=0.02)
    assert fig["jit_in_band_ps"] == pytest.approx(band / slope * 1e12, rel=0.03)
    assert fig["jit_folded_ps"] == pytest.approx(total / slope * math.sqrt(2 * 20e6 / 1.25e9) * 1e12, rel=0.03)
    assert fig["jitter_ps"] == pytest.approx(math.hypot(fig["jit_in_band_ps"], fig["jit_folded_ps"]), rel=1e-3)


def test_noise_flat_node_does_not_pass(tmp_path):
    """A node b that never switches has no slope: no jitter figure may be printed."""
    fig = run_noise(tmp_path, 1e3, 0.0)
    assert "jitter_ps" not in fig


# -------------------------------------------------------------------------- converter speed deck

GM = ROOT / "benches" / "qdiv_gm.sp"


def gm_cells(gm, c_b, toggles=True):
    """A stand-in divider for the speed deck: node a follows ckp; node b is a transconductance gm
    from a into c_b (so |v(b)/v(a)| falls through 1 at gm / (2 pi c_b)); phase I a 1.28 GHz square
    wave of 50 % when toggles, else still."""
    code = " ".join(f"c{k}" for k in range(48))
    i_src = (f"Bi i 0 V = 0.9*(1 + tanh(20*sin(2*pi*1.28e9*time)))" if toggles else "Vi i 0 0")
    return f"""
.subckt qdiv vdd vss ckp ckn vb {code} i ib q qb
Ea xsi_a vss ckp vss 1
Gb vss xsi_b xsi_a vss {gm}
Cb xsi_b vss {c_b}
Rb xsi_b vss 100meg
Rvb vb vss 1meg
{i_src}
Rib ib vss 1meg
Rq q vss 1meg
Rqb qb vss 1meg
.ends qdiv
"""


def run_gm(tmp_path, gm, c_b, toggles=True):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path: the speed deck cannot be tested")
    lines = kept(GM, dut=True)
    k = next(i for i, l in enumerate(lines) if l.split()[:1] == [".control"])
    lines[k:k] = ["Rb0 vb 0 5k"]
    deck = tmp_path / "gm.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=1.8", gm_cells(gm, c_b, toggles), *lines[1:]]) + "\n")
    res = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600, cwd=tmp_path)
    fig = {}
    for line in (res.stdout + res.stderr).splitlines():
        m = NUMBER.match(line.strip())
        if m:
            fig[m[1]] = float(m[2])
    return fig


@pytest.mark.parametrize("gm, c_b", [(1e-3, 50e-15), (1e-3, 100e-15), (2e-3, 50e-15)])
def test_gm_known_answer(tmp_path, gm, c_b):
    """gm / (2 pi C) read where |v(b)/v(a)| falls through 1: twice C halves it, twice gm doubles it."""
    fig = run_gm(tmp_path, gm, c_b)
    fu = gm / (2 * math.pi * c_b) / 1e9
    assert fig["gm_2pic_ghz"] == pytest.approx(fu, rel=0.01)
    assert fig["speed_x"] == pytest.approx(fu / 1.28, rel=0.01)
    assert fig["fout_ghz"] == pytest.approx(1.28, rel=1e-3)
    assert fig["ratio"] == pytest.approx(2.0, abs=2e-3)
    assert fig["duty_i"] == pytest.approx(50.0, abs=0.05)


def test_gm_still_output_does_not_pass(tmp_path):
    """A divider whose phase I never toggles reads no output frequency."""
    fig = run_gm(tmp_path, 1e-3, 50e-15, toggles=False)
    assert fig.get("fout_ghz", 0) == 0 and fig.get("ratio", 0) == 0


def test_gm_no_gain_gives_no_figure(tmp_path):
    """A stage without gain (|v(b)/v(a)| below 1 everywhere) has no crossing: no speed figure."""
    fig = run_gm(tmp_path, 1e-9, 50e-15)
    assert "gm_2pic_ghz" not in fig and "speed_x" not in fig


# ------------------------------------------------------------------------------- drive bench

DRIVE = ROOT / "benches" / "qdiv_drive.sp"
FIN = 2.56e9                                 # the deck's default input frequency


def drive_run(tmp_path, i_source, name):
    """The drive deck with the divider replaced: i_source stands in for phase I and a 0.1 V sine for
    the master's mp; the deck's own sine drive stays (it feeds nothing here)."""
    src = [i_source, "Vmp xdut.mp 0 SIN(1.5 0.1 1.28e9)"]
    return run(tmp_path, DRIVE, src, name=name, tank_lines=[])


def test_drive_divides_by_two(tmp_path):
    fig, _ = drive_run(tmp_path, square("i", 0, 50, FIN / 2), "div2")
    assert fig["divides"] == 1
    assert fig["ratio"] == pytest.approx(2.0, abs=1e-3)
    assert fig["i_low_v"] < 0.05 and fig["i_high_v"] > 1.75
    assert fig["latch_pp_v"] == pytest.approx(0.2, abs=2e-3)
    assert fig["amp_v"] == pytest.approx(0.4) and fig["fin_ghz"] == pytest.approx(2.56)


@pytest.mark.parametrize("f, ratio", [(FIN, 1.0), (FIN / 4, 4.0)])
def test_drive_wrong_rate_does_not_divide(tmp_path, f, ratio):
    fig, _ = drive_run(tmp_path, square("i", 0, 50, f), f"rate{ratio:g}")
    assert fig["divides"] == 0
    if ratio == 1.0:
        assert fig["ratio"] == pytest.approx(1.0, abs=1e-3)


def test_drive_half_swing_or_dead_does_not_divide(tmp_path):
    half = f"Bi i 0 V = 0.9 + 0.5*tanh(20*sin(2*pi*{FIN / 2:.6g}*time))"
    fig, _ = drive_run(tmp_path, half, "half")
    assert fig["divides"] == 0 and fig["ratio"] == pytest.approx(2.0, abs=1e-3)
    fig, _ = drive_run(tmp_path, "Vi i 0 0", "dead")
    assert fig["divides"] == 0 and fig["ratio"] == 0
