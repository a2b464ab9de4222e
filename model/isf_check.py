#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# isf_check.py : the model's ISF against charge injections
# ---------------------------------------------------------------------------------------------------
import concurrent.futures
import glob
import json
import math
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import bench  # noqa: E402
import qvco  # noqa: E402
from measure import MeasureError, crossings, frequency, read_wrdata  # noqa: E402

PHASES = 16
CHARGE = 10e-15
PULSE_WIDTH = 10e-12
T_BASE = 16e-9
T_STOP = 32e-9
WINDOWS = ((22e-9, 27e-9), (27e-9, 32e-9))


def shift_rad(reference, injected, f0, window):
    """Phase advance (rad) of the injected run over the reference in a window, from the rising
    zero crossings of both tanks."""
    shifts = []
    for column in ("vi_tank", "vq_tank"):
        t_ref = crossings(reference["time"], reference[column], 0.0, "rise")
        t_inj = crossings(injected["time"], injected[column], 0.0, "rise")
        t_ref = t_ref[(t_ref >= window[0]) & (t_ref <= window[1])]
        if len(t_ref) < 3:
            raise MeasureError("fewer than three crossings in the window")
        nearest = t_inj[np.searchsorted(t_inj, t_ref).clip(1, len(t_inj) - 1) - 1]
        after = t_inj[np.searchsorted(t_inj, t_ref).clip(0, len(t_inj) - 1)]
        paired = np.where(np.abs(after - t_ref) < np.abs(nearest - t_ref), after, nearest)
        shifts.append(2 * math.pi * f0 * float(np.mean(t_ref - paired)))
    return float(np.mean(shifts)), shifts


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} FOLDER   (FOLDER/model holds signoff's run of the model bench at typ)",
              file=sys.stderr)
        return 2
    folder = os.path.abspath(argv[1])
    headers = glob.glob(os.path.join(folder, "model", "**", "header.spice"), recursive=True)
    inits = glob.glob(os.path.join(folder, "model", "**", ".spiceinit"), recursive=True)
    if len(headers) != 1 or len(inits) != 1:
        raise bench.BenchError(f"{folder}/model holds {len(headers)} model runs and {len(inits)} .spiceinit, not one")
    run = os.path.dirname(headers[0])
    os.environ["SPICE_USERINIT_DIR"] = os.path.dirname(inits[0])
    with open(os.path.join(run, "model_summary.json")) as handle:
        summary = json.load(handle)
    model = np.loadtxt(os.path.join(run, "model_isf.csv"), delimiter=",", skiprows=1)
    q_max = summary["q_max_c"]
    code, vtune = bench.NOISE_POINT

    work = os.path.join(folder, "inject")
    os.makedirs(work, exist_ok=True)
    fixture = bench.write_fixture(work)
    netlist = os.path.join(run, "cells.spice")
    common = dict(header=headers[0], netlist=netlist, pins=bench.write_pins(work, netlist), fixture=fixture,
                  code=code, vtune=vtune, tstop=f"{T_STOP:g}")
    started = time.time()
    bench.run_deck(work, "reference", bench.fill("inject.sp", current=0, tinj=f"{T_BASE:g}", out="reference.txt",
                                                 **common))
    reference = read_wrdata(os.path.join(work, "reference.txt"), ["time", "vi_tank", "vq_tank"], 1000)
    f0 = frequency(reference["time"], reference["vi_tank"], WINDOWS[1][0], WINDOWS[1][1], level=0.0)
    rises = crossings(reference["time"], reference["vi_tank"], 0.0, "rise")
    t_rise = float(rises[rises >= T_BASE][0])
    current = CHARGE / PULSE_WIDTH
    injections = {k: t_rise + k / PHASES / f0 - 6e-12 for k in range(PHASES)}
    with concurrent.futures.ThreadPoolExecutor(bench.WORKERS) as pool:
        jobs = {k: pool.submit(bench.run_deck, work, f"inject_{k:02d}",
                               bench.fill("inject.sp", current=f"{current:g}", tinj=f"{t:.6g}",
                                          out=f"inject_{k:02d}.txt", **common)) for k, t in injections.items()}
        for job in jobs.values():
            job.result()

    rows = []
    for k in range(PHASES):
        injected = read_wrdata(os.path.join(work, f"inject_{k:02d}.txt"), ["time", "vi_tank", "vq_tank"], 1000)
        early, _ = shift_rad(reference, injected, f0, WINDOWS[0])
        late, (tank_i, tank_q) = shift_rad(reference, injected, f0, WINDOWS[1])
        phase = 2 * math.pi * k / PHASES
        # Core I alone takes the charge; the locked pair shares the shift, so the common phase moves
        # by half of what a lone core would.
        measured = 2 * late * q_max / CHARGE
        predicted = float(np.interp(phase, model[:, 0], model[:, 2], period=2 * math.pi))
        rows.append((k, phase, measured, predicted, 2 * early * q_max / CHARGE, tank_i, tank_q))

    with open(os.path.join(folder, "isf_check.csv"), "w") as handle:
        handle.write("index,phase_rad,gamma_measured,gamma_model,gamma_measured_early,shift_i_rad,shift_q_rad\n")
        for row in rows:
            handle.write(",".join(f"{v:.6g}" for v in row) + "\n")
    measured = np.array([r[2] for r in rows])
    predicted = np.array([r[3] for r in rows])
    print(f"isf_check: {PHASES} injections of {CHARGE * 1e15:g} fC, typ, code {code}, Vtune {vtune} V, "
          f"{time.time() - started:.0f} s, f0 {f0 / 1e6:.2f} MHz, q_max {q_max * 1e15:.1f} fC")
    print("| phase (deg) | measured | model |")
    print("|---|---|---|")
    for k, phase, meas, pred, *_ in rows:
        print(f"| {math.degrees(phase):.1f} | {meas:+.3f} | {pred:+.3f} |")
    print(f"gamma_rms_measured = {float(np.sqrt(np.mean(measured ** 2))):.4f}")
    print(f"gamma_rms_model = {float(np.sqrt(np.mean(predicted ** 2))):.4f}")
    print(f"largest_difference = {float(np.max(np.abs(measured - predicted))):.4f}")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.plot(np.degrees(model[:, 0]), model[:, 2], label="model, from one steady-state waveform")
    axes.plot(np.degrees([r[1] for r in rows]), measured, "o", label="10 fC injections (transistors)")
    axes.set_xlabel("phase of tank I (deg, 0 at its rising crossing)")
    axes.set_ylabel("ISF")
    axes.set_xlim(0, 360)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(bench.ROOT, "doc", "model_isf.png"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (bench.BenchError, qvco.ModelError, MeasureError, OSError, KeyError, ValueError) as error:
        bench.stop_runs()
        print(f"isf check failed: {error}", file=sys.stderr)
        sys.exit(1)
