# ---------------------------------------------------------------------------------------------------
# test_sweep_table.py : tables of the mismatch and crossing sweeps
# ---------------------------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sweep_table  # noqa: E402
from sweep_table import SweepError  # noqa: E402


def sample(out, corner, number, tank, output):
    folder = out / "spec" / "mismatch" / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"q_lag_deg = {output}\nq_lag_tank_deg = {tank}\nf_mhz = 2440\n")


def test_mismatch_statistics_and_worst_in_both_orders(tmp_path):
    # outputs 91, 88.5, 90.5: worst |error| 1.5 deg from the low seed; buffers' share +1, -0.5, +0.5
    for number, (tank, output) in enumerate([(90.0, 91.0), (89.0, 88.5), (90.0, 90.5)], 1):
        sample(tmp_path, "typ", number, tank, output)
    text = sweep_table.mismatch(str(tmp_path), ["typ"], least=3)
    assert "| mean (deg) | 89.67 | 90.00 | +0.33 |" in text
    assert "| sigma (deg) | 0.58 | 1.32 | 0.76 |" in text
    assert "Worst output error 1.50 deg, 1.50 deg inside the 3 deg limit; 0 of 3 seeds outside 87 to 93 deg, 0" in text
    assert text.index("| 1 | 90.00 | 91.00 |") < text.index("| 2 | 89.00 | 88.50 |")


def test_mismatch_worst_from_the_high_side(tmp_path):
    for number, output in enumerate([92.5, 89.5], 1):
        sample(tmp_path, "slow", number, 90.0, output)
    assert "Worst output error 2.50 deg" in sweep_table.mismatch(str(tmp_path), ["slow"], least=2)


def test_mismatch_seeds_outside_the_limit_in_both_orders(tmp_path):
    # 94.0 is 4 deg out (1 deg outside the limit), 87.5 is 2.5 deg out (inside the limit, outside 88 to 92)
    for first, second in [(94.0, 87.5), (87.5, 94.0)]:
        out = tmp_path / f"{first}"
        sample(out, "typ", 1, 90.0, first)
        sample(out, "typ", 2, 90.0, second)
        sample(out, "typ", 3, 90.0, 90.4)
        text = sweep_table.mismatch(str(out), ["typ"], least=3)
        assert "Worst output error 4.00 deg, 1.00 deg outside the 3 deg limit; 1 of 3 seeds outside 87 to 93 deg, 2 outside 88 to 92 deg." in text


def test_mismatch_orders_seeds_by_number(tmp_path):
    sample(tmp_path, "typ", 10, 90.0, 90.1)
    sample(tmp_path, "typ", 9, 90.0, 90.2)
    text = sweep_table.mismatch(str(tmp_path), ["typ"], least=2)
    assert text.index("| 9 |") < text.index("| 10 |")


def test_mismatch_too_few_seeds_fails(tmp_path):
    sample(tmp_path, "typ", 1, 90.0, 90.0)
    with pytest.raises(SweepError):
        sweep_table.mismatch(str(tmp_path), ["typ"], least=100)


def test_missing_figure_fails(tmp_path):
    sample(tmp_path, "typ", 1, 90.0, 90.0)
    (tmp_path / "spec" / "mismatch" / "typ_sample_1" / "post.log").write_text("q_lag_deg = 90\n")
    with pytest.raises(SweepError):
        sweep_table.mismatch(str(tmp_path), ["typ"], least=1)


def test_garbled_figure_is_not_read(tmp_path):
    sample(tmp_path, "typ", 1, 90.0, 90.0)
    (tmp_path / "spec" / "mismatch" / "typ_sample_1" / "post.log").write_text(
        "q_lag_deg = 9O.0\nq_lag_tank_deg = 90\n")
    with pytest.raises(SweepError):
        sweep_table.mismatch(str(tmp_path), ["typ"], least=1)


def test_crossings_table(tmp_path):
    for corner, margin in [("a", 25.0), ("b", -3.5)]:
        folder = tmp_path / "spec" / "band" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"cover_margin_mhz = {margin}\nbest_code = 4\n")
    text = sweep_table.crossings(str(tmp_path), {"band": ["cover_margin_mhz"]}, ["a", "b"])
    assert "| band | cover_margin_mhz | 25 | -3.5 |" in text


def test_crossings_missing_run_fails(tmp_path):
    with pytest.raises(SweepError):
        sweep_table.crossings(str(tmp_path), {"band": ["cover_margin_mhz"]}, ["a"])
