#!/usr/bin/env python3
"""Plot the loop's phase noise by source (an estimate) from the CSV that model/noise.py writes
(write_csv: f_hz, one column a source with S_phi in rad^2/Hz single-sided, total) as L(f) in dBc/Hz.

    python3 tools/plot_phase_noise.py RUN/phase_noise.csv --out doc/plots/phase_noise.png [--title T]

Exits non-zero on a missing, empty or garbled CSV (a short row, a word that is not a number, a
non-positive density, a total that is not the sum of the sources)."""
import argparse
import sys

import numpy as np


def read(path):
    try:
        lines = [ln for ln in open(path).read().splitlines() if ln.strip()]
    except OSError as exc:
        raise SystemExit(f"plot_phase_noise: {path}: {exc}")
    if len(lines) < 3:
        raise SystemExit(f"plot_phase_noise: {path}: no data")
    head = lines[0].split(",")
    if head[0] != "f_hz" or head[-1] != "total" or len(head) < 3:
        raise SystemExit(f"plot_phase_noise: {path}: header must be f_hz, sources..., total")
    rows = []
    for k, ln in enumerate(lines[1:], 2):
        words = ln.split(",")
        if len(words) != len(head):
            raise SystemExit(f"plot_phase_noise: {path}:{k}: {len(words)} values for {len(head)} columns")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise SystemExit(f"plot_phase_noise: {path}:{k}: not a number")
    a = np.array(rows)
    if not np.all(np.isfinite(a)) or np.any(a[:, 0] <= 0) or np.any(np.diff(a[:, 0]) <= 0):
        raise SystemExit(f"plot_phase_noise: {path}: frequencies must rise and values be finite")
    if np.any(a[:, 1:] < 0):
        raise SystemExit(f"plot_phase_noise: {path}: negative density")
    if not np.allclose(a[:, 1:-1].sum(axis=1), a[:, -1], rtol=1e-4):
        raise SystemExit(f"plot_phase_noise: {path}: total is not the sum of the sources")
    return head[1:-1], a[:, 0], a[:, 1:-1], a[:, -1]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("csv")
    ap.add_argument("--out", required=True)
    ap.add_argument("--title", default="Phase noise by source (estimate)")
    args = ap.parse_args()
    names, f, s, total = read(args.csv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    floor = total.max() * 1e-6
    order = np.argsort(-s.max(axis=0))
    for n, k in enumerate(order):
        if s[:, k].max() < floor:
            continue                                    # below 60 dB under the total's peak
        ax.semilogx(f, 10 * np.log10(np.maximum(s[:, k], 1e-300) / 2), lw=1, label=names[k],
                    color=f"C{n % 10}", ls="-" if n < 10 else "--")
    ax.semilogx(f, 10 * np.log10(total / 2), "k", lw=2, label="total")
    ax.axvspan(10e3, 20e6, color="0.92", zorder=0)
    top = 10 * np.log10(total.max() / 2)
    ax.set_ylim(top - 70, top + 5)
    ax.set_xlabel("offset from the oscillator (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz), estimate")
    ax.set_title(args.title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
