#!/usr/bin/env python3
"""qdiv layout: the quadrature divider drawn with gdstk on the kit's layers (sky130A).

Floorplan (top cell `qdiv`, about 155 x 236 um):

      [ slice I  ]  [ clock coupling and vck bias  ]  [ slice Q  ]
      [          ]  [ master latch  |  slave latch ]  [          ]      y > 0
      ------------- strap band: vb, mn, mp, sn, sp, supplies ---------  y = 0
      [ slice Ib ]        (supply trunks only)        [ slice Qb ]      y < 0

The four slices are one cell `qslice`, placed as mirror images about both axes, so that each
phase's met4 input wire from its latch node is the mirror image of the others'; the slave latch is
the master's mirror image. Each block is a stack of device rows (one device group a row, its
units as fingers between two body taps; long units as vertical channels under
one gate), with met1 rails that run to one vertical met2 trunk a net on the block's side toward
the centre; a trunk spans only the rows it serves. Straps between the blocks are met3, each
latch-node strap between two supply straps. Every port is labelled on metal in the top cell.

Usage: python3 layout/qdiv.py [build/gds/qdiv.gds]
"""
import sys
import os
import datetime
import gdstk

# ---------------------------------------------------------------------------------------------
# Device sizes (um) and counts; they must equal ip/qdiv.sp (LVS compares them).
# ---------------------------------------------------------------------------------------------
# CML core (as the schematic: tails and pairs as m of nf = 1 units, drawn as fingers)
TAIL_W: float = 10.0        # tail unit, 6 units: 600 uA at 10 uA/um from vb
TAIL_L: float = 0.5         # tail L as vb_cml's mirror
TAIL_M: int = 6
CK_W: float = 3.0           # clock pair unit, 2 units: 6 um keeps the tank load low
CK_M: int = 2
SENSE_W: float = 3.5        # sense pair unit, 2 units: gm/ID = 8 at 300 uA
SENSE_M: int = 2
HOLD_W: float = 2.5         # hold pair unit, 2 units: loop gain about 2
HOLD_M: int = 2
LOAD_W: float = 1.0         # CML load, res_high_po: about 1.1 kohm
LOAD_L: float = 1.9
CKCAP_W: float = 6.0        # clock coupling MIM, 76 fF
VCKCAP_W: float = 10.0      # vck hold MIM, 200 fF
RCK1_L: float = 7.9         # vck divider top, res_xhigh_po W 0.69
RCK2_L: float = 23.6        # vck divider bottom
RB_L: float = 7.0           # 20 kohm clock gate feeds
RCK_W: float = 0.69
# Slice (qslice: one CML-to-CMOS converter with its trims), as ip/qdiv.sp
CA_W: float = 3.0           # input coupling MIM, 20 fF
RF_W: float = 0.35          # self-bias res_xhigh_po, 250 kohm
RF_L: float = 35.0
S1N_W: float = 1.0          # stage 1 (self-biased inverter), low-Vt: units of n 1 / p 2.5 um
S1P_W: float = 2.5
S1_M: int = 2
S2N_W: float = 1.0          # duty stage signal devices, low-Vt: units of n 1 / p 2.5 um
S2P_W: float = 2.5
S2_M: int = 4
LVT_PL: float = 0.35        # the low-Vt pfets' L (the kit's shortest bin); the low-Vt nfets' is 0.15
DN_W: float = 0.42          # duty pull-down unit (long, narrow: the rail sets the edge)
DN_L: float = 3.5
DP_W: float = 1.05          # duty pull-up unit (long, as the pull-down's: both rails follow temperature alike)
DP_L: float = 1.5
DN_BASE: int = 50           # always-on units of the pull-down rail (ip/qdiv.sp)
DP_BASE: int = 30           # always-on units of the pull-up rail
S3N_W: float = 1.5          # delay stage, units of n 1.5 / p 4 um
S3P_W: float = 4.0
S3_M: int = 6
Q_W: float = 0.42           # delay cap bank unit (pfet gate cap)
Q_L: float = 0.7
S4N_W: float = 1.5          # pre-driver, low-Vt: n 1.5, p 2 x 2.25 um at L 0.35
S4P_W: float = 2.25
S4P_M: int = 2
S5N_W: float = 1.5          # driver: 40 fF + wire
S5N_M: int = 3
S5P_W: float = 2.5
S5P_M: int = 4
BITS: int = 6               # dly[5:0], dty[5:0]: binary groups of 1..32 units

ROW_MAX: float = 26.0       # row width (um): the slice's rows and trunks stay near their core

# ---------------------------------------------------------------------------------------------
# Kit layers (GDS layer, datatype) and the rule values used (sky130 periphery rules)
# ---------------------------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LI, MCON, M1, VIA1 = (93, 44), (94, 20), (67, 20), (67, 44), (68, 20), (68, 44)
M2, VIA2, M3, VIA3, M4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
RPM, URPM, POLYRES, LVTN = (86, 20), (79, 20), (66, 13), (125, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

SD = 0.29                   # source/drain strip: licon 0.17 + 0.06 to the gate on each side
YD = 0.50                   # diffusion above the row origin: poly licon to diff >= 0.19
RAIL_H = 0.23               # met1 rail: mcon 0.17 + 0.03
RAIL_P = 0.40               # rail pitch: mcon to mcon 0.23 >= 0.19
TRUNK_W = 0.30              # met2 trunk
TRUNK_P = 0.60              # trunk pitch
STRAP_W = 0.40              # met3 strap
STRAP_P = 0.80


def snap(v):
    return round(v / 0.005) * 0.005


class Block:
    """One cell: rows of devices with rails to met2 trunks (x of each net's trunk in `trunk`);
    each trunk spans only the rails and vias that reach it (`span`)."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.trunk = {}
        self.span = {}
        self.nwell = []

    def r(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def sq(self, layer, cx, cy, a):
        self.r(layer, cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2)

    def draw_nwell(self):
        if self.nwell:
            self.r(NWELL, min(b[0] for b in self.nwell), min(b[1] for b in self.nwell),
                   max(b[2] for b in self.nwell), max(b[3] for b in self.nwell))

    def reach(self, net, y):
        lo, hi = self.span.get(net, (y, y))
        self.span[net] = (min(lo, y), max(hi, y))

    # --- vias --------------------------------------------------------------------------------
    def via1(self, x, y):            # met1 pad 0.32 x 0.26, met2 0.26 x 0.32 (0.055/0.085)
        self.sq(VIA1, x, y, 0.15)
        self.r(M1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.r(M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):            # met2 0.28 x 0.37 (0.04/0.085), met3 0.33 (0.065)
        self.sq(VIA2, x, y, 0.20)
        self.r(M2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.r(M3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):            # met3 0.38 x 0.32 (0.09/0.06), met4 0.33 (0.065)
        self.sq(VIA3, x, y, 0.20)
        self.r(M3, x - 0.19, y - 0.16, x + 0.19, y + 0.16)
        self.r(M4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def rail_to_trunk(self, net, y, x_from):
        """met1 rail centred at y from x_from to the net's trunk, via1 there."""
        xt = self.trunk[net]
        self.r(M1, x_from, y - RAIL_H / 2, xt, y + RAIL_H / 2)
        self.via1(xt, y)
        self.reach(net, y)

    def trunk_via2(self, net, y):
        self.via2(self.trunk[net], y)
        self.reach(net, y)

    def draw_trunks(self):
        for net, x in self.trunk.items():
            if net in self.span:
                a, b = self.span[net]
                self.r(M2, x - TRUNK_W / 2, a - 0.3, x + TRUNK_W / 2, b + 0.3)

    # --- a row of fingers of one unit device --------------------------------------------------
    def mos_row(self, y, pol, w, l, nf, gate, net_a, net_b, x_right, lvt=False):
        """nf fingers (W w, L l) in one island between two body taps (p-tap to vss, n-tap to
        vdd); the right tap ends at x_right. The contacts alternate net_a, net_b.
        Rails above the diffusion (wider pitch for long units: less coupling between them), gate
        contacts on a poly bar below; lvt: the row's diffusion under the low-Vt implant (lvtn,
        0.18 past every gate; the pfet well 0.40 past the lvtn). Returns the row's height."""
        body = "vss" if pol == "n" else "vdd"
        pitch = l + SD
        rail_p = RAIL_P if l < 1.0 else 2 * RAIL_P
        wd = nf * pitch + SD
        total = 0.71 + wd + 0.71                          # taps 0.41 and 0.30 to the island
        xo = x_right - total

        def rr(layer, x0, y0, x1, y1):
            self.r(layer, x0 + xo, y0, x1 + xo, y1)

        def sq(layer, cx, cy, a):
            rr(layer, cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2)

        yd = y + YD
        imp_d, imp_t = (NSDM, PSDM) if pol == "n" else (PSDM, NSDM)
        n_l = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1)       # licons over the width
        span = 0.17 + (n_l - 1) * 0.34
        ly = [yd + (w - span) / 2 + 0.085 + k * 0.34 for k in range(n_l)]
        rails = []
        for n in (net_a, net_b, body):
            if n not in rails:
                rails.append(n)
        ry = {n: yd + w + 0.25 + RAIL_H / 2 + k * rail_p for k, n in enumerate(rails)}
        xs = {n: [] for n in rails}

        def contact(cx, net):
            for cy in ly:
                sq(LICON, cx, cy, 0.17)
            rr(LI, cx - 0.085, ly[0] - 0.085 - 0.08, cx + 0.085, ry[net] + 0.085)
            sq(MCON, cx, ry[net], 0.17)
            xs[net].append(cx)

        def tap(x0):                                     # tap 0.41 wide with its implant
            rr(TAP, x0, yd, x0 + 0.41, yd + w)
            rr(imp_t, x0 - 0.15, yd - 0.125, x0 + 0.56, yd + w + 0.125)
            contact(x0 + 0.205, body)

        tap(0.0)
        x = 0.71
        rr(DIFF, x, yd, x + wd, yd + w)
        rr(imp_d, x - 0.15, yd - 0.125, x + wd + 0.15, yd + w + 0.125)
        for i in range(nf + 1):
            contact(x + 0.145 + i * pitch, net_a if i % 2 == 0 else net_b)
        gx = [x + SD + i * pitch for i in range(nf)]
        tap(x + wd + 0.30)
        for gxx in gx:                                   # gates and the poly bar below
            rr(POLY, gxx, y - 0.05, gxx + l, yd + w + 0.13)
        pc = [gxx + l / 2 for gxx in gx]
        bx0 = min(gx[0] - 0.14, pc[0] - 0.2)
        bx1 = max(gx[-1] + l + 0.14, pc[-1] + 0.2)
        rr(POLY, bx0, y - 0.05, bx1, y + 0.28)
        for cx in pc:
            sq(LICON, cx, y + 0.115, 0.17)
            sq(MCON, cx, y + 0.115, 0.17)
        rr(LI, min(pc[0] - 0.085, bx0), y + 0.03, max(pc[-1] + 0.085, bx1), y + 0.20)
        rr(NPC, pc[0] - 0.185, y - 0.07, pc[-1] + 0.185, y + 0.30)
        assert x_right + 0.3 < min(self.trunk.values()), "row runs into the trunks"
        self.rail_to_trunk(gate, y + 0.115, xo + min(pc[0] - 0.085 - 0.06, bx0))
        for n in rails:
            self.rail_to_trunk(n, ry[n], xo + min(xs[n]) - 0.085 - 0.06)
        ew = 0.40
        if lvt:
            rr(LVTN, 0.71 - 0.18, yd - 0.18, total - 0.71 + 0.18, yd + w + 0.18)
            ew = 0.60
        if pol == "p":                                  # one well over all pfet rows (drawn at the end)
            self.nwell.append((xo - ew, yd - ew, xo + total + ew, yd + w + ew))
        return YD + w + 0.25 + (len(rails) - 1) * rail_p + RAIL_H + 0.40

    def long_row(self, y, pol, w, l, n, gate, net_a, net_b, x_right):
        """n long units (W w, L l) as vertical diffusion strips under one poly gate that runs
        across the row: source contacts (net_a, the body's net) on a rail along the bottom, drain
        contacts (net_b) on a rail along the top, so a rail is about (w + 0.27) long a unit
        instead of (l + 0.29). A tap strip under the row (no diffusion farther from it than
        l + 0.6 um); the gate's contact at the right end. Returns the row's height."""
        body = "vss" if pol == "n" else "vdd"
        assert net_a == body, "long units have their source on the body's net"
        pitch = w + 0.27                                  # strips 0.27 apart (diff spacing)
        width = n * pitch - 0.27
        xo = x_right - (width + 0.13 + 0.75)              # gate pad at the right end
        imp_d, imp_t = (NSDM, PSDM) if pol == "n" else (PSDM, NSDM)

        def rr(layer, x0, y0, x1, y1):
            self.r(layer, x0 + xo, y0, x1 + xo, y1)

        def sq(layer, cx, cy, a):
            rr(layer, cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2)

        yt = y + 0.15                                     # tap strip
        yd = yt + 0.41 + 0.30                             # diffusion strips
        ht = l + 2 * 0.285                                # contact ends: 0.06 + 0.17 + 0.055
        rr(TAP, -0.13, yt, width + 0.13, yt + 0.41)
        rr(imp_t, -0.28, yt - 0.125, width + 0.28, yd - 0.15)
        rr(imp_d, -0.28, yd - 0.15, width + 0.28, yd + ht + 0.125)
        yb_c, yt_c = yd + 0.145, yd + ht - 0.145          # contact centres
        ytap_c = yt + 0.205
        for i in range(n):
            cx = i * pitch + w / 2
            rr(DIFF, i * pitch, yd, i * pitch + w, yd + ht)
            for cy in (yb_c, yt_c):
                sq(LICON, cx, cy, 0.17)
                rr(LI, cx - 0.085, cy - 0.165, cx + 0.085, cy + 0.165)
                sq(MCON, cx, cy, 0.17)
        k = 0                                             # tap contacts, one a micron
        while 0.3 + k * 1.0 < width - 0.2:
            cx = 0.3 + k * 1.0
            sq(LICON, cx, ytap_c, 0.17)
            rr(LI, cx - 0.165, ytap_c - 0.085, cx + 0.165, ytap_c + 0.085)
            sq(MCON, cx, ytap_c, 0.17)
            k += 1
        # bottom rail covers the tap and source contacts; top rail the drains
        rr(M1, -0.13, ytap_c - 0.115, width + 0.13, yb_c + 0.115)
        rr(M1, -0.13, yt_c - 0.115, width + 0.13, yt_c + 0.115)
        # gate: poly across the strips, contact at the right end (licon 0.365 from the diffusion)
        rr(POLY, -0.13, yd + 0.285, width + 0.88, yd + 0.285 + l)
        gy = yd + 0.285 + l / 2
        sq(LICON, width + 0.45, gy, 0.17)
        rr(LI, width + 0.365, gy - 0.165, width + 0.535, gy + 0.165)
        sq(MCON, width + 0.45, gy, 0.17)
        rr(NPC, width + 0.265, gy - 0.185, width + 0.635, gy + 0.185)
        assert x_right + 0.3 < min(self.trunk.values()), "row runs into the trunks"
        self.rail_to_trunk(gate, gy, xo + width + 0.305)           # 0.06 past the mcon
        self.rail_to_trunk(net_a, yb_c, xo + width)
        self.rail_to_trunk(net_b, yt_c, xo + width)
        if pol == "p":
            self.nwell.append((xo - 0.60, yt - 0.40, xo + width + 0.60, yd + ht + 0.40))
        return 0.15 + 0.41 + 0.30 + ht + 0.45

    def group(self, y, pol, w, l, m, gate, net_a, net_b, x_right, lvt=False):
        """m units as rows of at most ROW_MAX um (about 13 um from the farthest finger to a tap);
        returns the new y."""
        if l >= 1.0:                                     # long units: vertical channels
            per_row = max(1, int((ROW_MAX + 0.27) / (w + 0.27)))
            left = m
            while left > 0:
                nf = min(left, per_row)
                y += self.long_row(y, pol, w, l, nf, gate, net_a, net_b, x_right)
                left -= nf
            return y
        pitch = l + SD
        per_row = max(1, int(ROW_MAX / (pitch + 0.71 / int((ROW_MAX - SD) / pitch))))   # taps' share too
        left = m
        while left > 0:
            nf = min(left, per_row)
            y += self.mos_row(y, pol, w, l, nf, gate, net_a, net_b, x_right, lvt)
            left -= nf
        return y

    # --- passives ------------------------------------------------------------------------------
    def res(self, x, y, w, l, kind):
        """Horizontal poly resistor (kind 'high' or 'xhigh') from x; the kit's head: a 0.19 x 2.0
        licon slot, li, mcons, met1. Returns the met1 head centres ((xa, y), (xb, y))."""
        plen = l + 2 * 2.08
        cy = y + w / 2
        self.r(POLY, x, y, x + plen, y + w)
        self.r(POLYRES, x + 2.08, y, x + 2.08 + l, y + w)
        self.r(PSDM, x - 0.11, y - 0.11, x + plen + 0.11, y + w + 0.11)
        self.r(NPC, x - 0.095, y - 0.095, x + plen + 0.095, y + w + 0.095)
        mk = URPM if kind == "xhigh" else RPM
        across = max(1.27, w + 0.40)
        self.r(mk, x - 0.2, cy - across / 2, x + plen + 0.2, cy + across / 2)
        n_r = max(1, int((w - 0.17) / 0.36 + 1e-9) + 1)
        rows = [cy + (k - (n_r - 1) / 2) * 0.36 for k in range(n_r)]
        heads = []
        for hx0 in (x, x + plen - 2.16):
            self.r(LICON, hx0 + 0.08, cy - 0.095, hx0 + 2.08, cy + 0.095)
            self.r(LI, hx0, y, hx0 + 2.16, y + w)
            for k in range(6):
                for ry in rows:
                    self.sq(MCON, hx0 + 0.175 + k * 0.36, ry, 0.17)
            self.r(M1, hx0 + 0.02, rows[0] - 0.125, hx0 + 2.14, rows[-1] + 0.125)
            heads.append((hx0 + 1.08, cy))
        return heads

    def res_to_trunks(self, x, y, w, l, kind, net_a, net_b, drop):
        """A resistor with head b on its own rail at the head's y and head a dropped by `drop`
        to a rail below, both to their trunks."""
        (xa, ya), (xb, yb) = self.res(x, y, w, l, kind)
        self.rail_to_trunk(net_b, yb, xb)
        self.r(M1, xa - 0.125, ya - drop - RAIL_H / 2, xa + 0.125, ya)
        self.rail_to_trunk(net_a, ya - drop, xa)
        return x + l + 4.16

    def mim(self, x, y, w):
        """cap_mim_m3_1, w x w: capm at (x, y); top plate on met4 (inset 0.195), bottom met3."""
        self.r(CAPM, x, y, x + w, y + w)
        self.r(M3, x - 0.2, y - 0.2, x + w + 0.2, y + w + 0.2)
        n = int((w - 0.8 - 0.2) / 0.4 + 1e-9) + 1
        for i in range(n):
            for j in range(n):
                self.sq(VIA3, x + 0.5 + i * 0.4, y + 0.5 + j * 0.4, 0.2)
        self.r(M4, x + 0.195, y + 0.195, x + w - 0.195, y + w - 0.195)


# ---------------------------------------------------------------------------------------------
# The slice: in -> Ca -> a; stage 1 (a -> b, Rf a-b); duty stage (b -> c, rails vn, vp);
# delay stage (c -> d, cap bank on d); pre-driver (d -> e); driver (e -> out).
# Rows from the midline side: Rf, the signal stages' nfets, their pfets, the delay bank, the
# pull-up bank, then the pull-down bank in the far corner: the starved rails vn and vp take the
# long wires, a, b, c, d, e keep to the short middle. Trunks next to the rows: the signal nets
# first, at a wider pitch.
# ---------------------------------------------------------------------------------------------
SLICE_AC = ["a", "b", "c", "d", "e", "out"]
SLICE_DC = ["vn", "vss", "vp", "vdd"] + [f"dty{k}" for k in range(BITS)] + [f"dly{k}" for k in range(BITS)]
X_ROWS = ROW_MAX + 2.0      # slice rows' right edge


def build_slice():
    b = Block("qslice")
    x = X_ROWS + 0.8
    for n in SLICE_AC:
        b.trunk[n] = x
        x += 1.0                                    # signal trunks 0.7 um apart: less coupling
    for n in SLICE_DC:
        b.trunk[n] = x
        x += TRUNK_P
    x_end = x
    xr = X_ROWS
    # Rf (a - b) at the bottom: head a at the right, next to a's trunk; head b back on a rail
    plen = RF_L + 4.16
    y = 1.2
    (xa, ya), (xb, yb) = b.res(xr - plen, y, RF_W, RF_L, "xhigh")
    b.rail_to_trunk("a", ya, xb)                    # right head is a
    b.r(M1, xa - 0.125, ya - 1.0 - RAIL_H / 2, xa + 0.125, ya)
    b.rail_to_trunk("b", ya - 1.0, xa)
    y = 3.0
    # signal nfets, then signal pfets
    y = b.group(y, "n", S1N_W, 0.15, S1_M, "a", "vss", "b", xr, lvt=True)
    y = b.group(y, "n", S2N_W, 0.15, S2_M, "b", "vn", "c", xr, lvt=True)
    y = b.group(y, "n", S3N_W, 0.15, S3_M, "c", "vss", "d", xr)
    y = b.group(y, "n", S4N_W, 0.15, 1, "d", "vss", "e", xr, lvt=True)
    y = b.group(y, "n", S5N_W, 0.15, S5N_M, "e", "vss", "out", xr)
    y += 1.0                                        # nfet diffusion to the well >= 0.34
    y_well0 = y
    y = b.group(y, "p", S1P_W, LVT_PL, S1_M, "a", "vdd", "b", xr, lvt=True)
    y = b.group(y, "p", S2P_W, LVT_PL, S2_M, "b", "vp", "c", xr, lvt=True)
    y = b.group(y, "p", S3P_W, 0.15, S3_M, "c", "vdd", "d", xr)
    y = b.group(y, "p", S4P_W, LVT_PL, S4P_M, "d", "vdd", "e", xr, lvt=True)
    y = b.group(y, "p", S5P_W, 0.15, S5P_M, "e", "vdd", "out", xr)
    for k in range(BITS):                           # delay bank: bit at vdd = cap on
        y = b.group(y, "p", Q_W, Q_L, 2 ** k, "d", f"dly{k}", f"dly{k}", xr)
    y = b.group(y, "p", DP_W, DP_L, DP_BASE, "vss", "vdd", "vp", xr)
    for k in range(BITS):                           # pull-up rail: units on when dty low
        y = b.group(y, "p", DP_W, DP_L, 2 ** k, f"dty{k}", "vdd", "vp", xr)
    b.draw_nwell()
    y += 1.0
    y = b.group(y, "n", DN_W, DN_L, DN_BASE, "vdd", "vss", "vn", xr)
    for k in range(BITS):                           # pull-down rail: units on when dty high
        y = b.group(y, "n", DN_W, DN_L, 2 ** k, f"dty{k}", "vss", "vn", xr)
    top = y + 0.5
    # input MIM over the trunks at the bottom (the midline side); bottom plate to a
    cx0 = b.trunk["a"] - 0.5
    b.mim(cx0, 1.0, CA_W)
    b.r(M3, cx0 - 0.2, 0.2, cx0 + CA_W + 0.2, 1.0)
    b.trunk_via2("a", 0.55)
    b.in_y = 1.0 + CA_W / 2
    b.r(M4, cx0 + 0.195, b.in_y - 0.5, x_end, b.in_y + 0.5)       # in: met4 toward the core
    # supplies: met3 buses at the outer edge (top), via2 onto their trunks
    b.bus_vss, b.bus_vdd = top + 0.8, top + 2.0
    for net, yb in (("vss", b.bus_vss), ("vdd", b.bus_vdd)):
        b.r(M3, xr - plen - 0.5, yb - 0.4, x_end, yb + 0.4)
        b.trunk_via2(net, yb)
    b.draw_trunks()
    b.width = x_end
    return b


# ---------------------------------------------------------------------------------------------
# A CML latch (master; the slave is its mirror image). Rows from the strap band up: the loads,
# the sense pair, the hold pair, the tail, the clock pair (next to the clock network above).
# Trunks toward the centre: the four that cross to the other latch nearest the centre, between
# two supply trunks; vb farthest from them (a node coupled into vb moves every tail current).
# ---------------------------------------------------------------------------------------------
LATCH_TRUNKS = ["vb", "t", "s", "h", "cks", "ckh", "vss", "gi2", "op", "on", "gi1", "vdd"]
LATCH_ROWS_X = 8.0


def build_latch():
    b = Block("cml_latch")
    x = LATCH_ROWS_X + 0.6
    for n in LATCH_TRUNKS:
        b.trunk[n] = x
        x += TRUNK_P if n in ("vb", "t", "s", "h") else 0.8
    b.width = x - 0.2
    xr = LATCH_ROWS_X
    y = 0.0
    for net in ("op", "on"):                   # loads: vdd head at the left, output at the right
        plen = LOAD_L + 4.16
        b.res_to_trunks(xr - plen, y + 1.2, LOAD_W, LOAD_L, "high", "vdd", net, 1.2)
        y += 4.0
    y = b.group(y, "n", SENSE_W, 0.15, SENSE_M, "gi1", "s", "on", xr)
    y = b.group(y, "n", SENSE_W, 0.15, SENSE_M, "gi2", "s", "op", xr)
    y = b.group(y, "n", HOLD_W, 0.15, HOLD_M, "op", "h", "on", xr)
    y = b.group(y, "n", HOLD_W, 0.15, HOLD_M, "on", "h", "op", xr)
    y = b.group(y, "n", TAIL_W, TAIL_L, TAIL_M, "vb", "vss", "t", xr)
    y = b.group(y, "n", CK_W, 0.15, CK_M, "cks", "t", "s", xr)
    y = b.group(y, "n", CK_W, 0.15, CK_M, "ckh", "t", "h", xr)
    b.top = y
    for p, q in (("on", "op"), ("gi1", "gi2"), ("cks", "ckh")):    # pairs: equal trunks
        lo = min(b.span[p][0], b.span[q][0])
        hi = max(b.span[p][1], b.span[q][1])
        b.span[p] = b.span[q] = (lo, hi)
    return b


PI = 3.141592653589793                                  # gdstk rotations are in radians


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/qdiv.gds"
    lib = gdstk.Library("qdiv", unit=1e-6, precision=5e-9)
    top = Block("qdiv")
    t = top.cell
    # --- core: the two latches above the strap band, mirror images about x = 0 ---------------
    # a supply strap on each side of every latch-node strap, so that no node couples more to one
    # quadrature neighbour than to the other (a coupling to a node 90 deg away moves its phase),
    # and vb (the tails' gate) outermost: a node coupled into vb moves every tail current
    band = {"vb": 5.0, "vss": 4.0, "sn": 3.0, "vdd": 2.0, "mn": 1.0, "vss2": 0.0, "mp": -1.0,
            "vdd2": -2.0, "sp": -3.0, "vss3": -4.0}
    ys = 6.6                                            # latch origin above the band
    la = build_latch()
    xm0 = -1.8 - la.width                               # centre channel +-1.8
    # latch trunks: reach down to the band, the clock pair's trunks up to the clock straps
    yck = {"ckpi": la.top + 0.8, "ckni": la.top + 2.0}  # latch coordinates
    for n in ("op", "on", "gi1", "gi2", "vb", "vdd", "vss"):
        la.reach(n, -ys - 4.0)                         # down to the band
    for n in ("cks", "ckh"):                           # the slave's cks is ckni: reach both straps
        la.reach(n, yck["ckni"])
    la.draw_trunks()
    t.add(gdstk.Reference(la.cell, (xm0, ys)))
    t.add(gdstk.Reference(la.cell, (-xm0, ys), rotation=PI, x_reflection=True))
    xm = {n: xm0 + x for n, x in la.trunk.items()}      # master trunks (top x)
    xsv = {n: -v for n, v in xm.items()}                # slave trunks (mirror)
    xs = {"ckpi": -0.9, "vdd": -0.3, "vss": 0.3, "ckni": 0.9}   # centre channel trunks
    top.trunk.update(xs)
    # master: on=mn op=mp gi1=sn gi2=sp cks=ckpi ckh=ckni; slave: on=sn op=sp gi1=mp gi2=mn
    joins = {"mn": [xm["on"], xsv["gi2"]], "mp": [xm["op"], xsv["gi1"]],
             "sn": [xsv["on"], xm["gi1"]], "sp": [xsv["op"], xm["gi2"]],
             "vb": [xm["vb"], xsv["vb"]], "vdd": [xm["vdd"], xsv["vdd"], xs["vdd"]],
             "vss": [xm["vss"], xsv["vss"], xs["vss"]],
             "vdd2": [xm["vdd"], xsv["vdd"], xs["vdd"]], "vss2": [xm["vss"], xsv["vss"], xs["vss"]],
             "vss3": [xm["vss"], xsv["vss"], xs["vss"]],
             "ckpi": [xm["cks"], xsv["ckh"], xs["ckpi"]], "ckni": [xm["ckh"], xsv["cks"], xs["ckni"]]}
    ystrap = dict(band)
    ystrap.update({n: ys + v for n, v in yck.items()})
    ac = ("mn", "mp", "sn", "sp")                       # the four latch nodes: straps of one length
    ac_x = (min(min(joins[n]) for n in ac), max(max(joins[n]) for n in ac))
    for net, y in ystrap.items():
        xx = joins[net] + (list(ac_x) if net in ac else [])
        top.r(M3, min(xx) - 0.2, y - STRAP_W / 2, max(xx) + 0.2, y + STRAP_W / 2)
        xx = joins[net]
        for x in xx:
            top.via2(x, y)
    label(t, M3, "vb", xm["vb"] + 0.3, band["vb"])
    # --- clock coupling and bias above the latches (top cell) --------------------------------
    yc0 = ys + la.top + 3.5
    xv = 15.5                                          # vck trunk, right of the vck heads
    top.trunk["vck"] = xv
    y = yc0
    for (l, na) in ((RCK2_L, "vss"), (RCK1_L, "vdd"), (RB_L, "ckpi"), (RB_L, "ckni")):
        plen = l + 4.16
        top.res_to_trunks(xv - 0.6 - plen, y + 1.2, RCK_W, l, "xhigh", na, "vck", 1.2)
        y += 4.0
    yc = y + 1.0                                        # clock MIMs: ports ckp, ckn on met4
    xp0 = xs["ckpi"] - 0.6 - CKCAP_W
    top.mim(xp0, yc, CKCAP_W)
    top.r(M3, xp0 + CKCAP_W, yc + 0.5, xs["ckpi"] + 0.165, yc + 1.1)
    top.trunk_via2("ckpi", yc + 0.8)
    xn0 = xs["ckni"] + 0.6
    top.mim(xn0, yc, CKCAP_W)
    top.r(M3, xs["ckni"] - 0.165, yc + 0.5, xn0, yc + 1.1)
    top.trunk_via2("ckni", yc + 0.8)
    label(t, M4, "ckp", xp0 + CKCAP_W / 2, yc + CKCAP_W / 2)
    label(t, M4, "ckn", xn0 + CKCAP_W / 2, yc + CKCAP_W / 2)
    for n in ("ckpi", "ckni"):
        top.reach(n, ystrap[n])
    yv = yc + CKCAP_W + 2.0                             # vck hold cap: bottom plate to vss
    xv0 = -VCKCAP_W / 2
    top.mim(xv0, yv, VCKCAP_W)
    top.r(M3, xv0 - 0.2, yv + VCKCAP_W + 0.2, xv0 + VCKCAP_W + 0.2, yv + VCKCAP_W + 1.0)
    top.trunk_via2("vss", yv + VCKCAP_W + 0.6)
    ym = yv + VCKCAP_W / 2                              # top plate to the vck trunk on met4
    top.r(M4, xv0 + VCKCAP_W - 0.195, ym - 0.3, xv + 0.165, ym + 0.3)
    top.via3(xv, ym)
    top.trunk_via2("vck", ym)
    top.r(M3, xv - 0.3, ym - 0.3, xv + 0.3, ym + 0.3)  # met3 area >= 0.24 um2 between the vias
    # --- slices: I (top left), Ib (bottom left, mirrored in y), Q and Qb (mirrored in x) ----
    sl = build_slice()
    g2 = 1.0                                            # half the gap between I and Ib
    xi = xm0 - 2.5 - sl.width                           # slice I's origin x
    place = {"i": (xi, g2, 0, False), "ib": (xi, -g2, 0, True),
             "q": (-xi, g2, PI, True), "qb": (-xi, -g2, PI, False)}

    def tf(ph, x, y):
        ox, oy, rot, refl = place[ph]
        if refl:
            y = -y
        if rot:
            x, y = -x, -y
        return ox + x, oy + y

    for ph, (ox, oy, rot, refl) in place.items():
        t.add(gdstk.Reference(sl.cell, (ox, oy), rotation=rot, x_reflection=refl))
        for n, port in [("out", ph)] + [(f"dly{k}", f"dly_{ph}{k}") for k in range(BITS)] \
                + [(f"dty{k}", f"dty_{ph}{k}") for k in range(BITS)]:
            label(t, M2, port, *tf(ph, sl.trunk[n], sl.span[n][1]))
    # inputs on met4: slice edge -> latch node strap (via3 on the strap)
    src = {"i": ("mn", xm["on"]), "ib": ("mp", xm["op"]), "q": ("sn", xsv["on"]), "qb": ("sp", xsv["op"])}
    for ph, (net, xn) in src.items():
        xe, ye = tf(ph, sl.width, sl.in_y)
        yb = band[net]
        top.r(M4, xe, ye - 0.2, xn + (0.2 if xn > xe else -0.2), ye + 0.2)
        top.r(M4, xn - 0.2, min(ye, yb), xn + 0.2, max(ye, yb))
        top.via3(xn, yb)
    # supply buses at the outer edges across the core; centre trunks join them and the band
    for sgn in (1, -1):
        for net, yl in (("vss", sl.bus_vss), ("vdd", sl.bus_vdd)):
            y = sgn * (g2 + yl)
            x0, _ = tf("i", sl.width, yl)
            top.r(M3, x0 - 0.5, y - 0.4, -x0 + 0.5, y + 0.4)
            top.trunk_via2(net, y)
            if sgn == 1:
                label(t, M3, net, 0.0, y)
    top.draw_trunks()
    lib.add(la.cell, sl.cell, t)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out, timestamp=datetime.datetime(2026, 1, 1))   # same bytes on every build
    bb = t.bounding_box()
    print(f"qdiv: {bb[1][0] - bb[0][0]:.1f} x {bb[1][1] - bb[0][1]:.1f} um -> {out}")


if __name__ == "__main__":
    main()
