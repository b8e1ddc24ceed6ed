"""qtrim bench: the trim on the extracted quadrature divider with the monitor, in one mismatch sample.

Feeds rows quad_err (qtrim.quad_err_deg), duty_err (qtrim.duty_err_pct) and the stretch rows
quad_err_untrimmed (qtrim.quad_raw_deg) and duty_err_untrimmed (qtrim.duty_raw_pct); the cases'
figures (s1_*, r3_*, r4_*) feed the project's own rows of the design review's S1, R3 and R4.
Run by signoff once per corner and sample (SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_SEED, SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST set); every deck is written into SIGNOFF_DIR and includes the
corner's header (with the sample's mismatch) and the cells' netlist (qdiv: the drawn divider's
extraction). Design review R33: the engine's 144 decisions, 150 ns each, do not fit a transient, so
  1. steps run (transistors): the extracted divider, loaded with 40 fF and the monitor's input,
     driven as the quad bench drives it; one transient that steps every phase's codes by PWL
     sources: the duty codes 0, 8, .. 56, 63 (delay codes at 32), then the delay codes 0, 16, 32,
     48, 63 (duty codes at 32). Each segment's edges are read over its last two periods. The
     duty sweep rises by eight codes a segment (six periods each), since a duty code's rails take
     nanoseconds to settle after a large step. The raw figures (quad_raw_deg, duty_raw_pct) are the sweep's
     mid-code segment.
  2. monitor run (transistors, beside the steps run): ip/mon.sp alone with the sample's mismatch,
     ideal phases (benches/qtrim_decks.py, monitor_deck): each selection and chop state's reading
     at zero and at a known input (the XOR pair's mean difference, what the averages settle to),
     as thresholds in degrees (sel 0..3) or % (sel 4..7), and the comparator's polarity in each
     chop state. The comparator's own offset is left out: it changes sign with chop and cancels
     in the mean of the two chop states' searches; the qmon bench holds the monitor whole.
  3. the engine: rtl/hl_trim.sv in Icarus through cocotb (benches/qtrim_engine.py) deciding on the
     fit (each phase's rising edge and duty piecewise linear in each code through the measured
     codes, the monitor as the architecture's reading with the measured thresholds), for the
     sample and for each case.
  4. final runs (transistors, two beside each other): the chosen codes, then every delay code
     +1 and -1 and every duty code +1 and -1 (the straddle check), and the cases at their
     physical codes. quad_err_deg and duty_err_pct are measured there.
  5. cases, in every sample, each a fixed physical error the engine does not see: a code offset
     added to the engine's code before it reaches the divider (clamped to 0..63), sized from this
     sample's fit at code 32: s1 Ib alone 5 deg late (dly_ib); r3 duty +2 % on I and on Ib
     (dty_i, dty_ib); r4 a 2 % I/Q duty difference (dty_i +1 %, dty_q -1 %). The duty offsets
     also move those phases' rising edges, as the duty code does.
Prints "name = number": quad_err_deg duty_err_pct quad_raw_deg duty_raw_pct straddle_ok
straddle_count s1_quad_err_deg s1_duty_err_pct r3_quad_err_deg r3_duty_err_pct r4_quad_err_deg
r4_duty_err_pct sample_s, and beside them the codes, the steps at mid-code, the monitor's
thresholds, the fit's own prediction of the trimmed figures and each run's wall time.
Exits 1 when a simulation fails or a measurement cannot be made; 2 when run outside signoff
without its variables.
"""
from __future__ import annotations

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
SETTLE0 = 14e-9                      # first segment of the steps run: coupling caps and self-bias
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
RUN_TIMEOUT = 3600
# The monitor's internal nets that its run reads (first cut and second cut alike must name them):
MON_NODES = {"xa": "x_a", "xb": "x_b", "a1": "a1", "a2": "a2", "b1": "b1", "b2": "b2"}
CASES = ("s1", "r3", "r4")


class BenchError(Exception):
    pass


def all_codes(dly=32, dty=32):
    c = {f"dly_{p}": dly for p in meas.PHASES}
    c.update({f"dty_{p}": dty for p in meas.PHASES})
    return c


def schedule(segments):
    """[(label, codes, length)] -> [(t_start, codes)], [(label, t0, t1)] measure windows, t_stop."""
    t, sch, win = 0.0, [], []
    for label, codes, length in segments:
        sch.append((t, codes))
        win.append((label, t + length - MEAS, t + length))
        t += length
    return sch, win, t + 0.05e-9


def steps_segments():
    seg = [(f"dty{c}", all_codes(dty=c), SETTLE0 if k == 0 else SEG_DTY) for k, c in enumerate(DTY_CODES)]
    seg += [(f"dly{c}", all_codes(dly=c), SEG_RESETTLE if k == 0 else SEG) for k, c in enumerate(DLY_CODES)]
    return seg


def run_ngspice(deck, log, marker):
    """Starts ngspice on a deck; returns the process (log written as it runs)."""
    fh = open(log, "w")
    return subprocess.Popen(["ngspice", "-b", str(deck)], stdout=fh, stderr=subprocess.STDOUT,
                            cwd=str(deck.parent)), fh, log, marker


def wait_ngspice(job):
    proc, fh, log, marker = job
    try:
        rc = proc.wait(timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        proc.kill()
        raise BenchError(f"{log.name}: time-out after {RUN_TIMEOUT} s")
    finally:
        fh.close()
    text = pathlib.Path(log).read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if re.search(r"^\s*error|timestep too small|simulation\(s\) aborted|no such vector", ln, re.I)]
    if rc != 0 or bad or f"{marker} = 1" not in text:
        raise BenchError(f"{log.name}: ngspice failed (exit {rc}); " + "; ".join(bad[:3] or ["no end marker"]))
    return text


def states_of(waves, windows):
    out = {}
    for label, t0, t1 in windows:
        try:
            out[label] = meas.phase_state(waves, VDD / 2, t0, t1, FIN)
        except ValueError as exc:
            raise BenchError(f"segment {label}: {exc}") from exc
    return out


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
    measured thresholds, both chop states combined) one code below and one above the chosen code,
    the others at their chosen codes: the code straddles the null when the reading is at or below
    it one code down and at or above it one code up. plus/minus: {'dly': state, 'dty': state}, every
    delay (duty) code one up (down) at once; a phase's own edge and duty there stand in for its
    code alone (the four slices are separate). Returns ({code: (below, above)}, count)."""
    res, count = {}, 0
    for n, (kind, p) in enumerate([("dly", x) for x in meas.PHASES] + [("dty", x) for x in meas.PHASES]):
        sel = meas.PHASES.index(p) + (4 if kind == "dty" else 0)
        t0, s0 = thr[sel][0]
        t1, s1 = thr[sel][1]
        null = (t0 + t1) / 2
        vals = []
        for st in (minus[kind], plus[kind]):
            rise = dict(chosen["rise"])
            duty = dict(chosen["duty"])
            rise[p], duty[p] = st["rise"][p], st["duty"][p]
            e, d = meas.errors_of(rise, duty, base)
            vals.append(meas.reading_of(e, d, sel) - null)
        ok = vals[0] <= 0 <= vals[1] and s0 == 1 and s1 == 1
        count += int(ok)
        res[f"{kind}_{p}"] = tuple(vals)
    return res, count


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
    try:
        net = netlist.read_text()
        mon_body = re.search(r"^\.subckt\s+mon\b(.*?)^\.ends", net, re.S | re.I | re.M)
        if not mon_body:
            raise BenchError("the cells' netlist holds no subcircuit mon")
        for key, node in MON_NODES.items():
            if not re.search(rf"\s{re.escape(node)}(\s|$)", mon_body.group(1), re.M):
                raise BenchError(f"the monitor names no net {node} (its {key}); the monitor run reads it")
        if not re.search(r"^\.subckt\s+qdiv\b", net, re.I | re.M):
            raise BenchError("the cells' netlist holds no subcircuit qdiv")

        # 1 and 2: steps run and monitor run, side by side
        sch, win, tstop = schedule(steps_segments())
        (wd / "qtrim_steps.sp").write_text(decks.divider_deck(header, netlist, sch, tstop, TMAX,
                                                              wd / "steps.txt", "qtrim steps run"))
        (wd / "qtrim_mon.sp").write_text(decks.monitor_deck(header, netlist, MON_NODES, wd / "mon"))
        t1 = time.time()
        jobs = [run_ngspice(wd / "qtrim_steps.sp", wd / "qtrim_steps.log", "qtrim_divider_done"),
                run_ngspice(wd / "qtrim_mon.sp", wd / "qtrim_mon.log", "qtrim_monitor_done")]
        errs, logs = [], []
        for j in jobs:
            try:
                logs.append(wait_ngspice(j))
            except BenchError as exc:
                errs.append(str(exc))
        if errs:
            raise BenchError("; ".join(errs))
        mon_log = logs[1]
        steps_s = time.time() - t1
        st = states_of(meas.read_wrdata(wd / "steps.txt", list(meas.PHASES)), win)
        fits = build_fits(st)
        raw = st["dty32"]

        ma = meas.state_means(meas.read_wrdata(wd / "mon_a.txt", ["xa", "xb", "vdd"]), decks.MON_STATES,
                              decks.MON_STATE, decks.MON_SETTLE, decks.MON_TP)
        mb = meas.state_means(meas.read_wrdata(wd / "mon_b.txt", ["xa", "xb", "vdd"]), decks.MON_STATES,
                              decks.MON_STATE, decks.MON_SETTLE, decks.MON_TP)
        monfig = meas.parse_figures(mon_log)
        try:
            pol = meas.polarity(int(monfig["pol_c0"]), int(monfig["pol_c1"]))
        except KeyError as exc:
            raise BenchError(f"monitor run: no figure {exc}") from exc
        except ValueError as exc:
            raise BenchError(f"monitor run: {exc}") from exc
        expect = {s: (decks.SHIFT[meas.PHASES[s]] if s < 4 else decks.DUTY[meas.PHASES[s - 4]]) for s in range(8)}
        thr = meas.monitor_thresholds(ma, mb, expect, pol)

        # 3: the engine, the sample and its cases
        inj, made = case_injections(fits)
        cfg = {"fits": {p: f.as_dict() for p, f in fits.items()},
               "thr": {s: {c: list(v) for c, v in d.items()} for s, d in thr.items()},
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
        jobs = [run_ngspice(wd / "qtrim_final.sp", wd / "qtrim_final.log", "qtrim_divider_done"),
                run_ngspice(wd / "qtrim_cases.sp", wd / "qtrim_cases.log", "qtrim_divider_done")]
        errs = []
        for j in jobs:
            try:
                wait_ngspice(j)
            except BenchError as exc:
                errs.append(str(exc))
        if errs:
            raise BenchError("; ".join(errs))
        final_s = time.time() - t3
        fs = states_of(meas.read_wrdata(wd / "final.txt", list(meas.PHASES)), win1)
        cs = states_of(meas.read_wrdata(wd / "cases.txt", list(meas.PHASES)), win2)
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
    fig("mon_polarity", pol)
    fig("mon_pol_diff_mv", monfig["pol_diff0_mv"])
    for s in range(8):
        for c in (0, 1):
            fig(f"mon_thr_s{s}_c{c}", thr[s][c][0])
        fig(f"mon_null_s{s}", (thr[s][0][0] + thr[s][1][0]) / 2)
        fig(f"mon_sense_ok_s{s}", int(thr[s][0][1] == 1 and thr[s][1][1] == 1))
    for k, (lo, hi) in strad.items():
        fig(f"straddle_{k}_below", lo)
        fig(f"straddle_{k}_above", hi)
    fig("decisions", eng["sample"]["decisions"])
    fig("steps_s", steps_s)
    fig("engine_s", engine_s)
    fig("final_s", final_s)
    fig("sample_s", time.time() - t_start)
    print("\n".join(out))
    return 0


VDD = 1.8

if __name__ == "__main__":
    sys.exit(main())
