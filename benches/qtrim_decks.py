"""qtrim_decks: the plain ngspice decks of the qtrim bench (benches/qtrim.py), written per run.

Divider deck: the extracted quadrature divider driven as the quad bench drives it (a differential
2.5 GHz sine, 0.5 V peak a side, through 125 ohm a side), each phase loaded with 40 fF of kit MIM
(the serializer) and with the monitor's input (the monitor itself, clk low). vb (vb_cml) and the
monitor's ibias (ib_mon) come from the bias block (ip/bias.sp) at the corner, on its own supply at
the corner's vdd, so the bias spread reaches the divider and the monitor as in the IP. Every trim bit is a PWL source that steps the codes segment by
segment in one transient, so one run holds the sample's mismatch for every code it visits. The
monitor is idle (sel 000, chop 0, rot 0) or steps through its selection states by PWL sources on
sel2..sel0, chop and rot; its averages are held at vdd/2 by bench switches in every divider deck
(as the qmon bench's front run holds them), so the XOR outputs' means in a state do not hang on
the averages' history. Writes the four phases and the XOR pair's outputs with wrdata.

Polarity deck: the monitor alone (its ibias from the bias block's ib_mon), fed by ideal phases
(30 ps edges through 100 ohm, 1.25 GHz), its averages preset apart; see polarity_deck.
"""
from __future__ import annotations

FIN = 2.5e9
PHASES = ("i", "ib", "q", "qb")
EDGE = 20e-12          # a code bit's or a selection bit's PWL edge
# The monitor's port order (ip/mon.sp); the bench checks the cells' netlist against it.
MON_PORTS = ("vdd", "vss", "i", "ib", "q", "qb", "sel2", "sel1", "sel0", "chop", "rot", "clk", "ibias", "dec")
# The four chop states of every selection, in the engine's order: (chop, rot); r = chop + 2 rot.
CHOP_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))
# Selection states visited in a monitor pass, in order: (sel, chop, rot), sel 0..7.
MON_STATES = [(s, c, r) for s in range(8) for c, r in CHOP_STATES]
MON_TP = 0.8e-9        # phase period (1.25 GHz)
MON_SETTLE = 2.0e-9    # after a selection change: decoder, routes and pins settle (second cut, tt, seed 2: a
                       # change of sel1 and sel0 together still moved the mean 25 mV between 1.0 and 1.4 ns)
MON_STATE = MON_SETTLE + MON_TP      # then one whole period averaged
MON_SEL_EXTRA = 0.8e-9  # more settling where sel changes (the first state of each selection). qtrim, tt, no
                        # mismatch, extracted divider, a first netlist of the rotating monitor: 1.6 ns after a
                        # change of sel (sel 3 to 4 worst) the mean was 0.17 deg or 0.16 % from its value at
                        # 2.0 ns, after a change of chop or rot alone within 0.05; with the extra 0.8 ns the
                        # present monitor's means agree within 0.009 deg or % with those half a period earlier
MON_BITS = ("sel2", "sel1", "sel0", "chop", "rot")
# The monitor's internal nets that the decks read or hold: the XOR pair's outputs, the two-pole averages.
MON_NODES = {"xa": "x_a", "xb": "x_b", "a1": "a1", "a2": "a2", "b1": "b1", "b2": "b2"}
POL_DIFF = 0.02       # polarity run: a2 - b2 preset to +20 mV, far beyond any offset
POL_T = 24e-9         # polarity run: clk rises at 4 ns (chop 0) and at 16 ns (chop 1)


def mon_bit(state, name):
    """One control bit of a monitor state (sel, chop, rot)."""
    sel, chop, rot = state
    return {"sel2": (sel >> 2) & 1, "sel1": (sel >> 1) & 1, "sel0": sel & 1, "chop": chop, "rot": rot}[name]


def divider_deck(header, netlist, schedule, tstop, tmax, out, title="qtrim divider run", mon=None):
    """The divider deck text: schedule [(t_start, codes)], stop time and largest step (s),
    out: the wrdata file (time, i, ib, q, qb, x_a, x_b). mon: None (the monitor idle) or
    [(t_start, (sel, chop, rot))], the first at 0: the monitor's selection states."""
    a1, a2, b1, b2, xa, xb = (MON_NODES[k] for k in ("a1", "a2", "b1", "b2", "xa", "xb"))
    lines = [f"* {title}", f".include {header}", f".include {netlist}", ""]
    lines += [
        ".param fin=2.5e9 amp=0.5",
        ".ic v(xdut.sp)=1.6 v(xdut.sn)=1.2                      $ a start state for speed (the divider's own start from power-up: the qstart bench)",
        f".nodeset v(xmon.{a1})={{vdd/2}} v(xmon.{a2})={{vdd/2}} v(xmon.{b1})={{vdd/2}} v(xmon.{b2})={{vdd/2}}"
        "   $ the monitor's averages: without it the op point's first iterations drive a"
        " poly resistor's model out of range (an ngspice error) under signoff's hsa reading",
        "Vsup vdd 0 {vdd}                                          $ the divider's and the monitor's supply",
        "Vbsup vddb 0 {vdd}                                        $ the bias block's supply, the corner's vdd",
        "Xbias vddb 0 vddb vddb vddb vb ibias bias                 $ vb_cml to the divider, ib_mon to the monitor;"
        " ib_cp and ib_vco sink from its supply",
        "Cw_vb vb 0 10f                                            $ 100 um from bias",
        "Vsp srcp 0 SIN(0 {amp} {fin} 0 0 0)",
        "Vsn srcn 0 SIN(0 {amp} {fin} 0 0 180)",
        "Rsp srcp ckp 125                                          $ Q = 10 tank of about 1.6 nH at resonance",
        "Rsn srcn ckn 125",
    ]
    ports = []
    for kind in ("dly", "dty"):
        for p in PHASES:
            for b in (5, 4, 3, 2, 1, 0):
                n = f"{kind}_{p}{b}"
                ports.append(n)
                lines.append(f"V{n} {n} 0 PWL({code_pwl(schedule, kind, p, b)})")
    lines.append("Xdut vdd 0 ckp ckn vb " + " ".join(ports) + " i ib q qb qdiv")
    lines += [
        "XCli i 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3            $ 40 fF serializer load",
        "XClib ib 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3",
        "XClq q 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3",
        "XClqb qb 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3",
    ]
    if mon is None:
        lines.append("Xmon vdd 0 i ib q qb 0 0 0 0 0 0 ibias dec mon    $ the monitor's input on every phase, idle")
    else:
        for name in MON_BITS:
            lines.append(f"V{name} {name} 0 PWL({mon_pwl(mon, name)})")
        lines.append("Xmon vdd 0 i ib q qb sel2 sel1 sel0 chop rot 0 ibias dec mon   $ the monitor, stepping its states, clk low")
    lines += [
        "Vhold hold 0 {vdd/2}                                      $ the averages held at vdd/2 (bench switches)",
        "Vholdc holdc 0 {vdd}",
        ".model swhold sw vt={vdd/2} vh=0.1 ron=10 roff=1e12",
        f"SHa1 hold xmon.{a1} holdc 0 swhold",
        f"SHa2 hold xmon.{a2} holdc 0 swhold",
        f"SHb1 hold xmon.{b1} holdc 0 swhold",
        f"SHb2 hold xmon.{b2} holdc 0 swhold",
        "",
        ".control",
        "set num_threads=1",
        f"save v(i) v(ib) v(q) v(qb) v(xmon.{xa}) v(xmon.{xb})",
        f"tran 2p {tstop:.4e} 0 {tmax:.4e}",
        "set wr_singlescale",
        "set wr_vecnames=0",
        f"wrdata {out} v(i) v(ib) v(q) v(qb) v(xmon.{xa}) v(xmon.{xb})",
        "echo qtrim_divider_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _pwl(points):
    """PWL text of a 0/1 level schedule [(t_start, level)], the first at 0: each change a EDGE ramp,
    the high level written as the deck's {vdd} (the corner's supply)."""
    pts, last = [], None
    for t, level in points:
        if last is None:
            if t != 0:
                raise ValueError("a PWL schedule starts at 0")
            pts.append((0.0, level))
        elif level != last:
            pts.append((t, last))
            pts.append((t + EDGE, level))
        last = level
    return " ".join(f"{t:.4e} {'{vdd}' if v else '0'}" for t, v in pts)


def code_pwl(schedule, kind, phase, bit):
    """PWL points of one trim bit: schedule = [(t_start, {"dly_i": c, ...}), ...], the first at 0."""
    return _pwl([(t, (codes[f"{kind}_{phase}"] >> bit) & 1) for t, codes in schedule])


def mon_pwl(mon, name):
    """PWL points of one monitor control bit (sel2, sel1, sel0, chop, rot): mon = [(t_start, (sel, chop, rot))]."""
    return _pwl([(t, mon_bit(st, name)) for t, st in mon])


def polarity_deck(header, netlist, title="qtrim polarity run"):
    """The monitor alone with ideal phases: the comparator's polarity; one short ngspice run.

    The phases in exact quadrature at 50 % duty, sel 0, rot 0; a2 - b2 preset by .ic to +POL_DIFF
    (both first poles with their second, so it holds for the run); clk low until 4 ns (the second
    cut auto-zeroes while clk is low), high to 10 ns, low to 16 ns, high to the end; chop 0 until
    10 ns, then 1. dec is read at 9.5 ns and at the end: which state a2 > b2 reads as 1 in. rot sits
    ahead of the XOR pins and does not reach the comparator or dec's sense; what rot does to a
    state's sign is in that state's own gain (the threshold run). The comparator's own threshold is
    not measured: it changes sign with chop and cancels in the mean of the chop states' searches
    (architecture, "Logic"); the qmon bench holds the monitor's decisions whole."""
    nodes = MON_NODES
    lines = [f"* {title}", f".include {header}", f".include {netlist}", ""]
    lines += [".param tp=0.8n tr=30p td0=0.2n"]
    nom = {"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0}
    for p in PHASES:
        td = f"{{td0+tp*{nom[p]}/360}}"
        lines.append(f"V{p} s{p} 0 PULSE(0 {{vdd}} {td} {{tr}} {{tr}} {{tp*0.5-tr}} {{tp}})   $ ideal phase, 30 ps edges")
        lines.append(f"R{p} s{p} {p} 100                                        $ a driver's output resistance")
    lines += [
        "Vsup vdd 0 {vdd}",
        "Xbias vdd 0 vdd vdd vdd vb ibias bias                     $ ib_mon to the monitor, from the bias block at the corner",
        "Vchop chop 0 PWL(0 0 10n 0 10.02n {vdd})",
        "Vclk sclk 0 PWL(0 0 4n 0 4.05n {vdd} 10n {vdd} 10.05n 0 16n 0 16.05n {vdd})",
        "Rclk sclk clk 50",
        "Xmon vdd 0 i ib q qb 0 0 0 chop 0 clk ibias dec mon",
        "Cdec dec 0 5f                                             $ 50 um to the logic",
        f".ic v(xmon.{nodes['a2']})={{vdd/2+{POL_DIFF / 2}}} v(xmon.{nodes['a1']})={{vdd/2+{POL_DIFF / 2}}}"
        f" v(xmon.{nodes['b2']})={{vdd/2-{POL_DIFF / 2}}} v(xmon.{nodes['b1']})={{vdd/2-{POL_DIFF / 2}}}",
        "",
        ".control",
        "set num_threads=1",
    ]
    a2, b2 = f"v(xmon.{nodes['a2']})", f"v(xmon.{nodes['b2']})"
    lines += [f"tran 2p {POL_T:.4e} 0 5p",
              "meas tran dec0 find v(dec) at=9.5n",
              f"meas tran dec1 find v(dec) at={POL_T - 0.5e-9:.4e}",
              f"let dd = {a2} - {b2}",
              "meas tran diff0 find dd at=4n",
              "meas tran diff1 find dd at=16n",
              "meas tran vsup find v(vdd) at=9.5n",
              "let pol_c0 = dec0 gt vsup/2",
              "let pol_c1 = dec1 gt vsup/2",
              "let pol_diff0_mv = 1000*diff0",
              "let pol_diff1_mv = 1000*diff1",
              'echo "pol_c0 = $&pol_c0"',
              'echo "pol_c1 = $&pol_c1"',
              'echo "pol_diff0_mv = $&pol_diff0_mv"',
              'echo "pol_diff1_mv = $&pol_diff1_mv"',
              "echo qtrim_monitor_done = 1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"
