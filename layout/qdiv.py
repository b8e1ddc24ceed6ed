#!/usr/bin/env python3
"""qdiv layout: the quadrature divider (ip/qdiv.sp) drawn with gdstk on the kit's layers (sky130A).

Floorplan (top cell `qdiv`, about 155 x 273 um):

      [ slice I  ]  [ clock coupling and vck bias  ]  [ slice Q  ]
      [          ]  [ master latch  |  slave latch ]  [          ]      y > 0
      ------------- strap band: vb, mn, mp, sn, sp, supplies ---------  y = 0
      [ slice Ib ]        (supply trunks only)        [ slice Qb ]      y < 0

The four slices are one cell `qslice`, placed as mirror images about both axes, so that each
phase's met4 input wire from its latch node is the mirror image of the others'; the slave latch is
the master's mirror image. Each block is a stack of device rows (one device group a row, its
units as fingers between two body taps; long units as vertical channels under one gate), with
met1 rails that run to one vertical met2 trunk a net on the block's side toward the centre; a
trunk spans only the rows it serves. Straps between the blocks are met3, each latch-node strap
between two supply straps. Every port is labelled on metal in the top cell.

Usage: python3 layout/qdiv.py [build/gds/qdiv.gds]
"""
import datetime
import itertools
import math
import os
import sys
import gdstk

# Device sizes (um) and counts; they must equal ip/qdiv.sp (LVS compares them).
# CML core (tails and pairs as m units of nf = 1 in the schematic, drawn as fingers)
TAIL_W, TAIL_L, TAIL_M = 10.0, 0.5, 6   # tail: 600 uA at 10 uA/um from vb; L as vb_cml's mirror
CK_W, CK_M = 3.0, 2                     # clock pair: 6 um keeps the tank load low
SENSE_W, SENSE_M = 3.5, 2               # sense pair: gm/ID = 8 at 300 uA
HOLD_W, HOLD_M = 4.0, 2                 # hold pair: gm x R 2.4 at half the tail, fast-hot too
LOAD_W, LOAD_L = 1.0, 1.9               # CML load, res_high_po: about 1.1 kohm
CKCAP_W, VCKCAP_W = 6.0, 10.0           # MIMs: clock coupling 76 fF, vck hold 200 fF
RCK_W, RCK1_L, RCK2_L = 0.69, 7.9, 23.6  # vck divider (res_xhigh_po): top, bottom
RB_L = 7.0                              # 20 kohm clock gate feeds (res_xhigh_po, W as the divider's)
# Slice (qslice: one CML-to-CMOS converter with its trims)
CA_W = 3.0                              # input coupling MIM, 20 fF
RF_W, RF_L = 0.35, 35.0                 # self-bias res_xhigh_po, 250 kohm
S1N_W, S1P_W, S1_M = 1.0, 2.5, 2        # stage 1 (self-biased inverter), low-Vt
S2N_W, S2P_W, S2_M = 1.0, 2.5, 4        # duty stage signal devices, low-Vt
LVT_PL = 0.35                           # low-Vt pfets' L (the kit's shortest bin); low-Vt nfets' is 0.15
DN_W, DN_L, DN_BASE = 0.42, 3.5, 50     # pull-down unit, long and narrow: the rail sets the edge
DP_W, DP_L, DP_BASE = 1.05, 1.5, 30     # pull-up unit, long as the pull-down's: the rails track
S3N_W, S3P_W, S3_M = 1.5, 4.0, 6        # delay stage
Q_W, Q_L = 0.42, 0.7                    # delay cap bank unit (pfet gate cap)
S4N_W, S4P_W, S4P_M = 1.5, 2.25, 2      # pre-driver, low-Vt
S5N_W, S5N_M, S5P_W, S5P_M = 1.5, 3, 2.5, 4  # driver: 40 fF + wire
BITS = 6                                # dly[5:0], dty[5:0]: binary groups of 1..32 units
ROW_MAX = 26.0                          # row width (about 13 um from the farthest finger to a tap)

# Kit layers (GDS layer, datatype) and the rule values used (sky130 periphery rules)
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LI, MCON, M1, VIA1 = (93, 44), (94, 20), (67, 20), (67, 44), (68, 20), (68, 44)
M2, VIA2, M3, VIA3, M4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
RPM, URPM, POLYRES, LVTN = (86, 20), (79, 20), (66, 13), (125, 44)
# via: cut, then the lower and upper metal's half sizes (x, y) around it
VIA = {VIA1: (0.15, M1, 0.16, 0.13, M2, 0.13, 0.16),      # met1 0.32 x 0.26, met2 0.26 x 0.32 (0.055/0.085)
       VIA2: (0.20, M2, 0.14, 0.185, M3, 0.165, 0.165),   # met2 0.28 x 0.37 (0.04/0.085), met3 0.33 (0.065)
       VIA3: (0.20, M3, 0.19, 0.16, M4, 0.165, 0.165)}    # met3 0.38 x 0.32 (0.09/0.06), met4 0.33 (0.065)
SD = 0.29                   # source/drain strip: licon 0.17 + 0.06 to the gate on each side
YD = 0.50                   # diffusion above the row origin: poly licon to diff >= 0.19
RAIL_H, RAIL_P = 0.23, 0.40  # met1 rail: mcon 0.17 + 0.03; pitch: mcon to mcon 0.23 >= 0.19
TRUNK_W, TRUNK_P = 0.30, 0.60  # met2 trunk


def snap(v):
    return round(v / 0.005) * 0.005


class Block:
    """One cell; `trunk`: each net's trunk x, `span`: the y range of the rails and vias on it."""

    def __init__(self, name):
        self.cell, self.trunk, self.span, self.nwell = gdstk.Cell(name), {}, {}, []

    def r(self, layer, x0, y0, x1, y1, dx=0.0):
        x0, x1 = sorted((snap(x0 + dx), snap(x1 + dx)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def sq(self, layer, cx, cy, a, dx=0.0):
        self.r(layer, cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2, dx)

    def via(self, cut, x, y):
        a, lo, lx, ly, hi, hx, hy = VIA[cut]
        self.sq(cut, x, y, a)
        self.r(lo, x - lx, y - ly, x + lx, y + ly)
        self.r(hi, x - hx, y - hy, x + hx, y + hy)

    def label(self, layer, text, x, y):                   # on the metal's label datatype
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=5))

    def reach(self, net, y):
        lo, hi = self.span.get(net, (y, y))
        self.span[net] = (min(lo, y), max(hi, y))

    def rail_to_trunk(self, net, y, x_from):
        """met1 rail centred at y from x_from to the net's trunk, via1 there."""
        self.r(M1, x_from, y - RAIL_H / 2, self.trunk[net], y + RAIL_H / 2)
        self.via(VIA1, self.trunk[net], y)
        self.reach(net, y)

    def trunk_via2(self, net, y):
        self.via(VIA2, self.trunk[net], y)
        self.reach(net, y)

    def finish(self):
        """The trunks over their spans, and one well over all pfet rows."""
        for net, (a, b) in self.span.items():
            self.r(M2, self.trunk[net] - TRUNK_W / 2, a - 0.3, self.trunk[net] + TRUNK_W / 2, b + 0.3)
        if self.nwell:
            x0, y0, x1, y1 = zip(*self.nwell)
            self.r(NWELL, min(x0), min(y0), max(x1), max(y1))

    def mos_row(self, y, pol, w, l, nf, gate, net_a, net_b, xr, lvt):
        """nf fingers (W w, L l) in one island between two body taps (p-tap to vss, n-tap to vdd),
        the right tap ending at xr; the contacts alternate net_a, net_b. Rails above the
        diffusion, gate contacts on a poly bar below; lvt: the diffusion under lvtn (0.18 past
        every gate; the pfet well 0.40 past the lvtn). Returns the row's height."""
        body, imp_d, imp_t = ("vss", NSDM, PSDM) if pol == "n" else ("vdd", PSDM, NSDM)
        pitch, yd = l + SD, y + YD
        wd = nf * pitch + SD
        total = 0.71 + wd + 0.71                          # taps 0.41 and 0.30 to the island
        xo = xr - total
        n_l = int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1   # licons over the width, centred
        ly = [yd + (w - (0.17 + (n_l - 1) * 0.34)) / 2 + 0.085 + k * 0.34 for k in range(n_l)]
        rails = list(dict.fromkeys((net_a, net_b, body)))
        ry = {n: yd + w + 0.25 + RAIL_H / 2 + k * RAIL_P for k, n in enumerate(rails)}
        xs = {n: [] for n in rails}

        def contact(cx, net):
            for cy in ly:
                self.sq(LICON, cx, cy, 0.17, xo)
            self.r(LI, cx - 0.085, ly[0] - 0.085 - 0.08, cx + 0.085, ry[net] + 0.085, xo)
            self.sq(MCON, cx, ry[net], 0.17, xo)
            xs[net].append(cx)

        for x0 in (0.0, 0.71 + wd + 0.30):              # body taps, 0.41 wide, with their implant
            self.r(TAP, x0, yd, x0 + 0.41, yd + w, xo)
            self.r(imp_t, x0 - 0.15, yd - 0.125, x0 + 0.56, yd + w + 0.125, xo)
            contact(x0 + 0.205, body)
        self.r(DIFF, 0.71, yd, 0.71 + wd, yd + w, xo)
        self.r(imp_d, 0.71 - 0.15, yd - 0.125, 0.71 + wd + 0.15, yd + w + 0.125, xo)
        for i in range(nf + 1):
            contact(0.71 + 0.145 + i * pitch, net_a if i % 2 == 0 else net_b)
        gx = [0.71 + SD + i * pitch for i in range(nf)]
        for g in gx:                                      # gates, contacted on a poly bar below
            self.r(POLY, g, y - 0.05, g + l, yd + w + 0.13, xo)
            self.sq(LICON, g + l / 2, y + 0.115, 0.17, xo)
            self.sq(MCON, g + l / 2, y + 0.115, 0.17, xo)
        bx0, bx1 = gx[0] - 0.14, gx[-1] + l + 0.14
        self.r(POLY, bx0, y - 0.05, bx1, y + 0.28, xo)
        self.r(LI, bx0, y + 0.03, bx1, y + 0.20, xo)
        self.r(NPC, gx[0] + l / 2 - 0.185, y - 0.07, gx[-1] + l / 2 + 0.185, y + 0.30, xo)
        self.rail_to_trunk(gate, y + 0.115, xo + bx0)
        for n in rails:
            self.rail_to_trunk(n, ry[n], xo + min(xs[n]) - 0.085 - 0.06)
        if lvt:
            self.r(LVTN, 0.71 - 0.18, yd - 0.18, total - 0.71 + 0.18, yd + w + 0.18, xo)
        ew = 0.60 if lvt else 0.40
        if pol == "p":
            self.nwell.append((xo - ew, yd - ew, xo + total + ew, yd + w + ew))
        return YD + w + 0.25 + (len(rails) - 1) * RAIL_P + RAIL_H + 0.40

    def long_row(self, y, pol, w, l, n, gate, drain, xr):
        """n long units (W w, L l) as vertical diffusion strips under one poly gate across the
        row: sources (on the body's net) on a rail along the bottom, over a tap strip (no diffusion
        farther from it than l + 0.6 um), drains on a rail along the top, so a rail is about
        w + 0.27 long a unit instead of l + 0.29; the gate's contact at the right end, at xr."""
        body, imp_d, imp_t = ("vss", NSDM, PSDM) if pol == "n" else ("vdd", PSDM, NSDM)
        pitch = w + 0.27                                  # strips 0.27 apart (diff spacing)
        width = n * pitch - 0.27
        xo = xr - (width + 0.13 + 0.75)

        def stack(cx, cy, hx, hy):                        # licon and mcon joined by li
            self.sq(LICON, cx, cy, 0.17, xo)
            self.r(LI, cx - hx, cy - hy, cx + hx, cy + hy, xo)
            self.sq(MCON, cx, cy, 0.17, xo)

        yt = y + 0.15                                     # tap strip, then the diffusion strips
        yd, ht = yt + 0.41 + 0.30, l + 2 * 0.285          # strip ends: 0.06 + 0.17 + 0.055 past the gate
        self.r(TAP, -0.13, yt, width + 0.13, yt + 0.41, xo)
        self.r(imp_t, -0.28, yt - 0.125, width + 0.28, yd - 0.15, xo)
        self.r(imp_d, -0.28, yd - 0.15, width + 0.28, yd + ht + 0.125, xo)
        yb_c, yt_c, ytap_c = yd + 0.145, yd + ht - 0.145, yt + 0.205
        for i in range(n):
            self.r(DIFF, i * pitch, yd, i * pitch + w, yd + ht, xo)
            for cy in (yb_c, yt_c):
                stack(i * pitch + w / 2, cy, 0.085, 0.165)
        k = 0                                             # tap contacts, one a micron
        while 0.3 + k * 1.0 < width - 0.2:
            stack(0.3 + k * 1.0, ytap_c, 0.165, 0.085)
            k += 1
        self.r(M1, -0.13, ytap_c - 0.115, width + 0.13, yb_c + 0.115, xo)   # taps and sources
        self.r(M1, -0.13, yt_c - 0.115, width + 0.13, yt_c + 0.115, xo)     # drains
        self.r(POLY, -0.13, yd + 0.285, width + 0.88, yd + 0.285 + l, xo)
        gy = yd + 0.285 + l / 2                           # gate licon 0.365 from the diffusion
        stack(width + 0.45, gy, 0.085, 0.165)
        self.r(NPC, width + 0.265, gy - 0.185, width + 0.635, gy + 0.185, xo)
        self.rail_to_trunk(gate, gy, xo + width + 0.305)           # 0.06 past the mcon
        self.rail_to_trunk(body, yb_c, xo + width)
        self.rail_to_trunk(drain, yt_c, xo + width)
        if pol == "p":
            self.nwell.append((xo - 0.60, yt - 0.40, xo + width + 0.60, yd + ht + 0.40))
        return 0.15 + 0.41 + 0.30 + ht + 0.45

    def group(self, y, pol, w, l, m, gate, net_a, net_b, xr, lvt=False):
        """m units in rows of at most ROW_MAX um, those of L >= 1 as long rows. Returns the new y."""
        long = l >= 1.0
        per_row = (int((ROW_MAX + 0.27) / (w + 0.27)) if long else        # taps' share too
                   int(ROW_MAX / (l + SD + 0.71 / int((ROW_MAX - SD) / (l + SD)))))
        for k in range(0, m, per_row):
            nf = min(per_row, m - k)
            y += (self.long_row(y, pol, w, l, nf, gate, net_b, xr) if long
                  else self.mos_row(y, pol, w, l, nf, gate, net_a, net_b, xr, lvt))
        return y

    def res(self, xr, y, w, l, mark, net_a, net_b, drop):
        """Horizontal poly resistor ending at xr (mark RPM: res_high_po, URPM: res_xhigh_po) with
        the kit's heads (a 0.19 x 2.0 licon slot, li, mcons, met1): head b (right) on a rail at
        its own y, head a dropped by `drop` to a rail below, both to their trunks."""
        plen = l + 2 * 2.08
        x, cy = xr - plen, y + w / 2
        self.r(POLY, x, y, x + plen, y + w)
        self.r(POLYRES, x + 2.08, y, x + 2.08 + l, y + w)
        self.r(PSDM, x - 0.11, y - 0.11, x + plen + 0.11, y + w + 0.11)
        self.r(NPC, x - 0.095, y - 0.095, x + plen + 0.095, y + w + 0.095)
        across = max(1.27, w + 0.40)
        self.r(mark, x - 0.2, cy - across / 2, x + plen + 0.2, cy + across / 2)
        n_r = int((w - 0.17) / 0.36 + 1e-9) + 1
        rows = [cy + (k - (n_r - 1) / 2) * 0.36 for k in range(n_r)]
        for hx0 in (x, x + plen - 2.16):
            self.r(LICON, hx0 + 0.08, cy - 0.095, hx0 + 2.08, cy + 0.095)
            self.r(LI, hx0, y, hx0 + 2.16, y + w)
            for k, ry in itertools.product(range(6), rows):
                self.sq(MCON, hx0 + 0.175 + k * 0.36, ry, 0.17)
            self.r(M1, hx0 + 0.02, rows[0] - 0.125, hx0 + 2.14, rows[-1] + 0.125)
        xa, xb = x + 1.08, x + plen - 2.16 + 1.08                 # head centres
        self.rail_to_trunk(net_b, cy, xb)
        self.r(M1, xa - 0.125, cy - drop - RAIL_H / 2, xa + 0.125, cy)
        self.rail_to_trunk(net_a, cy - drop, xa)

    def mim(self, x, y, w):
        """cap_mim_m3_1, w x w: capm at (x, y); top plate on met4 (inset 0.195), bottom met3."""
        self.r(CAPM, x, y, x + w, y + w)
        self.r(M3, x - 0.2, y - 0.2, x + w + 0.2, y + w + 0.2)
        n = int((w - 0.8 - 0.2) / 0.4 + 1e-9) + 1
        for i, j in itertools.product(range(n), range(n)):
            self.sq(VIA3, x + 0.5 + i * 0.4, y + 0.5 + j * 0.4, 0.2)
        self.r(M4, x + 0.195, y + 0.195, x + w - 0.195, y + w - 0.195)


# The slice: in -> Ca -> a; stage 1 (a -> b, Rf a-b); duty stage (b -> c, rails vn, vp);
# delay stage (c -> d, cap bank on d); pre-driver (d -> e); driver (e -> out).
# Rows from the midline side: Rf, the signal stages' nfets, their pfets, the delay bank, the
# pull-up bank, then the pull-down bank in the far corner: the starved rails vn and vp take the
# long wires, a, b, c, d, e keep to the short middle. Trunks next to the rows: the signal nets
# first, at a wider pitch.
def build_slice():
    b = Block("qslice")
    xr = ROW_MAX + 2.0                              # rows' right edge
    x = xr + 0.8
    sig = ["a", "b", "c", "d", "e", "out"]
    for n in sig + ["vn", "vss", "vp", "vdd"] + [f"{s}{k}" for s in ("dty", "dly") for k in range(BITS)]:
        b.trunk[n] = x
        x += 1.0 if n in sig else TRUNK_P           # signal trunks 0.7 um apart: less coupling
    b.width = x
    b.res(xr, 1.2, RF_W, RF_L, URPM, "b", "a", 1.0)  # Rf: head a at the right, next to a's trunk
    y = b.group(3.0, "n", S1N_W, 0.15, S1_M, "a", "vss", "b", xr, lvt=True)
    y = b.group(y, "n", S2N_W, 0.15, S2_M, "b", "vn", "c", xr, lvt=True)
    y = b.group(y, "n", S3N_W, 0.15, S3_M, "c", "vss", "d", xr)
    y = b.group(y, "n", S4N_W, 0.15, 1, "d", "vss", "e", xr, lvt=True)
    y = b.group(y, "n", S5N_W, 0.15, S5N_M, "e", "vss", "out", xr)
    y += 1.0                                        # nfet diffusion to the well >= 0.34
    y = b.group(y, "p", S1P_W, LVT_PL, S1_M, "a", "vdd", "b", xr, lvt=True)
    y = b.group(y, "p", S2P_W, LVT_PL, S2_M, "b", "vp", "c", xr, lvt=True)
    y = b.group(y, "p", S3P_W, 0.15, S3_M, "c", "vdd", "d", xr)
    y = b.group(y, "p", S4P_W, LVT_PL, S4P_M, "d", "vdd", "e", xr, lvt=True)
    y = b.group(y, "p", S5P_W, 0.15, S5P_M, "e", "vdd", "out", xr)
    for k in range(BITS):                           # delay bank: bit at vdd = cap on
        y = b.group(y, "p", Q_W, Q_L, 2 ** k, "d", f"dly{k}", f"dly{k}", xr)
    bits = [(2 ** k, f"dty{k}") for k in range(BITS)]
    for m, g in [(DP_BASE, "vss")] + bits:          # pull-up rail: always-on units, then on when dty low
        y = b.group(y, "p", DP_W, DP_L, m, g, "vdd", "vp", xr)
    y += 1.0
    for m, g in [(DN_BASE, "vdd")] + bits:          # pull-down rail: always-on units, then on when dty high
        y = b.group(y, "n", DN_W, DN_L, m, g, "vss", "vn", xr)
    # input MIM over the trunks at the bottom (the midline side); bottom plate to a
    cx0 = b.trunk["a"] - 0.5
    b.mim(cx0, 1.0, CA_W)
    b.r(M3, cx0 - 0.2, 0.2, cx0 + CA_W + 0.2, 1.0)
    b.trunk_via2("a", 0.55)
    b.in_y = 1.0 + CA_W / 2
    b.r(M4, cx0 + 0.195, b.in_y - 0.5, b.width, b.in_y + 0.5)     # in: met4 toward the core
    # supplies: met3 buses at the outer edge (top), via2 onto their trunks
    b.bus_vss, b.bus_vdd = y + 0.5 + 0.8, y + 0.5 + 2.0
    for net, yb in (("vss", b.bus_vss), ("vdd", b.bus_vdd)):
        b.r(M3, xr - (RF_L + 4.16) - 0.5, yb - 0.4, b.width, yb + 0.4)
        b.trunk_via2(net, yb)
    b.finish()
    return b


# A CML latch (master; the slave is its mirror image). Rows from the strap band up: the loads,
# the sense pair, the hold pair, the tail, the clock pair (next to the clock network above).
# Trunks toward the centre: the four that cross to the other latch nearest the centre, between
# two supply trunks; vb farthest from them (a node coupled into vb moves every tail current).
def build_latch():
    b = Block("cml_latch")
    xr = 8.0                                   # rows' right edge
    x = xr + 0.6
    for n in ["vb", "t", "s", "h", "cks", "ckh", "vss", "gi2", "op", "on", "gi1", "vdd"]:
        b.trunk[n] = x
        x += TRUNK_P if n in ("vb", "t", "s", "h") else 0.8
    b.width = x - 0.2
    for k, net in enumerate(("op", "on")):     # loads: vdd head at the left, output at the right
        b.res(xr, 4.0 * k + 1.2, LOAD_W, LOAD_L, RPM, "vdd", net, 1.2)
    y = b.group(8.0, "n", SENSE_W, 0.15, SENSE_M, "gi1", "s", "on", xr)
    y = b.group(y, "n", SENSE_W, 0.15, SENSE_M, "gi2", "s", "op", xr)
    y = b.group(y, "n", HOLD_W, 0.15, HOLD_M, "op", "h", "on", xr)
    y = b.group(y, "n", HOLD_W, 0.15, HOLD_M, "on", "h", "op", xr)
    y = b.group(y, "n", TAIL_W, TAIL_L, TAIL_M, "vb", "vss", "t", xr)
    y = b.group(y, "n", CK_W, 0.15, CK_M, "cks", "t", "s", xr)
    b.top = b.group(y, "n", CK_W, 0.15, CK_M, "ckh", "t", "h", xr)
    for p, q in (("on", "op"), ("gi1", "gi2"), ("cks", "ckh")):    # pairs: equal trunks
        b.span[p] = b.span[q] = (min(b.span[p][0], b.span[q][0]), max(b.span[p][1], b.span[q][1]))
    return b


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/qdiv.gds"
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
        la.reach(n, -ys - 4.0)
    for n in ("cks", "ckh"):                           # the slave's cks is ckni: reach both straps
        la.reach(n, yck["ckni"])
    la.finish()
    t.add(gdstk.Reference(la.cell, (xm0, ys)))
    t.add(gdstk.Reference(la.cell, (-xm0, ys), rotation=math.pi, x_reflection=True))
    xm = {n: xm0 + x for n, x in la.trunk.items()}      # master trunks (top x)
    xsv = {n: -v for n, v in xm.items()}                # slave trunks (mirror)
    xs = {"ckpi": -0.9, "vdd": -0.3, "vss": 0.3, "ckni": 0.9}   # centre channel trunks
    top.trunk.update(xs)
    # master: on=mn op=mp gi1=sn gi2=sp cks=ckpi ckh=ckni; slave: on=sn op=sp gi1=mp gi2=mn
    joins = {"mn": [xm["on"], xsv["gi2"]], "mp": [xm["op"], xsv["gi1"]],
             "sn": [xsv["on"], xm["gi1"]], "sp": [xsv["op"], xm["gi2"]], "vb": [xm["vb"], xsv["vb"]],
             "ckpi": [xm["cks"], xsv["ckh"], xs["ckpi"]], "ckni": [xm["ckh"], xsv["cks"], xs["ckni"]]}
    for net in set(band) - set(joins):                  # supply straps: both latches and the centre
        joins[net] = [xm[net[:3]], xsv[net[:3]], xs[net[:3]]]
    ystrap = dict(band, **{n: ys + v for n, v in yck.items()})
    ac = ("mn", "mp", "sn", "sp")                       # the four latch nodes: straps of one length
    ac_x = [min(min(joins[n]) for n in ac), max(max(joins[n]) for n in ac)]
    for net, y in ystrap.items():
        xx = joins[net] + (ac_x if net in ac else [])
        top.r(M3, min(xx) - 0.2, y - 0.2, max(xx) + 0.2, y + 0.2)   # met3 straps 0.4 wide
        for x in joins[net]:
            top.via(VIA2, x, y)
    top.label(M3, "vb", xm["vb"] + 0.3, band["vb"])
    # --- clock coupling and bias above the latches (top cell) --------------------------------
    y = ys + la.top + 3.5
    xv = 15.5                                          # vck trunk, right of the vck heads
    top.trunk["vck"] = xv
    for l, na in ((RCK2_L, "vss"), (RCK1_L, "vdd"), (RB_L, "ckpi"), (RB_L, "ckni")):
        top.res(xv - 0.6, y + 1.2, RCK_W, l, URPM, na, "vck", 1.2)
        y += 4.0
    yc = y + 1.0                                        # clock MIMs: ports ckp, ckn on met4
    for sgn, net, port in ((-1, "ckpi", "ckp"), (1, "ckni", "ckn")):   # plate edge 0.6 from the trunk
        xe = xs[net] + sgn * 0.6
        x0 = xe if sgn > 0 else xe - CKCAP_W
        top.mim(x0, yc, CKCAP_W)
        top.r(M3, xe, yc + 0.5, xs[net] - sgn * 0.165, yc + 1.1)
        top.trunk_via2(net, yc + 0.8)
        top.reach(net, ystrap[net])
        top.label(M4, port, x0 + CKCAP_W / 2, yc + CKCAP_W / 2)
    yv = yc + CKCAP_W + 2.0                             # vck hold cap: bottom plate to vss
    xv0 = -VCKCAP_W / 2
    top.mim(xv0, yv, VCKCAP_W)
    top.r(M3, xv0 - 0.2, yv + VCKCAP_W + 0.2, xv0 + VCKCAP_W + 0.2, yv + VCKCAP_W + 1.0)
    top.trunk_via2("vss", yv + VCKCAP_W + 0.6)
    ym = yv + VCKCAP_W / 2                              # top plate to the vck trunk on met4
    top.r(M4, xv0 + VCKCAP_W - 0.195, ym - 0.3, xv + 0.165, ym + 0.3)
    top.via(VIA3, xv, ym)
    top.trunk_via2("vck", ym)
    top.r(M3, xv - 0.3, ym - 0.3, xv + 0.3, ym + 0.3)  # met3 area >= 0.24 um2 between the vias
    # --- slices: I (top left), Ib (bottom left, mirrored in y), Q and Qb (mirrored in x) ----
    sl = build_slice()
    g2 = 1.0                                            # half the gap between I and Ib
    xi = xm0 - 2.5 - sl.width                           # slice I's origin x
    place = {"i": (xi, g2, 0, False), "ib": (xi, -g2, 0, True),
             "q": (-xi, g2, math.pi, True), "qb": (-xi, -g2, math.pi, False)}

    def tf(ph, x, y):
        ox, oy, rot, refl = place[ph]
        y = -y if refl else y
        return (ox - x, oy - y) if rot else (ox + x, oy + y)

    for ph, (ox, oy, rot, refl) in place.items():
        t.add(gdstk.Reference(sl.cell, (ox, oy), rotation=rot, x_reflection=refl))
        trims = [(f"{s}{k}", f"{s}_{ph}{k}") for s in ("dly", "dty") for k in range(BITS)]
        for n, port in [("out", ph)] + trims:
            top.label(M2, port, *tf(ph, sl.trunk[n], sl.span[n][1]))
    # inputs on met4: slice edge -> latch node strap (via3 on the strap)
    src = {"i": ("mn", xm["on"]), "ib": ("mp", xm["op"]), "q": ("sn", xsv["on"]), "qb": ("sp", xsv["op"])}
    for ph, (net, xn) in src.items():
        xe, ye = tf(ph, sl.width, sl.in_y)
        yb = band[net]
        top.r(M4, xe, ye - 0.2, xn + (0.2 if xn > xe else -0.2), ye + 0.2)
        top.r(M4, xn - 0.2, min(ye, yb), xn + 0.2, max(ye, yb))
        top.via(VIA3, xn, yb)
    # supply buses at the outer edges across the core; centre trunks join them and the band
    x0 = tf("i", sl.width, 0)[0]
    for sgn in (1, -1):
        for net, yl in (("vss", sl.bus_vss), ("vdd", sl.bus_vdd)):
            y = sgn * (g2 + yl)
            top.r(M3, x0 - 0.5, y - 0.4, -x0 + 0.5, y + 0.4)
            top.trunk_via2(net, y)
            if sgn == 1:
                top.label(M3, net, 0.0, y)
    top.finish()
    lib = gdstk.Library("qdiv", unit=1e-6, precision=5e-9)
    lib.add(la.cell, sl.cell, t)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out, timestamp=datetime.datetime(2026, 1, 1))   # same bytes on every build
    bb = t.bounding_box()
    print(f"qdiv: {bb[1][0] - bb[0][0]:.1f} x {bb[1][1] - bb[0][1]:.1f} um -> {out}")


if __name__ == "__main__":
    main()
