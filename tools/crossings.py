#!/usr/bin/env python3
"""The crossings' results table: each block's shortest bench at each crossing of the specification's
ranges, from the runs of `make crossings` (crossings/crossings.mk).

    python3 tools/crossings.py build/crossings/runs --out build/crossings/results.md [--expect BENCH/CORNER ...]

Reads, for each run, RUNS/BENCH/CORNER.log (the printout of `signoff sim crossings/crossings.toml
BENCH --corner CORNER`, ended by the make rule's line "crossings: exit N, wall S s, TIME") and
RUNS/BENCH/CORNER/run.log or command.log (the bench's own printout: a deck's, a command's), whose
"name = number" lines are its figures.
Each run's status:
  - the rows that signoff judged on it ("row NAME, met|missed ...": the specification's rows, the
    project's and the block figures that crossings/crossings.toml holds as rows), as signoff says;
  - the block figures that the benches print under names that carry the corner (the divider's) or
    that no row holds, against the criteria of OWN below (each names where its limit comes from);
  - FAILED when the run left no figure (ngspice or the bench stopped) or signoff measured no value
    for one of its rows (a time-out, or measures that found no edge).
Runs made outside signoff (the divider's direct runs) say so in the run column; their figures are
judged against OWN. A figure printed more than once (the model's bw_mhz and peaking_db, one for each
band and lock voltage) is shown as its range and count; signoff's row line then names the range and
how many values fall outside the limit. Stretch rows (stretch = true in the configuration) that miss
are listed apart: they gate nothing. The model's four figures (REQUIRED) must be printed, as numbers.
Also the bias's change of each current against its tt run (bias/tt), when that run is there.
Writes the table as markdown and exits 1 when an expected run is missing, a log is garbled (no exit
line, a row line it cannot read, a figure that is not a number) or a run failed: never a silent pass.
"""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

EXIT_RE = re.compile(r"^crossings: exit (\d+), wall (\d+) s\b")
ROW_RE = re.compile(r"^row (\S+), (met|missed)(?: on the (schematic|extracted)[^:]*)?: "
                    r"(\S+) ?(\S*) \(((?:at least|at most) [^,()]+(?:, at most [^,()]+)?)\) at (\S+?)"
                    r"(?:; (\d+) values from (\S+) to (\S+?)(?:, (\d+) outside)?)?$")
UNMEASURED_RE = re.compile(r"^row (\S+), not measured: (.*)$")
BOUND_RE = re.compile(r"(at least|at most) ([^,\s]+)")
FIG_RE = re.compile(r"^([a-z][a-z0-9_.\-]*)\s*=\s*(\S+)")
# the corner label that benches/divider.py puts in its figures' names on a direct crossing run
DIRECT_LABEL_RE = re.compile(r"_(?:tt|ss|ff)_t-?[0-9.]+_v[0-9.]+_res(?:high|low|typ)_cap(?:high|low|typ)")

BLOCK = {"bias": "bias", "pfd_pulse": "pfd", "cp_hold": "cp", "cp_match": "cp", "cp_step": "cp",
         "vwin": "vwin", "divider": "presc, counters, retime", "quad": "qdiv", "qstart": "qdiv (from power-up)",
         "divider_op": "presc, counters, retime", "divider_chain": "presc, counters, retime",
         "qmon": "mon", "vco_ends": "vco", "model": "loop model (all blocks)"}

# Figures shown in the table, by bench (a trailing * matches any middle part of a divider figure).
SHOW = {
    "bias": ["ib_vco_ua", "ib_cp_ua", "vb_cml_tail_ua", "t_up_ramp10n_us", "t_up_en_us", "start_diff_pct"],
    "pfd_pulse": ["reset_up_ps", "reset_dn_ps", "lead_q_fc", "lag_q_fc", "sign_ok"],
    "cp_hold": ["park_us", "release_us", "up_ua", "dn_ua"],
    "cp_match": ["match_pct"],
    "cp_step": ["settle_ns", "overshoot_pct"],
    "vwin": ["vth_lo_v", "vth_hi_v", "hyst_lo_mv", "hyst_hi_mv"],
    "quad": ["skew_deg", "duty_pct", "ratio", "pwr_mw"],
    "qstart": ["start_err", "t_start_us", "start_amp_v", "tank_amp_v", "ftank_ghz"],
    "qmon": ["sign_ok", "offset_deg", "gain_mv_deg", "comp_offset_mv", "power_uw"],
    "vco_ends": ["fmin_ghz", "fmax_ghz", "overlap_pct", "swing_side_min_v", "swing_side_max_v", "stress_v",
                 "amp_side_min_v", "amp_side_max_v", "ib_vco_min_ua", "ib_vco_max_ua", "idd_max_ma",
                 "settle_amp_max_mv"],
    # the model prints bw_mhz and peaking_db once for every band and lock voltage: shown as their range
    "model": ["bw_mhz", "peaking_db", "lock_time_us", "jitter_ps"],
    "divider": ["*_division_misses", "*_ratio_misses", "*_fb_misses", "*_still_pck_low", "*_osc_to_fb_ps"],
}
SHOW["divider_op"] = SHOW["divider_chain"] = SHOW["divider"]

# Benches that hold the drawn divider, whose extraction the configuration simulates ([[cell]] qdiv):
# signoff's row lines name the schematic of the other cells, so the run column adds it.
EXTRACTED = {"quad": "qdiv", "model": "qdiv"}

# Figures a bench must print: a run without one of them failed, and a line of one of them whose value
# is not a number is a garbled log (other 'name = text' lines are ngspice's own and are passed over).
REQUIRED = {"model": ["bw_mhz", "peaking_db", "lock_time_us", "jitter_ps"]}

# Own criteria for figures that no row holds: (pattern, 'eq' | 'max' | 'min', limit, where the limit comes from).
OWN = {
    "divider": [
        (r".*_division_misses$", "eq", 0, "architecture, presc and counters rows: divide right from 0.4 V a side"),
        (r".*_ratio_misses$", "eq", 0, "architecture, presc row: ratio 4 or 5 from 0.4 V a side"),
        (r".*_fb_misses$", "eq", 0, "architecture, retime row: one fb edge a division"),
        (r".*_cg_misses$", "eq", 0, "architecture, counters row: Gray count of pck"),
        (r".*_mc_late$", "eq", 0, "architecture, counters row: mc settles within one pck cycle"),
        (r".*_ps_pairs_missing$", "eq", 0, "the chain ran every (P, S) pair"),
        (r".*_still_pck_low$", "eq", 1, "architecture, counters row: pck rests low when the tank is still"),
    ],
    "bias": [
        (r"^start_diff_pct$", "max", 1.0, "architecture, bias row: start-up shown (the three start-ups end "
                                          "within 1 % of one another)"),
    ],
}


OWN["divider_op"] = OWN["divider_chain"] = OWN["divider"]


class CrossingsError(Exception):
    """A run that is missing or whose log cannot be read."""


def parse_number(text, where):
    try:
        v = float(text)
    except ValueError:
        raise CrossingsError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(v):
        raise CrossingsError(f"{where}: {text!r} is not finite")
    return v


def read_log(path):
    """(exit code, wall s, rows, text) of a run's sim printout; rows: dicts of name, met, netlist, value,
    unit and bounds (signoff's words, e.g. 'at least 150, at most 300')."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: missing")
    text = path.read_text()
    lines = text.splitlines()
    ends = [EXIT_RE.match(ln) for ln in lines]
    ends = [m for m in ends if m]
    if len(ends) != 1:
        raise CrossingsError(f"{path}: {len(ends)} exit lines (one expected)")
    if not any(ln.strip() and not EXIT_RE.match(ln) for ln in lines):
        raise CrossingsError(f"{path}: no printout of signoff sim before the exit line")
    rows = []
    for ln in lines:
        if not ln.startswith("row "):
            continue
        u = UNMEASURED_RE.match(ln)
        if u:                              # signoff had no value: a run that timed out or broke
            rows.append({"name": u[1], "met": False, "netlist": "", "value": None, "unit": "",
                         "bounds": "", "why": u[2]})
            continue
        m = ROW_RE.match(ln)
        if not m:
            raise CrossingsError(f"{path}: cannot read the row line {ln!r}")
        name, verdict, net, value, unit, bounds, _, count, lo, hi, outside = m.groups()
        for _, lim in BOUND_RE.findall(bounds):
            parse_number(lim, f"{path}: row {name} limit")
        row = {"name": name, "met": verdict == "met", "netlist": net or "",
               "value": parse_number(value, f"{path}: row {name}"), "unit": unit, "bounds": bounds}
        if count:                          # a figure printed more than once: signoff names its range
            row.update(count=int(count), lo=parse_number(lo, f"{path}: row {name} range"),
                       hi=parse_number(hi, f"{path}: row {name} range"), outside=int(outside or 0))
        rows.append(row)
    return int(ends[0][1]), int(ends[0][2]), rows, text


def read_series(path, required=()):
    """{name: [values in printed order]} of the 'name = number' lines of a bench's printout (the first
    word after '='). A line of a name in `required` whose value is not a number raises; other
    'name = text' lines are ngspice's own (options, paths) and are passed over."""
    path = Path(path)
    if not path.is_file():
        return {}
    series = {}
    for ln in path.read_text().splitlines():
        m = FIG_RE.match(ln.strip())
        if not m:
            continue
        try:
            v = float(m[2])
        except ValueError:
            if m[1] in required:
                raise CrossingsError(f"{path}: figure {m[1]} = {m[2]!r} is not a number") from None
            continue
        if not math.isfinite(v):
            raise CrossingsError(f"{path}: figure {m[1]} is {m[2]}")
        series.setdefault(m[1], []).append(v)
    return series


def read_figures(path, required=()):
    """{name: value} of the 'name = number' lines of a bench's printout; a name printed more than once
    keeps its last value here (read_series has them all, as signoff judges every value printed)."""
    return {k: v[-1] for k, v in read_series(path, required).items()}


def own_checks(bench, figs):
    """[(figure, value, ok, text)] of the OWN criteria that apply to the figures given."""
    out = []
    for pattern, op, limit, source in OWN.get(bench, []):
        for name in sorted(n for n in figs if re.match(pattern, n)):
            v = figs[name]
            ok = {"eq": v == limit, "max": v <= limit, "min": v >= limit}[op]
            word = {"eq": "=", "max": "<=", "min": ">="}[op]
            out.append((name, v, ok, f"{word} {limit:g} ({source})"))
    return out


def change_pct(value, reference):
    """Change of value against reference, in % of the reference."""
    if reference == 0:
        raise CrossingsError("reference value 0")
    return 100.0 * (value - reference) / reference


def shown(bench, figs):
    """The names of the figures the table shows for a bench, in SHOW's order (divider patterns expanded)."""
    names = []
    for key in SHOW.get(bench, []):
        if key.startswith("*"):
            names += sorted(n for n in figs if n.endswith(key[1:]))
        elif key in figs:
            names.append(key)
    return names


def short(name, corner):
    """A divider figure's name without its corner label (the crossing's name, or a direct run's label)."""
    return DIRECT_LABEL_RE.sub("", name.replace(f"_{corner}", ""), count=1)


def fmt(v):
    return f"{v:.4g}"


def fmt_series(values):
    """One value as it is; several as 'least..greatest (n values)'."""
    if len(values) == 1:
        return fmt(values[0])
    return f"{fmt(min(values))}..{fmt(max(values))} ({len(values)} values)"


def judge_run(bench, corner, runs_dir, reference=None, stretch=()):
    """One run: dict with block, bench, corner, figures text, status, misses, stretch misses, netlist,
    wall, failed. `stretch`: names of the rows that are stretch goals (printed, gating nothing): their
    misses are listed apart."""
    log = Path(runs_dir) / bench / f"{corner}.log"
    rc, wall, rows, text = read_log(log)
    series = {}
    for name in ("run.log", "command.log"):       # a deck's printout, a command bench's printout
        for k, v in read_series(Path(runs_dir) / bench / corner / name, REQUIRED.get(bench, ())).items():
            series[k] = series.get(k, []) + v
    figs = {k: v[-1] for k, v in series.items()}
    for r in rows:                       # a row's figure counts even where the bench's printout is short
        if r["value"] is not None:
            figs.setdefault(r["name"], r["value"])
    unmeasured = [r for r in rows if r["value"] is None]
    lacking = [n for n in REQUIRED.get(bench, []) if n not in series]
    failed = not figs or bool(unmeasured) or bool(lacking) or (rc != 0 and not rows and bench not in OWN)
    nets = sorted({r["netlist"] for r in rows if r["netlist"]}) or (["extracted"] if bench == "quad" else ["schematic"])
    def missed(r):
        text = f"{r['name']} {fmt(r['value'])} {r['unit']} ({r['bounds']})".replace("  ", " ")
        if r.get("count"):
            text += f", {r['outside']} of {r['count']} values outside"
        return text
    misses = [missed(r) for r in rows if not r["met"] and r["value"] is not None and r["name"] not in stretch]
    stretch_misses = [missed(r) for r in rows if not r["met"] and r["value"] is not None and r["name"] in stretch]
    misses += [f"{r['name']} not measured: {r['why']}" for r in unmeasured]
    misses += [f"{short(n, corner)} = {fmt(v)} ({t})" for n, v, ok, t in own_checks(bench, figs) if not ok]
    judged = len(rows) + len(own_checks(bench, figs))
    parts = [f"{short(n, corner)} {fmt_series(series[n]) if n in series else fmt(figs[n])}" for n in shown(bench, figs)]
    if bench == "bias" and reference and corner != "tt":
        for n in ("ib_vco_ua", "ib_cp_ua", "vb_cml_tail_ua"):
            if n in figs and n in reference:
                parts.append(f"{n} {change_pct(figs[n], reference[n]):+.1f} % of tt")
    if failed:
        if unmeasured:
            status = f"FAILED (exit {rc}; {'; '.join(misses)})"
        elif lacking:
            status = f"FAILED (exit {rc}, no {', '.join(lacking)})"
        else:
            status = f"FAILED (exit {rc}, no figures)"
    elif misses:
        status = "miss: " + "; ".join(misses)
    elif judged:
        status = f"pass ({judged} check{'s' if judged != 1 else ''})"
    else:
        status = "printed (no limit)"
    if stretch_misses and not failed:
        status += "; stretch goal missed (gates nothing): " + "; ".join(stretch_misses)
    run = "/".join(nets)
    if bench in EXTRACTED and "extracted" not in run:
        run += f" ({EXTRACTED[bench]} extracted)"
    if "never read $SIGNOFF_NETLIST" in text:
        run += " (through signoff sim, which did not judge it: the bench includes ip/ itself)"
    elif "direct run, not through signoff" in text:
        run += " (direct run of the bench with its crossing options)"
    return {"block": BLOCK.get(bench, bench), "bench": bench, "corner": corner, "figures": ", ".join(parts),
            "status": status, "misses": misses, "stretch_misses": stretch_misses, "netlist": run, "wall": wall,
            "failed": failed, "rc": rc}


def config_tables(config):
    """The configuration with its include: (its corners, its rows)."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    corners, rows = list(data.get("corner", [])), list(data.get("spec", []))
    if "include" in data:
        inc = tomllib.loads((ROOT / data["include"]).read_text())
        corners += inc.get("corner", [])
        rows += inc.get("spec", [])
    return corners, rows


def corners_of(config):
    """{name: 'process, vdd V, temp C, res/cap'} of the configuration's corners (its include too)."""
    return {c["name"]: f"{c['process']}, {c['vdd']} V, {c['temp']} °C, res {c.get('res', 'typ')} / "
                       f"cap {c.get('cap', 'typ')}" for c in config_tables(config)[0]}


def stretch_rows(config):
    """Names of the configuration's stretch rows (its include too)."""
    return {r["name"] for r in config_tables(config)[1] if r.get("stretch")}


def table(results, corners):
    out = ["# Crossings: each block's shortest bench at the crossings of the specification's ranges", "",
           "Generated by tools/crossings.py from the runs of `make crossings` (crossings/crossings.mk):",
           "`signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0` (the feedback divider's",
           "benches run directly with the crossing's options), one sample, no mismatch. Rows are judged by",
           "signoff against the specification's limits and the rows copied into the crossings' configuration;",
           "the divider's and the bias's own figures against the criteria named beside them. A figure printed",
           "once for each band and lock voltage shows its range. Model, schematic or extracted: the run column.", "",
           "| crossing | corner |", "|---|---|"]
    for name in sorted({r["corner"] for r in results}):
        out.append(f"| {name} | {corners.get(name, '?')} |")
    out += ["", "| block | bench | crossing | figures | status (limit) | run | wall (s) |", "|---|---|---|---|---|---|---|"]
    for r in results:
        out.append(f"| {r['block']} | {r['bench']} | {r['corner']} | {r['figures']} | {r['status']} | "
                   f"{r['netlist']} | {r['wall']} |")
    total = sum(r["wall"] for r in results)
    out += ["", f"Runs: {len(results)}; their wall times add to {total} s ({total / 60:.1f} min) on the shared machine.",
            f"Misses: {sum(1 for r in results if r['misses'])}; failed runs: {sum(1 for r in results if r['failed'])}.", ""]
    return "\n".join(out)


def discover(runs_dir):
    return sorted(f"{p.parent.name}/{p.stem}" for p in Path(runs_dir).glob("*/*.log"))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs", help="folder of the runs (build/crossings/runs)")
    ap.add_argument("--out", required=True, help="markdown table to write")
    ap.add_argument("--config", default=str(ROOT / "crossings" / "crossings.toml"))
    ap.add_argument("--expect", nargs="*", default=None, help="BENCH/CORNER runs that must be there")
    a = ap.parse_args(argv)
    errors = []
    names = discover(a.runs)
    for e in a.expect or []:
        if e not in names:
            errors.append(f"{e}: expected run missing")
    if not names:
        errors.append(f"{a.runs}: no runs")
    reference = None
    if "bias/tt" in names:
        try:
            reference = read_figures(Path(a.runs) / "bias" / "tt" / "run.log") or None
        except CrossingsError as exc:
            errors.append(str(exc))
    try:
        corners, stretch = corners_of(a.config), stretch_rows(a.config)
    except (OSError, tomllib.TOMLDecodeError, KeyError) as exc:
        errors.append(f"{a.config}: {exc}")
        corners, stretch = {}, set()
    results = []
    for n in names:
        bench, corner = n.split("/")
        try:
            results.append(judge_run(bench, corner, a.runs, reference, stretch))
        except CrossingsError as exc:
            errors.append(str(exc))
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(table(results, corners))
    errors += [f"{r['bench']}/{r['corner']}: {r['status']}" for r in results if r["failed"]]
    for r in results:
        if r["misses"]:
            print(f"crossings: {r['bench']} at {r['corner']}: {r['status']}")
    for e in errors:
        print(f"crossings: ERROR {e}", file=sys.stderr)
    print(f"crossings: {len(results)} runs, table in {a.out}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
