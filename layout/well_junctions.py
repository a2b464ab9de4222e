#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# well_junctions.py : the pair wells' junctions to substrate, added to the extracted core
# ---------------------------------------------------------------------------------------------------
# Magic's SG13G2 extraction gives a well no junction to substrate; the kit models it as ddnwpsub
# (area only). The pair wells are the NWell shapes of the two top rows of the drawn core
# (layout/qvco_core.tcl: rows 0 and 1 hold the pairs, row 0 on top, its well net WP), one each side of
# the spine (core I left, Q right). Each gets a ddnwpsub of its drawn area between its well net and VSS,
# written at the end of subcircuit qvco_core. SCALE multiplies each area. signoff refuses ddnwpsub in a
# cell netlist, so this serves the design run `make wells` only (plain ngspice on signoff's deck).
# python3 layout/well_junctions.py GDS NETLIST [SCALE] > OUT
import sys

NWELL = (31, 0)
ACTIV = (1, 0)
GATPOLY = (5, 0)
PAIR_NETS = (("xci_wp", "xcq_wp"), ("xci_wn", "xcq_wn"))   # (left, right) a row, top row first
ROW_TOL = 1.0   # um: wells of one row share their bottom edge


class WellError(Exception):
    pass


def wells_of(gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    region = lambda l: db.Region(top.begin_shapes_rec(ly.layer(*l))).merged()
    gates = region(ACTIV) & region(GATPOLY)
    out = []
    for p in region(NWELL).each():
        b = p.bbox()
        out.append({"area": p.area() * ly.dbu ** 2, "x": b.center().x * ly.dbu,
                    "bottom": b.bottom * ly.dbu, "gates": (gates & db.Region(p)).count()})
    return out


def pair_wells(wells):
    """{net: area um2} for the four pair wells: the two top rows, one well each side of the spine."""
    with_gates = [w for w in wells if w["gates"] > 0]
    rows = []
    for w in sorted(with_gates, key=lambda w: -w["bottom"]):
        if rows and abs(rows[-1][0]["bottom"] - w["bottom"]) <= ROW_TOL:
            rows[-1].append(w)
        else:
            rows.append([w])
    if len(rows) < 2:
        raise WellError(f"{len(rows)} rows of wells with devices, expected at least 2")
    out = {}
    for row, (left, right) in zip(rows[:2], PAIR_NETS):
        lw = [w for w in row if w["x"] < 0]
        rw = [w for w in row if w["x"] > 0]
        if len(lw) != 1 or len(rw) != 1:
            raise WellError(f"a pair row has {len(lw)} wells left and {len(rw)} right of the spine, expected 1 and 1")
        out[left] = lw[0]["area"]
        out[right] = rw[0]["area"]
    return out


def junction_lines(areas, scale=1.0):
    lines = []
    for net, a in areas.items():
        side = (a * scale) ** 0.5
        lines.append(f"* {net}: drawn well {a:.1f} um2" + (f", junction scaled by {scale:g}" if scale != 1.0 else ""))
        lines.append(f"Xdw_{net} {net} VSS ddnwpsub w={side:.4f}u l={side:.4f}u")
    return lines


def add_junctions(netlist, areas, scale=1.0, subckt="qvco_core"):
    lines = netlist.rstrip("\n").split("\n")
    starts = [i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", subckt]]
    if len(starts) != 1:
        raise WellError(f"{len(starts)} definitions of subcircuit {subckt}, expected 1")
    ends = [i for i, l in enumerate(lines) if i > starts[0] and l.strip().lower().startswith(".ends")]
    if not ends:
        raise WellError(f"no .ends after .subckt {subckt}")
    body = " ".join(lines[starts[0]:ends[0]]) + " "
    for net in areas:
        if f" {net} " not in body:
            raise WellError(f"well net {net} not in subcircuit {subckt}")
    i = ends[0]
    return "\n".join(lines[:i] + junction_lines(areas, scale) + lines[i:]) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        raise WellError("usage: well_junctions.py GDS NETLIST [SCALE]")
    try:
        scale = float(argv[3]) if len(argv) == 4 else 1.0
    except ValueError:
        raise WellError(f"not a scale: {argv[3]!r}")
    if not scale > 0:
        raise WellError(f"scale must be positive, not {scale}")
    with open(argv[2]) as f:
        netlist = f.read()
    sys.stdout.write(add_junctions(netlist, pair_wells(wells_of(argv[1])), scale))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (WellError, OSError) as e:
        sys.exit(f"well_junctions.py: {e}")
