#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# sweep_table.py : tables of the mismatch and crossing sweeps
# ---------------------------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class SweepError(Exception):
    pass


def figures(folder, names):
    """The named figures of one run folder, from its post.log and run.log ("name = number")."""
    found = {}
    for log in ("post.log", "run.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match and match.group(1) in names:
                    found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError(f"{folder}: no figure {', '.join(missing)}")
    return found


def samples(bench_folder, corner):
    """Sample folders CORNER_sample_N of a bench, in the order of N."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    try:
        names = os.listdir(bench_folder)
    except OSError as error:
        raise SweepError(f"cannot list {bench_folder}: {error.strerror}") from None
    numbered = sorted((int(m.group(1)), name) for name in names if (m := pattern.match(name)))
    if not numbered:
        raise SweepError(f"{bench_folder} holds no sample of {corner}")
    return [(n, os.path.join(bench_folder, name)) for n, name in numbered]


def mismatch(out, corners, least=100):
    lines = []
    for corner in corners:
        rows = []
        for number, folder in samples(os.path.join(out, "spec", "mismatch"), corner):
            got = figures(folder, ["q_lag_tank_deg", "q_lag_deg"])
            rows.append((number, got["q_lag_tank_deg"], got["q_lag_deg"]))
        if len(rows) < least:
            raise SweepError(f"{corner}: {len(rows)} samples, fewer than {least}")
        table = np.array([row[1:] for row in rows])
        tank, output = table[:, 0], table[:, 1]
        buffers = output - tank
        worst = float(np.max(np.abs(output - 90.0)))
        lines += [f"### {corner}, {len(rows)} seeds", "",
                  "| | tank lag | output lag | buffers' share |", "|---|---|---|---|",
                  f"| mean (deg) | {tank.mean():.2f} | {output.mean():.2f} | {buffers.mean():+.2f} |",
                  f"| sigma (deg) | {tank.std(ddof=1):.2f} | {output.std(ddof=1):.2f} | {buffers.std(ddof=1):.2f} |",
                  f"| lowest (deg) | {tank.min():.2f} | {output.min():.2f} | {buffers.min():+.2f} |",
                  f"| highest (deg) | {tank.max():.2f} | {output.max():.2f} | {buffers.max():+.2f} |",
                  "", f"Worst output error {worst:.2f} deg, {abs(3.0 - worst):.2f} deg "
                  f"{'inside' if worst <= 3.0 else 'outside'} the 3 deg limit; "
                  f"{int(np.sum(np.abs(output - 90.0) > 3.0))} of {len(rows)} seeds outside 87 to 93 deg, "
                  f"{int(np.sum(np.abs(output - 90.0) > 2.0))} outside 88 to 92 deg.", "",
                  "| seed | tank lag (deg) | output lag (deg) |", "|---|---|---|"]
        lines += [f"| {n} | {a:.2f} | {b:.2f} |" for n, a, b in rows]
        lines.append("")
    return "\n".join(lines)


def crossings(out, benches, corners):
    lines = ["| bench | figure | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for bench, names in benches.items():
        values = {corner: figures(os.path.join(out, "spec", bench, corner), names) for corner in corners}
        for name in names:
            cells = " | ".join(f"{values[corner][name]:.4g}" for corner in corners)
            lines.append(f"| {bench} | {name} | {cells} |")
    return "\n".join(lines)


CROSSING_BENCHES = {
    "band": ["cover_margin_mhz", "best_code", "spare_margin_mhz", "spare_code"],
    "buf_loop": ["pm_deg", "ugf_mhz"],
    "idle": ["i_off_ua"],
}
CROSSING_CORNERS = ["ss_hot", "ff_cold", "tt_pbcs", "tt_pwcs"]


def main(argv):
    if len(argv) != 3 or argv[1] not in ("mismatch", "crossings"):
        print(f"usage: {argv[0]} mismatch|crossings OUT", file=sys.stderr)
        return 2
    try:
        if argv[1] == "mismatch":
            print(mismatch(argv[2], ["typ", "slow"]))
        else:
            print(crossings(argv[2], CROSSING_BENCHES, CROSSING_CORNERS))
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
