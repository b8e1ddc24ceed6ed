"""lock_time() (benches/logic/lock_time.py): one cocotb run of the logic around the Plant.
Known answer with the plan's figures (Params.nominal): start-up 300 cycles, search 761, then at
least ten lock windows of 32 cycles: 13 to 15 us (a factor of 2 either way fails). A target out of
reach (every band 300 MHz low) and an unreadable parameter file raise."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from model.params import Params  # noqa: E402
from lock_time import LockTimeError, lock_time  # noqa: E402


def test_lock_time_nominal_known_answer(tmp_path):
    pj = tmp_path / "nominal.json"
    Params.nominal().save(pj)
    t = lock_time(pj, tmp_path / "run", 24, 0x800000)
    assert 13e-6 <= t <= 15e-6


def test_lock_time_unreachable_raises(tmp_path):
    d = Params.nominal().to_dict()
    d["f_table"] = [[f - 300e6 for f in row] for row in d["f_table"]]
    pj = tmp_path / "low.json"
    Params.from_dict(d).save(pj)
    with pytest.raises(LockTimeError):
        lock_time(pj, tmp_path / "run", 24, 0x800000)


def test_lock_time_garbled_params_raise(tmp_path):
    pj = tmp_path / "bad.json"
    pj.write_text("{not json")
    with pytest.raises(LockTimeError):
        lock_time(pj, tmp_path / "run")
    with pytest.raises(LockTimeError):
        lock_time(tmp_path / "missing.json", tmp_path / "run")
