"""Tests of tools/kit_tables.deck_header, the header of the Makefile's hand-run divider decks: the
corner's and the crossing's supply, temperature, passives and process section, the mismatch twin and
the seed, and a name that is no corner, which must fail."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit_tables as k  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def test_corner_of_the_specification():
    h = k.deck_header("ss", PDK_ROOT)
    assert h.splitlines()[-2:] == [".temp -40", ".param vdd=1.71"]
    assert "corners/ss.spice" in h and "parameters_res_high" in h and "parameters_cap_high" in h
    assert ".option seed" not in h


def test_crossing_takes_its_own_row():
    h = k.deck_header("x_ff_hot", PDK_ROOT)                  # ff devices, 1.71 V, 125 C, passives low
    assert h.splitlines()[-2:] == [".temp 125", ".param vdd=1.71"]
    assert "corners/ff.spice" in h and "parameters_res_low" in h
    h = k.deck_header("x_ss_plow", PDK_ROOT)                 # slow devices at the high supply
    assert h.splitlines()[-2:] == [".temp 125", ".param vdd=1.89"]
    assert "corners/ss.spice" in h and "parameters_res_low" in h


def test_mismatch_and_seed():
    h = k.deck_header("tt", PDK_ROOT, mismatch=True, seed=3)
    assert h.splitlines()[-3:] == [".option seed=3", ".temp 27", ".param vdd=1.8"]
    assert h != k.deck_header("tt", PDK_ROOT, seed=3)        # the _mm section, not the nominal one


@pytest.mark.parametrize("name", ["nokit", "x_nokit"])
def test_unknown_corner_fails(name):
    with pytest.raises(k.TableError):
        k.deck_header(name, PDK_ROOT)
