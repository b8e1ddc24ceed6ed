"""Plant: the analog loop as the logic sees it, for the logic's cocotb bench.

Inputs (set): en, fast, hold, search, band (0..31), icp (0..3). Outputs (advance): the feedback
clock's rising edges, the counters' Gray (Johnson) count cg[1:0] of pck, vwin's lo and hi, vtune
and the oscillator's frequency. Every analog figure comes from Params (measured at a corner by
benches/model.py; Params.nominal() is the plan, for the logic bench alone).

  power-up      en rising starts the bias; the oscillator runs from t_osc_up later (t_osc_up_slow
                when `fast` is low then); until it runs there is no pck, no fb and no cg edge.
                The filter starts at 0 V on every node.
  hold          the pump is off and vmid drives vctrl through R_hold (model/loop.py), which parks
                vctrl from 0 V in the measured t_park.
  search        True: the counters get P = 6, S = 0 and the MASH is held in reset, so a division is
                24 oscillator cycles and pck is the oscillator divided by 4 exactly (mc low), as
                counted; False: the MASH (model/mash.py, bit-exact with rtl/mash.sv) drives P and S
                from its reset state (N = int_word), released as search falls and clocked by each
                division's load edge (its synchroniser: the accumulators first move on the 3rd edge).
  cg[1:0]       0 -> 1 -> 3 -> 2 -> 0 on successive pck rising edges, d_pre + d_ret after the
                oscillator's edge.
  vwin          lo = vtune < vwin_lo, hi = vtune > vwin_hi (thresholds measured at the corner).
  lock          the edge-by-edge loop of model/loop.py.
  slip()        the loop slips one cycle: the oscillator's phase jumps forward by one division
                (N oscillator cycles, 2 pi at the detector) at once, so the feedback clock gains one
                edge; the lock detector's count of that window reads M + 1.
  drift(df)     df Hz added to the oscillator's frequency from now on.
  osc_dead      the oscillator never runs: no fb and no cg edge ever.
"""
from __future__ import annotations

import numpy as np

from model.loop import EdgeLoop
from model.mash import Mash
from model.params import Params, ParamsError, NBANDS

SEARCH_PS = (6, 0)       # P, S that the logic drives during the band search (N = 24, mc low)


class Plant:
    def __init__(self, params: Params, int_word=24, frac_word=0x800000, *, osc_dead=False, seed=0):
        if not isinstance(params, Params):
            raise ParamsError("Plant needs a Params object")
        self.p = params
        self.int_word, self.frac_word, self.seed = int_word, frac_word, seed
        self.osc_dead = bool(osc_dead)
        self.eng = EdgeLoop(params, band=16, icp_code=2, t0=0.0)
        self.eng.en = False
        self.inputs = {"en": False, "fast": False, "hold": False, "search": False, "band": 16, "icp": 2}
        self.mash = Mash(int_word, frac_word, seed)             # in reset: N = int_word
        self.eng.mash = None
        self.eng.ps_out = self.mash.out()
        self.t_en = None
        self.osc_up_at = None

    @property
    def t(self):
        return self.eng.t

    def set(self, **inputs):
        """Change inputs from the present time on."""
        for k, v in inputs.items():
            if k not in self.inputs:
                raise ParamsError(f"Plant.set: unknown input {k!r}")
            if k == "band":
                if not (isinstance(v, int) and 0 <= v < NBANDS):
                    raise ParamsError(f"band {v!r} is not 0..{NBANDS - 1}")
            elif k == "icp":
                if not (isinstance(v, int) and 0 <= v <= 3):
                    raise ParamsError(f"icp {v!r} is not 0..3")
            else:
                v = bool(v)
            old = self.inputs[k]
            self.inputs[k] = v
            if k == "en" and v and not old:
                self.t_en = self.t
                if not self.osc_dead:
                    self.osc_up_at = self.t + self.p.t_up(self.inputs["fast"])
            elif k == "en" and not v:
                self.t_en, self.osc_up_at = None, None
                self.eng.osc_on = False
                self.eng.pck.clear()
            elif k == "fast" and v and self.osc_up_at is not None and not self.eng.osc_on:
                self.osc_up_at = min(self.osc_up_at, self.t + self.p.t_up(True))
            elif k == "search" and v != old:
                if v:                                   # the logic drives P = 6, S = 0; MASH held in reset
                    self.eng.mash = None
                    self.eng.ps_out = SEARCH_PS
                else:                                   # released: the MASH drives P, S from its reset state
                    self.mash = Mash(self.int_word, self.frac_word, self.seed)
                    self.eng.mash = self.mash
                    self.eng.ps_out = self.mash.out()
        self.eng.en = self.inputs["en"]
        self.eng.hold = self.inputs["hold"]
        self.eng.band = self.inputs["band"]
        self.eng.icp_code = self.inputs["icp"]

    def advance(self, t_end):
        """Run to t_end (s); the events in (t_now, t_end] and the outputs at t_end."""
        if t_end < self.t:
            raise ValueError(f"advance: t_end {t_end} is before the present time {self.t}")
        up_at = self.osc_up_at if (self.inputs["en"] and not self.osc_dead) else None
        fb, cg = self.eng.advance(t_end, osc_up_at=up_at)
        vt = float(self.eng.x[2])
        return {"fb": fb, "cg": cg, "lo": vt < self.p.vwin_lo, "hi": vt > self.p.vwin_hi, "vtune": vt,
                "f_osc": self.eng.f_now(vt) if self.eng.osc_on else 0.0}

    def slip(self):
        """The oscillator's phase jumps forward one division at once (a forced cycle slip)."""
        if not self.eng.osc_on:
            return
        n = self.eng.n_div or 4 * self.eng.ps_out[0] + self.eng.ps_out[1]
        self.eng.theta += n
        self.eng._cross(np.array([self.t]), np.array([self.eng.theta]))

    def drift(self, df_hz):
        """df_hz added to the oscillator's frequency from now on."""
        self.eng.drift_hz += float(df_hz)
