"""Tests of the quad, band and push figures of benches/measure.py on waveform files written here
with known answers: a lag, a frequency or a slope that a factor of 2, a swapped sign or a swapped
edge would miss; worst-case pickers in both orders; a missing or garbled file, which must fail."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 4e-12


def write(path, columns):
    """A wrdata-style file: a header of names, then rows (time first)."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.9e")


def tone(t, f, amp=1.0, lag_deg=0.0):
    return amp * np.sin(2 * math.pi * f * t - math.radians(lag_deg))


# ---- quad ---------------------------------------------------------------------------------------

def quad_file(folder, lag_deg, f=2.44e9, tank=0.7, out=2.4, tank_lag_deg=None):
    t = np.arange(0.0, 60e-9, STEP)
    # Q leads for the first 20 ns (the bench's wrong-sequence start), then lags by lag_deg.
    early = np.where(t < 20e-9, -90.0, lag_deg)
    early_tank = np.where(t < 20e-9, -90.0, lag_deg if tank_lag_deg is None else tank_lag_deg)
    write(folder / "quad.txt", {
        "time": t,
        "vi_out": tone(t, f, out / 2), "vq_out": out / 2 * np.sin(2 * math.pi * f * t - np.radians(early)),
        "vi_tank": tone(t, f, tank), "vq_tank": tank * np.sin(2 * math.pi * f * t - np.radians(early_tank)),
    })


@pytest.mark.parametrize("lag", [90.0, 87.0, 93.5])
def test_quad_lag_frequency_and_amplitude(tmp_path, lag):
    quad_file(tmp_path, lag)
    got = measure.quad(tmp_path)
    assert got["q_lag_deg"] == pytest.approx(lag, abs=0.02)
    assert got["q_lag_start_deg"] == pytest.approx(-90.0, abs=0.05)
    assert got["q_lag_drift_deg"] == pytest.approx(0.0, abs=0.02)
    assert got["f_mhz"] == pytest.approx(2440.0, abs=0.05)
    assert got["tank_amp_v"] == pytest.approx(0.7, abs=0.002)
    assert got["out_pp_v"] == pytest.approx(2.4, abs=0.005)
    # sine outputs: settled level = median of the middle half of a half-cycle = sin(67.5 deg)
    assert got["out_settled_v"] == pytest.approx(2.4 * math.sin(math.radians(67.5)), abs=0.005)


@pytest.mark.parametrize("tank_lag", [88.5, 91.5])
def test_quad_tank_lag_apart_from_the_outputs(tmp_path, tank_lag):
    quad_file(tmp_path, 90.0, tank_lag_deg=tank_lag)
    got = measure.quad(tmp_path)
    assert got["q_lag_tank_deg"] == pytest.approx(tank_lag, abs=0.02)
    assert got["q_lag_deg"] == pytest.approx(90.0, abs=0.02)


def test_quad_leading_reads_negative(tmp_path):
    quad_file(tmp_path, -90.0)
    assert measure.quad(tmp_path)["q_lag_deg"] == pytest.approx(-90.0, abs=0.02)


def test_quad_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.quad(tmp_path)


def test_quad_missing_column_fails(tmp_path):
    t = np.arange(0.0, 60e-9, STEP)
    write(tmp_path / "quad.txt", {"time": t, "vi_out": tone(t, 2.44e9), "vq_out": tone(t, 2.44e9, lag_deg=90)})
    with pytest.raises(MeasureError):
        measure.quad(tmp_path)


# ---- band ---------------------------------------------------------------------------------------

def band_file(folder, code, tune, f_mhz):
    t = np.arange(0.0, 40e-9, STEP)
    write(folder / f"band_c{code}_v{tune}.txt", {"time": t, "vi_tank": tone(t, f_mhz * 1e6, 0.7)})


def test_band_margin_of_one_code(tmp_path):
    band_file(tmp_path, 4, "02", 2540.0)
    band_file(tmp_path, 4, "10", 2380.0)
    got = measure.band(tmp_path)
    # min(2400 - 2380, 2540 - 2483.5) = 20
    assert got["cover_margin_mhz"] == pytest.approx(20.0, abs=0.2)
    assert got["best_code"] == 4
    assert got["f_c4_v02_mhz"] == pytest.approx(2540.0, abs=0.2)


@pytest.mark.parametrize("order", [(4, 5), (5, 4)])
def test_band_best_code_in_both_orders(tmp_path, order):
    better, worse = order
    band_file(tmp_path, better, "02", 2505.0)   # margins 55 and 21.5: 21.5
    band_file(tmp_path, better, "10", 2345.0)
    band_file(tmp_path, worse, "02", 2540.0)    # margins 20 and 56.5: 20
    band_file(tmp_path, worse, "10", 2380.0)
    got = measure.band(tmp_path)
    assert got["best_code"] == better
    assert got["cover_margin_mhz"] == pytest.approx(21.5, abs=0.2)


@pytest.mark.parametrize("order", [(6, 7), (7, 6)])
def test_band_spare_margin_leaves_out_the_end_code(tmp_path, order):
    # code 7 covers by 37.5 MHz, code 6 by 29.5: the best code is 7, the best with a spare is 6
    for code in order:
        low, high = (2342.5, 2521.0) if code == 7 else (2370.5, 2553.0)
        band_file(tmp_path, code, "10", low)
        band_file(tmp_path, code, "02", high)
    got = measure.band(tmp_path)
    assert got["best_code"] == 7
    assert got["cover_margin_mhz"] == pytest.approx(37.5, abs=0.2)
    assert got["spare_code"] == 6
    assert got["spare_margin_mhz"] == pytest.approx(29.5, abs=0.2)


def test_band_spare_margin_leaves_out_code_0(tmp_path):
    band_file(tmp_path, 0, "02", 2540.0)    # margin 20
    band_file(tmp_path, 0, "10", 2380.0)
    band_file(tmp_path, 1, "02", 2500.0)    # margin 16.5
    band_file(tmp_path, 1, "10", 2340.0)
    got = measure.band(tmp_path)
    assert got["best_code"] == 0
    assert got["spare_code"] == 1
    assert got["spare_margin_mhz"] == pytest.approx(16.5, abs=0.2)


def test_band_no_spare_figure_without_an_inner_code(tmp_path):
    band_file(tmp_path, 7, "02", 2540.0)
    band_file(tmp_path, 7, "10", 2380.0)
    got = measure.band(tmp_path)
    assert "spare_margin_mhz" not in got and "spare_code" not in got


def test_band_uncovered_is_negative(tmp_path):
    band_file(tmp_path, 7, "02", 2470.0)
    band_file(tmp_path, 7, "10", 2330.0)
    assert measure.band(tmp_path)["cover_margin_mhz"] == pytest.approx(-13.5, abs=0.2)


def test_band_needs_a_code_with_both_tunes(tmp_path):
    band_file(tmp_path, 4, "02", 2540.0)
    with pytest.raises(MeasureError):
        measure.band(tmp_path)


def test_band_garbled_file_fails(tmp_path):
    band_file(tmp_path, 4, "02", 2540.0)
    band_file(tmp_path, 4, "10", 2380.0)
    path = tmp_path / "band_c4_v10.txt"
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        measure.band(tmp_path)


# ---- push ---------------------------------------------------------------------------------------

SUPPLIES = [1.08, 1.14, 1.20, 1.26, 1.32]


def push_file(folder, freqs, drift_mhz=0.0, supplies=SUPPLIES):
    """A supply staircase (100 ns, then 40 ns a step) and a tank tone whose frequency is freqs[k] on
    plateau k; on the last plateau the frequency also ramps by drift_mhz over its last 16 ns."""
    t = np.arange(0.0, 260e-9, STEP)
    ends = [100e-9, 140e-9, 180e-9, 220e-9, 260e-9]
    k = np.minimum(np.searchsorted(ends, t, side="right"), len(ends) - 1)
    vdd = np.array(supplies)[k]
    f = np.array(freqs)[k] * 1e6
    ramp = np.clip((t - (260e-9 - 16e-9)) / 16e-9, 0.0, 1.0) * drift_mhz * 1e6
    phase = 2 * math.pi * np.cumsum((f + ramp) * STEP)
    write(folder / "push.txt", {"time": t, "vdd_v": vdd, "vi_tank": 0.7 * np.sin(phase)})


def test_push_peak_between_the_ends_is_not_hidden(tmp_path):
    # end to end only 0.2 MHz over 0.24 V; the steep part is 0.6 MHz in 0.06 V = 10 MHz/V
    push_file(tmp_path, [2440.0, 2440.6, 2441.2, 2440.7, 2440.2])
    got = measure.push(tmp_path)
    assert got["pushing_mhz_per_v"] == pytest.approx(10.0, abs=0.3)
    assert got["f_1200_mhz"] == pytest.approx(2441.2, abs=0.02)
    assert got["f_1080_mhz"] == pytest.approx(2440.0, abs=0.02)
    assert got["drift_max_mhz"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_push_prints_a_magnitude_of_either_sign(tmp_path, sign):
    push_file(tmp_path, [2440.0 + sign * 0.3 * k for k in range(5)])   # 5 MHz/V
    assert measure.push(tmp_path)["pushing_mhz_per_v"] == pytest.approx(5.0, abs=0.3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_push_drift_on_the_last_plateau(tmp_path, sign):
    # a linear ramp of 0.8 MHz over 16 ns: the late half averages 0.4 MHz above the early half
    push_file(tmp_path, [2440.0] * 5, drift_mhz=sign * 0.8)
    got = measure.push(tmp_path)
    assert got["drift_1320_mhz"] == pytest.approx(sign * 0.4, abs=0.03)
    assert got["drift_max_mhz"] == pytest.approx(0.4, abs=0.03)
    assert got["drift_1080_mhz"] == pytest.approx(0.0, abs=0.02)


def test_push_missing_supply_fails(tmp_path):
    push_file(tmp_path, [2440.0] * 5, supplies=[1.08, 1.14, 1.14, 1.26, 1.32])
    with pytest.raises(MeasureError):
        measure.push(tmp_path)


def test_push_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.push(tmp_path)
