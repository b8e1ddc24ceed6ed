#!/usr/bin/env python3
"""Plot of the drawn divider: the flattened GDS of layout/qdiv.py, a few layers, as a small PNG.

Usage: python3 layout/plot_qdiv.py [build/gds/qdiv.gds] [--out /tmp/qdiv_layout/qdiv_layout.png]
"""
import argparse
import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                      # noqa: E402
from matplotlib.collections import PolyCollection   # noqa: E402

# (layer, datatype): (name, colour, alpha), drawn bottom to top
LAYERS = [((64, 20), "nwell", "#c8c8ff", 0.35), ((65, 20), "diff", "#2ca02c", 0.6),
          ((65, 44), "tap", "#8c564b", 0.6), ((66, 20), "poly", "#d62728", 0.6),
          ((67, 20), "li", "#9467bd", 0.35), ((68, 20), "met1", "#1f77b4", 0.35),
          ((69, 20), "met2", "#ff7f0e", 0.45), ((70, 20), "met3", "#17becf", 0.35),
          ((89, 44), "capm", "#7f7f7f", 0.5), ((71, 20), "met4", "#bcbd22", 0.35),
          ((125, 44), "lvtn (low-Vt)", "#e377c2", 0.6)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds", nargs="?", default="build/gds/qdiv.gds")
    ap.add_argument("--out", default="/tmp/qdiv_layout/qdiv_layout.png")
    a = ap.parse_args()
    lib = gdstk.read_gds(a.gds)
    top = [c for c in lib.top_level() if c.name == "qdiv"]
    if not top:
        raise SystemExit(f"{a.gds}: no top cell 'qdiv'")
    cell = top[0].copy("flat").flatten()
    polys = {}
    for p in cell.polygons:
        polys.setdefault((p.layer, p.datatype), []).append(p.points)
    (x0, y0), (x1, y1) = cell.bounding_box()
    fig, ax = plt.subplots(figsize=(3.6, 3.6 * (y1 - y0) / (x1 - x0)), dpi=120)
    for key, name, colour, alpha in LAYERS:
        if key in polys:
            ax.add_collection(PolyCollection(polys[key], facecolor=colour, edgecolor="none",
                                             alpha=alpha, label=name))
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"qdiv layout (layout/qdiv.py), {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=8)
    ax.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=6, frameon=False)
    ax.tick_params(labelsize=7)
    fig.savefig(a.out, bbox_inches="tight")
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
