"""settled: the oscillator's quiet nets at its settled point, for every bench that starts it.

The oscillator's tail follows an amplitude loop (architecture, the vco row; design review R38): a peak
detector on the tank steers part of the tail's reference current away from the tail's diode, upstream
of the tail's filter (about 500 kohm and 22 pF, a 15 kHz pole, bypassed while `fast` is high). At the
operating point the tank is still, the detector steers nothing and the tail sits at its full current
(about 1.6 x the regulated one); with `fast` low its gate then takes microseconds to come down. A
bench that started the oscillator from its operating point with `fast` low and ran some hundreds of
ns would measure at the wrong swing and frequency, and a .noise or .op would sit at the wrong point.

Each bench that starts the oscillator therefore takes the oscillator's quiet inner nets from the
oscillator bench's settle run at the same corner, band and vtune (benches/vco.py settle_point:
`fast` high, 90 ns; {net inside the vco subcircuit: volts}) and
  - presets them in a transient by `.ic` lines on its own path to the oscillator instance
    (benches/vco.py ic_lines), or
  - holds them at those values for an operating point and a .noise (hold_lines): each net through
    an ideal source in series with HOLD_L, a short at DC and an open circuit at every frequency of
    the analyses (6.3 Tohm at 1 kHz), so that the operating point is the settled one and the
    small-signal circuit is the oscillator's own.
Before any line is written the settled nets are checked against the netlist the bench simulates:
each must be a net inside the oscillator's subcircuit, and the tail's gate (the gate of every device
that feeds the pair's common source) must be among them. The nets that the oscillator's own logic
drives from `fast` (fastb, the bypass switches' inverted gate) are left out: the settle run holds fast
high and the benches hold it low, so their settle-run values belong to the other state (a fastb held
at 0 V would keep the tail filter's bypass on through a frozen point).

One settle run for each band and vtune that a bench uses, kept in memory for that bench's run only
(never written as a cache, never shared with another bench or corner).
"""
import concurrent.futures
import importlib.util
import math
import operator
import pathlib
import re
import threading
import time

HERE = pathlib.Path(__file__).resolve().parent

HOLD_L = 1e9               # H: 6.3 Tohm at 1 kHz, the lowest frequency of any .noise or .ac that holds nets
VTUNE_DIGITS = 4           # a point is (band, vtune rounded to 0.1 mV)
V_LIMIT = 5.0              # V: a settled net beyond this is garbled, not a voltage of a 1.8 V block

_MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
_IC_TOKEN = re.compile(r"v\(\s*([^)\s]+)\s*\)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


class SettleError(RuntimeError):
    """A settled point that cannot be used: a failed settle run, a missing or unknown net, a wrong path."""


def _netlist_mod():
    spec = importlib.util.spec_from_file_location("hl_netlist_settled", HERE / "netlist.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _vco_bench():
    """benches/vco.py, loaded under its own name (the oscillator bench's settle run and ic_lines)."""
    spec = importlib.util.spec_from_file_location("vco_bench_settled", HERE / "vco.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _device(line):
    """(name, nets, model) of a device line of a subcircuit body; None for comments and dot lines."""
    words = line.split("$")[0].split(";")[0].split()
    if not words or words[0][0] in "*.+":
        return None
    name = words[0].lower()
    pos = [w.lower() for w in words[1:] if "=" not in w]
    kind = name[0]
    if kind == "x":
        return name, pos[:-1], pos[-1] if pos else ""
    if kind in "rclvi":
        return name, pos[:2], ""
    if kind == "m":
        return name, pos[:4], pos[4] if len(pos) > 4 else ""
    if kind in "bed":
        return name, pos[:2], ""
    return name, [], ""


def inner_nets(netlist_text, top="vco"):
    """Every net inside subcircuit `top` that is not one of its ports, as ngspice names it below the
    instance: 'net' for the top's own nets, 'xsub.net' for a net inside one of its own subcircuits
    (nested as deep as they go). Raises SettleError when `top` is missing."""
    subs = _netlist_mod().subckts(netlist_text)
    if top not in subs:
        raise SettleError(f"netlist: no .subckt {top}")

    def walk(name, depth):
        if depth > 8:
            raise SettleError(f"netlist: subcircuits nested deeper than 8 below {top}")
        ports, body = subs[name]
        ports = {p.lower() for p in ports}
        found = set()
        for line in body:
            dev = _device(line)
            if dev is None:
                continue
            inst, nets, model = dev
            found.update(n for n in nets if n not in ports and n != "0")
            if inst[0] == "x" and model in subs:
                found.update(f"{inst}.{n}" for n in walk(model, depth + 1))
        return found

    return walk(top, 0)


def tail_gates(netlist_text, top="vco"):
    """The tail's gate nets: the gate of every MOSFET other than the pair whose drain or source is the
    pair's common source (the pair: drain on one tank node, gate on the other). Raises SettleError
    when there is no such pair or no tail."""
    subs = _netlist_mod().subckts(netlist_text)
    if top not in subs:
        raise SettleError(f"netlist: no .subckt {top}")
    mos = []
    for line in subs[top][1]:
        dev = _device(line)
        if dev and dev[0][0] == "x" and _MOS.match(dev[2]) and len(dev[1]) == 4:
            mos.append(dev)
    pair = [d for d in mos if {d[1][0], d[1][1]} == {"lp", "ln"}]
    common = {d[1][2] for d in pair}
    if len(pair) != 2 or len(common) != 1:
        raise SettleError(f"{top}: no cross-coupled pair on lp/ln with one common source")
    vs = common.pop()
    gates = {d[1][1] for d in mos if d not in pair and vs in (d[1][0], d[1][2])}
    if not gates:
        raise SettleError(f"{top}: no tail device on the pair's common source {vs}")
    return gates


def fast_nets(netlist_text, top="vco"):
    """Nets that the oscillator's own subcircuits drive from its `fast` port: the other connections,
    supplies left out, of every instance of a project subcircuit that `fast` reaches (XIF fast fastb
    vdd vss inv_vco gives fastb). Their values follow `fast`, so a settle run's (fast high) does not
    hold for a bench with fast low."""
    subs = _netlist_mod().subckts(netlist_text)
    if top not in subs:
        raise SettleError(f"netlist: no .subckt {top}")
    out = set()
    for line in subs[top][1]:
        dev = _device(line)
        if dev and dev[0][0] == "x" and dev[2] in subs and "fast" in dev[1]:
            out.update(n for n in dev[1] if n not in ("fast", "vdd", "vss", "0"))
    return out


def vco_path(top_text, top_cell, outer, cell="vco"):
    """The path of the one instance of `cell` inside subcircuit `top_cell`, below the bench's instance
    `outer` of it: e.g. 'xip.xvco'. Raises SettleError when there is none or more than one."""
    subs = _netlist_mod().subckts(top_text)
    if top_cell not in subs:
        raise SettleError(f"top level: no .subckt {top_cell}")
    hits = [d[0] for d in (_device(ln) for ln in subs[top_cell][1]) if d and d[0][0] == "x" and d[2] == cell]
    if len(hits) != 1:
        raise SettleError(f"{top_cell}: {len(hits)} instances of {cell}, one expected")
    return f"{outer.lower()}.{hits[0]}"


def check_ic(ic, inner, gates):
    """{net: volts} of a settle run against the simulated netlist: not empty, every net inside the
    oscillator (`inner`), every value a finite voltage, every tail gate among them. Returns a copy
    with lower-case nets and float values; raises SettleError otherwise."""
    if not isinstance(ic, dict) or not ic:
        raise SettleError(f"settled nets: {ic!r} is not a non-empty {{net: volts}}")
    out = {}
    for net, v in ic.items():
        n = str(net).lower()
        if n not in inner:
            raise SettleError(f"settled net {net!r} is not a net inside the oscillator of the simulated netlist")
        try:
            x = float(v)
        except (TypeError, ValueError) as exc:
            raise SettleError(f"settled net {net}: {v!r} is not a voltage") from exc
        if not (math.isfinite(x) and abs(x) < V_LIMIT):
            raise SettleError(f"settled net {net}: {x!r} V")
        out[n] = x
    missing = sorted(gates - set(out))
    if missing:
        raise SettleError(f"the tail's gate {missing} is not among the settled nets")
    return out


def parse_ic(text):
    """{node: volts} of every v(node)=value in .ic lines; a node given twice raises SettleError."""
    out = {}
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if not s.lower().startswith(".ic"):
            raise SettleError(f"an .ic text holds a line that is not .ic: {line!r}")
        for node, val in _IC_TOKEN.findall(s):
            node = node.lower()
            if node in out:
                raise SettleError(f".ic: {node} given twice")
            out[node] = float(val)
    return out


def hold_lines(ic, prefix, tag="settle"):
    """Deck lines that hold each net of ic at its value for an operating point, .ac or .noise: an ideal
    source through HOLD_L to prefix.net (a short at DC, an open circuit at the analyses' frequencies)."""
    if not ic:
        raise SettleError("hold: no settled nets")
    lines = [f"* the oscillator's quiet nets held at its settled point ({len(ic)} nets, benches/settled.py): "
             f"an ideal source through {HOLD_L:g} H each, a short at DC, {2 * math.pi * 1e3 * HOLD_L:.1e} ohm at 1 kHz"]
    for k, (net, v) in enumerate(sorted(ic.items())):
        lines.append(f"V{tag}{k} n{tag}{k} 0 dc {v:.6f}")
        lines.append(f"L{tag}{k} n{tag}{k} {prefix.lower()}.{net} {HOLD_L:g}")
    return "\n".join(lines)


class Point:
    """One settled point: band, vtune, its checked nets, and the lines a deck needs at a given path."""

    def __init__(self, band, vtune, ic, lines):
        self.band, self.vtune, self.ic, self._lines = band, vtune, ic, lines

    def ic_lines(self, prefix):
        """`.ic v(prefix.net)=V` for every settled net (benches/vco.py ic_lines), checked: each net once,
        on that path, at its value."""
        prefix = prefix.lower()
        text = self._lines(self.ic, prefix)
        got = parse_ic(text)
        want = {f"{prefix}.{n}": v for n, v in self.ic.items()}
        if set(got) != set(want):
            extra, lost = sorted(set(got) - set(want)), sorted(set(want) - set(got))
            raise SettleError(f"ic_lines at {prefix}: nodes {extra[:4]} not asked for, {lost[:4]} missing")
        bad = [n for n in want if abs(got[n] - want[n]) > 1e-4]
        if bad:
            raise SettleError(f"ic_lines at {prefix}: {bad[:4]} not at their settled values")
        return text

    def hold_lines(self, prefix):
        return hold_lines(self.ic, prefix)


class Settled:
    """The settled points of one bench's run at one corner: settle(band, vtune, header, netlist, workdir)
    runs once for each point (benches/vco.py settle_point unless given), from any thread; a second
    caller of the same point waits for the first."""

    def __init__(self, header, netlist, workdir, settle=None, lines=None):
        self.header, self.netlist = pathlib.Path(header), pathlib.Path(netlist)
        self.workdir = pathlib.Path(workdir)
        try:
            text = self.netlist.read_text()
        except OSError as exc:
            raise SettleError(f"netlist {netlist}: unreadable ({exc})") from exc
        self.inner, self.gates, self.fast = inner_nets(text), tail_gates(text), fast_nets(text)
        if settle is None or lines is None:
            vco = _vco_bench()
            for name in ("settle_point", "ic_lines"):
                if not hasattr(vco, name):
                    raise SettleError(f"benches/vco.py has no {name}: the oscillator cannot be started settled")
            settle = settle or vco.settle_point
            lines = lines or vco.ic_lines
        self._settle, self._lines = settle, lines
        self._lock = threading.Lock()
        self._points = {}
        self.runs = []                   # (band, vtune, wall s) of each settle run, in the order they ended

    def point(self, band, vtune):
        """The settled Point of (band, vtune); runs the settle run the first time it is asked for."""
        try:
            band = operator.index(band)
        except TypeError as exc:
            raise SettleError(f"band {band!r} is not a code") from exc
        if not 0 <= band < 32:
            raise SettleError(f"band {band!r} is not a code 0..31")
        key = (band, round(float(vtune), VTUNE_DIGITS))
        with self._lock:
            fut = self._points.get(key)
            owner = fut is None
            if owner:
                fut = concurrent.futures.Future()
                self._points[key] = fut
        if owner:
            t0 = time.time()
            try:
                wd = self.workdir / f"settle_b{key[0]:02d}_v{int(round(key[1] * 1e4)):05d}"
                res = self._settle(key[0], key[1], str(self.header), str(self.netlist), wd)
                if not isinstance(res, dict) or "ic" not in res:
                    raise SettleError(f"the settle run gave no 'ic' ({type(res).__name__})")
                ic = check_ic(res["ic"], self.inner, self.gates)
                pt = Point(key[0], key[1], {n: v for n, v in ic.items() if n not in self.fast}, self._lines)
            except SettleError as exc:
                fut.set_exception(exc)
                raise
            except Exception as exc:  # noqa: BLE001 -- every failure is this point's, and fails its bench
                err = SettleError(f"settle run at band {key[0]}, vtune {key[1]:.4f} V: {exc}")
                fut.set_exception(err)
                raise err from exc
            with self._lock:
                self.runs.append((key[0], key[1], time.time() - t0))
            fut.set_result(pt)
        return fut.result()

    def ic_lines(self, band, vtune, prefix):
        return self.point(band, vtune).ic_lines(prefix)

    def hold_lines(self, band, vtune, prefix):
        return self.point(band, vtune).hold_lines(prefix)

    def summary(self):
        """One line: how many settle runs, at which points, and their wall time."""
        runs = sorted(self.runs)
        pts = ", ".join(f"b{b} {v:.3f} V" for b, v, _ in runs)
        left = f"; left out as following fast: {', '.join(sorted(self.fast))}" if self.fast else ""
        return (f"{len(runs)} settle runs of the oscillator bench (benches/vco.py settle_point, fast high), "
                f"{sum(w for _, _, w in runs):.0f} s of wall time: {pts or 'none'}{left}")
