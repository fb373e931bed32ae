import numpy as np
import pytest

from analysis import datasheet
from hemcurve.reading import ReadingError, WrdataError


def folder(tmp_path, log):
    path = tmp_path / "drift" / "spec" / "drift" / "typical"
    path.mkdir(parents=True)
    (path / "command.log").write_text(log)
    return path


def test_drift_curve_joins_the_two_halves(tmp_path):
    path = folder(tmp_path, "sweep: dc walk, 1 C steps\ntrim_code = 0\n")
    (path / "hot.data").write_text("27 1.0 27 0.60\n28 1.1 28 0.66\n29 1.2 29 0.72\n")
    (path / "cold.data").write_text("27 1.0 27 0.60\n26 0.9 26 0.54\n25 0.8 25 0.48\n")
    temperature, vbg, vref = datasheet.drift_curve(datasheet.run_folder(tmp_path, "drift", "drift", "typical"))
    assert list(temperature) == [25, 26, 27, 28, 29]
    assert list(vbg) == [0.8, 0.9, 1.0, 1.1, 1.2]
    assert list(vref) == [0.48, 0.54, 0.60, 0.66, 0.72]


def test_drift_curve_refuses_a_half_with_vbg_alone(tmp_path):
    path = folder(tmp_path, "sweep: dc walk, 1 C steps\n")
    (path / "hot.data").write_text("27 1.0\n28 1.1\n")
    (path / "cold.data").write_text("27 1.0\n26 0.9\n")
    with pytest.raises(WrdataError, match="expected 2"):
        datasheet.drift_curve(path)


def test_drift_curve_from_power_ups_in_deck_order(tmp_path):
    path = folder(tmp_path, "sweep: power-up, 5 C grid, because the dc walk found a jump\n")
    for index, (temperature, vbg) in enumerate([(-40, 1.001), (-35, 1.002)] + [(30 + 5 * n, 1.0) for n in range(9)]):
        (path / f"drift_powered_{index}.sp").write_text(f"t\n.control\noption temp={temperature}\n.endc\n")
        (path / f"drift_powered_{index}.log").write_text(f"vbg_settled = {vbg}\nvref_settled = {vbg * 0.6}\n")
    temperature, vbg, vref = datasheet.drift_curve(path)
    assert list(temperature[:3]) == [-40, -35, 30] and temperature[-1] == 70
    assert vbg[0] == 1.001 and vbg[1] == 1.002
    assert vref[0] == pytest.approx(0.6006)


def test_drift_curve_refuses_a_log_without_method_or_data(tmp_path):
    path = folder(tmp_path, "trim_code = 0\n")
    with pytest.raises(datasheet.DatasheetError, match="no sweep method"):
        datasheet.drift_curve(path)
    (path / "command.log").write_text("sweep: power-up, 5 C grid\n")
    with pytest.raises(datasheet.DatasheetError, match="neither"):
        datasheet.drift_curve(path)


def test_missing_run(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no run of trim"):
        datasheet.run_folder(tmp_path, "typical", "trim", "typical")


def test_trim_curve_skips_the_reading(tmp_path):
    values = [1.0005] + [1.0 + 0.0017 * code for code in range(-16, 16)]
    (tmp_path / "trim_codes.log").write_text("".join(f"vbg_{index} = {value}\n" for index, value in enumerate(values)))
    codes, vbg, reading = datasheet.trim_curve(tmp_path)
    assert reading == 1.0005
    assert codes[0] == -16 and codes[-1] == 15
    assert vbg[16] == pytest.approx(1.0) and vbg[0] == pytest.approx(1.0 - 16 * 0.0017)
    (tmp_path / "trim_codes.log").write_text("vbg_0 = 1.0\n")
    with pytest.raises(ReadingError, match="no value"):
        datasheet.trim_curve(tmp_path)


def test_startup_current_is_drawn_from_vdda(tmp_path):
    (tmp_path / "startup.data").write_text("0 0 0 0 0 0\n1e-6 0.5 1e-6 -2e-5 1e-6 0.1\n")
    time, vbg, current, vref = datasheet.startup_wave(tmp_path)
    assert np.allclose(current, [0, 2e-5])
    assert np.allclose(vref, [0, 0.1])
    (tmp_path / "startup.data").write_text("0 0 0 0 0 0\n1e-6 0.5 1e-6 -2e-5 2e-6 0.1\n")
    with pytest.raises(datasheet.DatasheetError, match="different time points"):
        datasheet.startup_wave(tmp_path)


def test_settling_time_is_the_last_point_outside_the_band():
    time = np.arange(6.0)
    assert datasheet.settling_time(time, np.array([0, 0.5, 0.995, 1.02, 0.999, 1.0])) == 3
    assert datasheet.settling_time(time, np.ones(6)) == 0


def test_supply_rejection_of_both_outputs(tmp_path):
    (tmp_path / "psrr.data").write_text("10 -90 10 -70\n1000 -60 1000 -40\n")
    frequency, vbg, vref = datasheet.supply_rejection(tmp_path)
    assert list(frequency) == [10, 1000]
    assert list(vbg) == [90, 60] and list(vref) == [70, 40]
    (tmp_path / "psrr.data").write_text("10 -90\n1000 -60\n")
    with pytest.raises(WrdataError, match="expected 2"):
        datasheet.supply_rejection(tmp_path)
