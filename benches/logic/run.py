"""Builds and runs the logic bench's simulations (Icarus): the cocotb cases around the Plant and
the reset test. Used by benches/logic.py (the sign-off bench) and lock_time.py."""
from __future__ import annotations

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = pathlib.Path(__file__).resolve().parent
# cocotb's runner gives the simulator's Python this process's sys.path (it sets PYTHONPATH from it),
# so the cases find hl_env, model.plant and model.params through these two entries. Both go first,
# the project's root ahead of all: where benches/ stood earlier on the path (a test suite that imports
# the benches), `model` would be benches/model.py and the simulator's Python would stop at import.


def _path_first():
    """The project's root, then benches/logic, ahead of everything on sys.path (at each run: a caller
    may have put benches/ first after this module was imported)."""
    for p in (str(BENCH), str(ROOT)):
        while p in sys.path:
            sys.path.remove(p)
        sys.path.insert(0, p)


_path_first()
RTL = sorted((ROOT / "rtl").glob("hl_*.sv"))
TOP = "hl_logic"


def build(build_dir):
    """Compiles the logic for cocotb (Icarus, 1 ps resolution)."""
    from cocotb_tools.runner import get_runner
    if not RTL:
        raise RuntimeError("rtl/hl_*.sv: no logic sources")
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=str(build_dir), timescale=("1ps", "1ps"),
                 always=True, log_file=str(pathlib.Path(build_dir) / "build.log"))
    return runner


def run_cases(runner, build_dir, results, module="hl_cases", testcase=None, extra_env=None):
    """Runs the cocotb module's cases; each check lands in `results` (JSON lines)."""
    results = pathlib.Path(results)
    if results.exists():
        results.unlink()
    _path_first()
    env = {"HL_RESULTS": str(results), "COCOTB_RANDOM_SEED": "1"}   # a fixed seed for cocotb's random module
    env.update(extra_env or {})
    try:
        return runner.test(test_module=module, hdl_toplevel=TOP, build_dir=str(build_dir),
                           test_dir=str(build_dir), testcase=testcase, extra_env=env,
                           results_xml=str(pathlib.Path(build_dir) / f"{module}.results.xml"),
                           timescale=("1ps", "1ps"),
                           log_file=str(pathlib.Path(build_dir) / f"{module}.log"))
    except SystemExit as exc:     # the runner exits on a simulator error (and under pytest on a failed case)
        raise RuntimeError(f"cocotb run of {module} ended with exit status {exc.code}") from exc


def reset_test(build_dir, rtl=None):
    """The Icarus reset test: returns its printed text (unknown_outputs = N, reset_test_done)."""
    build_dir = pathlib.Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    vvp = build_dir / "reset_tb.vvp"
    srcs = [str(s) for s in (rtl or RTL)] + [str(ROOT / "rtl" / "mash.sv"), str(BENCH / "reset_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "reset_tb"] + srcs,
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True,
                         timeout=600)
    return out.stdout
