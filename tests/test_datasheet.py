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


def test_startup_wave_of_a_named_case(tmp_path):
    (tmp_path / "startup_load10_cap50.data").write_text("0 0 0 0 0 0\n1e-6 0.5 1e-6 -3e-5 1e-6 0.2\n")
    time, vbg, current, vref = datasheet.startup_wave(tmp_path, "startup_load10_cap50")
    assert np.allclose(current, [0, 3e-5]) and np.allclose(vref, [0, 0.2])
    with pytest.raises(WrdataError, match="not found"):
        datasheet.startup_wave(tmp_path)


def test_supply_rejection_at_a_named_load(tmp_path):
    (tmp_path / "psrr_load10_cap10.data").write_text("1 -100 1 -80\n10 -95 10 -50\n")
    frequency, vbg, vref = datasheet.supply_rejection(tmp_path, "load10_cap10")
    assert list(vbg) == [100, 95] and list(vref) == [80, 50]
    (tmp_path / "psrr_load0_cap10.data").write_text("1 -100 1 -80\n10 -95 20 -50\n")
    with pytest.raises(datasheet.DatasheetError, match="different frequencies"):
        datasheet.supply_rejection(tmp_path, "load0_cap10")


def test_line_wave_keeps_vbg_and_vref_apart(tmp_path):
    (tmp_path / "line_load0_cap50.data").write_text("0 1.0 0 0.6\n1e-6 1.09 1e-6 0.61\n")
    time, vbg, vref = datasheet.line_wave(tmp_path, "load0_cap50")
    assert list(vbg) == [1.0, 1.09] and list(vref) == [0.6, 0.61]
    (tmp_path / "line_load0_cap50.data").write_text("0 1.0 0 0.6\n1e-6 1.09 2e-6 0.61\n")
    with pytest.raises(datasheet.DatasheetError, match="different time points"):
        datasheet.line_wave(tmp_path, "load0_cap50")
    (tmp_path / "line_load10_cap50.data").write_text("0 1.0 0 0.6\n1e-6 1.09 1e-6 x\n")
    with pytest.raises(WrdataError, match="unreadable"):
        datasheet.line_wave(tmp_path, "load10_cap50")


def system_run(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "system.data").write_text("".join(f"{time:g} 1.0 {time:g} {0.6 - 0.05 * (time == 130e-6)}\n"
                                                  for time in (0, 120e-6, 130e-6, 300e-6)))


def test_code_load_wave_is_timed_from_the_load(tmp_path):
    system_run(tmp_path, "second_load_at        =  1.275e-04\nvref_code_second_pct = 2.5e-03\n")
    time, vbg, vref, error = datasheet.code_load_wave(tmp_path)
    assert time[0] == pytest.approx(-127.5e-6) and time[2] == pytest.approx(2.5e-6)
    assert vref[2] == pytest.approx(0.55) and error == pytest.approx(0.0025)


def test_code_load_wave_refuses_a_missing_or_misplaced_load(tmp_path):
    system_run(tmp_path, "vref_code_second_pct = 2.5e-03\n")
    with pytest.raises(ReadingError, match="second_load_at"):
        datasheet.code_load_wave(tmp_path)
    system_run(tmp_path, "second_load_at = 4e-04\nvref_code_second_pct = 2.5e-03\n")
    with pytest.raises(datasheet.DatasheetError, match="outside the run"):
        datasheet.code_load_wave(tmp_path)
    system_run(tmp_path, "second_load_at = failed\nvref_code_second_pct = 2.5e-03\n")
    with pytest.raises(ReadingError, match="garbled"):
        datasheet.code_load_wave(tmp_path)


def test_system_runs_by_load(tmp_path):
    assert datasheet.system_point("slow_cold", "load10_cap10") == "slow_cold_vref_cap_10p_vref_load_60k"
    assert datasheet.system_point("typical", "load0_cap50") == "typical_vref_cap_50p_vref_load_1t"
    path = tmp_path / "corners" / "spec" / "system" / "typical"
    path.mkdir(parents=True)
    (path / "run.log").write_text("vbg_v = 0.9956\n")
    assert datasheet.run_folder(tmp_path, "corners", "system", "typical", "run.log") == path
    with pytest.raises(datasheet.DatasheetError, match="no run of system"):
        datasheet.run_folder(tmp_path, "corners", "system", "typical")


def test_deviation_from_the_value_at_a_time():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.6, 0.6, 0.63, 0.597])
    assert np.allclose(datasheet.deviation_pct(time, wave, 1.0), [0, 0, 5, -0.5])
    assert np.allclose(datasheet.deviation_pct(time, wave, 2.5), (wave / 0.6135 - 1) * 100)
    with pytest.raises(datasheet.DatasheetError, match="zero"):
        datasheet.deviation_pct(time, np.zeros(4), 1.0)
    with pytest.raises(datasheet.measure.MeasureError, match="no reading"):
        datasheet.deviation_pct(time, wave, 4.0)


@pytest.mark.parametrize("order", [(2.7, 3.3, 3.6), (3.6, 2.7, 3.3)])
def test_line_regulation_from_low_to_high_supply(order):
    values = {2.7: 0.99740, 3.3: 0.99745, 3.6: 0.99758}
    change, per_volt = datasheet.line_regulation({vdd: values[vdd] for vdd in order})
    assert change == pytest.approx(180e-6)
    assert per_volt == pytest.approx(200e-6)
    falling = {2.7: 0.6001, 3.6: 0.6}
    assert datasheet.line_regulation(falling)[0] == pytest.approx(-100e-6)


def test_line_regulation_needs_two_supplies():
    with pytest.raises(datasheet.DatasheetError, match="two supplies"):
        datasheet.line_regulation({3.3: 0.9974})
