"""Short tests of the pfd reset deck and its runner (benches/pfd_reset.sp, tools/pfd_reset.py): known
pulse widths through the deck's measures, up and dn not swapped, and a missing or failed figure."""
import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("pfd_reset", ROOT / "tools" / "pfd_reset.py")
pr = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pr)

LOG = "\n".join(f"{f} = {v}" for f, v in zip(pr.FIGURES, (230.2, 221.3, 1.685, 1.632, 244.0, 209.35, 34.65)))


def test_parse_reads_every_figure():
    figs = pr.parse(LOG)
    assert figs["reset_up_ps"] == 230.2 and figs["reset_dn_ps"] == 221.3
    assert figs["near_diff_ps"] == 34.65


def test_parse_missing_figure_fails():
    with pytest.raises(RuntimeError):
        pr.parse(LOG.replace("reset_dn_ps = 221.3", ""))


def test_parse_failed_measure_fails():
    with pytest.raises(RuntimeError):
        pr.parse(LOG.replace("reset_up_ps = 230.2", "reset_up_ps =   failed"))


def test_deck_has_the_corner_and_the_crossing():
    d = pr.deck("ss")
    assert ".temp -40" in d and ".param vdd=1.71" in d
    d = pr.deck("slow_hot")
    assert ".temp 125" in d and ".param vdd=1.71" in d and "res_high" in d


def test_unknown_corner_fails():
    with pytest.raises(Exception):
        pr.deck("nokit")


def test_known_widths_through_the_deck(tmp_path):
    assert shutil.which("ngspice"), "ngspice is missing: this test cannot run"
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "pfd_reset.py"), "tt",
                        str(ROOT / "tests" / "cases" / "pfd_stub.sp")], capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    figs = pr.parse(r.stdout)
    assert figs["reset_up_ps"] == pytest.approx(200, abs=2)
    assert figs["reset_dn_ps"] == pytest.approx(150, abs=2)
    assert figs["near_diff_ps"] == pytest.approx(50, abs=3)
    assert figs["up_peak_v"] == pytest.approx(1.8, abs=0.01)
