"""The logic elaborates and synthesises (yosys with read_slang, generic cells) with no error and
no warning of the checker, and passes Verilator's lint with every warning on. A missing tool fails."""
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("hl_*.sv"))


def test_yosys_synthesises_hl_logic(tmp_path):
    assert RTL, "no logic sources"
    log = tmp_path / "yosys.log"
    script = f"read_slang {' '.join(RTL)} --top hl_logic; synth -top hl_logic; check -assert; stat"
    r = subprocess.run(["yosys", "-l", str(log), "-p", script], capture_output=True, text=True,
                       timeout=600)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    text = log.read_text()
    assert "=== hl_logic ===" in text
    flops = sum(int(n) for n, kind in
                ((l.split()[0], l.split()[1]) for l in text.splitlines()
                 if len(l.split()) == 2 and l.split()[1].startswith("$_DFF")) if n.isdigit())
    assert flops > 300, f"{flops} flops: the logic was optimised away"


def test_verilator_lint_clean():
    r = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "hl_logic"] + RTL,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr[-3000:]
