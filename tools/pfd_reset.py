#!/usr/bin/env python3
"""Run benches/pfd_reset.sp (the pfd's reset pulse, the pump as load) at a corner or a crossing.

    python3 tools/pfd_reset.py ss            (a locked corner: tt, ss, ff)
    python3 tools/pfd_reset.py slow_hot      (a crossing of the specification's ranges, below)

The deck is the corner's kit lines (tools/kit_tables.model_lines, passives swapped), .temp, .param vdd,
the kit's standard cells, ip/pfd.sp, ip/cp.sp, then benches/pfd_reset.sp; it is written to
build/pfd_reset/ and run there by ngspice. Prints the deck's figures as "name = value" (schematic);
exits non-zero when ngspice fails or a figure is missing.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit_tables as kt  # noqa: E402

# The crossings outside the locked corners (the specification's ranges: 1.71..1.89 V, -40..125 C)
CROSSINGS = {
    "slow_hot": {"process": "ss", "vdd": 1.71, "temp": 125.0, "res": "high", "cap": "high"},
    "fast_cold": {"process": "ff", "vdd": 1.89, "temp": -40.0, "res": "low", "cap": "low"},
    "slow_plow": {"process": "ss", "vdd": 1.89, "temp": 125.0, "res": "low", "cap": "low"},
    "fast_lowv": {"process": "ff", "vdd": 1.71, "temp": 125.0, "res": "low", "cap": "low"},
}
FIGURES = ("reset_up_ps", "reset_dn_ps", "up_peak_v", "dn_peak_v", "near_up_ps", "near_dn_ps", "near_diff_ps")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = Path(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def corner(name):
    if name in CROSSINGS:
        return dict(CROSSINGS[name], name=name)
    return kt.corner_of(name)


def deck(name, pfd=ROOT / "ip" / "pfd.sp"):
    c = corner(name)
    bench = (ROOT / "benches" / "pfd_reset.sp").read_text()
    return "\n".join([
        f"* pfd_reset at {name}: {c['process']}, {c['vdd']} V, {c['temp']} C, res {c['res']}, cap {c['cap']}",
        kt.model_lines(c, PDK_ROOT),
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".include {CELLS}",
        f".include {Path(pfd).resolve()}",
        f".include {ROOT / 'ip' / 'cp.sp'}",
        bench.split("\n", 1)[1],
    ])


def parse(log):
    """{figure: value} for every figure of FIGURES; a missing or failed one raises."""
    out = {}
    for f in FIGURES:
        m = re.search(rf"^{f}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not m:
            raise RuntimeError(f"pfd_reset: no figure {f} in the log")
        out[f] = float(m.group(1))
    return out


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    name = argv[1]
    pfd = argv[2] if len(argv) > 2 else ROOT / "ip" / "pfd.sp"
    wd = ROOT / "build" / "pfd_reset"
    wd.mkdir(parents=True, exist_ok=True)
    tag = Path(pfd).stem
    path = wd / f"{tag}_{name}.sp"
    path.write_text(deck(name, pfd))
    r = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=900)
    (wd / f"{tag}_{name}.log").write_text(r.stdout + r.stderr)
    if r.returncode:
        print(f"pfd_reset: ngspice failed at {name} (see {path.with_suffix('.log')})", file=sys.stderr)
        return 1
    figs = parse(r.stdout)
    for f, v in figs.items():
        print(f"{f} = {v:.2f}" if f.endswith("_ps") else f"{f} = {v:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
