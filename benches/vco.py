#!/usr/bin/env python3
"""vco: the oscillator on transistors, every band at vtune 0.4, 0.85 and 1.3 V, settled (96 points of two
runs each), a power-up run, a supply-ramp run and a run with the dividers on the tank.

Feeds rows vco_fmin, vco_fmax, vco_overlap, vco_stress, vco_kvco_ratio, vco_swing_min and vco_swing_max.
Run by signoff once per corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set; writes one plain
ngspice deck a run into SIGNOFF_DIR, each including the corner's header, the cells' netlist and the coil
(ip/coil.sp), and prints:
  fmin_ghz, fmax_ghz, overlap_pct (worst adjacent pair),
  kvco_mhz_per_v_bNN (signed), tune_over_spacing_bNN for each band,
  kvco_least_mhz_per_v_bNN and kvco_most_mhz_per_v_bNN (each band's chords over vtune 0.4..0.85 and
  0.85..1.3 V, signed, the one of smaller and of larger magnitude), kvco_ratio (largest over the bands
  of most / least when both chords of every band are negative; 99 when any chord is zero or positive,
  so the loop's sign is lost somewhere in the window) with kvco_ratio_band, kvco_max_mhz_per_v (the
  largest signed chord of any band: all negative when it is below 0), kvco_abs_min_mhz_per_v,
  kvco_abs_max_mhz_per_v and kvco_spread (largest over smallest magnitude over every band and chord),
  swing_min_v (smallest differential peak), swing_side_min_v and swing_side_max_v (smallest and
  largest peak of one tank node about 0 V over every point) with the band and vtune of each
  (swing_side_min_band, swing_side_min_vtune_v, swing_side_max_band, swing_side_max_vtune_v),
  idd_max_ma and power_max_mw (supply of the vco),
  settle_max_mhz (largest change of frequency between the two halves of a measured window),
  settle_amp_max_mv (largest change of the amplitude a side, half the peak-to-peak of a tank node
  averaged over the two, between a point's settle run's last 5 ns and its measure window: a point
  that had not settled shows here) with settle_amp_band and settle_amp_vtune_v, n_ic_min and n_ic_max
  (the fewest and most inner nets preset),
  stress_v (the largest voltage across gate-source, gate-drain or drain-source of any thin-oxide
  MOSFET of the vco, or gate to well of a thin-oxide varactor, measured from the simulated node
  voltages, over the points' measure windows, the whole power-up run, the whole ramp run and the
  dividers run, where the dividers' devices whose gate is on the tank count too) with stress_band,
  stress_vtune_v and the device and run in a comment line; points_stress_v (the points' alone),
  ib_vco_min_ua and ib_vco_max_ua (the tail reference the bias block sank, mean over each point's
  window, smallest and largest over the points run),
  powerup_us (en of the bias block rising at 1 ns, its own start-up bringing up the tail's reference,
  fast high until 2 us then low, steps of at most 20 ps: the time from t = 0 until the oscillator's
  frequency stays within 1/8 band spacing of the run's own last reading, band 15 at vtune 0.85 V; the
  20 ps step warps the frequency by about -0.8 %, more than the tolerance, and a second run at that
  step need not take the same steps, so the end is shown to be the settled state step-insensitively:
  the readings hold for the run's last 150 ns, the end amplitude a side is within 10 mV of the
  settled point's and the end frequency within 1.5 % of it),
  powerup_stress_v, powerup_ib_vco_ua (the reference at the power-up run's end),
  ramp_stress_v (the supply-ramp run: vdd of the vco and of the bias block rising 0 -> corner vdd
  linearly over 10 us, the block's en tied to its supply, so its own start-up brings the reference up,
  fast high until 10.5 us, then low, run to 11 us at steps of at most 20 ps; band 31 at vtune 0.4 V,
  where the stress peaked at every corner in the recorded runs; its stress over the whole run, from
  ngspice's vecmax of each pair), ramp_amp_v (amplitude a side over its last 10 ns), ramp_band and
  ramp_vtune_v, ramp_at_worst (1 when the points' own worst stress lies at that band and vtune, else 0,
  with a comment line naming the points' worst), ramp_ib_vco_ua (the reference over its last 10 ns),
  stress_div_v (the dividers run: band 31 at vtune 0.4 V settled, the tank driving presc and the
  drawn qdiv, both fed by the bias block's vb_cml, in place of their input capacitors: the worst device
  of either divider whose gate is on the tank, that is on outp or outn or on a net a kit MIM joins to
  them, since each divider AC-couples the tank; counts in stress_v), stress_div_all_v (every thin-oxide
  device of both dividers, beside it and not counted; its device in a comment line), div_vco_stress_v
  (the oscillator's own devices in that run, counted) and div_amp_v (its amplitude a side).
Also writes vco_bands.csv (band, vtune, freq_hz, swing_v) for tools/plot_tuning.py.

Each point is two runs. The settle run: the vco with the coil (tap at vss), ib sunk by the bias block
(ip/bias.sp, its ib_vco: 100 uA at tt, its constant-gm current at the corner) on its own supply at the
corner's vdd, through a 0 V ammeter, so that the bias spread reaches every figure; vtune from an ideal
source through 1 kohm with 1.9 pF of kit MIM at the pin (the filter's last capacitor), band bits tied
to vdd or vss, each of outp and outn loaded by two kit MIM capacitors equal to the measured inputs of
presc (6.7 fF) and the drawn qdiv (24.9 fF); fast high (the tail filter bypassed) for the whole
300 ns, steps of at most 20 ps, a small kick (+-0.1 V on the tank) to start it; every net of the vco
subcircuit (found by parsing the netlist, nested instances too) is written over its last 11 ns. An
inner net whose peak-to-peak over the last 10 ns stays below 10 mV is quiet, and its mean over the
last 5 ns presets it (nets that the vco's own logic drives from fast, fastb, are left out). The measure run: the same deck with fast low, `.ic` on every quiet inner net and
the kick, 14 ns at steps of at most 2.5 ps, the last 6 ns measured. The tail's gate (behind a 15 kHz
filter once fast is low) and the other slow nets thus start where the oscillator holds them, not at
the operating point of a still tank. Exits non-zero when any simulation fails or any figure is missing.

simulate_point() runs one point (settle and measure) and is imported by the loop bench to fit
f(vtune) at its corner; settle_point() runs a settle run alone and returns its quiet nets ("ic":
{net inside the vco, nested as "xsub.net": volts}) and its end amplitude a side; ic_lines(ic, prefix)
writes them as `.ic v(prefix.net)=V` lines, so that another bench starts its oscillator settled;
simulate_powerup() runs the power-up and is imported by the model bench (t_osc_up).

With --msb (bench vco_msb) it runs only bands 15 and 16 at vtune 0.4 and 1.3 V (4 points, no
power-up, ramp or dividers run): the bank's most-significant step, where every lower bit turns off as
the MSB turns on, so a slip in the MSB's weight shows first there. It prints msb_overlap_pct (the
overlap of bands 15 and 16 as a share of their spacing, as overlap_pct), and beside it the two bands'
frequencies, the smallest and largest swing a side with their band and vtune, the tail reference the
bias block sank and settle_amp_max_mv.
"""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, band_overlap, edges, frequency  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
COIL = ROOT / "ip" / "coil.sp"
NBANDS = 32
VTUNES = (0.4, 1.3)
KVCO_MID = 0.85     # V: a third point per band, so that Kvco is seen on each half of the window (R56)
KVCO_VTUNES = (VTUNES[0], KVCO_MID, VTUNES[1])
KVCO_SIGN_BROKEN = 99.0   # kvco_ratio when a band's chords are not all negative (the loop's sign is lost)
# settled points: a settle run with the tail filter bypassed, then a measure run preset from it
SETTLE_TSTOP = 300e-9     # s: fast high throughout; from the full-tail operating point the amplitude loop
                          # settles within 1 mV by about 275 ns at tt, ss and ff (90 ns left it 60 mV short)
SETTLE_TSAVE = 289e-9     # s: the last 11 ns are written (the quiet test reads the last 10 ns)
SETTLE_TMAX = 20e-12      # s: 20 steps a cycle: enough for the slow nets it presets
QUIET_SPAN = 10e-9        # s: a net is quiet when its peak-to-peak over the settle run's last 10 ns ...
QUIET_PP = 10e-3          # V: ... stays below 10 mV
IC_SPAN = 5e-9            # s: a quiet net is preset to its mean over the settle run's last 5 ns
AMP_SPAN = 5e-9           # s: the settle run's end amplitude is read over its last 5 ns
KICK = ".ic v(lp)=0.1 v(ln)=-0.1"   # the tank's kick (+-0.1 V) that starts every settle and measure run
# the measure run: 8 ns for the nets not preset (varactor gates, bank plates), then 6 ns measured; against
# 20 / 10 ns within 7 kHz and 0.1 mV (the amplitude loop's second attempt, scratch runs)
TSTOP = 14e-9       # s
TSAVE = 8e-9        # s
TMAX = 2.5e-12      # s: 160 steps a cycle at 2.5 GHz; trapezoidal frequency error (w h)^2/12 < 2e-4
TIMEOUT_S = 1200    # a run that takes longer than this fails (about 10 s alone, a few minutes under load)
# power-up run: the bias block's en rising at 1 ns, fast high until T_FAST, run to T_UP_END; band and vtune mid-plan
UP_BAND, UP_VTUNE = 15, 0.85
T_FAST = 2.0e-6     # s: fast high this long (the sequencer holds it 3 us): through the bypass's 15 kohm the
                    # tail's gate comes down in about 0.7 us at ff and 1.7 us at ss (scratch power-up runs)
T_UP_END = 2.2e-6   # s: 200 ns after the bypass opens, to show the frequency stays put
UP_TMAX = 20e-12    # s: the power-up run's step (2.2 us at 2.5 ps took over 20 minutes under load); its
                    # trapezoidal warping (about -0.8 % at 2.5 GHz) is why the run is read against its own end
UP_HOLD = 150e-9    # s: the run's readings stay within the tolerance of its last one over at least this long
UP_FREQ_TOL = 0.015  # the run's end against the settled point's frequency: within 1.5 % (the step's warping,
                     # about -0.8 %, not a wrong state; a band is 0.4 to 0.8 % apart)
UP_AMP_TOL = 10e-3   # V: the run's end amplitude a side against the settled point's (1.5 mV apart at tt,
                     # scratch run; step-insensitive, so it shows the loop ends where the settle run did)
UP_AMP_SPAN = 20e-9  # s: the end amplitude and the reference current are read over the run's last 20 ns
UP_WINDOW = 16      # cycles averaged for each frequency reading of the power-up run (about 6.4 ns)
UP_TIMEOUT_S = 3600
# supply-ramp run: vdd of the vco and the bias block 0 -> corner vdd over T_RAMP, the block's en on its
# supply, fast high until T_RAMP_FAST; at the band and vtune where the points' stress peaked at every
# corner in the recorded runs (band 31, vtune 0.4 V)
RAMP_BAND, RAMP_VTUNE = 31, 0.4
T_RAMP = 10e-6          # s: the supply's linear rise
T_RAMP_FAST = 10.5e-6   # s: fast falls here (1 ns edge) ...
T_RAMP_END = 11e-6      # s: ... and the run ends here
RAMP_TMAX = 20e-12      # s: worst stress 1.89126 V at 20 ps, 1.89125 V at 10 ps (the second attempt's scratch runs)
RAMP_WINDOW = 10e-9     # s: the amplitude at the run's end is read over its last 10 ns
RAMP_TIMEOUT_S = 7200
# the dividers on the tank: band 31 at vtune 0.4 V, settled, presc and qdiv in place of their input capacitors
DIV_BAND, DIV_VTUNE = 31, 0.4
# thin-oxide (1.8 V) kit devices whose terminal voltages the stress figure covers
THIN_MOS = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
THIN_VAR = re.compile(r"^sky130_fd_pr__cap_var_(lvt|hvt)$")

PORTS = "vdd vss vtune band4 band3 band2 band1 band0 fast ib lp ln outp outn"
QDIV_CODES = 8          # qdiv's six-bit trims (dly and dty of i, ib, q, qb), each tied at code 32
TANK = ("outp", "outn")

DECK = """\
* vco bench {what}: band {band} (code {code}), vtune {vtune:.3f} V
.include {header}
.include {netlist}
.include {coil}
.options method=trap
{supplies}
* ib: the bias block's ib_vco (its constant-gm current at this corner, 100 uA at tt) sinks from the pin
* through the ammeter Vib; the block has its own supply (vbb), so i(Vdd) is the vco's own; its ib_cp
* and ib_mon sink from that supply, vb_cml stays on its own diode{vb_note}
Xbias vbb vss en vbb ibs vb_cml vbb bias
Vib ib ibs 0
* vtune: ideal source through 1 kohm, with the filter's last capacitor (1.9 pF kit MIM) at the pin
Vtn vts 0 {vtune}
Rtn vts vtune 1k
XCtn vtune vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* fast: the sequencer's start-up bypass
Vfast fast 0 {fast}
* the coil, its tap at vss
Xcoil lp ln vss vss coil
Xdut vdd vss vtune {bits} fast ib lp ln outp outn vco
{loads}
{ic}
.control
set num_threads=1
save {saves}
tran {tstep:g} {tstop:g} {tsave:g} {tmax:g}
{write}
quit
.endc
.end
"""

SUPPLIES = """\
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbb vbb 0 {vdd}
Ven en 0 EN"""

RAMP_SUPPLIES = f"""\
* the supply ramp: the vco's vdd and the bias block's vbb rise 0 -> vdd over {T_RAMP * 1e6:g} us; en is tied to vbb
Vdd vdd 0 pwl(0 0 {T_RAMP:g} {{vdd}})
Vss vss 0 0
Vbb vbb 0 pwl(0 0 {T_RAMP:g} {{vdd}})
Ven en vbb 0"""

CAP_LOADS = """\
* dividers' inputs on each tank node, measured at tt: presc 6.7 fF (divider bench, schematic) and qdiv
* 24.9 fF (the model bench's loads .ac at 2.5 GHz on the drawn divider's extraction; 14.3 fF on its
* schematic), as kit MIM caps of 1.68 and 3.39 um square
XLp1 outp vss sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68
XLp2 outp vss sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XLn1 outn vss sky130_fd_pr__cap_mim_m3_1 W=1.68 L=1.68
XLn2 outn vss sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39"""

CODE32 = "hi vss vss vss vss vss"
# the dividers' connections in the dividers run (SPICE port order of presc and of qdiv)
DIVIDERS = (("presc", "xpresc", "vdv vss outp outn vb_cml vss pck"),
            ("qdiv", "xqdiv", "vdv vss outp outn vb_cml " + " ".join([CODE32] * QDIV_CODES) + " ph_i ph_ib ph_q ph_qb"))
DIV_LOADS = f"""\
* the dividers themselves on the tank, as the top level wires them (benches/quad.sp, divider_presc.sp):
* 50 um of tank wire to presc and qdiv, each on its own supply (vdv) at the corner's vdd, vb from
* the bias block's vb_cml
Vdv vdv 0 {{vdd}}
Vhi hi 0 {{vdd}}
Cw_outp outp vss 5f
Cw_outn outn vss 5f
* presc: mc tied low (divide by 4); pck into 45 fF of kit MIM (the counters', retime's and the logic's clock
* inputs and their wire, the load its driver is sized for)
Xpresc {DIVIDERS[0][2]} presc
XCpck pck vss sky130_fd_pr__cap_mim_m3_1 W=4.6 L=4.6
* qdiv: every trim at code 32 (bit 5 at vdd); 40 fF of kit MIM on each phase (the serializer; ph_ names,
* since ib is the oscillator's reference pin here)
Xqdiv {DIVIDERS[1][2]} qdiv
XCli ph_i vss sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClib ph_ib vss sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClq ph_q vss sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XClqb ph_qb vss sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3"""

NOISE_KICKS = ("* noise-sized kicks across the tank (0.06 fC, about 60 uV, every 20 ns) stand for the noise that "
               "starts it\nIkick lp ln pulse(0 2u 1n 10p 10p 30p 20n)")
OUT_VECTORS = "v(outp) v(outn) i(Vdd) v(ib) i(Vib)"


def bits_of(band):
    """Tie nets for band4..band0 (SPICE order), vdd for a 1 and vss for a 0."""
    if not (isinstance(band, (int, np.integer)) and 0 <= band < NBANDS):
        raise ValueError(f"band {band!r} is not a code 0..{NBANDS - 1}")
    return " ".join("vdd" if (band >> k) & 1 else "vss" for k in range(4, -1, -1))


# ----------------------------------------------------------------------------- stress: netlist side

def _logical_lines(text):
    """SPICE lines with '+' continuations joined, comments ('*' lines, '$' and ';' tails) removed."""
    out = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|\s;", raw, maxsplit=1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise MeasureError("netlist: a continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_subckts(text):
    """{name: (ports, [lines])} of every .subckt in a netlist (names lower case)."""
    subs, cur = {}, None
    for line in _logical_lines(text):
        low = line.lower()
        words = low.split()
        if words[0] == ".subckt":
            if cur is not None:
                raise MeasureError(f"netlist: .subckt {words[1]} inside {cur}")
            cur = words[1]
            subs[cur] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if cur is None:
                raise MeasureError("netlist: .ends with no .subckt")
            cur = None
        elif cur is not None:
            subs[cur][1].append(low)
    if cur is not None:
        raise MeasureError(f"netlist: .subckt {cur} has no .ends")
    return subs


# element letter -> number of nets, for the primitives a cell may hold (X lines are read apart)
PRIMITIVE_NETS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "m": 4, "k": 0}
GLOBAL_NETS = {"0"}


def _element(words):
    """(nets, model) of one element line (lower case words); raises MeasureError for a kind not read here."""
    kind = words[0][0]
    if kind == "x":
        pos = [w for w in words[1:] if "=" not in w]
        if len(pos) < 2:
            raise MeasureError(f"netlist: {words[0]} has no nets")
        return pos[:-1], pos[-1]
    if kind in ("e", "g"):
        # linear (four nets and a gain) or behavioural (two nets and value=, vol=, cur=, poly, table)
        n = 2 if len(words) > 3 and re.match(r"(value|vol|cur|poly|table)", words[3]) else 4
        return words[1:1 + n], kind
    if kind not in PRIMITIVE_NETS:
        raise MeasureError(f"netlist: element {words[0]} of a kind this bench does not read")
    n = PRIMITIVE_NETS[kind]
    if len(words) < n + 1:
        raise MeasureError(f"netlist: {words[0]} has fewer than {n} nets")
    model = words[n + 1] if len(words) > n + 1 and kind in "rcldm" and "=" not in words[n + 1] else kind
    return words[1:1 + n], model


def flatten(text, top="vco", conn=None, prefix="xdut"):
    """Every leaf element of subcircuit `top`, flattened: [(path, model, [nets])].

    A leaf is a primitive (R, C, M, ...: model is the kit model or the letter) or an X line whose model
    is no subcircuit of the netlist (a kit device). Nets are as ngspice names them in a bench that
    instantiates `top` as `prefix` with its ports on nets `conn` (default: the port names): a port is
    the net it connects to, an inner net is prefix.net, a nested one prefix.xsub.net; node 0 stays 0.
    Raises MeasureError when `top` is missing, a connection count is wrong or a line is not read."""
    subs = parse_subckts(text)
    if top not in subs:
        raise MeasureError(f"netlist: no .subckt {top}")
    ports = subs[top][0]
    conn = [c.lower() for c in (conn or ports)]
    if len(conn) != len(ports):
        raise MeasureError(f"{top}: {len(ports)} ports, {len(conn)} connections")
    found = []

    def walk(name, mapping, path, depth):
        if depth > 20:
            raise MeasureError(f"netlist: {name} nested more than 20 deep (a subcircuit that holds itself?)")
        for line in subs[name][1]:
            words = line.split()
            if words[0].startswith("."):
                continue
            pos, model = _element(words)
            nets = [n if n in GLOBAL_NETS else mapping.get(n, f"{path}.{n}") for n in pos]
            inst = f"{path}.{words[0]}"
            if words[0].startswith("x") and model in subs:
                sub_ports = subs[model][0]
                if len(sub_ports) != len(nets):
                    raise MeasureError(f"{inst}: {len(nets)} nets for {model}'s {len(sub_ports)} ports")
                walk(model, dict(zip(sub_ports, nets)), inst, depth + 1)
            else:
                found.append((inst, model, nets))

    walk(top, dict(zip(ports, conn)), prefix, 0)
    return found


def thin_devices(text, top="vco", conn=None, prefix="xdut"):
    """Thin-oxide kit devices of subcircuit `top`, flattened: [(path, kind, {terminal: net})].

    kind is "mos" (terminals d g s b) or "var" (g = c0, w = c1). Nets as flatten() names them. Raises
    MeasureError when `top` is missing or holds no thin-oxide device."""
    found = []
    for inst, model, nets in flatten(text, top, conn, prefix):
        if THIN_MOS.match(model):
            if len(nets) != 4:
                raise MeasureError(f"{inst}: a MOSFET with {len(nets)} nets")
            found.append((inst, "mos", dict(zip("dgsb", nets))))
        elif THIN_VAR.match(model):
            if len(nets) != 3:
                raise MeasureError(f"{inst}: a varactor with {len(nets)} nets")
            found.append((inst, "var", {"g": nets[0], "w": nets[1]}))
    if not found:
        raise MeasureError(f"{top}: no thin-oxide device found")
    return found


def inner_nets(text, top="vco", prefix="xdut"):
    """Every net of subcircuit `top` that is not one of its ports, nested ones too, as its name inside
    `top` ("vbt", "xsub.net"), sorted. Raises MeasureError when `top` is missing or has no inner net."""
    ports = set(parse_subckts(text).get(top, ([], []))[0])
    names = set()
    for _, _, nets in flatten(text, top, None, prefix):
        for n in nets:
            if n.startswith(prefix + "."):
                names.add(n[len(prefix) + 1:])
            elif n not in ports and n not in GLOBAL_NETS:
                raise MeasureError(f"{top}: net {n} is neither a port nor inside the cell")
    if not names:
        raise MeasureError(f"{top}: no inner net")
    return sorted(names)


MIM = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$")


def coupled_nets(elements, tank):
    """The tank nets and every net joined to one of them through a kit MIM capacitor (a divider's AC
    coupling), from flatten()'s elements; sorted."""
    tank = set(tank)
    out = set(tank)
    for _, model, nets in elements:
        if MIM.match(model) and len(nets) == 2:
            a, b = nets
            if a in tank:
                out.add(b)
            if b in tank:
                out.add(a)
    return sorted(out)


def stress_pairs(devices):
    """The net pairs whose voltage the kit's 1.8 V rating covers, sorted and without repeats.

    MOSFET: gate-source, gate-drain, drain-source; varactor: gate to well. A pair of one net (a
    device with two terminals on one net) carries no voltage and is left out."""
    pairs = set()
    for _, kind, term in devices:
        for a, b in ((("g", "s"), ("g", "d"), ("d", "s")) if kind == "mos" else (("g", "w"),)):
            x, y = term[a], term[b]
            if x != y:
                pairs.add((min(x, y), max(x, y)))
    return sorted(pairs)


def stress_nets(devices):
    """Every net of those pairs, sorted."""
    return sorted({n for pair in stress_pairs(devices) for n in pair})


def device_stress(devices, pair_max):
    """Worst voltage on any device: pair_max {(net, net): max |v(a) - v(b)|} -> (volts, device, pair).

    Raises MeasureError when a pair the devices need is missing or not finite."""
    worst = (-1.0, "", "")
    for path, kind, term in devices:
        for a, b in ((("g", "s"), ("g", "d"), ("d", "s")) if kind == "mos" else (("g", "w"),)):
            x, y = term[a], term[b]
            if x == y:
                continue
            key = (min(x, y), max(x, y))
            if key not in pair_max:
                raise MeasureError(f"stress: no figure for {x} - {y} ({path})")
            peak = float(pair_max[key])
            if not np.isfinite(peak) or peak < 0:
                raise MeasureError(f"stress: {path} {a}{b} = {peak!r}")
            if peak > worst[0]:
                worst = (peak, path, a + b)
    if worst[0] < 0:
        raise MeasureError("stress: no device pair")
    return worst


def pair_max_of(volts, pairs):
    """{pair: max over time of |v(a) - v(b)|} from node waveforms {net: ndarray} on one time base."""
    out = {}
    for x, y in pairs:
        if x not in volts or y not in volts:
            raise MeasureError(f"stress: no waveform for {x if x not in volts else y}")
        out[(x, y)] = float(np.max(np.abs(np.asarray(volts[x]) - np.asarray(volts[y]))))
    return out


STRESS_LINE = re.compile(r"^stress_pair\s+(\d+)\s*=?\s*(\S+)\s*$")


def stress_control(pairs):
    """ngspice control lines that print max |v(a) - v(b)| of each pair over the whole run (power-up run:
    the run is too long to write every node at every step)."""
    lines = []
    for k, (x, y) in enumerate(pairs):
        lines.append(f"let sp{k} = vecmax(abs(v({x}) - v({y})))")
        lines.append(f"echo stress_pair {k} $&sp{k}")
    return "\n".join(lines)


def read_stress_log(text, pairs):
    """{pair: volts} from the lines stress_control() printed; a missing, repeated or garbled line raises."""
    got = {}
    for line in text.splitlines():
        if not line.startswith("stress_pair"):
            continue
        m = STRESS_LINE.match(line.strip())
        if not m:
            raise MeasureError(f"stress: unparsed line {line!r}")
        k = int(m.group(1))
        try:
            val = float(m.group(2))
        except ValueError as exc:
            raise MeasureError(f"stress: unparsed value in {line!r}") from exc
        if k >= len(pairs) or k in got:
            raise MeasureError(f"stress: pair {k} unexpected or repeated")
        got[k] = val
    if len(got) != len(pairs):
        raise MeasureError(f"stress: {len(got)} of {len(pairs)} pairs printed")
    return {pairs[k]: v for k, v in got.items()}


def read_nodes(path, nets, min_rows=100):
    """Node waveforms of a wrdata file written as `wrdata FILE v(n1) v(n2) ...` (a time column before each
    vector): (t, {net: ndarray}). Raises MeasureError when the file is missing or garbled, a column is
    missing or extra, the time columns disagree or do not rise, or it holds fewer than min_rows rows."""
    nets = list(nets)
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"{path}: unreadable ({exc})") from exc
    if raw.shape[0] < min_rows or raw.shape[1] != 2 * len(nets):
        raise MeasureError(f"{path}: expected {len(nets)} wrdata pairs and >= {min_rows} rows, got {raw.shape}")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(raw[:, 0::2] != raw[:, :1]):
        raise MeasureError(f"{path}: the time columns disagree")
    if raw[-1, 0] == raw[-2, 0]:
        # ngspice can write the stop time twice: the last row is the accepted solution there
        raw = np.delete(raw, -2, axis=0)
    t = raw[:, 0]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time not increasing")
    return t, {n: raw[:, 2 * k + 1] for k, n in enumerate(nets)}


# ----------------------------------------------------------------------------- settled points: measurements

def window(t, t0):
    """Mask of the samples at or after t0; raises MeasureError when the data start later than t0 (by
    more than a thousandth of the span) or end before it."""
    span = t[-1] - t[0]
    if t[0] > t0 + 1e-3 * span or t[-1] <= t0:
        raise MeasureError(f"window from {t0:.4g} s: the data cover {t[0]:.4g} .. {t[-1]:.4g} s")
    return t >= t0


def quiet_ic(t, volts, span=QUIET_SPAN, pp=QUIET_PP, mean_span=IC_SPAN):
    """The quiet nets of a settle run and their preset values: ({net: volts}, [loud nets]).

    A net is quiet when its peak-to-peak over the last `span` of the run stays below `pp`; its value is
    its time-weighted mean over the last `mean_span`. Raises MeasureError on no nets, a run shorter
    than `span` or a value that is not finite."""
    if not volts:
        raise MeasureError("quiet: no nets")
    last, tail = window(t, t[-1] - span), window(t, t[-1] - mean_span)
    ic, loud = {}, []
    for net in sorted(volts):
        v = np.asarray(volts[net], dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise MeasureError(f"quiet: {net} has {v.shape} values for {t.shape} times, or one not finite")
        if float(np.ptp(v[last])) < pp:
            ic[net] = mean_over_time(t[tail], v[tail])
        else:
            loud.append(net)
    return ic, loud


def ic_lines(ic, prefix):
    """`.ic v(prefix.net)=V` lines (one a net, sorted) that preset a settled oscillator instantiated as
    `prefix`; ic is {net name inside the vco ("vbt", "xsub.net"): volts}. Raises ValueError on an empty
    prefix or net name, a name with blanks or brackets, or a value that is not finite."""
    if not prefix or re.search(r"[\s()=]", prefix):
        raise ValueError(f"ic_lines: prefix {prefix!r}")
    lines = []
    for net in sorted(ic):
        v = ic[net]
        if not net or re.search(r"[\s()=]", net):
            raise ValueError(f"ic_lines: net name {net!r}")
        if isinstance(v, bool) or not isinstance(v, (int, float, np.floating, np.integer)) or not np.isfinite(v):
            raise ValueError(f"ic_lines: {net} = {v!r}")
        lines.append(f".ic v({prefix}.{net})={float(v):.6f}")
    return "\n".join(lines)


def _peak(t, v, k):
    """v's extreme at sample k refined by the parabola through its neighbours (the sample itself at an end)."""
    if k == 0 or k == len(v) - 1:
        return float(v[k])
    x = t[k - 1:k + 2] - t[k]
    a, b, c = np.polyfit(x / (x[2] - x[0]), v[k - 1:k + 2], 2)
    return float(c - b * b / (4 * a)) if a != 0 else float(v[k])


def side_amplitude(t, v):
    """Half the peak-to-peak of one tank node (its amplitude about its mean), peaks refined between
    samples. Raises MeasureError on fewer than 5 samples or a value that is not finite."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 5 or t.shape != v.shape or not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise MeasureError(f"amplitude: {t.size} samples, or values not finite")
    return 0.5 * (_peak(t, v, int(np.argmax(v))) - _peak(t, v, int(np.argmin(v))))


def tank_amplitude(t, vp, vn):
    """Amplitude a side of the tank: the mean of side_amplitude over its two nodes."""
    return 0.5 * (side_amplitude(t, vp) + side_amplitude(t, vn))


# ----------------------------------------------------------------------------- runs

def write_deck(band, vtune, header, netlist, workdir, what="point", ic=None):
    """Write the deck of one run into workdir; returns (deck, data, nodes, log) paths, the devices and pairs.

    what = "settle": fast high throughout, the kick, SETTLE_TSTOP at SETTLE_TMAX, every net of the vco
    written (nodes file); "point": fast low, the kick and `ic` (a settle run's quiet nets), TSTOP,
    the last 6 ns written (without ic the run starts from the operating point of a still tank, as
    crossings/vco_ends.py writes it; simulate_point always presets); "dividers": as "point" with presc
    and qdiv on the tank instead of their input capacitors, never without ic; "powerup": bias and the tank from rest at t = 0 with fast high until T_FAST;
    "ramp": the supplies rising from 0 over T_RAMP, fast high until T_RAMP_FAST.
    devices and pairs are the vco's thin-oxide devices (with the dividers' too for "dividers")."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = pathlib.Path(netlist).resolve()
    tag = {"point": "", "settle": "_settle", "powerup": "_up", "ramp": "_ramp", "dividers": "_div"}
    if what not in tag:
        raise ValueError(f"what = {what!r}")
    if what == "dividers" and not ic:
        raise MeasureError("dividers run: no preset from a settle run")
    stem = f"vco_b{band:02d}_v{int(round(vtune * 1000)):04d}" + tag[what]
    deck, data, nodes, log = (workdir / f"{stem}.sp", workdir / f"{stem}.txt", workdir / f"{stem}.nodes.txt",
                              workdir / f"{stem}.log")
    text = netlist.read_text()
    conn = PORTS.split()
    conn[3:8] = bits_of(band).split()
    devices = thin_devices(text, "vco", conn)
    if what == "dividers":
        devices = devices + divider_devices(text)
    pairs = stress_pairs(devices)
    nets = stress_nets(devices)
    fields = dict(supplies=SUPPLIES.replace("EN", "{vdd}"), vb_note="", loads=CAP_LOADS,
                  saves=" ".join(dict.fromkeys(["outp", "outn", "vdd#branch", "ib", "vib#branch"] + nets)))
    if what == "settle":
        every = settle_nets(text, band)
        fields.update(fast="{vdd}", ic=KICK, tstep=SETTLE_TMAX, tstop=SETTLE_TSTOP, tsave=SETTLE_TSAVE,
                      tmax=SETTLE_TMAX, saves=" ".join(every),
                      write=f"wrdata {nodes} " + " ".join(f"v({n})" for n in every))
        nets = every
    elif what in ("point", "dividers"):
        # every node a thin-oxide device touches, at every step of the saved window
        fields.update(fast="0", ic=KICK + ("\n" + ic_lines(ic, "xdut") if ic else ""), tstep=TMAX, tstop=TSTOP, tsave=TSAVE,
                      tmax=TMAX, write=f"wrdata {data} {OUT_VECTORS}\nwrdata {nodes} " + " ".join(f"v({n})" for n in nets))
        if what == "dividers":
            # with the quadrature divider's latches given a start state, as its own benches do, for speed:
            # the stress is read on a dividing divider from the run's start (the divider's own start from
            # the IP's power-up is the qstart bench's row qdiv_start, which this run does not stand in for)
            fields.update(loads=DIV_LOADS, vb_note="; here vb_cml feeds the dividers' tails as well",
                          ic=fields["ic"] + "\n.ic v(xqdiv.sp)=1.6 v(xqdiv.sn)=1.2")
    elif what == "powerup":
        # the bias block off in the operating point (en low), en rising at 1 ns (0.1 ns edge): the block's
        # own start-up brings its current up; fast high until T_FAST (1 ns edge)
        fields.update(supplies=SUPPLIES.replace("EN", "pwl(0 0 1n 0 1.1n {vdd})"),
                      fast=f"pwl(0 {{vdd}} {T_FAST:g} {{vdd}} {T_FAST + 1e-9:g} 0)", ic=NOISE_KICKS,
                      tstep=UP_TMAX, tstop=T_UP_END, tsave=0, tmax=UP_TMAX,
                      write=f"wrdata {data} {OUT_VECTORS}\n" + stress_control(pairs))
    else:
        # the supplies from 0 V (the operating point is all zeros), fast on vdd's ramp until T_RAMP_FAST;
        # the whole run stays in memory for the stress (vecmax), the last RAMP_WINDOW is written
        fields.update(supplies=RAMP_SUPPLIES,
                      fast=f"pwl(0 0 {T_RAMP:g} {{vdd}} {T_RAMP_FAST:g} {{vdd}} {T_RAMP_FAST + 1e-9:g} 0)",
                      ic=NOISE_KICKS, tstep=RAMP_TMAX, tstop=T_RAMP_END, tsave=0, tmax=RAMP_TMAX,
                      write=stress_control(pairs) + "\n" + tail_control(T_RAMP_END - RAMP_WINDOW, data))
    deck.write_text(DECK.format(what=what, band=band, code=format(band, "05b"), vtune=vtune,
                                header=pathlib.Path(header).resolve(), netlist=netlist, coil=COIL,
                                bits=bits_of(band), data=data, **fields))
    return deck, data, nodes, log, devices, pairs


def settle_nets(text, band):
    """The nets a settle run writes: the vco's ports as the bench connects them (vss and the band ties
    to vss left out), then every inner net as xdut.net."""
    conn = PORTS.split()
    conn[3:8] = bits_of(band).split()
    every = conn + [f"xdut.{n}" for n in inner_nets(text, "vco")]
    return list(dict.fromkeys(n for n in every if n not in ("vss", "0")))


def tail_control(t0, data):
    """ngspice control lines that write OUT_VECTORS from t0 to the run's end only (a run kept whole in
    memory for its stress, too long to write whole): the samples from the first at or after t0."""
    vecs = {"wv1": "v(outp)", "wv2": "v(outn)", "wv3": "vdd#branch", "wv4": "v(ib)", "wv5": "vib#branch"}
    lines = ["let wn = length(time)", f"let wk = floor(wn - mean(time ge {t0:g}) * wn + 0.5)", "let wm = wn - 1",
             "let wt = time[$&wk,$&wm]"]
    lines += [f"let {k} = {v}[$&wk,$&wm]" for k, v in vecs.items()]
    lines += ["setscale wt", f"wrdata {data} " + " ".join(vecs)]
    return "\n".join(lines)


def divider_devices(text):
    """Thin-oxide devices of presc and qdiv as the dividers run connects them (DIVIDERS)."""
    subs = parse_subckts(text)
    out = []
    for name, prefix, conn in DIVIDERS:
        if name not in subs:
            raise MeasureError(f"netlist: no .subckt {name} for the dividers run")
        out += thin_devices(text, name, conn.split(), prefix)
    return out


def tank_devices(text, devices):
    """The devices (of divider_devices) whose gate is on the tank: on outp or outn, or on a net that a kit
    MIM joins to them (each divider AC-couples the tank; neither puts a gate on it directly)."""
    elements = []
    for name, prefix, conn in DIVIDERS:
        elements += flatten(text, name, conn.split(), prefix)
    on_tank = set(coupled_nets(elements, TANK))
    found = [d for d in devices if d[1] == "mos" and d[2]["g"] in on_tank]
    if not found:
        raise MeasureError("dividers: no device with its gate on the tank")
    return found


def _run(deck, log, data, timeout):
    for p in data:
        if p.exists():
            p.unlink()
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=str(deck.parent), capture_output=True,
                             text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise RuntimeError(f"{deck.name}: ngspice timed out after {timeout} s") from exc
    log.write_text(run.stdout + run.stderr)
    errors = [ln for ln in (run.stdout + run.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", ln, re.IGNORECASE) or "aborted" in ln.lower()]
    if run.returncode != 0 or errors or not all(p.exists() for p in data):
        raise RuntimeError(f"{deck.name}: ngspice failed (exit {run.returncode}); "
                           f"{errors[:3] or 'no data written'}; see {log}")


def read_data(path):
    """Columns of a wrdata file: t, v(outp), v(outn), i(vdd), v(ib), i(vib) (the current the bias block
    sinks from ib). Raises MeasureError if garbled."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"{path}: unreadable ({exc})") from exc
    if raw.shape[0] < 100 or raw.shape[1] != 10:
        raise MeasureError(f"{path}: expected 5 wrdata pairs and >= 100 rows, got {raw.shape}")
    t = raw[:, 0]
    for k in (2, 4, 6, 8):
        if not np.array_equal(raw[:, k], t):
            raise MeasureError(f"{path}: time columns disagree")
    if not np.all(np.isfinite(raw)) or np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: non-finite values or time not increasing")
    return t, raw[:, 1], raw[:, 3], raw[:, 5], raw[:, 7], raw[:, 9]


def mean_over_time(t, y):
    """Time-weighted mean of y over the sampled span (the simulator's steps are not uniform)."""
    if len(t) < 2 or t[-1] <= t[0]:
        raise MeasureError("mean_over_time: fewer than two time points")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def measure_point(t, vp, vn, idd, vib, iib):
    """Figures of one point from its waveforms (all over the saved window); iib is the current the bias
    block sinks from the vco's ib pin."""
    vd = vp - vn
    f = frequency(t, vd, level=0.0, skip=0.0)
    mid = 0.5 * (t[0] + t[-1])
    first, second = t <= mid, t >= mid
    f1 = frequency(t[first], vd[first], level=0.0, skip=0.0)
    f2 = frequency(t[second], vd[second], level=0.0, skip=0.0)
    return {
        "freq_hz": f,
        "settle_hz": abs(f2 - f1),
        "swing_v": 0.5 * (float(np.max(vd)) - float(np.min(vd))),      # differential peak
        "swing_se_v": min(float(np.max(vp)), -float(np.min(vp)),
                          float(np.max(vn)), -float(np.min(vn))),        # smallest peak of one side
        "swing_se_max_v": max(float(np.max(vp)), -float(np.min(vp)),
                              float(np.max(vn)), -float(np.min(vn))),    # largest peak of one side
        "amp_side_v": tank_amplitude(t, vp, vn),                        # amplitude a side (half peak-to-peak)
        "idd_a": -mean_over_time(t, idd),                               # current drawn from vdd
        "vib_v": mean_over_time(t, vib),
        "ib_a": mean_over_time(t, iib),
    }


def fast_driven(text, top="vco"):
    """Nets of `top` driven from its fast port through a project subcircuit (XIF fast fastb ... gives
    fastb): every other connection of such an instance, supplies left out."""
    subs = parse_subckts(text)
    if top not in subs:
        raise MeasureError(f"netlist: no .subckt {top}")
    out = set()
    for line in subs[top][1]:
        words = line.split()
        if not words[0].startswith("x"):
            continue
        pos = [w for w in words[1:] if "=" not in w]
        if pos[-1] in subs and "fast" in pos[:-1]:
            out.update(n for n in pos[:-1] if n not in ("fast", "vdd", "vss", "0"))
    return out


def settle_point(band, vtune, header, netlist, workdir):
    """Settle run of one band at one vtune: fast high for SETTLE_TSTOP from the kick, every net of the vco
    written; returns {"ic": {net inside the vco ("vbt", "xsub.net"): volts} of the quiet inner nets,
    "loud": [inner nets not quiet], "amp_side_v": amplitude a side over the run's last AMP_SPAN,
    "band", "vtune"}. Other benches preset their oscillator with ic_lines(result["ic"], name).

    Raises RuntimeError when ngspice fails, MeasureError when the data are garbled, the tank does not
    oscillate or no inner net is quiet."""
    deck, _, nodes, log, _, _ = write_deck(band, vtune, header, netlist, workdir, "settle")
    _run(deck, log, (nodes,), TIMEOUT_S)
    t, volts = read_nodes(nodes, settle_nets(pathlib.Path(netlist).read_text(), band))
    # nets that the vco's own logic drives from fast (fastb) hold the settle run's state (fast high), not
    # the measure run's: left out of the preset
    driven = fast_driven(pathlib.Path(netlist).read_text())
    inner = {n[len("xdut."):]: v for n, v in volts.items() if n.startswith("xdut.") and n[len("xdut."):] not in driven}
    ic, loud = quiet_ic(t, inner)
    if not ic:
        raise MeasureError(f"settle band {band} vtune {vtune}: no inner net of the vco is quiet")
    end = window(t, t[-1] - AMP_SPAN)
    # the tank must oscillate (its frequency at these 20 ps steps reads about 1 % low: no figure)
    frequency(t[end], volts["outp"][end] - volts["outn"][end], level=0.0, skip=0.0)
    return {"ic": ic, "loud": loud, "amp_side_v": tank_amplitude(t[end], volts["outp"][end], volts["outn"][end]),
            "band": band, "vtune": vtune}


def simulate_point(band, vtune, header, netlist, workdir):
    """Simulate one band at one vtune, settled: a settle run (settle_point), then the measure run with fast
    low preset from its quiet nets; returns a dict of freq_hz, swing_v, idd_a, stress_v, ..., and the
    settle figures: settle_amp_v (the settle run's end), amp_side_v (the measure window),
    settle_amp_change_v (their difference, signed), n_ic and n_loud (inner nets preset and not), ic.

    Raises RuntimeError when ngspice fails or writes no data, MeasureError when the data are garbled
    or show no oscillation."""
    settle = settle_point(band, vtune, header, netlist, workdir)
    deck, data, nodes, log, devices, pairs = write_deck(band, vtune, header, netlist, workdir, "point", settle["ic"])
    _run(deck, log, (data, nodes), TIMEOUT_S)
    point = measure_point(*read_data(data))
    _, volts = read_nodes(nodes, stress_nets(devices))
    stress, dev, pair = device_stress(devices, pair_max_of(volts, pairs))
    point.update(band=band, vtune=vtune, stress_v=stress, stress_dev=f"{dev} {pair}",
                 settle_amp_v=settle["amp_side_v"], settle_amp_change_v=point["amp_side_v"] - settle["amp_side_v"],
                 n_ic=len(settle["ic"]), n_loud=len(settle["loud"]), ic=settle["ic"])
    return point


def settle_time(t, vd, f_final, tol_hz, window=UP_WINDOW):
    """Time after which every reading of the frequency (over `window` cycles) stays within tol_hz of f_final.

    A reading spans `window` whole cycles between rising crossings of 0 and counts at its end. Raises
    MeasureError when there are too few cycles or the last reading is still out of tolerance."""
    if not (tol_hz > 0 and f_final > 0):
        raise MeasureError(f"settle_time: tolerance {tol_hz!r} and final frequency {f_final!r} must be > 0")
    e = edges(t, vd, 0.0, rising=True)
    if e.size < window + 2:
        raise MeasureError(f"settle_time: {e.size} rising crossings, at least {window + 2} needed")
    f = window / (e[window:] - e[:-window])
    t_end = e[window:]
    bad = np.nonzero(np.abs(f - f_final) > tol_hz)[0]
    if bad.size and bad[-1] == f.size - 1:
        raise MeasureError(f"settle_time: still {(f[-1] - f_final) / 1e6:+.3f} MHz off at the end of the run "
                           f"(tolerance {tol_hz / 1e6:.3f} MHz)")
    return float(t_end[bad[-1]]) if bad.size else float(t_end[0]), float(f[-1])


def run_powerup(band, vtune, header, netlist, workdir):
    """The power-up transient alone: the bias block's en rising at 1 ns, fast high until T_FAST, then low;
    returns (t, vd, {"ib_end_a", "amp_end_v", "stress_v", "stress_dev"})."""
    deck, data, nodes, log, devices, pairs = write_deck(band, vtune, header, netlist, workdir, "powerup")
    _run(deck, log, (data,), UP_TIMEOUT_S)
    t, vp, vn, _, _, iib = read_data(data)
    stress, dev, pair = device_stress(devices, read_stress_log(log.read_text(), pairs))
    end = t >= t[-1] - UP_AMP_SPAN
    return t, vp - vn, {"ib_end_a": float(np.mean(iib[end])), "stress_v": stress,
                        "stress_dev": f"{dev} {pair}", "amp_end_v": tank_amplitude(t[end], vp[end], vn[end])}


def powerup_figures(band, vtune, run, final, other):
    """Figures of the power-up run (run: run_powerup's result) against its settled point `final` and the
    neighbouring band's `other` (same vtune): t_up_s (time until the frequency stays within 1/8 band
    spacing of the run's own last reading), freq_hz (the settled point's), spacing_hz, f_end_hz (the
    run's last reading), amp_end_v, ib_end_a, stress_v.

    The run is read against its own end because its step (UP_TMAX) warps the frequency by about -0.8 %,
    more than the tolerance, and a second run at the same step need not take the same steps. That the
    end is the settled state is shown step-insensitively: the readings hold within the tolerance for
    the last UP_HOLD of the run, the end amplitude a side is within UP_AMP_TOL of the settled point's,
    and the end frequency within UP_FREQ_TOL of it. Raises MeasureError otherwise."""
    t, vd, rest = run
    spacing = abs(other["freq_hz"] - final["freq_hz"])
    if spacing <= 0:
        raise MeasureError(f"powerup: band spacing {spacing} Hz")
    e = edges(t, vd, 0.0, rising=True)
    if e.size < UP_WINDOW + 2:
        raise MeasureError(f"powerup: {e.size} rising crossings, at least {UP_WINDOW + 2} needed")
    f_end = UP_WINDOW / (e[-1] - e[-1 - UP_WINDOW])
    if not abs(f_end / final["freq_hz"] - 1) < UP_FREQ_TOL:
        raise MeasureError(f"powerup: the run ends at {f_end / 1e9:.6f} GHz against the settled point's "
                           f"{final['freq_hz'] / 1e9:.6f} GHz (more than {UP_FREQ_TOL:.1%} apart)")
    amp = rest.get("amp_end_v")
    if amp is None or not np.isfinite(amp) or not abs(amp - final["amp_side_v"]) < UP_AMP_TOL:
        raise MeasureError(f"powerup: end amplitude {amp!r} V a side against the settled point's "
                           f"{final['amp_side_v']!r} (tolerance {UP_AMP_TOL * 1e3:g} mV)")
    t_up, _ = settle_time(t, vd, f_end, spacing / 8)
    if t_up > t[-1] - UP_HOLD:
        raise MeasureError(f"powerup: still moving: within {spacing / 8e6:.3f} MHz of the end only from "
                           f"{t_up * 1e6:.3f} us of a run to {t[-1] * 1e6:.3f} us (at least {UP_HOLD * 1e9:g} ns held)")
    return dict(rest, t_up_s=t_up, freq_hz=final["freq_hz"], spacing_hz=spacing, f_end_hz=f_end, band=band,
                vtune=vtune)


def powerup_neighbour(band):
    """The band whose spacing the power-up's tolerance uses: the next, or the one below for the last."""
    return band + 1 if band < NBANDS - 1 else band - 1


def simulate_powerup(band, vtune, header, netlist, workdir):
    """Power-up run: the bias block's en rising at 1 ns, fast high until T_FAST, then low; returns
    powerup_figures() of it against the settled point of the same band and vtune and the neighbouring
    band's (for the spacing).

    Raises RuntimeError when ngspice fails, MeasureError when the run never settles."""
    final = simulate_point(band, vtune, header, netlist, workdir)
    other = simulate_point(powerup_neighbour(band), vtune, header, netlist, workdir)
    return powerup_figures(band, vtune, run_powerup(band, vtune, header, netlist, workdir), final, other)


def simulate_ramp(header, netlist, workdir, band=RAMP_BAND, vtune=RAMP_VTUNE):
    """Supply-ramp run: vdd of the vco and of the bias block 0 -> corner vdd over T_RAMP, the block's en
    on its supply, fast high until T_RAMP_FAST, run to T_RAMP_END; returns ramp_figures() of it."""
    deck, data, _, log, devices, pairs = write_deck(band, vtune, header, netlist, workdir, "ramp")
    _run(deck, log, (data,), RAMP_TIMEOUT_S)
    return ramp_figures(log.read_text(), data, devices, pairs, band, vtune)


def ramp_figures(log_text, data, devices, pairs, band, vtune):
    """stress_v (ngspice's vecmax over the whole run) with stress_dev, amp_v (amplitude a side over the
    written tail, which must span RAMP_WINDOW up to T_RAMP_END), f_end_hz, ib_end_a. A missing or
    garbled stress line, a short or misplaced tail or no oscillation raises MeasureError."""
    stress, dev, pair = device_stress(devices, read_stress_log(log_text, pairs))
    t, vp, vn, _, _, iib = read_data(data)
    step = 2 * RAMP_TMAX
    if abs(t[-1] - T_RAMP_END) > step or abs(t[0] - (T_RAMP_END - RAMP_WINDOW)) > step:
        raise MeasureError(f"ramp: the written tail spans {t[0]:.6g} .. {t[-1]:.6g} s, not the last "
                           f"{RAMP_WINDOW * 1e9:g} ns before {T_RAMP_END:g} s")
    return {"stress_v": stress, "stress_dev": f"{dev} {pair}", "amp_v": tank_amplitude(t, vp, vn),
            "f_end_hz": frequency(t, vp - vn, level=0.0, skip=0.0), "ib_end_a": mean_over_time(t, iib),
            "band": band, "vtune": vtune}


def simulate_dividers(header, netlist, workdir, ic, band=DIV_BAND, vtune=DIV_VTUNE):
    """The dividers on the tank: band and vtune settled from `ic` (that point's settle run), presc and qdiv
    in place of their input capacitors; returns dividers_figures() of it."""
    deck, data, nodes, log, devices, pairs = write_deck(band, vtune, header, netlist, workdir, "dividers", ic)
    _run(deck, log, (data, nodes), TIMEOUT_S)
    t, vp, vn, _, _, _ = read_data(data)
    _, volts = read_nodes(nodes, stress_nets(devices))
    text = pathlib.Path(netlist).read_text()
    return dividers_figures(devices, tank_devices(text, devices), pair_max_of(volts, pairs), t, vp, vn, band, vtune)


def dividers_figures(devices, on_tank, pair_max, t, vp, vn, band, vtune):
    """stress_div_v: worst of the dividers' devices whose gate is on the tank (on_tank); stress_div_all_v:
    worst of every thin-oxide device of both dividers (those whose path starts xpresc. or xqdiv.);
    stress_vco_v: the oscillator's own devices in this run; each with its device; amp_v and freq_hz of
    the tank in the window."""
    div = [d for d in devices if d[0].startswith(("xpresc.", "xqdiv."))]
    vco_devs = [d for d in devices if d[0].startswith("xdut.")]
    if not div or not vco_devs:
        raise MeasureError("dividers: no divider or no oscillator device")
    out = {"band": band, "vtune": vtune, "amp_v": tank_amplitude(t, vp, vn),
           "freq_hz": frequency(t, vp - vn, level=0.0, skip=0.0)}
    for key, devs in (("stress_div", on_tank), ("stress_div_all", div), ("stress_vco", vco_devs)):
        v, dev, pair = device_stress(devs, pair_max)
        out[f"{key}_v"], out[f"{key}_dev"] = v, f"{dev} {pair}"
    return out


def point_freqs(points):
    """{(band, vtune): frequency} of a list of points; a point given twice or a frequency that is not
    finite and positive raises MeasureError."""
    f = {}
    for p in points:
        key = (int(p["band"]), round(float(p["vtune"]), 6))
        if key in f:
            raise MeasureError(f"point {key} given twice")
        if not np.isfinite(p["freq_hz"]) or p["freq_hz"] <= 0:
            raise MeasureError(f"point {key}: frequency {p['freq_hz']!r}")
        f[key] = float(p["freq_hz"])
    return f


def summarise(points):
    """Figures of the bench from a list of points (dicts with band, vtune, freq_hz, ...).

    Every band 0..31 must have vtune 0.4, 0.85 and 1.3 V (KVCO_VTUNES); anything missing raises MeasureError."""
    f = point_freqs(points)
    lo_v, hi_v = (round(v, 6) for v in VTUNES)
    missing = [(b, v) for b in range(NBANDS) for v in (lo_v, hi_v) if (b, v) not in f]
    if missing:
        raise MeasureError(f"missing points: {missing[:6]}{' ...' if len(missing) > 6 else ''}")
    f_lo = np.array([min(f[(b, lo_v)], f[(b, hi_v)]) for b in range(NBANDS)])
    f_hi = np.array([max(f[(b, lo_v)], f[(b, hi_v)]) for b in range(NBANDS)])
    centre = 0.5 * (f_lo + f_hi)
    worst, _ = band_overlap(list(f_lo), list(f_hi))
    gaps = np.diff(centre)
    figures = {"fmin_ghz": float(f_lo.min()) / 1e9, "fmax_ghz": float(f_hi.max()) / 1e9,
               "overlap_pct": float(worst)}
    for b in range(NBANDS):
        kvco = (f[(b, hi_v)] - f[(b, lo_v)]) / (hi_v - lo_v)
        # a band's spacing: mean of its gaps to the neighbours (one gap at the ends)
        near = [gaps[i] for i in (b - 1, b) if 0 <= i < NBANDS - 1]
        spacing = float(np.mean(near))
        figures[f"kvco_mhz_per_v_b{b:02d}"] = kvco / 1e6
        # a plan whose centres do not rise here has no usable spacing: 0 reads as a miss
        figures[f"tune_over_spacing_b{b:02d}"] = (f_hi[b] - f_lo[b]) / spacing if spacing > 0 else 0.0
    figures.update(kvco_figures(f))
    figures["swing_min_v"] = min(float(p["swing_v"]) for p in points)
    figures.update(swing_figures(points))
    figures.update(settle_figures(points))
    figures["idd_max_ma"] = max(float(p["idd_a"]) for p in points) * 1e3
    figures["settle_max_mhz"] = max(float(p["settle_hz"]) for p in points) / 1e6
    figures["vib_min_v"] = min(float(p["vib_v"]) for p in points)
    figures.update(ib_figures(points))
    worst = worst_stress(points)
    figures["stress_v"] = float(worst["stress_v"])
    figures["stress_band"] = float(worst["band"])
    figures["stress_vtune_v"] = float(worst["vtune"])
    return figures


def _finite(p, key):
    """p[key] as a finite float; a missing or garbled value raises MeasureError."""
    v = p.get(key)
    try:
        v = float(v)
    except (TypeError, ValueError):
        raise MeasureError(f"{key} {v!r} at band {p.get('band')} vtune {p.get('vtune')}") from None
    if not np.isfinite(v):
        raise MeasureError(f"{key} {v!r} at band {p.get('band')} vtune {p.get('vtune')}")
    return v


def swing_figures(points):
    """swing_side_min_v (the smallest peak of one tank node about 0 V over the points) and
    swing_side_max_v (the largest), each with the band and vtune of its point (swing_side_min_band,
    swing_side_min_vtune_v, ...). A missing or garbled swing raises MeasureError."""
    if not points:
        raise MeasureError("swing: no points")
    lo = min(points, key=lambda p: _finite(p, "swing_se_v"))
    hi = max(points, key=lambda p: _finite(p, "swing_se_max_v"))
    return {"swing_side_min_v": _finite(lo, "swing_se_v"), "swing_side_min_band": float(lo["band"]),
            "swing_side_min_vtune_v": float(lo["vtune"]), "swing_side_max_v": _finite(hi, "swing_se_max_v"),
            "swing_side_max_band": float(hi["band"]), "swing_side_max_vtune_v": float(hi["vtune"])}


def settle_figures(points):
    """settle_amp_max_mv: the largest change (magnitude, mV) of the amplitude a side between a point's
    settle run's end and its measure window, with settle_amp_band and settle_amp_vtune_v; n_ic_min and
    n_ic_max: the fewest and most inner nets preset. A missing or garbled figure raises MeasureError."""
    if not points:
        raise MeasureError("settle: no points")
    worst = max(points, key=lambda p: abs(_finite(p, "settle_amp_change_v")))
    n_ic = [_finite(p, "n_ic") for p in points]
    return {"settle_amp_max_mv": abs(_finite(worst, "settle_amp_change_v")) * 1e3,
            "settle_amp_band": float(worst["band"]), "settle_amp_vtune_v": float(worst["vtune"]),
            "n_ic_min": min(n_ic), "n_ic_max": max(n_ic)}


def kvco_figures(f):
    """Kvco on each half of the window from {(band, vtune): Hz} with every band at KVCO_VTUNES.

    Per band: kvco_least_mhz_per_v_bNN and kvco_most_mhz_per_v_bNN, the chords over 0.4..0.85 and
    0.85..1.3 V of smaller and larger magnitude, signed. Over the bands: kvco_ratio, the largest
    most / least when every chord of every band is negative, else KVCO_SIGN_BROKEN (a zero or positive
    chord: the loop's sign flips inside the window), with kvco_ratio_band; kvco_max_mhz_per_v, the largest
    signed chord (every chord negative when it is below 0); kvco_abs_min_mhz_per_v, kvco_abs_max_mhz_per_v
    and kvco_spread (their ratio, bands and halves together). A missing point raises MeasureError."""
    vs = [round(v, 6) for v in KVCO_VTUNES]
    missing = [(b, v) for b in range(NBANDS) for v in vs if (b, v) not in f]
    if missing:
        raise MeasureError(f"kvco: missing points: {missing[:6]}{' ...' if len(missing) > 6 else ''}")
    out, worst, worst_band, chords = {}, -1.0, -1, []
    for b in range(NBANDS):
        k = [(f[(b, vs[i + 1])] - f[(b, vs[i])]) / (vs[i + 1] - vs[i]) / 1e6 for i in range(len(vs) - 1)]
        if not all(np.isfinite(k)):
            raise MeasureError(f"kvco: band {b} chords {k!r}")
        least, most = min(k, key=abs), max(k, key=abs)
        out[f"kvco_least_mhz_per_v_b{b:02d}"] = least
        out[f"kvco_most_mhz_per_v_b{b:02d}"] = most
        ratio = abs(most) / abs(least) if max(k) < 0 else KVCO_SIGN_BROKEN
        if ratio > worst:
            worst, worst_band = ratio, b
        chords += k
    mags = [abs(k) for k in chords]
    out["kvco_ratio"] = worst
    out["kvco_ratio_band"] = float(worst_band)
    out["kvco_max_mhz_per_v"] = max(chords)
    out["kvco_min_mhz_per_v"] = min(chords)
    out["kvco_abs_min_mhz_per_v"] = min(mags)
    out["kvco_abs_max_mhz_per_v"] = max(mags)
    out["kvco_spread"] = max(mags) / min(mags) if min(mags) > 0 else KVCO_SIGN_BROKEN
    return out


def ib_figures(points):
    """ib_vco_min_ua and ib_vco_max_ua: the smallest and largest tail reference (uA) that the bias block
    sank over the points; a missing, non-finite or non-positive current raises MeasureError (a bias
    block that never started, or an ammeter the wrong way round)."""
    if not points:
        raise MeasureError("ib: no points")
    vals = []
    for p in points:
        v = p.get("ib_a")
        if v is None or not np.isfinite(float(v)) or float(v) <= 0:
            raise MeasureError(f"ib {v!r} at band {p.get('band')} vtune {p.get('vtune')}")
        vals.append(float(v) * 1e6)
    return {"ib_vco_min_ua": min(vals), "ib_vco_max_ua": max(vals)}


def worst_stress(points):
    """The point with the largest stress_v; a missing, non-finite or non-positive figure raises MeasureError."""
    if not points:
        raise MeasureError("stress: no points")
    for p in points:
        v = p.get("stress_v")
        if v is None or not np.isfinite(float(v)) or float(v) <= 0:
            raise MeasureError(f"stress {v!r} at band {p.get('band')} vtune {p.get('vtune')}")
    return max(points, key=lambda p: float(p["stress_v"]))


MSB_BANDS = (15, 16)   # the step where bit 4 turns on and bits 3..0 turn off


def summarise_msb(points):
    """Figures of the --msb run: msb_overlap_pct of bands 15 and 16, and their frequencies (GHz).

    Both bands at both vtunes must be there, once each; anything else raises MeasureError."""
    f = point_freqs(points)
    lo_v, hi_v = (round(v, 6) for v in VTUNES)
    want = [(b, v) for b in MSB_BANDS for v in (lo_v, hi_v)]
    if sorted(f) != sorted(want):
        raise MeasureError(f"points {sorted(f)}, expected {want}")
    f_lo = [min(f[(b, lo_v)], f[(b, hi_v)]) for b in MSB_BANDS]
    f_hi = [max(f[(b, lo_v)], f[(b, hi_v)]) for b in MSB_BANDS]
    worst, _ = band_overlap(f_lo, f_hi)
    figures = {"msb_overlap_pct": float(worst)}
    for b, lo, hi in zip(MSB_BANDS, f_lo, f_hi):
        figures[f"fmin_ghz_b{b:02d}"] = lo / 1e9
        figures[f"fmax_ghz_b{b:02d}"] = hi / 1e9
    figures.update(swing_figures(points))
    figures.update(ib_figures(points))
    figures["settle_amp_max_mv"] = settle_figures(points)["settle_amp_max_mv"]
    return figures


def run_points(pool, todo, header, netlist, workdir, failures):
    """simulate_point for each (band, vtune) of todo, in the pool; returns the points that ran and
    appends a line to failures for each one that failed."""
    points = []
    futures = {pool.submit(simulate_point, b, v, header, netlist, workdir): (b, v) for b, v in todo}
    for fut in concurrent.futures.as_completed(futures):
        try:
            points.append(fut.result())
        except (RuntimeError, MeasureError, OSError) as exc:
            failures.append(f"band {futures[fut][0]} vtune {futures[fut][1]}: {exc}")
    return points


def main_msb(header, netlist, workdir, jobs):
    """The --msb run: bands 15 and 16 at both vtunes."""
    todo = [(b, v) for b in MSB_BANDS for v in VTUNES]
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        points = run_points(pool, todo, header, netlist, workdir, failures)
    for msg in sorted(failures):
        print(f"vco: FAILED {msg}", file=sys.stderr)
    if failures:
        return 1
    try:
        figures = summarise_msb(points)
    except MeasureError as exc:
        print(f"vco: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def write_csv(points, path):
    """vco_bands.csv: band, vtune, freq_hz, swing_v (read by tools/plot_tuning.py)."""
    rows = sorted(points, key=lambda p: (p["band"], p["vtune"]))
    with open(path, "w") as fh:
        fh.write("band,vtune,freq_hz,swing_v\n")
        for p in rows:
            fh.write(f"{p['band']},{p['vtune']:.3f},{p['freq_hz']:.6e},{p['swing_v']:.4f}\n")


def worst_of_runs(points, up, ramp, div):
    """The largest stress over every run: the points' (measure windows), the power-up run's, the ramp
    run's and the dividers run's (the oscillator's devices and the dividers' devices on the tank; the
    dividers' other devices are not counted). Returns (volts, band, vtune, device, run)."""
    p = worst_stress(points)
    cands = [(float(p["stress_v"]), float(p["band"]), float(p["vtune"]), p["stress_dev"], "points")]
    cands.append((up["stress_v"], float(up["band"]), float(up["vtune"]), up["stress_dev"], "power-up run"))
    cands.append((ramp["stress_v"], float(ramp["band"]), float(ramp["vtune"]), ramp["stress_dev"], "ramp run"))
    cands.append((div["stress_div_v"], float(div["band"]), float(div["vtune"]), div["stress_div_dev"], "dividers run"))
    cands.append((div["stress_vco_v"], float(div["band"]), float(div["vtune"]), div["stress_vco_dev"], "dividers run"))
    for c in cands:
        if not np.isfinite(c[0]) or c[0] <= 0:
            raise MeasureError(f"stress {c[0]!r} in the {c[4]}")
    return max(cands, key=lambda c: c[0])


def ramp_at_worst(points, band=RAMP_BAND, vtune=RAMP_VTUNE):
    """(1.0 when the points' own worst stress is at the ramp's band and vtune, else 0.0; that point)."""
    p = worst_stress(points)
    same = int(p["band"]) == band and round(float(p["vtune"]), 6) == round(vtune, 6)
    return (1.0 if same else 0.0), p


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        print(f"vco: environment incomplete ({exc})", file=sys.stderr)
        return 2
    jobs = int(os.environ.get("VCO_JOBS", "2"))
    if sys.argv[1:] == ["--msb"]:
        return main_msb(header, netlist, workdir, jobs)
    if sys.argv[1:]:
        print(f"vco: unknown arguments {sys.argv[1:]} (only --msb)", file=sys.stderr)
        return 2
    # the dividers run is preset from its point's settle run, so that point goes first
    todo = [(DIV_BAND, DIV_VTUNE)] + [(b, v) for b in range(NBANDS) for v in KVCO_VTUNES if (b, v) != (DIV_BAND, DIV_VTUNE)]
    failures, points, runs = [], [], {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        # the ramp run first: it is the longest
        jobs_ = {"ramp run": pool.submit(simulate_ramp, header, netlist, workdir / "ramp"),
                 "power-up run": pool.submit(run_powerup, UP_BAND, UP_VTUNE, header, netlist, workdir / "powerup")}
        futures = {pool.submit(simulate_point, b, v, header, netlist, workdir): (b, v) for b, v in todo}
        for fut in concurrent.futures.as_completed(futures):
            try:
                p = fut.result()
            except (RuntimeError, MeasureError, OSError) as exc:
                failures.append(f"band {futures[fut][0]} vtune {futures[fut][1]}: {exc}")
                continue
            points.append(p)
            if (p["band"], p["vtune"]) == (DIV_BAND, DIV_VTUNE):
                jobs_["dividers run"] = pool.submit(simulate_dividers, header, netlist, workdir / "dividers", p["ic"])
        for name, fut in jobs_.items():
            try:
                runs[name] = fut.result()
            except (RuntimeError, MeasureError, OSError) as exc:
                failures.append(f"{name}: {exc}")
    if "dividers run" not in jobs_:
        failures.append(f"dividers run: not run (band {DIV_BAND} vtune {DIV_VTUNE} V failed)")
    for msg in sorted(failures):
        print(f"vco: FAILED {msg}", file=sys.stderr)
    if failures:
        return 1
    write_csv(points, workdir / "vco_bands.csv")
    try:
        figures = summarise(points)
        by = {(p["band"], p["vtune"]): p for p in points}
        up = powerup_figures(UP_BAND, UP_VTUNE, runs["power-up run"], by[(UP_BAND, UP_VTUNE)],
                             by[(powerup_neighbour(UP_BAND), UP_VTUNE)])
        ramp, div = runs["ramp run"], runs["dividers run"]
        stress, s_band, s_vtune, stress_dev, stress_run = worst_of_runs(points, up, ramp, div)
        at_worst, p_worst = ramp_at_worst(points)
    except MeasureError as exc:
        print(f"vco: {exc}", file=sys.stderr)
        return 1
    figures["power_max_mw"] = figures["idd_max_ma"] * vdd
    figures["powerup_us"] = up["t_up_s"] * 1e6
    figures["powerup_stress_v"] = up["stress_v"]
    figures["powerup_spacing_mhz"] = up["spacing_hz"] / 1e6
    figures["powerup_ib_vco_ua"] = up["ib_end_a"] * 1e6
    figures["ramp_stress_v"] = ramp["stress_v"]
    figures["ramp_amp_v"] = ramp["amp_v"]
    figures["ramp_band"], figures["ramp_vtune_v"] = float(RAMP_BAND), RAMP_VTUNE
    figures["ramp_at_worst"] = at_worst
    figures["ramp_ib_vco_ua"] = ramp["ib_end_a"] * 1e6
    figures["stress_div_v"] = div["stress_div_v"]
    figures["stress_div_all_v"] = div["stress_div_all_v"]
    figures["div_vco_stress_v"] = div["stress_vco_v"]
    figures["div_amp_v"] = div["amp_v"]
    figures["points_stress_v"] = figures["stress_v"]
    figures["stress_v"], figures["stress_band"], figures["stress_vtune_v"] = stress, s_band, s_vtune
    print(f"# stress_v: worst device {stress_dev} ({stress_run}); counted: the points, the power-up run, the ramp "
          f"run and the dividers run (the oscillator's devices and the dividers' devices whose gate is on the tank)")
    print(f"# stress_div_all_v (every thin-oxide device of presc and qdiv, not counted): worst device "
          f"{div['stress_div_all_dev']}; stress_div_v: {div['stress_div_dev']}")
    if not at_worst:
        print(f"# ramp_at_worst 0: the points' worst stress is at band {p_worst['band']} vtune {p_worst['vtune']:g} V "
              f"({float(p_worst['stress_v']):.4f} V, {p_worst['stress_dev']}), not the ramp's band {RAMP_BAND} "
              f"vtune {RAMP_VTUNE:g} V")
    print(f"# ramp: vdd 0 -> {vdd:g} V over {T_RAMP * 1e6:g} us, fast high until {T_RAMP_FAST * 1e6:g} us, run to "
          f"{T_RAMP_END * 1e6:g} us; band {RAMP_BAND}, vtune {RAMP_VTUNE:g} V; {ramp['f_end_hz'] / 1e9:.6f} GHz at the "
          f"end; worst device {ramp['stress_dev']}")
    print(f"# dividers run: band {DIV_BAND}, vtune {DIV_VTUNE:g} V, presc and qdiv on the tank, "
          f"{div['freq_hz'] / 1e9:.6f} GHz, amplitude a side {div['amp_v']:.4f} V")
    print(f"# settled points: {int(figures['n_ic_min'])} .. {int(figures['n_ic_max'])} quiet inner nets preset; the "
          f"amplitude a side moved at most {figures['settle_amp_max_mv']:.2f} mV from the settle run's end to the "
          f"measure window (band {int(figures['settle_amp_band'])}, vtune {figures['settle_amp_vtune_v']:g} V)")
    print(f"# tail reference from the bias block (ip/bias.sp ib_vco): {figures['ib_vco_min_ua']:.2f} .. "
          f"{figures['ib_vco_max_ua']:.2f} uA over the points, {figures['powerup_ib_vco_ua']:.2f} uA at the power-up "
          f"run's end; the tail is 65.4 x what the diode keeps of it after the amplitude loop "
          f"steers part away (at most {figures['ib_vco_max_ua'] * 65.4e-3:.2f} mA with nothing steered; not measured)")
    print(f"# kvco: chords over vtune {KVCO_VTUNES[0]:g}..{KVCO_MID:g} and {KVCO_MID:g}..{KVCO_VTUNES[-1]:g} V, "
          f"{figures['kvco_min_mhz_per_v']:.2f} .. {figures['kvco_max_mhz_per_v']:.2f} MHz/V over the bands "
          f"(magnitude {figures['kvco_abs_min_mhz_per_v']:.2f} .. {figures['kvco_abs_max_mhz_per_v']:.2f}); "
          f"worst ratio {figures['kvco_ratio']:.3f} in band {int(figures['kvco_ratio_band'])}"
          + (" (a chord is not negative: the loop's sign is lost)" if figures['kvco_ratio'] >= KVCO_SIGN_BROKEN else ""))
    print(f"# swing a side over the bands run: {figures['swing_side_min_v']:.3f} V (band "
          f"{int(figures['swing_side_min_band'])}, vtune {figures['swing_side_min_vtune_v']:g} V) .. "
          f"{figures['swing_side_max_v']:.3f} V (band {int(figures['swing_side_max_band'])}, vtune "
          f"{figures['swing_side_max_vtune_v']:g} V)")
    print(f"# powerup: band {UP_BAND}, vtune {UP_VTUNE} V, fast high until {T_FAST * 1e6:g} us, "
          f"steps of at most {UP_TMAX * 1e12:g} ps; settled {up['freq_hz'] / 1e9:.6f} GHz (measure run), "
          f"last reading {up['f_end_hz'] / 1e9:.6f} GHz, end amplitude {up['amp_end_v']:.4f} V a side")
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"vco: figure {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
