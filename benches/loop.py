#!/usr/bin/env python3
"""loop: the closed loop at one corner -- fit, whole-IP transistor run, settling run.

Feeds rows lock_tt and lock (lock_err_ps), lock_count (count_err), lock_sign (correction_ok) and
power (power_mw). Run by signoff once per corner with SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set; every deck it writes lives in SIGNOFF_DIR and includes the
corner's header, the cells' netlist (or a copy of it with the behavioural blocks swapped in), the
coil (ip/coil.sp), the kit's standard cells and the top level (ip/hushlane.sp). No result is
shared with another bench or another corner; nothing is cached on disk.

  settled points
              Every oscillator on transistors that the bench starts (the fit's points, the transistor
              run, the model's oscillator runs) starts settled: the tail's amplitude loop leaves the
              tail at its full current in the operating point (a still tank), and with `fast` low its
              filter takes microseconds to bring it down. Each takes its quiet nets (the tail's gate
              among them) from the oscillator bench's settle run at this corner, its band and vtune
              (benches/vco.py settle_point, through benches/settled.py), preset by `.ic` on its path
              xip.xvco; one settle run a (band, vtune), kept in memory for this run only.
  a. fit      The oscillator on transistors at this corner (benches/vco.py, simulate_point) for the
              bands around the target f = (24 + F / 2^24) x 100 MHz, F = 0x800005: the band whose
              f(vtune) crosses the target closest to the window's centre (0.85 V) is chosen, and
              f(vtune) is fitted by a quadratic through three points -> lock vtune and Kvco (signed).
  b. transistor run
              The whole IP, every analog block on transistors, the MASH through d_cosim, from the
              fitted lock point: band tied, vtune preset on every node of the filter by .ic, MASH
              from reset. A first run finds the feedback edges with the pump held idle: there the
              reference input follows fb itself, so each fb edge meets a reference edge in step (a
              reference held low would leave dn latched from the first fb edge and move vtune before
              the start). The second run is the same circuit, its reference again following fb, until
              1 ns before the first feedback edge after the oscillator has settled; from there a
              100 MHz source (50 ohm, 100 ps edges) drives it, its first edge 400 ps before that
              feedback edge: feedback starts 400 ps late, from the same operating point as the
              finding run (detector state included) and the pump at rest. It lasts 10
              reference cycles, fixed (the floor; 40 would take about 92 minutes a corner). Figures:
              count_err, correction_ok, power_mw; a CSV of phase error per reference cycle
              (loop_transistor.csv). The quadrature divider's four outputs are logged too (design
              review R55: the feedback runs through the prescaler, so a dead divider leaves the loop
              locked): from the start edge to the end, each phase's full-swing rising edges against
              half the oscillator's, and their order I, Q, Ib, Qb at 90 +- 45 degrees apart
              (measure.quad_phases); a dead, wrong-rate or misordered phase counts in count_err.
  c. settling run
              >= 300 reference cycles. On transistors it would take about 12 hours a corner, so the oscillator (benches/behavioural/vco_dig.sp, the table
              of step a) and the feedback dividers (presc_dig.sp, counters.sp, retime.sp, with the
              prescaler's and the retiming's delays from step b's finding run) are behavioural,
              joined by digital tank nodes (the tank nets' wire capacitors are dropped from the run's
              copy of the top level), the quadrature divider rests (qdiv_idle.sp), the monitor and
              the window comparator are their stand-ins, and bias, pfd, cp, lf and the MASH stay as
              they are. The transistor run goes on at the same time (two ngspice). Figure lock_err_ps
              = |mean phase error| over the last 16 reference cycles; loop_settle.csv, and
              loop_runs.txt naming both runs (for tools/plots.py).
  d. figures  `name = number`: lock_err_ps, count_err, correction_ok, power_mw, the phases' figures
              (phase_count_err, phase_order_err, phase_edges_i/q/ib/qb, phase_edges_expected,
              phase_skew_deg where two phases rose in turn), and fit_band,
              fit_vtune_v, fit_kvco_mhz_per_v, start_err_ps, dvtune_mv; with a `run:` line naming the run
              that gave each figure.

Exits non-zero when any simulation fails or any figure is missing. HUSHLANE_NGSPICE=N (2 or more)
caps the ngspice processes it runs at once on a shared machine: the model's parameters and the
settling run then follow one another beside the transistor run (unset: up to four at once).
"""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import settled as settled_mod  # noqa: E402
from measure import MeasureError  # noqa: E402
sys.path.insert(0, str(ROOT))                     # the model package (model/) before benches/model.py
import model.loop as model_loop  # noqa: E402


from model_loader import model_bench as _model_bench  # noqa: E402  (benches/model.py's measurements)

# ---- the loop's operating point (specification and block-interface page)
FREF = 100e6                      # Hz
TREF = 1.0 / FREF
INT_WORD = 24
FRAC_WORD = 0x800005              # near one half, as the jitter row asks
F_TARGET = (INT_WORD + FRAC_WORD / 2 ** 24) * FREF
START_LATE = 400e-12              # s: feedback starts this late
V_CENTRE = 0.85                   # V: the pump's window 0.4..1.3 V, centre
V_WINDOW = (0.4, 1.3)
FIT_V = (0.6, 0.85, 1.1)          # V: the three fitted points of the chosen band
NBANDS = 32
BAND_PLAN = (2.33e9, 2.68e9)      # Hz at tt (architecture, budgets): the first guess of a band only
RESET_RELEASE = 1.1e-9            # s: the modulator's reset rises (Vrst)
LOCK_DIVISIONS = 256              # divisions of the settling run's locked frequency error (MASH: < 4 cycles in 256 x 24.5, 640 ppm)
PREROLL = 25                      # modulator clocks before the first division (pipeline 6 + reset 3, with margin)
PREROLL_T0 = 1.2e-9               # s: first pre-roll edge, 100 ps after reset is released at 1.1 ns
PREROLL_PERIOD = 100e-12          # s: the train ends at 3.7 ns, before the oscillator's first division
PREROLL_END = PREROLL_T0 + PREROLL * PREROLL_PERIOD + 1e-9   # s: divisions that start before this may
                                  # have taken P, S while the pre-roll moved them: not judged
ICP_CODE = (1, 0)                 # icp1 icp0: code 2, 300 uA
TRIM_MID = 32                     # every delay and duty code at mid-code

# ---- run lengths and steps
HELD_STOP = 28e-9                 # s: the finding run (pump idle) that finds the feedback edges
SETTLE_T = 16e-9                  # s: the oscillator and the prescaler's AC-coupled converter count as settled
                                  # after this (vco bench: within 10 ns; pck's delay within 3 ps of its final
                                  # value by 16 ns, divider bench's start-up deck)
TR_CYCLES = 10                    # reference cycles of the transistor run in the sign-off: the floor of 10,
                                  # fixed by count. The whole IP runs at about 140 s of wall time a reference
                                  # cycle at tt, so about 40 cycles (make loop-long: HUSHLANE_TR_CYCLES=40)
                                  # take about 95 minutes a corner and stay outside CI
TR_TMAX = 5e-12                   # s: 80 steps a cycle at 2.45 GHz. Trapezoidal frequency error (w h)^2/12
                                  # = 5e-4 (1.2 MHz low; 0.9 MHz below the fit, made at 2.5 ps: about 4 ps
                                  # of drift a reference cycle); 2.5 ps steps would not fit the time
SETTLE_CYCLES = 320               # reference cycles of the settling run (>= 300)
SETTLE_TMAX = 25e-12              # s: behavioural oscillator, event-timed edges
SETTLE_ON_TRANSISTORS = False     # the settling run on transistors would take about 12 hours a corner at
                                  # the speed above (320 cycles x 138 s), far past 30 minutes, so the
                                  # oscillator and dividers are behavioural, fitted at the corner
TIMEOUT_S = 80 * 60               # s: any one ngspice run; the bench's own limit in the configuration
                                  # (minutes) governs, this only stops a run that hangs
FIT_TIMEOUT_S = 20 * 60           # s: one fit point that hangs (about 4 minutes on a loaded machine)
FIT_WORKERS = 2                   # oscillator points simulated at once (two ngspice at most)
NGSPICE_ENV = "HUSHLANE_NGSPICE"  # when set (2 or more), the most ngspice processes the bench runs at once (a shared
                                  # machine); unset, its own plan: up to four beside the transistor run's end
# the settling run's stand-ins: block -> file under benches/behavioural (digital tank nodes, idle qdiv)
STANDIN_SETTLE = {"vco": "vco_dig", "presc": "presc_dig", "counters": "counters", "retime": "retime",
                  "qdiv": "qdiv_idle", "mon": "mon", "vwin": "vwin"}
TANK_WIRES = ("Cw_outp", "Cw_outn")  # dropped from the settling run's copy of the top level (digital tank)

STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# the quadrature divider's start state, as the divider's own benches give it, for speed: the run starts
# from a kicked tank near lock, and the latches from a start state divide from the first cycle. This
# run does not stand in for the divider's own start from the IP's power-up with nothing preset, which
# the bench qstart shows (row qdiv_start)
QDIV_START = "v(xip.xqdiv.sp)=1.6 v(xip.xqdiv.sn)=1.2"
COIL = ROOT / "ip" / "coil.sp"
TOP = ROOT / "ip" / "hushlane.sp"
BEHAVIOURAL = ROOT / "benches" / "behavioural"
COSIM = ROOT / "build" / "cosim" / "mash_cosim.so"

# vectors logged by the runs (wrdata with one shared time column, wr_singlescale)
LOG_NAMES = ["ref", "fb", "div", "pck", "vosc", "vtune", "p2", "p1", "p0", "s1", "s0", "idd", "mck",
             "i", "q", "ib", "qb"]
LOG_VECS = ["v(ref)", "v(fb)", "v(xip.div)", "v(pck)", "vosc", "v(xip.vtune)",
            "v(xip.p2)", "v(xip.p1)", "v(xip.p0)", "v(xip.s1)", "v(xip.s0)", "idd", "v(mck)",
            "v(pi)", "v(pq)", "v(pib)", "v(pqb)"]
# the quadrature divider's four outputs (ip_nets: i -> pi, q -> pq, ib -> pib, qb -> pqb), in the
# order in which they rise; logged on the transistor runs only (the settling run's divider is idle).
# Each phase's rising edge is the mid crossing of a swing from below 20 % to above 80 % of vdd (the
# serializer's CMOS inputs take nothing less); a divided period holds two oscillator periods.
PHASES = ("i", "q", "ib", "qb")
PHASE_SWING = (0.2, 0.8)                # x vdd
PHASE_TOL_DEG = 45.0                    # an edge further than this from its 90 degree place sits
                                        # nearer a neighbour's place than its own: out of order
TANK_ONLY = ("vosc",) + PHASES          # not logged with a digital tank (settling run)


def log_names(top):
    """The vectors a run logs: all of LOG_NAMES on the transistor top level, without the tank's and
    the quadrature divider's on the settling run's copy (digital tank, idle divider)."""
    return [n for n in LOG_NAMES if not (n in TANK_ONLY and top != TOP)]


class BenchError(Exception):
    """A simulation that failed or a figure that could not be made."""


def note(msg):
    """A line of the run log that is not a figure."""
    print(f"# {msg}", flush=True)


# ============================================================================ netlists

from netlist import ENDS_RE, SUBCKT_RE, join_continuations, subckts  # noqa: E402,F401


def drop_subckts(text, names):
    """text without the .subckt blocks of the given names."""
    keep, skipping = [], False
    for line in text.splitlines():
        m = SUBCKT_RE.match(line)
        if m and m.group(1).lower() in names:
            skipping = True
        if not skipping:
            keep.append(line)
        if skipping and ENDS_RE.match(line):
            skipping = False
    return "\n".join(keep) + "\n"


def cells_file(netlist, standins, out_path):
    """The cells' netlist with the named blocks replaced by their behavioural stand-ins
    (standins: names, each from benches/behavioural/NAME.sp, or a dict of name -> file stem)."""
    if not isinstance(standins, dict):
        standins = {name: name for name in standins}
    text = pathlib.Path(netlist).read_text()
    have = set(subckts(text))
    lines = [f"* cells of the loop bench: {netlist}",
             f"* behavioural stand-ins (bench-only): {', '.join(standins.values()) if standins else 'none'}"]
    body = drop_subckts(text, set(standins))
    for name, stem in standins.items():
        src = BEHAVIOURAL / f"{stem}.sp"
        if not src.exists():
            raise BenchError(f"stand-in {src} is missing")
        body += f"\n* ---- stand-in {src.relative_to(ROOT)}\n" + src.read_text()
    missing = [c for c in ("bias", "pfd", "cp", "lf", "vwin", "vco", "qdiv", "presc", "counters", "retime", "mon")
               if c not in have and c not in standins]
    if missing:
        raise BenchError(f"{netlist} lacks the cells {missing}")
    pathlib.Path(out_path).write_text("\n".join(lines) + "\n" + body)
    return out_path


def lf_nodes(cells_text):
    """Every node of the filter's subckt other than vss: each holds vtune at lock (no DC current)."""
    ports, body = subckts(cells_text)["lf"]
    vss = ports[2] if len(ports) == 3 else "vss"
    nodes = []
    for line in body:
        words = line.split("$")[0].split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind in "rc":
            cand = words[1:3]
        elif kind == "x":
            cand = [w for w in words[1:] if "=" not in w][:-1]
        else:
            raise BenchError(f"lf: unexpected device line {line!r}")
        nodes += [w for w in cand if w.lower() != vss.lower() and w not in nodes]
    inner = []
    for n in nodes:
        if n in ports:
            inner.append(f"xip.{['vctrl', 'vtune', 'vss'][ports.index(n)]}")
        else:
            inner.append(f"xip.xlf.{n}")
    return sorted(set(inner))


# ============================================================================ decks

def vco_in_ip():
    """The oscillator's path in the decks that hold the IP as Xip: xip.<its instance in ip/hushlane.sp>."""
    return settled_mod.vco_path(TOP.read_text(), "hushlane", "xip")


def settle_top(out_path):
    """A copy of the top level without the tank nets' wire capacitors, for digital tank stand-ins."""
    lines = TOP.read_text().splitlines()
    keep = [ln for ln in lines if ln.split()[:1] not in ([w] for w in TANK_WIRES)]
    if len(lines) - len(keep) != len(TANK_WIRES):
        raise BenchError(f"{TOP}: expected the wire capacitors {TANK_WIRES} once each")
    pathlib.Path(out_path).write_text(f"* {TOP.name} for the settling run: {', '.join(TANK_WIRES)} dropped "
                                      "(digital tank nodes of the behavioural oscillator)\n" + "\n".join(keep) + "\n")
    return out_path


def bits(value, width, one="hi", zero="lo"):
    """Tie nets, most significant bit first."""
    return " ".join(one if (value >> k) & 1 else zero for k in range(width - 1, -1, -1))


def ref_pwl(vdd, edges_50, t_stop, width=4.9e-9):
    """PWL points of the reference: a rising edge whose 50 % point is at each time in edges_50,
    100 ps edges, high for `width` (or until 0.2 ns before the next rising edge)."""
    tr = 100e-12
    pts = [(0.0, 0.0)]
    for k, t50 in enumerate(edges_50):
        t0 = t50 - tr / 2
        nxt = edges_50[k + 1] - tr / 2 if k + 1 < len(edges_50) else t_stop
        hi_end = min(t0 + tr + width, nxt - 0.2e-9 - tr)
        if t0 <= pts[-1][0] or hi_end <= t0 + tr:
            raise BenchError(f"reference edges too close at {t50:.4g} s")
        pts += [(t0, 0.0), (t0 + tr, vdd), (hi_end, vdd), (hi_end + tr, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def ip_nets(band, ref="ref", mash=("mp2", "mp1", "mp0", "ms1", "ms0")):
    """{port of ip/hushlane.sp: the deck's net}: en high, hold and fast low, band tied, icp code 2,
    trims at mid-code, monitor idle; the modulator's word on `mash` (nets or tie nets)."""
    nets = {"vdd": "vdd", "vss": "vss", "en": "hi", "ref": ref, "hold": "lo", "fast": "lo",
            "sel2": "lo", "sel1": "lo", "sel0": "lo", "chop": "lo", "rot": "lo", "mclk": "lo",
            "mash_clk": "mclk", "fb": "fb", "pck": "pck", "lo": "vlo", "hi": "vhi", "dec": "dec",
            "i": "pi", "ib": "pib", "q": "pq", "qb": "pqb", "cg1": "cg1", "cg0": "cg0"}
    codes = [("band", band, 5), ("icp", ICP_CODE[0] * 2 + ICP_CODE[1], 2)]
    codes += [(f"{trim}_{ph}", TRIM_MID, 6) for trim in ("dly", "dty") for ph in ("i", "ib", "q", "qb")]
    for name, value, width in codes:
        for k, net in zip(range(width - 1, -1, -1), bits(value, width).split()):
            nets[f"{name}{k}"] = net
    for port, net in zip(("mash_p2", "mash_p1", "mash_p0", "mash_s1", "mash_s0"), mash):
        nets[port] = net
    return nets


def ip_line(nets, ports, cell):
    """The instance line Xip of `cell` with the nets of `ports`, in the order of the ports."""
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BenchError(f"{cell}: the loop bench has no net for the ports {missing}")
    words = [nets[p] for p in ports]
    lines = ["Xip " + " ".join(words[:16])]
    lines += ["+ " + " ".join(words[k:k + 16]) for k in range(16, len(words), 16)]
    return "\n".join(lines) + f" {cell}"


def preroll_pwl(vdd):
    """PWL points of the pre-roll train: PREROLL pulses of half a period, 20 ps edges."""
    pts = [(0.0, 0.0)]
    for k in range(PREROLL):
        t0 = PREROLL_T0 + k * PREROLL_PERIOD
        pts += [(t0, 0.0), (t0 + 20e-12, vdd), (t0 + PREROLL_PERIOD / 2, vdd), (t0 + PREROLL_PERIOD / 2 + 20e-12, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def deck_text(*, title, header, cells, vdd, band, vlock, ic_nodes, ref_edges, tstop, tmax,
              data, beh=None, top=TOP, follow_until=None, osc_ic=""):
    """One loop deck: the IP (ip/hushlane.sp) with the MASH in d_cosim and the static codes tied.
    osc_ic: the `.ic` lines of the oscillator's settled quiet nets on its path in the IP (xip.xvco), from
    the oscillator bench's settle run at this band and vtune (benches/settled.py); empty for a
    behavioural oscillator, which has none."""
    # a digital tank and an idle divider (settling run) have no oscillator voltage or phases to log
    names = log_names(top)
    vecs = [v for n, v in zip(LOG_NAMES, LOG_VECS) if n in names]
    fbits = bits(FRAC_WORD, 24, "one", "zero")
    ibits = bits(INT_WORD, 5, "one", "zero")
    beh = beh or {}
    params = "\n".join(f".param {k}={v:.9g}" for k, v in beh.items())
    # The finding run and the main run are one deck up to the hand-over: the same sources in the same
    # places, so the operating point (which the dividers' latches leave not unique) and every step
    # before the hand-over come out alike. In the finding run the reference source stays at 0 and
    # the reference follows fb to the end (the pump idles).
    if ref_edges:                           # the main run: fb followed until follow_until, then 100 MHz
        pwl = ref_pwl(vdd, ref_edges, tstop)
    else:                                   # the finding run
        pwl, follow_until = f"0 0 {tstop:.6e} 0", tstop + 1e-9
    vref = (f"Vpwl pwl 0 PWL({pwl})\n"
            f"Bref refs 0 V = v(fb) * u({follow_until:.6e} - time) + v(pwl) * u(time - {follow_until:.6e})")
    ics = " ".join(f"v({n})={vlock:.4f}" for n in ic_nodes)
    # The transistor monitor's averages seeded at mid-rail for the operating point: with the phases
    # static there its XOR outputs leave them nearly undetermined (a singular matrix at xmon.a1 before
    # gmin stepping at tt; an out-of-range resistor expression under signoff's reading in the qtrim
    # bench, which the same seeds cured). A nodeset seeds only; the settling run's monitor is a stand-in.
    mon_seed = "" if beh else ".nodeset " + " ".join(f"v(xip.xmon.{n})={vdd / 2:.3f}" for n in ("a1", "a2", "b1", "b2"))
    return f"""* {title}
* rows lock_tt, lock, lock_count, lock_sign, power; written by benches/loop.py
.include {header}
.include {STDCELLS}
.include {cells}
.include {COIL}
.include {top}
{params}
.options method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
* tie cell: static codes tied as the IP's register bits would be
Xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1
* reference through 50 ohm, 100 ps edges
{vref}
Rref refs ref 50
* the IP: en high, hold and fast low, band {band}, icp code 2, trims at mid-code, monitor idle
{ip_line(ip_nets(band), subckts(TOP.read_text())["hushlane"][0], "hushlane")}
* the MASH 1-1-1 (rtl/mash.sv, through the search's P/S mux, search low) in d_cosim, clocked by the
* IP's buffered divided clock, from reset;
* its outputs leave the logic through a 1 kohm output resistance, with 100 ps edges
Vrst rsta 0 PWL(0 0 1n 0 {RESET_RELEASE:.4g} {vdd})
* pre-roll: {PREROLL} clocks of a bench pulse train after reset, before the first division, fill the
* modulator's pipeline so that its mean ratio is I + F/2^24 from the first division on; the
* modulator's clock is the XOR of that train and the IP's divided clock (logged as mck), so that a
* divided clock that rests high at the start swallows no pulse of the train
Vpre pre 0 PWL({preroll_pwl(vdd)})
Bmck mck 0 V = abs(v(mclk) - v(pre))
Abr [rsta mck] [rstd clkd] m_adc
Aone one m_one
Azero zero m_zero
Amash [zero rstd clkd {ibits} {fbits}] [p2d p1d p0d s1d s0d] m_mash
Aout [p2d p1d p0d s1d s0d] [mp2a mp1a mp0a ms1a ms0a] m_dac
Rp2 mp2a mp2 1k
Rp1 mp1a mp1 1k
Rp0 mp0a mp0 1k
Rs1 ms1a ms1 1k
Rs0 ms0a ms0 1k
.model m_adc adc_bridge(in_low={vdd / 2 - 0.01:.4f} in_high={vdd / 2 + 0.01:.4f} rise_delay=10e-12 fall_delay=10e-12)
.model m_one d_pullup(load=1e-15)
.model m_zero d_pulldown(load=1e-15)
.model m_mash d_cosim(simulation="{COSIM}" delay=100e-12)
.model m_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4f} input_load=1e-15 t_rise=100e-12 t_fall=100e-12)
* preset: vtune on every filter node; a small kick starts the tank and a start state the quadrature
* divider's latches, for speed (their own start from power-up: the qstart bench);
* pck held low through the operating point: the TSPC counters float with pck high at DC
.ic {ics} v(xip.lp)=0.1 v(xip.ln)=-0.1 v(pck)=0 {QDIV_START}
{osc_ic_block(osc_ic)}
{mon_seed}
.control
set num_threads=1
set numdgt=12
set wr_singlescale
tran {tmax:.3g} {tstop:.6g} 0 {tmax:.3g}
{"let vosc = v(xip.outp) - v(xip.outn)" if "vosc" in names else "* tank nodes digital: no vosc"}
let idd = -i(vdd)
wrdata {data} {' '.join(vecs)}
quit
.endc
.end
"""


def osc_ic_block(osc_ic):
    """The oscillator's settled quiet nets with the reason for them, or a line saying there are none."""
    if not osc_ic:
        return "* behavioural oscillator: no quiet nets to preset"
    return ("* the oscillator's quiet nets (its tail's gate and filter, the amplitude loop's nodes) at the\n"
            "* oscillator bench's settle run of this band and vtune (fast high, 90 ns): with fast low the\n"
            "* tail's gate would take microseconds to come down from the full current of the still tank\n"
            + osc_ic.rstrip("\n"))


STEP_TOO_SMALL = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


def landed_at_stop(text, tstop):
    """True when ngspice's only trouble was a time step too small at the stop time itself (seen at
    ss and ff on a kit latch's floating node in the idle monitor: every point up to tstop is written
    and the run lacks nothing). Anywhere before tstop it is a failed run."""
    hits = STEP_TOO_SMALL.findall(text)
    return bool(hits) and tstop is not None and all(float(h) >= tstop - 1e-12 for h in hits)


def run_ngspice(deck, log, timeout=TIMEOUT_S, tstop=None):
    """Runs one deck; returns its wall time. Raises BenchError when ngspice fails.

    The operating point is part of the run: where gmin stepping and source stepping have both failed,
    ngspice falls back to a pseudo-transient operating point that did not end in 30 minutes on the
    whole IP at ss and ff. The run stops there and fails, with that reason, rather than wait.
    """
    start = time.time()
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=str(deck.parent), stdout=out,
                                stderr=subprocess.STDOUT, text=True)
        op_failed = False
        while proc.poll() is None:
            time.sleep(2)
            if time.time() - start > timeout:
                proc.kill()
                proc.wait()
                raise BenchError(f"{deck.name}: ngspice timed out after {timeout} s")
            if "source stepping failed" in pathlib.Path(log).read_text(errors="replace"):
                op_failed = True
                proc.kill()
                proc.wait()
                break
    text = pathlib.Path(log).read_text(errors="replace")
    if op_failed:
        raise BenchError(f"{deck.name}: the DC operating point did not converge (gmin stepping and source "
                         f"stepping failed); see {log}")
    errors = [ln for ln in text.splitlines()
              if re.match(r"\s*(error|fatal)", ln, re.IGNORECASE) or "aborted" in ln.lower()
              or "simulation interrupted" in ln.lower()]
    if errors and landed_at_stop(text, tstop) and all("tran simulation(s) aborted" in e for e in errors):
        note(f"{deck.name}: the time step fell too small at the stop time {tstop:.4g} s itself; every "
             "point up to it was written, so the run is used")
        errors = []
    if proc.returncode != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice failed (exit {proc.returncode}); {errors[:3]}; see {log}")
    return time.time() - start


# ============================================================================ a. fit

FIT_DROP = ("Xpfd", "Xcp", "Xmon")   # not on the tank, its bias or vtune: dropped from the fit's top
FIT_TSTOP = 20e-9                  # s: the tank starts from a kick and settles within 10 ns (vco bench)
FIT_TSAVE = 10e-9                  # s: the last 10 ns are measured


def fit_top(out_path):
    """The top level cut to the oscillator as it sits in the IP (design review R21): the bias block's
    current, the coil, the tank wires, the quadrature divider with its loads, the feedback dividers
    on the tank, and the filter and vwin on vtune; pfd, cp and mon dropped, vctrl a port."""
    ports, body = subckts(TOP.read_text())["hushlane"]
    keep = [ln for ln in body if not (ln.split()[:1] and ln.split()[0] in FIT_DROP)]
    if len(body) - len(keep) != len(FIT_DROP):
        raise BenchError(f"{TOP}: expected the instances {FIT_DROP} once each")

    def nets(line):
        return [w for w in line.split("$")[0].split()[1:] if "=" not in w]
    # wire capacitors of the dropped blocks' own nets, and ports that nothing drives or loads any more
    used = {}
    for ln in keep:
        if ln.split()[:1] and ln.split()[0][0] not in "*.":
            for n in set(nets(ln)):
                used[n] = used.get(n, 0) + 1
    keep = [ln for ln in keep if not (ln.split()[:1] and ln.split()[0].lower().startswith("cw_")
                                      and used.get(nets(ln)[0], 0) == 1)]
    live = set()
    for ln in keep:
        if ln.split()[:1] and ln.split()[0][0] not in "*.":
            live.update(nets(ln))
    fit_ports = [p for p in ports if p in live] + ["vctrl"]
    pathlib.Path(out_path).write_text(
        f"* {TOP.name} cut for the loop bench's fit ({', '.join(FIT_DROP)} and their wires dropped, "
        "vctrl a port); written by benches/loop.py\n"
        f".subckt hushlane_fit {' '.join(fit_ports)}\n" + "\n".join(keep) + "\n.ends hushlane_fit\n")
    return out_path, fit_ports


def fit_deck(band, vtune, header, cells, top_fit, vdd, data, osc_ic):
    """The deck of one fit point (fit_point); osc_ic: the oscillator's settled `.ic` lines on its path
    in the cut top level (xip.xvco)."""
    if not osc_ic:
        raise BenchError(f"fit point band {band}, vtune {vtune:.4f} V: no settled point of the oscillator")
    return f"""* loop fit point: band {band}, vtune {vtune:.4f} V, the oscillator as it sits in the IP
* feeds the loop bench's fit (band, lock vtune, Kvco, the settling run's table); written by benches/loop.py
.include {header}
.include {STDCELLS}
.include {cells}
.include {COIL}
.include {top_fit[0]}
.options method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
Xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1
Vctrl vctrl 0 {vtune:.5f}
* en high, ref, hold and fast low, band {band}, icp code 2, trims at mid-code, P = 6 and S = 0
{ip_line(dict(ip_nets(band, ref="lo", mash=("hi", "hi", "lo", "lo", "lo")), vctrl="vctrl"), top_fit[1], "hushlane_fit")}
.ic v(xip.lp)=0.1 v(xip.ln)=-0.1 v(pck)=0 {QDIV_START}
{osc_ic_block(osc_ic)}
.control
set num_threads=1
set numdgt=12
tran {TR_TMAX:.3g} {FIT_TSTOP:.3g} {FIT_TSTOP - FIT_TSAVE:.3g} {TR_TMAX:.3g}
let vosc = v(xip.outp) - v(xip.outn)
wrdata {data} vosc
quit
.endc
.end
"""


def fit_point(band, vtune, header, cells, top_fit, vdd, workdir, settled=None):
    """One fit point: the oscillator in its IP surroundings at band, vtune: vctrl from an ideal
    source, the filter between it and vtune as in the IP (its C3 holds vtune against the varactor's
    ripple); the divider held at P = 6, S = 0; the oscillator's quiet nets preset from its settle run
    at this band and vtune (settled, a benches/settled.py Settled). Same time step as the transistor
    run, so the fit and that run share the integration's frequency error.
    Returns the frequency (Hz) over the last FIT_TSAVE."""
    if settled is None:
        raise BenchError("fit point: no settled points of the oscillator (benches/settled.py)")
    tag = f"fit_b{band:02d}_v{vtune:.4f}".replace(".", "p")
    deck, data, log = workdir / f"{tag}.sp", workdir / f"{tag}.txt", workdir / f"{tag}.log"
    osc_ic = settled.ic_lines(band, vtune, settled_mod.vco_path(pathlib.Path(top_fit[0]).read_text(), "hushlane_fit", "xip"))
    deck.write_text(fit_deck(band, vtune, header, cells, top_fit, vdd, data, osc_ic))
    run_ngspice(deck, log, timeout=FIT_TIMEOUT_S, tstop=FIT_TSTOP)
    w = measure.read_wrdata(data, ["vosc"])
    return measure.frequency(w["t"], w["vosc"], 0.0, 0.0)


def fit(header, cells, vdd, workdir, settled=None):
    """Band and f(vtune) of this corner, on the oscillator as it sits in the IP: returns band, vlock,
    kvco (Hz/V, signed), table (v, f). settled: the oscillator's settled points (fit_point)."""
    workdir.mkdir(parents=True, exist_ok=True)
    top_fit = fit_top(workdir / "hushlane_fit.sp")
    cache = {}

    def simulate_point(b, v, header, netlist, wd):
        return {"freq_hz": fit_point(b, v, header, cells, top_fit, vdd, wd, settled)}

    def freq(points):
        todo = [p for p in points if p not in cache]
        with concurrent.futures.ThreadPoolExecutor(max_workers=FIT_WORKERS) as pool:
            for p, res in zip(todo, pool.map(lambda q: simulate_point(q[0], q[1], header, cells, workdir), todo)):
                if "freq_hz" not in res or not np.isfinite(res["freq_hz"]):
                    raise BenchError(f"fit: band {p[0]} at {p[1]} V gave no frequency")
                cache[p] = float(res["freq_hz"])
                note(f"fit: band {p[0]:2d} vtune {p[1]:.3f} V -> {cache[p] / 1e9:.5f} GHz (oscillator in the IP, transistors)")
        return [cache[p] for p in points]

    spacing = (BAND_PLAN[1] - BAND_PLAN[0]) / (NBANDS - 1)
    band = int(np.clip(round((F_TARGET - BAND_PLAN[0]) / spacing), 1, NBANDS - 2))
    for _ in range(6):                                   # walk toward the target, a few steps at most
        lo, mid, hi = (max(band - 1, 0), band, min(band + 1, NBANDS - 1))
        f = dict(zip((lo, mid, hi), freq([(lo, V_CENTRE), (mid, V_CENTRE), (hi, V_CENTRE)])))
        best = min(f, key=lambda b: abs(f[b] - F_TARGET))
        if best == mid or best in (0, NBANDS - 1):
            band = best
            break
        step = (f[hi] - f[lo]) / max(hi - lo, 1)        # Hz a band, measured
        if step <= 0:
            raise BenchError(f"fit: frequency does not rise with the band code near band {band}")
        band = int(np.clip(best + round((F_TARGET - f[best]) / step), 1, NBANDS - 2))
    else:
        raise BenchError("fit: no band found within six steps")
    fv = np.array(freq([(band, v) for v in FIT_V]))
    c = np.polyfit(np.array(FIT_V), fv, 2)              # f(v) = c0 v^2 + c1 v + c2
    roots = np.roots([c[0], c[1], c[2] - F_TARGET])
    roots = [r.real for r in roots if abs(r.imag) < 1e-9]
    if not roots:
        raise BenchError(f"fit: band {band} never reaches {F_TARGET / 1e9:.6f} GHz")
    vlock = min(roots, key=lambda r: abs(r - V_CENTRE))
    if not V_WINDOW[0] <= vlock <= V_WINDOW[1]:
        raise BenchError(f"fit: lock vtune {vlock:.3f} V of band {band} is outside the window {V_WINDOW}")
    kvco = float(2 * c[0] * vlock + c[1])
    table_v = np.array([0.2, 0.5, 0.85, 1.2, 1.5])
    table = (table_v, np.polyval(c, table_v))
    return band, float(vlock), kvco, table


# ============================================================================ b, c: runs and figures

def logged(path, top=TOP):
    """The logged vectors of a run, as a dict of arrays (no vosc with a digital tank)."""
    return measure.read_wrdata(path, log_names(top))


def finding_run(name, header, cells, vdd, band, vlock, ic_nodes, workdir, tmax, beh=None, top=TOP, osc_ic=""):
    """The finding run (reference follows fb, pump idle): feedback edges, settling and the dividers' delays."""
    deck, data, log = (workdir / f"{name}_find.sp", workdir / f"{name}_find.txt", workdir / f"{name}_find.log")
    deck.write_text(deck_text(title=f"loop {name}: reference follows fb (pump idle), feedback edges", header=header, cells=cells,
                              vdd=vdd, band=band, vlock=vlock, ic_nodes=ic_nodes, ref_edges=None,
                              tstop=HELD_STOP, tmax=tmax, data=data, beh=beh, top=top, osc_ic=osc_ic))
    wall = run_ngspice(deck, log, tstop=HELD_STOP)
    w = logged(data, top)
    fb = measure.edges(w["t"], w["fb"], vdd / 2)
    after = fb[fb >= SETTLE_T]
    if after.size < 1:
        raise BenchError(f"{name}: no feedback edge after {SETTLE_T * 1e9:.0f} ns in the finding run")
    t_k = float(after[0])
    if "vosc" not in w:                              # behavioural oscillator: settled from the start
        note(f"{name} finding run: {wall:.0f} s wall; fb edges {', '.join(f'{x * 1e9:.3f}' for x in fb[:6])} ns; "
             f"start edge {t_k * 1e9:.3f} ns")
        return fb[fb < t_k], t_k, {"wall": wall, "w": w}
    osc = measure.edges(w["t"], w["vosc"], 0.0)
    pck = measure.edges(w["t"], w["pck"], vdd / 2)
    # oscillator settled: frequency over the 3 ns before t_k against the 3 ns before that
    f1 = measure.frequency(w["t"][(w["t"] > t_k - 6e-9) & (w["t"] <= t_k - 3e-9)],
                           w["vosc"][(w["t"] > t_k - 6e-9) & (w["t"] <= t_k - 3e-9)], 0.0, 0.0)
    f2 = measure.frequency(w["t"][(w["t"] > t_k - 3e-9) & (w["t"] <= t_k)],
                           w["vosc"][(w["t"] > t_k - 3e-9) & (w["t"] <= t_k)], 0.0, 0.0)
    # delays: fb rising after its pck rising edge, pck rising after its oscillator rising edge
    d_pre, d_ret = measure.divider_delays(osc, pck, t_k)
    note(f"{name} finding run: {wall:.0f} s wall; fb edges {', '.join(f'{x * 1e9:.3f}' for x in fb[:6])} ns; "
         f"start edge {t_k * 1e9:.3f} ns; oscillator {f1 / 1e9:.5f} then {f2 / 1e9:.5f} GHz before it; "
         f"pck->fb {d_ret * 1e12:.0f} ps, osc->pck {d_pre * 1e12:.0f} ps")
    return fb[fb < t_k], t_k, {"f_before": f2, "d_ret": d_ret, "d_pre": d_pre, "wall": wall, "w": w}


def main_run(name, header, cells, vdd, band, vlock, ic_nodes, workdir, tmax, early, t_k, cycles, beh=None,
             top=TOP, found_w=None, osc_ic=""):
    """The reference starts START_LATE before the feedback edge t_k. Until 1 ns before that it follows fb,
    as in the finding run, so both runs start from the same operating point (the detector's flip-flops
    included) and meet the earlier feedback edges in step; fb and ref are both low at the hand-over."""
    start = t_k - START_LATE
    t_sw = t_k - 1e-9
    if found_w is not None and np.interp(t_sw, found_w["t"], found_w["fb"]) > vdd / 2:
        raise BenchError(f"{name}: fb is high at the hand-over {t_sw:.4g} s")
    if early.size and early[-1] > t_sw - 0.5e-9:
        raise BenchError(f"{name}: a feedback edge at {early[-1]:.4g} s lies too near the hand-over")
    edges_50 = [start + k * TREF for k in range(cycles + 1)]
    tstop = start + (cycles + 0.5) * TREF
    deck, data, log = (workdir / f"{name}.sp", workdir / f"{name}.txt", workdir / f"{name}.log")
    deck.write_text(deck_text(title=f"loop {name}: {cycles} reference cycles from 400 ps late", header=header,
                              cells=cells, vdd=vdd, band=band, vlock=vlock, ic_nodes=ic_nodes,
                              ref_edges=edges_50, tstop=tstop, tmax=tmax, data=data, beh=beh, top=top,
                              follow_until=t_sw, osc_ic=osc_ic))
    wall = run_ngspice(deck, log, tstop=tstop)
    return logged(data, top), start, tstop, wall


def phase_table(w, start, vdd, path):
    """Phase error of each reference edge from the start, with vtune; written as CSV."""
    ref = measure.edges(w["t"], w["ref"], vdd / 2)
    fb = measure.edges(w["t"], w["fb"], vdd / 2)
    ref = ref[ref >= start - 50e-12]
    err = measure.phase_errors(ref, fb, TREF)
    vt = np.interp(ref, w["t"], w["vtune"])
    with open(path, "w") as f:
        f.write("cycle,t_ref_ns,phase_err_ps,vtune_v\n")
        for k, (tr, e, v) in enumerate(zip(ref, err, vt)):
            f.write(f"{k},{tr * 1e9:.4f},{e * 1e12:.3f},{v:.5f}\n")
    return ref, fb, err


def word_check(w, div, n_cmd, vdd):
    """Divisions whose commanded N (at the counters' pins) differs from the modulator's Python
    reference (model/mash.py) at the same clock (design review R22): the reference's clock count is
    the modulator clock's rising edges (pre-roll and divided clock, logged as mck) from the release
    of its reset to the first logged division, never searched for."""
    mck = measure.edges(w["t"], w["mck"], vdd / 2)
    clocks = measure.modulator_clocks(mck, RESET_RELEASE, div[0])
    return measure.n_cmd_err(n_cmd, INT_WORD, FRAC_WORD, clocks), clocks


def phase_figures(w, osc, t0, t1, vdd):
    """The quadrature divider's four phases over the run's window (t0, t1] against the oscillator's
    rising edges osc (design review R55): measure.quad_phases on each phase's full-swing rising edges.
    Its err (each phase whose count of rising edges is off n_osc / 2 by more than 1 adds the
    difference, rounded up; each of the steps I->Q, Q->Ib, Ib->Qb, Qb->I broken at least once adds 1)
    goes into count_err."""
    lo, hi = PHASE_SWING[0] * vdd, PHASE_SWING[1] * vdd
    phases = [measure.swing_edges(w["t"], w[name], lo, hi) for name in PHASES]
    return measure.quad_phases(osc, phases, t0, t1, PHASE_TOL_DEG)


def transistor_figures(w, start, tstop, vdd, kvco, ref, fb, err):
    """count_err (wrong divisions against the commanded N, commanded N against the modulator's
    reference, |fb - ref| edges, and the four phases' counts and order: phase_figures),
    correction_ok (with the start error and dvtune), power_mw and the oscillator's mean frequency
    error in ppm over the run."""
    t = w["t"]
    div = measure.edges(t, w["div"], vdd / 2)
    osc = measure.edges(t, w["vosc"], 0.0)
    div = div[(div >= max(start - TREF, PREROLL_END)) & (div <= osc[-1])]
    n_cmd = measure.sampled_n(w, div, vdd)
    # the window of edges: from half a cycle before the first reference edge to half a cycle before
    # the last one (the run ends half a cycle after it, so that cycle's fb edge may be cut off)
    lo, hi = ref[0] - TREF / 2, ref[-1] - TREF / 2
    n_ref = int(np.sum((ref > lo) & (ref <= hi)))
    n_fb = int(np.sum((fb > lo) & (fb <= hi)))
    word_err, clocks = word_check(w, div, n_cmd, vdd)
    quad = phase_figures(w, osc, start, min(tstop, t[-1]), vdd)
    count = measure.count_err(osc, div, n_cmd, n_ref=n_ref, n_fb=n_fb) + word_err + quad["err"]
    # first corrections: vtune over the first reference cycle, from just before the first edge
    v0 = float(np.interp(ref[0] - 0.1e-9, t, w["vtune"]))
    v1 = float(np.interp(ref[0] + TREF - 0.1e-9, t, w["vtune"]))
    ok = measure.correction_ok(err[0], v1 - v0, kvco)
    power = measure.mean_power(t, w["idd"], vdd, start, min(tstop, t[-1]))   # the run ends on tstop, to print precision
    ppm = measure.freq_err_ppm(osc[(osc >= start) & (osc <= hi)], INT_WORD, FRAC_WORD)
    return {"count_err": count, "word_err": word_err, "mash_clocks": clocks, "correction_ok": ok,
            "power_mw": power * 1e3, "start_err_ps": err[0] * 1e12, "dvtune_mv": (v1 - v0) * 1e3,
            "freq_err_ppm": ppm, "divisions": len(div) - 1, "n_ref": n_ref, "n_fb": n_fb,
            "phase_counts": quad["counts"], "phase_expected": quad["expected"], "phase_osc_edges": quad["n_osc"],
            "phase_count_err": quad["count_err"], "phase_order_err": quad["order_err"],
            "phase_skew_deg": quad["skew_deg"]}


def settle_figures(w, vdd, fb, last=LOCK_DIVISIONS):
    """The settling run's locked frequency error in ppm over its last `last` divisions (fb edges with
    the N that the counters took for each), and its commanded N against the modulator's reference."""
    div = measure.edges(w["t"], w["div"], vdd / 2)
    div = div[(div >= PREROLL_END) & (div <= w["t"][-1] - TREF)]
    n_cmd = measure.sampled_n(w, div, vdd)
    word_err, _ = word_check(w, div, n_cmd, vdd)
    # fb edge k follows div edge k by the retiming delay: pair them in order, the last `last` divisions
    fb = fb[fb >= div[0]][:len(div)]
    if len(fb) < last + 1:
        raise BenchError(f"settling run: {len(fb)} feedback edges, {last + 1} needed for the frequency error")
    ppm = measure.freq_err_ppm(fb[-(last + 1):], INT_WORD, FRAC_WORD, cycles=n_cmd[len(fb) - last - 1:len(fb) - 1])
    return {"word_err": word_err, "freq_err_ppm": ppm}


# ============================================================================ d. the model from the same start

def clocks_at_start(w, t_k, vdd):
    """The modulator's clock edges from the release of its reset to the div edge that launched the
    start's feedback edge t_k: the model's modulator is stepped as often, so that it loads the same N
    at the start edge as the counters did."""
    div = measure.edges(w["t"], w["div"], vdd / 2)
    before = div[div < t_k]
    if before.size == 0:
        raise BenchError(f"no div edge before the start edge {t_k:.4g} s")
    mck = measure.edges(w["t"], w["mck"], vdd / 2)
    return measure.modulator_clocks(mck, RESET_RELEASE, before[-1])


def model_vlock(params, band):
    """The vtune at which the model's own f(band, vtune) gives the target (the model starts in
    frequency lock, as the transistor run does at its own fit)."""
    vs = np.linspace(V_WINDOW[0], V_WINDOW[1], 1801)
    f = params.f_osc(band, vs)
    k = int(np.argmin(np.abs(f - F_TARGET)))
    if abs(f[k] - F_TARGET) > 0.5e6:
        raise BenchError(f"model: band {band} does not reach {F_TARGET / 1e9:.6f} GHz inside {V_WINDOW} V")
    return float(vs[k])


def netlist_kind(text):
    """'schematic', or 'schematic, X extracted' naming each cell that signoff gave as an extraction (its
    netlist's comment line before the .subckt says 'extracted')."""
    cells = re.findall(r"(?im)^\*\s*(\S+), extracted\b", text)
    return "schematic" + (f", {' and '.join(sorted(set(cells)))} extracted" if cells else "")


def model_lock_point(params, band, vlock):
    """The model's own lock point near the fit's: of the fit's band and its neighbours (two each
    side), those whose model f(band, vtune) reaches the target inside the window, the one whose lock
    vtune lies nearest the fit's vlock. The model's oscillator (alone, with the dividers' small-signal
    load) runs some MHz from the oscillator in the IP (about 10 MHz at ss), so the band that locks
    at the same vtune can be a neighbour of the fit's; Kvco and the loop's dynamics are alike there."""
    found = []
    for b in (band, band - 1, band + 1, band - 2, band + 2):
        if not 0 <= b < len(params.f_table):
            continue
        try:
            found.append((abs(model_vlock(params, b) - vlock), b))
        except BenchError:
            continue
    if not found:
        raise BenchError(f"model: no band of {band - 2}..{band + 2} reaches {F_TARGET / 1e9:.6f} GHz inside {V_WINDOW} V")
    b = min(found)[1]
    return b, model_vlock(params, b)


def model_response(params, band_m, vlock_m, clocks, cycles):
    """The model's phase error at each reference edge from the same start: its own lock point
    (model_lock_point), the modulator after `clocks` edges, feedback 400 ps late."""
    from model.loop import phase_step
    from model.mash import Mash
    mash = Mash(INT_WORD, FRAC_WORD)
    for _ in range(clocks):
        mash.step()
    return phase_step(params, band_m, vlock_m, mash, start_late=START_LATE, cycles=cycles)


# ============================================================================ main

def ngspice_limit():
    """The most ngspice processes at once from HUSHLANE_NGSPICE (None when unset); below 2, or not a
    number, raises BenchError (the transistor run and one other need two)."""
    raw = os.environ.get(NGSPICE_ENV)
    if raw is None or raw == "":
        return None
    try:
        n = int(raw)
    except ValueError as exc:
        raise BenchError(f"{NGSPICE_ENV}={raw!r} is not a number") from exc
    if n < 2:
        raise BenchError(f"{NGSPICE_ENV}={n}: the transistor run and one other need at least 2")
    return n


def environment():
    need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"environment lacks {missing}")
    env = {k: os.environ[k] for k in need}
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(env[k]).is_file():
            raise BenchError(f"{k}: {env[k]} is not a file")
    for p in (STDCELLS, COIL, TOP, COSIM):
        if not p.is_file():
            raise BenchError(f"{p} is missing (the MASH library comes from `make cosim`)")
    return env


def main():
    try:
        env = environment()
        corner, vdd = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
        workdir = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
        header, netlist = pathlib.Path(env["SIGNOFF_HEADER"]).resolve(), pathlib.Path(env["SIGNOFF_NETLIST"]).resolve()
        note(f"loop bench at {corner}, vdd {vdd} V; target {F_TARGET / 1e9:.7f} GHz (fractional word 0x{FRAC_WORD:06x})")

        # the oscillator's settled points: every oscillator on transistors that this bench starts (fit
        # points, the transistor run, the model's oscillator runs) presets its quiet nets from the
        # oscillator bench's settle run at its band and vtune, one run a point (benches/settled.py)
        settled = settled_mod.Settled(header, netlist, workdir / "settle")

        # a. fit
        t0 = time.time()
        cells_tr = cells_file(netlist, (), workdir / "cells_transistor.spice")
        band, vlock, kvco, table = fit(header, cells_tr, vdd, workdir / "fit", settled)
        note(f"fit: band {band}, lock vtune {vlock:.4f} V, Kvco {kvco / 1e6:+.2f} MHz/V ({time.time() - t0:.0f} s)")

        # b. transistor run, its oscillator preset at its settled point of the fitted band and lock vtune
        ic_tr = lf_nodes(pathlib.Path(cells_tr).read_text())
        osc_ic_tr = settled.ic_lines(band, vlock, vco_in_ip())
        early, t_k, found = finding_run("transistor", header, cells_tr, vdd, band, vlock, ic_tr, workdir, TR_TMAX,
                                        osc_ic=osc_ic_tr)
        speed = found["wall"] / HELD_STOP                 # wall s per simulated s
        # R21: the transistor run's oscillator (pump idle, vtune preset at vlock) against the fit
        fit_gap_mhz = (found["f_before"] - F_TARGET) / 1e6
        note(f"fit gap: the IP's oscillator at the preset vtune runs {fit_gap_mhz:+.3f} MHz from the fit")
        cycles = int(os.environ.get("HUSHLANE_TR_CYCLES", TR_CYCLES))   # the make target loop-long sets 40
        if cycles < TR_CYCLES:
            raise BenchError(f"HUSHLANE_TR_CYCLES={cycles}: the transistor run needs at least {TR_CYCLES} cycles")
        note(f"transistor run: {cycles} reference cycles (finding run {speed * TREF:.1f} s wall a cycle)")

        # c. settling run: on transistors if it fits, else behavioural oscillator and dividers
        settle_tr = SETTLE_ON_TRANSISTORS
        if settle_tr:
            cells_st, beh, ic_st, tmax_st, top_st = cells_tr, None, ic_tr, TR_TMAX, TOP
            osc_ic_st = osc_ic_tr
            settle_kind = "transistors (every analog block)"
        else:
            cells_st = cells_file(netlist, STANDIN_SETTLE, workdir / "cells_settle.spice")
            ic_st = lf_nodes(pathlib.Path(cells_st).read_text())
            beh = {f"beh_v{k}": v for k, v in enumerate(table[0])}
            beh.update({f"beh_f{k}": f for k, f in enumerate(table[1])})
            beh["beh_pre_delay"] = max(5e-12, found["d_pre"] - 20e-12)   # the stand-in's bridges add ~20 ps
            beh["beh_ret_delay"] = max(5e-12, found["d_ret"] - 40e-12)   # and ~40 ps here
            beh["beh_start"] = PREROLL_END    # the stand-in tank starts after the pre-roll train
            tmax_st = SETTLE_TMAX
            osc_ic_st = ""                    # the behavioural oscillator has no tail to preset
            top_st = settle_top(workdir / "hushlane_settle.sp")
            settle_kind = ("behavioural oscillator (fitted f(vtune) at this corner) and feedback dividers "
                           "(stand-ins, delays from the finding run), quadrature divider idle, monitor and "
                           "window comparator as loads; bias, pfd, cp, lf and the MASH as they are")
        note(f"settling run: {SETTLE_CYCLES} cycles on {settle_kind}; a transistor settling run would take "
             f"about {speed * TREF * SETTLE_CYCLES / 60:.0f} min at this corner")

        limit = ngspice_limit()
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            job_tr = pool.submit(main_run, "transistor", header, cells_tr, vdd, band, vlock, ic_tr, workdir,
                                 TR_TMAX, early, t_k, cycles, None, TOP, found["w"], osc_ic_tr)

            # the model's parameters, measured on transistors at this corner by the model bench's code
            # (benches/model.py measure_params) in this bench's own folder: nothing shared between benches
            # The model starts at lock near the fit's band (model_lock_point: the band and two each side),
            # so only those bands are simulated and no power-up is run.
            def model_params(jobs):
                return _model_bench().measure_params(header, netlist, workdir / "model", corner, vdd,
                                                     bands=range(band - 2, band + 3), powerup=False,
                                                     settled=settled, jobs=jobs)

            def settle():
                e2, tk2, h2 = finding_run("settle", header, cells_st, vdd, band, vlock, ic_st, workdir, tmax_st, beh,
                                          top_st, osc_ic=osc_ic_st)
                return main_run("settle", header, cells_st, vdd, band, vlock, ic_st, workdir, tmax_st, e2, tk2,
                                SETTLE_CYCLES, beh, top_st, h2["w"], osc_ic_st)
            if limit is None:
                job_pm, job_st = pool.submit(model_params, 2), pool.submit(settle)
            else:
                # beside the transistor run, limit - 1 ngspice: the model's parameters, then the settling run
                note(f"{NGSPICE_ENV}={limit}: the model's parameters and the settling run one after the other "
                     "beside the transistor run")
                job_pm = pool.submit(model_params, limit - 1)
                job_st = pool.submit(lambda: (job_pm.exception(), settle())[1])
            w_tr, start_tr, stop_tr, wall_tr = job_tr.result()
            w_st, start_st, stop_st, wall_st = job_st.result()
            params = job_pm.result()

        ref, fb, err = phase_table(w_tr, start_tr, vdd, workdir / "loop_transistor.csv")
        figs = transistor_figures(w_tr, start_tr, stop_tr, vdd, kvco, ref, fb, err)
        note(f"transistor run: {cycles} cycles in {wall_tr / 60:.1f} min; {figs['divisions']} divisions, "
             f"{figs['n_ref']} ref and {figs['n_fb']} fb edges")
        ref_s, fb_s, err_s = phase_table(w_st, start_st, vdd, workdir / "loop_settle.csv")
        lock = measure.lock_err(err_s * 1e12, 16)
        sfig = settle_figures(w_st, vdd, fb_s)
        note(f"settling run: {len(err_s)} cycles in {wall_st / 60:.1f} min")
        note(f"settled points: {settled.summary()}")

        # d. the model from the same start: agree_pct against the transistor run and the settling run
        clk_tr = clocks_at_start(w_tr, start_tr + START_LATE, vdd)
        clk_st = clocks_at_start(w_st, start_st + START_LATE, vdd)
        band_m, vlock_m = model_lock_point(params, band, vlock)
        m_tr = model_response(params, band_m, vlock_m, clk_tr, len(err))
        m_st = model_response(params, band_m, vlock_m, clk_st, len(err_s))
        agree_tr = model_loop.agree_pct(m_tr, err, START_LATE)
        agree_st = model_loop.agree_pct(m_st, err_s, START_LATE)
        with open(workdir / "loop_model.csv", "w") as f:
            f.write("cycle,model_tr_ps,transistor_ps,model_st_ps,settle_ps\n")
            for k in range(len(err_s)):
                a = f"{m_tr[k] * 1e12:.3f},{err[k] * 1e12:.3f}" if k < len(err) else ","
                f.write(f"{k},{a},{m_st[k] * 1e12:.3f},{err_s[k] * 1e12:.3f}\n")
        note(f"model: its own lock point band {band_m}, vtune {vlock_m:.4f} V (fit: band {band}, {vlock:.4f} V); modulator after "
             f"{clk_tr} (transistor run) and {clk_st} (settling run) clocks; agreement {agree_tr:.1f} % and "
             f"{agree_st:.1f} % of the 400 ps start")

        kind = netlist_kind(netlist.read_text())
        (workdir / "loop_runs.txt").write_text(
            f"settle: {settle_kind}; {len(err_s)} reference cycles, {corner}, schematic\n"
            f"transistor: whole IP on transistors, MASH in d_cosim; {cycles} reference cycles, {corner}, {kind}\n")
        run_tr = f"run: transistor run (whole IP on transistors, {kind}, {corner}, {cycles} reference cycles)"
        run_st = f"run: settling run ({settle_kind}; schematic, {corner}, {len(err_s)} reference cycles)"
        print(f"{run_st}: lock_err_ps settle_word_err settle_freq_err_ppm")
        print(f"{run_tr}: count_err word_err phase_count_err phase_order_err phase_edges_i phase_edges_q "
              "phase_edges_ib phase_edges_qb phase_edges_expected phase_skew_deg correction_ok power_mw "
              "start_err_ps dvtune_mv freq_err_ppm")
        note(f"transistor run: count_err = divisions against the commanded N + word_err + phase_count_err + "
             f"phase_order_err; the four phases' full-swing ({PHASE_SWING[0]:.0%}..{PHASE_SWING[1]:.0%} of vdd) "
             f"rising edges over the run from the start edge ({figs['phase_osc_edges']} oscillator edges, "
             f"{figs['phase_expected']:g} a phase expected, within 1), in the order I, Q, Ib, Qb, each "
             f"90 +- {PHASE_TOL_DEG:.0f} degrees of the divided period after the one before")
        note(f"transistor run: the modulator's reference taken after {figs['mash_clocks']} clocks "
             f"({PREROLL} pre-roll) at the first logged division; freq_err_ppm over the run includes "
             f"the correction of the 400 ps start")
        print(f"run: fit (the oscillator as it sits in the IP, transistors, {kind}) and the transistor run's finding run: "
              "fit_band fit_vtune_v fit_kvco_mhz_per_v fit_gap_mhz")
        print(f"run: model (model/loop.py, parameters from schematic block benches at {corner}) against the whole-IP "
              "transistor run: agree_pct (= agree_tr_pct, the row's comparison); against the settling run (behavioural "
              "oscillator and dividers): agree_settle_pct, printed beside it")
        print(f"lock_err_ps = {lock:.3f}")
        print(f"count_err = {figs['count_err']}")
        print(f"word_err = {figs['word_err']}")
        print(f"phase_count_err = {figs['phase_count_err']}")
        print(f"phase_order_err = {figs['phase_order_err']}")
        for name, n in zip(PHASES, figs["phase_counts"]):
            print(f"phase_edges_{name} = {n}")
        print(f"phase_edges_expected = {figs['phase_expected']:g}")
        if figs["phase_skew_deg"] is None:
            note("phase_skew_deg: no two successive phases rose in turn (no spacing to measure); "
                 "count_err holds the dead or misordered phases")
        else:
            print(f"phase_skew_deg = {figs['phase_skew_deg']:.2f}")
        print(f"freq_err_ppm = {figs['freq_err_ppm']:.1f}")
        print(f"settle_word_err = {sfig['word_err']}")
        print(f"settle_freq_err_ppm = {sfig['freq_err_ppm']:.1f}")
        print(f"correction_ok = {figs['correction_ok']}")
        print(f"power_mw = {figs['power_mw']:.3f}")
        print(f"start_err_ps = {figs['start_err_ps']:.1f}")
        print(f"dvtune_mv = {figs['dvtune_mv']:.3f}")
        print(f"fit_band = {band}")
        print(f"fit_vtune_v = {vlock:.4f}")
        print(f"fit_kvco_mhz_per_v = {kvco / 1e6:.3f}")
        print(f"fit_gap_mhz = {fit_gap_mhz:.3f}")
        print(f"agree_pct = {agree_tr:.2f}")
        print(f"agree_tr_pct = {agree_tr:.2f}")
        print(f"agree_settle_pct = {agree_st:.2f}")
        return 0
    except (BenchError, MeasureError, RuntimeError, OSError, KeyError, ValueError) as exc:
        print(f"loop: FAILED: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
