#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# mm_groups.py : quadrature spread with mismatch on one group
# ---------------------------------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import sweep_table  # noqa: E402

GROUPS = ("mim", "head", "pairs", "var_thin", "var_thick", "bank", "buffers", "logic")
MOS = {"sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos"}
RESISTORS = {"rhigh", "rppd", "rsil"}
DRAWN = MOS | RESISTORS | {"cap_cmim"}
OUTPUTS = {"oip", "oin", "oqp", "oqn"}
MM_OK = re.compile(r"\bmm_ok\s*=\s*\S+", re.IGNORECASE)


class GroupError(Exception):
    pass


# ---------------------------------------------------------------- netlist ----------------------

def logical_lines(text):
    """Lines of a netlist with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _subckt_of(line, current):
    words = line.split()
    if not words:
        return current
    head = words[0].lower()
    if head == ".subckt":
        if len(words) < 2:
            raise GroupError(f"a .subckt line with no name: {line!r}")
        if current is not None:
            raise GroupError(f".subckt {words[1]} opens inside {current}")
        return words[1].lower()
    if head == ".ends":
        if current is None:
            raise GroupError(".ends with no open .subckt")
        return None
    return current


def device(line):
    """(name, nodes, model) of a kit instance line with mismatch, else None."""
    words = line.split()
    if not words or not words[0][0] in "xX":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not plain or plain[-1].lower() not in DRAWN:
        return None
    return words[0], [node.lower() for node in plain[:-1]], plain[-1].lower()


def group_of(subckt, nodes, model):
    """The group of one kit instance from its subcircuit, nets and model."""
    if subckt in ("buffer", "detector"):
        return "buffers"
    if subckt is not None and subckt.startswith("sg13g2_"):
        return "logic"
    if subckt == "headsrc":
        return "head"
    if subckt == "xcore":
        return {"cap_cmim": "mim"}.get(model, "pairs" if model in MOS else "bank")
    if subckt == "varactor":
        if model == "cap_cmim":
            return "mim"
        return "var_thick" if model.startswith("sg13_hv") else "var_thin"
    if subckt == "capbank":
        return "mim" if model == "cap_cmim" else "bank"
    # the extracted core is flat: its groups come from the nets
    if subckt == "qvco_core":
        head = any(node.startswith("xhs_") for node in nodes)
        if model == "cap_cmim":
            return "head" if head else "mim"
        if model in RESISTORS:
            return "head" if head else "bank"
        if len(nodes) != 4:
            raise GroupError(f"a MOS with {len(nodes)} nodes")
        drain, _, source, bulk = nodes
        if model.startswith("sg13_hv"):
            return "var_thick"
        if drain == source == bulk == "vtune":
            return "var_thin"
        if bulk.startswith(("xci_w", "xcq_w")):
            return "pairs"
        if any(node.startswith(("xbi_", "xbq_")) for node in nodes):
            return "bank"
        if head or any(node in ("head_i", "head_q", "iref") for node in nodes):
            return "head"
        raise GroupError(f"a {model} on {' '.join(nodes)} in qvco_core fits no group")
    # bench's own devices: the mixer loads go with the buffers, the reference sink with the head
    if subckt is None:
        if model in MOS and OUTPUTS & set(nodes):
            return "buffers"
        if model in MOS and {"nref", "iref"} & set(nodes):
            return "head"
        raise GroupError(f"a {model} on {' '.join(nodes)} at the top level fits no group")
    raise GroupError(f"a {model} in subcircuit {subckt}, which no group covers")


def classify(text):
    """[(instance, subcircuit, group)] of every kit instance with mismatch in a netlist."""
    found = []
    subckt = None
    for line in logical_lines(text):
        subckt = _subckt_of(line, subckt)
        got = device(line)
        if got:
            name, nodes, model = got
            found.append((name, subckt, group_of(subckt, nodes, model)))
    if subckt is not None:
        raise GroupError(f"subcircuit {subckt} is never closed")
    return found


def keep_group(text, group):
    """The netlist with mm_ok=0 on every kit instance outside group; group instances as they were."""
    if group not in GROUPS:
        raise GroupError(f"unknown group {group!r} (groups: {', '.join(GROUPS)})")
    out = []
    subckt = None
    for line in logical_lines(text):
        subckt = _subckt_of(line, subckt)
        got = device(line)
        if got and group_of(subckt, got[1], got[2]) != group:
            line = MM_OK.sub("mm_ok=0", line) if MM_OK.search(line) else line.rstrip() + " mm_ok=0"
        out.append(line)
    if subckt is not None:
        raise GroupError(f"subcircuit {subckt} is never closed")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- runs -------------------------

def samples(sweep, corner):
    """[(seed, folder)] of the seeded run folders of the mismatch bench at one corner."""
    try:
        return sweep_table.samples(os.path.join(sweep, "spec", "mismatch"), corner)
    except sweep_table.SweepError as error:
        raise GroupError(str(error)) from None


def spiceinit(sweep):
    path = os.path.join(sweep, "spice", ".spiceinit")
    if not os.path.exists(path):
        raise GroupError(f"{path} is missing")
    return path


def prepare(source, target, group, init):
    os.makedirs(target, exist_ok=True)
    for name in ("run.sp", "cells.spice"):
        with open(os.path.join(source, name)) as handle:
            text = handle.read()
        with open(os.path.join(target, name), "w") as handle:
            handle.write(keep_group(text, group))
    shutil.copy(init, os.path.join(target, ".spiceinit"))
    for stale in ("quad.txt", "post.log", "run.log"):
        if os.path.exists(os.path.join(target, stale)):
            os.remove(os.path.join(target, stale))


def simulate(folder):
    """ngspice on one prepared folder, then measure.py quad into post.log; the figures or an error."""
    with open(os.path.join(folder, "run.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if code != 0:
        return f"ngspice exited {code}"
    try:
        figures = measure.quad(folder)
    except measure.MeasureError as error:
        return str(error)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        for name, number in figures.items():
            handle.write(f"{name} = {number:.6g}\n")
    return figures


def run(sweep, out, groups, corner, jobs):
    init = spiceinit(sweep)
    work = []
    for group in groups:
        if group not in GROUPS:
            raise GroupError(f"unknown group {group!r} (groups: {', '.join(GROUPS)})")
        for seed, source in samples(sweep, corner):
            target = os.path.join(out, group, f"{corner}_sample_{seed}")
            prepare(source, target, group, init)
            work.append(target)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(simulate, work))
    failed = [(folder, result) for folder, result in zip(work, results) if isinstance(result, str)]
    for folder, reason in failed:
        print(f"error: {folder}: {reason}", file=sys.stderr)
    return 1 if failed else 0


# ---------------------------------------------------------------- table ------------------------

def lags(folder):
    """(tank lag, output lag) of one run folder, from its post.log."""
    try:
        found = sweep_table.figures(folder, ["q_lag_tank_deg", "q_lag_deg"])
    except sweep_table.SweepError as error:
        raise GroupError(str(error)) from None
    return found["q_lag_tank_deg"], found["q_lag_deg"]


def sigma(values):
    if len(values) < 2:
        raise GroupError("a spread needs two seeds or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def spreads(sweep, out, corner):
    """{group or 'all': (seeds, sigma tank, sigma output, sigma output less tank)} over the sweep's seeds."""
    seeds = [seed for seed, _ in samples(sweep, corner)]
    folders = {"all": {seed: folder for seed, folder in samples(sweep, corner)}}
    for group in GROUPS:
        path = os.path.join(out, group)
        if os.path.isdir(path):
            folders[group] = {seed: os.path.join(path, f"{corner}_sample_{seed}") for seed in seeds}
    if len(folders) == 1:
        raise GroupError(f"{out} holds no group's runs")
    result = {}
    for name, by_seed in folders.items():
        pairs = [lags(by_seed[seed]) for seed in seeds]
        result[name] = (len(seeds), sigma([p[0] for p in pairs]), sigma([p[1] for p in pairs]),
                        sigma([p[1] - p[0] for p in pairs]))
    return result


def table(sweep, out, corner):
    got = spreads(sweep, out, corner)
    groups = [group for group in GROUPS if group in got]
    lines = ["| group | seeds | tank lag sigma (deg) | output lag sigma (deg) | buffers' share sigma (deg) |",
             "|---|---|---|---|---|"]
    for group in groups:
        seeds, tank, output, share = got[group]
        lines.append(f"| {group} | {seeds} | {tank:.2f} | {output:.2f} | {share:.2f} |")
    rss = [math.sqrt(sum(got[group][column] ** 2 for group in groups)) for column in (1, 2, 3)]
    lines.append(f"| root-sum-square of the groups | | {rss[0]:.2f} | {rss[1]:.2f} | {rss[2]:.2f} |")
    seeds, tank, output, share = got["all"]
    lines.append(f"| all on | {seeds} | {tank:.2f} | {output:.2f} | {share:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="mm_groups.py")
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("sweep", help="--out folder of `signoff sim CONFIG mismatch --samples N`")
    parser.add_argument("out", help="one folder a group, one run folder a seed")
    parser.add_argument("groups", nargs="?", help=f"run only: GROUP[,GROUP...] of {', '.join(GROUPS)}")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv[1:])
    try:
        if args.action == "run":
            if not args.groups:
                raise GroupError("run needs GROUP[,GROUP...]")
            return run(args.sweep, args.out, args.groups.split(","), args.corner, args.jobs)
        print(table(args.sweep, args.out, args.corner), end="")
        return 0
    except GroupError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
