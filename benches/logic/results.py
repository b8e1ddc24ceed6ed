"""Reads what the logic bench's simulations wrote: the cases' checks (JSON lines) and the reset
test's printout. Anything garbled or missing raises LogicBenchError: a check that can't be read is
never a pass."""
from __future__ import annotations

import json
import re


class LogicBenchError(RuntimeError):
    """The bench's output is missing or garbled."""


KEYS = {"case": str, "check": str, "ok": bool, "detail": str}


def parse_results(text):
    """One record a line: {case, check, ok, value, detail}. Blank lines are skipped."""
    recs = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            rec = json.loads(line)
        except json.JSONDecodeError as exc:
            raise LogicBenchError(f"results line {n}: not JSON ({exc})") from exc
        if not isinstance(rec, dict):
            raise LogicBenchError(f"results line {n}: not a record")
        for key, kind in KEYS.items():
            if key not in rec or not isinstance(rec[key], kind):
                raise LogicBenchError(f"results line {n}: {key!r} missing or not {kind.__name__}")
        if "value" not in rec:
            raise LogicBenchError(f"results line {n}: 'value' missing")
        recs.append(rec)
    return recs


def count_failures(recs, cases):
    """failures = failed checks + expected cases that did not complete (crashed or stopped).
    Returns (failures, list of failed items as text). A record of a case not expected fails too."""
    failed = []
    for r in recs:
        if r["case"] not in cases:
            failed.append(f"{r['case']}: not a case of this bench")
        elif not r["ok"]:
            failed.append(f"{r['case']}: {r['check']} ({r['value']}) {r['detail']}")
    done = {r["case"] for r in recs if r["check"] == "completed" and r["ok"]}
    for c in cases:
        if c not in done:
            failed.append(f"{c}: did not complete")
    return len(failed), failed


_LINE = re.compile(r"^(unknown_outputs|cal_fail|cal_fail_cycles) = (\d+)$")


def parse_reset_log(text):
    """The reset test's printout: {'unknown_outputs': N, 'cal_fail': 0/1, 'cal_fail_cycles': N}.
    Each name exactly once, then reset_test_done."""
    vals = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        m = _LINE.match(line)
        if m:
            if m.group(1) in vals:
                raise LogicBenchError(f"reset test: {m.group(1)} printed twice")
            vals[m.group(1)] = int(m.group(2))
        elif line == "reset_test_done":
            done = True
        elif line.startswith(("unknown_outputs", "cal_fail")):
            raise LogicBenchError(f"reset test: unreadable line {line!r}")
    missing = [k for k in ("unknown_outputs", "cal_fail", "cal_fail_cycles") if k not in vals]
    if missing or not done:
        raise LogicBenchError(f"reset test: missing {missing or 'reset_test_done'}")
    if vals["cal_fail"] not in (0, 1):
        raise LogicBenchError(f"reset test: cal_fail = {vals['cal_fail']}")
    return vals
