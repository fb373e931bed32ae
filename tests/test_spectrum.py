import numpy as np
import pytest

from hemcurve.measure import MeasureError, band_minimum, value_at_frequency, worst_case

GRID = np.logspace(0, 7, 141)


def notch(at, depth=40.0):
    return depth + 20 * (np.log10(GRID) - np.log10(at)) ** 2


def test_value_on_a_slope():
    rising = 60 + 20 * np.log10(GRID)
    assert value_at_frequency(GRID, rising, 1) == pytest.approx(60, abs=1e-9)
    assert value_at_frequency(GRID, rising, 10e3) == pytest.approx(140, abs=1e-9)
    # between samples the axis is logarithmic
    assert value_at_frequency(GRID, rising, 3e4) == pytest.approx(60 + 20 * np.log10(3e4), abs=1e-9)


def test_value_outside_the_sweep():
    with pytest.raises(MeasureError, match="outside the sweep"):
        value_at_frequency(GRID, notch(3e4), 0.5)
    with pytest.raises(MeasureError, match="outside the sweep"):
        value_at_frequency(GRID, notch(3e4), 2e7)


@pytest.mark.parametrize("at", [3.3e4, 1.27e6, 45.0])
def test_minimum_between_samples(at):
    least, where = band_minimum(GRID, notch(at), 1, 10e6)
    assert least == pytest.approx(40, abs=1e-6)
    assert where == pytest.approx(at, rel=1e-6)


def test_minimum_inside_the_band_only():
    values = notch(3.3e4)
    values[GRID > 1e6] -= 100
    least, where = band_minimum(GRID, values, 1, 1e6)
    assert least == pytest.approx(40, abs=1e-6)
    assert where == pytest.approx(3.3e4, rel=1e-6)


def test_minimum_at_a_band_edge():
    falling = 140 - 20 * np.log10(GRID)
    least, where = band_minimum(GRID, falling, 1, 10e3)
    assert (least, where) == (pytest.approx(60), pytest.approx(10e3))


@pytest.mark.parametrize("frequency, values, low, high", [
    (GRID, notch(3e4), 0.1, 10e6),
    (GRID, notch(3e4), 1e3, 1e2),
    (GRID[::-1], notch(3e4), 1, 10e6),
    (GRID, np.where(GRID > 1e3, np.nan, 40.0), 1, 10e6),
    (GRID[:-1], notch(3e4), 1, 1e6),
])
def test_minimum_refuses_bad_input(frequency, values, low, high):
    with pytest.raises(MeasureError):
        band_minimum(frequency, values, low, high)


@pytest.mark.parametrize("figures", [
    {"load0_cap10": 12.5, "load10_cap10": -1.25, "load0_cap50": 3.0},
    {"load0_cap50": 3.0, "load10_cap10": -1.25, "load0_cap10": 12.5},
])
def test_worst_case_either_order(figures):
    assert worst_case(figures) == ("load10_cap10", -1.25)
    assert worst_case(figures, lowest=False) == ("load0_cap10", 12.5)


@pytest.mark.parametrize("figures", [{}, {"load0_cap10": float("nan")}, {"load0_cap10": "high"}])
def test_worst_case_refuses_bad_input(figures):
    with pytest.raises(MeasureError):
        worst_case(figures)
