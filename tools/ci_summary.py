"""Print, after the sign-off, every item of every configuration's report that did not pass.

CI's log is long and only its tail may be read; this puts each miss (with its pending reason, if
listed) on the last lines. It reads build/signoff/NAME/report.json as signoff wrote it and judges
nothing: CI's exit code stays the sign-off's. A configuration with no readable report is said so.
"""
import json
import re
import sys
from pathlib import Path


def log_tail(path, n=8):
    """The last n lines of a bench's log that a failed item names."""
    try:
        return path.read_text(errors="replace").splitlines()[-n:]
    except OSError as e:
        return [f"(log not readable: {e})"]


def summary(report_path):
    """Lines naming each check and item of one report that is neither pass nor n/a."""
    name = report_path.parent.name
    try:
        rep = json.loads(report_path.read_text())
        verdict, checks = rep["verdict"], rep["checks"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        return [f"{name}: no readable report ({report_path}: {e})"]
    lines = [f"{name}: {verdict}"]
    shown = set()
    for check, c in checks.items():
        if c.get("status") in ("pass", "n/a"):
            continue
        lines.append(f"  {c.get('status', '?')} {check}")
        for it in c.get("items", []):
            if it.get("status") in ("pass", "n/a"):
                continue
            tag = "pending" if it.get("pending") else it.get("status", "?")
            text = it.get("text", "")
            lines.append(f"    {tag} {it.get('name', '?')}: {text}")
            m = re.search(r"see (\S+command\.log)", text)
            if m and m.group(1) not in shown:
                shown.add(m.group(1))
                lines += [f"      | {ln}" for ln in log_tail(Path(m.group(1)))]
    return lines


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path("build/signoff")
    configs = sorted(p.stem for p in Path("signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
    print("---- sign-off misses, from each configuration's report.json ----")
    for name in configs:
        for line in summary(root / name / "report.json"):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
