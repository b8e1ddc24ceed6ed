"""One cocotb case for lock_time.py: power-up to the lock flag around Plant(Params.load($HL_PARAMS)).

The time is counted in reference cycles from en rising (the logic powers the analog up) to lock_o
rising, both seen 1 ps after a reference edge; the wait is a count of reference cycles
(LOCK_WAIT_CYCLES). The result is one record in $HL_RESULTS: check "lock_time", value in seconds,
ok False when no lock came within the wait or cal_fail rose first."""
from __future__ import annotations

import os

import cocotb

from model.params import Params
from model.plant import Plant

from hl_env import C_ENABLE, C_START, CTRL, FRAC_WORD, INT_WORD, TREF_PS, Loop, Recorder, Regs, start, wait_for

LOCK_WAIT_CYCLES = 20000      # 200 us


def en_rise_cycle(loop):
    for k, outs, *_ in loop.trace:
        if outs["en"]:
            return k
    return None


@cocotb.test()
async def lock_time(dut):
    rec = Recorder("lock_time")
    p = Params.load(os.environ["HL_PARAMS"])
    int_word = int(os.environ["HL_INT"])
    frac_word = int(os.environ["HL_FRAC"])
    await start(dut)
    regs = Regs(dut)
    loop = Loop(dut, Plant(p, int_word, frac_word))
    cocotb.start_soon(loop.run())
    await regs.write(INT_WORD, int_word)
    await regs.write(FRAC_WORD, frac_word)
    await regs.write(CTRL, C_ENABLE | C_START)
    n = await wait_for(dut, lambda: int(dut.lock_o.value) == 1 or int(dut.cal_fail_o.value) == 1,
                       LOCK_WAIT_CYCLES)
    if n is not None and int(dut.cal_fail_o.value) == 1:
        n = None                                     # calibration failed: no lock time
    await wait_for(dut, lambda: False, 2)            # let the loop log the rising edge
    k_en = en_rise_cycle(loop)
    ok = n is not None and k_en is not None and bool(loop.lock_cycles)
    t = (loop.lock_cycles[0] - k_en) * TREF_PS * 1e-12 if ok else None
    rec.check("lock_time", ok, t, f"s, en rising to lock, {p.corner} ({p.source})")
    loop.stop()
    rec.completed()
