import re
from pathlib import Path

import numpy as np
import pytest

from hemcurve import design
from hemcurve.reading import (
    ReadingError,
    WrdataError,
    parse_log,
    parse_number,
    read_log,
    read_volts,
    read_wrdata,
)

CASES = Path(__file__).parent / "cases"


# readings

@pytest.mark.parametrize(
    "reading, volts",
    [
        ("vbg = 1.00234e+00", 1.00234),
        ("  v(vbg)   =   9.98700e-01  ", 0.9987),
        ("1.0021", 1.0021),
        ("+1.5", 1.5),
        ("5e-1", 0.5),
        (1.002, 1.002),
        (1, 1.0),
        (np.float64(0.999), 0.999),
    ],
)
def test_reading_known(reading, volts):
    assert read_volts(reading) == pytest.approx(volts, rel=1e-12)


@pytest.mark.parametrize("reading", ["", "   ", "vbg =", "vbg = ", "= "])
def test_reading_empty(reading):
    with pytest.raises(ReadingError):
        read_volts(reading)


@pytest.mark.parametrize(
    "reading",
    [
        "1.0.2",
        "1,002",
        "nan",
        "inf",
        "-inf",
        "--",
        "vbg = 1.0.2",
        "vbg = 1,002",
        "vbg = nan",
        "vbg = --",
        "vbg = 1.0e",
        "vbg = 1.0 V",
        "vbg = 1.0 = 2.0",
        "vbg = failed",
        "0x1p0",
        "1e999",
    ],
)
def test_reading_garbled(reading):
    with pytest.raises(ReadingError, match=re.escape(repr(reading))):
        read_volts(reading)


@pytest.mark.parametrize("reading", [float("nan"), float("inf"), True, None, [1.0]])
def test_reading_not_a_voltage(reading):
    with pytest.raises(ReadingError):
        read_volts(reading)


@pytest.mark.parametrize("reading", ["0.49999", "1.50001", "-1.0", "vbg = 3.3", 0.0, 1.6])
def test_reading_out_of_range(reading):
    with pytest.raises(ReadingError, match="outside the plausible range"):
        read_volts(reading)


def test_reading_bounds_inclusive():
    assert read_volts(design.READING_MIN_V) == design.READING_MIN_V
    assert read_volts(design.READING_MAX_V) == design.READING_MAX_V


def test_reading_bounds_override():
    assert read_volts("2.0", maximum=2.5) == 2.0
    with pytest.raises(ReadingError):
        read_volts("0.9", minimum=0.95)


def test_reading_bounds_from_design(monkeypatch):
    monkeypatch.setattr(design, "READING_MAX_V", 1.1)
    with pytest.raises(ReadingError):
        read_volts("1.2")


def test_number_strict():
    assert parse_number("-2.5e-3") == -2.5e-3
    assert parse_number(".5") == 0.5
    with pytest.raises(ReadingError):
        parse_number("1.2.3")


# wrdata tables

def test_wrdata_ngspice_case():
    pairs = read_wrdata(CASES / "rc_step.wrdata", vectors=2)
    assert len(pairs) == 2
    (time_in, v_in), (time_out, v_out) = pairs
    assert time_in.shape == (69,)
    np.testing.assert_array_equal(time_in, time_out)
    assert time_in[0] == 0.0
    assert time_in[-1] == pytest.approx(5e-6)
    assert v_in[-1] == 1.0

    # rc of 1 us, so 1 - exp(-5) at the end
    assert v_out[-1] == pytest.approx(1.0 - np.exp(-5.0), abs=1e-4)


def test_wrdata_separate_x_columns(tmp_path):
    path = tmp_path / "two.wrdata"
    path.write_text(" 0 1.0 10 2.0\n 1 1.1 20 2.2\n\n 2 1.2 30 2.4 \n")
    (x_first, y_first), (x_second, y_second) = read_wrdata(path)
    np.testing.assert_array_equal(x_first, [0, 1, 2])
    np.testing.assert_array_equal(y_first, [1.0, 1.1, 1.2])
    np.testing.assert_array_equal(x_second, [10, 20, 30])
    np.testing.assert_array_equal(y_second, [2.0, 2.2, 2.4])


def test_wrdata_complex_ngspice_case():
    (frequency, v_in), (frequency_out, v_out) = read_wrdata(
        CASES / "rc_ac.wrdata", vectors=2, complex_data=True
    )
    assert frequency.shape == (7,)
    np.testing.assert_array_equal(frequency, frequency_out)
    np.testing.assert_allclose(v_in, 1.0 + 0.0j)

    # single pole at 1 / (2 pi 1 us)
    expected = 1.0 / (1.0 + 2j * np.pi * frequency * 1e-6)
    np.testing.assert_allclose(v_out, expected, rtol=1e-6)


def test_wrdata_complex_needs_triples(tmp_path):
    path = tmp_path / "pairs.wrdata"
    path.write_text("0 1.0 0 2.0\n")
    with pytest.raises(WrdataError, match="triples"):
        read_wrdata(path, complex_data=True)


def test_wrdata_complex_read_as_real_is_refused():
    with pytest.raises(WrdataError, match="3 vectors, expected 2"):
        read_wrdata(CASES / "rc_ac.wrdata", vectors=2)


def test_wrdata_missing(tmp_path):
    with pytest.raises(WrdataError, match="not found"):
        read_wrdata(tmp_path / "absent.wrdata")


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_wrdata_empty(tmp_path, text):
    path = tmp_path / "empty.wrdata"
    path.write_text(text)
    with pytest.raises(WrdataError, match="no data"):
        read_wrdata(path)


@pytest.mark.parametrize(
    "text, message",
    [
        ("0 1.0\n1 1.1 2\n", "3 columns"),
        ("0 1.0 0 2.0\n1 1.1\n", "2 columns, expected 4"),
        ("0 1.0 2\n", "x, y pairs"),
        ("0 1.0\n1 abc\n", "abc"),
        ("0 1.0\n1 nan\n", "nan"),
        ("0 1.0\n1 1,1\n", "1,1"),
        ("time v(out)\n0 1.0\n", "time"),
    ],
)
def test_wrdata_garbled(tmp_path, text, message):
    path = tmp_path / "bad.wrdata"
    path.write_text(text)
    with pytest.raises(WrdataError, match=message):
        read_wrdata(path)


def test_wrdata_garbled_names_line(tmp_path):
    path = tmp_path / "bad.wrdata"
    path.write_text("0 1.0\n1 1.1\n2 x\n")
    with pytest.raises(WrdataError, match=r"bad\.wrdata:3"):
        read_wrdata(path)


def test_wrdata_vector_count(tmp_path):
    path = tmp_path / "one.wrdata"
    path.write_text("0 1.0\n1 1.1\n")
    with pytest.raises(WrdataError, match="1 vectors, expected 2"):
        read_wrdata(path, vectors=2)


# ngspice logs

def test_log_ngspice_case():
    values = read_log(CASES / "rc_step.log", ["vfin"])
    assert values == {"vfin": pytest.approx(0.993286, rel=1e-9)}


def test_log_failed_measure_is_missing():
    with pytest.raises(ReadingError, match="vlate"):
        read_log(CASES / "rc_step.log", ["vfin", "vlate"])


def test_log_missing_file(tmp_path):
    with pytest.raises(ReadingError, match="not found"):
        read_log(tmp_path / "absent.log", ["vbg"])


def test_log_names():
    text = (
        "vbg                 =  1.002340e+00\n"
        "iddq = 1.21e-05 at= 2.0e-04\n"
        "comment line\n"
        "other = junk\n"
    )
    assert parse_log(text, ["VBG", "iddq"]) == {"vbg": 1.00234, "iddq": 1.21e-05}
    assert parse_log(text) == {"vbg": 1.00234, "iddq": 1.21e-05}


@pytest.mark.parametrize("value", ["1,002", "1.0.2", "nan", "--", "failed", ""])
def test_log_garbled_requested(value):
    with pytest.raises(ReadingError, match="garbled value for 'vbg'"):
        parse_log(f"vbg = {value}\n", ["vbg"])


def test_log_garbled_other_name_ignored():
    assert parse_log("vbg = 1.0\nother = 1,2\n", ["vbg"]) == {"vbg": 1.0}


def test_log_missing_name():
    with pytest.raises(ReadingError, match="no value for idd"):
        parse_log("vbg = 1.0\n", ["vbg", "idd"])


def test_log_conflicting_repeat():
    assert parse_log("vbg = 1.0\nvbg = 1.0\n", ["vbg"]) == {"vbg": 1.0}
    with pytest.raises(ReadingError, match="twice"):
        parse_log("vbg = 1.0\nvbg = 1.1\n", ["vbg"])
