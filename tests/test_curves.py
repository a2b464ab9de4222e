# ---------------------------------------------------------------------------------------------------
# test_curves.py : datasheet curves, ripple spur and tuning table
# ---------------------------------------------------------------------------------------------------
import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
import curves  # noqa: E402
import sweep_table  # noqa: E402
from curves import CurveError  # noqa: E402

import matplotlib.image  # noqa: E402


def run(tmp_path, values="curves_values.csv", name="run"):
    """A signoff output folder: spec/values.csv from tests/cases and the netlists it simulated."""
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists" / "kit").mkdir(parents=True)
    for cell in ("qvco_core.spice", "buffer.schematic.spice", "detector.schematic.spice", "sg13g2_buf_1.schematic.spice"):
        (folder / "netlists" / cell).write_text("* netlist\n")
    if values:
        shutil.copy(CASES / values, folder / "spec" / "values.csv")
    return folder


# ---------------------------------------------------------------- ripple spur ------------------

def test_spur_known_answer():
    # 5 MHz/V x 1 mV = 5 kHz of deviation at 1 MHz: 20 log10(2.5e-3)
    assert curves.spur_dbc(5e6, 1e-3, 1e6) == pytest.approx(-52.04, abs=0.005)
    # 10 MHz/V x 10 mV at 100 kHz: index 1, sideband 0.5
    assert curves.spur_dbc(10e6, 10e-3, 100e3) == pytest.approx(-6.02, abs=0.005)
    # the sign of the slope does not change the sideband
    assert curves.spur_dbc(-5e6, 1e-3, 1e6) == curves.spur_dbc(5e6, 1e-3, 1e6)


def test_spur_needs_a_tone_and_pushing():
    for k, a, f in [(5e6, 0.0, 1e6), (5e6, 1e-3, 0.0), (0.0, 1e-3, 1e6)]:
        with pytest.raises(CurveError):
            curves.spur_dbc(k, a, f)


def test_ripple_table_of_the_case_values(tmp_path):
    # pushing 6.69 / 9.93 / 4.14 MHz/V typed into curves_values.csv
    folder = run(tmp_path)
    assert curves.main(["curves.py", "--runs", str(folder), "--out", str(tmp_path), "ripple"]) == 0
    text = (tmp_path / "ripple.md").read_text()
    assert "| corner | pushing (MHz/V) | 1 mV at 100 kHz | 1 mV at 1 MHz | 10 mV at 100 kHz | 10 mV at 1 MHz |" in text
    assert "| typ | 6.69 | -29.5 | -49.5 | -9.5 | -29.5 |" in text
    assert "| slow | 9.93 | -26.1 | -46.1 | -6.1 | -26.1 |" in text
    assert "| fast | 4.14 | -33.7 | -53.7 | -13.7 | -33.7 |" in text
    assert text.index("| typ |") < text.index("| slow |") < text.index("| fast |")
    assert "largest index in the table is 0.99 (slow, 10 mV at 100 kHz)" in " ".join(text.split())
    assert f"extracted qvco_core; schematic buffer, detector, run {folder})" in " ".join(text.split())


def test_ripple_names_only_the_run_with_pushing(tmp_path):
    wake = run(tmp_path, values=None, name="wake")
    (wake / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nwake_time,typ,125.5,ns,schematic\n")
    push = run(tmp_path, name="push")
    assert curves.main(["curves.py", "--runs", str(wake), "--runs", str(push), "--out", str(tmp_path), "ripple"]) == 0
    text = " ".join((tmp_path / "ripple.md").read_text().split())
    assert f"run {push})" in text and f"run {wake}" not in text


def test_ripple_largest_index_in_both_orders(tmp_path):
    for name, (typ, slow) in {"a": (3.0, 8.0), "b": (8.0, 3.0)}.items():
        folder = run(tmp_path, values=None, name=name)
        (folder / "spec" / "values.csv").write_text(
            f"row,where,value,unit,netlist\npushing,typ,{typ},MHz/V,schematic\npushing,slow,{slow},MHz/V,schematic\n")
        out = tmp_path / f"out_{name}"
        out.mkdir()
        assert curves.main(["curves.py", "--runs", str(folder), "--corner", "typ", "--corner", "slow",
                            "--out", str(out), "ripple"]) == 0
        corner = "slow" if slow > typ else "typ"
        text = " ".join((out / "ripple.md").read_text().split())
        assert f"largest index in the table is 0.80 ({corner}, 10 mV at 100 kHz)" in text


def test_ripple_missing_values_fails_naming_the_file(tmp_path, capsys):
    folder = run(tmp_path, values=None)
    assert curves.main(["curves.py", "--runs", str(folder), "--out", str(tmp_path), "ripple"]) == 1
    assert str(folder / "spec" / "values.csv") in capsys.readouterr().err
    assert not (tmp_path / "ripple.md").exists()


def test_ripple_garbled_values_fails(tmp_path, capsys):
    folder = run(tmp_path, values="curves_values_garbled.csv")
    assert curves.main(["curves.py", "--runs", str(folder), "--out", str(tmp_path), "ripple"]) == 1
    assert "line 4: garbled value '9.9e'" in capsys.readouterr().err


def test_ripple_corner_without_pushing_fails(tmp_path):
    folder = run(tmp_path)
    with pytest.raises(CurveError, match="no pushing figure at cold"):
        curves.figure_by_corner([str(folder)], "pushing", "MHz/V", ["typ", "cold"])


def test_values_reject_a_second_figure_and_a_wrong_unit(tmp_path):
    path = tmp_path / "values.csv"
    for body, match in [("pushing,typ,6.69,MHz/V,schematic\npushing,typ,7.0,MHz/V,schematic\n", "second pushing"),
                        ("pushing,typ,6.69,kHz/V,schematic\n", "not MHz/V"),
                        ("pushing,typ,6.69,MHz/V\n", "4 fields for 5"),
                        ("pushing,typ,nan,MHz/V,schematic\n", "not finite")]:
        (tmp_path / "spec").mkdir(exist_ok=True)
        (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + body)
        with pytest.raises(CurveError, match=match):
            curves.figure_by_corner([str(tmp_path)], "pushing", "MHz/V", ["typ"])
    path.write_text("row,value\n")
    with pytest.raises(CurveError, match="first line"):
        curves.read_values(str(path))


# ---------------------------------------------------------------- phase noise ------------------

def test_phase_noise_case_read_and_drawn(tmp_path):
    offset, level = curves.read_phase_noise(CASES / "curves_model_pn.csv")
    assert len(offset) == 7
    assert level[offset == 1e6][0] == pytest.approx(-118.0)
    # -20 dB a decade, as typed
    assert np.polyfit(np.log10(offset), level, 1)[0] == pytest.approx(-20.0, abs=0.01)
    folder = run(tmp_path)
    for corner in ("typ", "slow", "fast"):
        (folder / "spec" / "model" / corner).mkdir(parents=True)
        shutil.copy(CASES / "curves_model_pn.csv", folder / "spec" / "model" / corner / "model_pn.csv")
    assert curves.main(["curves.py", "--runs", str(folder), "--out", str(tmp_path), "phase_noise"]) == 0
    assert matplotlib.image.imread(tmp_path / "phase_noise.png").shape[:2] == (400, 600)


def test_phase_noise_missing_run_fails_naming_the_file(tmp_path, capsys):
    folder = run(tmp_path)
    assert curves.main(["curves.py", "--runs", str(folder), "--out", str(tmp_path), "phase_noise"]) == 1
    assert str(folder / "spec" / "model" / "typ" / "model_pn.csv") in capsys.readouterr().err
    assert not (tmp_path / "phase_noise.png").exists()


def test_phase_noise_garbled_fails():
    with pytest.raises(CurveError, match="line 6: garbled number"):
        curves.read_phase_noise(CASES / "curves_model_pn_garbled.csv")


def test_phase_noise_offsets_must_rise(tmp_path):
    path = tmp_path / "model_pn.csv"
    path.write_text("offset_hz,l_dbc\n1e6,-118\n1e5,-98\n")
    with pytest.raises(CurveError, match="rising"):
        curves.read_phase_noise(path)


# ---------------------------------------------------------------- mismatch ---------------------

def test_mismatch_case_read():
    corners, first = curves.read_mismatch(CASES / "curves_mismatch.md")
    assert list(corners) == ["typ", "slow"]
    assert list(corners["typ"][1]) == [91.0, 86.5, 92.5]
    assert list(corners["slow"][0]) == [90.0, 89.5]
    assert first.startswith("Generated by `make mismatch`")


def test_mismatch_drawn(tmp_path):
    assert curves.main(["curves.py", "--mismatch", str(CASES / "curves_mismatch.md"), "--out", str(tmp_path), "mismatch"]) == 0
    assert matplotlib.image.imread(tmp_path / "mismatch.png").shape[:2] == (400, 600)


def test_mismatch_garbled_and_missing_fail(tmp_path):
    with pytest.raises(CurveError, match="line 12: garbled seed row"):
        curves.read_mismatch(CASES / "curves_mismatch_garbled.md")
    with pytest.raises(CurveError, match="nothing.md"):
        curves.read_mismatch(tmp_path / "nothing.md")
    short = tmp_path / "short.md"
    short.write_text("### typ, 3 seeds\n\n| 1 | 90.00 | 91.00 |\n")
    with pytest.raises(CurveError, match="lists 1 seeds, its heading 3"):
        curves.read_mismatch(short)


# ---------------------------------------------------------------- wake -------------------------

def wake_run(tmp_path, wake_edges=1):
    """A wake.txt of known shape: WAKE at 20 ns, the enables after it, outputs at 2.5 GHz in quadrature."""
    folder = run(tmp_path)
    point = folder / "spec" / "wake" / "typ"
    point.mkdir(parents=True)
    t = np.arange(0, 60e-9, 10e-12)
    step = lambda at: 1.2 * (t > at)  # noqa: E731
    wake = step(20e-9) if wake_edges == 1 else step(20e-9) - step(30e-9) + step(40e-9)
    phase = 2 * math.pi * 2.5e9 * t
    columns = {"time": t, "v(vdd)": np.full_like(t, 1.2), "v(wake)": wake, "v(en_core)": step(22e-9),
               "v(amp_ok)": step(35e-9), "v(en_buf)": step(37e-9), "v(ready)": step(45e-9), "v(timeout)": 0 * t,
               "v(oip)": 0.6 + 0.6 * np.sin(phase), "v(oin)": 0.6 - 0.6 * np.sin(phase),
               "v(oqp)": 0.6 - 0.6 * np.cos(phase), "v(oqn)": 0.6 + 0.6 * np.cos(phase),
               "v(xdut.ip)": 0.35 * np.sin(phase), "v(xdut.in)": -0.35 * np.sin(phase),
               "v(xdut.qp)": -0.35 * np.cos(phase), "v(xdut.qn)": 0.35 * np.cos(phase)}
    np.savetxt(point / "wake.txt", np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    return folder


def test_wake_drawn(tmp_path):
    folder = wake_run(tmp_path)
    assert curves.main(["curves.py", "--runs", str(folder), "--out", str(tmp_path), "wake"]) == 0
    assert matplotlib.image.imread(tmp_path / "wake.png").shape[:2] == (500, 600)


def test_wake_twice_fails(tmp_path):
    folder = wake_run(tmp_path, wake_edges=2)
    with pytest.raises(CurveError, match="WAKE rises 2 times"):
        curves.draw_wake([str(folder)], "typ", str(tmp_path))


def test_wake_without_its_figure_fails(tmp_path):
    folder = wake_run(tmp_path)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(CurveError, match="no wake_time figure at typ"):
        curves.draw_wake([str(folder)], "typ", str(tmp_path))


def test_wake_missing_column_fails(tmp_path):
    folder = wake_run(tmp_path)
    path = folder / "spec" / "wake" / "typ" / "wake.txt"
    path.write_text(path.read_text().replace("v(ready)", "v(rdy)", 1))
    with pytest.raises(CurveError, match="no column v\\(ready\\)"):
        curves.draw_wake([str(folder)], "typ", str(tmp_path))


# ---------------------------------------------------------------- tuning sweep -----------------

def tuning_mhz(code, mv):
    """Known curve: 40 MHz a code, -150 MHz/V."""
    return 2700.0 - 40.0 * code - 0.15 * (mv - 200)


def tuning_out(tmp_path, codes=range(8), length=32e-9, shift=0.0):
    out = tmp_path / "tuning"
    run(tmp_path, values=None, name="tuning")
    t = np.arange(0, length + 1e-15, 4e-12)
    for code in codes:
        folder = out / "spec" / "tuning" / f"typ_code_{code}.0"
        folder.mkdir(parents=True)
        for mv in sweep_table.TUNING_MV:
            wave = 0.7 * np.sin(2 * math.pi * tuning_mhz(code, mv) * 1e6 * t + shift)
            np.savetxt(folder / f"tuning_v{mv}.txt", np.column_stack([t, wave]), header="time vi_tank", comments="")
    return out


def test_tuning_table_known_curve(tmp_path):
    out = tuning_out(tmp_path)
    freq = sweep_table.tuning_frequencies(str(out))
    assert freq[(4, 600)] == pytest.approx(tuning_mhz(4, 600), abs=0.1)
    assert freq[(7, 1000)] == pytest.approx(tuning_mhz(7, 1000), abs=0.1)
    text = sweep_table.tuning(str(out))
    # code 4: 2540 at 0.2 V to 2420 at 1.0 V, margin min(2400 - 2420, 2540 - 2483.5) = -20
    assert "| 4 | 2540.0 | 2510.0 | 2480.0 | 2450.0 | 2420.0 | 120.0 | -20.0 |" in text
    # code 6: 2460 to 2340, margin min(60, -23.5)
    assert "| 6 | 2460.0 | 2430.0 | 2400.0 | 2370.0 | 2340.0 | 120.0 | -23.5 |" in text
    # code 5: 2500 to 2380, margin min(20, 16.5): the one code covering
    assert "Codes covering 2400 to 2483.5 MHz: 5; best code 5, +16.5 MHz." in text
    assert "| 4 | -150 | -150 | -150 | -150 |" in text


def test_tuning_drawn(tmp_path):
    out = tuning_out(tmp_path)
    assert curves.main(["curves.py", "--tuning", str(out), "--out", str(tmp_path), "tuning"]) == 0
    for name in ("tuning.png", "kvco.png"):
        assert matplotlib.image.imread(tmp_path / name).shape[:2] == (400, 600)


def test_tuning_missing_code_and_short_run_fail(tmp_path):
    with pytest.raises(sweep_table.SweepError, match="no run of code 7 at typ"):
        sweep_table.tuning_frequencies(str(tuning_out(tmp_path / "a", codes=range(7))))
    with pytest.raises(sweep_table.SweepError, match="short of 32 ns"):
        sweep_table.tuning_frequencies(str(tuning_out(tmp_path / "b", length=25e-9)))


def test_tuning_missing_folder_fails_naming_it(tmp_path, capsys):
    assert curves.main(["curves.py", "--tuning", str(tmp_path / "none"), "--out", str(tmp_path), "tuning"]) == 1
    assert str(tmp_path / "none" / "spec" / "tuning") in capsys.readouterr().err


def test_unknown_figure_is_refused():
    with pytest.raises(SystemExit):
        curves.main(["curves.py", "layout"])
