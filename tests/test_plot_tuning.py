"""tools/plot_tuning.py: reads every band's points, fails on a missing band or a garbled file, and draws
one panel a corner."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plot_tuning  # noqa: E402


def write_csv(path, bands=range(32), header="band,vtune,freq_hz,swing_v"):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [header]
    for b in bands:
        for v in (0.4, 0.85, 1.3):
            lines.append(f"{b},{v:.3f},{2.3e9 + b * 12e6 - 25e6 * v:.6e},0.62")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_bands_sorted_by_vtune(tmp_path):
    bands = plot_tuning.read_bands(write_csv(tmp_path / "tt" / "vco_bands.csv"))
    assert sorted(bands) == list(range(32))
    assert [v for v, _ in bands[7]] == [0.4, 0.85, 1.3]
    assert bands[7][0][1] == pytest.approx(2.3e9 + 84e6 - 10e6)


def test_missing_band_fails(tmp_path):
    with pytest.raises(ValueError, match=r"\[17\]"):
        plot_tuning.read_bands(write_csv(tmp_path / "vco_bands.csv", bands=[b for b in range(32) if b != 17]))


def test_wrong_header_fails(tmp_path):
    with pytest.raises(ValueError, match="header"):
        plot_tuning.read_bands(write_csv(tmp_path / "vco_bands.csv", header="band,v,f,s"))


def run(args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "plot_tuning.py"), *args],
                          capture_output=True, text=True)


def test_three_corners_three_panels(tmp_path):
    srcs = [str(write_csv(tmp_path / c / "vco_bands.csv").parent) for c in ("tt", "ss", "ff")]
    out = tmp_path / "t.png"
    r = run([*srcs, "--out", str(out)])
    assert r.returncode == 0, r.stderr
    assert "3 panels" in r.stdout and out.stat().st_size > 1000


def test_one_missing_corner_fails(tmp_path):
    good = str(write_csv(tmp_path / "tt" / "vco_bands.csv").parent)
    r = run([good, str(tmp_path / "ss"), "--out", str(tmp_path / "t.png")])
    assert r.returncode == 1 and not (tmp_path / "t.png").exists()
