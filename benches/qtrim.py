"""qtrim bench: the trim on the extracted quadrature divider with the monitor, in one mismatch sample.

Feeds rows quad_err (qtrim.quad_err_deg), duty_err (qtrim.duty_err_pct) and the stretch rows
quad_err_untrimmed (qtrim.quad_raw_deg) and duty_err_untrimmed (qtrim.duty_raw_pct); the cases'
figures (s1_*, r3_*, r4_*) feed the project's own rows of the design review's S1, R3 and R4.
Run by signoff once per corner and sample (SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_SEED, SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST set); every deck is written into SIGNOFF_DIR and includes the
corner's header (with the sample's mismatch) and the cells' netlist (qdiv: the drawn divider's
extraction). Design review R33: the engine's 288 decisions (12 codes, four monitor states, six
each), 150 ns each, do not fit a transient, so
  1. steps run (transistors): the extracted divider, loaded with 40 fF and the monitor's input,
     driven as the quad bench drives it; one transient that steps every phase's codes by PWL
     sources: the duty codes 0, 8, .. 56, 63 (delay codes at 32), then the delay codes 0, 16, 32,
     48, 63 (duty codes at 32). Each segment's edges are read over its last two periods. The
     duty sweep rises by eight codes a segment (six periods each), since a duty code's rails take
     nanoseconds to settle after a large step. The raw figures (quad_raw_deg, duty_raw_pct) are the sweep's
     mid-code segment. The same transient then goes on to the monitor's pass at codes b (below).
  2. the monitor's thresholds, on the divider's own phases: the monitor in the divider deck steps
     through its 32 states (sel 0..7, each in (chop, rot) = (0,0), (0,1), (1,0), (1,1)), one
     period averaged after 2 ns of settling a state (2.8 ns after a change of sel), its averages
     held at vdd/2, clk low. Two passes: a, all codes 32 (a run of its own, beside the steps run),
     and b, the delay codes of I and Q up 8 and of Ib and Qb down 8, every duty code up 8 (the
     steps run's end). In each state the XOR pair's mean difference (what the averages settle to:
     linear RC, no DC load at the comparator's gates) is read, and over the state's last two
     periods the four phases' edges at the monitor's input. A state's reading r (the
     architecture's, as the engine's fit reads it) is taken from the edges in its selection's
     state (sel, chop 0, rot 0), the idle monitor's rotation, as in the steps run: the monitor's
     load moves the phases from one rotation to another (mon_load_deg, mon_load_pct), and that
     move belongs in the state's threshold, since the fit holds the idle phases. The mean is
     linear in r: a state's gain is the two passes' step in the mean over their step in r, its
     threshold the r where the mean is zero.
     Why the divider's own phases and not ideal ones (30 ps edges through 100 ohm): the monitor's
     input stages switch away from vdd/2 and their delays differ for rising and falling inputs, so
     its readings, duty above all, hang on the edges it is fed; thresholds from ideal edges left
     the trimmed duty 2.26 % off at tt nominal (this bench at commit c3ff16c, extracted divider,
     second-cut monitor). Why not drivers shaped like the divider's outputs: the divider's edges
     move with its codes and with the sample, and these passes take them as they are (their
     20-80 % times are printed: edge_rise_*_ps, edge_fall_*_ps). The divider and the monitor in
     the passes are the same instances, with the same mismatch, as in the steps run and the final
     runs (one deck structure; mon_repeat_deg and mon_repeat_pct compare pass a's edges in the
     idle rotation with the steps run's codes 32, and more than 0.5 deg or 0.25 % fails the run).
     Polarity run (transistors, after pass a): the monitor alone, ideal phases, averages preset
     apart: the comparator's polarity in each chop state (qtrim_decks.polarity_deck). The
     comparator's own offset is left out: it changes sign with chop and cancels in the mean of the
     chop states' searches; the qmon bench holds the monitor whole.
  3. the engine: rtl/hl_trim.sv in Icarus through cocotb (benches/qtrim_engine.py) deciding on the
     fit (each phase's rising edge and duty piecewise linear in each code through the measured
     codes, the monitor as the architecture's reading with the measured threshold of each
     selection and state: dec(codes, sel, chop, rot)), for the sample and for each case. The
     engine's input JSON holds the thresholds as {"sel": {"cr": [threshold, sense]}}, "cr" the
     state's chop and rot bits ("00", "01", "10", "11"); a missing state raises.
  4. final runs (transistors, two beside each other): the chosen codes, then every delay code
     +1 and -1 and every duty code +1 and -1 (the straddle check: the mean of the four states'
     thresholds is where the engine's mean code lands), and the cases at their physical codes.
     quad_err_deg and duty_err_pct are measured there.
  5. cases, in every sample, each a fixed physical error the engine does not see: a code offset
     added to the engine's code before it reaches the divider (clamped to 0..63), sized from this
     sample's fit at code 32: s1 Ib alone 5 deg late (dly_ib); r3 duty +2 % on I and on Ib
     (dty_i, dty_ib); r4 a 2 % I/Q duty difference (dty_i +1 %, dty_q -1 %). The duty offsets
     also move those phases' rising edges, as the duty code does.
At most two ngspice runs at a time (PARALLEL), each on one thread.
Prints "name = number": quad_err_deg duty_err_pct quad_raw_deg duty_raw_pct straddle_ok
straddle_count s1_quad_err_deg s1_duty_err_pct r3_quad_err_deg r3_duty_err_pct r4_quad_err_deg
r4_duty_err_pct sample_s, and beside them the codes, the steps at mid-code, the monitor's
thresholds, gains and nulls, the phases' edge times, the fit's own prediction of the trimmed
figures and each run's wall time.
Exits 1 when a simulation fails or a measurement cannot be made; 2 when run outside signoff
without its variables.
"""
from __future__ import annotations

import bisect
import json
import os
import pathlib
import re
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import qtrim_decks as decks          # noqa: E402
import qtrim_meas as meas            # noqa: E402

FIN = 2.5e9
TP = 2.0 / FIN                       # output period
MEAS = 2 * TP                        # each segment's edges over its last two periods
SETTLE0 = 14e-9                      # first segment of a divider run: coupling caps and self-bias
SETTLE0_FINAL = 18e-9                # first segment of a final run: at ss the rising edges still move
                                     # 0.12 deg a period at 14 ns (steps run, ss, extracted)
SEG_DTY = 4.8e-9                     # a duty step of eight codes: four periods' settling (at ss each
                                     # period leaves about 0.3 of the last one's move), then MEAS
SEG = 3.2e-9                         # a delay step, or a case's codes: 1.6 ns settling, then MEAS
SEG_RESETTLE = 4.8e-9                # after a large jump of every code
SEG_SMALL = 3.2e-9                   # a one-code step: at ss a duty code near 44 moves Ib 1.2 deg, 0.3 of it left a period later
TMAX = 5e-12                         # largest time step: 2 ps and 5 ps read spacings within 0.01 deg
DTY_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
DLY_CODES = [0, 16, 32, 48, 63]
# The monitor passes' codes: b moves every selection's reading by about 2 deg or 2 % (tt: 0.25 deg
# and 0.3 % a code): sel 0..3 read e_X - (e_Y + e_Yb)/2, so I and Q late and Ib and Qb early give
# +-2 deg on each; the equal duty step reads nothing there and +2.4 % on sel 4..7.
STEP_B = 8
CODES_B_DLY = {"i": STEP_B, "ib": -STEP_B, "q": STEP_B, "qb": -STEP_B}
MIN_STEP = 0.5                       # deg or %: the least move of a reading between the passes
REPEAT_MAX_DEG = 0.5                 # pass a against the steps run's codes 32: the same circuit
REPEAT_MAX_PCT = 0.25
RUN_TIMEOUT = 3600
PARALLEL = 2                         # ngspice runs at once
CASES = ("s1", "r3", "r4")


class BenchError(Exception):
    pass


def all_codes(dly=32, dty=32):
    c = {f"dly_{p}": dly for p in meas.PHASES}
    c.update({f"dty_{p}": dty for p in meas.PHASES})
    return c


def codes_b():
    """Pass b's codes: the delay codes of I and Q up STEP_B, of Ib and Qb down, every duty code up."""
    c = all_codes(dty=32 + STEP_B)
    c.update({f"dly_{p}": 32 + k for p, k in CODES_B_DLY.items()})
    return c


def schedule(segments):
    """[(label, codes, length[, monitor state])] -> [(t_start, codes)], [(label, t0, t1)] measure
    windows (each segment's last MEAS), t_stop."""
    t, sch, win = 0.0, [], []
    for seg in segments:
        label, codes, length = seg[:3]
        sch.append((t, codes))
        win.append((label, t + length - MEAS, t + length))
        t += length
    return sch, win, t + 0.05e-9


def mon_schedule(segments):
    """The monitor's states [(t_start, (sel, chop, rot))] of segments that carry one (a segment
    without one holds the idle state 0, 0, 0); None when none does (the monitor idle)."""
    if not any(len(seg) > 3 for seg in segments):
        return None
    t, out = 0.0, []
    for seg in segments:
        out.append((t, seg[3] if len(seg) > 3 else (0, 0, 0)))
        t += seg[2]
    return out


def steps_segments():
    seg = [(f"dty{c}", all_codes(dty=c), SETTLE0 if k == 0 else SEG_DTY) for k, c in enumerate(DTY_CODES)]
    seg += [(f"dly{c}", all_codes(dly=c), SEG_RESETTLE if k == 0 else SEG) for k, c in enumerate(DLY_CODES)]
    return seg


def mon_label(name, state):
    sel, chop, rot = state
    return f"{name}_s{sel}_{chop}{rot}"


def mon_pass(name, codes, settle):
    """A monitor pass at fixed codes: a settling segment in the first state, then one segment a
    state of decks.MON_STATES: MON_STATE, and MON_SEL_EXTRA more where sel changes."""
    first = decks.MON_STATES[0]
    seg = [(f"{name}_settle", codes, settle, first)]
    prev = first
    for st in decks.MON_STATES:
        extra = decks.MON_SEL_EXTRA if st[0] != prev[0] else 0.0
        seg.append((mon_label(name, st), codes, decks.MON_STATE + extra, st))
        prev = st
    return seg


def run_ngspice(deck, log, marker):
    """Starts ngspice on a deck; returns the process (log written as it runs)."""
    fh = open(log, "w")
    return subprocess.Popen(["ngspice", "-b", str(deck)], stdout=fh, stderr=subprocess.STDOUT,
                            cwd=str(deck.parent)), fh, log, marker


def check_log(log, rc, marker):
    text = pathlib.Path(log).read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if re.search(r"^\s*error|timestep too small|simulation\(s\) aborted|no such vector", ln, re.I)]
    if rc != 0 or bad or f"{marker} = 1" not in text:
        raise BenchError(f"{pathlib.Path(log).name}: ngspice failed (exit {rc}); " + "; ".join(bad[:3] or ["no end marker"]))
    return text


def run_decks(runs, parallel=None):
    """Runs [(deck, log, marker)] with at most `parallel` (PARALLEL) ngspice at once, in the order
    given; returns {deck name: (log text, wall s)}. Every run is waited for; the failures raise
    together."""
    parallel = parallel or PARALLEL
    todo, live, out, errs = list(runs), [], {}, []
    while todo or live:
        while todo and len(live) < parallel:
            deck, log, marker = todo.pop(0)
            live.append((run_ngspice(deck, log, marker), time.time(), deck))
        time.sleep(0.2)
        for item in list(live):
            (proc, fh, log, marker), t0, deck = item
            rc = proc.poll()
            if rc is None and time.time() - t0 <= RUN_TIMEOUT:
                continue
            live.remove(item)
            if rc is None:
                proc.kill()
                proc.wait()
                fh.close()
                errs.append(f"{log.name}: time-out after {RUN_TIMEOUT} s")
                continue
            fh.close()
            try:
                out[deck.name] = (check_log(log, rc, marker), time.time() - t0)
            except BenchError as exc:
                errs.append(str(exc))
    if errs:
        raise BenchError("; ".join(errs))
    return out


def window_slice(waves, t0, t1):
    """The waves from the last point at or before t0 to the first at or after t1."""
    t = waves["t"]
    k0 = max(0, bisect.bisect_right(t, t0) - 1)
    k1 = min(len(t), bisect.bisect_left(t, t1) + 1)
    return {k: v[k0:k1] for k, v in waves.items()}


def states_of(waves, windows):
    out = {}
    for label, t0, t1 in windows:
        try:
            out[label] = meas.phase_state(window_slice(waves, t0, t1), VDD / 2, t0, t1, FIN)
        except ValueError as exc:
            raise BenchError(f"segment {label}: {exc}") from exc
    return out


def pass_figures(name, waves, segments, st):
    """One monitor pass. Returns
      mean:    {(sel, chop, rot): mean xa - xb over the state's last period (V)};
      reading: {(sel, chop, rot): the reading of sel (reading_of) from the phases' edges in the
               state (sel, 0, 0), the rotation of the idle monitor, the one that loads the divider
               in the steps run and the final runs: the monitor's own load, which moves the
               phases from one rotation to another, stays in each state's threshold, as the
               engine's fit (the idle phases) must see it;
      settle:  {(sel, chop, rot): mean less the mean over the period half a period earlier} (V; a
               settled state's means over any whole period agree);
      load:    {(sel, chop, rot): (deg, %)}: the largest move of a phase's rising edge (against I's)
               and duty in the state from those in the state (sel, 0, 0)."""
    ends, t = {}, 0.0
    for seg in segments:
        t += seg[2]
        ends[seg[0]] = t
    mean, prev, reading, load = {}, {}, {}, {}
    for state in decks.MON_STATES:
        lab = mon_label(name, state)
        idle = mon_label(name, (state[0], 0, 0))
        if lab not in ends or idle not in ends:
            raise BenchError(f"pass {name}: no segment {lab} or {idle}")
        t1 = ends[lab]
        w = window_slice(waves, t1 - 1.5 * decks.MON_TP, t1)
        diff = [a - b for a, b in zip(w["xa"], w["xb"])]
        mean[state] = meas.window_mean(w["t"], diff, t1 - decks.MON_TP, t1)
        prev[state] = meas.window_mean(w["t"], diff, t1 - 1.5 * decks.MON_TP, t1 - 0.5 * decks.MON_TP)
        s0, s1 = st[idle], st[lab]
        e, d = meas.errors_of(s0["rise"], s0["duty"], s0["rise"]["i"])
        reading[state] = meas.reading_of(e, d, state[0])
        load[state] = (max(abs(meas.wrap180(s1["rise"][p] - s1["rise"]["i"] - s0["rise"][p] + s0["rise"]["i"]))
                           for p in meas.PHASES),
                       max(abs(s1["duty"][p] - s0["duty"][p]) for p in meas.PHASES))
    settle = {k: mean[k] - prev[k] for k in mean}
    return mean, reading, settle, load


def build_fits(st):
    """One PhaseFit a phase from the steps run's segment states (rise unwrapped about code 32)."""
    fits = {}
    for p in meas.PHASES:
        r32 = st["dty32"]["rise"][p]
        d_r = [r32 + meas.wrap180(st[f"dty{c}"]["rise"][p] - r32) for c in DTY_CODES]
        d_d = [st[f"dty{c}"]["duty"][p] for c in DTY_CODES]
        l32 = st["dly32"]["rise"][p]
        l_r = [l32 + meas.wrap180(st[f"dly{c}"]["rise"][p] - l32) for c in DLY_CODES]
        l_d = [st[f"dly{c}"]["duty"][p] for c in DLY_CODES]
        fits[p] = meas.PhaseFit(r32, st["dty32"]["duty"][p], DLY_CODES, l_r, l_d, DTY_CODES, d_r, d_d)
    return fits


def code_offset(fn, target):
    """The code offset k (|k| <= 31) from 32 whose fitted change fn(32 + k) - fn(32) is nearest target."""
    best = min(range(-31, 32), key=lambda k: abs(fn(32 + k) - fn(32) - target))
    return best, fn(32 + best) - fn(32)


def case_injections(fits):
    """Each case's code offsets and the error they make in this sample's fit (deg or %)."""
    inj, made = {}, {}
    k, v = code_offset(lambda c: fits["ib"].rise(c, 32), 5.0)
    inj["s1"], made["s1_inject_deg"] = {"dly_ib": k}, v
    ki, vi = code_offset(lambda c: fits["i"].duty(32, c), 2.0)
    kib, vib = code_offset(lambda c: fits["ib"].duty(32, c), 2.0)
    inj["r3"] = {"dty_i": ki, "dty_ib": kib}
    made["r3_inject_i_pct"], made["r3_inject_ib_pct"] = vi, vib
    ki, vi = code_offset(lambda c: fits["i"].duty(32, c), 1.0)
    kq, vq = code_offset(lambda c: fits["q"].duty(32, c), -1.0)
    inj["r4"] = {"dty_i": ki, "dty_q": kq}
    made["r4_inject_pct"] = vi - vq
    return inj, made


def straddle(chosen, plus, minus, thr, base):
    """For each of the eight codes, the monitor's reading (transistor edges and duties, the
    measured thresholds, the four chop states combined: the mean of their thresholds, where the
    engine's mean code lands) one code below and one above the chosen code,
    the others at their chosen codes: the code straddles the null when the reading is at or below
    it one code down and at or above it one code up. plus/minus: {'dly': state, 'dty': state}, every
    delay (duty) code one up (down) at once; a phase's own edge and duty there stand in for its
    code alone (the four slices are separate). A code counts only where every state reads with the
    right sense. thr: {sel: {(chop, rot): (thr, sense)}}, all four states (a missing one raises).
    Returns ({code: (below, above)}, count)."""
    thr = meas.normalise_thr(thr)
    res, count = {}, 0
    for n, (kind, p) in enumerate([("dly", x) for x in meas.PHASES] + [("dty", x) for x in meas.PHASES]):
        sel = meas.PHASES.index(p) + (4 if kind == "dty" else 0)
        null = meas.combined_null(thr, sel)
        senses_ok = all(thr[sel][st][1] == 1 for st in meas.CHOP_STATES)
        vals = []
        for st in (minus[kind], plus[kind]):
            rise = dict(chosen["rise"])
            duty = dict(chosen["duty"])
            rise[p], duty[p] = st["rise"][p], st["duty"][p]
            e, d = meas.errors_of(rise, duty, base)
            vals.append(meas.reading_of(e, d, sel) - null)
        ok = vals[0] <= 0 <= vals[1] and senses_ok
        count += int(ok)
        res[f"{kind}_{p}"] = tuple(vals)
    return res, count


def check_netlist(net):
    """The cells' netlist holds qdiv and a mon with the port list the decks use and the nets
    they read; raises BenchError otherwise."""
    mon = re.search(r"^\.subckt\s+mon\b([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends", net, re.S | re.I | re.M)
    if not mon:
        raise BenchError("the cells' netlist holds no subcircuit mon")
    ports = tuple(w.lower() for w in mon.group(1).replace("\n+", " ").split() if "=" not in w)
    if ports != decks.MON_PORTS:
        raise BenchError("the monitor's ports are " + " ".join(ports) + "; the decks use " + " ".join(decks.MON_PORTS))
    for key, node in decks.MON_NODES.items():
        if not re.search(rf"\s{re.escape(node)}(\s|$)", mon.group(2), re.M):
            raise BenchError(f"the monitor names no net {node} (its {key}); the decks read or hold it")
    if not re.search(r"^\.subckt\s+qdiv\b", net, re.I | re.M):
        raise BenchError("the cells' netlist holds no subcircuit qdiv")


def main():
    need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        print("qtrim: run by signoff (missing " + ", ".join(missing) + ")", file=sys.stderr)
        return 2
    t_start = time.time()
    global VDD
    corner, VDD = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    wd = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"# qtrim at {corner}, vdd {VDD} V, seed {seed}; monitor: the cells' netlist's mon")
    names = list(meas.PHASES) + ["xa", "xb"]
    try:
        check_netlist(netlist.read_text())

        # 1 and 2: the steps run with pass b at its end; pass a, then the polarity run, beside it
        seg_steps = steps_segments() + mon_pass("b", codes_b(), SEG_RESETTLE)
        seg_a = mon_pass("a", all_codes(), SETTLE0)
        sch, win, tstop = schedule(seg_steps)
        sch_a, win_a, tstop_a = schedule(seg_a)
        (wd / "qtrim_steps.sp").write_text(decks.divider_deck(
            header, netlist, sch, tstop, TMAX, wd / "steps.txt",
            "qtrim steps run, then the monitor's pass b", mon=mon_schedule(seg_steps)))
        (wd / "qtrim_pass_a.sp").write_text(decks.divider_deck(
            header, netlist, sch_a, tstop_a, TMAX, wd / "pass_a.txt",
            "qtrim monitor pass a: all codes 32", mon=mon_schedule(seg_a)))
        (wd / "qtrim_pol.sp").write_text(decks.polarity_deck(header, netlist))
        t1 = time.time()
        logs = run_decks([(wd / "qtrim_steps.sp", wd / "qtrim_steps.log", "qtrim_divider_done"),
                          (wd / "qtrim_pass_a.sp", wd / "qtrim_pass_a.log", "qtrim_divider_done"),
                          (wd / "qtrim_pol.sp", wd / "qtrim_pol.log", "qtrim_monitor_done")])
        steps_s = time.time() - t1
        ws = meas.read_wrdata(wd / "steps.txt", names)
        wa = meas.read_wrdata(wd / "pass_a.txt", names)
        st = states_of(ws, win)
        sa = states_of(wa, win_a)
        fits = build_fits(st)
        raw = st["dty32"]

        m_a, r_a, settle_a, load_a = pass_figures("a", wa, seg_a, sa)
        m_b, r_b, settle_b, load_b = pass_figures("b", ws, seg_steps, st)
        monfig = meas.parse_figures(logs["qtrim_pol.sp"][0])
        try:
            pol = meas.polarity(int(monfig["pol_c0"]), int(monfig["pol_c1"]))
        except KeyError as exc:
            raise BenchError(f"polarity run: no figure {exc}") from exc
        except ValueError as exc:
            raise BenchError(f"polarity run: {exc}") from exc
        thr, gain = meas.monitor_thresholds(m_a, m_b, r_a, r_b, pol, MIN_STEP)

        # pass a against the steps run at codes 32: the same circuit and mismatch
        rep_deg = rep_pct = 0.0
        for st_ in [x for x in decks.MON_STATES if x[1:] == (0, 0)]:      # the idle monitor's rotation
            s_a = sa[mon_label("a", st_)]
            for p in meas.PHASES:
                for ref in (st["dty32"], st["dly32"]):
                    rel_a = s_a["rise"][p] - s_a["rise"]["i"]
                    rel_s = ref["rise"][p] - ref["rise"]["i"]
                    rep_deg = max(rep_deg, abs(meas.wrap180(rel_a - rel_s)))
                    rep_pct = max(rep_pct, abs(s_a["duty"][p] - ref["duty"][p]))
        if rep_deg > REPEAT_MAX_DEG or rep_pct > REPEAT_MAX_PCT:
            raise BenchError(f"pass a differs from the steps run at codes 32 by {rep_deg:.3f} deg, {rep_pct:.3f} %:"
                             " the runs do not hold the same divider and mismatch")
        # the phases' edges at the monitor's input over pass a (after its settling segment)
        edges = {p: meas.transition_times(wa["t"], wa[p], VDD, SETTLE0, tstop_a) for p in meas.PHASES}

        # 3: the engine, the sample and its cases
        inj, made = case_injections(fits)
        cfg = {"fits": {p: f.as_dict() for p, f in fits.items()},
               "thr": meas.thr_json(thr),
               "cases": [{"name": "sample"}] + [{"name": c, "inject": inj[c]} for c in CASES]}
        (wd / "engine_in.json").write_text(json.dumps(cfg, indent=1))
        import qtrim_engine
        t2 = time.time()
        eng = qtrim_engine.run(wd / "engine_in.json", wd / "engine_out.json", wd / "engine")
        engine_s = time.time() - t2
        chosen = eng["sample"]["physical"]

        # 4: final runs
        def shifted(kind, k):
            c = dict(chosen)
            for p in meas.PHASES:
                c[f"{kind}_{p}"] = meas.clamp(c[f"{kind}_{p}"] + k)
            return c
        f1 = [("chosen", chosen, SETTLE0_FINAL), ("dly+1", shifted("dly", 1), SEG_SMALL),
              ("dly-1", shifted("dly", -1), SEG_SMALL), ("dty+1", shifted("dty", 1), SEG_SMALL),
              ("dty-1", shifted("dty", -1), SEG_SMALL)]
        f2 = [(c, eng[c]["physical"], SETTLE0_FINAL if k == 0 else SEG) for k, c in enumerate(CASES)]
        sch1, win1, ts1 = schedule(f1)
        sch2, win2, ts2 = schedule(f2)
        (wd / "qtrim_final.sp").write_text(decks.divider_deck(header, netlist, sch1, ts1, TMAX,
                                                              wd / "final.txt", "qtrim final run: the chosen codes"))
        (wd / "qtrim_cases.sp").write_text(decks.divider_deck(header, netlist, sch2, ts2, TMAX,
                                                              wd / "cases.txt", "qtrim final run: the cases"))
        t3 = time.time()
        flogs = run_decks([(wd / "qtrim_final.sp", wd / "qtrim_final.log", "qtrim_divider_done"),
                           (wd / "qtrim_cases.sp", wd / "qtrim_cases.log", "qtrim_divider_done")])
        final_s = time.time() - t3
        fs = states_of(meas.read_wrdata(wd / "final.txt", names), win1)
        cs = states_of(meas.read_wrdata(wd / "cases.txt", names), win2)
    except (BenchError, ValueError, RuntimeError, OSError) as exc:
        print(f"qtrim: {exc}", file=sys.stderr)
        return 1

    model = meas.Fitted(fits, thr)
    base = fits["i"].rise_mid
    strad, count = straddle(fs["chosen"], {"dly": fs["dly+1"], "dty": fs["dty+1"]},
                            {"dly": fs["dly-1"], "dty": fs["dty-1"]}, thr, base)
    e, d = model.state(chosen)
    pred_sp = meas.spacings({p: e[p] + meas.NOMINAL_DEG[p] for p in meas.PHASES})

    out = []
    fig = lambda n, v: out.append(f"{n} = {v:.6g}")   # noqa: E731
    fig("quad_err_deg", fs["chosen"]["quad_err"])
    fig("duty_err_pct", fs["chosen"]["duty_err"])
    fig("quad_raw_deg", raw["quad_err"])
    fig("duty_raw_pct", raw["duty_err"])
    fig("straddle_ok", int(count == 8))
    fig("straddle_count", count)
    for c in CASES:
        fig(f"{c}_quad_err_deg", cs[c]["quad_err"])
        fig(f"{c}_duty_err_pct", cs[c]["duty_err"])
    for k, v in made.items():
        fig(k, v)
    for c in CASES:
        for k, v in inj[c].items():
            fig(f"{c}_offset_{k}", v)
    for k in sorted(chosen):
        fig(f"code_{k}", chosen[k])
    for n, s in zip(("iq", "qib", "ibqb", "qbi"), fs["chosen"]["spacing"]):
        fig(f"spacing_{n}_deg", s)
    for p in meas.PHASES:
        fig(f"duty_{p}_pct", fs["chosen"]["duty"][p])
    for n, s in zip(("iq", "qib", "ibqb", "qbi"), raw["spacing"]):
        fig(f"raw_spacing_{n}_deg", s)
    for p in meas.PHASES:
        fig(f"raw_duty_{p}_pct", raw["duty"][p])
        f = fits[p]
        fig(f"step_dly_{p}_deg", (f.rise(40, 32) - f.rise(24, 32)) / 16)
        fig(f"step_dty_{p}_pct", (f.duty(32, 40) - f.duty(32, 24)) / 16)
        fig(f"edge_dty_{p}_deg", (f.rise(32, 40) - f.rise(32, 24)) / 16)
    fig("fit_quad_err_deg", meas.worst_spacing(pred_sp))
    fig("fit_duty_err_pct", max(abs(x) for x in d.values()))
    fig("mid_repeat_deg", max(abs(meas.wrap180(st["dly32"]["rise"][p] - st["dty32"]["rise"][p]
                                               - st["dly32"]["rise"]["i"] + st["dty32"]["rise"]["i"]))
                              for p in meas.PHASES))
    fig("mon_repeat_deg", rep_deg)
    fig("mon_repeat_pct", rep_pct)
    fig("mon_load_deg", max(v[0] for ld in (load_a, load_b) for v in ld.values()))
    fig("mon_load_pct", max(v[1] for ld in (load_a, load_b) for v in ld.values()))
    for p in meas.PHASES:
        fig(f"edge_rise_{p}_ps", edges[p][0] * 1e12)
        fig(f"edge_fall_{p}_ps", edges[p][1] * 1e12)
    fig("mon_polarity", pol)
    fig("mon_pol_diff_mv", monfig["pol_diff0_mv"])
    fig("mon_settle_deg", max(abs(sv[k] / gain[k]) for sv in (settle_a, settle_b) for k in sv if k[0] < 4))
    fig("mon_settle_pct", max(abs(sv[k] / gain[k]) for sv in (settle_a, settle_b) for k in sv if k[0] >= 4))
    for s in range(8):
        for c, r in meas.CHOP_STATES:
            fig(f"mon_thr_s{s}_{c}{r}", thr[s][(c, r)][0])
            fig(f"mon_gain_s{s}_{c}{r}_mv", 1000 * gain[(s, c, r)])
        fig(f"mon_null_s{s}", meas.combined_null(thr, s))
        fig(f"mon_step_s{s}", sum(r_b[(s, c, r)] - r_a[(s, c, r)] for c, r in meas.CHOP_STATES) / 4)
        fig(f"mon_sense_ok_s{s}", int(all(thr[s][k][1] == 1 for k in meas.CHOP_STATES)))
    for k, (lo, hi) in strad.items():
        fig(f"straddle_{k}_below", lo)
        fig(f"straddle_{k}_above", hi)
    fig("decisions", eng["sample"]["decisions"])
    fig("steps_s", steps_s)
    for name, (_, wall) in logs.items():
        fig(f"wall_{pathlib.Path(name).stem}_s", wall)
    fig("engine_s", engine_s)
    fig("final_s", final_s)
    for name, (_, wall) in flogs.items():
        fig(f"wall_{pathlib.Path(name).stem}_s", wall)
    fig("sample_s", time.time() - t_start)
    print("\n".join(out))
    return 0


VDD = 1.8

if __name__ == "__main__":
    sys.exit(main())
