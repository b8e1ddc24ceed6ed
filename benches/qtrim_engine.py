"""qtrim_engine: the trim engine's own RTL (rtl/hl_trim.sv) in Icarus through cocotb, deciding on
the sample's fitted divider and monitor (benches/qtrim_meas.py, Fitted, for the reading) as
calibration decides on the IP: each rising edge of mon_clk is answered with dec 1 ns later, from the
codes, sel, chop and rot the engine drives at that moment.

The engine runs each code's search in the monitor's four states (chop, rot) = (0,0), (0,1), (1,0),
(1,1), so the fit holds a threshold for each selection and each of the four states:
  "thr": {sel: {"chop rot": [threshold, sense]}}, sel "0".."7", states "00", "01", "10", "11" (chop then rot);
dec = 1 when sense (reading - threshold) > 0 (Fitted's rule, one threshold a state). A selection or a
state missing, an extra or unreadable key, or a threshold given a chop state alone (the two-state
form {sel: {chop: ...}}) fails at once (EngineInputError) before anything is built: a state is never
stood in for by another.

run(fit_json, out_json, build_dir): builds and runs; the input JSON holds the fits, the monitor's
thresholds and the cases [{"name", "inject"}]; the output JSON gets each case's eight codes (as the
engine left them) and its count of decisions. Also the cocotb test module (test_trim).
"""
from __future__ import annotations

import json
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
TOP = "hl_trim"
SOURCES = [ROOT / "rtl" / "hl_sync.sv", ROOT / "rtl" / "hl_trim.sv"]
TREF_PS = 10000          # the 100 MHz reference
KINDS = [("dly", p) for p in ("i", "ib", "q", "qb")] + [("dty", p) for p in ("i", "ib", "q", "qb")]
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))   # the monitor's (chop, rot) states, in the engine's order
SELS = range(8)

sys.path.insert(0, str(HERE))
from qtrim_meas import state_key   # noqa: E402  (one spelling of a state's key for the bench and the engine)


class EngineInputError(ValueError):
    """The engine's input (the fit's thresholds) is missing a state or garbled."""


def thresholds_of(thr):
    """{sel: {(chop, rot): (threshold, sense)}} from the input JSON's "thr" (see the module's text).
    Every selection 0..7 and every state of the four must be there, with a finite threshold and a
    sense of +1 or -1; anything else raises EngineInputError."""
    if not isinstance(thr, dict):
        raise EngineInputError("thr: not a mapping of selections")
    keys = {str(k) for k in thr}
    want = {str(s) for s in SELS}
    if keys != want:
        raise EngineInputError(f"thr: selections {sorted(keys)}, expected {sorted(want)}")
    out = {}
    for sel in SELS:
        per = thr.get(str(sel), thr.get(sel))
        if not isinstance(per, dict):
            raise EngineInputError(f"thr[{sel}]: not a mapping of states")
        got = {str(k) for k in per}
        want_st = {state_key(c, r) for c, r in STATES}
        if got <= {"0", "1"} and got:
            raise EngineInputError(
                f"thr[{sel}]: thresholds for chop states {sorted(got)} alone; the engine runs the four "
                f"(chop, rot) states {sorted(want_st)} and takes no state in place of another")
        if got != want_st:
            raise EngineInputError(f"thr[{sel}]: states {sorted(got)}, expected {sorted(want_st)}")
        out[sel] = {}
        for c, r in STATES:
            v = per[state_key(c, r)]
            if (not isinstance(v, (list, tuple)) or len(v) != 2
                    or not isinstance(v[0], (int, float)) or isinstance(v[0], bool)
                    or v[0] != v[0] or abs(v[0]) == float("inf") or v[1] not in (1, -1)
                    or isinstance(v[1], bool)):
                raise EngineInputError(f"thr[{sel}][{state_key(c, r)}] = {v!r}: not [threshold, +1 or -1]")
            out[sel][(c, r)] = (float(v[0]), int(v[1]))
    return out


def decide(model, thr, codes, sel, chop, rot):
    """The monitor's decision in state (chop, rot): dec = 1 when sense (reading - threshold) > 0."""
    try:
        t, sense = thr[sel][(chop, rot)]
    except KeyError as exc:
        raise EngineInputError(f"no threshold for sel {sel} in state (chop, rot) = ({chop}, {rot})") from exc
    return int(sense * (model.reading(codes, sel) - t) > 0)


def codes_from_word(word):
    """codes_o = {dty_qb, dty_q, dty_ib, dty_i, dly_qb, dly_q, dly_ib, dly_i}, 6 bits each."""
    return {f"{k}_{p}": (word >> (6 * n)) & 63 for n, (k, p) in enumerate(KINDS)}


def run(fit_json, out_json, build_dir, timeout_s=600):
    cfg = json.loads(pathlib.Path(fit_json).read_text())
    if not isinstance(cfg, dict):
        raise EngineInputError(f"{fit_json}: not a mapping")
    thresholds_of(cfg.get("thr"))           # a missing or garbled state fails here, before the build
    from cocotb_tools.runner import get_runner
    build_dir = pathlib.Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    for p in (str(HERE), str(ROOT)):
        if p not in sys.path:
            sys.path.insert(0, p)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=str(build_dir), timescale=("1ps", "1ps"),
                 always=True, log_file=str(build_dir / "build.log"))
    out_json = pathlib.Path(out_json)
    if out_json.exists():
        out_json.unlink()
    env = {"QTRIM_IN": str(pathlib.Path(fit_json).resolve()), "QTRIM_OUT": str(out_json.resolve()),
           "COCOTB_RANDOM_SEED": "1", "PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT)])}
    try:
        runner.test(test_module="qtrim_engine", hdl_toplevel=TOP, build_dir=str(build_dir),
                    test_dir=str(build_dir), extra_env=env, timescale=("1ps", "1ps"),
                    results_xml=str(build_dir / "qtrim_engine.results.xml"),
                    log_file=str(build_dir / "engine.log"))
    except SystemExit as exc:
        raise RuntimeError(f"cocotb run of the trim engine ended with exit status {exc.code}") from exc
    if not out_json.exists():
        raise RuntimeError(f"the trim engine's run wrote no result ({build_dir / 'engine.log'})")
    return json.loads(out_json.read_text())


# ---- the cocotb test (runs inside Icarus) ----
try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ClockCycles, RisingEdge, Timer
except ImportError:         # imported by the bench outside the simulator
    cocotb = None

if cocotb is not None:
    @cocotb.test()
    async def test_trim(dut):
        from qtrim_meas import Fitted, PhaseFit
        cfg = json.loads(pathlib.Path(os.environ["QTRIM_IN"]).read_text())
        fits = {p: PhaseFit.from_dict(d) for p, d in cfg["fits"].items()}
        thr = thresholds_of(cfg["thr"])
        cocotb.start_soon(Clock(dut.clk_i, TREF_PS, unit="ps").start(start_high=True))
        results = {}
        for case in cfg["cases"]:
            model = Fitted(fits, thr, case.get("inject"))
            dut.rst_ni.value = 0
            dut.start_i.value = 0
            dut.abort_i.value = 0
            dut.dec_i.value = 0
            await ClockCycles(dut.clk_i, 3)
            dut.rst_ni.value = 1
            await ClockCycles(dut.clk_i, 2)
            decisions = []

            async def answer():
                while True:
                    await RisingEdge(dut.mon_clk_o)
                    codes = codes_from_word(int(dut.codes_o.value))
                    sel, chop, rot = int(dut.sel_o.value), int(dut.chop_o.value), int(dut.rot_o.value)
                    d = decide(model, thr, codes, sel, chop, rot)
                    decisions.append((sel, chop, rot, d))
                    await Timer(1000, "ps")
                    dut.dec_i.value = d

            task = cocotb.start_soon(answer())
            dut.start_i.value = 1
            await RisingEdge(dut.clk_i)
            dut.start_i.value = 0
            for _ in range(20000):
                await RisingEdge(dut.clk_i)
                if int(dut.done_o.value):
                    break
            else:
                raise AssertionError(f"case {case['name']}: the engine did not finish")
            await ClockCycles(dut.clk_i, 2)
            task.cancel()
            codes = codes_from_word(int(dut.codes_o.value))
            results[case["name"]] = {"codes": codes, "physical": model.physical(codes),
                                     "decisions": len(decisions),
                                     "states": {state_key(c, r): sum(1 for _, c2, r2, _ in decisions
                                                                     if (c2, r2) == (c, r))
                                                for c, r in STATES}}
        pathlib.Path(os.environ["QTRIM_OUT"]).write_text(json.dumps(results, indent=1))
