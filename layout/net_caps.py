#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# net_caps.py : the core's wiring capacitance a net
# ---------------------------------------------------------------------------------------------------
# python3 layout/net_caps.py EXTRACTED.spice [SUBCKT]
# Reads signoff's extracted netlist of the core (finger by finger, Magic's C lines), sums each
# net's capacitance to ground and to every other net (a coupling capacitor counts on both its nets),
# and prints the tank, X and head nets with their I-Q and P-N differences.
import re
import sys
from collections import defaultdict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum])?f?$", re.IGNORECASE)
GROUNDS = {"0", "vss", "gnd"}

# nets, in the extracted netlist's names
TANK = ["IP", "IN", "QP", "QN"]
X_NETS = ["xci_xp", "xci_xn", "xcq_xp", "xcq_xn"]
HEAD = ["head_i", "head_q"]

# differences: label, net a, net b, target (fF, absolute); None: printed for the record
DIFFERENCES = [
    ("I-Q  IP-QP", "IP", "QP", 0.1),
    ("I-Q  IN-QN", "IN", "QN", 0.1),
    ("P-N  IP-IN", "IP", "IN", 0.3),
    ("P-N  QP-QN", "QP", "QN", 0.3),
    ("I-Q  XP", "xci_xp", "xcq_xp", None),
    ("I-Q  XN", "xci_xn", "xcq_xn", None),
    ("P-N  XCI", "xci_xp", "xci_xn", None),
    ("P-N  XCQ", "xcq_xp", "xcq_xn", None),
    ("I-Q  head", "head_i", "head_q", None),
]


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def net_caps(text, subckt="qvco_core"):
    """{net (lower case): {"ground": F, other net: F}} of the subcircuit's C lines."""
    caps = defaultdict(lambda: defaultdict(float))
    inside = False
    found = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
            found = found or inside
            for port in words[2:] if inside else []:
                if port.lower() not in GROUNDS:
                    caps[port.lower()]
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(words) != 4:
            raise NetlistError(f"capacitor not of the form 'Cname a b value': {line}")
        a, b = words[1].lower(), words[2].lower()
        c = value(words[3])
        if c < 0:
            raise NetlistError(f"negative capacitance: {line}")
        if a in GROUNDS and b in GROUNDS:
            continue
        if a == b:
            raise NetlistError(f"capacitor across one net: {line}")
        for own, other in ((a, b), (b, a)):
            if own not in GROUNDS:
                caps[own]["ground" if other in GROUNDS else other] += c
    if not found:
        raise NetlistError(f"no subcircuit {subckt}")
    return caps


def total(caps, net):
    key = net.lower()
    if key not in caps or not caps[key]:
        raise NetlistError(f"no capacitance on net {net}")
    return sum(caps[key].values())


def report(caps):
    """Lines of the table, every figure in fF."""
    rows = ["net        total fF  to ground  largest coupling"]
    for net in TANK + X_NETS + HEAD:
        own = caps.get(net.lower())
        c = total(caps, net)
        pairs = sorted(((v, n) for n, v in own.items() if n != "ground"), reverse=True)
        big = f"{pairs[0][1]} {pairs[0][0] * 1e15:.3f}" if pairs else "-"
        rows.append(f"{net:<10} {c * 1e15:8.3f}  {own.get('ground', 0.0) * 1e15:9.3f}  {big}")
    rows.append("difference       fF  target")
    for label, a, b, target in DIFFERENCES:
        d = (total(caps, a) - total(caps, b)) * 1e15
        state = "record" if target is None else ("met" if abs(d) <= target else "missed")
        aim = "-" if target is None else f"{target:.1f}"
        rows.append(f"{label:<12} {d:+8.3f}  {aim:>6}  {state}")
    return rows


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: net_caps.py EXTRACTED.spice [SUBCKT]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text = f.read()
        rows = report(net_caps(text, argv[2] if len(argv) == 3 else "qvco_core"))
    except (OSError, NetlistError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
