# ---------------------------------------------------------------------------------------------------
# test_merge_fingers.py : extracted fingers grouped as the schematic's instances
# ---------------------------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402

SCHEMATIC = """* top and one leaf
.subckt top VDD A B
XP A B VDD pair
XC A 0 cell_c
.ends
**.subckt pair D G S
XM1 D G S S sg13_lv_pmos w=4u l=0.2u ng=2 m=1 rfmode=1
XM2 D G S S sg13_lv_pmos w=4u l=0.2u ng=2 m=1 rfmode=1
XM3 G G S S sg13_lv_nmos w=1u l=0.5u ng=1 m=1
**.ends
"""


def schematic():
    return SCHEMATIC.replace("**.subckt", ".subckt").replace("**.ends", ".ends")


def extracted(body):
    return "* extracted\n.subckt top VDD A B\n" + body + ".ends top\n"


FINGERS = """X0 A B VDD VDD sg13_lv_pmos ad=1p pd=3u as=2p ps=4u w=2u l=0.2u pre_layout=0
X1 VDD B A VDD sg13_lv_pmos ad=5p pd=7u as=6p ps=8u w=2u l=0.2u pre_layout=0
X2 A B VDD VDD sg13_lv_pmos ad=1p pd=3u as=2p ps=4u w=2u l=0.2u pre_layout=0
X3 A B VDD VDD sg13_lv_pmos ad=1p pd=3u as=2p ps=4u w=2u l=0.2u pre_layout=0
X4 B B VDD VDD sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=1u l=0.5u pre_layout=0
X5 A xc_n VSS rppd l=4u w=2u
C0 A B 1f
C1 B A 2f
C2 A 0 3f
"""


def merged(body=FINGERS, per_finger=False):
    return merge_fingers.merge(extracted(body), schematic(), "top", per_finger)


def mos_lines(text, model):
    return [line for line in text.splitlines() if line.startswith("XM") and f" {model} " in line]


def test_four_fingers_become_the_two_instances():
    lines = mos_lines(merged(), "sg13_lv_pmos")
    assert len(lines) == 2
    for line in lines:
        assert " ng=2 " in line and " w=4e-06 " in line and line.endswith("rfmode=1")


def test_a_flipped_finger_swaps_its_junctions():
    # X1 runs VDD to A: its as (6p) is A's side. Instance 0 holds X0 and X2 (drain A): ad 1p + 1p.
    # Instance 1 holds X1 and X3: A's side 6p + 1p, VDD's side 5p + 2p.
    first, second = mos_lines(merged(), "sg13_lv_pmos")
    assert first.split()[1] == "A" and " ad=2e-12 " in first and " as=4e-12 " in first
    assert " ad=7e-12 " in second and " as=7e-12 " in second and " pd=1.1e-05 " in second


def test_rfmode_only_where_the_schematic_has_it():
    (line,) = mos_lines(merged(), "sg13_lv_nmos")
    assert "rfmode" not in line and " ng=1 " in line


def test_parallel_capacitors_are_summed_and_others_kept():
    text = merged()
    caps = [line.split() for line in text.splitlines() if line.startswith("CM")]
    assert sorted((c[1], c[2], float(c[3])) for c in caps) == [("0", "A", 3e-15), ("A", "B", 3e-15)]
    assert "X5 A xc_n VSS rppd l=4u w=2u" in text


def test_a_finger_with_no_schematic_device_fails():
    with pytest.raises(NetlistError):
        merged(FINGERS + "X9 A A B VDD sg13_lv_pmos w=2u l=0.2u\n")


def test_a_garbled_value_fails():
    with pytest.raises(NetlistError):
        merged(FINGERS.replace("C2 A 0 3f", "C2 A 0 3x"))


def test_no_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge_fingers.merge("X0 A B C D sg13_lv_pmos w=1u l=1u\n", schematic(), "top")


def test_per_finger_keeps_every_finger():
    lines = mos_lines(merged(per_finger=True), "sg13_lv_pmos")
    assert len(lines) == 4
    for line in lines:
        assert " ng=1 " in line and " w=2e-06 " in line and line.endswith("rfmode=1")
    # X1 drawn VDD to A keeps its own junctions, named by its own ends
    assert any(line.split()[1] == "VDD" and " ad=5e-12 " in line for line in lines)


def test_a_side_with_no_area_is_not_left_at_zero():
    # the kit recomputes both junctions of an instance whose as is 0: X6 has no source area
    body = FINGERS + "X6 A B VDD VDD sg13_lv_pmos ad=1p pd=3u as=0 ps=0 w=2u l=0.2u pre_layout=0\n"
    lines = mos_lines(merged(body, per_finger=True), "sg13_lv_pmos")
    zero = [line for line in lines if " ps=0 " in line]
    assert len(zero) == 1 and " as=1e-18 " in zero[0] and " ad=1e-12 " in zero[0]
