"""The logic bench's cases: hl_logic in Icarus, closed around model.plant.Plant.

The Plant takes Params.nominal(), the architecture's planned figures (not measured; for this bench
alone), except where a case changes one figure and says so. Each check is recorded as one line in
$HL_RESULTS; benches/logic.py counts the failed ones. Design review findings shown: R4, R5, R6,
R11, R28, R30, R35, S1, S2, S3.
"""
from __future__ import annotations

import cocotb
from cocotb.triggers import RisingEdge
from cocotb.utils import get_sim_time

from model.params import Params
from model.plant import Plant

from hl_env import (BAND, C_ENABLE, C_MAN_BAND, C_MAN_TRIM, C_START, CTRL, DLY_I, DLY_IB, DTY_Q,
                    FRAC_WORD, ICP, INT_WORD, LOCK_WINDOW, MON, PHASES, S_DONE, S_FAIL, S_LOCK, S_LOL,
                    S_REG_ERR, STATUS, Loop, QuadStandin, Recorder, Regs, code_name, codes_of, cycles,
                    run_monitor, start, wait_for)

LOCK_LIMIT_US = 40.0          # specification: power-up to lock within 40 us
LOCK_LIMIT_CYCLES = 4000      # the bench's wait for lock: 40 us
FAIL_LIMIT_CYCLES = 20000     # the bench's wait for cal_fail: 200 us (three tries)
TRIM_LIMIT_CYCLES = 8000      # the bench's wait for cal_done after lock: 80 us (the engine's 6624
                              # cycles, 12 codes x 24 decisions x 23, and the lock flag's margin)
STATES = [(0, 0), (0, 1), (1, 0), (1, 1)]   # the monitor's (chop, rot) states in the engine's order
DECISIONS_A_CODE = 6 * len(STATES)


def target_hz(p, int_word, frac_word):
    return (int_word + frac_word / 2 ** 24) * p.fref


def band_error_ok(p, band, f_t):
    """R5: the band chosen by the search lies within half a band of the ideal one, the count's
    +-1 (a quarter band) allowed: |f(b, vmid) - f_t| <= |f(b_ideal, vmid) - f_t| + spacing / 4."""
    fv = [p.f_osc(b, p.vmid) for b in range(32)]
    ideal = min(range(32), key=lambda b: abs(fv[b] - f_t))
    spacing = (fv[31] - fv[0]) / 31
    err = abs(fv[band] - f_t)
    return err <= abs(fv[ideal] - f_t) + spacing / 4, ideal, err / spacing


def search_band(loop):
    """The band the logic drove when the search ended (search falling)."""
    prev = None
    for k, outs, *_ in loop.trace:
        if prev is not None and prev["search"] and not outs["search"]:
            return prev["band"], k
        prev = outs
    return None, None


async def power_up(dut, regs, int_word, frac_word, ctrl_extra=0):
    await regs.write(INT_WORD, int_word)
    await regs.write(FRAC_WORD, frac_word)
    await regs.write(CTRL, C_ENABLE | C_START | ctrl_extra)
    return get_sim_time("ps")


async def run_to_lock(dut, rec, int_word, frac_word, on_cycle=None):
    """Reset, the plant and its loop started, power-up with the word; waits for lock and records it.
    Returns the register port, the loop and the cycles to lock (None when it did not lock)."""
    await start(dut)
    regs = Regs(dut)
    loop = Loop(dut, Plant(Params.nominal(), int_word, frac_word), on_cycle)
    cocotb.start_soon(loop.run())
    await power_up(dut, regs, int_word, frac_word)
    n = await wait_for(dut, lambda: int(dut.lock_o.value) == 1, LOCK_LIMIT_CYCLES)
    rec.check("lock", n is not None, n)
    return regs, loop, n


def watch_s2(dut, flags):
    """S2: whenever the band search is counting (its busy flag, probed inside the logic), the
    divider is held (search: P = 6, S = 0, MASH in reset) and vtune parked (hold)."""
    def on_cycle(k, lp):
        if int(dut.u_search.busy_o.value):
            flags["counted"] = flags.get("counted", 0) + 1
            if not (lp.last.get("search") and lp.last.get("hold")):
                flags["s2_broken"] = True
    return on_cycle


async def lock_case(dut, name, int_word, frac_word, params=None, check_search=True):
    """Power-up to lock: lock within 40 us, vtune in the window at lock, the search's band."""
    rec = Recorder(name)
    p = params or Params.nominal()
    await start(dut)
    regs = Regs(dut)
    plant = Plant(p, int_word, frac_word)
    flags = {}
    loop = Loop(dut, plant, watch_s2(dut, flags))
    cocotb.start_soon(loop.run())
    t0 = await power_up(dut, regs, int_word, frac_word)
    n = await wait_for(dut, lambda: int(dut.lock_o.value) == 1, LOCK_LIMIT_CYCLES)
    t_lock_us = (get_sim_time("ps") - t0) / 1e6
    rec.check("lock", n is not None, round(t_lock_us, 3), f"lock within {LOCK_LIMIT_US} us of start")
    if n is not None:
        ev = loop.ev
        rec.check("vtune_in_window_at_lock", p.vwin_lo <= ev["vtune"] <= p.vwin_hi,
                  round(ev["vtune"], 4), "V")
        # the oscillator's mean frequency over ten windows from the fifth after lock
        await cycles(dut, 4 * LOCK_WINDOW)
        loop.f_log = []
        await cycles(dut, 10 * LOCK_WINDOW)
        f_mean = sum(loop.f_log) / max(len(loop.f_log), 1)
        f_t = target_hz(p, int_word, frac_word)
        rec.check("locked_frequency", abs(f_mean - f_t) < 0.1e6 and int(dut.lock_o.value) == 1,
                  round(f_mean / 1e6, 4), f"MHz against {f_t / 1e6:.4f} (within 0.1 MHz, still locked)")
    b, _ = search_band(loop)
    if check_search:
        ok, ideal, err = band_error_ok(p, b if b is not None else 0, target_hz(p, int_word, frac_word))
        rec.check("search_band_R5", b is not None and ok, b,
                  f"ideal {ideal}, |f(b, vmid) - target| = {err:.2f} spacings")
    rec.check("search_holds_divider_S2", flags.get("counted", 0) > 0 and not flags.get("s2_broken", False),
              flags.get("counted", 0), "cycles of search, each with search and hold high")
    loop.stop()
    return rec, loop, plant, t_lock_us, b


@cocotb.test()
async def lock_int24(dut):
    """Power-up to lock at integer word 24 (N = 24.0)."""
    rec, *_ = await lock_case(dut, "lock_int24", 24, 0)
    rec.completed()


@cocotb.test()
async def lock_int25(dut):
    """Power-up to lock at integer word 25 (N = 25.0): without S = 0 held through the search the
    count would read 864 for 900 and end about nine bands high (S2)."""
    rec, *_ = await lock_case(dut, "lock_int25", 25, 0)
    rec.completed()


@cocotb.test()
async def band_edge(dut):
    """A target half-way between two bands' frequencies at vmid: either band, then lock with vtune
    in the window (R6)."""
    p = Params.nominal()
    b = 11
    f_t = (p.f_osc(b, p.vmid) + p.f_osc(b + 1, p.vmid)) / 2
    n = f_t / p.fref
    int_word = int(n)
    frac = int(round((n - int_word) * 2 ** 24))
    rec, loop, plant, t_us, bsel = await lock_case(dut, "band_edge", int_word, frac, check_search=False)
    rec.check("band_either_side", bsel in (b, b + 1), bsel, f"{b} or {b + 1}")
    rec.completed()


@cocotb.test()
async def railed_false_lock(dut):
    """R6: after the search, the oscillator falls so far that the chosen band reaches the target only
    1 MHz short with vtune railed at 0 V: the loop slips about once in 25 us and most windows read
    exactly M (fraction near 1/2). vwin must keep the lock flag down in that band and step the band
    up until vtune is in the window; then lock."""
    rec = Recorder("railed_false_lock")
    p = Params.nominal()
    int_word, frac = 24, 0x800000
    f_t = target_hz(p, int_word, frac)
    await start(dut)
    regs = Regs(dut)
    plant = Plant(p, int_word, frac)
    state = {"band": None, "df": None}

    def on_cycle(k, lp):
        o = lp.last
        if state["band"] is None and o.get("en") and not o.get("search") and not o.get("hold"):
            b = o["band"]
            reach = p.f_osc(b, 0.0)                      # the band's top, vtune at the rail
            state["band"], state["df"] = b, (f_t - 1e6) - reach
            lp.plant.drift(state["df"])
        if state["band"] is not None and int(dut.lock_o.value) and o.get("band") == state["band"]:
            state["false_lock"] = True
        if int(dut.lock_o.value) and (lp.ev["lo"] or lp.ev["hi"]):
            state["lock_out"] = True

    loop = Loop(dut, plant, on_cycle)
    cocotb.start_soon(loop.run())
    await power_up(dut, regs, int_word, frac)
    n = await wait_for(dut, lambda: int(dut.lock_o.value) == 1, 2 * LOCK_LIMIT_CYCLES)
    rec.check("drift_applied", state["df"] is not None, round((state["df"] or 0) / 1e6, 3), "MHz")
    rec.check("no_lock_in_railed_band", not state.get("false_lock", False), state["band"])
    rec.check("lock_after_band_steps", n is not None and int(dut.band_o.value) > (state["band"] or 99),
              int(dut.band_o.value), f"searched band {state['band']}")
    if n is not None:
        await cycles(dut, 4 * LOCK_WINDOW)
        rec.check("vtune_in_window_at_lock", p.vwin_lo <= loop.ev["vtune"] <= p.vwin_hi,
                  round(loop.ev["vtune"], 4), "V")
    rec.check("never_locked_with_vtune_out", not state.get("lock_out", False), None)
    loop.stop()
    rec.completed()


@cocotb.test()
async def unreachable(dut):
    """R6: every band 300 MHz below the plan (this case's Params: f_table - 300 MHz), so 2.45 GHz is
    out of reach: the search ends on band 31 with vtune railed, and cal_fail rises; never lock."""
    rec = Recorder("unreachable")
    p0 = Params.nominal()
    d = p0.to_dict()
    d["f_table"] = [[f - 300e6 for f in row] for row in d["f_table"]]
    p = Params.from_dict(d)
    await start(dut)
    regs = Regs(dut)
    plant = Plant(p, 24, 0x800000)
    seen = {"lock": False}

    def on_cycle(k, lp):
        if int(dut.lock_o.value):
            seen["lock"] = True

    loop = Loop(dut, plant, on_cycle)
    cocotb.start_soon(loop.run())
    await power_up(dut, regs, 24, 0x800000)
    n = await wait_for(dut, lambda: int(dut.cal_fail_o.value) == 1, FAIL_LIMIT_CYCLES)
    rec.check("cal_fail", n is not None, n, "reference cycles from start")
    b, _ = search_band(loop)
    rec.check("search_end_code", b == 31, b)
    rec.check("never_lock", not seen["lock"], None)
    st = await regs.read(STATUS)
    rec.check("status_cal_fail", bool(st & S_FAIL) and not st & S_LOCK, st)
    loop.stop()
    rec.completed()


@cocotb.test()
async def three_tries(dut):
    """R6: manual band set eight bands low (band 3 for a target in band 11): vtune rails, vwin keeps
    lock down, the band is never stepped (manual), each try ends at its count of windows, and the
    third failed try raises cal_fail: hold parks vtune before each try and is released three times."""
    rec = Recorder("three_tries")
    p = Params.nominal()
    await start(dut)
    regs = Regs(dut)
    plant = Plant(p, 24, 0x800000)
    seen = {"lock": False, "bands": set()}

    def on_cycle(k, lp):
        if int(dut.lock_o.value):
            seen["lock"] = True
        if lp.last.get("en"):
            seen["bands"].add(lp.last.get("band"))

    loop = Loop(dut, plant, on_cycle)
    cocotb.start_soon(loop.run())
    await regs.write(CTRL, C_MAN_BAND)
    await regs.write(BAND, 3)
    await power_up(dut, regs, 24, 0x800000, ctrl_extra=C_MAN_BAND)
    n = await wait_for(dut, lambda: int(dut.cal_fail_o.value) == 1, FAIL_LIMIT_CYCLES)
    rec.check("cal_fail", n is not None, n, "reference cycles from start")
    releases = [k1 for (k, o, *_), (k1, o1, *_) in zip(loop.trace, loop.trace[1:])
                if o["hold"] and not o1["hold"]]
    rec.check("tries", len(releases) == 3, len(releases), "releases of hold (one a try)")
    rec.check("band_left_alone", seen["bands"] == {3}, sorted(seen["bands"]))
    rec.check("never_lock", not seen["lock"], None)
    loop.stop()
    rec.completed()


@cocotb.test()
async def dead_oscillator(dut):
    """R11: the oscillator never runs (no fb, no cg): every count reads zero, the search ends on
    band 31 and the logic raises cal_fail within a bounded count of reference cycles."""
    rec = Recorder("dead_oscillator")
    p = Params.nominal()
    await start(dut)
    regs = Regs(dut)
    plant = Plant(p, 24, 0x800000, osc_dead=True)
    loop = Loop(dut, plant)
    cocotb.start_soon(loop.run())
    await power_up(dut, regs, 24, 0x800000)
    n = await wait_for(dut, lambda: int(dut.cal_fail_o.value) == 1, FAIL_LIMIT_CYCLES)
    rec.check("cal_fail_no_hang", n is not None, n, f"reference cycles (limit {FAIL_LIMIT_CYCLES})")
    rec.check("no_divided_clock", loop.fb_events == 0 and loop.cg_events == 0,
              [loop.fb_events, loop.cg_events])
    rec.check("never_lock", int(dut.lock_o.value) == 0, None)
    loop.stop()
    rec.completed()


@cocotb.test()
async def lock_1000_windows(dut):
    """R28: lock at a fractional word near 1/2 (0x800001), then 1000 lock windows with no loss of
    lock: the windows end on the reference's falling edges, where no fb edge falls."""
    rec = Recorder("lock_1000_windows")
    regs, loop, n = await run_to_lock(dut, rec, 24, 0x800001)
    drops = 0
    if n is not None:
        for _ in range(1000 * LOCK_WINDOW):
            await RisingEdge(dut.clk_ref_i)
            if int(dut.lock_o.value) == 0:
                drops += 1
                break
    st = await regs.read(STATUS)
    rec.check("no_loss_in_1000_windows", n is not None and drops == 0 and not st & S_LOL, st,
              f"{1000 * LOCK_WINDOW} reference cycles in lock")
    loop.stop()
    rec.completed()


@cocotb.test()
async def drift_keeps_lock(dut):
    """S3: after lock the oscillator drifts down slowly (0.5 MHz/us) until vtune has crossed vwin's lo
    threshold by 50 mV; the loop tracks it, so lock holds, no loss of lock is flagged, and the band
    is left alone."""
    rec = Recorder("drift_keeps_lock")
    p = Params.nominal()
    st8 = {"start": None, "steps": 0, "crossed": False, "dropped": False}
    dstep = 5e3            # Hz a reference cycle: 0.5 MHz/us

    def on_cycle(k, lp):
        if st8["start"] is not None and st8["start"] <= k < st8["start"] + st8["steps"]:
            lp.plant.drift(-dstep)
        if st8["start"] is not None:
            if lp.ev["lo"]:
                st8["crossed"] = True
            if not int(dut.lock_o.value):
                st8["dropped"] = True

    regs, loop, n = await run_to_lock(dut, rec, 24, 0x800000, on_cycle)
    if n is not None:
        band0 = int(dut.band_o.value)
        v0 = loop.ev["vtune"]
        # the drift that takes vtune to 0.05 V under lo's threshold: df = Kvco (v_end - v0)
        kv = abs(p.kvco(band0, v0))
        st8["steps"] = int((v0 - (p.vwin_lo - 0.05)) * kv / dstep) + 1
        await cycles(dut, 4 * LOCK_WINDOW)
        st8["start"] = loop.k
        await cycles(dut, st8["steps"] + 20 * LOCK_WINDOW)
        rec.check("vtune_crossed_lo", st8["crossed"], round(loop.ev["vtune"], 4),
                  f"V, from {v0:.4f} V")
        rec.check("lock_held", not st8["dropped"], None)
        st = await regs.read(STATUS)
        rec.check("no_loss_of_lock", not st & S_LOL and st & S_LOCK, st)
        rec.check("band_unchanged", int(dut.band_o.value) == band0, int(dut.band_o.value))
    loop.stop()
    rec.completed()


@cocotb.test()
async def slip_drops_lock(dut):
    """R28, S3: a forced cycle slip after lock drops lock within two windows, sets the sticky loss of
    lock (kept while the status address is held: no clear on read, R35), restarts the search and
    locks again; a 1 written to the bit clears it."""
    rec = Recorder("slip_drops_lock")
    regs, loop, n = await run_to_lock(dut, rec, 24, 0x800000)
    await cycles(dut, 10 * LOCK_WINDOW)
    rec.check("still_locked_before_slip", int(dut.lock_o.value) == 1, None)
    loop.slip_next = True
    m = await wait_for(dut, lambda: int(dut.lock_o.value) == 0, 2 * LOCK_WINDOW + 4)
    rec.check("lock_dropped", m is not None, m, "reference cycles after the slip")
    # hold the status address for many cycles: the sticky bit stays
    dut.reg_addr_i.value = STATUS
    await cycles(dut, 50)
    st = await regs.read(STATUS)
    rec.check("loss_of_lock_sticky", bool(st & S_LOL), st)
    r = await wait_for(dut, lambda: int(dut.lock_o.value) == 1, LOCK_LIMIT_CYCLES)
    rec.check("relock", r is not None, r)
    await regs.write(STATUS, S_LOL)
    st = await regs.read(STATUS)
    rec.check("loss_of_lock_cleared_by_1", not st & S_LOL and not st & S_REG_ERR, st)
    loop.stop()
    rec.completed()


@cocotb.test()
async def register_rules(dut):
    """R35: out-of-range writes are refused, leave every register as it was, and set the sticky
    reg_err; a written 1 clears it; allowed writes take effect."""
    rec = Recorder("register_rules")
    await start(dut)
    regs = Regs(dut)
    bad = [(INT_WORD, 23, "int_word 23"), (INT_WORD, 26, "int_word 26"), (INT_WORD, 0, "int_word 0"),
           (INT_WORD, 24 + 32, "int_word 24 with a bit above the field"),
           (15, 1, "unknown address 15"), (BAND, 3, "band without manual band"),
           (DLY_I, 10, "dly_i without manual trim"), (DTY_Q, 40, "dty_q without manual trim"),
           (ICP, 4, "icp 4"), (CTRL, 0x10, "ctrl bit 4"), (MON, 0x20, "mon bit 5 (dec, read only)")]
    for addr, data, what in bad:
        before = await regs.dump()
        await regs.write(addr, data)
        after = await regs.dump()
        changed = [n for n in before if n != "status" and before[n] != after[n]]
        rec.check(f"refused: {what}", not changed and bool(after["status"] & S_REG_ERR)
                  and (before["status"] & ~S_REG_ERR) == (after["status"] & ~S_REG_ERR),
                  changed, f"status {after['status']:#x}")
        await regs.write(STATUS, S_REG_ERR)
        st = await regs.read(STATUS)
        rec.check(f"reg_err cleared after: {what}", not st & S_REG_ERR, st)
    # a refused write while reg_err is set keeps it set; a write of 0 to status does not clear it
    await regs.write(INT_WORD, 7)
    await regs.write(STATUS, 0)
    st = await regs.read(STATUS)
    rec.check("reg_err kept by a written 0", bool(st & S_REG_ERR), st)
    await regs.write(STATUS, S_REG_ERR)
    # allowed writes
    await regs.write(INT_WORD, 25)
    rec.check("int_word 25 taken", await regs.read(INT_WORD) == 25, None)
    await regs.write(FRAC_WORD, 0x123456)
    rec.check("frac_word taken", await regs.read(FRAC_WORD) == 0x123456, None)
    await regs.write(ICP, 1)
    rec.check("icp taken", await regs.read(ICP) == 1 and int(dut.icp_o.value) == 1, None)
    await regs.write(CTRL, C_MAN_BAND | C_MAN_TRIM)
    await regs.write(BAND, 7)
    rec.check("band taken in manual band", await regs.read(BAND) == 7 and int(dut.band_o.value) == 7,
              None)
    await regs.write(DLY_IB, 45)
    rec.check("dly_ib taken in manual trim", await regs.read(DLY_IB) == 45
              and int(dut.dly_ib_o.value) == 45, None)
    await regs.write(MON, 0xD)
    rec.check("mon taken in manual trim", int(dut.mon_sel_o.value) == 5 and int(dut.mon_chop_o.value) == 1
              and int(dut.mon_rot_o.value) == 0, None)
    await regs.write(MON, 0x16)
    mon = await regs.read(MON)
    rec.check("mon rot (bit 4) taken in manual trim", int(dut.mon_sel_o.value) == 6
              and int(dut.mon_chop_o.value) == 0 and int(dut.mon_rot_o.value) == 1
              and mon & 0x1F == 0x16 and not (await regs.read(STATUS)) & S_REG_ERR, mon)
    await regs.write(DLY_IB, 64)
    st = await regs.read(STATUS)
    rec.check("dly_ib 64 refused in manual trim", bool(st & S_REG_ERR) and await regs.read(DLY_IB) == 45,
              st)
    await regs.write(STATUS, S_REG_ERR)
    rec.check("no error left", not (await regs.read(STATUS)) & S_REG_ERR, None)
    rec.completed()


async def trim_case(dut, name, quad, quad_limit, duty_limit):
    """Lock (plan figures), then the trim engine against the stand-in until cal_done."""
    rec = Recorder(name)
    p = Params.nominal()
    await start(dut)
    regs = Regs(dut)
    plant = Plant(p, 24, 0x800000)
    loop = Loop(dut, plant)
    cocotb.start_soon(loop.run())
    cocotb.start_soon(run_monitor(dut, quad))
    await power_up(dut, regs, 24, 0x800000)
    n = await wait_for(dut, lambda: int(dut.lock_o.value) == 1, LOCK_LIMIT_CYCLES)
    rec.check("lock", n is not None, n)
    raw = quad.figures({f"{k}_{p_}": 32 for k in ("dly", "dty") for p_ in PHASES})
    m = await wait_for(dut, lambda: int(dut.cal_done_o.value) == 1, TRIM_LIMIT_CYCLES)
    rec.check("cal_done", m is not None, m, "reference cycles after lock")
    codes = codes_of(dut)
    q, dmax, sp = quad.figures(codes)
    rec.check("quad_err", q <= quad_limit, round(q, 3),
              f"deg (limit {quad_limit}; before trim {raw[0]:.2f}); spacings {[round(s, 2) for s in sp]}")
    rec.check("duty_err", dmax <= duty_limit, round(dmax, 3),
              f"% (limit {duty_limit}; before trim {raw[1]:.2f})")
    st = await regs.read(STATUS)
    rec.check("status_cal_done", bool(st & S_DONE) and bool(st & S_LOCK), st)
    loop.stop()
    return rec, codes


def order_of(sels):
    """The selections in the order the engine visited them, one entry a code (24 decisions)."""
    seq = [s for s, *_ in sels]
    n = DECISIONS_A_CODE
    blocks = [seq[i:i + n] for i in range(0, len(seq), n)]
    return [b[0] if len(set(b)) == 1 else None for b in blocks]


@cocotb.test()
async def trim_order(dut):
    """R4: I's duty 2 % high and Q's 1 % low, with rising-edge errors of a degree or two: the engine
    trims duty first (sel 4..7), then the delays in one pass (sel 0..3), then duty again, each code
    from six decisions in each of the monitor's four states (chop, rot) in the order (0,0), (0,1),
    (1,0), (1,1); quadrature then within 1 deg (budget) and duty 0.3 %."""
    quad = QuadStandin(e0={"i": 1.0, "ib": -0.6, "q": -1.4, "qb": 0.8},
                       d0={"i": 2.0, "ib": 0.4, "q": -1.0, "qb": -0.3})
    rec, codes = await trim_case(dut, "trim_order", quad, 1.0, 0.3)
    order = order_of(quad.sels)
    want = [4, 5, 6, 7, 0, 1, 2, 3, 4, 5, 6, 7]
    rec.check("order_duty_delay_duty", order == want, order, f"expected {want}")
    states = [(c, r) for _, c, r in quad.sels]
    want_states = [st for st in STATES for _ in range(6)] * 12
    rec.check("four_states", states == want_states, len(states),
              "decisions; six in each (chop, rot) state in order (0,0), (0,1), (1,0), (1,1), every code")
    rec.completed()


@cocotb.test()
async def trim_ib_late(dut):
    """S1: Ib alone 5 deg late, every duty at 50 %: its own selection (sel 1, Ib against Q and Qb)
    sees it and its own delay code removes it: all four spacings within 0.5 deg."""
    quad = QuadStandin(e0={"ib": 5.0})
    rec, codes = await trim_case(dut, "trim_ib_late", quad, 0.5, 0.3)
    rec.check("dly_ib_moved", codes["dly_ib"] < 32 - 15, codes["dly_ib"], "about 25 codes early")
    rec.completed()


def replay_rule(quad, states):
    """The engine's rule replayed in Python on the stand-in, for a case's own check of its stimulus:
    the twelve codes in the engine's order from 32, six-bit binary searches (a bit kept where
    dec = 0) in each of `states`, each code set to the mean of the results, half rounded up."""
    codes = {f"{k}_{p_}": 32 for k in ("dly", "dty") for p_ in PHASES}
    for step in range(12):
        sel = step % 4 if 4 <= step < 8 else 4 + step % 4
        name = code_name(sel)
        results = []
        for chop, rot in states:
            res = 0
            for bit in range(5, -1, -1):
                codes[name] = res | (1 << bit)
                if not quad.dec(codes, sel, chop, rot):
                    res = codes[name]
            results.append(res)
        codes[name] = (sum(results) + len(results) // 2) // len(results)
    return codes


@cocotb.test()
async def trim_offset(dut):
    """R30: a monitor offset of 0.8 deg (and 0.2 % in duty), sign changing with chop, with I's and
    Q's edges 0.79 deg off: every reading lies inside the offset, so a rule that stopped where the
    chop states disagree would stop at mid-code and leave 1.58 deg. A second offset, the input
    lanes' part, of 0.7 deg (and 0.3 % in duty) changes sign with rot: a rule that ignored rot (the
    mean of the two chop states with rot held at 0) would leave it; the case checks that, replaying
    that rule on the stand-in (replay_rule), so that the offsets keep their point. The mean of the
    four searches leaves at most 0.5 deg (0.35 deg in the design review's worked case) and 0.3 %."""
    quad = QuadStandin(e0={"i": 0.79, "q": -0.79, "ib": 0.79, "qb": -0.79},
                       offset_deg=0.8, offset_pct=0.2, rot_deg=0.7, rot_pct=0.3)
    rec, codes = await trim_case(dut, "trim_offset", quad, 0.5, 0.3)
    q2, d2, _ = quad.figures(replay_rule(quad, [(0, 0), (1, 0)]))
    rec.check("rule_ignoring_rot_misses", q2 > 0.5 or d2 > 0.3, [round(q2, 3), round(d2, 3)],
              "deg, % left by the mean of the two chop states with rot at 0 (replayed on the stand-in)")
    rec.completed()


def searches_of(decisions):
    """The engine's searches, rebuilt from the stand-in's record: for each code in the order visited,
    (sel, [result in each state, in the order run], the code the engine set). A search keeps the
    trial code where dec = 0, so its result is its last trial with dec = 0 (0 when there is none).
    The code set is read at the next code's first decision (the last code: from the pins at the
    end, given as None here)."""
    n = DECISIONS_A_CODE
    out = []
    for i in range(0, len(decisions), n):
        block = decisions[i:i + n]
        sel = block[0][0]
        results = []
        for j in range(0, len(block), 6):
            kept = [codes[code_name(sel)] for _, _, _, codes, d in block[j:j + 6] if d == 0]
            results.append(kept[-1] if kept else 0)
        after = decisions[i + n][3][code_name(sel)] if i + n < len(decisions) else None
        out.append((sel, results, after))
    return out


@cocotb.test()
async def trim_mean_of_four(dut):
    """R30 with four states: offsets of 1.1 deg (0.45 %) changing sign with chop and 0.5 deg (0.25 %)
    changing sign with rot put each code's four searches on four different codes. Every code the
    engine sets is the mean of its four searches' results, (sum + 2) >> 2, each result rebuilt from
    the stand-in's own record of the decisions. The case's errors make the sums' remainders mod 4
    take every value 0..3, so a floor (0 and 1 pass, 2 and 3 fail), a ceiling (1 fails) or the mean
    of two states would be caught. Quadrature within 0.5 deg and duty 0.3 %."""
    quad = QuadStandin(e0={"i": 1.3, "ib": -0.5, "q": 0.4, "qb": -0.9},
                       d0={"i": -1.1, "ib": 0.7, "q": 0.3, "qb": -0.5},
                       offset_deg=1.1, offset_pct=0.45, rot_deg=0.5, rot_pct=0.25)
    rec, codes = await trim_case(dut, "trim_mean_of_four", quad, 0.5, 0.3)
    found = searches_of(quad.decisions)
    rec.check("codes_searched", len(found) == 12 and len(quad.decisions) == 12 * DECISIONS_A_CODE,
              [len(found), len(quad.decisions)], "codes, decisions")
    bad, rems, spread = [], set(), 0
    for k, (sel, results, after) in enumerate(found):
        set_code = after if after is not None else codes[code_name(sel)]
        want = (sum(results) + 2) >> 2
        rems.add(sum(results) % 4)
        spread += len(set(results)) == len(STATES)
        if len(results) != len(STATES) or set_code != want:
            bad.append((k, sel, results, set_code, want))
    rec.check("code_is_mean_of_four", not bad and len(found) == 12, bad,
              "(step, sel, results by state, code set, (sum + 2) >> 2) where they differ")
    rec.check("four_results_differ", spread >= 8, spread,
              "codes whose four states' results all differ (the case's offsets reach the engine)")
    rec.check("remainders_exercised", rems == {0, 1, 2, 3}, sorted(rems), "sum of the four mod 4")
    rec.completed()


CASES = ["lock_int24", "lock_int25", "band_edge", "railed_false_lock", "unreachable", "three_tries",
         "dead_oscillator",
         "lock_1000_windows", "drift_keeps_lock", "slip_drops_lock", "register_rules", "trim_order",
         "trim_ib_late", "trim_offset", "trim_mean_of_four"]
