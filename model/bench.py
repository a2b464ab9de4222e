#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# bench.py : the model's command bench, block runs and figures
# ---------------------------------------------------------------------------------------------------
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import qvco  # noqa: E402
from measure import MeasureError, frequency, largest_magnitude, read_wrdata  # noqa: E402

POINTS = [(0, 0.2), (0, 1.0), (4, 0.2), (4, 0.6), (4, 1.0), (7, 0.2), (7, 1.0)]
NOISE_POINT = (4, 0.6)
AMPLITUDES = (0.34, 0.50)
DRIVE_STOP = 6e-9
DRIVE_CYCLES = 4
POINT_STOP = 16e-9     # 8 to 16 ns within 0.034% of 14 to 24 ns at all 14 points (doc/design-notes.md)
POINT_WINDOW = 8e-9
ISF_CYCLES = 8
NOISE_SPAN = (1.2e9, 7.2e9, 49)
OFFSETS = np.logspace(4, 7, 31)
WORKERS = 3

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|timestep too small", re.M)


RUNNING = []
STOPPING = []


class BenchError(Exception):
    pass


def stop_runs():
    """Kill the ngspice runs still going, so that a failed bench ends at once."""
    STOPPING.append(True)
    for process in RUNNING:
        if process.poll() is None:
            process.kill()


# ---------------------------------------------------------------- netlist ---------------------

def core_instances(netlist_path):
    """{instance name (lower): (nets, model, parameters)} of the qvco_core subcircuit."""
    try:
        text = open(netlist_path).read()
    except OSError as error:
        raise BenchError(f"cannot read {netlist_path}: {error.strerror}") from None
    match = re.search(r"(?ims)^\.subckt\s+qvco_core\b.*?$(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"{netlist_path} has no qvco_core")
    found = {}
    for line in match[1].replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nets = [w for w in words[1:] if "=" not in w]
        model = nets.pop()
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        found[words[0].lower()] = ([n.lower() for n in nets], model.lower(), params)
    return found


def pair_devices(instances, well):
    return sorted(name for name, (nets, model, _) in instances.items()
                  if model == "sg13_lv_pmos" and len(nets) == 4 and nets[3] == well)


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def wire_capacitance(path, node="ip"):
    """C outside the blocks on a tank node: the cparasitic cards of the macro's netlist."""
    total = 0.0
    for line in open(path):
        words = line.split()
        if len(words) >= 5 and words[3].lower() == "cparasitic" and words[1].lower() == node:
            total += spice_number(words[4].split("=", 1)[1])
    if not total > 0:
        raise BenchError(f"{path} gives no wire capacitance on {node}")
    return total


def inductor_parameters(path):
    text = open(path).read().lower()
    lh = re.search(r"\blh=(\S+)", text)
    rh = re.search(r"\brh=(\S+)", text)
    coupling = re.search(r"(?m)^k\w*\s+\S+\s+\S+\s+(\S+)", text)
    if not (lh and rh and coupling):
        raise BenchError(f"{path}: no lh, rh or coupling")
    return spice_number(lh[1]), spice_number(rh[1]), float(coupling[1])


def kit_draws():
    """The kit's mismatch sigmas: {kind: (dl, dw, dvt per sqrt(um2))} and the MIM's per sqrt(um2)."""
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    draws = {}
    for kind, name in (("lv", "sg13g2_moslv_mismatch.lib"), ("hv", "sg13g2_moshv_mismatch.lib")):
        text = open(os.path.join(folder, name)).read()
        value = {key: float(v) for key, v in re.findall(rf"(?m)^\.param\s+sg13g2_{kind}_pmos_(\w+)_mm\s*=\s*(\S+)", text)}
        if not {"dl", "dw", "delvto"} <= set(value):
            raise BenchError(f"{name}: no pmos dl, dw or delvto")
        draws[kind] = (value["dl"], value["dw"], value["delvto"])
    text = open(os.path.join(folder, "capacitors_mod_mismatch.lib")).read()
    mim = re.search(r"cap_carea_mm='agauss\(1,\s*([\d.e-]+)", text)
    if not mim:
        raise BenchError("capacitors_mod_mismatch.lib: no cap_cmim area draw")
    return draws, float(mim[1])


# ---------------------------------------------------------------- running ---------------------

def fill(template, **values):
    text = open(os.path.join(HERE, template)).read()
    for key, value in values.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
    return text


def run_deck(folder, name, text):
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    if STOPPING:
        raise BenchError(f"{name} not started: an earlier run failed")
    # stderr apart: a warning on it can land in the middle of a printed number
    errors = os.path.join(folder, name + ".err")
    with open(log, "w") as handle, open(errors, "w") as messages:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, stdout=handle,
                                   stderr=messages)
        RUNNING.append(process)
        returncode = process.wait()
    output = open(log).read()
    bad = ERROR.search(output) or ERROR.search(open(errors).read())
    if returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {returncode}"
        raise BenchError(f"ngspice failed on {name}: {reason} (see {log})")
    return output


def printed(output, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if not found:
        raise BenchError(f"no value of {name} in the log")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is not a number") from None


def read_raw(path):
    """Real vectors of an ASCII ngspice raw file: {name: array}."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split("\t")[2] for i in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ASCII raw file") from None
    if len(values) != points * (count + 1):
        raise BenchError(f"{path}: {len(values)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(values, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise BenchError(f"{path}: garbled number") from None
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not finite")
    return {name: table[:, i] for i, name in enumerate(names)}


def device_totals(vectors, prefix="onoise_"):
    """Per-instance total noise densities: the vectors whose names no other vector's name extends."""
    names = [n for n in vectors if n.startswith(prefix) and n != prefix + "spectrum"]
    totals = {}
    for name in names:
        if any(name != other and (name.startswith(other + "_") or name.startswith(other + " ")) for other in names):
            continue
        totals[name[len(prefix):]] = vectors[name]
    return totals


def write_fixture(folder):
    """The macro's fixture with its own include of the core dropped: the core is the netlist's."""
    fixture = os.path.join(folder, "fixture.spice")
    with open(os.path.join(ROOT, "benches/macro_fixture.spice")) as handle:
        lines = [l for l in handle if not re.match(r"(?i)\.include\s+\S*qvco_core\.spice", l)]
    with open(fixture, "w") as handle:
        handle.write("".join(lines).replace("../spice/", ROOT + "/spice/"))
    return fixture


def write_pins(folder, netlist):
    """The held enables and band code, with the kit's standard cells where the netlist has none."""
    pins = os.path.join(folder, "pins.spice")
    lines = []
    if not re.search(r"(?im)^\.subckt\s+sg13g2_buf_1\b", open(netlist).read()):
        library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                               "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        lines.append(f".include {library}")
    lines.append(f".include {ROOT}/benches/held_pins.spice")
    with open(pins, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return pins


# ---------------------------------------------------------------- figures ---------------------

def drive_admittance(path, fd):
    data = read_wrdata(path, ["time", "v(tip)", "i_total", "i_core", "i_buffer", "i_detector"], min_rows=500)
    t = data["time"]
    t0 = t[-1] - DRIVE_CYCLES / fd
    parts = {name: qvco.admittance(t, data["v(tip)"], data["i_" + name], fd, t0, DRIVE_CYCLES)
             for name in ("total", "core", "buffer", "detector")}
    early = qvco.admittance(t, data["v(tip)"], data["i_total"], fd, t0 - DRIVE_CYCLES / fd, DRIVE_CYCLES)
    return parts, abs(parts["total"].imag - early.imag) / (2 * math.pi * fd)


def main():
    started = time.time()
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder, header, netlist = map(os.path.abspath, (folder, header, netlist))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15

    instances = core_instances(netlist)
    well = "xci_wp"
    pair_i = pair_devices(instances, well)
    pair_i_other = pair_devices(instances, "xci_wn")
    if not pair_i or len(pair_i) != len(pair_i_other):
        raise BenchError("the extracted core's pair on core I was not found")
    wire = wire_capacitance(os.path.join(ROOT, "spice/berthquad.spice"))
    inductor = inductor_parameters(os.path.join(ROOT, "spice/ind_q10.spice"))

    pins = write_pins(folder, netlist)
    blocks = os.path.join(folder, "blocks.spice")
    with open(blocks, "w") as handle:
        handle.write(fill("blocks.spice", pins=pins))
    fixture = write_fixture(folder)

    common = dict(header=header, netlist=netlist, pins=pins, blocks=blocks)
    tag = {point: f"c{point[0]}_v{round(point[1] * 10):02d}" for point in POINTS}
    opprint = "print " + " ".join(f"@n.xqvco.{d}.nsg13_lv_pmos[{p}]" for d in pair_i for p in ("gm", "gmb", "ids"))

    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)

    # operating points, first: they set the drive frequency
    ops = {point: pool.submit(run_deck, folder, "op_" + tag[point],
                              fill("op.sp", code=point[0], vtune=point[1], fd="2.44g", well=well,
                                   opprint=opprint, **common)) for point in POINTS}
    long_runs = {point: pool.submit(run_deck, folder, "point_" + tag[point],
                                    fill("point.sp", code=point[0], vtune=point[1], fixture=fixture,
                                         tstop=f"{POINT_STOP:g}", out=f"point_{tag[point]}.txt", **common))
                 for point in POINTS}
    noise = pool.submit(run_deck, folder, "noise",
                        fill("noise.sp", code=NOISE_POINT[0], vtune=NOISE_POINT[1], fixture=fixture,
                             points=NOISE_SPAN[2], fstart=f"{NOISE_SPAN[0]:g}", fstop=f"{NOISE_SPAN[1]:g}",
                             tank="noise_tank.raw", head="noise_head.raw", **common))
    resistors = pool.submit(run_deck, folder, "resistors", fill("resistors.sp", header=header))

    operating = {}
    for point, job in ops.items():
        out = job.result()
        small = complex(printed(out, "ys_re"), printed(out, "ys_im"))
        gm = sum(printed(out, f"@n.xqvco.{d}.nsg13_lv_pmos[gm]") for d in pair_i)
        gmb = sum(printed(out, f"@n.xqvco.{d}.nsg13_lv_pmos[gmb]") for d in pair_i)
        ids = sum(printed(out, f"@n.xqvco.{d}.nsg13_lv_pmos[ids]") for d in pair_i)
        operating[point] = dict(
            coupling=complex(printed(out, "yq_re"), printed(out, "yq_im")),
            well=complex(printed(out, "kw_re"), printed(out, "kw_im")),
            small=small, gm=gm, gmb=gmb, ids=abs(ids),
            head_v=printed(out, "head_v"), well_v=printed(out, "well_v"))

    half_l, _, mutual = inductor
    drive_hz = {}
    for point, op in operating.items():
        c_small = op["small"].imag / (2 * math.pi * 2.44e9) + wire
        drive_hz[point] = qvco.resonance(half_l * (1 + mutual), c_small)
    drives = {(point, amp): pool.submit(run_deck, folder, f"drive_{tag[point]}_a{round(amp * 100)}",
                                        fill("drive.sp", code=point[0], vtune=point[1], amp=amp,
                                             fd=f"{drive_hz[point]:.6g}", tstop=f"{DRIVE_STOP:g}",
                                             out=f"drive_{tag[point]}_a{round(amp * 100)}.txt", **common))
              for point in POINTS for amp in AMPLITUDES}

    # mismatch kinds at core I's operating point
    draws, mim_draw = kit_draws()
    op4 = operating[NOISE_POINT]
    kinds_spec = {
        "pair": ("lv", "sg13_lv_pmos", "dz", "sh", "bw", instances[pair_i[0]][2]),
        "varactor_lv": ("lv", "sg13_lv_pmos", "tu", "tu", "tu",
                        next(p for n, m, p in instances.values() if m == "sg13_lv_pmos" and n[0] == "vtune")),
        "varactor_hv": ("hv", "sg13_hv_pmos", "tu", "tu", "tu",
                        next(p for n, m, p in instances.values() if m == "sg13_hv_pmos" and n[0] == "vtune")),
    }
    cards, prints = [], []
    for kind, (family, model, drain, source, bulk, params) in kinds_spec.items():
        dl, dw, dvt = draws[family]
        w, l, ng = spice_number(params["w"]), spice_number(params["l"]), params.get("ng", "1")
        sigma_vt = dvt / math.sqrt(w * l * 1e12)
        for case, (wc, lc, vg) in {"n": (w, l, 0), "l": (w, l + dl, 0), "w": (w + dw, l, 0),
                                   "t": (w, l, sigma_vt)}.items():
            cards.append(f"vg_{kind}_{case} g_{kind}_{case} 0 dc {vg:.6g} ac 1")
            cards.append(f"x_{kind}_{case} {drain} g_{kind}_{case} {source} {bulk} {model} w={wc:.6g} l={lc:.6g} "
                         f"ng={ng} m=1 rfmode=1")
            prints.append(f"let c_{kind}_{case} = -imag(i(vg_{kind}_{case})) / (2 * pi * {2.44e9:g})")
            prints.append(f"print c_{kind}_{case}")
    mim = {name: (n, p) for name, (n, m, p) in instances.items() if m == "cap_cmim"}
    mim_sizes = {}
    for name, (nets, params) in mim.items():
        size = (spice_number(params["w"]), spice_number(params["l"]))
        mim_sizes.setdefault(size, []).append(nets)
    for index, size in enumerate(sorted(mim_sizes)):
        cards.append(f"vg_mim{index} g_mim{index} 0 dc 0 ac 1")
        cards.append(f"x_mim{index} g_mim{index} 0 cap_cmim w={size[0]:.6g} l={size[1]:.6g} m=1")
        prints.append(f"let c_mim{index} = -imag(i(vg_mim{index})) / (2 * pi * {2.44e9:g})")
        prints.append(f"print c_mim{index}")
    kinds = pool.submit(run_deck, folder, "kinds",
                        fill("kinds.sp", header=header, vhead=f"{op4['head_v']:.6g}", vwell=f"{op4['well_v']:.6g}",
                             vtune=NOISE_POINT[1], fd="2.44g", instances="\n".join(cards), prints="\n".join(prints)))

    # tank per point from the drives
    tanks, model_hz, amplitude = {}, {}, {}
    drift = 0.0
    for point in POINTS:
        fd = drive_hz[point]
        measured = []
        for amp in AMPLITUDES:
            drives[(point, amp)].result()
            parts, moved = drive_admittance(os.path.join(folder, f"drive_{tag[point]}_a{round(amp * 100)}.txt"), fd)
            measured.append(parts)
            drift = max(drift, moved)
        op = operating[point]
        omega = 2 * math.pi * 2.44e9
        per_well = op["coupling"] / op["well"]
        tank = qvco.Tank(AMPLITUDES, [m["total"].real for m in measured],
                         [m["total"].imag / (2 * math.pi * fd) for m in measured], wire, inductor, op["well"],
                         body=-per_well.real, delta_c=per_well.imag / omega, pair_small=0.0)
        tank.pair_small = tank.passive_g - op["small"].real
        if not tank.pair_small > 0:
            raise BenchError(f"point {tag[point]}: the pair shows no small-signal gain")
        tanks[point] = tank
        model_hz[point], amplitude[point] = qvco.solve_quadrature(tank)

    # transistor points
    transistor_hz, waveforms = {}, {}
    for point in POINTS:
        long_runs[point].result()
        data = read_wrdata(os.path.join(folder, f"point_{tag[point]}.txt"), ["time", "vi_tank", "vq_tank"], 1000)
        t = data["time"]
        transistor_hz[point] = frequency(t, data["vi_tank"], t[-1] - POINT_WINDOW, t[-1], level=0.0)
        waveforms[point] = data
    errors = qvco.frequency_errors_pct({tag[p]: model_hz[p] for p in POINTS},
                                       {tag[p]: transistor_hz[p] for p in POINTS})
    f_err_pct = largest_magnitude(list(errors.values()))

    # ISF from the steady-state waveform of the noise point
    data = waveforms[NOISE_POINT]
    f0 = transistor_hz[NOISE_POINT]
    phase, wave = qvco.one_cycle(data["time"], data["vi_tank"], f0, ISF_CYCLES)
    gamma = qvco.isf(phase, wave)
    swing = 0.5 * (wave.max() - wave.min())
    tank = tanks[NOISE_POINT]
    node_c = tank.node_c(amplitude[NOISE_POINT])
    q_max = node_c * swing / 2
    op = operating[NOISE_POINT]
    overdrive = 2 * op["ids"] / op["gm"]
    alpha1, alpha2, head_share = qvco.pair_modulation(wave, overdrive)

    # noise densities, referred across tank I and into head I
    noise.result()
    resistor_log = resistors.result()
    for kind in ("rhigh", "rppd", "rsil"):
        r = printed(resistor_log, f"r_{kind}")
        density = printed(resistor_log, f"in_{kind}")
        expected = math.sqrt(4 * qvco.BOLTZMANN * temperature / r)
        if not 0.8 < density / expected < 1.25:
            raise BenchError(f"lone {kind} of {r:.0f} ohm: {density:.3g} A/rtHz against 4kT/R {expected:.3g}")
    contributions, table = [], []
    for which, path, at in (("tank", "noise_tank.raw", f0), ("head", "noise_head.raw", 2 * f0)):
        vectors = read_raw(os.path.join(folder, path))
        freq = vectors["frequency"]
        z = np.interp(at, freq, vectors["onoise_spectrum"] / vectors["inoise_spectrum"])
        totals = device_totals(vectors)
        summed = math.sqrt(sum(float(np.interp(at, freq, v)) ** 2 for v in totals.values()))
        total = float(np.interp(at, freq, vectors["onoise_spectrum"]))
        if not abs(summed / total - 1) < 0.02:
            raise BenchError(f"{path}: the devices' noise adds to {summed:.4g}, the total is {total:.4g}")
        for device, density in totals.items():
            s = (float(np.interp(at, freq, density)) / z) ** 2
            path_parts = device.split(".")
            instance = path_parts[3] if device.startswith("n.xdut.xqvco.") else None
            nets = instances[instance][0] if instance in instances else []
            q_side = any(n in ("qp", "qn", "head_q") or n.startswith(("xcq_", "xbq_", "xhs_sq")) for n in nets) or \
                bool(re.search(r"(^|\.)(xlq|xbqp|xbqn)\.", device))
            head = any(n.startswith("xhs_") for n in nets)
            if q_side:
                continue
            if which == "tank":
                if head:
                    continue
                if instance in pair_i:
                    gamma_eff, group = qvco.rms(gamma * alpha1), "pair"
                elif instance in pair_i_other:
                    gamma_eff, group = qvco.rms(gamma * alpha2), "pair"
                else:
                    gamma_eff, group = qvco.rms(gamma), "stationary"
                shared = False
            else:
                if not head:
                    continue
                gamma_eff, group = qvco.rms(gamma * head_share), "head"
                shared = not any(n in ("head_i", "xhs_si") for n in nets)
            # Two locked cores average their own noise into the common phase (half the power);
            # the head mirror's gate and reference move both cores alike.
            weight = 1 if shared else 2
            contributions.append((s / weight, gamma_eff))
            table.append((s * gamma_eff ** 2 / weight, device, group, s))
    pn = qvco.phase_noise_dbc(OFFSETS, contributions, q_max)
    pn_1m = float(qvco.phase_noise_dbc([1e6], contributions, q_max)[0])
    table.sort(reverse=True)

    # quadrature spread against mismatch
    sensitivity = qvco.lock_sensitivity(tank, model_hz[NOISE_POINT], amplitude[NOISE_POINT])
    kinds_log = kinds.result()
    k_well = abs(op["well"])
    shares = {}
    for kind, (family, *_rest) in kinds_spec.items():
        nominal = printed(kinds_log, f"c_{kind}_n")
        step = math.sqrt(sum((printed(kinds_log, f"c_{kind}_{c}") - nominal) ** 2 for c in "lwt"))
        if kind == "pair":
            count = len(pair_devices(instances, "xci_wp")) * 4
        else:
            model = "sg13_lv_pmos" if kind == "varactor_lv" else "sg13_hv_pmos"
            count = sum(1 for n, m, _ in instances.values() if m == model and n[0] == "vtune")
        shares[kind] = (count, abs(sensitivity) * step * 1e15 / 2)
    code = NOISE_POINT[0]
    for index, size in enumerate(sorted(mim_sizes)):
        c = printed(kinds_log, f"c_mim{index}")
        step = c * mim_draw / math.sqrt(size[0] * size[1] * 1e12)
        for nets in mim_sizes[size]:
            tank_nets = [n for n in nets if n in ("ip", "in", "qp", "qn")]
            if not tank_nets:
                continue
            other = [n for n in nets if n not in ("ip", "in", "qp", "qn")][0]
            if other == "vss":
                kind, factor = "mim_fixed", 1.0
            elif other.startswith(("xci_x", "xcq_x")):
                kind, factor = "mim_coupling", (1 - k_well) ** 2
            else:
                bit = int(other[-1])
                if not (code >> bit) & 1:
                    continue
                kind, factor = "mim_bank", 0.25
            count, share = shares.get(kind, (0, 0.0))
            shares[kind] = (count + 1, abs(sensitivity) * step * factor * 1e15 / 2)
    sigma = qvco.quadrature_sigma(shares)

    # records
    with open(os.path.join(folder, "model_pn.csv"), "w") as handle:
        handle.write("offset_hz,l_dbc\n")
        for offset, value in zip(OFFSETS, pn):
            handle.write(f"{offset:.6g},{value:.3f}\n")
    np.savetxt(os.path.join(folder, "model_isf.csv"),
               np.column_stack([phase, wave, gamma, alpha1, alpha2, head_share]), delimiter=",",
               header="phase_rad,v_tank,gamma,alpha_pair1,alpha_pair2,head_share", comments="")
    summary = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "source": "model (estimate), from block runs of the extracted core with schematic buffers and detector",
        "pn_1m_dbc": pn_1m, "f_err_pct": f_err_pct, "quad_sigma_deg": sigma,
        "lock_deg_per_ff": sensitivity, "q_max_c": q_max, "swing_v": swing, "node_c_f": node_c,
        "gamma_rms": qvco.rms(gamma), "overdrive_v": overdrive,
        "points": {tag[p]: {"model_mhz": model_hz[p] / 1e6, "transistor_mhz": transistor_hz[p] / 1e6,
                            "error_pct": errors[tag[p]], "uncoupled_mhz": tanks[p].uncoupled(amplitude[p]) / 1e6,
                            "amplitude_v": amplitude[p], "node_c_ff": tanks[p].node_c(amplitude[p]) * 1e15,
                            "k": abs(operating[p]["well"]),
                            "lag_deg": -math.degrees(np.angle(operating[p]["well"])),
                            "gmb_over_gm": operating[p]["gmb"] / operating[p]["gm"],
                            "pair_share": tanks[p].pair_share(amplitude[p])} for p in POINTS},
        "drive_drift_ff": drift * 1e15,
        "noise_groups": {g: sum(w for w, _, group, _ in table if group == g) for g in ("pair", "head", "stationary")},
        "noise_top": [{"device": d, "group": g, "s_a2_per_hz": s, "weight": w} for w, d, g, s in table[:10]],
        "mismatch": {k: {"count": n, "deg_per_sigma": s} for k, (n, s) in shares.items()},
        "seconds": time.time() - started,
    }
    with open(os.path.join(folder, "model_summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)

    for p in POINTS:
        print(f"f_model_{tag[p]}_mhz = {model_hz[p] / 1e6:.3f}")
        print(f"f_tran_{tag[p]}_mhz = {transistor_hz[p] / 1e6:.3f}")
    print(f"lock_deg_per_ff = {sensitivity:.3f}")
    print(f"quad_sigma_deg = {sigma:.2f}")
    print(f"pn_1m_dbc = {pn_1m:.1f}")
    print(f"f_err_pct = {f_err_pct:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, qvco.ModelError, MeasureError, OSError, KeyError, ValueError) as error:
        stop_runs()
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
