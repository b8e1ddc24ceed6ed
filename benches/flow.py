"""The flow bench (sign-off rows flow_violations, setup_slack, hold_slack): the whole logic
(flow/hl_top.sv: hl_logic, the MASH 1-1-1 and the search's P/S mux) through the kit's stock
OpenROAD flow ($FLOW_HOME, platform sky130hd, flow/config.mk and flow/constraint.sdc), which
repairs and times its slow and fast corners; then flow/report.tcl reads the routed layout with the
flow's extraction and writes OpenSTA's reports, which this script parses. One run, no corner.

Prints, with each corner's slacks and the worst path's ends beside them:
   violations = N        the detailed router's DRC violations left in its final report
                         (5_route_drc.rpt, checked against the router's last count in its log),
                         plus the nets that break the antenna rule after routing (check_antennas)
   setup_slack_ns = X    worst setup slack (recovery included) over the slow and fast corners,
                         5 % derate, propagated clocks
   hold_slack_ns = X     worst hold slack (removal included) over both corners
   cells, area_um2, power_mw (typical view, every clock at its rate in lock, vectorless:
   10 % toggles a clock period on each input)
and exits non-zero when the flow fails, or a report is missing, empty or unparsed.
Works in $SIGNOFF_DIR/flow when signoff runs it, else build/flow. Uses two cores (NUM_CORES=2).
"""
from __future__ import annotations

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "hushlane_logic"          # DESIGN_NICKNAME in flow/config.mk
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CORES = 2


class FlowReportError(Exception):
    """A report is missing, empty or does not read as expected."""


# ---------------------------------------------------------------------------------------------
# Parsers, one a report. Each raises FlowReportError rather than return a default.
# ---------------------------------------------------------------------------------------------
_NUM = r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?"


def parse_drc_report(text: str) -> int:
    """Violations in the detailed router's DRC report: one 'violation type:' line each.
    An empty report is zero violations; any other line must belong to an entry."""
    count = 0
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        if s.startswith("violation type:"):
            count += 1
        elif not (s.startswith("srcs:") or s.startswith("bbox") or s.startswith("congestion")
                  or s.startswith("comment:")):
            raise FlowReportError(f"DRC report: unexpected line {s!r}")
        elif count == 0:
            raise FlowReportError(f"DRC report: {s!r} before any violation")
    return count


def parse_route_log(text: str) -> int:
    """The detailed router's last 'Number of violations = N' (DRT-0199) in its log."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", text)
    if not found:
        raise FlowReportError("route log: no violation count (DRT-0199)")
    return int(found[-1])


def parse_antenna_log(text: str) -> int:
    """Nets that break the antenna rule, from check_antennas' summary (ANT-0002)."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if not found:
        raise FlowReportError("antenna check: no summary (ANT-0002)")
    return int(found[-1])


def parse_slack_report(text: str, corner: str | None = None) -> tuple[float, str]:
    """Worst slack in an OpenSTA report_checks output (one path a path group), with the worst
    path's 'start -> end'. No path at all is an error, not a pass; so is a path of another corner
    than the one named."""
    paths = re.split(r"(?m)^Startpoint: ", text)[1:]
    if not paths:
        raise FlowReportError("timing report: no path")
    worst = None
    for p in paths:
        start = p.splitlines()[0].strip()
        m_corner = re.search(r"(?m)^(?:Corner|Scene): (\S+)", p)
        if corner is not None and (not m_corner or m_corner.group(1) != corner):
            raise FlowReportError(f"timing report: path from {start!r} is not of corner {corner}")
        m_end = re.search(r"(?m)^Endpoint: (.+)$", p)
        m_slack = re.findall(rf"(?m)^\s*({_NUM})\s+slack \((MET|VIOLATED)\)\s*$", p)
        if not m_end or len(m_slack) != 1:
            raise FlowReportError(f"timing report: path from {start!r} has no end or no slack")
        value, verdict = float(m_slack[0][0]), m_slack[0][1]
        if (value < 0) != (verdict == "VIOLATED"):
            raise FlowReportError(f"timing report: slack {value} marked {verdict}")
        if worst is None or value < worst[0]:
            worst = (value, f"{start} -> {m_end.group(1).strip()}")
    return worst


def worst_of(per_corner: dict[str, float]) -> tuple[float, str]:
    """The smallest slack of the corners and its corner; every corner must be there."""
    missing = [c for c in CORNERS if c not in per_corner]
    if missing:
        raise FlowReportError(f"no slack for corner(s) {missing}")
    corner = min(CORNERS, key=lambda c: per_corner[c])
    return per_corner[corner], corner


def parse_power_report(text: str) -> float:
    """Total power in W from OpenSTA's report_power (the 'Total' row's fourth column)."""
    m = re.search(rf"(?m)^Total\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+({_NUM})\s", text)
    if not m:
        raise FlowReportError("power report: no Total row")
    internal, switching, leakage, total = (float(g) for g in m.groups())
    if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-12:
        raise FlowReportError("power report: Total row does not add up")
    return total


def parse_area_report(text: str) -> tuple[float, float]:
    """Standard-cell area (um^2) and utilisation (%) from report_design_area."""
    m = re.search(rf"Design area ({_NUM}) um\^2 ({_NUM})% utilization", text)
    if not m:
        raise FlowReportError("area report: no 'Design area' line")
    return float(m.group(1)), float(m.group(2))


def parse_cell_report(text: str) -> int:
    """Cells that are not fill or tap cells, from report_cell_usage's table (its Total less its
    'Fill cell' and 'Tap cell' rows; a row that is not there counts zero)."""
    m = re.search(r"(?m)^Cell type report:.*\n((?:[ \t]+\S.*(?:\n|$))+)", text)
    if not m:
        raise FlowReportError("cell report: no 'Cell type report' table")
    rows = {}
    for line in m.group(1).splitlines():
        mr = re.match(rf"^\s+(\S.*?)\s+(\d+)\s+({_NUM})\s*$", line)
        if not mr:
            raise FlowReportError(f"cell report: unread row {line!r}")
        rows[mr.group(1)] = int(mr.group(2))
    if "Total" not in rows:
        raise FlowReportError("cell report: no Total row")
    listed = sum(v for k, v in rows.items() if k != "Total")
    if listed != rows["Total"]:
        raise FlowReportError(f"cell report: rows add to {listed}, Total says {rows['Total']}")
    return rows["Total"] - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)


def check_report_log(text: str) -> None:
    """report.tcl's log: no error, and the extraction read back whole (a net or pin of the SPEF
    that the layout does not know is left without parasitics and timed wrong)."""
    err = re.search(r"(?m)^(?:\[ERROR .*|Error: .*)$", text)
    if err:
        raise FlowReportError(f"report.tcl: {err.group(0)}")
    unread = re.findall(r"\[WARNING STA-\d+\] .*\.spef line \d+.*", text)
    if unread:
        raise FlowReportError(f"the extraction reads back incomplete ({len(unread)} warnings): "
                              + unread[0])


# ---------------------------------------------------------------------------------------------
# The runs
# ---------------------------------------------------------------------------------------------
def _read(path: pathlib.Path) -> str:
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


MAKE_VARS = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")   # a calling make's, kept from the flow


def run_flow(work: pathlib.Path) -> None:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowReportError("FLOW_HOME does not hold the flow's Makefile")
    for sub in ("logs", "objects", "reports", "results"):     # every run starts afresh
        shutil.rmtree(work / sub, ignore_errors=True)
    cmd = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
           f"NUM_CORES={CORES}", "finish"]
    # The flow's make must not inherit a calling make's flags: under `make test` (-j3 with a job
    # server) its steps ran side by side and it stopped at once, with no rule for 2_1_floorplan.sdc.
    env = {k: v for k, v in os.environ.items() if k not in MAKE_VARS}
    with open(work / "flow.log", "w") as log:
        r = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=env)
    if r.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
        raise FlowReportError("the flow failed:\n" + "\n".join(tail))


def run_report(work: pathlib.Path, out: pathlib.Path) -> None:
    lib = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    env = dict(os.environ,
               HL_RESULTS=str(work / "results" / PLATFORM / DESIGN / "base"),
               HL_SDC=str(FLOW / "constraint.sdc"),
               HL_SLOW_LIB=str(lib / "sky130_fd_sc_hd__ss_100C_1v60.lib"),
               HL_FAST_LIB=str(lib / "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
               HL_TYP_LIB=str(lib / "sky130_fd_sc_hd__tt_025C_1v80.lib"),
               HL_OUT=str(out))
    out.mkdir(parents=True, exist_ok=True)
    for f in out.glob("*.rpt"):
        f.unlink()
    with open(out / "report.log", "w") as log:
        r = subprocess.run(["openroad", "-no_init", "-threads", str(CORES), "-exit",
                            str(FLOW / "report.tcl")], stdout=log, stderr=subprocess.STDOUT,
                           env=env, timeout=600)
    text = (out / "report.log").read_text(errors="replace")
    if r.returncode != 0:
        raise FlowReportError("report.tcl failed:\n" + "\n".join(text.splitlines()[-20:]))
    check_report_log(text)


def figures(work: pathlib.Path, out: pathlib.Path) -> dict:
    """Every figure from the reports of a finished run."""
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    drc = parse_drc_report(_read(reports / "5_route_drc.rpt"))
    drc_log = parse_route_log(_read(logs / "5_2_route.log"))
    if drc != drc_log:
        raise FlowReportError(f"the router's DRC report lists {drc}, its log says {drc_log}")
    antenna = parse_antenna_log(_read(logs / "5_2_route.log"))
    fig = {"drc": drc, "antenna": antenna, "violations": drc + antenna}
    setup, hold = {}, {}
    for c in CORNERS:
        setup[c], fig[f"setup_path_{c}"] = parse_slack_report(_read(out / f"timing_max_{c}.rpt"), c)
        hold[c], fig[f"hold_path_{c}"] = parse_slack_report(_read(out / f"timing_min_{c}.rpt"), c)
    fig["setup"], fig["setup_corner"] = worst_of(setup)
    fig["hold"], fig["hold_corner"] = worst_of(hold)
    fig["setup_by_corner"], fig["hold_by_corner"] = setup, hold
    log = _read(out / "report.log")
    fig["area"], fig["util"] = parse_area_report(log)
    fig["cells"] = parse_cell_report(log)
    fig["power_w"] = parse_power_report(_read(out / "power.rpt"))
    return fig


def main() -> int:
    base = os.environ.get("SIGNOFF_DIR")
    work = (pathlib.Path(base) / "flow" if base else ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    try:
        run_flow(work)
        t_flow = time.time() - t0
        run_report(work, work / "signoff_reports")
        fig = figures(work, work / "signoff_reports")
    except (FlowReportError, OSError, subprocess.SubprocessError, KeyError) as exc:
        print(f"flow bench: cannot run: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 2
    print("flow bench: ORFS sky130hd, corners slow (ss 1.60 V 100 C) and fast (ff 1.95 V -40 C), "
          "5 % derate, routed layout with OpenRCX parasitics (the same at both corners)")
    for c in CORNERS:
        print(f"setup_slack_{c}_ns = {fig['setup_by_corner'][c]:.4f}")
        print(f"  worst setup path at {c}: {fig[f'setup_path_{c}']}")
        print(f"hold_slack_{c}_ns = {fig['hold_by_corner'][c]:.4f}")
        print(f"  worst hold path at {c}: {fig[f'hold_path_{c}']}")
    print(f"drc_violations = {fig['drc']}")
    print(f"antenna_violations = {fig['antenna']}")
    print(f"cells = {fig['cells']}")
    print(f"area_um2 = {fig['area']:.0f}")
    print(f"utilisation_pct = {fig['util']:.0f}")
    print("power: typical view 1.8 V 25 C; clk_ref, mash_clk, fb 100 MHz, cg1 156.25 MHz; "
          "vectorless, 10 % toggles a clock period on each input")
    print(f"power_mw = {fig['power_w'] * 1e3:.4f}")
    print(f"flow_seconds = {t_flow:.0f}")
    print(f"bench_seconds = {time.time() - t0:.0f}")
    print(f"violations = {fig['violations']}")
    print(f"setup_slack_ns = {fig['setup']:.4f}")
    print(f"hold_slack_ns = {fig['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
