#!/usr/bin/env python3
"""Sizing tables swept from the kit: gm/ID, intrinsic gain, ft, cgg and threshold of the 1.8 V
MOSFETs, FO4 delay and edges of an inverter and of two kit cells, and the current density that a
CML pair needs for a given gm/ID.

    python3 tools/kit_tables.py --corner tt --out build/tables/tt      (make tables CORNER=tt)

--out names the corner's own folder; an --out whose last part is not the corner's name gets the
corner's folder inside it (build/tables -> build/tables/tt). The corner's process, supply,
temperature and passives come from the specification's corner table (the locked limits file).

One ngspice run per corner (the kit's models load once). Each device, W = 5 um, nf = 1, source and
body at 0, is biased at VGS 0..1.8 V in 10 mV steps at |VDS| = 0.9 V and 0.3 V; at each point an
operating point and a 1 MHz small-signal run on two copies of the device give, at its terminals:
  id   = drain current at the operating point
  gm   = Re(i_d / v_g)      (copy A, small signal on the gate, drain held)
  cgg  = Im(i_g / v_g) / w  (copy A, all the gate's capacitance: intrinsic, overlap, fringe)
  gds  = Re(i_d / v_d)      (copy B, small signal on the drain, gate held)
  vth  = the model's own threshold at that bias (BSIM4 instance value, magnitude)
and the tables derive gm/ID, gm/gds and ft = gm / (2 pi cgg). Terminal values include the model's
source and drain resistance. pfets are tabulated in magnitudes (VGS, VDS, ID, vth all as |.|).

Outputs (generated, never committed): DEVICE_L<L>_vds<VDS>.csv, delay.csv, density.csv,
summary.txt, and the deck and log of the run.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hushlane.limits.toml"
W_UM = 5.0
LENGTHS = (0.15, 0.25, 0.5, 1.0)
VDS_LIST = (0.9, 0.3)
VGS_STEP = 0.01
VGS_MAX = 1.8
F_AC = 1e6
GM_ID_TARGETS = (8.0, 10.0, 12.0, 15.0)
COLUMNS = "vgs,id_per_um,gm_id,gm_gds,ft_ghz,cgg_ff_per_um,vth"
# device -> (polarity, BSIM4 instance name inside the kit's subcircuit)
DEVICES = {
    "nfet_01v8": ("n", "msky130_fd_pr__nfet_01v8"),
    "pfet_01v8": ("p", "msky130_fd_pr__pfet_01v8"),
    "nfet_01v8_lvt": ("n", "msky130_fd_pr__nfet_01v8_lvt"),
    "pfet_01v8_lvt": ("p", "msky130_fd_pr__pfet_01v8_lvt"),
}
# The kit bins pfet_01v8_lvt from L = 0.35 um only; its two shortest lengths are replaced by 0.35.
PFET_LVT_LMIN = 0.35


class TableError(Exception):
    """The sweep could not run or its output could not be read whole."""


def lengths_of(device):
    """The lengths tabulated for a device: LENGTHS, clipped to the kit's shortest bin."""
    if device != "pfet_01v8_lvt":
        return list(LENGTHS)
    return sorted({max(length, PFET_LVT_LMIN) for length in LENGTHS})


def corner_of(name, limits=LIMITS):
    """The corner's process, vdd, temperature and passives, from the specification's corner table."""
    if not limits.is_file():
        raise TableError(f"no corner table: {limits} is missing")
    corners = {c["name"]: c for c in tomllib.loads(limits.read_text()).get("corner", [])}
    if name not in corners:
        raise TableError(f"corner {name!r} is not in {limits.name} (has {', '.join(sorted(corners)) or 'none'})")
    c = corners[name]
    return {"name": name, "process": c["process"], "vdd": float(c["vdd"]), "temp": float(c["temp"]),
            "res": c.get("res", "typ"), "cap": c.get("cap", "typ")}


def model_lines(corner, pdk_root):
    """The kit's section for the corner's process, written out with whole paths, with its passives
    swapped to the corner's (the kit pairs its res/cap corners with typical transistors only)."""
    lib = Path(pdk_root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not lib.is_file():
        raise TableError(f"kit model library missing: {lib}")
    m = re.search(rf"^\.lib {corner['process']}[ \t]*$(.*?)^\.endl", lib.read_text(), re.S | re.M)
    if not m:
        raise TableError(f"section {corner['process']} not in {lib}")
    lines = []
    for line in m[1].splitlines():
        words = line.split()
        if not words or not line.startswith("."):
            continue
        if words[0] == ".include":
            line = f".include {lib.parent / words[1].strip(chr(34) + chr(39))}"
        elif words[0] == ".lib":
            raise TableError(f"nested .lib in section {corner['process']}: not handled")
        lines.append(line)
    text = "\n".join(lines)
    if (corner["res"], corner["cap"]) != ("typ", "typ"):
        for old, new in (("parameters_res_nom", f"parameters_res_{corner['res']}"),
                         ("parameters_cap_nom", f"parameters_cap_{corner['cap']}"),
                         ("res_typical__cap_typical", f"res_{corner['res']}__cap_{corner['cap']}")):
            if old not in text:
                raise TableError(f"section {corner['process']} has no {old} to swap for the corner's passives")
            text = text.replace(old, new)
    for inc in re.findall(r"^\.include (\S+)", text, re.M):
        if not Path(inc).is_file():
            raise TableError(f"kit file missing: {inc}")
    return text


CROSSINGS = ROOT / "crossings" / "crossings.toml"


def deck_header(name, pdk_root, mismatch=False, seed=None):
    """The lines that a hand-run deck of a block bench starts with at corner `name`: the kit's section
    (its mismatch twin when mismatch), the seed, .temp and .param vdd. A name x_... is a crossing of
    crossings/crossings.toml, any other a corner of the specification's table (the Makefile's qdiv
    targets)."""
    c = corner_of(name, CROSSINGS if name.startswith("x_") else LIMITS)
    if mismatch:
        c = dict(c, process=c["process"] + "_mm")
    lines = [model_lines(c, pdk_root)]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {c['temp']:g}", f".param vdd={c['vdd']:g}"]
    return "\n".join(lines)


def junctions(w):
    """ad = as = 0.29 W um^2, pd = ps = 2 (W + 0.29) um (one finger), as the interfaces page fixes."""
    return f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def tag(device, length):
    return f"{device}_l{int(round(length * 100)):03d}"


def deck(corner, models):
    """The ngspice deck: every device twice (gate-driven A, drain-driven B), the FO4 chains, and a
    control block that prints a DCROW and an ACROW line per bias point and the delay measures."""
    vdd, out = corner["vdd"], []
    out.append(f"* kit tables, corner {corner['name']}: {corner['process']}, {vdd} V, {corner['temp']} C, "
               f"res {corner['res']}, cap {corner['cap']} (generated by tools/kit_tables.py)")
    out.append(models)
    out.append(f".temp {corner['temp']}")
    out.append(".options method=trap")
    # Bias sources: n devices see gate +VGS, drain +VDS; p devices gate -VGS, drain -VDS; source and body at 0.
    out.append("* bias: small signal on the gate of copies A, on the drain of copies B")
    for pol in "np":
        out.append(f"vg{pol}a g{pol}a 0 dc 0 ac 1")
        out.append(f"vd{pol}a d{pol}a 0 dc 0")
        out.append(f"vg{pol}b g{pol}b 0 dc 0")
        out.append(f"vd{pol}b d{pol}b 0 dc 0 ac 1")
    names = []
    for device, (pol, _) in DEVICES.items():
        for length in lengths_of(device):
            t = tag(device, length)
            names.append((device, length, t))
            for copy in "ab":
                # zero-volt sources as ammeters: i(vig) = current into the gate, i(vid) = into the drain
                out.append(f"vig_{t}{copy} g{pol}{copy} g_{t}{copy} dc 0")
                out.append(f"vid_{t}{copy} d{pol}{copy} d_{t}{copy} dc 0")
                out.append(f"x{t}{copy} d_{t}{copy} g_{t}{copy} 0 0 sky130_fd_pr__{device} "
                           f"W={W_UM} L={length} nf=1 {junctions(W_UM)}")
    # FO4 chains of equal cells, no m= (ngspice-45 left the DC current of an own subcircuit that wraps
    # kit devices unscaled under m=): in -> s1 -> s2 -> s3 (measured) -> 4 loads -> 16 loads (Miller on
    # the 4 loads as in a chain); the measured edge comes from two cells of its own kind.
    out.append("* FO4 chains: own inverter (nfet W=1, pfet W=2, L=0.15), kit inv_1, kit buf_2")
    out.append(".subckt inv_np a y vdd vss")
    out.append(f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 {junctions(2)}")
    out.append(f"xn y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 {junctions(1)}")
    out.append(".ends inv_np")
    out.append(f"vsup vdd 0 dc {vdd}")
    out.append(f"vin in0 0 dc 0 pulse(0 {vdd} 0.3n 100p 100p 0.9n 2n)")
    out.append("rin in0 in 50")
    lib_cells = {"inv": ("inv_np", "{a} {y} vdd 0"),
                 "inv_1": ("sky130_fd_sc_hd__inv_1", "{a} 0 0 vdd vdd {y}"),
                 "buf_2": ("sky130_fd_sc_hd__buf_2", "{a} 0 0 vdd vdd {y}")}
    for chain, (cell, pins) in lib_cells.items():
        for k in (1, 2, 3):
            a = "in" if k == 1 else f"{chain}_n{k - 1}"
            out.append(f"x{chain}_s{k} {pins.format(a=a, y=f'{chain}_n{k}')} {cell}")
        for j in range(4):
            out.append(f"x{chain}_l{j} {pins.format(a=f'{chain}_n3', y=f'{chain}_n4_{j}')} {cell}")
            for i in range(4):
                out.append(f"x{chain}_l{j}_{i} {pins.format(a=f'{chain}_n4_{j}', y=f'{chain}_n5_{j}_{i}')} {cell}")
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not cells.is_file():
        raise TableError(f"kit cell netlist missing: {cells}")
    out.append(f".include {cells}")
    # control block
    c = [".control", "set num_threads=1"]
    nsteps = int(round(VGS_MAX / VGS_STEP))
    for vds in VDS_LIST:
        c += [f"alter vdna dc={vds}", f"alter vdnb dc={vds}", f"alter vdpa dc={-vds}", f"alter vdpb dc={-vds}"]
        points = " ".join(f"{k * VGS_STEP:.3f}" for k in range(nsteps + 1))
        c += [f"foreach vg {points}", "alter vgna dc=$vg", "alter vgnb dc=$vg", "alter vgpa dc=-$vg",
              "alter vgpb dc=-$vg", "op"]
        fields = []
        for device, length, t in names:
            inst = f"@m.x{t}a.{DEVICES[device][1]}"
            c += [f"let id_{t} = i(vid_{t}a)", f"let vt_{t} = {inst}[vth]"]
            fields += [f"$&id_{t}", f"$&vt_{t}"]
        c.append(f"echo DCROW {vds} $vg " + " ".join(fields))
        c.append(f"ac lin 1 {F_AC:g} {F_AC:g}")
        fields = []
        for device, length, t in names:
            c += [f"let gm_{t} = real(i(vid_{t}a))", f"let cg_{t} = imag(i(vig_{t}a))",
                  f"let gd_{t} = real(i(vid_{t}b))"]
            fields += [f"$&gm_{t}", f"$&cg_{t}", f"$&gd_{t}"]
        c += [f"echo ACROW {vds} $vg " + " ".join(fields), "destroy all", "end"]
    c.append("tran 1p 4.5n")
    half = vdd / 2
    for chain in lib_cells:
        a, y = f"{chain}_n2", f"{chain}_n3"
        inv = chain != "buf_2"   # buf_2 keeps the edge's sense
        yr, yf = ("fall", "rise") if inv else ("rise", "fall")
        # second period: the measured cell's input switches near 2.3 ns and 3.3 ns
        c += [f"meas tran {chain}_tin_r when v({a})={half} rise=2",
              f"meas tran {chain}_tin_f when v({a})={half} fall=2",
              f"meas tran {chain}_tp_a when v({y})={half} {yr}=2",
              f"meas tran {chain}_tp_b when v({y})={half} {yf}=2",
              f"meas tran {chain}_r10 when v({y})={0.1 * vdd} rise=2",
              f"meas tran {chain}_r90 when v({y})={0.9 * vdd} rise=2",
              f"meas tran {chain}_f90 when v({y})={0.9 * vdd} fall=2",
              f"meas tran {chain}_f10 when v({y})={0.1 * vdd} fall=2",
              f"echo DELAY {chain} $&{chain}_tin_r $&{chain}_tin_f $&{chain}_tp_a $&{chain}_tp_b "
              f"$&{chain}_r10 $&{chain}_r90 $&{chain}_f90 $&{chain}_f10"]
    c += ["echo DONE", ".endc", ".end"]
    return "\n".join(out + c) + "\n", names


def parse_rows(log, names):
    """{(vds, tag): array of (vgs, id, vth, gm, cgg_im, gds)} from the DCROW and ACROW lines; every bias
    point must be there, once, in order."""
    n = len(names)
    nsteps = int(round(VGS_MAX / VGS_STEP)) + 1
    rows = {"DCROW": [], "ACROW": []}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in rows:
            continue
        want = 2 + (2 if words[0] == "DCROW" else 3) * n
        if len(words) - 1 != want:
            raise TableError(f"garbled {words[0]} line ({len(words) - 1} fields, expected {want}): {line[:80]}")
        try:
            rows[words[0]].append([float(w) for w in words[1:]])
        except ValueError as e:
            raise TableError(f"unparsed {words[0]} line: {line[:80]}") from e
    dc, ac = np.array(rows["DCROW"]), np.array(rows["ACROW"])
    expect = np.array([(vds, k * VGS_STEP) for vds in VDS_LIST for k in range(nsteps)])
    for name, a in (("DCROW", dc), ("ACROW", ac)):
        if a.shape[0] != expect.shape[0] or not np.allclose(a[:, :2], expect, atol=1e-6):
            raise TableError(f"{name}: {a.shape[0]} bias points read, or out of order; {expect.shape[0]} expected")
        if not np.all(np.isfinite(a)):
            raise TableError(f"{name}: non-finite value in the sweep")
    out = {}
    for v, vds in enumerate(VDS_LIST):
        sl = slice(v * nsteps, (v + 1) * nsteps)
        vgs = dc[sl, 1]
        for i, (device, length, t) in enumerate(names):
            id_, vth = dc[sl, 2 + 2 * i], dc[sl, 3 + 2 * i]
            gm, cg, gd = ac[sl, 2 + 3 * i], ac[sl, 3 + 3 * i], ac[sl, 4 + 3 * i]
            out[(vds, t)] = np.column_stack([vgs, id_, vth, gm, cg, gd])
    return out


def table(raw, pol):
    """Columns of one CSV from the raw sweep: vgs, id/um (uA/um), gm/ID (1/V), gm/gds, ft (GHz), cgg/um (fF/um), |vth| (V)."""
    vgs, id_, vth, gm, cg, gd = raw.T
    idm = np.abs(id_)                                # |ID|: into the drain for n, out of it for p
    cgg = cg / (2 * math.pi * F_AC)                  # cgg = Im(ig/vg) / w
    if np.any(gm <= 0) or np.any(cgg <= 0) or np.any(gd <= 0):
        raise TableError(f"a non-positive gm, cgg or gds in a {pol}-device sweep: probe or sign wrong")
    with np.errstate(divide="ignore"):
        gm_id = np.where(idm > 0, gm / np.where(idm > 0, idm, 1), np.nan)
    return np.column_stack([vgs, idm / W_UM * 1e6, gm_id, gm / gd, gm / (2 * math.pi * cgg) / 1e9,
                            cgg / W_UM * 1e15, np.abs(vth)])


def density_at(tab, target):
    """Current density (uA/um) and the row's vgs, ft, gm/gds where gm/ID falls through target on the
    strong-inversion side: the last crossing from above, so that a leakage bump at low VGS (short
    pfets) is not taken for it."""
    vgs, jd, gmid, gain, ft = tab[:, 0], tab[:, 1], tab[:, 2], tab[:, 3], tab[:, 4]
    down = np.nonzero((gmid[:-1] > target) & (gmid[1:] <= target))[0]
    if down.size == 0:
        return None                                    # gm/ID never falls through the target
    j = down[-1] + 1
    x = (target - gmid[j - 1]) / (gmid[j] - gmid[j - 1])  # linear between the two rows that bracket it
    lerp = lambda col: col[j - 1] + x * (col[j] - col[j - 1])
    return (lerp(jd), lerp(vgs), lerp(ft), lerp(gain))


def parse_delays(log, vdd):
    """{chain: (tphl, tplh, fo4, rise, fall)} in ps, from the DELAY lines."""
    out = {}
    for line in log.splitlines():
        if not line.startswith("DELAY "):
            continue
        words = line.split()
        try:
            chain, v = words[1], [float(w) for w in words[2:]]
        except ValueError as e:
            raise TableError(f"unparsed DELAY line: {line}") from e
        if len(v) != 8:
            raise TableError(f"garbled DELAY line: {line}")
        tin_r, tin_f, tp_a, tp_b, r10, r90, f90, f10 = v
        if chain == "buf_2":
            t_lh, t_hl = tp_a - tin_r, tp_b - tin_f   # input rises -> output rises
        else:
            t_hl, t_lh = tp_a - tin_r, tp_b - tin_f   # input rises -> output falls
        rise, fall = r90 - r10, f10 - f90
        vals = [t_hl, t_lh, (t_hl + t_lh) / 2, rise, fall]
        if not all(math.isfinite(x) and 0 < x < 1e-9 for x in vals):
            raise TableError(f"delay of {chain} out of range (0..1 ns): {vals}")
        out[chain] = tuple(x * 1e12 for x in vals)
    for chain in ("inv", "inv_1", "buf_2"):
        if chain not in out:
            raise TableError(f"no delay read for {chain}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", required=True, choices=("tt", "ss", "ff"))
    ap.add_argument("--out", required=True, help="the corner's folder (or its parent)")
    ap.add_argument("--ngspice", default="ngspice")
    ap.add_argument("--limits", default=str(LIMITS))
    args = ap.parse_args(argv)
    out = Path(args.out)
    if out.name != args.corner:
        out = out / args.corner
    out.mkdir(parents=True, exist_ok=True)
    corner = corner_of(args.corner, Path(args.limits))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    text, names = deck(corner, model_lines(corner, pdk_root))
    (out / "kit_tables.sp").write_text(text)
    try:
        run = subprocess.run([args.ngspice, "-b", "kit_tables.sp"], cwd=out, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise TableError(f"ngspice did not run: {e}") from e
    log = run.stdout + run.stderr
    (out / "kit_tables.log").write_text(log)
    bad = [l for l in log.splitlines() if re.search(r"^\s*(error|fatal)\b|failed|aborted|too small|could not find", l, re.I)]
    if run.returncode != 0 or bad or "DONE" not in log:
        raise TableError(f"ngspice failed (exit {run.returncode}); see {out / 'kit_tables.log'}: {bad[:3]}")
    raw = parse_rows(log, names)
    delays = parse_delays(log, corner["vdd"])

    cmd = f"python3 tools/kit_tables.py --corner {args.corner} --out {args.out}"
    where = (f"kit sky130A {corner['process']}, {corner['vdd']} V, {corner['temp']:g} C, res {corner['res']}, "
             f"cap {corner['cap']}")
    summary = [f"kit tables, corner {args.corner}: {where}",
               f"generated by: {cmd}  (model figures, ngspice, terminal values)", ""]
    dens_rows = []
    for device, length, t in names:
        pol = DEVICES[device][0]
        for vds in VDS_LIST:
            tab = table(raw[(vds, t)], pol)
            name = f"{device}_L{length:g}_vds{vds:g}.csv"
            head = (f"# generated by: {cmd} | {where} | sky130_fd_pr__{device} W={W_UM:g} L={length:g} nf=1, "
                    f"|VDS|={vds:g} V, VBS=0; id_per_um uA/um, gm_id 1/V, ft_ghz = gm/(2 pi cgg), "
                    f"cgg_ff_per_um fF/um, vth V; magnitudes (vgs, vds, id, vth) for p; terminal values at {F_AC:g} Hz")
            np.savetxt(out / name, tab, delimiter=",", fmt="%.6g", header=head + "\n" + COLUMNS, comments="")
            for target in GM_ID_TARGETS:
                d = density_at(tab, target)
                dens_rows.append((device, length, vds, target) + (d if d else (math.nan,) * 4))
    with open(out / "density.csv", "w") as f:
        f.write(f"# generated by: {cmd} | {where} | current density where gm/ID falls to the target above its peak (strong-inversion side: its last crossing from above); nan: never crossed\n")
        f.write("device,l_um,vds,gm_id,id_ua_per_um,vgs,ft_ghz,gm_gds\n")
        for r in dens_rows:
            f.write(",".join([r[0]] + [f"{x:.6g}" for x in r[1:]]) + "\n")
    with open(out / "delay.csv", "w") as f:
        f.write(f"# generated by: {cmd} | {where} | FO4: the third cell of a chain of equal cells, loaded by 4 "
                f"cells that each drive 4; 50 ohm source with 100 ps edges; delays at vdd/2, rise and fall 10-90 %; ps\n")
        f.write("cell,tphl_ps,tplh_ps,fo4_ps,rise_ps,fall_ps\n")
        for chain, v in delays.items():
            f.write(",".join([chain] + [f"{x:.4g}" for x in v]) + "\n")

    summary.append("CML pair current density (uA/um) at gm/ID, |VDS| = 0.9 V:")
    summary.append(f"{'device':<16}{'L':>6}" + "".join(f"{'gm/ID=' + format(g, 'g'):>12}" for g in GM_ID_TARGETS))
    for device, length, t in names:
        cells = []
        for g in GM_ID_TARGETS:
            r = next(r for r in dens_rows if r[0] == device and r[1] == length and r[2] == 0.9 and r[3] == g)
            cells.append(f"{r[4]:12.1f}" if math.isfinite(r[4]) else f"{'-':>12}")
        summary.append(f"{device:<16}{length:>6g}" + "".join(cells))
    summary.append("")
    summary.append("At gm/ID = 10, |VDS| = 0.9 V: ft (GHz), gm/gds, VGS (V)")
    for device, length, t in names:
        r = next(r for r in dens_rows if r[0] == device and r[1] == length and r[2] == 0.9 and r[3] == 10.0)
        summary.append(f"{device:<16}{length:>6g}  ft {r[6]:7.1f}  gm/gds {r[7]:6.1f}  vgs {r[5]:5.3f}")
    summary.append("")
    summary.append("FO4 delay (ps): cell tphl tplh fo4 rise fall")
    for chain, v in delays.items():
        summary.append(f"  {chain:<8}" + " ".join(f"{x:7.1f}" for x in v))
    summary.append("")
    summary.append(f"pfet_01v8_lvt: the kit bins it from L = {PFET_LVT_LMIN} um; L = 0.15 and 0.25 are not tabulated, "
                   f"L = {PFET_LVT_LMIN} stands in their place.")
    (out / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as e:
        print(f"kit_tables: error: {e}", file=sys.stderr)
        sys.exit(1)
