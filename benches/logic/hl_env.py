"""The logic bench's environment: the analog loop (model.plant.Plant) around hl_logic in Icarus.

The reference clock's rising edges are at k x 10 ns (falling at k x 10 ns + 5 ns) from the case's
start (a multiple of 10 ns of simulated time, the Plant's time 0), as the Plant's detector has them. One reference cycle at a time, 1 ps after each rising edge (when the logic's
flops have moved): the logic's outputs go to the Plant (Plant.set), the Plant runs to 1 ps after
the next rising edge (Plant.advance), and its events are driven onto the pins at their own times
(to the picosecond): fb rising at each feedback edge (and falling 1 ns later), cg[1:0] at each
change while the search runs (search high), lo and hi at the end of the step. Outside the search,
where the logic does not read cg, cg takes its last value of the step at the step's end, which keeps
the simulation short. Every wait is a count of reference cycles. A forced cycle
slip (Loop.slip_next) is made 3 ns into a cycle, so that its extra fb edge stays clear of the
regular ones (within a nanosecond of the rising edges in lock).

Also here: the register port, and the stand-in of the quadrature divider and the monitor for the
trim cases (QuadStandin): four phases with their own rising-edge errors and duties, the codes'
steps of the plan (0.2 deg and 0.2 % a code about mid-code 32), and the monitor's reading of the
architecture (budgets, "monitor") with an offset that changes sign with chop and a second one (the
input lanes' part) that changes sign with rot.
"""
from __future__ import annotations

import heapq
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

TREF_PS = 10_000          # 100 MHz reference
FB_HIGH_PS = 1_000        # fb's high time on the pin (regular fb edges are >= 7 ns apart)
SLIP_AT_PS = 3_000        # a forced slip acts 3 ns after a rising edge, clear of the fb edges
LOCK_WINDOW = 32          # hl_logic's LockWindow (reference cycles a lock window)

# register addresses (hl_regs)
CTRL, INT_WORD, FRAC_WORD, BAND, ICP = 0, 1, 2, 3, 4
DLY_I, DLY_IB, DLY_Q, DLY_QB, DTY_I, DTY_IB, DTY_Q, DTY_QB = range(5, 13)
MON, STATUS = 13, 14
REG_NAMES = {CTRL: "ctrl", INT_WORD: "int_word", FRAC_WORD: "frac_word", BAND: "band", ICP: "icp",
             DLY_I: "dly_i", DLY_IB: "dly_ib", DLY_Q: "dly_q", DLY_QB: "dly_qb", DTY_I: "dty_i",
             DTY_IB: "dty_ib", DTY_Q: "dty_q", DTY_QB: "dty_qb", MON: "mon", STATUS: "status"}
C_ENABLE, C_START, C_MAN_BAND, C_MAN_TRIM = 1, 2, 4, 8
S_LOCK, S_LOL, S_DONE, S_FAIL, S_REG_ERR = 1, 2, 4, 8, 16


class Recorder:
    """Each check is one JSON line {case, check, ok, value, detail} in $HL_RESULTS."""

    def __init__(self, case):
        self.case = case
        self.path = os.environ.get("HL_RESULTS")
        if not self.path:
            raise RuntimeError("HL_RESULTS is not set: nowhere to record the checks")
        self.failed = 0

    def check(self, name, ok, value=None, detail=""):
        rec = {"case": self.case, "check": name, "ok": bool(ok), "value": value, "detail": detail}
        with open(self.path, "a") as fh:
            fh.write(json.dumps(rec) + "\n")
        if not ok:
            self.failed += 1
            cocotb.log.error(f"{self.case}: {name} FAILED ({value}) {detail}")
        else:
            cocotb.log.info(f"{self.case}: {name} ok ({value}) {detail}")
        return ok

    def completed(self):
        self.check("completed", True)


class Regs:
    """The synchronous register port: a write is one rising edge with we high; a read takes the
    address for one edge and the data one edge later."""

    def __init__(self, dut):
        self.dut = dut

    async def write(self, addr, data):
        dut = self.dut
        await RisingEdge(dut.clk_ref_i)
        await Timer(2000, "ps")
        dut.reg_addr_i.value = addr
        dut.reg_wdata_i.value = data
        dut.reg_we_i.value = 1
        await RisingEdge(dut.clk_ref_i)
        await Timer(2000, "ps")
        dut.reg_we_i.value = 0

    async def read(self, addr):
        dut = self.dut
        await RisingEdge(dut.clk_ref_i)
        await Timer(2000, "ps")
        dut.reg_addr_i.value = addr
        await RisingEdge(dut.clk_ref_i)
        await RisingEdge(dut.clk_ref_i)
        await Timer(1000, "ps")
        return int(dut.reg_rdata_o.value)

    async def dump(self):
        return {name: await self.read(a) for a, name in REG_NAMES.items()}


def outputs(dut):
    """The logic's outputs that the Plant takes."""
    return {"en": bool(int(dut.en_o.value)), "fast": bool(int(dut.fast_o.value)),
            "hold": bool(int(dut.hold_o.value)), "search": bool(int(dut.search_o.value)),
            "band": int(dut.band_o.value), "icp": int(dut.icp_o.value)}


class Loop:
    """The Plant in lock-step with the logic (see the module's text). on_cycle(k, loop) is called at
    every step before the Plant runs; it may call plant.slip() or plant.drift()."""

    def __init__(self, dut, plant, on_cycle=None):
        self.dut, self.plant, self.on_cycle = dut, plant, on_cycle
        self.base = _CLOCK_START["ps"]  # simulated time of the Plant's t = 0 (a rising edge)
        if self.base is None:
            raise RuntimeError("Loop: start() has not started the reference clock")
        self.k = 0                      # reference cycles since the Loop started
        self.last = {}                  # last outputs given to the Plant
        self.ev = {"lo": False, "hi": False, "vtune": 0.0, "f_osc": 0.0}
        self.pending = []               # (t_ps, seq, pin, value)
        self.seq = 0
        self.trace = []                 # (k, outputs, vtune, lo, hi, lock) at every change of outputs
        self.lock_cycles = []           # cycles at which lock_o rose
        self._lock = 0
        self.running = True
        self.pins = {}                  # last value driven on lo, hi
        self.f_log = None               # a list: the Plant's f_osc appended at every step
        self.slip_next = False          # set: Plant.slip() 3 ns into the next cycle
        self.slips = []                 # times (ps) of the slips made
        self.cg_events = 0
        self.fb_events = 0

    def _push(self, t_ps, pin, value):
        self.seq += 1
        heapq.heappush(self.pending, (t_ps, self.seq, pin, value))

    async def run(self):
        dut = self.dut
        now = get_sim_time("ps")
        k0 = (now - self.base) // TREF_PS + 1
        await Timer(self.base + k0 * TREF_PS + 1 - now, "ps")       # 1 ps after a rising edge
        k = k0
        base = self.base
        while self.running:
            outs = outputs(dut)
            changed = {n: v for n, v in outs.items() if self.last.get(n) != v}
            if changed:
                # en last, so that the oscillator's start sees `fast` as it now stands
                order = sorted(changed, key=lambda n: n == "en")
                self.plant.set(**{n: changed[n] for n in order})
                self.last.update(changed)
                self.trace.append((self.k, dict(outs), self.ev["vtune"], self.ev["lo"], self.ev["hi"]))
            lock = int(dut.lock_o.value)
            if lock and not self._lock:
                self.lock_cycles.append(self.k)
            self._lock = lock
            if self.on_cycle is not None:
                self.on_cycle(self.k, self)
            t_next = (k + 1) * TREF_PS + 1                  # Plant time, ps
            fbs, cgs = [], []
            if self.slip_next:
                t_slip = k * TREF_PS + SLIP_AT_PS
                ev = self.plant.advance(t_slip * 1e-12)
                fbs, cgs = list(ev["fb"]), list(ev["cg"])
                self.plant.slip()
                self.slips.append(t_slip)
                self.slip_next = False
            ev = self.plant.advance(t_next * 1e-12)
            ev = dict(ev, fb=fbs + list(ev["fb"]), cg=cgs + list(ev["cg"]))
            self.ev = ev
            if self.f_log is not None:
                self.f_log.append(ev["f_osc"])
            for t in ev["fb"]:
                tp = int(round(t * 1e12)) + base
                self._push(tp, "fb", 1)
                self._push(tp + FB_HIGH_PS, "fb", 0)
                self.fb_events += 1
            t_next += base                                  # simulated time, ps
            if self.last.get("search", True):
                for t, v in ev["cg"]:
                    self._push(int(round(t * 1e12)) + base, "cg", int(v))
            elif ev["cg"]:
                self._push(t_next, "cg", int(ev["cg"][-1][1]))
            self.cg_events += len(ev["cg"])
            for pin in ("lo", "hi"):
                v = int(bool(ev[pin]))
                if self.pins.get(pin) != v:
                    self._push(t_next, pin, v)
                    self.pins[pin] = v
            while self.pending and self.pending[0][0] <= t_next:
                t_ps, _, pin, value = heapq.heappop(self.pending)
                now = get_sim_time("ps")
                if t_ps > now:
                    await Timer(t_ps - now, "ps")
                if pin == "fb":
                    dut.fb_i.value = value
                elif pin == "cg":
                    dut.cg_i.value = value
                elif pin == "lo":
                    dut.lo_i.value = value
                else:
                    dut.hi_i.value = value
            now = get_sim_time("ps")
            if now < t_next:
                await Timer(t_next - now, "ps")
            k += 1
            self.k += 1

    def stop(self):
        self.running = False


_CLOCK_START = {"ps": None}


async def start(dut):
    """Reference clock from the next multiple of 10 ns of simulated time (the Plant's t = 0), inputs
    quiet, reset for five cycles."""
    dut.rst_ni.value = 0
    dut.fb_i.value = 0
    dut.cg_i.value = 0
    dut.lo_i.value = 0
    dut.hi_i.value = 0
    dut.dec_i.value = 0
    dut.reg_we_i.value = 0
    dut.reg_addr_i.value = 0
    dut.reg_wdata_i.value = 0
    now = get_sim_time("ps")
    if now % TREF_PS:
        await Timer(TREF_PS - now % TREF_PS, "ps")
    _CLOCK_START["ps"] = get_sim_time("ps")
    cocotb.start_soon(Clock(dut.clk_ref_i, TREF_PS, unit="ps").start(start_high=True))
    for _ in range(5):
        await RisingEdge(dut.clk_ref_i)
    await Timer(3000, "ps")
    dut.rst_ni.value = 1
    await RisingEdge(dut.clk_ref_i)


async def cycles(dut, n):
    for _ in range(n):
        await RisingEdge(dut.clk_ref_i)


async def wait_for(dut, cond, limit):
    """Wait up to `limit` reference cycles for cond() to hold; returns the cycles waited or None."""
    for i in range(limit):
        if cond():
            return i
        await RisingEdge(dut.clk_ref_i)
    return None


# ------------------------------------------------------------------ trim stand-in
PHASES = ("i", "ib", "q", "qb")
OTHER = {"i": ("q", "qb"), "ib": ("q", "qb"), "q": ("i", "ib"), "qb": ("i", "ib")}
NOMINAL_DEG = {"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0}


class QuadStandin:
    """The quadrature divider and the monitor as the trim engine sees them (a stand-in).

    Phase X's rising edge is e_X = e0_X + DLY_STEP (dly_X - 32) degrees late, its duty error
    D_X = D0_X + DTY_STEP (dty_X - 32) + COUPLE (dly_X - 32) percent (a delay code moves the
    rising edge a little more than the falling one, so the duty is re-checked after the delays).
    Monitor (architecture, budgets, "monitor"), in degrees, D in degrees (3.6 deg a percent):
      sel 0..3, X against its other pair (Y, Yb): r = e_X - (e_Y + e_Yb)/2 + D_X/2 - (D_Y + D_Yb)/4
      sel 4..7, duty of X:                        r = D_X (percent)
    dec = 1 when r + s offset + u offset_rot > 0, s = +1 in chop 0 and -1 in chop 1, u = +1 in rot 0
    and -1 in rot 1: the monitor applies chop to its decision, so that offset changes sign and dec
    keeps its meaning; rot moves the phases over the monitor's input lanes (rotation chop + 2 rot),
    so the lanes' part changes sign with rot and dec's meaning stays. Only the mean of the four
    states (chop, rot) cancels both; a rule that ignored rot would leave offset_rot.
    Each decision is recorded in `decisions` as (sel, chop, rot, codes driven, dec)."""

    DLY_STEP = 0.2      # deg a code
    DTY_STEP = 0.2      # % a code
    COUPLE = -0.01      # % of duty a delay code

    def __init__(self, e0=None, d0=None, offset_deg=0.0, offset_pct=0.0, rot_deg=0.0, rot_pct=0.0):
        self.e0 = {p: 0.0 for p in PHASES}
        self.d0 = {p: 0.0 for p in PHASES}
        self.e0.update(e0 or {})
        self.d0.update(d0 or {})
        self.offset_deg, self.offset_pct = offset_deg, offset_pct     # changes sign with chop
        self.rot_deg, self.rot_pct = rot_deg, rot_pct                 # changes sign with rot
        self.sels = []       # (sel, chop, rot) at each decision, in order
        self.decisions = []  # (sel, chop, rot, codes driven, dec) at each decision, in order

    def state(self, codes):
        e = {p: self.e0[p] + self.DLY_STEP * (codes["dly_" + p] - 32) for p in PHASES}
        d = {p: self.d0[p] + self.DTY_STEP * (codes["dty_" + p] - 32)
             + self.COUPLE * (codes["dly_" + p] - 32) for p in PHASES}
        return e, d

    def reading(self, codes, sel):
        e, d = self.state(codes)
        if sel >= 4:
            return d[PHASES[sel - 4]]
        x = PHASES[sel]
        y, yb = OTHER[x]
        dd = {p: 3.6 * d[p] for p in PHASES}
        return e[x] - (e[y] + e[yb]) / 2 + dd[x] / 2 - (dd[y] + dd[yb]) / 4

    def dec(self, codes, sel, chop, rot):
        s = -1.0 if chop else 1.0
        u = -1.0 if rot else 1.0
        off = self.offset_pct if sel >= 4 else self.offset_deg
        off_rot = self.rot_pct if sel >= 4 else self.rot_deg
        return int(self.reading(codes, sel) + s * off + u * off_rot > 0)

    def figures(self, codes):
        """quad_err (deg): worst of the four adjacent rising-edge spacings against 90 deg;
        duty_err (%): worst phase."""
        e, d = self.state(codes)
        edge = {p: NOMINAL_DEG[p] + e[p] for p in PHASES}
        order = ("i", "q", "ib", "qb", "i")
        spacings = []
        for a, b in zip(order, order[1:]):
            sp = (edge[b] - edge[a]) % 360.0
            spacings.append(sp - 90.0)
        return max(abs(s) for s in spacings), max(abs(d[p]) for p in PHASES), spacings


def codes_of(dut):
    return {f"{kind}_{p}": int(getattr(dut, f"{kind}_{p}_o").value)
            for kind in ("dly", "dty") for p in PHASES}


def code_name(sel):
    """The code that selection sel trims: sel 0..3 dly_X, sel 4..7 dty_X."""
    return ("dly_" if sel < 4 else "dty_") + PHASES[sel % 4]


async def run_monitor(dut, quad):
    """Answers each rising edge of mon_clk with dec, 1 ns later, from the stand-in."""
    while True:
        await RisingEdge(dut.mon_clk_o)
        sel = int(dut.mon_sel_o.value)
        chop = int(dut.mon_chop_o.value)
        rot = int(dut.mon_rot_o.value)
        codes = codes_of(dut)
        quad.sels.append((sel, chop, rot))
        d = quad.dec(codes, sel, chop, rot)
        quad.decisions.append((sel, chop, rot, codes, d))
        await Timer(1000, "ps")
        dut.dec_i.value = d
