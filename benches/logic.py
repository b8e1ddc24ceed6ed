"""The logic bench (sign-off rows logic_bench and logic_reset): RTL in Icarus, no corner.

1. The cocotb cases (benches/logic/hl_cases.py) run hl_logic closed around model.plant.Plant with
   Params.nominal(), the architecture's planned figures (not measured; for this bench alone), and
   the stand-in of the quadrature divider and monitor for the trim cases.
2. The Icarus reset test (benches/logic/reset_tb.sv): hl_logic and the MASH with the divided clock
   dead; every output bit checked for X or Z from the first reference edge on.
Prints every failed check, then
   failures = N          failed checks of the cases (a case that did not complete counts), plus the
                         reset test's own check that a calibration with no oscillator ends in cal_fail
   unknown_outputs = N   output bits found unknown at least once in the reset test
and exits non-zero when it cannot run (a build that fails, a simulator that does not start, output
missing or garbled). Works in $SIGNOFF_DIR (else build/logic).
"""
from __future__ import annotations

import os
import pathlib
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "logic"))
sys.path.insert(0, str(HERE.parent))

import run  # noqa: E402
from results import LogicBenchError, count_failures, parse_reset_log, parse_results  # noqa: E402


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or HERE.parent / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    try:
        from hl_cases import CASES
        runner = run.build(work / "sim")
        results = work / "results.jsonl"
        run.run_cases(runner, work / "sim", results)
        if not results.exists():
            raise LogicBenchError("the cases wrote no results")
        recs = parse_results(results.read_text())
        failures, failed = count_failures(recs, CASES)
        reset = parse_reset_log(run.reset_test(work / "reset"))
    except Exception as exc:                      # noqa: BLE001 - any of it: the bench cannot run
        print(f"logic bench: cannot run: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 2
    if reset["cal_fail"] != 1:
        failed.append("reset test: no cal_fail with the oscillator dead")
        failures += 1
    print("logic bench: Plant from Params.nominal(), the architecture's planned figures (not measured); "
          "trim cases against the bench's stand-in of the divider and monitor")
    for f in failed:
        print(f"FAILED {f}")
    checks = sum(1 for r in recs if r["check"] != "completed")
    print(f"checks_run = {checks}")
    print(f"cases_run = {len({r['case'] for r in recs})}")
    print(f"reset_cal_fail_cycles = {reset['cal_fail_cycles']}")
    print(f"bench_seconds = {time.time() - t0:.0f}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
