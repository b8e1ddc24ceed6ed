"""Known-answer tests of the logic's two counts, in Icarus (tests/cases/logic_counts_tb.sv):
the band search's pck count through the Johnson pair cg[1:0] (hl_cgcount, design review R34) and
the lock detector's windows ending on the reference's falling edges (hl_fbcount and hl_lockdet,
R28), with the planted bug tests/faults/logic_window_rising.patch applied to a copy.
A missing simulator or a bench that does not finish fails; nothing here skips."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TB = ROOT / "tests" / "cases" / "logic_counts_tb.sv"
FAULT = ROOT / "tests" / "faults" / "logic_window_rising.patch"


def run_tb(tmp_path, rtl_dir=None, **params):
    rtl = sorted((rtl_dir or ROOT / "rtl").glob("hl_*.sv"))
    assert rtl, "no logic sources"
    vvp = tmp_path / "tb.vvp"
    args = ["iverilog", "-g2012", "-o", str(vvp), "-s", "logic_counts_tb"]
    args += [f"-Plogic_counts_tb.{k}={v}" for k, v in params.items()]
    subprocess.run(args + [str(s) for s in rtl] + [str(TB)], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True,
                         timeout=300).stdout
    assert "counts_tb_done" in out, "the count bench did not finish"
    cg = [int(m) for m in re.findall(r"^cg_window = (\d+)$", out, re.M)]
    win = [int(m) for m in re.findall(r"^lock_window exact = ([01])$", out, re.M)]
    assert len(cg) == 8 and len(win) == 40, f"bench printed {len(cg)} counts, {len(win)} windows"
    return cg, win


@pytest.mark.parametrize("pck_ps, phase_ps", [(1600.0, 123.0), (1600.0, 777.0), (1379.0, 50.0),
                                              (2500.0, 1900.0)])
def test_pck_count_known_answer(tmp_path, pck_ps, phase_ps):
    cg, _ = run_tb(tmp_path, PckPs=pck_ps, PckPhasePs=phase_ps)
    want = 144 * 10000 / pck_ps            # pck edges in 144 reference cycles
    assert all(abs(c - want) <= 1.0 for c in cg), (cg, want)


def test_pck_count_dead_clock_reads_zero(tmp_path):
    cg, _ = run_tb(tmp_path, PckPs=1600.0, PckPhasePs=1.0e12)   # cg never moves
    assert cg == [0] * 8


def test_lock_windows_exact_with_fb_jitter(tmp_path):
    _, win = run_tb(tmp_path, JitPs=800)   # fb +-0.8 ns about the rising edges
    assert win == [1] * 40


def test_extra_fb_edge_breaks_one_window(tmp_path):
    _, win = run_tb(tmp_path, JitPs=800, ExtraWin=5)
    assert win.count(0) == 1


def test_rising_edge_windows_fault_is_seen(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=copy, check=True)
    _, win = run_tb(tmp_path, rtl_dir=copy / "rtl", JitPs=800)
    assert win.count(0) >= 10              # about half the windows read M +- 1 (R28)


PSMUX_TB = """
module psmux_tb;
  logic search; logic [2:0] p, po; logic [1:0] s, so;
  hl_psmux u (.search_i(search), .p_i(p), .s_i(s), .p_o(po), .s_o(so));
  initial begin
    for (int k = 0; k < 64; k++) begin
      {search, p, s} = 6'(k); #1;
      $display("psmux %0d %0d %0d -> %0d %0d", search, p, s, po, so);
    end
    $finish;
  end
endmodule
"""


def test_psmux_search_forces_p6_s0(tmp_path):
    """S2: during the search the counters get P = 6, S = 0 whatever the MASH gives (at integer word
    25 a held MASH gives P = 6, S = 1); otherwise the MASH's P and S pass unchanged."""
    tb = tmp_path / "psmux_tb.sv"
    tb.write_text(PSMUX_TB)
    vvp = tmp_path / "psmux.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "psmux_tb",
                    str(ROOT / "rtl" / "hl_psmux.sv"), str(tb)], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    rows = [tuple(map(int, m)) for m in re.findall(r"^psmux (\d+) (\d+) (\d+) -> (\d+) (\d+)$", out, re.M)]
    assert len(rows) == 64
    for search, p, s, po, so in rows:
        assert (po, so) == ((6, 0) if search else (p, s))
