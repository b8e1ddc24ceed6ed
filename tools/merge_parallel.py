#!/usr/bin/env python3
"""Merge the parallel transistors of an extracted netlist into one instance with m = their count.

Magic extracts every finger of a device drawn as m fingers as an instance of its own, so the drawn
divider's 153 schematic instances (1,091 fingers) come out as 1,091 instances, and ngspice
evaluates each one: a whole-IP transient ran about 2.5 times slower on that extraction than on the
schematic. Fingers that share gate, bulk, model, w and l and join the same two nets (either way
round: the source and drain of a symmetric MOSFET may swap, with their areas and perimeters) are one
device of m fingers. Their diffusion areas and perimeters are averaged, so m times each is the sum
that Magic extracted. Capacitors, resistors and other devices are copied as they are; so are the
.subckt line, the ports and every comment.

    python3 tools/merge_parallel.py IN.spice OUT.spice

Exits non-zero on a line it cannot read, or when the output would hold a different device count.
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.I)
PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")
SIZE = ("w", "l")
AREA = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def logical_lines(text):
    """Lines with '+' continuations joined."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a MOSFET line, or None for any other line."""
    m = MOS.match(line.strip())
    if not m:
        return None
    name, d, g, s, b, model, rest = m.groups()
    params = OrderedDict()
    for k, v in PARAM.findall(rest):
        params[k.lower()] = v
    leftover = PARAM.sub("", rest).strip()
    if leftover:
        raise MergeError(f"unread words {leftover!r} in: {line.strip()}")
    for k in SIZE:
        if k not in params:
            raise MergeError(f"no {k} in: {line.strip()}")
    if "m" in params and float(params["m"]) != 1:
        raise MergeError(f"already m={params['m']}: {line.strip()}")
    return name, d, g, s, b, model, params


def merge(text):
    """The netlist with parallel MOSFETs merged; returns (text, fingers in, instances out)."""
    groups = OrderedDict()        # key -> [first line's index, name, d, g, s, b, model, list of params]
    out = []
    fingers = 0
    for ln in logical_lines(text):
        dev = parse_mos(ln) if ln[:1] in "Xx" else None
        if dev is None:
            out.append(ln)
            continue
        fingers += 1
        name, d, g, s, b, model, p = dev
        if s < d:                 # one order of the two channel nets, with their areas
            d, s = s, d
            p = OrderedDict(p)
            for a, c in (("ad", "as"), ("pd", "ps")):
                p[a], p[c] = p.get(c), p.get(a)
        key = (model.lower(), d, g, s, b, float(p["w"]), float(p["l"]))
        if key not in groups:
            groups[key] = [len(out), name, d, g, s, b, model, []]
            out.append(None)      # the merged line goes where the first finger was
        groups[key][7].append(p)
    count = 0
    for key, (idx, name, d, g, s, b, model, plist) in groups.items():
        n = len(plist)
        count += n
        fields = [f"w={plist[0]['w']}", f"l={plist[0]['l']}"]
        for a in AREA:
            vals = [q.get(a) for q in plist]
            if all(v is not None for v in vals):
                fields.append(f"{a}={sum(float(v) for v in vals) / n:.9g}")
            elif any(v is not None for v in vals):
                raise MergeError(f"{name}: {a} given on some fingers only")
        fields.append(f"m={n}")
        out[idx] = f"{name} {d} {g} {s} {b} {model} {' '.join(fields)}"
    if count != fingers:
        raise MergeError(f"{fingers} fingers in, {count} out")
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text = open(argv[1]).read()
        merged, fingers, inst = merge(text)
    except (OSError, MergeError) as e:
        print(f"merge_parallel: {e}", file=sys.stderr)
        return 1
    head = (f"* {argv[2]}: written by tools/merge_parallel.py from {argv[1]} "
            f"({fingers} transistor fingers as {inst} instances with m)\n")
    with open(argv[2], "w") as f:
        f.write(head + merged)
    print(f"merge_parallel: {fingers} fingers -> {inst} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
