"""Tests of the measurement lines of benches/cp_hold.sp and benches/cp_step.sp: the lines between
'* ---- measure' and '* ---- end measure' of each deck run in ngspice on waveforms with known answers
(tight enough to catch a factor of 2 or a swapped sign), with unequal cases in both orders wherever
a worst is picked, and on garbled or missing input, which must not pass."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
NGSPICE = shutil.which("ngspice")


def measure_block(deck):
    text = (ROOT / "benches" / deck).read_text()
    m = re.search(r"^\* ---- measure.*?\n(.*?)^\* ---- end measure", text, re.S | re.M)
    assert m, f"{deck}: no measure block"
    return m.group(1)


def run(tmp_path, deck, netlist, tran):
    """Run the deck's measure block after `tran` on `netlist`; {name: value} of 'name = number' lines."""
    if NGSPICE is None:
        pytest.fail("ngspice is not on PATH")
    src = tmp_path / "t.sp"
    src.write_text(f"* measure test\n{netlist}\n.control\nset num_threads=1\n{tran}\n"
                   f"{measure_block(deck)}.endc\n.end\n")
    out = subprocess.run([NGSPICE, "-b", str(src)], capture_output=True, text=True, timeout=120)
    vals = {}
    for line in out.stdout.splitlines():
        m = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals, out.stdout + out.stderr


# ----------------------------------------------------------------------------- cp_hold

def hold_netlist(vctrl_pwl, up_pwl, dn_pwl, with_vtune=True):
    """vctrl, vmidp (0.85 V), vtune; currents: -i(vmu) = up_pwl, i(vmd) = dn_pwl."""
    return "\n".join([
        f"Vc vctrl 0 pwl({vctrl_pwl})",
        "Vmid vmidp 0 0.85",
        "Vt vtune 0 0.84" if with_vtune else "",
        "Vmu a 0 0", f"Iu a 0 pwl({up_pwl})",
        "Vmd b 0 0", f"Id 0 b pwl({dn_pwl})",
    ])


UP_FAST = "0 0 3u 0 3.2u 300u 8u 300u"      # within 3 % (291 uA) at 3.194 us: 0.194 us
DN_SLOW = "0 0 3u 0 3.5u 300u 8u 300u"      # 291 uA at 3.485 us: 0.485 us


def test_hold_park_and_release_known_answers(tmp_path):
    # vctrl 0 -> 0.80 V at 1 us -> 0.85 V at 1.5 us: enters 0.83 V at 1.3 us; 6.9..7 us flat
    vals, log = run(tmp_path, "cp_hold.sp",
                    hold_netlist("0 0 1u 0.8 1.5u 0.85 6.5u 0.85 7u 0.80 8u 0.80", UP_FAST, DN_SLOW),
                    "tran 2n 8u")
    assert vals["park_us"] == pytest.approx(1.3, abs=0.01), log
    assert vals["release_up_us"] == pytest.approx(0.194, abs=0.005)
    assert vals["release_dn_us"] == pytest.approx(0.485, abs=0.005)
    assert vals["release_us"] == pytest.approx(0.485, abs=0.005)
    assert vals["up_ua"] == pytest.approx(300, rel=1e-3)
    assert vals["dn_ua"] == pytest.approx(300, rel=1e-3)
    assert vals["park_v"] == pytest.approx(0.85, abs=1e-4)
    assert vals["park_vtune_v"] == pytest.approx(0.84, abs=1e-4)
    # 5.9..6 us at 0.85 V; 6.9..7 us on the ramp from 0.85 to 0.80 (mean 0.805): -45 mV
    assert vals["release_dv_mv"] == pytest.approx(-45, abs=1.0)


def test_hold_park_overshoot_counts_its_return(tmp_path):
    # overshoot to 0.90 V at 1.5 us, back to 0.85 at 2.5 us: last outside 0.87 V at 2.1 us
    vals, log = run(tmp_path, "cp_hold.sp",
                    hold_netlist("0 0 1u 0.8 1.5u 0.9 2.5u 0.85 8u 0.85", UP_FAST, DN_SLOW), "tran 2n 8u")
    assert vals["park_us"] == pytest.approx(2.1, abs=0.01), log


def test_hold_release_worst_in_both_orders(tmp_path):
    vals, log = run(tmp_path, "cp_hold.sp",
                    hold_netlist("0 0 1u 0.85 8u 0.85", DN_SLOW, UP_FAST), "tran 2n 8u")
    assert vals["release_up_us"] == pytest.approx(0.485, abs=0.005), log
    assert vals["release_dn_us"] == pytest.approx(0.194, abs=0.005)
    assert vals["release_us"] == pytest.approx(0.485, abs=0.005)


def test_hold_never_parked_and_dead_pump_do_not_pass(tmp_path):
    # vctrl stuck at 0.5 V; the up current never flows (final 0): both figures fill their windows
    vals, log = run(tmp_path, "cp_hold.sp",
                    hold_netlist("0 0 1u 0.5 8u 0.5", "0 0 8u 0", DN_SLOW), "tran 2n 8u")
    assert vals["park_us"] > 5.9, log
    assert vals["release_us"] > 4.9


def test_hold_missing_node_prints_no_figure(tmp_path):
    vals, log = run(tmp_path, "cp_hold.sp",
                    hold_netlist("0 0 1u 0.85 8u 0.85", UP_FAST, DN_SLOW, with_vtune=False), "tran 2n 8u")
    assert "park_vtune_v" not in vals, log
    assert "release_dv_mv" not in vals or math.isnan(vals["release_dv_mv"]) or "rror" in log


# ----------------------------------------------------------------------------- cp_step

FN = 20e6     # natural frequency of the test responses


def second_order(zeta):
    """Overshoot (%) and 2 % settling time (ns) of a unit step into wn^2 / (s^2 + 2 zeta wn s + wn^2)."""
    wn = 2 * math.pi * FN
    t = np.linspace(0, 2e-6, 400001)
    wd = wn * math.sqrt(1 - zeta ** 2)
    y = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    out = np.nonzero(np.abs(y - 1) > 0.02)[0]
    return 100 * (y.max() - 1), t[out[-1]] * 1e9


def rlc(name, level, zeta, step=0.01):
    """Node r<name>: the step source (+step at 1 us, back at 3 us) through a series RLC of natural
    frequency FN and damping zeta."""
    ind = 1e-6
    cap = 1 / ((2 * math.pi * FN) ** 2 * ind)
    res = 2 * zeta * math.sqrt(ind / cap)
    return "\n".join([
        f"V{name} s{name} 0 pwl(0 {level} 1u {level} 1.001u {level + step} 3u {level + step} 3.001u {level})",
        f"R{name} s{name} m{name} {res}", f"L{name} m{name} n{name} {ind}", f"C{name} n{name} 0 {cap}",
        f"E{name} r{name} 0 n{name} 0 1",
    ])


@pytest.mark.parametrize("zetas", [(0.5, 0.7, 0.3), (0.3, 0.7, 0.5)])
def test_step_overshoot_and_settling_known_answers_both_orders(tmp_path, zetas):
    net = "\n".join(rlc(k, lvl, z) for k, lvl, z in zip(("lo", "mid", "hi"), (0.45, 0.85, 1.25), zetas))
    vals, log = run(tmp_path, "cp_step.sp", net, "tran 0.5n 5u")
    for k, z in zip(("lo", "mid", "hi"), zetas):
        os_pct, ts_ns = second_order(z)
        assert vals[f"overshoot_pct_{k}"] == pytest.approx(os_pct, abs=0.5), (k, log)
        assert vals[f"settle_ns_{k}"] == pytest.approx(ts_ns, abs=3.0), (k, log)
    worst_os, worst_ts = second_order(min(zetas))
    assert vals["overshoot_pct"] == pytest.approx(worst_os, abs=0.5)
    assert vals["settle_ns"] == pytest.approx(max(second_order(z)[1] for z in zetas), abs=3.0)


def test_step_not_followed_does_not_pass(tmp_path):
    net = "\n".join([rlc("lo", 0.45, 0.5), rlc("mid", 0.85, 0.5), "Vhi rhi 0 1.25"])
    vals, log = run(tmp_path, "cp_step.sp", net, "tran 0.5n 5u")
    assert vals["overshoot_pct_hi"] >= 1000, log
    assert vals["overshoot_pct"] >= 1000
    assert vals["settle_ns"] >= 1e6
