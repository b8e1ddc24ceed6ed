"""lock_time(): power-up to lock of the logic RTL around the Plant of a corner's measured Params.

One cocotb (Icarus) run of hl_logic closed around Plant(Params.load(params_json)): from en rising
to the lock flag, in seconds. Raises LockTimeError when the run fails, writes nothing readable, or
no lock comes within the wait (a count of reference cycles, hl_locktime.LOCK_WAIT_CYCLES). Used by
the model bench (row lock_time, model)."""
from __future__ import annotations

import json
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import run  # noqa: E402
from results import LogicBenchError, parse_results  # noqa: E402


class LockTimeError(RuntimeError):
    """No lock time: the run failed, timed out or wrote nothing readable."""


def read_lock_time(text):
    """The lock time (s) from the case's records; raises LockTimeError unless exactly one passed
    lock_time record with a positive time and a completed record are there."""
    try:
        recs = parse_results(text)
    except LogicBenchError as exc:
        raise LockTimeError(str(exc)) from exc
    lt = [r for r in recs if r["case"] == "lock_time" and r["check"] == "lock_time"]
    done = [r for r in recs if r["case"] == "lock_time" and r["check"] == "completed" and r["ok"]]
    if len(lt) != 1 or not done:
        raise LockTimeError(f"lock_time: {len(lt)} results, completed {bool(done)}")
    r = lt[0]
    if not r["ok"]:
        raise LockTimeError(f"no lock within the wait ({r['detail']})")
    v = r["value"]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
        raise LockTimeError(f"lock_time: value {v!r}")
    return float(v)


def lock_time(params_json, workdir, int_word=24, frac_word=0x800000):
    params_json = pathlib.Path(params_json).resolve()
    if not params_json.is_file():
        raise LockTimeError(f"{params_json}: no such file")
    work = pathlib.Path(workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "lock_time.jsonl"
    try:
        runner = run.build(work / "sim")
        run.run_cases(runner, work / "sim", results, module="hl_locktime",
                      extra_env={"HL_PARAMS": str(params_json), "HL_INT": str(int(int_word)),
                                 "HL_FRAC": str(int(frac_word))})
    except Exception as exc:                       # noqa: BLE001 - the run could not be made
        raise LockTimeError(f"simulation failed: {type(exc).__name__}: {exc}") from exc
    if not results.exists():
        raise LockTimeError("the run wrote no result")
    return read_lock_time(results.read_text())


if __name__ == "__main__":
    print(json.dumps({"lock_time_s": lock_time(sys.argv[1], sys.argv[2])}))
