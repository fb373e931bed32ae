import pytest

from hemcurve import design
from hemcurve.reading import ReadingError
from hemcurve.trim import (
    TrimRangeError,
    actual_lsb,
    bits_to_code,
    code_to_bits,
    step_factor,
    trim_code,
    trimmed_vbg,
)

# Known answers use their own constants, so they hold while the values in
# hemcurve.design are still being settled from circuit runs.
TARGET = 1.000
LSB = 0.0017
PTAT = 0.50
CONSTANTS = dict(target=TARGET, lsb=LSB, ptat=PTAT, code_min=-16, code_max=15)


def sample_curve(other, ptat, factor, lsb=LSB):
    # vbg of one sample, with its ptat part and its step both scaled by factor
    return {code: other + ptat * factor + code * lsb * factor for code in range(-16, 16)}


def best_code(curve, target=TARGET):
    return min(curve, key=lambda code: abs(curve[code] - target))


def untrimmed_for(exact, lsb=LSB, ptat=PTAT, target=TARGET):
    # reading whose ideal fractional code is exact
    return target - exact * lsb / (1.0 + exact * lsb / ptat)


# step scaling

def test_step_factor_known():
    assert step_factor(1.05, target=TARGET, ptat=PTAT) == pytest.approx(1.10, rel=1e-12)
    assert step_factor(0.95, target=TARGET, ptat=PTAT) == pytest.approx(0.90, rel=1e-12)
    assert actual_lsb(1.05, **dict(target=TARGET, lsb=LSB, ptat=PTAT)) == pytest.approx(
        0.00187, rel=1e-12
    )


def test_step_factor_nonpositive():
    with pytest.raises(ValueError, match="ptat current"):
        step_factor(0.6, target=TARGET, ptat=0.4)


# known curves in both directions

def test_reading_high_gives_negative_code():
    factor = 1.0 + 0.012 / PTAT
    curve = sample_curve(TARGET - PTAT, PTAT, factor)
    code = trim_code(curve[0], **CONSTANTS)
    assert code == -7
    assert code == best_code(curve)


def test_reading_low_gives_positive_code():
    factor = 1.0 - 0.015 / PTAT
    curve = sample_curve(TARGET - PTAT, PTAT, factor)
    code = trim_code(curve[0], **CONSTANTS)
    assert code == 9
    assert code == best_code(curve)


def test_nominal_reading_gives_zero():
    assert trim_code("vbg = 1.00000e+00", **CONSTANTS) == 0
    assert trim_code(TARGET + 0.4 * LSB, **CONSTANTS) == 0
    assert trim_code(TARGET - 0.6 * LSB, **CONSTANTS) == 1


def test_trimmed_vbg_known():
    volts = trimmed_vbg(1.012, -7, target=TARGET, lsb=LSB, ptat=PTAT)
    assert volts == pytest.approx(1.012 - 7 * LSB * 1.024, rel=1e-12)


# ptat current 10 % high

def test_ptat_high_step_correction():
    ptat = 0.20
    factor = 1.10
    constants = dict(CONSTANTS, ptat=ptat)
    curve = sample_curve(TARGET - ptat, ptat, factor)
    step = LSB * factor
    assert curve[0] == pytest.approx(1.02, rel=1e-12)

    corrected = trim_code(curve[0], **constants)
    uncorrected = trim_code(curve[0], step_correction=False, **constants)
    assert corrected == -11
    assert uncorrected == -12
    assert corrected == best_code(curve)

    residual = abs(curve[corrected] - TARGET)
    residual_uncorrected = abs(curve[uncorrected] - TARGET)
    assert residual <= 0.5 * step
    assert residual_uncorrected > 0.5 * step
    assert residual_uncorrected > 2.0 * residual

    predicted = trimmed_vbg(curve[0], corrected, target=TARGET, lsb=LSB, ptat=ptat)
    assert predicted == pytest.approx(curve[corrected], rel=1e-12)


def test_ptat_high_beyond_range():
    factor = 1.10
    curve = sample_curve(TARGET - PTAT, PTAT, factor)
    with pytest.raises(TrimRangeError, match="needs code -27") as caught:
        trim_code(curve[0], **CONSTANTS)
    assert caught.value.code == -27


# range edges

@pytest.mark.parametrize("exact, code", [(15.49, 15), (-16.49, -16), (14.51, 15), (-15.51, -16)])
def test_edge_inside(exact, code):
    assert trim_code(untrimmed_for(exact), **CONSTANTS) == code


@pytest.mark.parametrize("exact, needed", [(15.51, 16), (-16.51, -17), (20.2, 20), (-25.7, -26)])
def test_edge_outside(exact, needed):
    with pytest.raises(TrimRangeError, match=f"needs code {needed},") as caught:
        trim_code(untrimmed_for(exact), **CONSTANTS)
    assert caught.value.code == needed


def test_bad_readings():
    with pytest.raises(ReadingError):
        trim_code("vbg = 1,002", **CONSTANTS)
    with pytest.raises(ReadingError):
        trim_code("", **CONSTANTS)
    with pytest.raises(ReadingError):
        trim_code(1.6, **CONSTANTS)


# defaults from hemcurve.design

def test_defaults_from_design():
    reading = design.TARGET_V + 3 * design.LSB_V
    assert trim_code(reading) == trim_code(
        reading,
        target=design.TARGET_V,
        lsb=design.LSB_V,
        ptat=design.PTAT_V,
        code_min=design.CODE_MIN,
        code_max=design.CODE_MAX,
    )


def test_defaults_read_at_call(monkeypatch):
    monkeypatch.setattr(design, "TARGET_V", 1.0)
    monkeypatch.setattr(design, "LSB_V", 0.002)
    monkeypatch.setattr(design, "PTAT_V", 0.5)
    assert trim_code(1.01) == -5
    monkeypatch.setattr(design, "LSB_V", 0.001)
    assert trim_code(1.01) == -10


# trim word

@pytest.mark.parametrize(
    "code, bits",
    [
        (0, [0, 0, 0, 0, 0]),
        (1, [1, 0, 0, 0, 0]),
        (5, [1, 0, 1, 0, 0]),
        (15, [1, 1, 1, 1, 0]),
        (-1, [1, 1, 1, 1, 1]),
        (-6, [0, 1, 0, 1, 1]),
        (-16, [0, 0, 0, 0, 1]),
    ],
)
def test_bits_known(code, bits):
    assert code_to_bits(code, code_min=-16, code_max=15) == bits
    assert bits_to_code(bits, code_min=-16, code_max=15) == code


def test_bits_round_trip():
    for code in range(-16, 16):
        assert bits_to_code(code_to_bits(code, code_min=-16, code_max=15),
                            code_min=-16, code_max=15) == code


@pytest.mark.parametrize("code", [16, -17, 31, -32])
def test_bits_code_out_of_range(code):
    with pytest.raises(TrimRangeError, match=f"code {code} is outside"):
        code_to_bits(code, code_min=-16, code_max=15)


@pytest.mark.parametrize("code", [1.0, "3", None, True])
def test_bits_code_not_integer(code):
    with pytest.raises(TrimRangeError):
        code_to_bits(code, code_min=-16, code_max=15)


@pytest.mark.parametrize("bits", [[0, 0, 0, 0], [0, 0, 0, 0, 0, 0], [0, 2, 0, 0, 0], [0, 0.5, 0, 0, 0]])
def test_bits_bad_word(bits):
    with pytest.raises(TrimRangeError):
        bits_to_code(bits, code_min=-16, code_max=15)


def test_bits_range_not_twos_complement():
    with pytest.raises(ValueError, match="two's complement"):
        code_to_bits(0, code_min=-15, code_max=15)
