import numpy as np
import pytest

from hemcurve.measure import MeasureError, gain_margin, phase_margin


def two_pole(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact(dc_gain, first, second):
    grid = np.logspace(0, 9, 2_000_001)
    magnitude = np.abs(two_pole(grid, dc_gain, first, second))
    crossing = grid[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


@pytest.mark.parametrize("second", [1e5, 1e6, 1e7])
def test_two_pole_margin_and_crossing(second):
    frequency = np.logspace(0, 9, 361)
    margin, crossing, dc_db = phase_margin(frequency, two_pole(frequency, 1e4, 10.0, second))
    expected_margin, expected_crossing = exact(1e4, 10.0, second)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    assert dc_db == pytest.approx(20 * np.log10(abs(two_pole(1.0, 1e4, 10.0, second))), abs=1e-6)


def test_second_pole_lowers_margin():
    frequency = np.logspace(0, 9, 361)
    near, _, _ = phase_margin(frequency, two_pole(frequency, 1e4, 10.0, 1e5))
    far, _, _ = phase_margin(frequency, two_pole(frequency, 1e4, 10.0, 1e7))
    assert near < 60 < 85 < far


def test_inverted_loop_is_not_read_as_the_same_margin():
    frequency = np.logspace(0, 9, 361)
    gain = two_pole(frequency, 1e4, 10.0, 1e6)
    right, _, _ = phase_margin(frequency, gain)
    inverted, _, _ = phase_margin(frequency, -gain)
    assert abs(inverted - right) == pytest.approx(180, abs=1)


def test_gain_below_one_at_start():
    frequency = np.logspace(0, 9, 91)
    with pytest.raises(MeasureError, match="below 1"):
        phase_margin(frequency, two_pole(frequency, 0.5, 10.0, 1e6))


def test_gain_never_below_one():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(frequency, two_pole(frequency, 1e9, 10.0, 1e6))


@pytest.mark.parametrize("frequency, gain", [
    (np.array([1.0, 10.0, 100.0]), np.array([10.0, 1.0])),
    (np.array([1.0, np.nan, 100.0]), np.array([10.0, 1.0, 0.1])),
    (np.array([1.0, 100.0, 10.0]), np.array([10.0, 1.0, 0.1])),
    (np.array([1.0]), np.array([10.0])),
])
def test_garbled_inputs(frequency, gain):
    with pytest.raises(MeasureError):
        phase_margin(frequency, gain)


def three_pole(frequency, dc_gain=1e4):
    return dc_gain / ((1 + 1j * frequency / 10.0) * (1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e6))


def test_gain_margin_of_three_poles():
    frequency = np.logspace(0, 9, 361)
    margin, at, crossed = gain_margin(frequency, three_pole(frequency))
    grid = np.logspace(4, 7, 3_000_001)
    phase = np.degrees(np.arctan(grid / 10.0) + np.arctan(grid / 1e5) + np.arctan(grid / 1e6))
    exact_at = grid[np.argmin(np.abs(phase - 180))]
    assert crossed
    assert at == pytest.approx(exact_at, rel=0.02)
    assert margin == pytest.approx(-20 * np.log10(abs(three_pole(exact_at))), abs=0.2)


def test_gain_margin_falls_with_gain():
    frequency = np.logspace(0, 9, 361)
    high, _, _ = gain_margin(frequency, three_pole(frequency, 1e4))
    low, _, _ = gain_margin(frequency, three_pole(frequency, 2e4))
    assert high - low == pytest.approx(20 * np.log10(2), abs=0.05)


def test_gain_margin_of_an_inverted_loop_raises():
    frequency = np.logspace(0, 9, 361)
    assert gain_margin(frequency, three_pole(frequency))[0] > 10
    with pytest.raises(MeasureError, match="sign is wrong"):
        gain_margin(frequency, -three_pole(frequency))


def test_gain_margin_without_a_crossing_is_a_bound_at_the_end():
    frequency = np.logspace(0, 9, 361)
    margin, at, crossed = gain_margin(frequency, two_pole(frequency, 1e4, 10.0, 1e6))
    assert not crossed
    assert at == frequency[-1]
    assert margin == pytest.approx(-20 * np.log10(abs(two_pole(1e9, 1e4, 10.0, 1e6))), abs=1e-9)


@pytest.mark.parametrize("frequency, gain", [
    (np.array([1.0, 10.0, 100.0]), np.array([10.0, 1.0])),
    (np.array([1.0, np.nan, 100.0]), np.array([10.0, 1.0, 0.1])),
    (np.array([1.0, 100.0, 10.0]), np.array([10.0, 1.0, 0.1])),
    (np.array([1.0, 10.0, 100.0]), np.array([10.0, 0.0, 0.1])),
    (np.array([1.0]), np.array([10.0])),
])
def test_gain_margin_garbled_inputs(frequency, gain):
    with pytest.raises(MeasureError):
        gain_margin(frequency, gain)
