"""Tests of the oscillator's settled start in every bench that holds it (benches/settled.py and its
callers: benches/loop.py, benches/model.py, model/noise.py, and the plain decks benches/quad.sp,
benches/qdiv.sp, benches/qdiv_noise.sp).

The decks that the Python benches write are checked by resolving every preset or held node through
the deck's own instances and the project's subcircuits down to a net inside the oscillator: a wrong
instance path or a settled net left out fails. The plain decks are checked for their `fast` PWL
against their measurement windows. No simulator runs here.
"""
import importlib.util
import math
import pathlib
import re
import sys
import threading

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import settled  # noqa: E402
from settled import SettleError  # noqa: E402
import loop  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402
from model.noise import NoiseError  # noqa: E402

VCO = (ROOT / "ip" / "vco.sp").read_text()
CELLS = "".join((ROOT / "ip" / f"{c}.sp").read_text() for c in
                ("bias", "pfd", "cp", "lf", "vwin", "vco", "qdiv", "presc", "counters", "retime", "mon"))
TOP = (ROOT / "ip" / "hushlane.sp").read_text()
# a settled point with unequal values, the tail's gate among them (nets of ip/vco.sp)
IC = {"vbt": 0.7043, "vbm": 0.7051, "vm": 0.9073, "vr": 0.7468, "vvb": 0.3058, "vgr": 0.4530}
# what a settle run (fast high) returns: those and fastb, the inverse of fast, which the benches leave out
SETTLE_OUT = dict(IC, fastb=0.0)


def fake_lines(ic, prefix):
    """The contract of benches/vco.py ic_lines: one `.ic v(prefix.net)=V` line a net."""
    return "\n".join(f".ic v({prefix}.{n})={v:.6f}" for n, v in sorted(ic.items()))


def make_settled(tmp_path, ic=None, calls=None, lines=fake_lines):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)

    def settle(band, vtune, header, nl, wd):
        if calls is not None:
            calls.append((band, vtune))
        return {"ic": dict(SETTLE_OUT if ic is None else ic)}
    return settled.Settled(tmp_path / "h.spice", netlist, tmp_path / "settle", settle=settle, lines=lines)


# ---------------------------------------------------------------- resolving a node through a deck

def _subckts(*texts):
    subs = {}
    for t in texts:
        subs.update(loop.subckts(t))
    return subs


def deck_instances(deck_text):
    """{instance (lower case): cell} of the deck's top level (lines outside any .subckt)."""
    out, inside = {}, False
    for line in loop.join_continuations(deck_text):
        w = line.split("$")[0].split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = True
        elif w[0].lower() == ".ends":
            inside = False
        elif not inside and w[0][0] in "xX":
            pos = [x for x in w[1:] if "=" not in x]
            out[w[0].lower()] = pos[-1].lower()
    return out


def resolve(node, deck_text, *texts):
    """The cell and net that a hierarchical node (inst.inst....net) names, walking the deck's top-level
    instances and the subcircuits of texts; the net must be one of that cell's own inner nets (a port
    is named by the net outside). Raises AssertionError with the reason otherwise."""
    subs = _subckts(deck_text, *texts)
    parts = node.lower().split(".")
    scope = deck_instances(deck_text)
    cell = None
    for p in parts[:-1]:
        if p not in scope:
            raise AssertionError(f"{node}: no instance {p} in {cell or 'the deck'}")
        cell = scope[p]
        if cell not in subs:
            raise AssertionError(f"{node}: {p} is a {cell}, not a subcircuit of the project")
        scope = {}
        for line in subs[cell][1]:
            w = line.split("$")[0].split()
            if w and w[0][0] in "xX":
                pos = [x for x in w[1:] if "=" not in x]
                scope[w[0].lower()] = pos[-1].lower()
    if cell is None:
        raise AssertionError(f"{node}: not inside any instance")
    own = {n for n in settled.inner_nets("".join(texts) + deck_text, cell) if "." not in n}
    if parts[-1] not in own:
        raise AssertionError(f"{node}: {parts[-1]} is not an inner net of {cell}")
    return cell, parts[-1]


def ic_nodes(text):
    return settled.parse_ic("\n".join(ln for ln in text.splitlines() if ln.lower().startswith(".ic")))


def held_nodes(text):
    """{node: volts} of the hold lines (Vsettle<k> nsettle<k> 0 dc V, Lsettle<k> nsettle<k> node L)."""
    v = {m[1]: float(m[2]) for m in re.finditer(r"^Vsettle\d+ (nsettle\d+) 0 dc (\S+)$", text, re.M)}
    out = {}
    for m in re.finditer(r"^Lsettle\d+ (nsettle\d+) (\S+) (\S+)$", text, re.M):
        assert float(m[3]) >= 1e9, "a hold inductor small enough to load the net at the analyses' frequencies"
        out[m[2]] = v[m[1]]
    return out


def assert_settled_at(nodes, prefix, deck_text, *texts, ic=IC):
    """Every settled net once, at its value, on `prefix`, and each resolving to that net of the vco."""
    want = {f"{prefix}.{n}": v for n, v in ic.items()}
    got = {k: v for k, v in nodes.items() if k.startswith(prefix + ".")}
    assert set(got) == set(want), (sorted(got), sorted(want))
    for k, v in want.items():
        assert got[k] == pytest.approx(v, abs=1e-6)
        cell, net = resolve(k, deck_text, *texts)
        assert cell == "vco" and net == k.rsplit(".", 1)[1]


# ---------------------------------------------------------------- settled.py

def test_inner_nets_of_the_oscillator_and_a_nested_net():
    inner = settled.inner_nets(VCO)
    assert {"vbt", "vbm", "vs", "vvb", "vm", "fastb"} <= inner
    assert not {"lp", "ln", "ib", "fast", "vdd", "vtune", "outp"} & inner       # ports are named outside
    nested = ".subckt top a b\nX1 a n1 sub\nR1 n1 b 1k\n.ends top\n.subckt sub p q\nR2 p m 1k\nR3 m q 1k\n.ends sub\n"
    assert settled.inner_nets(nested, "top") == {"n1", "x1.m"}
    with pytest.raises(SettleError):
        settled.inner_nets(nested, "vco")


def test_tail_gate_is_the_gate_on_the_pairs_common_source():
    assert settled.tail_gates(VCO) == {"vbt"}
    with pytest.raises(SettleError):                                   # no cross-coupled pair
        settled.tail_gates(VCO.replace("XMP2  ln  lp  vs", "XMP2  ln  vtune  vs"))
    no_tail = re.sub(r"(?m)^XMT\d.*\n", "", VCO)
    with pytest.raises(SettleError):
        settled.tail_gates(no_tail)


def test_nets_that_follow_fast_are_left_out(tmp_path):
    assert settled.fast_nets(VCO) == {"fastb"}
    two = VCO.replace("XIF   fast fastb vdd vss inv_vco", "XIF   fast fastb vdd vss inv_vco\nXIG   fast fastc vdd vss inv_vco")
    assert settled.fast_nets(two) == {"fastb", "fastc"}
    pt = make_settled(tmp_path).point(18, 0.85)
    assert pt.ic == IC and "fastb" not in pt.ic_lines("xdut") and "fastb" not in pt.hold_lines("xdut")
    assert "left out as following fast: fastb" in make_settled(tmp_path).summary()


def test_vco_path_in_the_top_level_and_refusals():
    assert settled.vco_path(TOP, "hushlane", "Xip") == "xip.xvco"
    two = TOP.replace("\n.ends", "\nXvco2 vdd vss vtune b b b b b fast ib lp ln outp outn vco\n.ends", 1)
    with pytest.raises(SettleError):
        settled.vco_path(two, "hushlane", "xip")
    with pytest.raises(SettleError):
        settled.vco_path(TOP, "hushlane", "xip", cell="nocell")
    with pytest.raises(SettleError):
        settled.vco_path(TOP, "notop", "xip")


def test_check_ic_refuses_unknown_missing_and_garbled():
    inner, gates = settled.inner_nets(VCO), settled.tail_gates(VCO)
    assert settled.check_ic({"VBT": 0.7, "vm": "0.9"}, inner, gates) == {"vbt": 0.7, "vm": 0.9}
    for bad in ({"vbt": 0.7, "nonet": 0.1},           # a net that the simulated oscillator has not
                {"vbt": 0.7, "lp": 0.1},              # a port: named outside the oscillator
                {"vm": 0.9},                          # the tail's gate left out
                {"vbt": float("nan")}, {"vbt": 7.0}, {"vbt": "x"}, {}, None):
        with pytest.raises(SettleError):
            settled.check_ic(bad, inner, gates)


def test_one_settle_run_a_point_from_any_thread(tmp_path):
    calls = []
    st = make_settled(tmp_path, calls=calls)
    pts = []
    th = [threading.Thread(target=lambda: pts.append(st.point(18, 0.85))) for _ in range(4)]
    for t in th:
        t.start()
    for t in th:
        t.join()
    assert calls == [(18, 0.85)] and len({id(p) for p in pts}) == 1
    st.point(18, 0.85000001)                           # the same point to 0.1 mV
    st.point(18, 1.3)
    st.point(17, 0.85)
    assert calls == [(18, 0.85), (18, 1.3), (17, 0.85)]
    assert "3 settle runs" in st.summary() and "b17 0.850 V" in st.summary()
    with pytest.raises(SettleError):
        st.point(32, 0.85)


def test_a_failed_or_garbled_settle_run_fails_its_point(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)

    def broken(*args):
        raise RuntimeError("ngspice failed")
    st = settled.Settled(tmp_path / "h", netlist, tmp_path / "s", settle=broken, lines=fake_lines)
    with pytest.raises(SettleError, match="band 3"):
        st.point(3, 0.4)
    with pytest.raises(SettleError):                   # asked again: the same failure, not a pass
        st.point(3, 0.4)
    st = settled.Settled(tmp_path / "h", netlist, tmp_path / "s", settle=lambda *a: {"swing": 0.6}, lines=fake_lines)
    with pytest.raises(SettleError, match="no 'ic'"):
        st.point(3, 0.4)


def test_ic_lines_are_checked_for_path_value_and_every_net(tmp_path):
    pt = make_settled(tmp_path).point(18, 0.85)
    assert ic_nodes(pt.ic_lines("Xip.xvco")) == {f"xip.xvco.{n}": v for n, v in IC.items()}

    def drops_one(ic, prefix):
        return fake_lines({k: v for k, v in ic.items() if k != "vbt"}, prefix)

    def wrong_path(ic, prefix):
        return fake_lines(ic, "xvco")

    def off_value(ic, prefix):
        return fake_lines({k: v + 0.01 for k, v in ic.items()}, prefix)
    for bad in (drops_one, wrong_path, off_value):
        with pytest.raises(SettleError):
            make_settled(tmp_path, lines=bad).point(18, 0.85).ic_lines("xip.xvco")


def test_hold_lines_hold_each_net_once_at_its_value():
    text = settled.hold_lines(IC, "XDUT")
    assert held_nodes(text) == {f"xdut.{n}": v for n, v in IC.items()}
    assert 2 * math.pi * 1e3 * settled.HOLD_L > 1e12   # open at 1 kHz against any node of the tail
    with pytest.raises(SettleError):
        settled.hold_lines({}, "xdut")


def test_the_resolver_catches_a_wrong_path():
    deck = "Xdut vdd vss vtune b b b b b fast ib lp ln outp outn vco\n"
    assert resolve("xdut.vbt", deck, VCO) == ("vco", "vbt")
    for bad in ("xvco.vbt", "xdut.nonet", "xdut.lp", "vbt", "xdut.xmt1.vbt"):
        with pytest.raises(AssertionError):
            resolve(bad, deck, VCO)


# ---------------------------------------------------------------- the loop bench's decks

def test_loop_transistor_deck_presets_the_oscillator_on_its_path(tmp_path):
    st = make_settled(tmp_path)
    path = loop.vco_in_ip()
    assert path == "xip.xvco"
    text = loop.deck_text(title="t", header="h", cells="c", vdd=1.8, band=12, vlock=0.8, ic_nodes=["xip.vtune"],
                          ref_edges=None, tstop=28e-9, tmax=5e-12, data=tmp_path / "d.txt",
                          osc_ic=st.ic_lines(12, 0.8, path))
    assert_settled_at(ic_nodes(text), "xip.xvco", text, CELLS, TOP)
    # the same lines on the oscillator's own name, not its path in the IP, do not resolve
    wrong = loop.deck_text(title="t", header="h", cells="c", vdd=1.8, band=12, vlock=0.8, ic_nodes=["xip.vtune"],
                           ref_edges=None, tstop=28e-9, tmax=5e-12, data=tmp_path / "d.txt",
                           osc_ic=st.ic_lines(12, 0.8, "xvco"))
    with pytest.raises(AssertionError):
        assert_settled_at(ic_nodes(wrong), "xvco", wrong, CELLS, TOP)
    beh = loop.deck_text(title="t", header="h", cells="c", vdd=1.8, band=12, vlock=0.8, ic_nodes=["xip.vtune"],
                         ref_edges=None, tstop=28e-9, tmax=5e-12, data=tmp_path / "d.txt", beh={"beh_start": 1e-9})
    assert not [n for n in ic_nodes(beh) if n.startswith("xip.xvco")] and "behavioural oscillator" in beh


def test_loop_fit_deck_presets_the_oscillator_in_the_cut_top(tmp_path):
    st = make_settled(tmp_path)
    top_fit = loop.fit_top(tmp_path / "hushlane_fit.sp")
    path = settled.vco_path(top_fit[0].read_text(), "hushlane_fit", "xip")
    text = loop.fit_deck(13, 0.6, "h", "c", top_fit, 1.8, tmp_path / "d.txt", st.ic_lines(13, 0.6, path))
    assert_settled_at(ic_nodes(text), "xip.xvco", text, CELLS, top_fit[0].read_text())
    with pytest.raises(loop.BenchError):
        loop.fit_deck(13, 0.6, "h", "c", top_fit, 1.8, tmp_path / "d.txt", "")
    with pytest.raises(loop.BenchError):
        loop.fit_point(13, 0.6, "h", "c", top_fit, 1.8, tmp_path)           # no settled points given


def test_loop_fit_asks_one_settle_run_for_each_point_it_simulates(tmp_path, monkeypatch):
    asked = []

    class Points:
        def ic_lines(self, band, vtune, prefix):
            asked.append((band, round(vtune, 4), prefix))
            return f".ic v({prefix}.vbt)=0.7"
    plan = lambda b, v: loop.F_TARGET - 3e6 + (b - 13) * 11.3e6 - 25e6 * (v - 0.85)  # noqa: E731
    freq = {}                                          # by the point's data file: the fit runs two at once

    def deck(band, vtune, header, cells, top_fit, vdd, data, osc_ic):
        freq[str(data)] = plan(band, vtune)
        assert osc_ic == ".ic v(xip.xvco.vbt)=0.7"
        return "* deck\n"
    monkeypatch.setattr(loop, "run_ngspice", lambda *a, **k: 0.0)
    monkeypatch.setattr(loop.measure, "read_wrdata", lambda data, names: {"t": str(data), "vosc": None})
    monkeypatch.setattr(loop.measure, "frequency", lambda t, v, level, skip: freq[t])
    monkeypatch.setattr(loop, "fit_deck", deck)
    band, vlock, kvco, _ = loop.fit("h", "c", 1.8, tmp_path, Points())
    assert band == 13
    points = [(b, v) for b, v, _ in asked]
    assert len(points) == len(set(points))             # each point once
    assert (13, 0.6) in points and (13, 1.1) in points and all(p == "xip.xvco" for _, _, p in asked)


# ---------------------------------------------------------------- the model bench's decks

def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench_settled", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


class Stop(Exception):
    pass


def captured(monkeypatch, mb):
    decks = {}

    def run_deck(deck, text, timeout=None):
        decks[pathlib.Path(deck).name] = text
        raise Stop
    monkeypatch.setattr(mb, "run_deck", run_deck)
    return decks


LOADS = {"c_p": 25e-15, "c_n": 25e-15, "g_p": 1e-4, "g_n": 1e-4}


def test_model_oscillator_runs_start_settled_on_their_path(tmp_path, monkeypatch):
    mb = model_bench()
    decks = captured(monkeypatch, mb)
    calls = []
    st = make_settled(tmp_path, calls=calls)
    cells = mb.subckts(CELLS)

    def hd(title, extra=""):
        return mb.head("h", "n", title, extra)
    with pytest.raises(Stop):
        mb.run_osc(hd, cells, tmp_path, 18, LOADS, (5e-15, 5e-15), st)
    text = decks["osc_b18.sp"]
    assert_settled_at(ic_nodes(text), "xvco", text, CELLS)
    assert calls == [(18, mb.OSC_SETTLE_V)]
    with pytest.raises(Stop):
        mb.pin_loads(hd, cells, tmp_path, st)
    text = decks["pins.sp"]
    assert_settled_at(held_nodes(text), "xvco", text, CELLS)
    assert not ic_nodes(text)                          # an .ac: held, not preset
    with pytest.raises(Stop):
        mb.run_powerup(hd, cells, tmp_path, False, LOADS, (5e-15, 5e-15), st)
    text = decks["powerup_slow_steady.sp"]
    assert_settled_at(ic_nodes(text), "xvco", text, CELLS)
    assert calls == [(18, mb.OSC_SETTLE_V), (mb.UP_BAND, mb.OSC_SETTLE_V), (mb.UP_BAND, mb.UP_VTUNE)]


# ---------------------------------------------------------------- the noise decks

def noise_inputs(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    params = {"corner": "tt", "fref": 100e6, "t_reset_up": 225e-12, "t_reset_dn": 225e-12}
    return header, cells, params


def test_noise_transients_start_settled_and_frozen_points_hold_the_tail(tmp_path, monkeypatch):
    header, cells, params = noise_inputs(tmp_path)
    pt = make_settled(tmp_path).point(16, 0.85)

    def run_deck(deck, log):
        raise Stop
    monkeypatch.setattr(noise, "run_deck", run_deck)
    with pytest.raises(Stop):
        noise.measure(header, cells, tmp_path / "w", params, 16, 0.85, settled=pt)
    for name in ("osc_ref.sp", "osc_kick.sp"):
        text = (tmp_path / "w" / name).read_text()
        assert_settled_at(ic_nodes(text), "xdut", text, CELLS)
    # the frozen points' deck as measure() fills it
    text = noise._fmt("osc_noise.sp", header=header, netlist=cells, coil=noise.COIL, band=16, vlock=0.85,
                      vco_ports=noise.vco_instance(CELLS, 16), wires=noise.top_tank_wires(), npts=16, f0=2.5e9,
                      fmin=1e3, fmax=1e8, ppd=5, vdd=1.8, points="op", osc_hold=pt.hold_lines("xdut"))
    assert_settled_at(held_nodes(text), "xdut", text, CELLS)
    assert text.index("Lsettle0") < text.index(".control")


def test_noise_measure_refuses_no_settled_point_or_another_one(tmp_path, monkeypatch):
    header, cells, params = noise_inputs(tmp_path)
    ran = []
    monkeypatch.setattr(noise, "run_deck", lambda *a: ran.append(a))
    with pytest.raises(NoiseError, match="settled"):
        noise.measure(header, cells, tmp_path / "w", params, 16, 0.85)
    with pytest.raises(NoiseError, match="lock point"):
        noise.measure(header, cells, tmp_path / "w", params, 16, 0.85,
                      settled=make_settled(tmp_path).point(16, 0.70))
    with pytest.raises(NoiseError, match="lock point"):
        noise.measure(header, cells, tmp_path / "w", params, 16, 0.85,
                      settled=make_settled(tmp_path).point(17, 0.85))
    assert not ran and not list((tmp_path / "w").glob("*.sp"))


# ---------------------------------------------------------------- the plain decks: fast against the windows

FAST_HIGH_MIN = 275e-9       # s: from the full-tail operating point, the amplitude loop with fast high holds half
                             # the peak-to-peak within 1 mV of its final value from 275 ns at tt, ss and ff (band 18,
                             # vtune 1.3 V, the plain decks' point; scratch runs of the settle deck over 600 ns)
AFTER_FALL = 29.9e-9         # s: every window starts at least this long after fast begins to fall
# each deck's span from its first window's start to its stop, as before the amplitude loop (kept)
SPANS = {"quad.sp": 5e-9, "qdiv.sp": 261e-9, "qdiv_noise.sp": 4.5e-9}
UNITS = {"": 1.0, "n": 1e-9, "p": 1e-12, "u": 1e-6}


def t_of(word):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([npu]?)", word.strip().lower())
    if not m:
        raise AssertionError(f"not a time: {word!r}")
    return float(m[1]) * UNITS[m[2]]


def fast_and_windows(text):
    """(t_high_end, t_low, window starts, t_stop) of a plain deck: its fast PWL (high from 0 until
    t_high_end, 0 from t_low on) must drive the oscillator's fast port; the window starts are every
    numeric td= and from= of a meas, the .param t0= of a code counter and a `let tzero`; t_stop is the
    tran's stop time. Raises AssertionError where the deck does not hold that shape."""
    lines = loop.join_continuations(text)
    vco_ports = settled._netlist_mod().subckts(VCO)["vco"][0]
    fast_net = None
    for ln in lines:
        w = ln.split("$")[0].split()
        if w and w[0].lower() == "xvco":
            pos = [x for x in w[1:] if "=" not in x]
            assert pos[-1] == "vco" and len(pos) - 1 == len(vco_ports)
            fast_net = pos[vco_ports.index("fast")]
    assert fast_net not in (None, "0", "vss", "lo"), f"the oscillator's fast port is tied ({fast_net})"
    src = [ln for ln in lines if re.match(rf"^V\w*\s+{re.escape(fast_net)}\s+0\s+PWL\(", ln, re.I)]
    assert len(src) == 1, f"no single PWL source on {fast_net}"
    pts = src[0][src[0].index("(") + 1:src[0].rindex(")")].split()
    pts = [(t_of(pts[k]), pts[k + 1]) for k in range(0, len(pts), 2)]
    assert pts[0] == (0.0, "{vdd}"), "fast is not high from t = 0"
    high = [t for t, v in pts if v == "{vdd}"]
    low = [t for t, v in pts if v == "0"]
    assert high and low and max(high) < min(low), "fast does not fall once and stay low"
    assert pts[-1][1] == "0"
    starts = [t_of(m) for m in re.findall(r"\b(?:td|from)=([0-9.]+[npu]?)\b", text)]
    starts += [t_of(m) for m in re.findall(r"^\.param .*\bt0=([0-9.]+[npu]?)", text, re.M)]
    starts += [float(m) for m in re.findall(r"let tzero = ([0-9.e-]+)", text)]
    stops = re.findall(r"^\s*tran \S+ (\S+)", text, re.M)
    assert starts and stops and len(set(stops)) == 1
    return max(high), min(low), starts, t_of(stops[0])


@pytest.mark.parametrize("name", sorted(SPANS))
def test_plain_decks_settle_with_fast_high_then_measure_after_it_falls(name):
    t_high, t_low, starts, t_stop = fast_and_windows((ROOT / "benches" / name).read_text())
    assert t_high >= FAST_HIGH_MIN
    assert t_low - t_high <= 1e-9                       # one edge
    assert min(starts) >= t_high + AFTER_FALL
    assert t_stop - min(starts) == pytest.approx(SPANS[name], abs=1e-12)


def test_the_fast_check_refuses_a_tied_port_an_early_window_and_a_short_settle():
    good = (ROOT / "benches" / "quad.sp").read_text()
    tied = good.replace("b2 b1 b0 fast ib_vco", "b2 b1 b0 0 ib_vco")
    with pytest.raises(AssertionError):
        fast_and_windows(tied)
    early = good.replace("td=330n", "td=40n")
    t_high, t_low, starts, _ = fast_and_windows(early)
    assert min(starts) < t_high + AFTER_FALL
    short = good.replace("PWL(0 {vdd} 300n {vdd} 300.1n 0)", "PWL(0 {vdd} 20n {vdd} 20.1n 0)")
    assert fast_and_windows(short)[0] < FAST_HIGH_MIN
    low_first = good.replace("PWL(0 {vdd} 300n {vdd} 300.1n 0)", "PWL(0 0 300n 0 300.1n {vdd})")
    with pytest.raises(AssertionError):
        fast_and_windows(low_first)


# ---------------------------------------------------------------- the loop bench's cap on ngspice processes

def test_ngspice_limit_from_the_environment(monkeypatch):
    monkeypatch.delenv(loop.NGSPICE_ENV, raising=False)
    assert loop.ngspice_limit() is None
    monkeypatch.setenv(loop.NGSPICE_ENV, "2")
    assert loop.ngspice_limit() == 2
    for bad in ("1", "0", "two"):
        monkeypatch.setenv(loop.NGSPICE_ENV, bad)
        with pytest.raises(loop.BenchError):
            loop.ngspice_limit()
