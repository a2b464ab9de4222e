# ---------------------------------------------------------------------------------------------------
# test_model.py : the model's equations on cases of known answer
# ---------------------------------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bench  # noqa: E402
import qvco  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
KT = 1.380649e-23 * 300.0


# ---------------------------------------------------------------- lone RLC tank ---------------

def lone_tank(capacitance=1.7e-12, half_l=1.6667e-9, half_r=0.5, mutual=0.5, passive_g=1.0e-3, pair=0.9e-3):
    """A tank with no coupling: G(A) = passive_g - pair / A, C fixed."""
    return qvco.Tank((0.3, 0.4), [passive_g - pair / 0.3, passive_g - pair / 0.4], [capacitance, capacitance],
                     wire=0.0, inductor=(half_l, half_r, mutual), well=0.0, body=0.0, delta_c=0.0, pair_small=5e-3)


def test_lone_tank_frequency_and_amplitude():
    capacitance, inductance, series = 1.7e-12, 1.6667e-9 * 1.5, 0.5
    tank = lone_tank()
    found, amplitude = qvco.solve_quadrature(tank)
    # series R-L in parallel with C: w^2 = 1/(L C) - (R/L)^2
    expected = math.sqrt(1 / (inductance * capacitance) - (series / inductance) ** 2) / (2 * math.pi)
    assert found == pytest.approx(expected, rel=1e-6)
    inductor_g = (1 / (series + 2j * math.pi * found * inductance)).real
    assert amplitude == pytest.approx(0.9e-3 / (1.0e-3 + inductor_g), rel=1e-6)


def test_lone_tank_phase_noise_is_leesons():
    f0, resistance, capacitance, amplitude = 2.44e9, 800.0, 1.7e-12, 0.36
    phase = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    gamma = qvco.isf(phase, amplitude * np.cos(phase))
    for offset in (1e5, 1e6, 3e6):
        model = qvco.phase_noise_dbc([offset], [(4 * KT / resistance, qvco.rms(gamma))], capacitance * amplitude)[0]
        quality = 2 * math.pi * f0 * resistance * capacitance
        power = amplitude ** 2 / (2 * resistance)
        leeson = 10 * math.log10(2 * KT / power * (f0 / (2 * quality * offset)) ** 2)
        assert model == pytest.approx(leeson, abs=0.5)
    # 20 dB a decade, and 4 q_max^2 would read 3 dB low
    low = qvco.phase_noise_dbc([1e5, 1e6], [(4 * KT / resistance, qvco.rms(gamma))], capacitance * amplitude)
    assert low[0] - low[1] == pytest.approx(20.0, abs=1e-9)


# ---------------------------------------------------------------- ISF -------------------------

def test_isf_of_a_cosine_is_minus_sine():
    phase = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    gamma = qvco.isf(phase, 0.37 * np.cos(phase))
    assert np.max(np.abs(gamma + np.sin(phase))) < 0.02
    assert qvco.rms(gamma) == pytest.approx(1 / math.sqrt(2), rel=0.02)
    flipped = qvco.isf(phase, -0.37 * np.cos(phase))
    assert np.max(np.abs(flipped - np.sin(phase))) < 0.02


def test_isf_from_a_sampled_waveform():
    frequency = 2.44e9
    t = np.arange(0, 10e-9, 1e-12)
    phase, wave = qvco.one_cycle(t, 0.72 * np.sin(2 * np.pi * frequency * t), frequency, 8)
    assert 0.5 * (wave.max() - wave.min()) == pytest.approx(0.72, rel=1e-3)
    gamma = qvco.isf(phase, wave)
    assert np.max(np.abs(gamma - np.cos(phase))) < 0.02


def test_isf_of_a_flat_waveform_fails():
    phase = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    with pytest.raises(qvco.ModelError):
        qvco.isf(phase, np.zeros(64))


def test_pair_modulation_balance_and_switching():
    alpha1, alpha2, head = qvco.pair_modulation(np.array([0.0, 1.0, -1.0]), 0.2)
    assert alpha1[0] == pytest.approx(1.0) and alpha2[0] == pytest.approx(1.0) and head[0] == pytest.approx(0.0)
    assert alpha1[1] == pytest.approx(0.0) and alpha2[2] == pytest.approx(0.0)
    assert head[1] == pytest.approx(0.5) and head[2] == pytest.approx(-0.5)


# ---------------------------------------------------------------- phasors and coupling -------

def test_fundamental_of_a_known_sine():
    frequency = 2.44e9
    t = np.arange(0, 5e-9, 0.5e-12)
    y = 0.3 * np.cos(2 * np.pi * frequency * t - math.radians(30)) + 1e-3
    phasor = qvco.fundamental(t, y, frequency, 1e-9, 4)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-30.0, abs=0.1)


def test_coupling_raises_the_frequency_of_the_lagging_mode():
    plain = lone_tank()
    coupled = lone_tank()
    coupled.well, coupled.body, coupled.delta_c = 0.55 * np.exp(-0.6j), 1.0e-3, 0.0
    assert qvco.solve_quadrature(coupled)[0] > qvco.solve_quadrature(plain)[0]


def test_lock_lag_grows_with_capacitance_on_core_i():
    tank = lone_tank()
    tank.well, tank.body, tank.delta_c = 0.55 * np.exp(-0.6j), 1.0e-3, 10e-15
    f0, a0 = qvco.solve_quadrature(tank)
    assert qvco.quadrature_lag(tank, 0.0, f0, a0) == pytest.approx(90.0, abs=1e-6)
    assert qvco.lock_sensitivity(tank, f0, a0) != 0


# ---------------------------------------------------------------- worst case and spread -------

def test_frequency_error_takes_the_largest_magnitude_in_either_order():
    transistors = {"a": 2400e6, "b": 2500e6}
    for model in ({"a": 2424e6, "b": 2475e6}, {"a": 2376e6, "b": 2525e6}):
        errors = qvco.frequency_errors_pct(model, transistors)
        assert bench.largest_magnitude(list(errors.values())) == pytest.approx(1.0)
    errors = qvco.frequency_errors_pct({"a": 2424e6, "b": 2500e6}, transistors)
    assert errors["a"] == pytest.approx(1.0) and errors["b"] == pytest.approx(0.0)
    assert bench.largest_magnitude(list(reversed(list(errors.values())))) == pytest.approx(1.0)


def test_frequency_error_with_a_missing_point_fails():
    with pytest.raises(qvco.ModelError):
        qvco.frequency_errors_pct({"a": 2400e6}, {"a": 2400e6, "b": 2500e6})


def test_quadrature_sigma_adds_instances_in_power():
    assert qvco.quadrature_sigma({"x": (4, 0.5), "y": (9, 0.1)}) == pytest.approx(math.sqrt(4 * 0.25 + 9 * 0.01))
    with pytest.raises(qvco.ModelError):
        qvco.quadrature_sigma({})


# ---------------------------------------------------------------- simulation output ----------

def test_raw_file_is_read():
    vectors = bench.read_raw(os.path.join(CASES, "model_noise_ok.txt"))
    assert list(vectors["frequency"]) == [1e9, 2e9]
    totals = bench.device_totals(vectors)
    assert set(totals) == {"n.x1.nr1", "rd"}
    assert totals["rd"][1] == pytest.approx(3e-9)


@pytest.mark.parametrize("name", ["model_noise_garbled.txt", "model_noise_short.txt", "model_missing.txt"])
def test_garbled_or_missing_raw_file_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_raw(os.path.join(CASES, name))


def test_missing_drive_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.drive_admittance(str(tmp_path / "drive.txt"), 2.44e9)


def test_value_missing_from_a_log_fails():
    with pytest.raises(bench.BenchError):
        bench.printed("kw_re = 0.44\nkw_im = nan-ish\n", "kw_im")
    with pytest.raises(bench.BenchError):
        bench.printed("kw_re = 0.44\n", "yq_re")


def test_bench_with_a_garbled_netlist_exits_non_zero(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(open(os.path.join(CASES, "model_cells_garbled.spice")).read())
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "pn_1m_dbc" not in done.stdout and "f_err_pct" not in done.stdout
