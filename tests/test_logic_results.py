"""Tests of the logic bench's readers (benches/logic/results.py, lock_time.read_lock_time): known
answers, failures counted from either side, and missing or garbled input, which must raise."""
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from results import LogicBenchError, count_failures, parse_reset_log, parse_results  # noqa: E402
from lock_time import LockTimeError, read_lock_time  # noqa: E402


def rec(case, check, ok, value=None, detail=""):
    return json.dumps({"case": case, "check": check, "ok": ok, "value": value, "detail": detail})


def test_count_known_answer():
    text = "\n".join([rec("a", "x", True, 1.0), rec("a", "y", False, 2), rec("a", "completed", True),
                      rec("b", "x", False), rec("b", "z", False), rec("b", "completed", True), ""])
    n, failed = count_failures(parse_results(text), ["a", "b"])
    assert n == 3
    assert failed[0].startswith("a: y")


def test_count_both_orders_and_missing_case():
    lines = [rec("a", "x", True), rec("a", "completed", True), rec("b", "x", True)]
    n1, _ = count_failures(parse_results("\n".join(lines)), ["a", "b"])
    n2, _ = count_failures(parse_results("\n".join(reversed(lines))), ["a", "b"])
    assert n1 == n2 == 1                                   # b did not complete
    n3, failed = count_failures(parse_results("\n".join(lines)), ["a", "b", "c"])
    assert n3 == 2 and "c: did not complete" in failed


def test_count_unknown_case_fails():
    n, failed = count_failures(parse_results(rec("zz", "completed", True)), ["a"])
    assert n == 2                                           # a missing, zz not a case


def test_all_passing_is_zero():
    text = "\n".join([rec("a", "x", True), rec("a", "completed", True)])
    assert count_failures(parse_results(text), ["a"])[0] == 0


@pytest.mark.parametrize("bad", ["not json", "[1, 2]", json.dumps({"case": "a", "check": "x", "ok": 1,
                                                                    "value": 0, "detail": ""}),
                                 json.dumps({"case": "a", "check": "x", "ok": True, "detail": ""}),
                                 json.dumps({"case": "a", "ok": True, "value": 0, "detail": ""})])
def test_garbled_results_raise(bad):
    with pytest.raises(LogicBenchError):
        parse_results(rec("a", "x", True) + "\n" + bad)


RESET_OK = "unknown_outputs = 3\ncal_fail = 1\ncal_fail_cycles = 9114\nreset_test_done\n"


def test_reset_known_answer():
    v = parse_reset_log("noise line\n" + RESET_OK)
    assert v == {"unknown_outputs": 3, "cal_fail": 1, "cal_fail_cycles": 9114}


@pytest.mark.parametrize("text", ["", RESET_OK.replace("reset_test_done\n", ""),
                                  RESET_OK.replace("unknown_outputs = 3", "unknown_outputs = x"),
                                  RESET_OK.replace("unknown_outputs = 3\n", ""),
                                  RESET_OK + "unknown_outputs = 0\n",
                                  RESET_OK.replace("cal_fail = 1", "cal_fail = 2")])
def test_reset_garbled_or_missing_raises(text):
    with pytest.raises(LogicBenchError):
        parse_reset_log(text)


def test_lock_time_known_answer():
    text = rec("lock_time", "lock_time", True, 13.7e-6) + "\n" + rec("lock_time", "completed", True)
    assert read_lock_time(text) == pytest.approx(13.7e-6, rel=1e-12)


@pytest.mark.parametrize("text", [
    "",
    rec("lock_time", "lock_time", False, None) + "\n" + rec("lock_time", "completed", True),
    rec("lock_time", "lock_time", True, 13.7e-6),                                   # not completed
    rec("lock_time", "lock_time", True, -1e-6) + "\n" + rec("lock_time", "completed", True),
    rec("lock_time", "lock_time", True, "13.7") + "\n" + rec("lock_time", "completed", True),
    "garbled\n" + rec("lock_time", "completed", True),
])
def test_lock_time_failures_raise(text):
    with pytest.raises(LockTimeError):
        read_lock_time(text)
