import numpy as np
import pytest

from hemcurve.margins import MarginError, mos_margin, npn_margin, overshoot_pct, peak_after, settling_error_pct, worst


def test_mos_margin_in_each_sense():
    assert mos_margin(True, drain=2.9, source=3.3, vdsat=0.15) == pytest.approx(0.25)
    assert mos_margin(True, drain=2.9, source=3.3, vdsat=-0.15) == pytest.approx(0.25)
    assert mos_margin(False, drain=0.5, source=0.2, vdsat=0.1) == pytest.approx(0.2)


def test_mos_biased_backwards_is_negative():
    assert mos_margin(True, drain=3.3, source=2.9, vdsat=0.15) == pytest.approx(-0.55)
    assert mos_margin(False, drain=0.2, source=0.5, vdsat=0.1) == pytest.approx(-0.4)


def test_npn_margin():
    assert npn_margin(base=1.0, collector=0.9) == pytest.approx(0.2)
    assert npn_margin(base=1.0, collector=1.6) == pytest.approx(0.9)
    assert npn_margin(base=0.7, collector=0.7) == pytest.approx(0.3)


@pytest.mark.parametrize("values", [{"xmp5": 0.12, "xmp13": 0.31}, {"xmp13": 0.31, "xmp5": 0.12}])
def test_worst_in_either_order(values):
    assert worst(values) == ("xmp5", 0.12)
    assert worst(values, largest=True) == ("xmp13", 0.31)


@pytest.mark.parametrize("values, message", [
    ({}, "no values"),
    ({"xmp5": float("nan")}, "xmp5 is nan"),
    ({"xmp5": "0.1.2"}, "not a number"),
])
def test_worst_refuses_empty_or_garbled(values, message):
    with pytest.raises(MarginError, match=message):
        worst(values)


def test_settling_error_either_side():
    assert settling_error_pct(1.0, 1.004, 0.999) == pytest.approx(0.4)
    assert settling_error_pct(1.0, 1.001, 0.994) == pytest.approx(0.6)
    with pytest.raises(MarginError, match="zero"):
        settling_error_pct(0.0, 0.1, -0.1)
    with pytest.raises(MarginError, match="lowest value"):
        settling_error_pct(1.0, 1.001, None)


def test_peak_after_ignores_the_ramp():
    time = np.linspace(0, 10e-6, 11)
    first = np.where(time < 5e-6, 0.9, 0.1)
    second = np.where(time < 5e-6, 0.0, 0.3)
    assert peak_after(time, {"q1": first, "q2": second}, 5e-6) == ("q2", pytest.approx(0.3))
    assert peak_after(time, {"q2": second, "q1": first}, 0.0) == ("q1", pytest.approx(0.9))


@pytest.mark.parametrize("time, waveform, message", [
    (np.linspace(0, 10e-6, 3), np.zeros(2), "points"),
    (np.array([0, 2e-6, 1e-6]), np.zeros(3), "backwards"),
    (np.linspace(0, 1e-6, 3), np.zeros(3), "before"),
    (np.linspace(0, 10e-6, 3), np.array([0, 0, np.nan]), "not finite"),
])
def test_peak_after_refuses_bad_waveforms(time, waveform, message):
    with pytest.raises(MarginError, match=message):
        peak_after(time, {"q1": waveform}, 5e-6)


def test_overshoot_above_the_final_value():
    assert overshoot_pct(0.6, 0.603) == pytest.approx(0.5)
    assert overshoot_pct(0.6, 0.6015) == pytest.approx(0.25)
    assert overshoot_pct(0.6, 0.6) == 0.0


@pytest.mark.parametrize("final, peak, message", [
    (0.603, 0.6, "below the final value"),
    (0.0, 0.1, "zero"),
    (0.6, None, "highest value"),
    ("0.6.1", 0.61, "final value"),
    (0.6, float("nan"), "highest value is nan"),
])
def test_overshoot_refuses_bad_values(final, peak, message):
    with pytest.raises(MarginError, match=message):
        overshoot_pct(final, peak)
