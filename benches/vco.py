#!/usr/bin/env python3
"""vco: the oscillator on transistors, every band at vtune 0.4, 0.85 and 1.3 V (96 transients), and a power-up run.

Feeds rows vco_fmin, vco_fmax, vco_overlap, vco_stress and vco_kvco_ratio. Run by signoff once per corner with
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set; writes one plain ngspice deck a run into
SIGNOFF_DIR, each including the corner's header, the cells' netlist and the coil (ip/coil.sp), and prints:
  fmin_ghz, fmax_ghz, overlap_pct (worst adjacent pair),
  kvco_mhz_per_v_bNN (signed), tune_over_spacing_bNN for each band,
  kvco_least_mhz_per_v_bNN and kvco_most_mhz_per_v_bNN (each band's chords over vtune 0.4..0.85 and
  0.85..1.3 V, signed, the one of smaller and of larger magnitude), kvco_ratio (largest over the bands
  of most / least when both chords of every band are negative; 99 when any chord is zero or positive,
  so the loop's sign is lost somewhere in the window) with kvco_ratio_band, kvco_max_mhz_per_v (the
  largest signed chord of any band: all negative when it is below 0), kvco_abs_min_mhz_per_v,
  kvco_abs_max_mhz_per_v and kvco_spread (largest over smallest magnitude over every band and chord),
  swing_min_v (smallest differential peak), swing_side_min_v and swing_side_max_v (smallest and
  largest peak of one tank node about 0 V), idd_max_ma and power_max_mw (supply of the vco),
  settle_max_mhz (largest change of frequency between the two halves of a measured window),
  stress_v (the largest voltage across gate-source, gate-drain or drain-source of any thin-oxide
  MOSFET of the vco, or gate to well of a thin-oxide varactor, over every run, measured from the
  simulated node voltages) with stress_band, stress_vtune_v and the device in a comment line,
  ib_vco_min_ua and ib_vco_max_ua (the tail reference the bias block sank, mean over each point's
  window, smallest and largest over the points run),
  powerup_us (en of the bias block rising at 1 ns, its own start-up bringing up the tail's reference,
  fast high until 0.5 us then low: the time from t = 0 until the oscillator's frequency stays
  within 1/8 band spacing of its settled frequency, band 15 at vtune 0.85 V; the settled frequency
  is that of the same band and vtune from the operating point with fast low, where the filter has
  settled; once fast is low the tail's gate approaches that point as a first-order lag, so a
  reading inside the tolerance at the run's end stays inside), powerup_ib_vco_ua (the reference at
  the power-up run's end).
Every band runs at vtune 0.4, 0.85 and 1.3 V (96 transients); the band plan's figures use 0.4 and 1.3 V.
Also writes vco_bands.csv (band, vtune, freq_hz, swing_v) for tools/plot_tuning.py.

Each point: the vco with the coil (tap at vss), ib sunk by the bias block (ip/bias.sp, its ib_vco: 100 uA
at tt, its constant-gm current at the corner) on its own supply at the corner's vdd, through a 0 V
ammeter, so that the bias spread reaches every figure (the tail is 40.9 x that reference); vtune
from an ideal source through 1 kohm with 1.9 pF of kit MIM at the pin (the filter's last
capacitor), band bits tied to vdd or vss, fast low, and each of outp and outn loaded by two kit
MIM capacitors equal to the measured inputs of presc (6.7 fF) and the drawn qdiv (24.9 fF). A small kick
(+-0.1 V on the tank) starts it; the transient runs 20 ns with steps of at most 2.5 ps and the last
10 ns are measured. Exits non-zero when any simulation fails or any figure is missing.

simulate_point() runs one point and is imported by the loop bench to fit f(vtune) at its corner;
simulate_powerup() runs the power-up and is imported by the model bench (t_osc_up).

With --msb (bench vco_msb) it runs only bands 15 and 16 at vtune 0.4 and 1.3 V (4 transients, no
power-up): the bank's most-significant step, where every lower bit turns off as the MSB turns on,
so a slip in the MSB's weight shows first there. It prints msb_overlap_pct (the overlap of bands
15 and 16 as a share of their spacing, as overlap_pct), and beside it the two bands' frequencies,
the smallest and largest swing a side and the tail reference the bias block sank.
"""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, band_overlap, edges, frequency  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
COIL = ROOT / "ip" / "coil.sp"
NBANDS = 32
VTUNES = (0.4, 1.3)
KVCO_MID = 0.85     # V: a third point per band, so that Kvco is seen on each half of the window (R56)
KVCO_VTUNES = (VTUNES[0], KVCO_MID, VTUNES[1])
KVCO_SIGN_BROKEN = 99.0   # kvco_ratio when a band's chords are not all negative (the loop's sign is lost)
TSTOP = 20e-9       # s: start-up settles within 10 ns (settle_max_mhz shows it)
TSAVE = 10e-9       # s: the last 10 ns are measured
TMAX = 2.5e-12      # s: 160 steps a cycle at 2.5 GHz; trapezoidal frequency error (w h)^2/12 < 2e-4
TIMEOUT_S = 1200    # a point that runs longer than this fails (about 80 s alone, a few minutes under load)
# power-up run: the bias block's en rising at 1 ns, fast high until T_FAST, run to T_UP_END; band and vtune mid-plan
UP_BAND, UP_VTUNE = 15, 0.85
T_FAST = 500e-9     # s: the sequencer's bypass time assumed here (the tail settles in about 0.3 us with it)
T_UP_END = 700e-9   # s: 200 ns after the bypass opens, to show the frequency stays put
UP_WINDOW = 16      # cycles averaged for each frequency reading of the power-up run (about 6.4 ns)
UP_TIMEOUT_S = 3600
# thin-oxide (1.8 V) kit devices whose terminal voltages the stress figure covers
THIN_MOS = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
THIN_VAR = re.compile(r"^sky130_fd_pr__cap_var_(lvt|hvt)$")

PORTS = "vdd vss vtune band4 band3 band2 band1 band0 fast ib lp ln outp outn"

DECK = """\
* vco bench {what}: band {band} (code {code}), vtune {vtune:.3f} V
.include {header}
.include {netlist}
.include {coil}
.options method=trap
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* ib: the bias block's ib_vco (its constant-gm current at this corner, 100 uA at tt) sinks from the pin
* through the ammeter Vib; the block has its own supply at the corner's vdd, so i(Vdd) is the vco's
* own; its ib_cp and ib_mon sink from that supply, vb_cml stays on its own diode
Vbb vbb 0 {{vdd}}
Ven en 0 {en}
Xbias vbb vss en vbb ibs vb_cml vbb bias
Vib ib ibs 0
* vtune: ideal source through 1 kohm, with the filter's last capacitor (1.9 pF kit MIM) at the pin
Vtn vts 0 {vtune}
Rtn vts vtune 1k
XCtn vtune vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* fast: the sequencer's start-up bypass
Vfast fast 0 {fast}
* the coil, its tap at vss
Xcoil lp ln vss vss coil
Xdut vdd vss vtune {bits} fast ib lp ln outp outn vco
* dividers' inputs on each tank node, measured at tt: presc 6.7 fF (divider bench, schematic) and qdiv
* 24.9 fF (the model bench's loads .ac at 2.5 GHz on the drawn divider's extraction; 14.3 fF on its
* schematic), as kit MIM caps of 1.68 and 3.39 um square
XLp1 outp vss sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68
XLp2 outp vss sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XLn1 outn vss sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68
XLn2 outn vss sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
{ic}
.control
set num_threads=1
save {saves}
tran {tstep:g} {tstop:g} {tsave:g} {tmax:g}
wrdata {data} v(outp) v(outn) i(Vdd) v(ib) i(Vib)
{stress}
quit
.endc
.end
"""


def bits_of(band):
    """Tie nets for band4..band0 (SPICE order), vdd for a 1 and vss for a 0."""
    if not (isinstance(band, (int, np.integer)) and 0 <= band < NBANDS):
        raise ValueError(f"band {band!r} is not a code 0..{NBANDS - 1}")
    return " ".join("vdd" if (band >> k) & 1 else "vss" for k in range(4, -1, -1))


# ----------------------------------------------------------------------------- stress: netlist side

def _logical_lines(text):
    """SPICE lines with '+' continuations joined, comments ('*' lines, '$' and ';' tails) removed."""
    out = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|\s;", raw, maxsplit=1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise MeasureError("netlist: a continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_subckts(text):
    """{name: (ports, [lines])} of every .subckt in a netlist (names lower case)."""
    subs, cur = {}, None
    for line in _logical_lines(text):
        low = line.lower()
        words = low.split()
        if words[0] == ".subckt":
            if cur is not None:
                raise MeasureError(f"netlist: .subckt {words[1]} inside {cur}")
            cur = words[1]
            subs[cur] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if cur is None:
                raise MeasureError("netlist: .ends with no .subckt")
            cur = None
        elif cur is not None:
            subs[cur][1].append(low)
    if cur is not None:
        raise MeasureError(f"netlist: .subckt {cur} has no .ends")
    return subs


def thin_devices(text, top="vco", conn=None, prefix="xdut"):
    """Thin-oxide kit devices of subcircuit `top`, flattened: [(path, kind, {terminal: net})].

    kind is "mos" (terminals d g s b) or "var" (g = c0, w = c1). Nets are as ngspice names them in a
    bench that instantiates `top` as `prefix` with its ports on nets `conn` (default: the port names):
    a port is the net it connects to, an inner net is prefix.net. Raises MeasureError when `top` is
    missing or holds no thin-oxide device."""
    subs = parse_subckts(text)
    if top not in subs:
        raise MeasureError(f"netlist: no .subckt {top}")
    ports = subs[top][0]
    conn = [c.lower() for c in (conn or ports)]
    if len(conn) != len(ports):
        raise MeasureError(f"{top}: {len(ports)} ports, {len(conn)} connections")
    found = []

    def walk(name, mapping, path):
        for line in subs[name][1]:
            words = line.split()
            if not words[0].startswith("x"):
                continue
            pos = [w for w in words[1:] if "=" not in w]
            model, nets = pos[-1], [mapping.get(n, f"{path}.{n}") for n in pos[:-1]]
            inst = f"{path}.{words[0]}"
            if THIN_MOS.match(model):
                if len(nets) != 4:
                    raise MeasureError(f"{inst}: a MOSFET with {len(nets)} nets")
                found.append((inst, "mos", dict(zip("dgsb", nets))))
            elif THIN_VAR.match(model):
                if len(nets) != 3:
                    raise MeasureError(f"{inst}: a varactor with {len(nets)} nets")
                found.append((inst, "var", {"g": nets[0], "w": nets[1]}))
            elif model in subs:
                sub_ports = subs[model][0]
                if len(sub_ports) != len(nets):
                    raise MeasureError(f"{inst}: {len(nets)} nets for {model}'s {len(sub_ports)} ports")
                walk(model, dict(zip(sub_ports, nets)), inst)

    walk(top, dict(zip(ports, conn)), prefix)
    if not found:
        raise MeasureError(f"{top}: no thin-oxide device found")
    return found


def stress_pairs(devices):
    """The net pairs whose voltage the kit's 1.8 V rating covers, sorted and without repeats.

    MOSFET: gate-source, gate-drain, drain-source; varactor: gate to well. A pair of one net (a
    device with two terminals on one net) carries no voltage and is left out."""
    pairs = set()
    for _, kind, term in devices:
        for a, b in ((("g", "s"), ("g", "d"), ("d", "s")) if kind == "mos" else (("g", "w"),)):
            x, y = term[a], term[b]
            if x != y:
                pairs.add((min(x, y), max(x, y)))
    return sorted(pairs)


def stress_nets(devices):
    """Every net of those pairs, sorted."""
    return sorted({n for pair in stress_pairs(devices) for n in pair})


def device_stress(devices, pair_max):
    """Worst voltage on any device: pair_max {(net, net): max |v(a) - v(b)|} -> (volts, device, pair).

    Raises MeasureError when a pair the devices need is missing or not finite."""
    worst = (-1.0, "", "")
    for path, kind, term in devices:
        for a, b in ((("g", "s"), ("g", "d"), ("d", "s")) if kind == "mos" else (("g", "w"),)):
            x, y = term[a], term[b]
            if x == y:
                continue
            key = (min(x, y), max(x, y))
            if key not in pair_max:
                raise MeasureError(f"stress: no figure for {x} - {y} ({path})")
            peak = float(pair_max[key])
            if not np.isfinite(peak) or peak < 0:
                raise MeasureError(f"stress: {path} {a}{b} = {peak!r}")
            if peak > worst[0]:
                worst = (peak, path, a + b)
    if worst[0] < 0:
        raise MeasureError("stress: no device pair")
    return worst


def pair_max_of(volts, pairs):
    """{pair: max over time of |v(a) - v(b)|} from node waveforms {net: ndarray} on one time base."""
    out = {}
    for x, y in pairs:
        if x not in volts or y not in volts:
            raise MeasureError(f"stress: no waveform for {x if x not in volts else y}")
        out[(x, y)] = float(np.max(np.abs(np.asarray(volts[x]) - np.asarray(volts[y]))))
    return out


STRESS_LINE = re.compile(r"^stress_pair\s+(\d+)\s*=?\s*(\S+)\s*$")


def stress_control(pairs):
    """ngspice control lines that print max |v(a) - v(b)| of each pair over the whole run (power-up run:
    the run is too long to write every node at every step)."""
    lines = []
    for k, (x, y) in enumerate(pairs):
        lines.append(f"let sp{k} = vecmax(abs(v({x}) - v({y})))")
        lines.append(f"echo stress_pair {k} $&sp{k}")
    return "\n".join(lines)


def read_stress_log(text, pairs):
    """{pair: volts} from the lines stress_control() printed; a missing, repeated or garbled line raises."""
    got = {}
    for line in text.splitlines():
        if not line.startswith("stress_pair"):
            continue
        m = STRESS_LINE.match(line.strip())
        if not m:
            raise MeasureError(f"stress: unparsed line {line!r}")
        k = int(m.group(1))
        try:
            val = float(m.group(2))
        except ValueError as exc:
            raise MeasureError(f"stress: unparsed value in {line!r}") from exc
        if k >= len(pairs) or k in got:
            raise MeasureError(f"stress: pair {k} unexpected or repeated")
        got[k] = val
    if len(got) != len(pairs):
        raise MeasureError(f"stress: {len(got)} of {len(pairs)} pairs printed")
    return {pairs[k]: v for k, v in got.items()}


def read_nodes(path, nets):
    """Node waveforms of a wrdata file written as `wrdata FILE v(n1) v(n2) ...`: {net: ndarray}."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"{path}: unreadable ({exc})") from exc
    if raw.shape[0] < 100 or raw.shape[1] != 2 * len(nets):
        raise MeasureError(f"{path}: expected {len(nets)} wrdata pairs and >= 100 rows, got {raw.shape}")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: non-finite values")
    return {n: raw[:, 2 * k + 1] for k, n in enumerate(nets)}


# ----------------------------------------------------------------------------- runs

def write_deck(band, vtune, header, netlist, workdir, what="point"):
    """Write the deck of one run into workdir; returns (deck, data, nodes, log) paths, the devices and pairs.

    what = "point": fast low, bias on from the operating point, 20 ns; "powerup": bias and the tank
    start from rest at t = 0 with fast high until T_FAST."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = pathlib.Path(netlist).resolve()
    stem = f"vco_b{band:02d}_v{int(round(vtune * 1000)):04d}" + ("_up" if what == "powerup" else "")
    deck, data, nodes, log = (workdir / f"{stem}.sp", workdir / f"{stem}.txt", workdir / f"{stem}.nodes.txt",
                              workdir / f"{stem}.log")
    conn = PORTS.split()
    conn[3:8] = bits_of(band).split()
    devices = thin_devices(netlist.read_text(), "vco", conn)
    pairs = stress_pairs(devices)
    nets = stress_nets(devices)
    if what == "point":
        # every node a thin-oxide device touches, at every step of the saved window
        extra = dict(en="{vdd}", fast="0", ic=".ic v(lp)=0.1 v(ln)=-0.1", tstop=TSTOP, tsave=TSAVE,
                     stress=f"wrdata {nodes} " + " ".join(f"v({n})" for n in nets))
    elif what == "powerup":
        # the bias block off in the operating point (en low), en rising at 1 ns (0.1 ns edge): the block's
        # own start-up brings its current up; fast high until T_FAST (1 ns edge)
        extra = dict(en="pwl(0 0 1n 0 1.1n {vdd})", fast=f"pwl(0 {{vdd}} {T_FAST:g} {{vdd}} {T_FAST + 1e-9:g} 0)",
                     ic="* noise-sized kicks across the tank (0.06 fC, about 60 uV, every 20 ns) stand for the noise that "
                        "starts it\nIkick lp ln pulse(0 2u 1n 10p 10p 30p 20n)", tstop=T_UP_END, tsave=0,
                     stress=stress_control(pairs))
    else:
        raise ValueError(f"what = {what!r}")
    deck.write_text(DECK.format(what=what, band=band, code=format(band, "05b"), vtune=vtune,
                                header=pathlib.Path(header).resolve(), netlist=netlist, coil=COIL,
                                bits=bits_of(band), tstep=TMAX, tmax=TMAX, data=data,
                                saves=" ".join(dict.fromkeys(["outp", "outn", "vdd#branch", "ib", "vib#branch"] + nets)), **extra))
    return deck, data, nodes, log, devices, pairs


def _run(deck, log, data, timeout):
    for p in data:
        if p.exists():
            p.unlink()
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=str(deck.parent), capture_output=True,
                             text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise RuntimeError(f"{deck.name}: ngspice timed out after {timeout} s") from exc
    log.write_text(run.stdout + run.stderr)
    errors = [ln for ln in (run.stdout + run.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", ln, re.IGNORECASE) or "aborted" in ln.lower()]
    if run.returncode != 0 or errors or not all(p.exists() for p in data):
        raise RuntimeError(f"{deck.name}: ngspice failed (exit {run.returncode}); "
                           f"{errors[:3] or 'no data written'}; see {log}")


def read_data(path):
    """Columns of a wrdata file: t, v(outp), v(outn), i(vdd), v(ib), i(vib) (the current the bias block
    sinks from ib). Raises MeasureError if garbled."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"{path}: unreadable ({exc})") from exc
    if raw.shape[0] < 100 or raw.shape[1] != 10:
        raise MeasureError(f"{path}: expected 5 wrdata pairs and >= 100 rows, got {raw.shape}")
    t = raw[:, 0]
    for k in (2, 4, 6, 8):
        if not np.array_equal(raw[:, k], t):
            raise MeasureError(f"{path}: time columns disagree")
    if not np.all(np.isfinite(raw)) or np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: non-finite values or time not increasing")
    return t, raw[:, 1], raw[:, 3], raw[:, 5], raw[:, 7], raw[:, 9]


def mean_over_time(t, y):
    """Time-weighted mean of y over the sampled span (the simulator's steps are not uniform)."""
    if len(t) < 2 or t[-1] <= t[0]:
        raise MeasureError("mean_over_time: fewer than two time points")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def measure_point(t, vp, vn, idd, vib, iib):
    """Figures of one point from its waveforms (all over the saved window); iib is the current the bias
    block sinks from the vco's ib pin."""
    vd = vp - vn
    f = frequency(t, vd, level=0.0, skip=0.0)
    mid = 0.5 * (t[0] + t[-1])
    first, second = t <= mid, t >= mid
    f1 = frequency(t[first], vd[first], level=0.0, skip=0.0)
    f2 = frequency(t[second], vd[second], level=0.0, skip=0.0)
    return {
        "freq_hz": f,
        "settle_hz": abs(f2 - f1),
        "swing_v": 0.5 * (float(np.max(vd)) - float(np.min(vd))),      # differential peak
        "swing_se_v": min(float(np.max(vp)), -float(np.min(vp)),
                          float(np.max(vn)), -float(np.min(vn))),        # smallest peak of one side
        "swing_se_max_v": max(float(np.max(vp)), -float(np.min(vp)),
                              float(np.max(vn)), -float(np.min(vn))),    # largest peak of one side
        "idd_a": -mean_over_time(t, idd),                               # current drawn from vdd
        "vib_v": mean_over_time(t, vib),
        "ib_a": mean_over_time(t, iib),
    }


def simulate_point(band, vtune, header, netlist, workdir):
    """Simulate one band at one vtune (fast low); returns a dict of freq_hz, swing_v, idd_a, stress_v, ... .

    Raises RuntimeError when ngspice fails or writes no data, MeasureError when the data are garbled
    or show no oscillation."""
    deck, data, nodes, log, devices, pairs = write_deck(band, vtune, header, netlist, workdir)
    _run(deck, log, (data, nodes), TIMEOUT_S)
    point = measure_point(*read_data(data))
    stress, dev, pair = device_stress(devices, pair_max_of(read_nodes(nodes, stress_nets(devices)), pairs))
    point.update(band=band, vtune=vtune, stress_v=stress, stress_dev=f"{dev} {pair}")
    return point


def settle_time(t, vd, f_final, tol_hz, window=UP_WINDOW):
    """Time after which every reading of the frequency (over `window` cycles) stays within tol_hz of f_final.

    A reading spans `window` whole cycles between rising crossings of 0 and counts at its end. Raises
    MeasureError when there are too few cycles or the last reading is still out of tolerance."""
    if not (tol_hz > 0 and f_final > 0):
        raise MeasureError(f"settle_time: tolerance {tol_hz!r} and final frequency {f_final!r} must be > 0")
    e = edges(t, vd, 0.0, rising=True)
    if e.size < window + 2:
        raise MeasureError(f"settle_time: {e.size} rising crossings, at least {window + 2} needed")
    f = window / (e[window:] - e[:-window])
    t_end = e[window:]
    bad = np.nonzero(np.abs(f - f_final) > tol_hz)[0]
    if bad.size and bad[-1] == f.size - 1:
        raise MeasureError(f"settle_time: still {(f[-1] - f_final) / 1e6:+.3f} MHz off at the end of the run "
                           f"(tolerance {tol_hz / 1e6:.3f} MHz)")
    return float(t_end[bad[-1]]) if bad.size else float(t_end[0]), float(f[-1])


def simulate_powerup(band, vtune, header, netlist, workdir):
    """Power-up run: the bias block's en rising at 1 ns, fast high until T_FAST, then low; returns a dict with
    t_up_s (time until the frequency stays within 1/8 band spacing of the settled frequency),
    freq_hz (settled frequency: the operating-point run of the same band and vtune), spacing_hz
    (to the next band, or the one below for band 31), f_end_hz (last reading of the run) and stress_v.

    Raises RuntimeError when ngspice fails, MeasureError when the run never settles."""
    final = simulate_point(band, vtune, header, netlist, workdir)
    other = simulate_point(band + 1 if band < NBANDS - 1 else band - 1, vtune, header, netlist, workdir)
    spacing = abs(other["freq_hz"] - final["freq_hz"])
    if spacing <= 0:
        raise MeasureError(f"powerup: band spacing {spacing} Hz")
    deck, data, nodes, log, devices, pairs = write_deck(band, vtune, header, netlist, workdir, "powerup")
    _run(deck, log, (data,), UP_TIMEOUT_S)
    t, vp, vn, _, _, iib = read_data(data)
    t_up, f_end = settle_time(t, vp - vn, final["freq_hz"], spacing / 8)
    stress, dev, pair = device_stress(devices, read_stress_log(log.read_text(), pairs))
    return {"t_up_s": t_up, "freq_hz": final["freq_hz"], "spacing_hz": spacing, "f_end_hz": f_end,
            "ib_end_a": float(np.mean(iib[t >= t[-1] - 20e-9])),
            "stress_v": stress, "stress_dev": f"{dev} {pair}", "band": band, "vtune": vtune}


def point_freqs(points):
    """{(band, vtune): frequency} of a list of points; a point given twice or a frequency that is not
    finite and positive raises MeasureError."""
    f = {}
    for p in points:
        key = (int(p["band"]), round(float(p["vtune"]), 6))
        if key in f:
            raise MeasureError(f"point {key} given twice")
        if not np.isfinite(p["freq_hz"]) or p["freq_hz"] <= 0:
            raise MeasureError(f"point {key}: frequency {p['freq_hz']!r}")
        f[key] = float(p["freq_hz"])
    return f


def summarise(points):
    """Figures of the bench from a list of points (dicts with band, vtune, freq_hz, ...).

    Every band 0..31 must have vtune 0.4, 0.85 and 1.3 V (KVCO_VTUNES); anything missing raises MeasureError."""
    f = point_freqs(points)
    lo_v, hi_v = (round(v, 6) for v in VTUNES)
    missing = [(b, v) for b in range(NBANDS) for v in (lo_v, hi_v) if (b, v) not in f]
    if missing:
        raise MeasureError(f"missing points: {missing[:6]}{' ...' if len(missing) > 6 else ''}")
    f_lo = np.array([min(f[(b, lo_v)], f[(b, hi_v)]) for b in range(NBANDS)])
    f_hi = np.array([max(f[(b, lo_v)], f[(b, hi_v)]) for b in range(NBANDS)])
    centre = 0.5 * (f_lo + f_hi)
    worst, _ = band_overlap(list(f_lo), list(f_hi))
    gaps = np.diff(centre)
    figures = {"fmin_ghz": float(f_lo.min()) / 1e9, "fmax_ghz": float(f_hi.max()) / 1e9,
               "overlap_pct": float(worst)}
    for b in range(NBANDS):
        kvco = (f[(b, hi_v)] - f[(b, lo_v)]) / (hi_v - lo_v)
        # a band's spacing: mean of its gaps to the neighbours (one gap at the ends)
        near = [gaps[i] for i in (b - 1, b) if 0 <= i < NBANDS - 1]
        spacing = float(np.mean(near))
        figures[f"kvco_mhz_per_v_b{b:02d}"] = kvco / 1e6
        # a plan whose centres do not rise here has no usable spacing: 0 reads as a miss
        figures[f"tune_over_spacing_b{b:02d}"] = (f_hi[b] - f_lo[b]) / spacing if spacing > 0 else 0.0
    figures.update(kvco_figures(f))
    figures["swing_min_v"] = min(float(p["swing_v"]) for p in points)
    figures["swing_side_min_v"] = min(float(p["swing_se_v"]) for p in points)
    figures["swing_side_max_v"] = max(float(p["swing_se_max_v"]) for p in points)
    figures["idd_max_ma"] = max(float(p["idd_a"]) for p in points) * 1e3
    figures["settle_max_mhz"] = max(float(p["settle_hz"]) for p in points) / 1e6
    figures["vib_min_v"] = min(float(p["vib_v"]) for p in points)
    figures.update(ib_figures(points))
    worst = worst_stress(points)
    figures["stress_v"] = float(worst["stress_v"])
    figures["stress_band"] = float(worst["band"])
    figures["stress_vtune_v"] = float(worst["vtune"])
    return figures


def kvco_figures(f):
    """Kvco on each half of the window from {(band, vtune): Hz} with every band at KVCO_VTUNES.

    Per band: kvco_least_mhz_per_v_bNN and kvco_most_mhz_per_v_bNN, the chords over 0.4..0.85 and
    0.85..1.3 V of smaller and larger magnitude, signed. Over the bands: kvco_ratio, the largest
    most / least when every chord of every band is negative, else KVCO_SIGN_BROKEN (a zero or positive
    chord: the loop's sign flips inside the window), with kvco_ratio_band; kvco_max_mhz_per_v, the largest
    signed chord (every chord negative when it is below 0); kvco_abs_min_mhz_per_v, kvco_abs_max_mhz_per_v
    and kvco_spread (their ratio, bands and halves together). A missing point raises MeasureError."""
    vs = [round(v, 6) for v in KVCO_VTUNES]
    missing = [(b, v) for b in range(NBANDS) for v in vs if (b, v) not in f]
    if missing:
        raise MeasureError(f"kvco: missing points: {missing[:6]}{' ...' if len(missing) > 6 else ''}")
    out, worst, worst_band, chords = {}, -1.0, -1, []
    for b in range(NBANDS):
        k = [(f[(b, vs[i + 1])] - f[(b, vs[i])]) / (vs[i + 1] - vs[i]) / 1e6 for i in range(len(vs) - 1)]
        if not all(np.isfinite(k)):
            raise MeasureError(f"kvco: band {b} chords {k!r}")
        least, most = min(k, key=abs), max(k, key=abs)
        out[f"kvco_least_mhz_per_v_b{b:02d}"] = least
        out[f"kvco_most_mhz_per_v_b{b:02d}"] = most
        ratio = abs(most) / abs(least) if max(k) < 0 else KVCO_SIGN_BROKEN
        if ratio > worst:
            worst, worst_band = ratio, b
        chords += k
    mags = [abs(k) for k in chords]
    out["kvco_ratio"] = worst
    out["kvco_ratio_band"] = float(worst_band)
    out["kvco_max_mhz_per_v"] = max(chords)
    out["kvco_min_mhz_per_v"] = min(chords)
    out["kvco_abs_min_mhz_per_v"] = min(mags)
    out["kvco_abs_max_mhz_per_v"] = max(mags)
    out["kvco_spread"] = max(mags) / min(mags) if min(mags) > 0 else KVCO_SIGN_BROKEN
    return out


def ib_figures(points):
    """ib_vco_min_ua and ib_vco_max_ua: the smallest and largest tail reference (uA) that the bias block
    sank over the points; a missing, non-finite or non-positive current raises MeasureError (a bias
    block that never started, or an ammeter the wrong way round)."""
    if not points:
        raise MeasureError("ib: no points")
    vals = []
    for p in points:
        v = p.get("ib_a")
        if v is None or not np.isfinite(float(v)) or float(v) <= 0:
            raise MeasureError(f"ib {v!r} at band {p.get('band')} vtune {p.get('vtune')}")
        vals.append(float(v) * 1e6)
    return {"ib_vco_min_ua": min(vals), "ib_vco_max_ua": max(vals)}


def worst_stress(points):
    """The point with the largest stress_v; a missing, non-finite or non-positive figure raises MeasureError."""
    if not points:
        raise MeasureError("stress: no points")
    for p in points:
        v = p.get("stress_v")
        if v is None or not np.isfinite(float(v)) or float(v) <= 0:
            raise MeasureError(f"stress {v!r} at band {p.get('band')} vtune {p.get('vtune')}")
    return max(points, key=lambda p: float(p["stress_v"]))


MSB_BANDS = (15, 16)   # the step where bit 4 turns on and bits 3..0 turn off


def summarise_msb(points):
    """Figures of the --msb run: msb_overlap_pct of bands 15 and 16, and their frequencies (GHz).

    Both bands at both vtunes must be there, once each; anything else raises MeasureError."""
    f = point_freqs(points)
    lo_v, hi_v = (round(v, 6) for v in VTUNES)
    want = [(b, v) for b in MSB_BANDS for v in (lo_v, hi_v)]
    if sorted(f) != sorted(want):
        raise MeasureError(f"points {sorted(f)}, expected {want}")
    f_lo = [min(f[(b, lo_v)], f[(b, hi_v)]) for b in MSB_BANDS]
    f_hi = [max(f[(b, lo_v)], f[(b, hi_v)]) for b in MSB_BANDS]
    worst, _ = band_overlap(f_lo, f_hi)
    figures = {"msb_overlap_pct": float(worst)}
    for b, lo, hi in zip(MSB_BANDS, f_lo, f_hi):
        figures[f"fmin_ghz_b{b:02d}"] = lo / 1e9
        figures[f"fmax_ghz_b{b:02d}"] = hi / 1e9
    if all("swing_se_v" in p for p in points):
        figures["swing_side_min_v"] = min(float(p["swing_se_v"]) for p in points)
        figures["swing_side_max_v"] = max(float(p["swing_se_max_v"]) for p in points)
    if all("ib_a" in p for p in points):
        figures.update(ib_figures(points))
    return figures


def run_points(pool, todo, header, netlist, workdir, failures):
    """simulate_point for each (band, vtune) of todo, in the pool; returns the points that ran and
    appends a line to failures for each one that failed."""
    points = []
    futures = {pool.submit(simulate_point, b, v, header, netlist, workdir): (b, v) for b, v in todo}
    for fut in concurrent.futures.as_completed(futures):
        try:
            points.append(fut.result())
        except (RuntimeError, MeasureError, OSError) as exc:
            failures.append(f"band {futures[fut][0]} vtune {futures[fut][1]}: {exc}")
    return points


def main_msb(header, netlist, workdir, jobs):
    """The --msb run: bands 15 and 16 at both vtunes."""
    todo = [(b, v) for b in MSB_BANDS for v in VTUNES]
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        points = run_points(pool, todo, header, netlist, workdir, failures)
    for msg in sorted(failures):
        print(f"vco: FAILED {msg}", file=sys.stderr)
    if failures:
        return 1
    try:
        figures = summarise_msb(points)
    except MeasureError as exc:
        print(f"vco: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def write_csv(points, path):
    """vco_bands.csv: band, vtune, freq_hz, swing_v (read by tools/plot_tuning.py)."""
    rows = sorted(points, key=lambda p: (p["band"], p["vtune"]))
    with open(path, "w") as fh:
        fh.write("band,vtune,freq_hz,swing_v\n")
        for p in rows:
            fh.write(f"{p['band']},{p['vtune']:.3f},{p['freq_hz']:.6e},{p['swing_v']:.4f}\n")


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        print(f"vco: environment incomplete ({exc})", file=sys.stderr)
        return 2
    jobs = int(os.environ.get("VCO_JOBS", "2"))
    if sys.argv[1:] == ["--msb"]:
        return main_msb(header, netlist, workdir, jobs)
    if sys.argv[1:]:
        print(f"vco: unknown arguments {sys.argv[1:]} (only --msb)", file=sys.stderr)
        return 2
    todo = [(b, v) for b in range(NBANDS) for v in KVCO_VTUNES]
    failures, up = [], None
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        up_future = pool.submit(simulate_powerup, UP_BAND, UP_VTUNE, header, netlist, workdir / "powerup")
        points = run_points(pool, todo, header, netlist, workdir, failures)
        try:
            up = up_future.result()
        except (RuntimeError, MeasureError, OSError) as exc:
            failures.append(f"power-up run: {exc}")
    for msg in sorted(failures):
        print(f"vco: FAILED {msg}", file=sys.stderr)
    if failures:
        return 1
    write_csv(points, workdir / "vco_bands.csv")
    try:
        figures = summarise(points)
        stress_dev = worst_stress(points)["stress_dev"]
    except MeasureError as exc:
        print(f"vco: {exc}", file=sys.stderr)
        return 1
    figures["power_max_mw"] = figures["idd_max_ma"] * vdd
    figures["powerup_us"] = up["t_up_s"] * 1e6
    figures["powerup_stress_v"] = up["stress_v"]
    figures["powerup_spacing_mhz"] = up["spacing_hz"] / 1e6
    figures["powerup_ib_vco_ua"] = up["ib_end_a"] * 1e6
    if up["stress_v"] > figures["stress_v"]:
        figures["stress_v"], stress_dev = up["stress_v"], f"{up['stress_dev']} (power-up run)"
        figures["stress_band"], figures["stress_vtune_v"] = float(UP_BAND), UP_VTUNE
    print(f"# stress_v: worst device {stress_dev}")
    print(f"# tail reference from the bias block (ip/bias.sp ib_vco): {figures['ib_vco_min_ua']:.2f} .. "
          f"{figures['ib_vco_max_ua']:.2f} uA over the points, {figures['powerup_ib_vco_ua']:.2f} uA at the power-up "
          f"run's end; the tail mirrors 40.9 x it (about {figures['ib_vco_min_ua'] * 40.9e-3:.2f} .. "
          f"{figures['ib_vco_max_ua'] * 40.9e-3:.2f} mA by the mirror's ratio, not measured)")
    print(f"# kvco: chords over vtune {KVCO_VTUNES[0]:g}..{KVCO_MID:g} and {KVCO_MID:g}..{KVCO_VTUNES[-1]:g} V, "
          f"{figures['kvco_min_mhz_per_v']:.2f} .. {figures['kvco_max_mhz_per_v']:.2f} MHz/V over the bands "
          f"(magnitude {figures['kvco_abs_min_mhz_per_v']:.2f} .. {figures['kvco_abs_max_mhz_per_v']:.2f}); "
          f"worst ratio {figures['kvco_ratio']:.3f} in band {int(figures['kvco_ratio_band'])}"
          + (" (a chord is not negative: the loop's sign is lost)" if figures['kvco_ratio'] >= KVCO_SIGN_BROKEN else ""))
    print(f"# swing a side over the bands run: {figures['swing_side_min_v']:.3f} .. {figures['swing_side_max_v']:.3f} V")
    print(f"# powerup: band {UP_BAND}, vtune {UP_VTUNE} V, fast high until {T_FAST * 1e6:g} us, "
          f"settled {up['freq_hz'] / 1e9:.6f} GHz, last reading {up['f_end_hz'] / 1e9:.6f} GHz")
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"vco: figure {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
