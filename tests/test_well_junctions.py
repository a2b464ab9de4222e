# ---------------------------------------------------------------------------------------------------
# test_well_junctions.py : layout/well_junctions.py
# ---------------------------------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import well_junctions as wj  # noqa: E402


def well(area, x, bottom, gates=4):
    return {"area": area, "x": x, "bottom": bottom, "gates": gates}


# two pair rows on top (WP row above WN row), a varactor row and a gateless well below
WELLS = [well(100.0, -20, 160), well(101.0, 20, 160.3), well(90.0, -20, 140), well(91.0, 20, 140),
         well(200.0, -20, 120), well(200.0, 20, 120), well(500.0, 0, 200, gates=0)]


def test_pair_rows_and_sides():
    assert wj.pair_wells(WELLS) == {"xci_wp": 100.0, "xcq_wp": 101.0, "xci_wn": 90.0, "xcq_wn": 91.0}


def test_order_of_input_does_not_matter():
    assert wj.pair_wells(list(reversed(WELLS))) == wj.pair_wells(WELLS)


def test_a_row_with_two_wells_on_one_side_fails():
    with pytest.raises(wj.WellError):
        wj.pair_wells([well(100, -20, 160), well(100, -40, 160), well(90, -20, 140), well(90, 20, 140)])


def test_one_row_fails():
    with pytest.raises(wj.WellError):
        wj.pair_wells([well(100, -20, 160), well(100, 20, 160)])


NET = ".subckt qvco_core VDD VSS IP\nXM1 IP IP VDD xci_wp sg13_lv_pmos\nXM2 IP IP VDD xcq_wp sg13_lv_pmos\n.ends\n"


def test_junction_before_ends_with_side_of_area():
    out = wj.add_junctions(NET, {"xci_wp": 100.0, "xcq_wp": 25.0})
    lines = out.strip().split("\n")
    assert lines[-1] == ".ends"
    assert "Xdw_xci_wp xci_wp VSS ddnwpsub w=10.0000u l=10.0000u" in lines
    assert "Xdw_xcq_wp xcq_wp VSS ddnwpsub w=5.0000u l=5.0000u" in lines


def test_missing_net_fails():
    with pytest.raises(wj.WellError):
        wj.add_junctions(NET, {"xci_wn": 100.0})


def test_missing_ends_fails():
    with pytest.raises(wj.WellError):
        wj.add_junctions(".subckt qvco_core xci_wp\nXM1 a b c xci_wp m\n", {"xci_wp": 100.0})


def test_areas_read_from_a_drawn_layout(tmp_path):
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    nw, act, poly = ly.layer(31, 0), ly.layer(1, 0), ly.layer(5, 0)
    # 10 x 12 um well left of the spine with one gate, 5 x 4 um right of it with one gate
    for x0, w, h in ((-30000, 10000, 12000), (20000, 5000, 4000)):
        top.shapes(nw).insert(db.Box(x0, 0, x0 + w, h))
        top.shapes(act).insert(db.Box(x0 + 1000, 1000, x0 + 3000, 3000))
        top.shapes(poly).insert(db.Box(x0 + 1900, 500, x0 + 2100, 3500))
    # a well without a gate, which is not counted
    top.shapes(nw).insert(db.Box(0, 50000, 4000, 54000))
    gds = str(tmp_path / "w.gds")
    ly.write(gds)
    wells = sorted(wj.wells_of(gds), key=lambda w: w["x"])
    assert [round(w["area"], 3) for w in wells] == [120.0, 16.0, 20.0]
    assert [w["gates"] for w in wells] == [1, 0, 1]


def test_scale_multiplies_the_area():
    out = wj.add_junctions(NET, {"xci_wp": 100.0}, scale=2.0)
    assert "Xdw_xci_wp xci_wp VSS ddnwpsub w=14.1421u l=14.1421u" in out


def test_bad_scale_fails():
    with pytest.raises(wj.WellError):
        wj.main(["well_junctions.py", "x.gds", "x.spice", "-1"])
    with pytest.raises(wj.WellError):
        wj.main(["well_junctions.py", "x.gds", "x.spice", "half"])


def test_junction_goes_into_the_named_subcircuit_only():
    net = ".subckt qvco_core VDD VSS\nXM1 a b c xci_wp m\n.ends\n.subckt other x\nR1 x 0 1\n.ends\n"
    lines = wj.add_junctions(net, {"xci_wp": 100.0}).split("\n")
    assert lines.index("Xdw_xci_wp xci_wp VSS ddnwpsub w=10.0000u l=10.0000u") < lines.index(".subckt other x")


def test_missing_subcircuit_fails():
    with pytest.raises(wj.WellError):
        wj.add_junctions(".subckt other xci_wp\n.ends\n", {"xci_wp": 100.0})
