#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# merge_fingers.py : extracted core with its fingers grouped as drawn instances
# ---------------------------------------------------------------------------------------------------
# Magic extracts every gate finger as a transistor of its own. The core's extracted netlist then
# simulates two to four times more MOS than the schematic (the head mirror alone has 150 fingers), so
# the parallel fingers of each device are put back into the schematic's instances: fingers on the same
# nets (drain and source either way round), model and length are shared out over as many instances as
# the schematic has there, each with the sum of its fingers' width and junctions and ng = its finger
# count. Each instance keeps one mismatch draw, as in the schematic. rfmode=1 goes where the schematic
# has it. Capacitors between the same two nets are summed. Nothing else is changed.
# With --per-finger every drawn finger stays an instance of its own (one mismatch draw a finger, as
# drawn; about three times the run time): the check on the grouped netlist's spread (RC-2).
import re
import sys
from collections import defaultdict

# The kit's MOS subcircuits recompute as, ad, ps and pd from w and ng when as is 0: a finger whose
# shared diffusion Magic gave to its neighbour (as=0) would get a whole default junction on both
# sides. In a finger-by-finger netlist a side with no area is written as this negligible area
# instead, which the kit takes as given; the grouped netlist keeps the extraction's sums as they are.
NO_AREA = 1e-18
MOS_MODELS = {"sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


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


def split_instance(line):
    """(name, nodes, model, params) of an X line whose parameters are name=value."""
    words = line.split()
    params = {}
    while words and "=" in words[-1]:
        key, _, text = words.pop().partition("=")
        params[key.lower()] = text
    if len(words) < 3:
        raise NetlistError(f"instance with no model: {line}")
    return words[0], words[1:-1], words[-1], params


def subcircuits(text):
    cells, current = {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            parts = line.split()
            current = parts[1]
            cells[current] = {"ports": [p for p in parts[2:] if "=" not in p], "body": []}
        elif word == ".ends":
            current = None
        elif current is not None:
            cells[current]["body"].append(line)
    return cells


def flat_devices(cells, top):
    """Schematic MOS of `top` flattened with Magic's names: a port of the top keeps its name, every
    other net is its instance path and name joined by '_' in lower case (XBI/A2 is xbi_a2)."""
    devices = []

    def walk(cell, mapping, prefix):
        for line in cells[cell]["body"]:
            if not line[0] in "xX":
                continue
            name, nodes, model, params = split_instance(line)
            nets = [mapping.get(node, (prefix + node).lower()) for node in nodes]
            if model in cells:
                child = cells[model]
                if len(child["ports"]) != len(nets):
                    raise NetlistError(f"{name}: {len(nets)} nodes for {model}'s {len(child['ports'])} ports")
                walk(model, dict(zip(child["ports"], nets)), prefix + name + "_")
            elif model in MOS_MODELS:
                devices.append((nets, model, params))

    if top not in cells:
        raise NetlistError(f"no subcircuit {top} in the schematic")
    walk(top, {port: port for port in cells[top]["ports"]}, "")
    return devices


def key(nets, model, params):
    drain, gate, source, bulk = nets
    return (model, round(value(params["l"]) * 1e9), gate, bulk, frozenset((drain, source)))


def schematic_groups(devices):
    groups = defaultdict(lambda: {"instances": 0, "rfmode": set()})
    for nets, model, params in devices:
        group = groups[key(nets, model, params)]
        group["instances"] += 1
        group["rfmode"].add(params.get("rfmode", "0"))
    return groups


def merge(extracted_text, schematic_text, top, per_finger=False):
    cells = subcircuits(schematic_text)
    groups = schematic_groups(flat_devices(cells, top))
    lines = extracted_text.splitlines()
    head, body, tail = [], [], []
    state = "head"
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if state == "head":
            head.append(line)
            if word == ".subckt":
                state = "body"
        elif state == "body" and word == ".ends":
            tail.append(line)
            state = "tail"
        elif state == "body":
            body.append(line)
        else:
            tail.append(line)
    if state != "tail":
        raise NetlistError("the extracted netlist has no complete .subckt")

    fingers = defaultdict(list)
    capacitors = defaultdict(float)
    kept = []
    for line in logical_lines("\n".join(body)):
        first = line[0].lower()
        if first == "x":
            name, nodes, model, params = split_instance(line)
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise NetlistError(f"{name}: a MOS with {len(nodes)} nodes")
                fingers[key(nodes, model, params)].append((nodes, params))
                continue
        elif first == "c":
            words = line.split()
            if len(words) != 4:
                raise NetlistError(f"capacitor not read: {line}")
            capacitors[tuple(sorted(words[1:3]))] += value(words[3])
            continue
        kept.append(line)

    out = []
    for (model, l_nm, gate, bulk, ends), members in sorted(fingers.items(), key=lambda item: (*item[0][:4], sorted(item[0][4]))):
        group = groups.get((model, l_nm, gate, bulk, ends))
        if group is None:
            raise NetlistError(f"{len(members)} {model} fingers on {gate}, {bulk}, {sorted(ends)} have no schematic device")
        if len(group["rfmode"]) != 1:
            raise NetlistError(f"{model} on {gate}: the schematic's instances differ in rfmode")
        count = len(members) if per_finger else min(group["instances"], len(members))
        for index in range(count):
            share = members[index::count]
            drain, _, source, _ = share[0][0]
            sums = dict.fromkeys(("w", "ad", "as", "pd", "ps"), 0.0)
            for nodes, params in share:
                # junctions follow the net: a finger drawn the other way round swaps its sides
                flip = nodes[0] != drain
                for name, other in (("w", "w"), ("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")):
                    sums[name] += value(params.get(other if flip else name, "0"))
            for name in ("ad", "as"):
                if per_finger and sums[name] <= 0:
                    sums[name] = NO_AREA
            rf = next(iter(group["rfmode"]))
            out.append(f"XM{len(out)} {drain} {gate} {source} {bulk} {model} w={sums['w']:.6g} "
                       f"l={l_nm * 1e-9:.6g} ng={len(share)} ad={sums['ad']:.6g} as={sums['as']:.6g} "
                       f"pd={sums['pd']:.6g} ps={sums['ps']:.6g} pre_layout=0"
                       + (f" rfmode={rf}" if rf != "0" else ""))
    caps = [f"CM{i} {a} {b} {c:.6g}" for i, ((a, b), c) in enumerate(sorted(capacitors.items()))]
    return "\n".join(head + kept + out + caps + tail) + "\n"


def main(argv):
    per_finger = argv[1:2] == ["--per-finger"]
    if per_finger:
        argv = argv[:1] + argv[2:]
    if len(argv) != 4:
        print(f"usage: {argv[0]} [--per-finger] EXTRACTED SCHEMATIC TOP", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            extracted = handle.read()
        with open(argv[2]) as handle:
            schematic = handle.read()
        sys.stdout.write(merge(extracted, schematic, argv[3], per_finger))
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
