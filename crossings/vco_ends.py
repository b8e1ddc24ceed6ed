#!/usr/bin/env python3
"""vco_ends: the oscillator's end bands at a crossing, settled, its tail fed by the real bias block.

    signoff sim crossings/crossings.toml vco_ends --corner CROSSING --samples 0
    python3 crossings/vco_ends.py [--bands 0,1,30,31] [--settle-ns 300]

Each point starts settled as every bench that holds the oscillator does (benches/settled.py): the
vco bench's settle run (benches/vco.py settle_point: the tail filter bypassed, fast high), whose quiet
inner nets are checked (the tail's gate must be among them; the nets that follow `fast` are left
out) and preset the vco bench's own measure run (write_deck "point", ic_lines at xdut) with fast low,
measured as the vco bench measures it (measure_point, device_stress). The amplitude loop's operating
point has the tail at its full current, and behind the filter the tail's gate takes microseconds to
come down, so a point started from the operating point would measure the wrong swing, stress and
frequency; a point whose tail gate was still moving at the settle run's end therefore fails, and is
never measured from the operating point. The vco's ib pin is fed by the bias block at the crossing
through the bench's 0 V ammeter, whose mean current each point reports (ib_a). --settle-ns lengthens
the settle run (the vco bench's own is 90 ns, its last 11 ns written): in the last 10 ns of 90 the
tail's gate moved more than the quiet test's 10 mV at every end band at x_ss_plow and at bands 30 and
31 at x_ff_hot (12.2 mV at x_ff_hot, band 31, vtune 0.4 V; 12.8 mV at x_ss_plow, band 31, vtune 1.3 V),
where the amplitude loop comes down from the bias's largest currents; a 600 ns settle run by hand at
the latter came down from 1.47 to 0.68 V a side and settled within about 175 ns, so the crossings run
300 ns. Points: each band given
at vtune 0.4 and 1.3 V, one ngspice at a time (the crossings' lanes keep two runs going in all).
Figures, printed as "name = number":
  fmin_ghz (when band 0 is run), fmax_ghz (when band 31 is run), overlap_pct (worst of the adjacent
  pairs run), f_lo_ghz_bNN / f_hi_ghz_bNN and kvco_mhz_per_v_bNN (the chord over 0.4..1.3 V, signed)
  of each band, swing_min_v (differential peak), swing_side_min_v / swing_side_max_v (one tank node's
  smallest / largest peak about 0 V, with the band and vtune of each: benches/vco.py's swing_figures),
  swing_side_min_v_bNN / swing_side_max_v_bNN, amp_side_min_v / amp_side_max_v (half a tank node's
  peak-to-peak, the amplitude loop's quantity), settle_amp_max_mv (the largest change of the amplitude
  a side between a settle run's end and its measure window: a point that had not settled shows),
  n_ic_min / n_ic_max, ib_vco_min_ua / ib_vco_max_ua (the tail reference the bias block sank),
  stress_v (largest thin-oxide stress over the points) with stress_band and stress_vtune_v,
  idd_max_ma.
Schematic figures (transistor-level vco and bias, the coil's pi model). Any failed simulation, a point
that did not settle or does not oscillate, or a missing figure exits non-zero; the points that did run
are printed as '#' lines first.
"""
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import vco  # noqa: E402
import settled  # noqa: E402
from measure import MeasureError, band_overlap  # noqa: E402


class EndsError(Exception):
    """Figures that could not be formed."""


def settle_length(ns):
    """Set the vco bench's settle run to `ns` nanoseconds, its written window (the last 11 ns) kept."""
    keep = vco.SETTLE_TSTOP - vco.SETTLE_TSAVE
    if not (ns * 1e-9 > 2 * keep):
        raise EndsError(f"settle run of {ns} ns: shorter than twice its written window ({keep * 1e9:g} ns)")
    vco.SETTLE_TSTOP = ns * 1e-9
    vco.SETTLE_TSAVE = vco.SETTLE_TSTOP - keep


def settled_points(header, netlist, workdir, settle_point=None):
    """benches/settled.py's Settled on vco.settle_point (or the settle_point given), keeping each settle
    run's end amplitude a side (for settle_amp_change_v); returns (Settled, {(band, vtune): amp_side_v})."""
    amps = {}
    settle_point = settle_point or vco.settle_point

    def settle(band, vtune, hdr, net, wd):
        res = settle_point(band, vtune, hdr, net, wd)
        amps[(band, round(float(vtune), settled.VTUNE_DIGITS))] = float(res["amp_side_v"])
        return res

    return settled.Settled(header, netlist, pathlib.Path(workdir) / "settle", settle=settle, lines=vco.ic_lines), amps


def run_point(band, vtune, header, netlist, workdir, points, amps):
    """One settled point, as benches/vco.py simulate_point measures it, preset from `points` (Settled)."""
    pt = points.point(band, vtune)
    deck, data, nodes, log, devices, pairs = vco.write_deck(band, vtune, header, netlist, workdir, "point", pt.ic)
    vco._run(deck, log, (data, nodes), vco.TIMEOUT_S)
    point = vco.measure_point(*vco.read_data(data))
    _, volts = vco.read_nodes(nodes, vco.stress_nets(devices))
    stress, dev, pair = vco.device_stress(devices, vco.pair_max_of(volts, pairs))
    amp0 = amps[(band, round(float(vtune), settled.VTUNE_DIGITS))]
    point.update(band=band, vtune=vtune, stress_v=stress, stress_dev=f"{dev} {pair}", settle_amp_v=amp0,
                 settle_amp_change_v=point["amp_side_v"] - amp0, n_ic=len(pt.ic))
    return point


def figures(points, vtunes=vco.VTUNES):
    """Figures of the points run (simulate_point's dicts: band, vtune, freq_hz, swing_v, swing_se_v,
    swing_se_max_v, amp_side_v, idd_a, ib_a, stress_v, settle_amp_change_v, n_ic). Every band run must
    have both vtunes. Returns (figures, the point of the worst stress)."""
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
        mine = [p for p in points if int(p["band"]) == b]
        out[f"f_lo_ghz_b{b:02d}"] = lo[b] / 1e9
        out[f"f_hi_ghz_b{b:02d}"] = hi[b] / 1e9
        out[f"kvco_mhz_per_v_b{b:02d}"] = (f[(b, hi_v)] - f[(b, lo_v)]) / (hi_v - lo_v) / 1e6
        out[f"swing_side_min_v_b{b:02d}"] = min(float(p["swing_se_v"]) for p in mine)
        out[f"swing_side_max_v_b{b:02d}"] = max(float(p["swing_se_max_v"]) for p in mine)
    out["swing_min_v"] = min(float(p["swing_v"]) for p in points)
    out.update(vco.swing_figures(points))
    out["amp_side_min_v"] = min(float(p["amp_side_v"]) for p in points)
    out["amp_side_max_v"] = max(float(p["amp_side_v"]) for p in points)
    out.update(vco.settle_figures(points))
    out.update(vco.ib_figures(points))
    out["idd_max_ma"] = max(float(p["idd_a"]) for p in points) * 1e3
    worst = vco.worst_stress(points)
    out["stress_v"] = float(worst["stress_v"])
    out["stress_band"] = float(worst["band"])
    out["stress_vtune_v"] = float(worst["vtune"])
    for k, v in out.items():
        if not np.isfinite(v):
            raise EndsError(f"figure {k} is {v}")
    return out, worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--bands", default="0,1,30,31", help="bands to run, comma-separated (default 0,1,30,31)")
    ap.add_argument("--settle-ns", type=float, dest="settle_ns",
                    help="settle run's length in ns (default: the vco bench's own, 90)")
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
    points, failures = [], []
    try:
        if a.settle_ns is not None:
            settle_length(a.settle_ns)
        pts, amps = settled_points(header, netlist, workdir)
    except (settled.SettleError, OSError, EndsError) as exc:
        print(f"vco_ends: FAILED {exc}", file=sys.stderr)
        return 1
    for b in bands:
        for v in vco.VTUNES:
            try:
                points.append(run_point(b, v, header, netlist, workdir, pts, amps))
            except (RuntimeError, MeasureError, OSError, ValueError, KeyError) as exc:
                failures.append(f"band {b} vtune {v}: {exc}")
    for p in points:
        print(f"# band {p['band']:2d} vtune {p['vtune']:.2f} V: {p['freq_hz'] / 1e9:.5f} GHz, swing a side "
              f"{p['swing_se_v']:.3f} .. {p['swing_se_max_v']:.3f} V, amplitude a side {p['amp_side_v']:.3f} V "
              f"(settle run's end {p['settle_amp_v']:.3f} V), stress {p['stress_v']:.3f} V, ib {p['ib_a'] * 1e6:.1f} uA")
    print(f"# {pts.summary()}")
    if failures:
        for f in failures:
            print(f"vco_ends: FAILED {f}", file=sys.stderr)
        return 1
    try:
        figs, worst = figures(points)
    except (MeasureError, EndsError, ValueError) as exc:
        print(f"vco_ends: FAILED {exc}", file=sys.stderr)
        return 1
    print(f"# settled points (benches/settled.py on benches/vco.py's settle run of {vco.SETTLE_TSTOP * 1e9:g} ns), "
          f"tail reference from the bias block; bands {a.bands}")
    print(f"# stress_v: worst device {worst['stress_dev']} (band {worst['band']}, vtune {worst['vtune']})")
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
