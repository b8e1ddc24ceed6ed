"""The flow bench's report parsing (benches/flow.py): known answers from reports of the project's
own flow run (tests/cases/flow_*), the worst of unequal slacks in both orders, and missing or
garbled reports, which must fail."""
import pathlib
import re
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402
from flow import FlowReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---- timing ----
def test_worst_slack_of_a_report():
    # three path groups: asynchronous +1.8660, clk_ref -3.9936, mash_clk -2.6658
    value, path = flow.parse_slack_report(case("flow_timing_max_slow.rpt"))
    assert value == pytest.approx(-3.9936, abs=1e-9)
    assert path == "u_logic.u_regs.frac_o[8]$_DFFE_PN0P_ -> u_logic.u_search.res_q[4]$_DFFE_PN1P_"


def test_worst_slack_does_not_depend_on_the_paths_order():
    text = case("flow_timing_max_slow.rpt")
    paths = ["Startpoint: " + p for p in text.split("Startpoint: ")[1:]]
    value, _ = flow.parse_slack_report("".join(reversed(paths)))
    assert value == pytest.approx(-3.9936, abs=1e-9)
    value, _ = flow.parse_slack_report(paths[0])            # the asynchronous group alone
    assert value == pytest.approx(1.8660, abs=1e-9)


def test_a_path_of_another_corner_fails():
    assert flow.parse_slack_report(case("flow_timing_max_slow.rpt"), "slow")[0] == pytest.approx(-3.9936)
    with pytest.raises(FlowReportError):
        flow.parse_slack_report(case("flow_timing_max_slow.rpt"), "fast")


def test_hold_report():
    value, path = flow.parse_slack_report(case("flow_timing_min_fast.rpt"))
    assert value == pytest.approx(0.1411, abs=1e-9)
    assert path.startswith("reg_wdata_i[3]")


@pytest.mark.parametrize("garble", [
    lambda t: "",                                                     # empty
    lambda t: "No paths found.\n",                                    # no path
    lambda t: t.replace("-3.9936   slack (VIOLATED)", ""),            # a slack line lost
    lambda t: t.replace("-3.9936   slack (VIOLATED)", "-3.9936   slack (MET)"),  # sign against verdict
    lambda t: t.replace("Endpoint: u_logic.u_search", "End: u_logic.u_search"),  # no endpoint
])
def test_garbled_timing_report_fails(garble):
    with pytest.raises(FlowReportError):
        flow.parse_slack_report(garble(case("flow_timing_max_slow.rpt")))


@pytest.mark.parametrize("slow,fast,worst,corner", [
    (-0.5, 0.2, -0.5, "slow"),
    (0.2, -0.5, -0.5, "fast"),
    (0.31, 0.13, 0.13, "fast"),
    (0.13, 0.31, 0.13, "slow"),
])
def test_worst_of_the_corners_in_both_orders(slow, fast, worst, corner):
    assert flow.worst_of({"slow": slow, "fast": fast}) == (worst, corner)


def test_a_corner_missing_fails():
    with pytest.raises(FlowReportError):
        flow.worst_of({"slow": 0.4})


# ---- routing and antennas ----
def test_drc_report_count():
    assert flow.parse_drc_report(case("flow_route_drc.rpt")) == 14   # the router's 5th pass
    assert flow.parse_drc_report("") == 0                            # the router's empty report


def test_garbled_drc_report_fails():
    with pytest.raises(FlowReportError):
        flow.parse_drc_report(case("flow_route_drc.rpt") + "something else\n")
    with pytest.raises(FlowReportError):
        flow.parse_drc_report("\tsrcs: net:_0322_\n")


def test_route_log_takes_the_last_count():
    log = case("flow_route_log.txt")
    assert flow.parse_route_log(log) == 0
    cut = log[:log.index("[INFO DRT-0195] Start 6th")]
    assert flow.parse_route_log(cut) == 14
    with pytest.raises(FlowReportError):
        flow.parse_route_log(log.replace("DRT-0199", "DRT-0000"))


def test_antenna_summary():
    log = case("flow_route_log.txt")
    assert flow.parse_antenna_log(log) == 0
    assert flow.parse_antenna_log(log + "[INFO ANT-0002] Found 3 net violations.\n") == 3
    with pytest.raises(FlowReportError):
        flow.parse_antenna_log(log.replace("ANT-0002", "ANT-0009"))


# ---- power, area, cells ----
def test_power_report():
    assert flow.parse_power_report(case("flow_power.rpt")) == pytest.approx(8.289123e-3, rel=1e-6)


def test_garbled_power_report_fails():
    text = case("flow_power.rpt")
    with pytest.raises(FlowReportError):
        flow.parse_power_report(text.replace("Total ", "Sum "))
    with pytest.raises(FlowReportError):                                 # a column that does not add up
        flow.parse_power_report(text.replace("8.289123e-03", "1.657825e-02"))


def test_area_and_cells():
    log = case("flow_report_log.txt")
    assert flow.parse_area_report(log) == (41323.0, 40.0)
    assert flow.parse_cell_report(log) == 14642 - 9809 - 1380


def test_garbled_cell_table_fails():
    log = case("flow_report_log.txt")
    with pytest.raises(FlowReportError):
        flow.parse_cell_report(log.replace("Sequential cell                         613",
                                           "Sequential cell                         631"))
    with pytest.raises(FlowReportError):
        flow.parse_cell_report(log.replace("Cell type report:", "Cells:"))
    with pytest.raises(FlowReportError):
        flow.parse_area_report(log.replace("Design area", "Area"))


def test_report_log_with_unread_parasitics_fails():
    log = case("flow_report_log.txt")
    flow.check_report_log(log)                                   # clean
    spef = ("[WARNING STA-1650] /tmp/w/6_final.spef line 72041, net clkbuf_0_cg_i\\[1\\] not found.\n")
    with pytest.raises(FlowReportError):
        flow.check_report_log(spef + log)
    with pytest.raises(FlowReportError):
        flow.check_report_log(log + "[ERROR STA-0566] report_cell_usage requires zero or one "
                              "positional arguments.\n")


# ---- a whole run's reports, as the bench reads them ----
def _fake_run(tmp_path, slow_max, fast_max):
    work = tmp_path / "work"
    reports = work / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs = work / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    out = work / "signoff_reports"
    for d in (reports, logs, out):
        d.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "flow_route_log.txt", logs / "5_2_route.log")
    for name, src in (("max_slow", slow_max), ("max_fast", fast_max),
                      ("min_slow", "flow_timing_min_fast.rpt"), ("min_fast", "flow_timing_min_fast.rpt")):
        corner = name.split("_")[1]                    # each report names the corner of its slot
        text = re.sub(r"(?m)^Corner: \S+", f"Corner: {corner}", case(src))
        (out / f"timing_{name}.rpt").write_text(text)
    shutil.copy(CASES / "flow_power.rpt", out / "power.rpt")
    shutil.copy(CASES / "flow_report_log.txt", out / "report.log")
    return work, out


@pytest.mark.parametrize("order", [0, 1])
def test_figures_of_a_run_in_both_orders(tmp_path, order):
    # the setup report with -3.9936 sits at one corner, a report with +0.1411 at the other
    files = ["flow_timing_max_slow.rpt", "flow_timing_min_fast.rpt"]
    if order:
        files.reverse()
    work, out = _fake_run(tmp_path, *files)
    fig = flow.figures(work, out)
    assert fig["setup"] == pytest.approx(-3.9936, abs=1e-9)
    assert fig["setup_corner"] == ("slow" if order == 0 else "fast")
    assert fig["hold"] == pytest.approx(0.1411, abs=1e-9)
    assert fig["violations"] == 0
    assert fig["cells"] == 3453


def test_a_missing_report_fails(tmp_path):
    work, out = _fake_run(tmp_path, "flow_timing_max_slow.rpt", "flow_timing_max_slow.rpt")
    (out / "power.rpt").unlink()
    with pytest.raises(FlowReportError):
        flow.figures(work, out)


def test_drc_report_and_log_disagreeing_fails(tmp_path):
    work, out = _fake_run(tmp_path, "flow_timing_max_slow.rpt", "flow_timing_max_slow.rpt")
    reports = work / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")   # 14, the log says 0
    with pytest.raises(FlowReportError):
        flow.figures(work, out)


def test_bench_without_the_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 2


# ---- the flow's make is started clean of a calling make's flags ----

def test_run_flow_drops_calling_make_flags(tmp_path, monkeypatch):
    # a stand-in flow whose `finish` fails when it sees a calling make's -j or job server
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(
        "finish:\n"
        "\t@case '$(MAKEFLAGS)' in *j*|*jobserver*) echo 'inherited: $(MAKEFLAGS)'; exit 3;; esac\n"
        "\t@echo clean\n")
    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("MAKEFLAGS", "-j3 --output-sync=target")
    monkeypatch.setenv("MAKELEVEL", "1")
    flow.run_flow(work)                                   # raises if the stand-in failed
    assert "clean" in (work / "flow.log").read_text()


def test_run_flow_failure_raises(tmp_path, monkeypatch):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\t@echo broken; exit 2\n")
    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(FlowReportError):
        flow.run_flow(work)
