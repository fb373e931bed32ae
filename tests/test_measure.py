import math

import numpy as np
import pytest

from hemcurve import design
from hemcurve.measure import (
    MeasureError,
    box_drift_ppm,
    largest_step_pct,
    reach_margin_pct,
    residual_pct,
    settling_error_pct,
)


# box drift

def parabola(points=330, curvature=2e-6):
    step = 165.0 / points
    temperature = -40.0 + step * np.arange(points + 1)
    voltage = 1.0 - curvature * (temperature - 42.5) ** 2
    mean = 1.0 - curvature * step**2 * points * (points + 2) / 12.0
    spread = curvature * 82.5**2
    return temperature, voltage, spread / (mean * 165.0) * 1e6


def test_drift_parabola():
    temperature, voltage, expected = parabola()
    assert expected == pytest.approx(82.88, abs=0.01)
    assert box_drift_ppm(temperature, voltage) == pytest.approx(expected, rel=1e-9)


def test_drift_unsorted_temperature():
    temperature, voltage, expected = parabola()
    order = np.random.default_rng(7).permutation(temperature.size)
    assert box_drift_ppm(temperature[order], voltage[order]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "temperature, voltage",
    [
        ([-40.0, 27.0, 125.0], [1.000, 1.003, 0.998]),
        ([-40.0, 27.0, 125.0], [0.998, 1.003, 1.000]),
        ([125.0, 27.0, -40.0], [1.003, 0.998, 1.000]),
    ],
)
def test_drift_worst_either_order(temperature, voltage):
    expected = 0.005 / ((1.000 + 1.003 + 0.998) / 3.0 * 165.0) * 1e6
    assert box_drift_ppm(temperature, voltage) == pytest.approx(expected, rel=1e-12)


def test_drift_two_points():
    assert box_drift_ppm([0.0, 100.0], [1.0, 1.001]) == pytest.approx(
        0.001 / (1.0005 * 100.0) * 1e6, rel=1e-12
    )


@pytest.mark.parametrize(
    "temperature, voltage, message",
    [
        ([27.0], [1.0], "2 points"),
        ([], [], "2 points"),
        ([-40.0, 27.0], [1.0, 1.0, 1.0], "2 points but voltage has 3"),
        ([-40.0, 27.0, 125.0], [1.0, math.nan, 1.0], "nan"),
        ([-40.0, math.inf, 125.0], [1.0, 1.0, 1.0], "inf"),
        ([27.0, 27.0, 27.0], [1.0, 1.001, 1.002], "every temperature"),
        ([[27.0, 28.0]], [[1.0, 1.0]], "one-dimensional"),
    ],
)
def test_drift_errors(temperature, voltage, message):
    with pytest.raises(MeasureError, match=message):
        box_drift_ppm(temperature, voltage)


# settling

def exponential(rising=True):
    tau = 1e-6
    time = np.arange(2001) * 1e-8
    if rising:
        voltage = 1.2 * (1.0 - np.exp(-time / tau))
    else:
        voltage = 1.0 + 0.5 * np.exp(-time / tau)
    return time, voltage


def test_settling_rising_exponential():
    time, voltage = exponential()
    expected = (math.exp(-3.0) - math.exp(-20.0)) / (1.0 - math.exp(-20.0)) * 100.0
    assert expected == pytest.approx(4.9787, abs=1e-4)
    assert settling_error_pct(time, voltage, time[300]) == pytest.approx(expected, rel=1e-9)


def test_settling_falling_exponential():
    time, voltage = exponential(rising=False)
    expected = 0.5 * (math.exp(-5.0) - math.exp(-20.0)) / (1.0 + 0.5 * math.exp(-20.0)) * 100.0
    assert settling_error_pct(time, voltage, time[500]) == pytest.approx(expected, rel=1e-9)


def test_settling_edge_sample():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    voltage = [0.5, 0.9, 1.05, 1.0, 1.0]
    assert settling_error_pct(time, voltage, 2.0) == pytest.approx(5.0, rel=1e-12)
    assert settling_error_pct(time, voltage, 2.5) == 0.0
    assert settling_error_pct(time, voltage, 1.5) == pytest.approx(5.0, rel=1e-12)
    assert settling_error_pct(time, voltage, 1.0) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize(
    "voltage", [[1.5, 1.0, 1.02, 1.0, 0.97, 1.0], [1.5, 1.0, 1.03, 1.0, 0.98, 1.0]]
)
def test_settling_worst_either_order(voltage):
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert settling_error_pct(time, voltage, 1.0) == pytest.approx(3.0, rel=1e-12)


def test_settling_final_from_last_sample():
    time = [0.0, 1.0, 2.0]
    voltage = [1.0, 1.0, 1.25]
    assert settling_error_pct(time, voltage, 0.0) == pytest.approx(20.0, rel=1e-12)


def test_settling_repeated_time_point():
    time = [0.0, 1.0, 1.0, 2.0]
    voltage = [1.0, 1.1, 1.0, 1.0]
    assert settling_error_pct(time, voltage, 1.0) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize(
    "time, voltage, t_from, message",
    [
        ([], [], 0.0, "no samples"),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 2.5, "ends at 2 s, before"),
        ([0.0, 2.0, 1.0, 3.0], [1.0, 1.0, 1.0, 1.0], 0.0, "goes back"),
        ([0.0, 1.0], [1.0, 1.0, 1.0], 0.0, "2 points but voltage has 3"),
        ([0.0, 1.0, 2.0], [1.0, math.nan, 1.0], 0.0, "nan"),
        ([0.0, 1.0, 2.0], [1.0, 0.5, 0.0], 0.0, "final value is zero"),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], math.nan, "t_from"),
    ],
)
def test_settling_errors(time, voltage, t_from, message):
    with pytest.raises(MeasureError, match=message):
        settling_error_pct(time, voltage, t_from)


# residual

def test_residual_known():
    assert residual_pct(1.0025, target=1.0) == pytest.approx(0.25, rel=1e-9)
    assert residual_pct(0.9975, target=1.0) == pytest.approx(0.25, rel=1e-9)
    assert residual_pct(1.2012, target=1.2) == pytest.approx(0.1, rel=1e-9)


def test_residual_default_target(monkeypatch):
    monkeypatch.setattr(design, "TARGET_V", 1.25)
    assert residual_pct(1.25) == 0.0
    assert residual_pct(1.26) == pytest.approx(0.8, rel=1e-9)


def test_residual_errors():
    with pytest.raises(MeasureError):
        residual_pct(math.nan, target=1.0)
    with pytest.raises(MeasureError):
        residual_pct("1,0", target=1.0)


# reach margin

@pytest.mark.parametrize(
    "vbg_max_code, vbg_min_code, expected",
    [
        (1.03, 0.99, 1.0),
        (1.01, 0.97, 1.0),
        (0.995, 0.96, -0.5),
        (1.04, 1.002, -0.2),
    ],
)
def test_reach_margin(vbg_max_code, vbg_min_code, expected):
    assert reach_margin_pct(vbg_max_code, vbg_min_code, target=1.0) == pytest.approx(
        expected, rel=1e-9
    )


def test_reach_margin_target():
    assert reach_margin_pct(1.23, 1.17, target=1.2) == pytest.approx(2.5, rel=1e-9)


# largest step

@pytest.mark.parametrize(
    "vbg, expected, pair",
    [
        ([0.996, 0.998, 1.0005, 1.0020, 1.0035], 0.25, (-1, 0)),
        ([0.996, 0.9975, 0.999, 1.0015, 1.0035], 0.25, (0, 1)),
        ([0.996, 0.998, 1.0005, 0.9970, 0.9985], 0.35, (0, 1)),
    ],
)
def test_step_worst_either_order(vbg, expected, pair):
    codes = [-2, -1, 0, 1, 2]
    percent, worst = largest_step_pct(codes, vbg, target=1.0)
    assert percent == pytest.approx(expected, rel=1e-9)
    assert worst == pair


def test_step_unsorted_codes():
    codes = [2, -2, 0, 1, -1]
    vbg = [1.0035, 0.996, 1.0005, 1.0020, 0.998]
    percent, worst = largest_step_pct(codes, vbg, target=1.0)
    assert percent == pytest.approx(0.25, rel=1e-9)
    assert worst == (-1, 0)


def test_step_target():
    percent, worst = largest_step_pct([0, 1], [1.2, 1.2024], target=1.2)
    assert percent == pytest.approx(0.2, rel=1e-9)
    assert worst == (0, 1)


@pytest.mark.parametrize(
    "codes, vbg, message",
    [
        ([0], [1.0], "2 codes"),
        ([0, 2, 3], [1.0, 1.001, 1.002], "0 and 2 are not adjacent"),
        ([0, 1, 1], [1.0, 1.001, 1.002], "1 and 1 are not adjacent"),
        ([0, 0.5], [1.0, 1.001], "integers"),
        ([0, 1], [1.0, 1.001, 1.002], "2 points but vbg has 3"),
        ([0, 1], [1.0, math.nan], "nan"),
    ],
)
def test_step_errors(codes, vbg, message):
    with pytest.raises(MeasureError, match=message):
        largest_step_pct(codes, vbg, target=1.0)


def _steps(tau_first, tau_second):
    time = np.linspace(0, 200e-6, 20001)
    voltage = np.full_like(time, 1.0)
    for start, tau in ((50e-6, tau_first), (150e-6, tau_second)):
        after = time > start
        voltage[after] = 1.0 + 0.1 * np.exp(-(time[after] - start) / tau) * (time[after] < start + 50e-6) + \
            (voltage[after] - 1.0) * (time[after] >= start + 50e-6)
    return time, voltage


def test_recovery_of_known_exponentials_in_both_orders():
    from hemcurve.measure import recovery_us

    # 0.1 v decaying to within 1 mv takes tau * ln(100)
    for first, second, worst in ((2e-6, 5e-6, 150e-6), (5e-6, 2e-6, 50e-6)):
        time, voltage = _steps(first, second)
        recovery, change = recovery_us(time, voltage, [50e-6, 150e-6], 45e-6, 1.0, 1e-3)
        assert recovery == pytest.approx(5e-6 * np.log(100) * 1e6, abs=0.02)
        assert change == worst


def test_recovery_not_reached_or_not_covered():
    from hemcurve.measure import recovery_us

    time, voltage = _steps(20e-6, 2e-6)
    with pytest.raises(MeasureError, match="not recovered"):
        recovery_us(time, voltage, [50e-6], 45e-6, 1.0, 1e-3)
    with pytest.raises(MeasureError, match="does not cover"):
        recovery_us(time, voltage, [190e-6], 45e-6, 1.0, 1e-3)
    with pytest.raises(MeasureError):
        recovery_us(time[::-1], voltage, [50e-6], 45e-6, 1.0, 1e-3)


# supply steps

LEVELS = [(100e-6, 140e-6), (140e-6, 180e-6)]
# the response starts a little after the supply edge, as a real output's does
DELAY = 0.1


def _line(first, second, before=0.6000, high=0.6006):
    """Two edges, each a jump of amplitude a onto the new level, decaying with tau."""
    time = np.linspace(0, 180e-6, 18001)
    voltage = np.full_like(time, before)
    for (start, end), (amplitude, tau), level in zip(LEVELS, (first, second), (high, before)):
        inside = time > start + DELAY * 1e-6
        voltage[inside] = level + amplitude * np.exp(-(time[inside] - start - DELAY * 1e-6) / tau)
    return time, voltage


def _expected(amplitude, tau, level, previous):
    """Peak and error 20 us on in %, times in us."""
    settled = level + amplitude * math.exp(-(40 - DELAY) / tau * 1e-6)
    jump = level + amplitude * math.exp(-0.01 / tau * 1e-6)
    peak = max(abs(jump - settled), abs(previous - settled)) / settled * 100
    error = abs(level + amplitude * math.exp(-(20 - DELAY) / tau * 1e-6) - settled) / settled * 100
    return peak, error


def test_line_steps_known_answer():
    from hemcurve.measure import line_steps

    time, voltage = _line((0.03, 5e-6), (-0.01, 5e-6))
    found = line_steps(time, voltage, LEVELS, 20e-6, 10e-6)
    peak, error = _expected(0.03, 5e-6, 0.6006, 0.6)
    assert peak == pytest.approx(4.98, abs=0.01)
    assert error == pytest.approx(0.0916, abs=1e-4)
    assert found["peak_pct"] == pytest.approx(peak, rel=1e-3)
    assert found["peak_edge"] == 0
    assert found["error_pct"] == pytest.approx(error, rel=1e-6)
    assert found["error_edge"] == 0
    change = 0.03 * (math.exp(-(30 - DELAY) / 5) - math.exp(-(40 - DELAY) / 5)) / 0.6006 * 100
    assert found["change_pct"] == pytest.approx(change, rel=1e-3)


@pytest.mark.parametrize("first, second, edges", [
    ((0.02, 4e-6), (-0.03, 8e-6), (1, 1)),
    ((-0.03, 8e-6), (0.02, 4e-6), (0, 0)),
    ((0.03, 4e-6), (-0.02, 8e-6), (0, 1)),
])
def test_line_steps_worst_either_order(first, second, edges):
    from hemcurve.measure import line_steps

    time, voltage = _line(first, second)
    found = line_steps(time, voltage, LEVELS, 20e-6, 10e-6)
    expected = [_expected(*first, 0.6006, 0.6), _expected(*second, 0.6, 0.6006)]
    assert (found["peak_edge"], found["error_edge"]) == edges
    assert found["peak_pct"] == pytest.approx(expected[edges[0]][0], rel=1e-3)
    assert found["error_pct"] == pytest.approx(expected[edges[1]][1], rel=1e-6)


def test_line_steps_unsettled_level():
    from hemcurve.measure import line_steps

    time, voltage = _line((0.03, 30e-6), (0.0, 5e-6))
    found = line_steps(time, voltage, LEVELS, 20e-6, 10e-6)
    settled = 0.6006 + 0.03 * math.exp(-(40 - DELAY) / 30)
    change = 0.03 * (math.exp(-(30 - DELAY) / 30) - math.exp(-(40 - DELAY) / 30)) / settled * 100
    assert change == pytest.approx(0.51, abs=0.01)
    assert found["change_pct"] == pytest.approx(change, rel=1e-3)


@pytest.mark.parametrize("levels, after, check, message", [
    ([], 20e-6, 10e-6, "no supply edge"),
    ([(100e-6, 115e-6)], 20e-6, 10e-6, "too short"),
    ([(100e-6, 140e-6)], 20e-6, 50e-6, "too short"),
    ([(140e-6, 200e-6)], 20e-6, 10e-6, "no reading at 0.0002"),
    ([(100e-6, 140e-6)], math.nan, 10e-6, "delay"),
])
def test_line_steps_refuses_bad_levels(levels, after, check, message):
    from hemcurve.measure import line_steps

    time, voltage = _line((0.03, 5e-6), (-0.01, 5e-6))
    with pytest.raises(MeasureError, match=message):
        line_steps(time, voltage, levels, after, check)


def test_line_steps_refuses_bad_waveforms():
    from hemcurve.measure import line_steps

    time, voltage = _line((0.03, 5e-6), (-0.01, 5e-6))
    broken = voltage.copy()
    broken[12000] = math.nan
    with pytest.raises(MeasureError, match="nan"):
        line_steps(time, broken, LEVELS, 20e-6, 10e-6)
    with pytest.raises(MeasureError, match="backwards"):
        line_steps(time[::-1], voltage, LEVELS, 20e-6, 10e-6)
    with pytest.raises(MeasureError, match="points"):
        line_steps(time[:-1], voltage, LEVELS, 20e-6, 10e-6)


def test_value_at_interpolates_inside_only():
    from hemcurve.measure import value_at

    assert value_at([0.0, 1.0, 3.0], [1.0, 2.0, 0.0], 2.0) == pytest.approx(1.0)
    assert value_at([0.0, 1.0, 3.0], [1.0, 2.0, 0.0], 0.25) == pytest.approx(1.25)
    with pytest.raises(MeasureError, match="no reading"):
        value_at([0.0, 1.0, 3.0], [1.0, 2.0, 0.0], 3.5)


# settled readings

@pytest.mark.parametrize("early, late", [
    ({"vbg": 1.000010, "vref": 0.600018}, {"vbg": 1.000012, "vref": 0.600010}),
    ({"vbg": 1.000012, "vref": 0.600010}, {"vbg": 1.000010, "vref": 0.600018}),
])
def test_settled_within_tolerance(early, late):
    from hemcurve.measure import settled

    assert settled(early, late, 10e-6) == late


@pytest.mark.parametrize("early, late, message", [
    ({"vbg": 1.0, "vref": 0.600000}, {"vbg": 1.0, "vref": 0.600012}, r"not settled: vref moved \+12.0 uV, more than 10 uV"),
    ({"vbg": 1.000025, "vref": 0.6}, {"vbg": 1.0, "vref": 0.600012}, r"vbg moved -25.0 uV, vref moved \+12.0 uV"),
    ({"vbg": 1.0}, {"vbg": 1.0, "vref": 0.6}, "readings of"),
    ({}, {}, "readings of"),
    ({"vref": 0.6}, {"vref": math.nan}, "late reading of vref"),
    ({"vref": "0,6"}, {"vref": 0.6}, "early reading of vref"),
])
def test_settled_refuses(early, late, message):
    from hemcurve.measure import settled

    with pytest.raises(MeasureError, match=message):
        settled(early, late, 10e-6)
