#!/usr/bin/env python3
"""vco: the oscillator on transistors, every band at vtune 0.4 and 1.3 V (64 transients).

Feeds rows vco_fmin, vco_fmax and vco_overlap. Run by signoff once per corner with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set; writes one plain ngspice deck a point into SIGNOFF_DIR, each
including the corner's header, the cells' netlist and the coil (ip/coil.sp), and prints:
  fmin_ghz, fmax_ghz, overlap_pct (worst adjacent pair),
  kvco_mhz_per_v_bNN (signed), tune_over_spacing_bNN for each band,
  swing_min_v (smallest differential peak), idd_max_ma and power_max_mw (supply of the vco),
  settle_max_mhz (largest change of frequency between the two halves of a measured window).
Also writes vco_bands.csv (band, vtune, freq_hz, swing_v) for tools/plot_tuning.py.

Each point: the vco with the coil (tap at vss), ib sunk by an nfet mirror fed from a bench 100 uA
source, vtune from an ideal source through 1 kohm with 1.9 pF of kit MIM at the pin (the filter's
last capacitor), band bits tied to vdd or vss, and each of outp and outn loaded by two kit MIM
capacitors equal to the measured inputs of presc (6.7 fF) and qdiv (16.2 fF). A small kick (+-0.1 V on the tank)
starts it; the transient runs 20 ns with steps of at most 2.5 ps and the last 10 ns are measured.
Exits non-zero when any simulation fails or any figure is missing.

simulate_point() runs one point and is imported by the loop bench to fit f(vtune) at its corner.
"""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, band_overlap, frequency  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
COIL = ROOT / "ip" / "coil.sp"
NBANDS = 32
VTUNES = (0.4, 1.3)
TSTOP = 20e-9       # s: start-up settles within 10 ns (settle_max_mhz shows it)
TSAVE = 10e-9       # s: the last 10 ns are measured
TMAX = 2.5e-12      # s: 160 steps a cycle at 2.5 GHz; trapezoidal frequency error (w h)^2/12 < 2e-4
TIMEOUT_S = 600     # a point that runs longer than this fails

DECK = """\
* vco bench point: band {band} (code {code}), vtune {vtune:.3f} V (rows vco_fmin, vco_fmax, vco_overlap)
.include {header}
.include {netlist}
.include {coil}
.options method=trap
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* ib: the bias block sinks 100 uA from the pin through an nfet mirror; a bench source feeds the mirror
Vbb vbb 0 {{vdd}}
Iref vbb nref 100u
XMB1 nref nref vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 m=2 ad=0.725 as=1.45 pd=5.29 ps=10.58
XMB2 ib   nref vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vtune: ideal source through 1 kohm, with the filter's last capacitor (1.9 pF kit MIM) at the pin
Vtn vts 0 {vtune}
Rtn vts vtune 1k
XCtn vtune vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* the coil, its tap at vss
Xcoil lp ln vss vss coil
Xdut vdd vss vtune {bits} ib lp ln outp outn vco
* dividers' inputs on each tank node, as their benches measured them at tt (schematic): presc 6.7 fF
* (divider bench) and qdiv 16.2 fF (qdiv bench), as kit MIM caps of 1.68 and 2.70 um square
XLp1 outp vss sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68
XLp2 outp vss sky130_fd_pr__cap_mim_m3_1 W=2.70 L=2.70
XLn1 outn vss sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68
XLn2 outn vss sky130_fd_pr__cap_mim_m3_1 W=2.70 L=2.70
.ic v(lp)=0.1 v(ln)=-0.1
.control
set num_threads=1
tran {tstep:g} {tstop:g} {tsave:g} {tmax:g}
wrdata {data} v(outp) v(outn) i(Vdd) v(ib)
quit
.endc
.end
"""


def bits_of(band):
    """Tie nets for band4..band0 (SPICE order), vdd for a 1 and vss for a 0."""
    if not (isinstance(band, (int, np.integer)) and 0 <= band < NBANDS):
        raise ValueError(f"band {band!r} is not a code 0..{NBANDS - 1}")
    return " ".join("vdd" if (band >> k) & 1 else "vss" for k in range(4, -1, -1))


def write_deck(band, vtune, header, netlist, workdir):
    """Write the deck of one point into workdir; returns (deck path, data path, log path)."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    stem = f"vco_b{band:02d}_v{int(round(vtune * 1000)):04d}"
    deck, data, log = (workdir / f"{stem}.sp", workdir / f"{stem}.txt", workdir / f"{stem}.log")
    deck.write_text(DECK.format(band=band, code=format(band, "05b"), vtune=vtune,
                                header=pathlib.Path(header).resolve(),
                                netlist=pathlib.Path(netlist).resolve(), coil=COIL, bits=bits_of(band), tstep=TMAX,
                                tstop=TSTOP, tsave=TSAVE, tmax=TMAX, data=data))
    return deck, data, log


def read_data(path):
    """Columns of a wrdata file: t, v(outp), v(outn), i(vdd), v(ib). Raises MeasureError if garbled."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"{path}: unreadable ({exc})") from exc
    if raw.shape[0] < 100 or raw.shape[1] != 8:
        raise MeasureError(f"{path}: expected 4 wrdata pairs and >= 100 rows, got {raw.shape}")
    t = raw[:, 0]
    for k in (2, 4, 6):
        if not np.array_equal(raw[:, k], t):
            raise MeasureError(f"{path}: time columns disagree")
    if not np.all(np.isfinite(raw)) or np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: non-finite values or time not increasing")
    return t, raw[:, 1], raw[:, 3], raw[:, 5], raw[:, 7]


def mean_over_time(t, y):
    """Time-weighted mean of y over the sampled span (the simulator's steps are not uniform)."""
    if len(t) < 2 or t[-1] <= t[0]:
        raise MeasureError("mean_over_time: fewer than two time points")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def measure_point(t, vp, vn, idd, vib):
    """Figures of one point from its waveforms (all over the saved window)."""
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
                          float(np.max(vn)), -float(np.min(vn))),        # smallest single-ended peak
        "idd_a": -mean_over_time(t, idd),                               # current drawn from vdd
        "vib_v": mean_over_time(t, vib),
    }


def simulate_point(band, vtune, header, netlist, workdir):
    """Simulate one band at one vtune; returns a dict of freq_hz, swing_v, idd_a, ... .

    Raises RuntimeError when ngspice fails or writes no data, MeasureError when the data are garbled
    or show no oscillation."""
    deck, data, log = write_deck(band, vtune, header, netlist, workdir)
    if data.exists():
        data.unlink()
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=str(deck.parent), capture_output=True,
                             text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise RuntimeError(f"{deck.name}: ngspice timed out after {TIMEOUT_S} s") from exc
    log.write_text(run.stdout + run.stderr)
    errors = [ln for ln in (run.stdout + run.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", ln, re.IGNORECASE) or "aborted" in ln.lower()]
    if run.returncode != 0 or errors or not data.exists():
        raise RuntimeError(f"{deck.name}: ngspice failed (exit {run.returncode}); "
                           f"{errors[:3] or 'no data written'}; see {log}")
    point = measure_point(*read_data(data))
    point.update(band=band, vtune=vtune)
    return point


def summarise(points):
    """Figures of the bench from a list of points (dicts with band, vtune, freq_hz, ...).

    Every band 0..31 must have both vtunes; anything missing raises MeasureError."""
    f = {}
    for p in points:
        key = (int(p["band"]), round(float(p["vtune"]), 6))
        if key in f:
            raise MeasureError(f"point {key} given twice")
        if not np.isfinite(p["freq_hz"]) or p["freq_hz"] <= 0:
            raise MeasureError(f"point {key}: frequency {p['freq_hz']!r}")
        f[key] = float(p["freq_hz"])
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
    figures["swing_min_v"] = min(float(p["swing_v"]) for p in points)
    figures["swing_se_min_v"] = min(float(p["swing_se_v"]) for p in points)
    figures["idd_max_ma"] = max(float(p["idd_a"]) for p in points) * 1e3
    figures["settle_max_mhz"] = max(float(p["settle_hz"]) for p in points) / 1e6
    figures["vib_min_v"] = min(float(p["vib_v"]) for p in points)
    return figures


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
    todo = [(b, v) for b in range(NBANDS) for v in VTUNES]
    points, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate_point, b, v, header, netlist, workdir): (b, v) for b, v in todo}
        for fut in concurrent.futures.as_completed(futures):
            try:
                points.append(fut.result())
            except (RuntimeError, MeasureError, OSError) as exc:
                failures.append(f"band {futures[fut][0]} vtune {futures[fut][1]}: {exc}")
    for msg in sorted(failures):
        print(f"vco: FAILED {msg}", file=sys.stderr)
    if failures:
        return 1
    write_csv(points, workdir / "vco_bands.csv")
    try:
        figures = summarise(points)
    except MeasureError as exc:
        print(f"vco: {exc}", file=sys.stderr)
        return 1
    figures["power_max_mw"] = figures["idd_max_ma"] * vdd
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"vco: figure {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
