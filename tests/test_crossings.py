"""Short tests of the crossings' table (tools/crossings.py) and of the oscillator's crossing runs'
deck change and figures (crossings/vco_ends.py): known answers, both orders, garbled and missing input."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "crossings"))
import crossings as cx  # noqa: E402
import vco_ends as ve  # noqa: E402
import model_settle as ms  # noqa: E402

END = "crossings: exit {rc}, wall {wall} s, 2026-12-21T08:00:00Z\n"


def put(runs, bench, corner, log, runlog=None, rc=0, wall=10):
    (runs / bench / corner).mkdir(parents=True, exist_ok=True)
    (runs / bench / f"{corner}.log").write_text(log + END.format(rc=rc, wall=wall))
    if runlog is not None:
        (runs / bench / corner / "run.log").write_text(runlog)


BIAS = "ib_cp_ua = {cp}\nib_vco_ua = {vco}\nib_mon_ua = 20\nvb_cml_tail_ua = {vb}\nstart_diff_pct = {sd}\n" \
       "t_up_ramp10n_us = 0.04\nt_up_en_us = 0.04\n"


def test_bias_change_known_answer(tmp_path):
    put(tmp_path, "bias", "tt", "bias tt: ...\n", BIAS.format(cp=20, vco=100, vb=100, sd=0))
    put(tmp_path, "bias", "x_a", "bias x_a: ...\n", BIAS.format(cp=10, vco=69, vb=157, sd=0))
    ref = cx.read_figures(tmp_path / "bias" / "tt" / "run.log")
    r = cx.judge_run("bias", "x_a", tmp_path, ref)
    assert "ib_vco_ua -31.0 % of tt" in r["figures"]          # not -62 or +31 (factor 2, sign)
    assert "ib_cp_ua -50.0 % of tt" in r["figures"]
    assert "vb_cml_tail_ua +57.0 % of tt" in r["figures"]
    assert r["status"].startswith("pass") and not r["failed"]


def test_bias_start_criterion_misses(tmp_path):
    put(tmp_path, "bias", "x_a", "bias x_a: ...\n", BIAS.format(cp=20, vco=100, vb=100, sd=3.5))
    r = cx.judge_run("bias", "x_a", tmp_path)
    assert r["status"].startswith("miss") and "start_diff_pct = 3.5" in r["status"]


ROWS = ("row pfd_reset_up, missed on the schematic: 384.7 ps (at least 150, at most 300) at x_a\n"
        "row pfd_sign, met on the schematic: 1 (at least 1) at x_a\n"
        "row pfd_reset_dn, met on the schematic: 250 ps (at least 150) at x_a\n")


def test_rows_met_and_missed(tmp_path):
    put(tmp_path, "pfd_pulse", "x_a", ROWS, "reset_up_ps = 384.7\nreset_dn_ps = 250\nsign_ok = 1\n", rc=1)
    r = cx.judge_run("pfd_pulse", "x_a", tmp_path)
    assert r["misses"] == ["pfd_reset_up 384.7 ps (at least 150, at most 300)"]
    assert not r["failed"] and r["netlist"] == "schematic"
    # the same rows in the other order: the same verdict
    lines = ROWS.splitlines(keepends=True)
    put(tmp_path, "pfd_pulse", "x_b", "".join(reversed(lines)), "reset_up_ps = 384.7\n", rc=1)
    assert cx.judge_run("pfd_pulse", "x_b", tmp_path)["misses"] == ["pfd_reset_up 384.7 ps (at least 150, at most 300)"]


def test_rows_of_configured_netlists(tmp_path):
    # signoff names no netlist on a row of a bench that holds a configured (extracted) cell
    put(tmp_path, "quad", "x_a", "row qdiv_skew, met: 0.5625 deg (at most 2.5) at x_a\n"
        "row qdiv_duty, missed: 3.52375 % (at most 3) at x_a\nNot a sign-off. Configured netlists\n",
        "skew_deg = 0.5625\nduty_pct = 3.52375\n", rc=1)
    r = cx.judge_run("quad", "x_a", tmp_path)
    assert r["misses"] == ["qdiv_duty 3.524 % (at most 3)"] and r["netlist"] == "extracted"
    # the same rows where signoff names the schematic of the other cells (bias, vco) of the deck
    put(tmp_path, "quad", "x_b", "row qdiv_skew, met on the schematic: 0.5625 deg (at most 2.5) at x_b\n"
        "Not a sign-off. Schematic of bias, vco; runs in build/signoff/crossings.sim.quad/spec\n",
        "skew_deg = 0.5625\nduty_pct = 2.1\n")
    assert cx.judge_run("quad", "x_b", tmp_path)["netlist"] == "schematic (qdiv extracted)"


def test_divider_own_criteria_both_orders(tmp_path):
    a = "chain_x_a_amp0.4_2.90ghz_division_misses = 3\nchain_x_a_amp0.5_2.90ghz_division_misses = 0\n" \
        "op_x_a_still_pck_low = 1\n"
    b = "chain_x_a_amp0.5_2.90ghz_division_misses = 0\nchain_x_a_amp0.4_2.90ghz_division_misses = 3\n" \
        "op_x_a_still_pck_low = 1\n"
    for k, text in enumerate((a, b)):
        put(tmp_path, "divider", f"x_a{k}" if k else "x_a", "divider x_a: ...\n", text.replace("x_a", f"x_a{k}" if k else "x_a"))
    for c in ("x_a", "x_a1"):
        r = cx.judge_run("divider", c, tmp_path)
        assert len(r["misses"]) == 1 and "amp0.4_2.90ghz_division_misses = 3" in r["misses"][0]
    put(tmp_path, "divider_op", "x_d", "divider_op x_d: python3 benches/divider.py op --corner ss (direct run, not "
        "through signoff)\n", "op_ss_t-40_v1.71_reshigh_caphigh_still_pck_low = 1\n"
        "chain_ss_t-40_v1.71_reshigh_caphigh_amp0.4_2.90ghz_division_misses = 2\n")
    r = cx.judge_run("divider_op", "x_d", tmp_path)
    assert "direct run" in r["netlist"] and "still_pck_low 1" in r["figures"]
    assert r["misses"] == ["chain_amp0.4_2.90ghz_division_misses = 2 (= 0 (architecture, presc and counters rows: "
                           "divide right from 0.4 V a side))"]
    put(tmp_path, "divider", "x_c", "divider x_c: ...\n", "op_x_c_still_pck_low = 0\n")
    assert "still_pck_low = 0" in cx.judge_run("divider", "x_c", tmp_path)["status"]


def test_failed_run_and_garbled_logs(tmp_path):
    put(tmp_path, "quad", "x_a", "quad x_a: ngspice error\n", None, rc=1)
    r = cx.judge_run("quad", "x_a", tmp_path)
    assert r["failed"] and r["status"].startswith("FAILED")
    put(tmp_path, "qmon", "x_a", "qmon x_a: the command had not finished after 40 minutes\n"
        "row mon_sign, not measured: 1 of 1 runs gave no value: at x_a, the command had not finished\n", None, rc=1)
    r = cx.judge_run("qmon", "x_a", tmp_path)
    assert r["failed"] and "mon_sign not measured" in r["status"]
    (tmp_path / "vwin").mkdir()
    (tmp_path / "vwin" / "x_a.log").write_text("vwin x_a: ...\n")            # no exit line
    with pytest.raises(cx.CrossingsError, match="exit lines"):
        cx.judge_run("vwin", "x_a", tmp_path)
    put(tmp_path, "vwin", "x_b", "row vwin_lo, fine at 0.47 V\n", "vth_lo_v = 0.47\n")
    with pytest.raises(cx.CrossingsError, match="cannot read the row"):
        cx.judge_run("vwin", "x_b", tmp_path)
    put(tmp_path, "vwin", "x_d", "", "vth_lo_v = 0.47\n")                     # sim printed nothing
    with pytest.raises(cx.CrossingsError, match="no printout"):
        cx.judge_run("vwin", "x_d", tmp_path)
    put(tmp_path, "vwin", "x_c", "vwin x_c\n", "vth_lo_v = nan\n")
    with pytest.raises(cx.CrossingsError, match="is nan"):
        cx.judge_run("vwin", "x_c", tmp_path)
    with pytest.raises(cx.CrossingsError, match="missing"):
        cx.judge_run("vwin", "x_none", tmp_path)


def test_main_fails_on_missing_expected_and_failed(tmp_path):
    runs = tmp_path / "runs"
    put(runs, "vwin", "x_a", "row vwin_lo_in_window, met on the schematic: 0.47 V (at least 0.4) at x_a\n",
        "vth_lo_v = 0.47\n")
    out = tmp_path / "r.md"
    assert cx.main([str(runs), "--out", str(out), "--expect", "vwin/x_a"]) == 0
    assert "| vwin | vwin | x_a | vth_lo_v 0.47 | pass (1 check) | schematic | 10 |" in out.read_text()
    assert cx.main([str(runs), "--out", str(out), "--expect", "vwin/x_a", "quad/x_a"]) == 1
    put(runs, "quad", "x_a", "quad x_a: crashed\n", None, rc=1)
    assert cx.main([str(runs), "--out", str(out), "--expect", "vwin/x_a", "quad/x_a"]) == 1
    assert cx.main([str(tmp_path / "empty"), "--out", str(out)]) == 1


# ---- crossings/vco_ends.py

def pt(band, vtune, f, swing=0.6, se=0.55, se_max=0.7, amp=0.62, idd=4e-3, stress=1.7, ib=100e-6, change=0.001):
    return {"band": band, "vtune": vtune, "freq_hz": f, "swing_v": swing, "swing_se_v": se, "swing_se_max_v": se_max,
            "amp_side_v": amp, "idd_a": idd, "stress_v": stress, "settle_hz": 0.0, "ib_a": ib,
            "settle_amp_change_v": change, "n_ic": 40, "stress_dev": "xdut.xmp1 gs"}


def test_figures_known_answer_and_orders():
    # bands 0 and 1: 2.30..2.33 and 2.31..2.34 GHz (Kvco negative: the higher vtune gives the lower f)
    pts = [pt(0, 0.4, 2.33e9, amp=0.63), pt(0, 1.3, 2.30e9, se=0.48, stress=1.8, ib=98e-6, change=-0.004),
           pt(1, 0.4, 2.34e9, amp=0.61), pt(1, 1.3, 2.31e9, se_max=0.74)]
    for order in (pts, list(reversed(pts))):
        f, worst = ve.figures(order)
        assert f["fmin_ghz"] == pytest.approx(2.30)
        assert "fmax_ghz" not in f                                  # band 31 not run
        # overlap of 0-1: (2.33 - 2.31) / (2.325 - 2.315) = 200 %
        assert f["overlap_pct"] == pytest.approx(200.0)
        assert f["kvco_mhz_per_v_b00"] == pytest.approx(-30e6 / 0.9 / 1e6)
        assert f["swing_side_min_v"] == pytest.approx(0.48) and f["swing_side_min_band"] == 0
        assert f["swing_side_max_v"] == pytest.approx(0.74) and f["swing_side_max_vtune_v"] == pytest.approx(1.3)
        assert f["swing_side_min_v_b00"] == pytest.approx(0.48) and f["swing_side_min_v_b01"] == pytest.approx(0.55)
        assert f["amp_side_min_v"] == pytest.approx(0.61) and f["amp_side_max_v"] == pytest.approx(0.63)
        assert f["settle_amp_max_mv"] == pytest.approx(4.0)            # the magnitude of the larger change
        assert f["ib_vco_min_ua"] == pytest.approx(98.0) and f["ib_vco_max_ua"] == pytest.approx(100.0)
        assert f["stress_v"] == pytest.approx(1.8) and worst["vtune"] == 1.3


def test_figures_missing_and_garbled():
    with pytest.raises(ve.EndsError):
        ve.figures([pt(0, 0.4, 2.33e9)])                           # band 0 without vtune 1.3
    with pytest.raises(ve.EndsError):
        ve.figures([])
    with pytest.raises(ve.MeasureError):                           # no tail current: the bias block did not start
        ve.figures([pt(31, 0.4, 2.70e9, ib=0.0), pt(31, 1.3, 2.66e9)])
    with pytest.raises(ve.MeasureError):
        ve.figures([pt(31, 0.4, 2.70e9, change=float("nan")), pt(31, 1.3, 2.66e9)])
    f, _ = ve.figures([pt(31, 0.4, 2.70e9, ib=70e-6), pt(31, 1.3, 2.66e9, ib=68e-6)])
    assert f["fmax_ghz"] == pytest.approx(2.70) and f["ib_vco_min_ua"] == pytest.approx(68.0)


def test_settled_points_check_the_tail(tmp_path):
    net = tmp_path / "net.sp"
    net.write_text((ROOT / "ip" / "bias.sp").read_text() + (ROOT / "ip" / "vco.sp").read_text())
    gates = ve.settled.tail_gates(net.read_text())
    assert gates == {"vbt"}
    calls = []

    def stub(band, vtune, hdr, netlist, wd):
        calls.append((band, vtune))
        ic = {"vbm": 0.80, "fastb": 0.0}
        if band != 31:                                   # band 31: the tail's gate still moving, not quiet
            ic["vbt"] = 0.81
        return {"ic": ic, "amp_side_v": 0.6 + band / 1000}

    pts, amps = ve.settled_points(tmp_path / "hdr.sp", net, tmp_path, settle_point=stub)
    p = pts.point(30, 0.4)
    assert p.ic == {"vbm": 0.80, "vbt": 0.81}           # fastb follows fast: left out
    assert amps[(30, 0.4)] == pytest.approx(0.63)
    assert ".ic v(xdut.vbt)=0.810000" in p.ic_lines("xdut")
    with pytest.raises(ve.settled.SettleError, match="tail's gate"):
        pts.point(31, 1.3)
    pts.point(30, 0.4)
    assert calls == [(30, 0.4), (31, 1.3)]               # one settle run a point


def test_settle_length():
    tstop, tsave = ve.vco.SETTLE_TSTOP, ve.vco.SETTLE_TSAVE
    try:
        ve.settle_length(300)
        assert ve.vco.SETTLE_TSTOP == pytest.approx(300e-9)
        assert ve.vco.SETTLE_TSTOP - ve.vco.SETTLE_TSAVE == pytest.approx(tstop - tsave)   # the written window kept
        with pytest.raises(ve.EndsError):
            ve.settle_length(15)                         # shorter than twice the written window
    finally:
        ve.vco.SETTLE_TSTOP, ve.vco.SETTLE_TSAVE = tstop, tsave


def test_model_settle_length(tmp_path):
    net = tmp_path / "net.sp"
    net.write_text((ROOT / "ip" / "bias.sp").read_text() + (ROOT / "ip" / "vco.sp").read_text())
    st = ms.settled_with(300)
    pts = st.Settled(tmp_path / "hdr.sp", net, tmp_path)
    g = pts._settle.__globals__
    assert g["SETTLE_TSTOP"] == pytest.approx(300e-9) and g["SETTLE_TSTOP"] - g["SETTLE_TSAVE"] == pytest.approx(11e-9)
    assert pts.gates == {"vbt"}                          # the tail's gate is still checked
    assert ve.vco.SETTLE_TSTOP == pytest.approx(300e-9)  # the bench's own module is untouched (its own 300 ns)
    with pytest.raises(ValueError):
        ms.settled_with(15)
    m = ms.patched_model(300)
    v = m.load_module(ROOT / "benches" / "vco.py", "vco_bench")        # the power-up's vco bench
    assert v.SETTLE_TSTOP == pytest.approx(300e-9)
    assert m._settled().Settled(tmp_path / "hdr.sp", net, tmp_path)._settle.__globals__ is v.__dict__
    assert not hasattr(m.load_module(ROOT / "benches" / "settled.py", "other"), "SETTLE_TSTOP")   # others as they are
    with pytest.raises(ValueError):
        ms.patched_model(15)
    m = ms.patched_model(300, 3.0)
    v = m.load_module(ROOT / "benches" / "vco.py", "vco_bench")
    assert v.T_FAST == pytest.approx(3e-6) and v.T_UP_END - v.T_FAST == pytest.approx(200e-9)
    assert v.SETTLE_TSTOP == pytest.approx(300e-9)
    with pytest.raises(ValueError):
        ms.patched_model(300, 0.1)                       # fast shorter than the run after it


def test_qmon_rows(tmp_path):
    put(tmp_path, "qmon", "x_a", "row mon_sign, met on the schematic: 1 (at least 1) at x_a\n"
        "row mon_offset, missed on the schematic: 0.21 deg (at most 0.15) at x_a\n",
        None, rc=1)
    (tmp_path / "qmon" / "x_a" / "command.log").write_text("sign_ok = 1\noffset_deg = 0.21\npower_uw = 1480\n")
    r = cx.judge_run("qmon", "x_a", tmp_path)
    assert r["block"] == "mon" and "sign_ok 1, offset_deg 0.21" in r["figures"]
    assert r["misses"] == ["mon_offset 0.21 deg (at most 0.15)"] and not r["failed"]


# ---- the model bench at a crossing: its figures as signoff sim and the bench print them

MODEL_SIM = ("model x_a: bw_mhz=0.512..0.934, peaking_db=0.61..1.42, lock_time_us=13.69, jitter_ps=1.62\n"
             "row lock_time, met on the schematic: 13.69 us (at most 40) at x_a\n"
             "row bandwidth, missed on the schematic: 0.512 MHz (at least 0.6, at most 1.7) at x_a; "
             "3 values from 0.512 to 0.934, 1 outside\n"
             "row peaking, met on the schematic: 1.42 dB (at most 2.5) at x_a; 3 values from 0.61 to 1.42\n"
             "row jitter, met on the schematic: 1.62 ps (at most 2) at x_a\n"
             "row jitter_stretch, missed on the schematic: 1.62 ps (at most 1.5) at x_a\n"
             "Not a sign-off. Schematic of bias, cp; runs in build/signoff/crossings.sim.model/spec\n")
MODEL_OUT = ("# run: model, parameters from schematic block benches at x_a\n"
             "bw_mhz = 0.9340\npeaking_db = 0.6100\nbw_mhz = 0.5120\npeaking_db = 1.4200\n"
             "bw_mhz = 0.7000\npeaking_db = 1.0000\ndiv_drive_v = 0.6100\n"
             "lock_time_us = 13.690\njitter_ps = 1.6200\nosc_l1m_dbc = -117.2\n")
STRETCH = {"jitter_stretch"}


def put_model(runs, corner, sim=MODEL_SIM, out=MODEL_OUT, rc=1):
    put(runs, "model", corner, sim.replace("x_a", corner), None, rc=rc)
    if out is not None:
        (runs / "model" / corner / "command.log").write_text(out)


def test_model_known_log(tmp_path):
    put_model(tmp_path, "x_a")
    r = cx.judge_run("model", "x_a", tmp_path, stretch=STRETCH)
    # the range over every band and lock voltage, not the last value printed (0.7) nor the first
    assert r["figures"] == ("bw_mhz 0.512..0.934 (3 values), peaking_db 0.61..1.42 (3 values), "
                            "lock_time_us 13.69, jitter_ps 1.62")
    assert r["misses"] == ["bandwidth 0.512 MHz (at least 0.6, at most 1.7), 1 of 3 values outside"]
    assert r["stretch_misses"] == ["jitter_stretch 1.62 ps (at most 1.5)"]
    assert r["status"].startswith("miss: bandwidth") and "stretch goal missed" in r["status"]
    assert not r["failed"] and r["netlist"] == "schematic (qdiv extracted)" and r["block"].startswith("loop model")
    # the same figures in the other order give the same range
    lines = MODEL_OUT.splitlines(keepends=True)
    put_model(tmp_path, "x_b", out="".join(reversed(lines)))
    assert cx.judge_run("model", "x_b", tmp_path, stretch=STRETCH)["figures"] == r["figures"]
    # all within the limits: a pass, the stretch row listed apart
    ok = MODEL_SIM.replace("row bandwidth, missed", "row bandwidth, met").replace(", 1 outside", "")
    put_model(tmp_path, "x_c", sim=ok)
    r = cx.judge_run("model", "x_c", tmp_path, stretch=STRETCH)
    assert r["misses"] == [] and r["status"].startswith("pass (5 checks); stretch goal missed")


def test_model_table_line(tmp_path):
    runs = tmp_path / "runs"
    put_model(runs, "x_a")
    out = tmp_path / "r.md"
    assert cx.main([str(runs), "--out", str(out), "--expect", "model/x_a"]) == 0
    text = out.read_text()
    assert ("| loop model (all blocks) | model | x_a | bw_mhz 0.512..0.934 (3 values), peaking_db 0.61..1.42 (3 values), "
            "lock_time_us 13.69, jitter_ps 1.62 | miss: bandwidth 0.512 MHz (at least 0.6, at most 1.7), 1 of 3 values "
            "outside; stretch goal missed (gates nothing): jitter_stretch 1.62 ps (at most 1.5) | schematic (qdiv extracted) | 10 |") in text


def test_model_garbled_or_missing(tmp_path):
    # a figure of the model that is not a number
    put_model(tmp_path, "x_a", out=MODEL_OUT.replace("jitter_ps = 1.6200", "jitter_ps = n/a"))
    with pytest.raises(cx.CrossingsError, match="jitter_ps"):
        cx.judge_run("model", "x_a", tmp_path, stretch=STRETCH)
    # a row line cut short (no limit)
    put_model(tmp_path, "x_b", sim=MODEL_SIM.replace(" (at least 0.6, at most 1.7)", ""))
    with pytest.raises(cx.CrossingsError, match="cannot read the row"):
        cx.judge_run("model", "x_b", tmp_path, stretch=STRETCH)
    # a range that is not a number
    put_model(tmp_path, "x_c", sim=MODEL_SIM.replace("from 0.512 to", "from low to"))
    with pytest.raises(cx.CrossingsError):
        cx.judge_run("model", "x_c", tmp_path, stretch=STRETCH)
    # the bench stopped before the jitter: the run failed, though every row it printed is there
    put_model(tmp_path, "x_d", out=MODEL_OUT.replace("jitter_ps = 1.6200\n", ""))
    r = cx.judge_run("model", "x_d", tmp_path, stretch=STRETCH)
    assert r["failed"] and "no jitter_ps" in r["status"]
    # no printout of the bench at all, signoff's rows not measured
    put_model(tmp_path, "x_e", sim="model x_e: FAILED\nrow bandwidth, not measured: 1 of 1 runs gave no value: at "
              "x_e, the command exited 1\n", out=None)
    r = cx.judge_run("model", "x_e", tmp_path, stretch=STRETCH)
    assert r["failed"] and r["status"].startswith("FAILED")
    # and main fails on each of them
    assert cx.main([str(tmp_path), "--out", str(tmp_path / "r.md")]) == 1
