"""netlist: the SPICE text of the project's netlists read as subcircuits, for the benches that build
decks from them (benches/loop.py, benches/model.py)."""
import re

SUBCKT_RE = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
ENDS_RE = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def join_continuations(text):
    """SPICE lines with their '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def subckts(text):
    """{name: (ports, body lines)} of every .subckt in text (names lower-case)."""
    found, name, ports, body = {}, None, None, None
    for line in join_continuations(text):
        m = SUBCKT_RE.match(line)
        if m and name is None:
            name = m.group(1).lower()
            ports = [w for w in m.group(2).split() if "=" not in w and w.lower() != "params:"]
            body = []
        elif name is not None and ENDS_RE.match(line):
            found[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    return found
