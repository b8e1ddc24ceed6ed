"""tools/ci_summary.py: it names every miss of a report, marks the listed ones, and says when a
report is missing or garbled."""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import ci_summary  # noqa: E402


def write(tmp, name, rep):
    d = tmp / name
    d.mkdir()
    p = d / "report.json"
    p.write_text(rep if isinstance(rep, str) else json.dumps(rep))
    return p


def test_misses_named_and_pending_marked(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("a\nb\nmodel: FAILED: x\n")
    rep = {"verdict": "FAIL", "checks": {
        "lock": {"status": "pass", "items": [{"name": "a", "status": "pass"}]},
        "spec": {"status": "fail", "items": [
            {"name": "lock", "status": "pass", "text": "ok"},
            {"name": "jitter", "status": "fail", "text": "2.5 ps (at most 2.0) at ss"},
            {"name": "quad_err", "status": "fail", "text": "no bench", "pending": "not built"},
            {"name": "bandwidth", "status": "error", "text": f"no value; see {log}"}]}}}
    out = ci_summary.summary(write(tmp_path, "hushlane", rep))
    assert out[0] == "hushlane: FAIL"
    text = "\n".join(out)
    assert "fail jitter: 2.5 ps" in text
    assert "pending quad_err" in text
    assert "error bandwidth" in text and "| model: FAILED: x" in text
    assert "lock:" not in text.replace("hushlane", "")  # passed items and checks stay out


def test_missing_and_garbled_reports_said(tmp_path):
    out = ci_summary.summary(tmp_path / "nothere" / "report.json")
    assert "no readable report" in out[0]
    out = ci_summary.summary(write(tmp_path, "bad", "{not json"))
    assert "no readable report" in out[0]
    out = ci_summary.summary(write(tmp_path, "nokeys", {"verdict": "PASS"}))
    assert "no readable report" in out[0]
