"""qtrim_decks: the plain ngspice decks of the qtrim bench (benches/qtrim.py), written per run.

Divider deck: the extracted quadrature divider driven as the quad bench drives it (a differential
2.5 GHz sine, 0.5 V peak a side, through 125 ohm a side; vb from a diode nfet fed 100 uA), each
phase loaded with 40 fF of kit MIM (the serializer) and with the monitor's input (the monitor
itself, idle: sel 000, chop 0, clk low, 20 uA into ibias). Every trim bit is a PWL source that
steps the codes segment by segment in one transient, so one run holds the sample's mismatch for
every code it visits. Writes the four phases with wrdata.

Monitor deck: the monitor alone, fed by ideal phases (30 ps edges through 100 ohm, 1.25 GHz);
see monitor_deck.
"""
from __future__ import annotations

FIN = 2.5e9
PHASES = ("i", "ib", "q", "qb")
EDGE = 20e-12          # a code bit's PWL edge


def divider_deck(header, netlist, schedule, tstop, tmax, out, title="qtrim divider run"):
    """The divider deck text: schedule [(t_start, codes)], stop time and largest step (s),
    out: the wrdata file."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}", ""]
    lines += [
        ".param fin=2.5e9 amp=0.5",
        ".ic v(xdut.sp)=1.6 v(xdut.sn)=1.2                      $ a start state: the symmetric op point would not break by itself",
        ".nodeset v(xmon.a1)={vdd/2} v(xmon.a2)={vdd/2} v(xmon.b1)={vdd/2} v(xmon.b2)={vdd/2}"
        "   $ the idle monitor's averages: without it the op point's first iterations drive a"
        " poly resistor's model out of range (an ngspice error) under signoff's hsa reading",
        "Vsup vdd 0 {vdd}                                          $ the divider's and the monitor's supply",
        "Vbsup vddb 0 {vdd}                                        $ the bench's bias supply",
        "Ibias vddb vb 100u                                        $ what bias sinks through its vb_cml diode",
        "XMb vb vb 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58",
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
        "Imon ibias 0 20u                                          $ the monitor's bias, as bias sinks it",
        "Xmon vdd 0 i ib q qb 0 0 0 0 0 ibias dec mon              $ the monitor's input on every phase, idle",
        "",
        ".control",
        "set num_threads=1",
        "save v(i) v(ib) v(q) v(qb)",
        f"tran 2p {tstop:.4e} 0 {tmax:.4e}",
        "set wr_singlescale",
        "set wr_vecnames=0",
        f"wrdata {out} v(i) v(ib) v(q) v(qb)",
        "echo qtrim_divider_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def code_pwl(schedule, kind, phase, bit):
    """PWL points of one trim bit, the level written as the deck's {vdd} (the corner's supply):
    schedule = [(t_start, {"dly_i": c, ...}), ...], the first segment starting at 0."""
    pts = []
    last = None
    for t, codes in schedule:
        level = 1 if (codes[f"{kind}_{phase}"] >> bit) & 1 else 0
        if last is None:
            pts.append((0.0, level))
        elif level != last:
            pts.append((t, last))
            pts.append((t + EDGE, level))
        last = level
    return " ".join(f"{t:.4e} {'{vdd}' if v else '0'}" for t, v in pts)


# ---- the monitor alone ----
# Selection states visited in each run, in order: (sel, chop) for sel 0..7, chop 0 and 1.
MON_STATES = [(s, c) for s in range(8) for c in (0, 1)]
MON_TP = 0.8e-9        # phase period (1.25 GHz)
MON_SETTLE = 2.0e-9    # after a selection change: decoder, routes and pins settle (second cut, tt, seed 2: a
                       # change of sel1 and sel0 together still moved the mean 25 mV between 1.0 and 1.4 ns)
MON_STATE = MON_SETTLE + MON_TP      # then one whole period averaged
POL_DIFF = 0.02       # polarity run: a2 - b2 preset to +20 mV, far beyond any offset
POL_T = 24e-9         # polarity run: clk rises at 4 ns (chop 0) and at 16 ns (chop 1)
SHIFT = {"i": 1, "ib": -1, "q": 1, "qb": -1}      # run b: edges late by these (deg)
DUTY = {"i": 1, "ib": 1, "q": 1, "qb": 1}        # run b: duty up by these (%); equal, so no quadrature reading


def monitor_deck(header, netlist, nodes, out_prefix, title="qtrim monitor run"):
    """The monitor alone with ideal phases; one ngspice run with the sample's mismatch throughout.

    Runs (alterparam and reset between them; a run keeps the sample's mismatch):
      a, b: the 16 selection states (sel 0..7, chop 0 and 1; MON_STATE each), the phases at
        a: exact quadrature, 50 % duty; b: edges I +1, Ib -1, Q +1, Qb -1 deg and every duty +1 %
        (equal duties read nothing in sel 0..3: D_X/2 - (D_Y + D_Yb)/4 = 0). The XOR pair's
        outputs (nodes xa, xb) are written: their mean difference over a whole period is what the
        averages settle to (linear RC, no DC load at the comparator's gates), so no 150 ns
        settling is needed for each state.
      pol: the comparator's polarity: the phases as in a, sel 0; a2 - b2 preset by .ic to
        +POL_DIFF (both first poles with their second, so it holds for the run); clk low until
        4 ns (the second cut auto-zeroes while clk is low), high to 10 ns, low to 16 ns, high to
        the end; chop 0 until 10 ns, then 1. dec is read at 9.5 ns and at the end: which state
        a2 > b2 reads as 1 in. The comparator's own threshold is not measured: it changes sign
        with chop and cancels in the mean of the two chop states' searches (architecture,
        "Logic"); the qmon bench holds the monitor's decisions whole.
    nodes: {'xa', 'xb', 'a1', 'a2', 'b1', 'b2'}: the monitor's internal nets of the XOR outputs
    and the two-pole averages."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}", ""]
    lines += [".param tp=0.8n tr=30p td0=0.2n pol=0",
              ".param si=0 sib=0 sq=0 sqb=0 di=0 dib=0 dq=0 dqb=0"]
    nom = {"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0}
    for p in PHASES:
        td = f"{{td0+tp*({nom[p]}+s{p})/360}}"
        pw = f"{{tp*(0.5+d{p}/100)-tr}}"
        lines.append(f"V{p} s{p} 0 PULSE(0 {{vdd}} {td} {{tr}} {{tr}} {pw} {{tp}})   $ ideal phase, 30 ps edges")
        lines.append(f"R{p} s{p} {p} 100                                        $ a driver's output resistance")
    for name, fn in (("sel2", lambda s, c: (s >> 2) & 1), ("sel1", lambda s, c: (s >> 1) & 1),
                     ("sel0", lambda s, c: s & 1), ("chop", lambda s, c: c)):
        pts, last = [], None
        for k, (s, c) in enumerate(MON_STATES):
            lv = fn(s, c)
            t = k * MON_STATE
            if last is None:
                pts.append(f"0 {'{vdd}' if lv else '0'}")
            elif lv != last:
                pts.append(f"{t:.4e} {'{vdd}' if last else '0'}")
                pts.append(f"{t + 20e-12:.4e} {'{vdd}' if lv else '0'}")
            last = lv
        # in the polarity run sel stays 0 and chop steps to 1 at 10 ns
        lines.append(f"V{name} {name}x 0 PWL({' '.join(pts)})")
        if name == "chop":
            lines.append("Vchopp chopp 0 PWL(0 0 10n 0 10.02n {vdd})")
            lines.append(f"B{name} {name} 0 V=v({name}x)*(1-pol)+v(chopp)*pol")
        else:
            lines.append(f"B{name} {name} 0 V=v({name}x)*(1-pol)")
    lines += [
        "Vsup vdd 0 {vdd}",
        "Imon ibias 0 20u                                          $ the monitor's bias, as bias sinks it",
        "Vclk sclk 0 PWL(0 0 4n 0 4.05n {vdd*pol} 10n {vdd*pol} 10.05n 0 16n 0 16.05n {vdd*pol})",
        "Rclk sclk clk 50",
        "Xmon vdd 0 i ib q qb sel2 sel1 sel0 chop clk ibias dec mon",
        "Cdec dec 0 5f                                             $ 50 um to the logic",
        f".ic v(xmon.{nodes['a2']})={{vdd/2+pol*{POL_DIFF / 2}}} v(xmon.{nodes['a1']})={{vdd/2+pol*{POL_DIFF / 2}}}"
        f" v(xmon.{nodes['b2']})={{vdd/2-pol*{POL_DIFF / 2}}} v(xmon.{nodes['b1']})={{vdd/2-pol*{POL_DIFF / 2}}}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames=0",
    ]
    tstop = len(MON_STATES) * MON_STATE + 0.1e-9      # past the last state's window
    xa, xb = f"v(xmon.{nodes['xa']})", f"v(xmon.{nodes['xb']})"
    runs = [("a", {}), ("b", {**{"s" + p: v for p, v in SHIFT.items()}, **{"d" + p: v for p, v in DUTY.items()}})]
    for k, (name, pars) in enumerate(runs):
        for p in ("si", "sib", "sq", "sqb", "di", "dib", "dq", "dqb"):
            lines.append(f"alterparam {p}={pars.get(p, 0)}")
        if k:
            lines.append("reset")
        lines.append(f"tran 2p {tstop:.4e} 0 5p")
        lines.append(f"wrdata {out_prefix}_{name}.txt {xa} {xb} v(vdd)")
        lines.append("destroy all")
    a2, b2 = f"v(xmon.{nodes['a2']})", f"v(xmon.{nodes['b2']})"
    lines += [f"alterparam {p}=0" for p in ("si", "sib", "sq", "sqb", "di", "dib", "dq", "dqb")]
    lines += ["alterparam pol=1", "reset",
              f"tran 2p {POL_T:.4e} 0 5p",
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
