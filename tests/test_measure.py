"""Tests of benches/measure.py on signals with known answers, tight enough to catch a factor of 2,
a swapped edge or a swapped sign; worst-case pickers in both orders; missing and garbled inputs."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

F0 = 2.44e9
T = np.arange(0.0, 20e-9, 2e-12)  # 2 ps steps, as the benches write


def pair(lag_deg, amp=0.35, f=F0):
    """I and Q of a quadrature pair, Q lagging I by lag_deg."""
    w = 2 * math.pi * f
    return amp * np.sin(w * T), amp * np.sin(w * T - math.radians(lag_deg))


# ---- crossings ----------------------------------------------------------------------------------

def test_crossing_of_a_ramp_is_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 0.2, 1.0, 1.2])
    assert measure.crossings(t, y, 0.6, "rise") == pytest.approx([1.5])
    assert len(measure.crossings(t, y, 0.6, "fall")) == 0


def test_rise_and_fall_are_not_swapped():
    y = np.sin(2 * math.pi * F0 * T)
    rise = measure.crossings(T, y, 0.5, "rise")
    fall = measure.crossings(T, y, 0.5, "fall")
    # sin = 0.5 rising at 1/12 of a period, falling at 5/12.
    assert rise[0] * F0 == pytest.approx(1 / 12, abs=1e-4)
    assert fall[0] * F0 == pytest.approx(5 / 12, abs=1e-4)
    both = measure.crossings(T, y, 0.5, "both")
    assert len(both) == len(rise) + len(fall)


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        measure.crossings(T, T, 0.0, "up")


# ---- frequency ----------------------------------------------------------------------------------

def test_frequency_of_a_2g44_sine():
    i, _ = pair(90)
    assert measure.frequency(T, i, 5e-9, T[-1]) == pytest.approx(F0, rel=1e-5)


def test_frequency_of_another_tone_with_offset():
    y = 0.6 + 0.3 * np.sin(2 * math.pi * 1.22e9 * T)
    assert measure.frequency(T, y) == pytest.approx(1.22e9, rel=1e-5)


def test_frequency_needs_crossings():
    with pytest.raises(MeasureError):
        measure.frequency(T, np.zeros_like(T), level=0.1)


def test_window_outside_the_record_fails():
    i, _ = pair(90)
    with pytest.raises(MeasureError):
        measure.frequency(T, i, 5e-9, 30e-9)


# ---- phase --------------------------------------------------------------------------------------

@pytest.mark.parametrize("lag", [90.0, 87.0, -90.0, 3.0, 179.0, -179.0])
def test_lag_of_q_behind_i(lag):
    i, q = pair(lag)
    assert measure.lag_deg(T, i, q, 2e-9, T[-1]) == pytest.approx(lag, abs=0.05)


def test_lag_sign_follows_the_order_of_arguments():
    i, q = pair(87.0)
    assert measure.lag_deg(T, q, i) == pytest.approx(-87.0, abs=0.05)


def test_cycle_lags_track_a_moving_phase():
    w = 2 * math.pi * F0
    lag = np.where(T < 10e-9, 60.0, 90.0)
    q = np.sin(w * T - np.radians(lag))
    times, lags = measure.cycle_lags(T, np.sin(w * T), q)
    assert lags[times < 9e-9] == pytest.approx(60.0, abs=0.05)
    assert lags[times > 11e-9] == pytest.approx(90.0, abs=0.05)


def test_wrap():
    assert measure.wrap_deg(190.0) == pytest.approx(-170.0)
    assert measure.wrap_deg(-180.0) == pytest.approx(180.0)
    assert measure.wrap_deg(180.0) == pytest.approx(180.0)
    assert measure.wrap_deg(-270.0) == pytest.approx(90.0)
    assert measure.wrap_deg(450.0) == pytest.approx(90.0)


# ---- amplitude ----------------------------------------------------------------------------------

def test_cycle_amplitude_of_a_sine():
    i, _ = pair(90, amp=0.35)
    _, amps = measure.cycle_amplitude(T, i)
    assert amps == pytest.approx(0.35, rel=2e-3)


def test_envelope_of_a_growing_sine():
    tau = 4e-9
    a = 0.7 * (1 - np.exp(-T / tau))
    y = a * np.sin(2 * math.pi * F0 * T)
    mids, amps = measure.envelope(T, y, 1 / F0)
    expect = 0.7 * (1 - np.exp(-mids / tau))
    late = mids > 2e-9
    assert amps[late] == pytest.approx(expect[late], rel=0.06)
    assert amps[-1] == pytest.approx(0.7 * (1 - math.exp(-mids[-1] / tau)), rel=2e-3)


def test_moving_average_removes_ripple():
    y = 3.5e-3 + 0.5e-3 * np.sin(2 * math.pi * 2 * F0 * T)
    avg = measure.moving_average(T, y, 1 / F0)
    assert avg[T > 1e-9] == pytest.approx(3.5e-3, rel=1e-3)


# ---- settling -----------------------------------------------------------------------------------

def test_settling_of_a_first_order_step():
    tau = 10e-9
    t = np.arange(0, 100e-9, 1e-12)
    x = 1 - np.exp(-t / tau)
    # within 10% from tau ln 10 = 23.03 ns
    assert measure.settling_time(t, x, 0.9, 1.1) == pytest.approx(tau * math.log(10), abs=2e-12)


def test_settling_counts_a_late_excursion():
    t = np.arange(0, 100e-9, 1e-12)
    x = np.ones_like(t)
    x[(t > 40e-9) & (t < 50e-9)] = 0.5
    assert measure.settling_time(t, x, 0.9, 1.1) == pytest.approx(50e-9, abs=2e-12)


def test_never_settled_fails():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.settling_time(t, t / 10e-9, 0.0, 0.5)


# ---- worst cases: both orders -------------------------------------------------------------------

@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0], [3.0, -2.0], [-2.0, 3.0]])
def test_largest_magnitude(values):
    assert measure.largest_magnitude(values) == 3.0


def test_largest_magnitude_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.largest_magnitude([])


SUPPLIES = [1.08, 1.14, 1.20, 1.26, 1.32]


@pytest.mark.parametrize("f_mhz, slope", [
    # a peak between the ends: steep middle step 0.6 MHz over 0.06 V = 10 MHz/V,
    # while end to end is only 0.2 MHz over 0.24 V
    ([2440.0, 2440.3, 2440.9, 2440.3, 2440.2], 10.0),
    ([2440.2, 2440.3, 2440.9, 2440.3, 2440.0], 10.0),
    # falling: a negative slope is reported as its magnitude
    ([2441.2, 2441.0, 2440.8, 2440.6, 2440.4], 3.3333333),
])
def test_steepest_slope(f_mhz, slope):
    assert measure.steepest_slope(SUPPLIES, f_mhz) == pytest.approx(slope, rel=1e-6)


def test_slope_needs_ordered_points():
    with pytest.raises(MeasureError):
        measure.steepest_slope([1.2, 1.08], [1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.steepest_slope([1.2], [1.0])


# ---- reading ------------------------------------------------------------------------------------

def test_read_a_good_file():
    data = measure.read_wrdata(CASES / "wrdata_ok.txt", ["time", "v(oip)", "v(vdd)"])
    assert len(data["time"]) == 12
    assert data["v(vdd)"] == pytest.approx(1.2)
    assert data["time"][11] == pytest.approx(1.1e-9)


@pytest.mark.parametrize("name, names", [
    ("missing.txt", []),
    ("wrdata_ok.txt", ["v(oqp)"]),
    ("wrdata_garbled.txt", []),
    ("wrdata_short.txt", []),
])
def test_bad_input_fails(name, names):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, names)


# ---- the wake bench, on a waveform built here with known figures --------------------------------

VDD = 1.2
T_WAKE_PIN = 30e-9
T_FLAG = 190e-9
T_EN_BUF = 250e-9
T_READY = 281.25e-9


SIN_MID = math.sin(math.radians(67.5))


def write_wake(folder, tau_tank_i=20e-9, tau_tank_q=30e-9, amp_i=1.1, amp_q=1.05, t_ready=T_READY,
               glitch=0.0):
    t = np.arange(0.0, 450e-9, 2e-12)
    w = 2 * math.pi * F0
    step = lambda t0, tr=100e-12: np.clip((t - t0) / tr, 0, 1)  # noqa: E731
    rise = lambda t0, tau: np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0)  # noqa: E731
    # differential outputs from EN_BUF: amplitude 90% at 250 + 5 ln 10 = 261.5 ns;
    # Q lags by 90 + 20 exp(-(t - 250 ns)/20 ns): within 5 deg from 250 + 20 ln 4 = 277.7 ns
    a = rise(T_EN_BUF, 5e-9)
    lag = np.radians(90 + 20 * np.exp(-np.clip(t - T_EN_BUF, 0, None) / 20e-9))
    out_i = amp_i * a * np.sin(w * t)
    out_q = amp_q * a * np.sin(w * t - lag)
    tank_i = 0.65 * rise(100e-9, tau_tank_i) * np.sin(w * t)
    tank_q = 0.65 * rise(100e-9, tau_tank_q) * np.sin(w * t - np.pi / 2)
    # supply current: head source from 60 ns, tau 10 ns: 90% at 83.03 ns; buffers add at EN_BUF
    i_vdd = -(3.6e-3 * rise(60e-9, 10e-9) + 3.2e-3 * a)
    # a release glitch: all four outputs at VDD for `glitch` seconds from EN_BUF
    high = (t >= T_EN_BUF) & (t < T_EN_BUF + glitch)
    cols = {
        "time": t, "v(VDD)": np.full_like(t, VDD), "v(WAKE)": VDD * step(T_WAKE_PIN - 50e-12),
        "v(AMP_OK)": VDD * step(T_FLAG - 50e-12), "v(EN_BUF)": VDD * step(T_EN_BUF - 50e-12),
        "i(vdd_src)": i_vdd,
        "v(READY)": VDD * step(t_ready - 50e-12),
        "v(OIP)": np.where(high, VDD, VDD / 2 + out_i / 2), "v(OIN)": np.where(high, VDD, VDD / 2 - out_i / 2),
        "v(OQP)": np.where(high, VDD, VDD / 2 + out_q / 2), "v(OQN)": np.where(high, VDD, VDD / 2 - out_q / 2),
        "v(xdut.ip)": tank_i / 2, "v(xdut.in)": -tank_i / 2,
        "v(xdut.qp)": tank_q / 2, "v(xdut.qn)": -tank_q / 2,
    }
    table = np.column_stack(list(cols.values()))
    np.savetxt(folder / "wake.txt", table, fmt="% .8e", header=" ".join(cols), comments="")


def test_wake_figures(tmp_path):
    write_wake(tmp_path)
    fig = measure.wake(str(tmp_path))
    assert fig["t_wake_ns"] == pytest.approx(277.73 - 30.0, abs=0.5)
    assert fig["f_mhz"] == pytest.approx(2440.0, abs=0.05)
    # sine outputs: settled level = median of the middle half of a half-cycle = sin(67.5 deg)
    assert fig["swing_ratio"] == pytest.approx(SIN_MID * 2.1 / 2.4, rel=2e-3)  # the smaller, Q
    assert fig["swing_pp_ratio"] == pytest.approx(2.1 / 2.4, rel=2e-3)
    assert fig["t_flag_ns"] == pytest.approx(160.0, abs=0.05)
    assert fig["t_head90_ns"] == pytest.approx(83.03 - 30.0, abs=0.5)
    assert fig["amp_at_flag"] == pytest.approx(1 - math.exp(-3), abs=0.01)  # the smaller, Q
    assert fig["ready_margin_ns"] == pytest.approx(281.25 - 277.73, abs=0.5)
    assert fig["all_high_ns"] == 0.0


def test_wake_ready_before_valid_is_negative(tmp_path):
    write_wake(tmp_path, t_ready=260e-9)
    assert measure.wake(str(tmp_path))["ready_margin_ns"] == pytest.approx(260.0 - 277.73, abs=0.5)


def test_wake_release_glitch_is_timed(tmp_path):
    write_wake(tmp_path, glitch=3e-9)
    assert measure.wake(str(tmp_path))["all_high_ns"] == pytest.approx(3.0, abs=0.01)


def test_wake_needs_ready(tmp_path):
    write_wake(tmp_path, t_ready=500e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake(str(tmp_path))


def test_wake_picks_the_worse_in_either_order(tmp_path):
    write_wake(tmp_path, tau_tank_i=30e-9, tau_tank_q=20e-9, amp_i=1.05, amp_q=1.1)
    fig = measure.wake(str(tmp_path))
    assert fig["swing_ratio"] == pytest.approx(SIN_MID * 2.1 / 2.4, rel=2e-3)  # the smaller, I
    assert fig["amp_at_flag"] == pytest.approx(1 - math.exp(-3), abs=0.01)  # the smaller, I


def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), *args],
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    write_wake(tmp_path)
    done = run_cli("wake", str(tmp_path))
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["t_wake_ns", "swing_ratio", "swing_pp_ratio", "f_mhz", "t_head90_ns", "t_flag_ns", "amp_at_flag",
                     "ready_margin_ns", "all_high_ns"]


def test_cli_fails_without_the_waveform(tmp_path):
    done = run_cli("wake", str(tmp_path))
    assert done.returncode != 0 and done.stdout == ""


def test_cli_fails_on_a_garbled_waveform(tmp_path):
    write_wake(tmp_path)
    text = (tmp_path / "wake.txt").read_text().split("\n")
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "wake.txt").write_text("\n".join(text))
    done = run_cli("wake", str(tmp_path))
    assert done.returncode != 0 and done.stdout == ""


def test_cli_fails_on_an_unknown_bench(tmp_path):
    assert run_cli("nobench", str(tmp_path)).returncode != 0


# ---- settled levels (RC-7) ----------------------------------------------------------------------

def square_with_kicks(high=1.2, low=-1.2, kick=0.09, f=2.44e9, duty=0.5, step=1e-12, span=20e-9):
    """A differential output: square wave between high and low, 20 ps edges, and a spike of `kick`
    past the new level for 15 ps after each edge (the output inverter's Miller kick)."""
    t = np.arange(0.0, span, step)
    phase = np.mod(t * f, 1.0)
    edge = 20e-12 * f
    y = np.where(phase < duty, high, low).astype(float)
    rising = phase < edge
    y[rising] = low + (high - low) * phase[rising] / edge
    falling = (phase >= duty) & (phase < duty + edge)
    y[falling] = high - (high - low) * (phase[falling] - duty) / edge
    after_rise = (phase >= edge) & (phase < edge + 15e-12 * f)
    after_fall = (phase >= duty + edge) & (phase < duty + edge + 15e-12 * f)
    y[after_rise] += kick
    y[after_fall] -= kick
    return t, y


def test_settled_levels_leave_the_kick_out():
    t, y = square_with_kicks()
    high, low = measure.settled_levels(t, y)
    assert high == pytest.approx(1.2, abs=1e-3)
    assert low == pytest.approx(-1.2, abs=1e-3)
    assert y.max() - y.min() == pytest.approx(2.58, abs=1e-3)  # peak-to-peak counts both kicks


@pytest.mark.parametrize("high,low", [(1.1, -0.9), (0.9, -1.1)])
def test_settled_levels_are_not_swapped(high, low):
    t, y = square_with_kicks(high=high, low=low, duty=0.4)
    got_high, got_low = measure.settled_levels(t, y)
    assert got_high == pytest.approx(high, abs=1e-3)
    assert got_low == pytest.approx(low, abs=1e-3)


def test_settled_levels_of_a_window():
    t, y = square_with_kicks(span=40e-9)
    y = np.where(t < 20e-9, 0.5 * y, y)  # half the swing before 20 ns
    high, low = measure.settled_levels(t, y, 25e-9, 39.9e-9)
    assert high - low == pytest.approx(2.4, abs=2e-3)


def test_settled_levels_need_half_cycles():
    t = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.settled_levels(t, np.full_like(t, 0.7))
