#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# sweep_table.py : tables of the mismatch, crossing and tuning sweeps
# ---------------------------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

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


FINGER_SEEDS = 10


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


# tuning
TUNING_CODES = tuple(range(8))
TUNING_MV = (200, 400, 600, 800, 1000)
TUNING_LENGTH = 32e-9
TUNING_WINDOW = 20e-9


def tuning_runs(bench_folder, corner, codes):
    """{code: folder} of the runs CORNER_code_N (signoff writes N as 4.0); each code exactly once."""
    pattern = re.compile(rf"^{re.escape(corner)}_code_(\d+)(?:\.0+)?$")
    try:
        names = os.listdir(bench_folder)
    except OSError as error:
        raise SweepError(f"cannot list {bench_folder}: {error.strerror}") from None
    found = {}
    for name in names:
        match = pattern.match(name)
        if match:
            code = int(match.group(1))
            if code in found:
                raise SweepError(f"{bench_folder}: two runs of code {code}")
            found[code] = os.path.join(bench_folder, name)
    missing = [str(code) for code in codes if code not in found]
    if missing:
        raise SweepError(f"{bench_folder}: no run of code {', '.join(missing)} at {corner}")
    return {code: found[code] for code in codes}


def tuning_point_mhz(path):
    """Frequency of one written tank (tuning_v<mV>.txt) over the last 20 ns of its 32 ns run."""
    try:
        data = measure.read_wrdata(path, ["time", "vi_tank"], min_rows=1000)
        t = data["time"]
        if t[-1] < TUNING_LENGTH * (1 - 1e-3):
            raise SweepError(f"{path} ends at {t[-1] * 1e9:.2f} ns, short of {TUNING_LENGTH * 1e9:.0f} ns")
        return measure.frequency(t, data["vi_tank"], t[-1] - TUNING_WINDOW, t[-1], level=0.0) / 1e6
    except measure.MeasureError as error:
        raise SweepError(str(error)) from None


def tuning_frequencies(out, corner="typ", codes=TUNING_CODES, tunes_mv=TUNING_MV):
    """{(code, mV): MHz} of the tuning sweep in OUT."""
    runs = tuning_runs(os.path.join(out, "spec", "tuning"), corner, codes)
    return {(code, mv): tuning_point_mhz(os.path.join(folder, f"tuning_v{mv}.txt"))
            for code, folder in runs.items() for mv in tunes_mv}


def tuning(out, corner="typ", codes=TUNING_CODES, tunes_mv=TUNING_MV):
    freq = tuning_frequencies(out, corner, codes, tunes_mv)
    volts = [mv / 1000 for mv in tunes_mv]
    heads = " | ".join(f"{v:.1f} V" for v in volts)
    lines = [f"### Frequency (MHz) against Vtune, {corner}", "",
             f"| code | {heads} | span (MHz) | margin (MHz) |",
             "|---|" + "---|" * (len(volts) + 2)]
    margins = {}
    for code in codes:
        row = [freq[(code, mv)] for mv in tunes_mv]
        low, high = min(row), max(row)
        margins[code] = min(measure.BAND_LOW - low, high - measure.BAND_HIGH)
        cells = " | ".join(f"{f:.1f}" for f in row)
        lines.append(f"| {code} | {cells} | {high - low:.1f} | {margins[code]:+.1f} |")
    best = max(margins, key=lambda code: (margins[code], -code))
    covering = [str(code) for code in codes if margins[code] >= 0]
    lines += ["", f"Margin: the smaller of (2400 MHz less the code's lowest) and (its highest less 2483.5 MHz). "
              f"Codes covering 2400 to 2483.5 MHz: {', '.join(covering) if covering else 'none'}; "
              f"best code {best}, {margins[best]:+.1f} MHz.", ""]
    pairs = [f"{a:.1f} to {b:.1f} V" for a, b in zip(volts, volts[1:])]
    lines += [f"### Kvco (MHz/V) between neighbouring points, {corner}", "",
              "Signed slope df/dVtune from the frequencies above.", "",
              "| code | " + " | ".join(pairs) + " |", "|---|" + "---|" * len(pairs)]
    for code in codes:
        slopes = [(freq[(code, b)] - freq[(code, a)]) / ((b - a) / 1000) for a, b in zip(tunes_mv, tunes_mv[1:])]
        lines.append(f"| {code} | " + " | ".join(f"{k:.0f}" for k in slopes) + " |")
    lines.append("")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3 or argv[1] not in ("mismatch", "fingers", "crossings", "tuning"):
        print(f"usage: {argv[0]} mismatch|fingers|crossings|tuning OUT", file=sys.stderr)
        return 2
    try:
        if argv[1] == "mismatch":
            print(mismatch(argv[2], ["typ", "slow"]))
        elif argv[1] == "fingers":
            print(mismatch(argv[2], ["typ"], least=FINGER_SEEDS))
        elif argv[1] == "tuning":
            print(tuning(argv[2]))
        else:
            print(crossings(argv[2], CROSSING_BENCHES, CROSSING_CORNERS))
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
