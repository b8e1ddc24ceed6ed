#!/usr/bin/env python3
"""Tuning curves of the oscillator: f against vtune for every band, from the vco bench's vco_bands.csv.

    python3 tools/plot_tuning.py build/signoff/<run>/spec/vco/tt [.../ss .../ff] --out doc/plots/tuning.png

Each argument is the bench's folder at one corner (or the CSV itself); several give one panel each,
side by side, titled by the folder's last name (the corner). The figure's title names the run (--label,
default the first folder), so the plot says which run made it; the bench simulates the schematic, so
the plot says "schematic". Exits non-zero when a CSV is missing, garbled or lacks a band.
"""
import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NBANDS = 32


def read_bands(path):
    """{band: [(vtune, freq_hz), ...]} from vco_bands.csv; raises ValueError on bad input."""
    rows = {}
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames is None or not {"band", "vtune", "freq_hz"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: header is not band,vtune,freq_hz,swing_v")
        for row in reader:
            b = int(row["band"])
            rows.setdefault(b, []).append((float(row["vtune"]), float(row["freq_hz"])))
    missing = [b for b in range(NBANDS) if len(rows.get(b, [])) < 2]
    if missing:
        raise ValueError(f"{path}: bands without two points: {missing}")
    return {b: sorted(pts) for b, pts in rows.items()}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("source", nargs="+", help="the vco bench's folder at a corner, or its vco_bands.csv")
    ap.add_argument("--out", default="doc/plots/tuning.png")
    ap.add_argument("--label", default=None, help="run named in the title (default: the first folder)")
    args = ap.parse_args()
    panels = []
    for src in map(pathlib.Path, args.source):
        csv_path = src / "vco_bands.csv" if src.is_dir() else src
        try:
            panels.append((csv_path.parent.name, read_bands(csv_path)))
        except (OSError, ValueError) as exc:
            print(f"plot_tuning: {exc}", file=sys.stderr)
            return 1
    n = len(panels)
    fig, axes = plt.subplots(1, n, figsize=(4.0 * n if n > 1 else 6.0, 4.2), dpi=100, sharey=True, squeeze=False)
    cmap = plt.get_cmap("viridis")
    for ax, (corner, bands) in zip(axes[0], panels):
        for b in sorted(bands):
            v, f = zip(*bands[b])
            ax.plot(v, [x / 1e9 for x in f], "-o", ms=2.5, lw=1.0, color=cmap(b / (NBANDS - 1)))
            if b % 4 == 0 or b == NBANDS - 1:
                ax.annotate(str(b), (v[-1], f[-1] / 1e9), fontsize=6, xytext=(3, -2),
                            textcoords="offset points")
        for edge in (2.44, 2.56):
            ax.axhline(edge, color="0.4", lw=0.8, ls="--")
        ax.set_xlabel("vtune (V)")
        ax.set_title(corner if n > 1 else "", fontsize=9)
        ax.set_xlim(0.35, 1.45)
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    label = args.label or str(pathlib.Path(args.source[0]))
    fig.suptitle(f"vco tuning, 32 bands (schematic)\n{label}", fontsize=8)
    fig.tight_layout()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"plot_tuning: wrote {out} ({out.stat().st_size // 1024} kB, {n} panel{'s' if n > 1 else ''})")
    return 0

if __name__ == "__main__":
    sys.exit(main())
