from pathlib import Path

import numpy as np
import pytest

from benches import psrr
from hemcurve import simulate
from hemcurve.reading import WrdataError

# the deck beside it: a high pass at vbg with its corner at 1 MHz, and a tank at vref that
# passes 1 % of vdda at its resonance
TANK = Path(__file__).parent / "cases" / "psrr_tank.wrdata"
R1, R2, L1, C1 = 99e3, 1e3, 1e-3, 40e-9
RESONANCE = 1 / (2 * np.pi * np.sqrt(L1 * C1))


def tank_db(frequency):
    omega = 2 * np.pi * frequency
    return 20 * np.log10(abs(1 + R1 * (1 / R2 + 1j * (omega * C1 - 1 / (omega * L1)))))


def high_pass_db(frequency):
    ratio = frequency / (1 / (2 * np.pi * 1e3 * 159.155e-12))
    return -20 * np.log10(ratio / np.sqrt(1 + ratio ** 2))


def test_rejection_of_both_outputs():
    frequency, vbg, vref = psrr.rejection(TANK)
    assert frequency[0] == 1 and frequency[-1] == pytest.approx(10e6)
    assert vbg[0] == pytest.approx(high_pass_db(1.0), abs=1e-6)
    assert vref[0] == pytest.approx(tank_db(1.0), abs=1e-6)


def test_vref_figures_of_the_tank():
    frequency, _, vref = psrr.rejection(TANK)
    found = psrr.vref_figures(frequency, vref)
    assert found["dc"] == pytest.approx(tank_db(1.0), abs=1e-3)
    assert found["10k"] == pytest.approx(tank_db(10e3), abs=0.05)
    assert found["min"] == pytest.approx(40.0, abs=0.05)
    assert found["min_hz"] == pytest.approx(RESONANCE, rel=0.01)


def test_vbg_read_at_10_hz_not_1_hz():
    frequency, vbg, _ = psrr.rejection(TANK)
    readings = {label: psrr.measure.value_at_frequency(frequency, vbg, at) for label, at in psrr.VBG_POINTS}
    assert readings["dc"] == pytest.approx(high_pass_db(10.0), abs=1e-3)
    assert readings["1hz"] - readings["dc"] == pytest.approx(20, abs=0.01)


def test_every_load_case_has_its_run_and_point():
    lines = psrr.controls()
    assert [name for _, _, name in psrr.cases()] == ["load0_cap10", "load0_cap50", "load10_cap10", "load10_cap50"]
    runs = [index for index, line in enumerate(lines) if line.startswith("ac dec 20 1 1e+07")]
    assert len(runs) == 4
    assert lines[runs[2] - 2:runs[2]] == ["alter rvref = 0.06meg", "alter cvref = 10p"]
    assert lines.count("wrdata psrr.data vdb(vbg) vdb(vref)") == 1
    assert "print vbg_op_load10_cap50 vref_op_load10_cap50" in lines


def test_missing_or_garbled_run(tmp_path):
    with pytest.raises(WrdataError, match="not found"):
        psrr.rejection(tmp_path / "none.data")
    garbled = tmp_path / "garbled.data"
    garbled.write_text(TANK.read_text().replace("e+00 ", "e+0x ", 1))
    with pytest.raises(WrdataError):
        psrr.rejection(garbled)
    shifted = tmp_path / "shifted.data"
    rows = [line.split() for line in TANK.read_text().splitlines()]
    rows[3][2] = "1.5e+00"
    shifted.write_text("\n".join(" ".join(row) for row in rows))
    with pytest.raises(simulate.SimulationError, match="different frequencies"):
        psrr.rejection(shifted)
