# ---------------------------------------------------------------------------------------------------
# test_mm_groups.py : mismatch switched off outside one group
# ---------------------------------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import mm_groups  # noqa: E402
from mm_groups import GroupError  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXPECTED = {
    "XM1": "var_thick", "XM2": "var_thin", "XM3": "pairs", "XM4": "bank", "XM5": "head", "XM6": "head",
    "X7": "mim", "X8": "head", "X9": "bank", "X10": "head", "XMN1": "buffers", "XN0": "logic",
    "xmx_ip": "buffers", "xmr0": "head",
}


def text():
    return (CASES / "mm_groups_cells.spice").read_text()


def switched_off(netlist):
    """{instance: True if its line carries mm_ok=0} over the kit instances."""
    found = {}
    for line in mm_groups.logical_lines(netlist):
        got = mm_groups.device(line)
        if got:
            found[got[0]] = bool(re.search(r"\bmm_ok=0\b", line))
    return found


def test_every_instance_in_its_group():
    assert {name: group for name, _, group in mm_groups.classify(text())} == EXPECTED


@pytest.mark.parametrize("group", sorted(set(EXPECTED.values())))
def test_off_exactly_outside_the_group(group):
    off = switched_off(mm_groups.keep_group(text(), group))
    assert off == {name: EXPECTED[name] != group for name in EXPECTED}


def test_existing_mm_ok_replaced_not_doubled():
    netlist = mm_groups.keep_group(text(), "pairs")
    line = next(line for line in netlist.splitlines() if line.startswith("X10 "))
    assert line.count("mm_ok") == 1 and "mm_ok=0" in line


def test_continuation_joined_and_switched():
    netlist = mm_groups.keep_group(text(), "pairs")
    line = next(line for line in netlist.splitlines() if line.startswith("XM6 "))
    assert "w=320u" in line and line.endswith("mm_ok=0")


def test_group_left_as_it_was():
    netlist = mm_groups.keep_group(text(), "head")
    assert "X10 xhs_go net_2 VSS rsil l=18u w=0.5u mm_ok=1" in netlist.splitlines()


def test_other_lines_untouched():
    netlist = mm_groups.keep_group(text(), "mim")
    assert "C11 IP VSS 1f" in netlist.splitlines()
    assert "XCO OUT VSS cparasitic C=5f" in netlist.splitlines()


def test_unknown_group_fails():
    with pytest.raises(GroupError, match="unknown group"):
        mm_groups.keep_group(text(), "varactor")


def test_garbled_netlist_fails():
    with pytest.raises(GroupError, match="opens inside buffer"):
        mm_groups.classify((CASES / "mm_groups_cells_garbled.spice").read_text())


def test_device_outside_every_group_fails():
    with pytest.raises(GroupError, match="fits no group"):
        mm_groups.classify("xstray a b 0 0 sg13_lv_nmos w=1u l=1u\n")


def write_post(folder, tank, output):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"q_lag_deg = {output}\nq_lag_tank_deg = {tank}\n")


def test_table_spreads_and_sum(tmp_path):
    # pairs: tank 89, 91 (sigma 1.414); mim: 90, 90.5 (0.354); all on: 88, 92 (2.828)
    sweep, out = tmp_path / "sweep", tmp_path / "out"
    (sweep / "spice").mkdir(parents=True)
    for seed, (pairs, mim, whole) in zip((7, 3), [(89.0, 90.5, 92.0), (91.0, 90.0, 88.0)]):
        write_post(sweep / "spec" / "mismatch" / f"typ_sample_{seed}", whole, whole + 1.0)
        write_post(out / "pairs" / f"typ_sample_{seed}", pairs, pairs)
        write_post(out / "mim" / f"typ_sample_{seed}", mim, 2 * mim)
    got = mm_groups.spreads(str(sweep), str(out), "typ")
    # output less tank: pairs 0, 0; mim 90.5, 90 (0.354); all on 1, 1
    assert got["pairs"] == pytest.approx((2, 2 ** 0.5, 2 ** 0.5, 0.0))
    assert got["mim"] == pytest.approx((2, 0.5 / 2 ** 0.5, 1 / 2 ** 0.5, 0.5 / 2 ** 0.5))
    assert got["all"] == pytest.approx((2, 2 * 2 ** 0.5, 2 * 2 ** 0.5, 0.0))
    table = mm_groups.table(str(sweep), str(out), "typ")
    assert "| root-sum-square of the groups | | 1.46 | 1.58 | 0.35 |" in table
    assert "| all on | 2 | 2.83 | 2.83 | 0.00 |" in table
    assert table.index("| mim |") < table.index("| pairs |")


def test_missing_or_garbled_run_fails(tmp_path):
    sweep, out = tmp_path / "sweep", tmp_path / "out"
    for seed in (1, 2):
        write_post(sweep / "spec" / "mismatch" / f"typ_sample_{seed}", 90.0 + seed, 90.0)
    write_post(out / "pairs" / "typ_sample_1", 90.0, 90.0)
    with pytest.raises(GroupError, match="no figure"):
        mm_groups.spreads(str(sweep), str(out), "typ")
    (out / "pairs" / "typ_sample_2").mkdir(parents=True)
    (out / "pairs" / "typ_sample_2" / "post.log").write_text("q_lag_deg = 9O.1\nq_lag_tank_deg = 90\n")
    with pytest.raises(GroupError, match="no figure q_lag_deg"):
        mm_groups.spreads(str(sweep), str(out), "typ")
