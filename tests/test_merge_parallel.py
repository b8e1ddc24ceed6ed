"""tools/merge_parallel.py: parallel fingers become one instance with m, their diffusion summed;
anything not parallel stays apart; a line it cannot read fails."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import merge_parallel as mp  # noqa: E402

NET = """* test cell
.subckt t a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=5 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=1 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=2 l=0.15
X4 a b g vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=1 l=0.15
X5 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=1 l=0.15
X6 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a b 1e-15
.ends t
"""


def lines_of(text):
    return {ln.split()[0]: ln for ln in text.splitlines() if ln[:1] in "XC"}


def params(line):
    return dict(w.split("=") for w in line.split() if "=" in w)


def test_parallel_fingers_merged_with_summed_areas():
    out, fingers, inst = mp.merge(NET)
    assert (fingers, inst) == (6, 4)                 # X0..X2 one device; X3, X4, X5 apart
    ln = lines_of(out)
    assert set(ln) == {"X0", "X3", "X4", "X5", "X6", "C0"}
    p = params(ln["X0"])
    assert p["m"] == "3"
    # a < b: drain a. X1 runs b->a, so its as/ps count on a's side: ad sum 0.3 + 0.7 + 0.2
    assert float(p["ad"]) * 3 == pytest.approx(1.2)
    assert float(p["as"]) * 3 == pytest.approx(0.1 + 0.5 + 0.2)
    assert float(p["pd"]) * 3 == pytest.approx(2 + 5 + 1)
    assert float(p["ps"]) * 3 == pytest.approx(1 + 3 + 1)
    assert ln["X0"].split()[1:5] == ["a", "g", "b", "vss"]
    assert params(ln["X3"])["m"] == "1" and params(ln["X3"])["w"] == "2"
    assert ln["X6"] == "X6 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10"
    assert ".subckt t a b g vdd vss" in out and ".ends t" in out


def test_continuation_lines_read():
    out, fingers, inst = mp.merge(".subckt t a b g vss\nX0 a g b vss sky130_fd_pr__nfet_01v8\n+ w=1 l=0.15\n"
                                  "X1 b g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends t\n")
    assert (fingers, inst) == (2, 1)


def test_garbled_lines_fail():
    with pytest.raises(mp.MergeError):
        mp.merge("X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 junk\n")
    with pytest.raises(mp.MergeError):
        mp.merge("X0 a g b vss sky130_fd_pr__nfet_01v8 l=0.15\n")        # no w
    with pytest.raises(mp.MergeError):
        mp.merge("X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n")  # already merged
    with pytest.raises(mp.MergeError):
        mp.merge("X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1\n"
                 "X1 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")       # ad on one finger only


def test_missing_input_fails(tmp_path):
    assert mp.main(["x", str(tmp_path / "nothere.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
