#!/usr/bin/env python3
"""vco_ends: the oscillator's end bands at a crossing, its tail fed by the real bias block.

    signoff sim crossings/crossings.toml vco_ends --corner CROSSING
    python3 crossings/vco_ends.py [--bands 0,1,30,31] [--iref 69u]

The vco bench (benches/vco.py) feeds the vco's ib pin from the bias block's ib_vco at the corner,
through a 0 V ammeter (Vib); at the crossings of the specification's ranges the constant-gm bias
moves that current by -31..+57 %, and with it the swing. This run writes the vco bench's own deck
for each point (benches/vco.py, write_deck) and reads the pin's current (ib_tail_ua, mean of each
point's window, from Vib):
  - default: the deck as the bench writes it (the bias block at the crossing);
  - --iref: the bias block is replaced by a bench nfet mirror fed from the value given (69u: 31 %
    low), the same ammeter in place.
Each point starts settled, as the vco bench's own points do: the tail's amplitude loop leaves the tail at
its full current while the tank is still, so a settle run (fast high) gives the quiet nets that the
point's run (fast low) presets: benches/vco.py settle_point with the bias block; with --iref the
bench's settle deck with the same mirror in place of the block (the settled tail follows the feed).
Points: each band given at vtune 0.4 and 1.3 V, one ngspice at a time. Figures are measured as the
vco bench measures them (measure_point, device_stress) and printed as "name = number":
  fmin_ghz (when band 0 is run), fmax_ghz (when band 31 is run), overlap_pct (worst of the adjacent
  pairs run), swing_min_v (differential peak), swing_side_min_v / swing_side_max_v (one tank node's
  smallest / largest peak), stress_v, idd_max_ma, ib_tail_min_ua / ib_tail_max_ua (bias mode),
  kvco_mhz_per_v_bNN, f_lo_ghz_bNN / f_hi_ghz_bNN, swing_side_min_v_bNN / swing_side_max_v_bNN.
Schematic figures (transistor-level vco and bias, the coil's pi model). Any failed simulation, a
deck whose bench mirror is not found, a point that does not oscillate or a missing figure exits
non-zero.
"""
import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import vco  # noqa: E402
from measure import MeasureError, band_overlap  # noqa: E402

# the vco bench's tail feed, as its deck writes it (checked line by line)
FEED = ["Vbb vbb 0 {vdd}", "Xbias vbb vss en vbb ibs vb_cml vbb bias", "Vib ib ibs 0"]
MIRROR = """\
* tail feed (crossing run): a bench nfet mirror in place of the bias block, fed from {iref}
Iref vbb nref {iref}
XMB1 nref nref vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 m=2 ad=0.725 as=1.45 pd=5.29 ps=10.58
XMB2 ibs  nref vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58"""


class EndsError(Exception):
    """A deck that could not be changed, or figures that could not be formed."""


def retail(text, iref=None, meas=True):
    """The vco bench's deck text with the pin's current read (meas ib_tail on Vib; not with meas=False,
    for a settle deck) and, with iref (a SPICE value), the bias block replaced by a bench mirror fed
    from it. Every line of the bench's feed must be there once."""
    lines = text.splitlines()
    where = []
    for head in FEED:
        hits = [k for k, ln in enumerate(lines) if ln.startswith(head)]
        if len(hits) != 1:
            raise EndsError(f"deck: the bench's tail feed line {head!r} found {len(hits)} times")
        where.append(hits[0])
    if iref is not None:
        if not re.fullmatch(r"[0-9.]+(e-?[0-9]+)?[munp]?", iref):
            raise EndsError(f"iref {iref!r} is not a SPICE value")
        lines[where[1]:where[1] + 1] = MIRROR.format(iref=iref).splitlines()
    out = "\n".join(lines) + "\n"
    if not meas:
        return out
    # the pin's current, read in the saved window (the deck's own tran line stays as it is)
    m, s = re.search(r"^tran .*$", out, re.M), re.search(r"^save .*$", out, re.M)
    if not m or not s:
        raise EndsError("deck: no tran or no save line")
    if "vib#branch" not in s.group(0):
        raise EndsError("deck: the ammeter Vib is not saved")
    return out[:m.end()] + "\nmeas tran ib_tail avg i(vib)" + out[m.end():]


def read_ib_tail(log_text):
    """The mean tail-pin current (A) that the deck's meas printed; a missing or garbled line raises."""
    m = re.findall(r"^ib_tail\s*=\s*(\S+)", log_text, re.M)
    if len(m) != 1:
        raise EndsError(f"ib_tail printed {len(m)} times")
    try:
        v = float(m[0])
    except ValueError:
        raise EndsError(f"ib_tail {m[0]!r} is not a number") from None
    if not np.isfinite(v) or v <= 0:
        raise EndsError(f"ib_tail {v!r}: no current into the tail pin")
    return v


def settle_ic(band, vtune, header, netlist, workdir, iref=None):
    """The quiet nets of the point's settle run: benches/vco.py settle_point with the bias block, or its
    settle deck with the bench mirror from iref in the block's place, read as settle_point reads it."""
    if iref is None:
        return vco.settle_point(band, vtune, header, netlist, workdir)["ic"]
    deck, _, nodes, log, _, _ = vco.write_deck(band, vtune, header, netlist, workdir, "settle")
    deck.write_text(retail(deck.read_text(), iref, meas=False))
    vco._run(deck, log, (nodes,), vco.TIMEOUT_S)
    t, volts = vco.read_nodes(nodes, vco.settle_nets(pathlib.Path(netlist).read_text(), band))
    ic, _ = vco.quiet_ic(t, {n[len("xdut."):]: v for n, v in volts.items() if n.startswith("xdut.")})
    if not ic:
        raise EndsError(f"settle band {band} vtune {vtune}: no inner net of the vco is quiet")
    return ic


def run_point(band, vtune, header, netlist, workdir, iref=None):
    ic = settle_ic(band, vtune, header, netlist, workdir, iref)
    deck, data, nodes, log, devices, pairs = vco.write_deck(band, vtune, header, netlist, workdir, "point", ic)
    deck.write_text(retail(deck.read_text(), iref))
    vco._run(deck, log, (data, nodes), vco.TIMEOUT_S)
    point = vco.measure_point(*vco.read_data(data))
    stress, dev, pair = vco.device_stress(devices, vco.pair_max_of(vco.read_nodes(nodes, vco.stress_nets(devices)), pairs))
    point.update(band=band, vtune=vtune, stress_v=stress, stress_dev=f"{dev} {pair}")
    if iref is None:
        point["ib_tail_a"] = read_ib_tail(log.read_text())
    return point


def figures(points, vtunes=vco.VTUNES):
    """Figures of the points run (dicts with band, vtune, freq_hz, swing_v, swing_se_v, swing_se_max_v,
    idd_a, stress_v and, in bias mode, ib_tail_a). Every band run must have both vtunes."""
    f = {}
    for p in points:
        key = (int(p["band"]), round(float(p["vtune"]), 6))
        if key in f:
            raise EndsError(f"point {key} given twice")
        if not np.isfinite(p["freq_hz"]) or p["freq_hz"] <= 0:
            raise EndsError(f"point {key}: frequency {p['freq_hz']!r}")
        f[key] = float(p["freq_hz"])
    lo_v, hi_v = (round(v, 6) for v in vtunes)
    bands = sorted({b for b, _ in f})
    if not bands:
        raise EndsError("no points")
    for b in bands:
        if (b, lo_v) not in f or (b, hi_v) not in f:
            raise EndsError(f"band {b}: both vtunes are needed")
    lo = {b: min(f[(b, lo_v)], f[(b, hi_v)]) for b in bands}
    hi = {b: max(f[(b, lo_v)], f[(b, hi_v)]) for b in bands}
    out = {}
    if 0 in bands:
        out["fmin_ghz"] = lo[0] / 1e9
    if vco.NBANDS - 1 in bands:
        out["fmax_ghz"] = hi[vco.NBANDS - 1] / 1e9
    pairs = [b for b in bands if b + 1 in bands]
    if pairs:
        out["overlap_pct"] = min(band_overlap([lo[b], lo[b + 1]], [hi[b], hi[b + 1]])[0] for b in pairs)
    for b in bands:
        out[f"f_lo_ghz_b{b:02d}"] = lo[b] / 1e9
        out[f"f_hi_ghz_b{b:02d}"] = hi[b] / 1e9
        out[f"kvco_mhz_per_v_b{b:02d}"] = (f[(b, hi_v)] - f[(b, lo_v)]) / (hi_v - lo_v) / 1e6
        out[f"swing_side_min_v_b{b:02d}"] = min(float(p["swing_se_v"]) for p in points if int(p["band"]) == b)
        out[f"swing_side_max_v_b{b:02d}"] = max(float(p["swing_se_max_v"]) for p in points if int(p["band"]) == b)
    out["swing_min_v"] = min(float(p["swing_v"]) for p in points)
    out["swing_side_min_v"] = min(float(p["swing_se_v"]) for p in points)
    out["swing_side_max_v"] = max(float(p["swing_se_max_v"]) for p in points)
    out["idd_max_ma"] = max(float(p["idd_a"]) for p in points) * 1e3
    worst = vco.worst_stress(points)
    out["stress_v"] = float(worst["stress_v"])
    out["stress_band"] = float(worst["band"])
    out["stress_vtune_v"] = float(worst["vtune"])
    if any("ib_tail_a" in p for p in points):
        if not all("ib_tail_a" in p for p in points):
            raise EndsError("ib_tail missing on some points")
        out["ib_tail_min_ua"] = min(p["ib_tail_a"] for p in points) * 1e6
        out["ib_tail_max_ua"] = max(p["ib_tail_a"] for p in points) * 1e6
    for k, v in out.items():
        if not np.isfinite(v):
            raise EndsError(f"figure {k} is {v}")
    return out, worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--bands", default="0,1,30,31", help="bands to run, comma-separated (default 0,1,30,31)")
    ap.add_argument("--iref", help="bench mirror's reference instead of the bias block (SPICE value, e.g. 69u)")
    a = ap.parse_args(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as exc:
        print(f"vco_ends: environment incomplete ({exc})", file=sys.stderr)
        return 2
    try:
        bands = [int(x) for x in a.bands.split(",")]
    except ValueError:
        print(f"vco_ends: bands {a.bands!r} are not codes", file=sys.stderr)
        return 2
    points = []
    try:
        for b in bands:
            for v in vco.VTUNES:
                points.append(run_point(b, v, header, netlist, workdir, a.iref))
        figs, worst = figures(points)
    except (RuntimeError, MeasureError, EndsError, OSError, ValueError) as exc:
        print(f"vco_ends: FAILED {exc}", file=sys.stderr)
        return 1
    print(f"# tail feed: {'bench mirror from ' + a.iref if a.iref else 'the bias block ib_vco'}; bands {a.bands}")
    print(f"# stress_v: worst device {worst['stress_dev']} (band {worst['band']}, vtune {worst['vtune']})")
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
