"""Short tests of the loop bench's own code (benches/loop.py) and of tools/plots.py.

Each has a known answer tight enough to catch a factor of 2, a swapped bit or a swapped sign, and a
missing or garbled input that must fail. No simulator runs here.
"""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import loop  # noqa: E402
import measure  # noqa: E402
import plots  # noqa: E402

VDD = 1.8
LF_TEXT = """* a filter
.subckt lf vctrl vtune vss
R1 vctrl n1 14.92k
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
C2 vctrl vss 1p
XR3 vctrl vtune vss sky130_fd_pr__res_high_po W=0.69 L=20
C3 vtune vss 0.3p $ last pole
.ends lf
"""


# ---------------------------------------------------------------- netlists

def test_lf_nodes_are_every_filter_node_but_ground():
    assert loop.lf_nodes(LF_TEXT) == ["xip.vctrl", "xip.vtune", "xip.xlf.n1"]


def test_lf_nodes_follow_the_port_order_not_the_names():
    text = LF_TEXT.replace(".subckt lf vctrl vtune vss", ".subckt lf a b g").replace("vctrl", "a") \
        .replace("vtune", "b").replace(" vss ", " g ")
    assert loop.lf_nodes(text) == ["xip.vctrl", "xip.vtune", "xip.xlf.n1"]


def test_lf_nodes_refuse_an_unknown_device_and_a_missing_filter():
    with pytest.raises(loop.BenchError):
        loop.lf_nodes(LF_TEXT.replace("C2 vctrl vss 1p", "E2 vctrl vss vtune vss 1"))
    with pytest.raises(KeyError):
        loop.lf_nodes(LF_TEXT.replace(".subckt lf", ".subckt filt"))


def test_drop_subckts_removes_only_the_named_blocks():
    text = LF_TEXT + ".subckt vco a b\nR1 a b 1\n.ends vco\n"
    left = loop.drop_subckts(text, {"vco"})
    assert set(loop.subckts(left)) == {"lf"}
    assert set(loop.subckts(loop.drop_subckts(text, {"lf"}))) == {"vco"}


def test_cells_file_refuses_a_netlist_without_every_cell(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(LF_TEXT)
    with pytest.raises(loop.BenchError):
        loop.cells_file(net, ("vco",), tmp_path / "out.spice")


# ---------------------------------------------------------------- reference source

def pwl_points(text):
    v = np.array([float(x) for x in text.split()])
    return v[0::2], v[1::2]


def test_ref_pwl_puts_each_mid_crossing_on_its_time():
    want = [3.0e-9, 12.7e-9, 22.7e-9, 32.7e-9]
    t, v = pwl_points(loop.ref_pwl(VDD, want, 40e-9))
    got = measure.edges(t, v, VDD / 2)
    assert np.allclose(got, want, atol=1e-13)
    # 100 ps edges, high 4.9 ns at 100 MHz
    fall = measure.edges(t, v, VDD / 2, rising=False)
    assert np.allclose(fall[1:3] - got[1:3], 5.0e-9, atol=1e-13)


def test_ref_pwl_refuses_edges_too_close():
    with pytest.raises(loop.BenchError):
        loop.ref_pwl(VDD, [3.0e-9, 3.2e-9], 10e-9)


# ---------------------------------------------------------------- commanded N

def logic_wave(t, times, levels):
    """A 0/vdd waveform that steps to levels[k] at times[k] (10 ps edges)."""
    v = np.zeros_like(t)
    for tk, lv in zip(times, levels):
        v = np.where(t >= tk, lv * VDD, v)
    return v


def test_sampled_n_reads_p_and_s_before_the_load_edge():
    t = np.linspace(0, 40e-9, 40001)
    # pck rising every 2 ns (at 1, 3, 5, ... ns); div rising 0.2 ns after the load edges 9 ns and 19 ns
    pck = ((t - 1e-9) % 2e-9 < 1e-9).astype(float) * VDD
    div = logic_wave(t, [9.2e-9, 11e-9, 19.2e-9, 21e-9], [1, 0, 1, 0])
    # P, S = (6, 1) before 9 ns, then (5, 3) from 9.3 ns (after the load edge: it sets the next division)
    w = {"t": t, "pck": pck, "div": div,
         "p2": logic_wave(t, [0, 9.3e-9], [1, 1]), "p1": logic_wave(t, [0, 9.3e-9], [1, 0]),
         "p0": logic_wave(t, [0, 9.3e-9], [0, 1]), "s1": logic_wave(t, [0, 9.3e-9], [0, 1]),
         "s0": logic_wave(t, [0, 9.3e-9], [1, 1])}
    div_edges = measure.edges(t, div, VDD / 2)
    assert loop.sampled_n(w, div_edges, VDD) == [4 * 6 + 1, 4 * 5 + 3]


def test_sampled_n_refuses_a_div_edge_before_any_pck_edge():
    t = np.linspace(0, 10e-9, 1001)
    w = {"t": t, "pck": logic_wave(t, [5e-9], [1])}
    w.update({k: np.zeros_like(t) for k in ("p2", "p1", "p0", "s1", "s0")})
    with pytest.raises(measure.MeasureError):
        loop.sampled_n(w, np.array([2e-9]), VDD)


# ---------------------------------------------------------------- fit

def fake_vco(kvco, f_of_band):
    """simulate_point of a made-up oscillator: f = f_of_band(band) + kvco (vtune - 0.85)."""
    def simulate_point(band, vtune, header, netlist, workdir):
        return {"freq_hz": f_of_band(band) + kvco * (vtune - 0.85) + 2e6 * (vtune - 0.85) ** 2}
    return simulate_point


@pytest.mark.parametrize("kvco", [-25e6, 25e6])
def test_fit_picks_the_band_nearest_the_centre_and_keeps_kvco_sign(tmp_path, kvco):
    # bands 11.3 MHz apart; the target lies 3 MHz above band 13's centre frequency
    plan = lambda b: loop.F_TARGET - 3e6 + (b - 13) * 11.3e6  # noqa: E731
    band, vlock, k, table = loop.fit("h", "n", tmp_path, fake_vco(kvco, plan))
    assert band == 13
    assert k == pytest.approx(kvco + 4e6 * (vlock - 0.85), rel=1e-6)
    assert np.sign(k) == np.sign(kvco)
    assert plan(13) + kvco * (vlock - 0.85) + 2e6 * (vlock - 0.85) ** 2 == pytest.approx(loop.F_TARGET, abs=1.0)
    assert abs(vlock - 0.85) == pytest.approx(3e6 / 25e6, rel=0.05)


def test_fit_prefers_the_nearer_band_in_either_order(tmp_path):
    # target 4 MHz above band 12 and 7.3 MHz below band 13: band 12; mirrored: band 13
    up = lambda b: loop.F_TARGET - 4e6 + (b - 12) * 11.3e6  # noqa: E731
    dn = lambda b: loop.F_TARGET + 4e6 + (b - 13) * 11.3e6  # noqa: E731
    assert loop.fit("h", "n", tmp_path, fake_vco(-25e6, up))[0] == 12
    assert loop.fit("h", "n", tmp_path, fake_vco(-25e6, dn))[0] == 13


def test_fit_fails_when_lock_lies_outside_the_window(tmp_path):
    # every band 40 MHz off the target at the window's centre: with 25 MHz/V, lock is 1.6 V away
    far = lambda b: loop.F_TARGET + 40e6 + (b - 13) * 200e6  # noqa: E731
    with pytest.raises(loop.BenchError):
        loop.fit("h", "n", tmp_path, fake_vco(-25e6, far))


def test_fit_fails_on_a_point_without_frequency(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.fit("h", "n", tmp_path, lambda *a: {"swing_v": 1.0})


# ---------------------------------------------------------------- plots

def write_run(folder, settle_rows=40, header=",".join(plots.COLUMNS)):
    folder.mkdir(parents=True)
    for name, n in (("loop_settle.csv", settle_rows), ("loop_transistor.csv", 10)):
        rows = [header] + [f"{k},{10 * k:.1f},{400 * 0.9 ** k:.2f},{0.85 - 0.001 * k:.4f}" for k in range(n)]
        (folder / name).write_text("\n".join(rows) + "\n")
    (folder / "loop_runs.txt").write_text("settle: behavioural oscillator\ntransistor: whole IP\n")


def test_plots_reads_a_run_and_writes_a_small_png(tmp_path):
    write_run(tmp_path / "signoff" / "hushlane" / "spec" / "loop" / "tt")
    assert plots.main(["--from", str(tmp_path / "signoff"), "--out", str(tmp_path / "plots")]) == 0
    png = tmp_path / "plots" / "lock_tt.png"
    assert png.is_file() and 1000 < png.stat().st_size < 100_000
    data = plots.read_cycles(tmp_path / "signoff" / "hushlane" / "spec" / "loop" / "tt" / "loop_settle.csv")
    assert data["phase_err_ps"][1] == pytest.approx(360.0)


def test_plots_fails_on_a_missing_run_and_a_garbled_csv(tmp_path):
    assert plots.main(["--from", str(tmp_path / "none"), "--out", str(tmp_path / "plots")]) == 1
    write_run(tmp_path / "s" / "x" / "spec" / "loop" / "tt", header="cycle,t,err,v")
    assert plots.main(["--from", str(tmp_path / "s"), "--out", str(tmp_path / "plots")]) == 1


# ---------------------------------------------------------------- settling run's top level

def test_settle_top_drops_only_the_tank_wires(tmp_path, monkeypatch):
    top = tmp_path / "top.sp"
    top.write_text(".subckt hushlane a b\nCw_outp outp vss 5f\nCw_outn outn vss 5f\nCw_outpx x vss 1f\n.ends\n")
    monkeypatch.setattr(loop, "TOP", top)
    lines = pathlib.Path(loop.settle_top(tmp_path / "s.sp")).read_text().splitlines()
    firsts = [ln.split()[0] for ln in lines if ln.strip()]
    assert "Cw_outp" not in firsts and "Cw_outn" not in firsts
    assert "Cw_outpx x vss 1f" in lines and len(lines) == 4


def test_settle_top_refuses_a_top_level_without_them(tmp_path, monkeypatch):
    top = tmp_path / "top.sp"
    top.write_text(".subckt hushlane a b\nCw_outp outp vss 5f\n.ends\n")
    monkeypatch.setattr(loop, "TOP", top)
    with pytest.raises(loop.BenchError):
        loop.settle_top(tmp_path / "s.sp")


def test_the_real_top_level_has_the_tank_wires_once(tmp_path):
    assert loop.settle_top(tmp_path / "s.sp").is_file()
