#!/usr/bin/env python3
"""plots: the loop's figures for the datasheet, from the CSVs that the loop bench leaves in its run folder.

    python3 tools/plots.py --from build/signoff/hushlane.sim.loop --out build/plots

Writes lock_tt.png: the phase error of each reference cycle and vtune over the typical-corner
settling run, with the whole-IP transistor run's cycles laid over its start. Reads
FROM/**/spec/loop/tt/{loop_settle.csv, loop_transistor.csv, loop_runs.txt} (the newest run folder
below FROM that holds all three; `signoff run` and `signoff sim` both leave one). Exits non-zero
when a file is missing or garbled. (tuning.png is tools/plot_tuning.py's.)
"""
import argparse
import csv
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FILES = ("loop_settle.csv", "loop_transistor.csv", "loop_runs.txt")
COLUMNS = ("cycle", "t_ref_ns", "phase_err_ps", "vtune_v")


class PlotError(Exception):
    """A run folder or CSV that cannot be plotted."""


def run_folder(root, corner):
    """The newest loop run folder of the corner that holds every file the plot needs."""
    found = [d for d in pathlib.Path(root).glob(f"**/spec/loop/{corner}")
             if all((d / f).is_file() for f in FILES)]
    if not found:
        raise PlotError(f"no loop run folder for {corner} under {root} holds {', '.join(FILES)}")
    return max(found, key=lambda d: (d / FILES[0]).stat().st_mtime)


def read_cycles(path):
    """Columns of a loop CSV as lists of floats; at least two rows."""
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise PlotError(f"{path}: header is not {','.join(COLUMNS)}")
    try:
        data = [[float(x) for x in r] for r in rows[1:] if r]
    except ValueError as exc:
        raise PlotError(f"{path}: garbled ({exc})") from exc
    if len(data) < 2 or any(len(r) != len(COLUMNS) for r in data):
        raise PlotError(f"{path}: fewer than two rows, or rows of the wrong width")
    return {name: [r[k] for r in data] for k, name in enumerate(COLUMNS)}


def runs_note(path):
    """{'settle': ..., 'transistor': ...} from loop_runs.txt (key: text lines)."""
    note = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if ":" in line:
            key, text = line.split(":", 1)
            note[key.strip()] = text.strip()
    for key in ("settle", "transistor"):
        if key not in note:
            raise PlotError(f"{path}: no '{key}:' line")
    return note


def lock_plot(folder, out_png, corner):
    settle = read_cycles(folder / "loop_settle.csv")
    trans = read_cycles(folder / "loop_transistor.csv")
    note = runs_note(folder / "loop_runs.txt")
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    ax1.plot(settle["cycle"], settle["phase_err_ps"], "-", lw=0.4, color="tab:blue", label="settling run")
    ax1.plot(trans["cycle"], trans["phase_err_ps"], "o", ms=3, mfc="none", color="tab:red",
             label="whole-IP transistor run")
    n = len(settle["cycle"])
    if n >= 16:
        e = settle["phase_err_ps"]
        # running mean over 16 reference cycles (the lock figure is its last value, in magnitude)
        run = [sum(e[k - 15:k + 1]) / 16 for k in range(15, n)]
        ax1.plot(settle["cycle"][15:], run, color="k", lw=1.2,
                 label=f"mean of 16 cycles; last: {run[-1]:.1f} ps")
    ax1.axhline(0, color="0.6", lw=0.5)
    ax1.set_ylabel("phase error (ps)\nfb - ref")
    ax1.legend(fontsize=7, loc="upper right")
    ax2.plot(settle["cycle"], settle["vtune_v"], lw=0.8, color="tab:blue")
    ax2.plot(trans["cycle"], trans["vtune_v"], "o", ms=3, mfc="none", color="tab:red")
    ax2.set_ylabel("vtune at ref edge (V)")
    ax2.set_xlabel("reference cycle from the start (400 ps late)")
    fig.suptitle(textwrap.fill(f"Lock at {corner}. Settling run: {note['settle']}", 130), fontsize=6)
    fig.text(0.01, 0.005, textwrap.fill(f"Transistor run: {note['transistor']}", 150), fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 0.93))
    out_png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out_png, dpi=90)
    plt.close(fig)
    if out_png.stat().st_size > 100_000:
        raise PlotError(f"{out_png}: {out_png.stat().st_size} bytes, over the 100 kB a committed plot may take")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--from", dest="src", required=True, help="signoff's build folder (build/signoff)")
    ap.add_argument("--out", required=True, help="folder to write the plot in (build/plots; make doc-plots copies it to doc/plots)")
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args(argv)
    try:
        folder = run_folder(args.src, args.corner)
        out = pathlib.Path(args.out) / f"lock_{args.corner}.png"
        lock_plot(folder, out, args.corner)
    except (PlotError, OSError) as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    print(f"plots: {out} from {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
