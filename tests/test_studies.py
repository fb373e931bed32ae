from pathlib import Path

import pytest

from analysis import studies

CASES = Path(__file__).parent / "cases" / "studies"
ROWS = {"startup_ramp_100us.vref_overshoot_pct": {"name": "vref_overshoot_ramp_100us", "max": 0.5},
        "startup_ramp_100us.vce_max_v": {"name": "npn_vce_ramp_100us", "max": 1.5}}

OLD_DRIFT = """\
Old text.

.. list-table::
   :header-rows: 1

   * - corner
     - run
     - runs with figures
     - vbg worst (ppm/C)
     - seeds without figures
   * - typical
     - before the buffered output was added
     - 30 of 30
     - 21.56
     - none
   * - slow_cold
     - before the buffered output was added
     - 30 of 30
     - 30.38
     - none
"""


@pytest.fixture(autouse=True)
def cases(monkeypatch):
    monkeypatch.setattr(studies, "STUDIES", CASES)
    studies.REASONS.clear()


def test_vbg_peak_from_the_start_up_data():
    peak, at = studies.vbg_peak(CASES / "ramps/spec/startup_ramp_100us/slow_cold/startup.data")
    assert peak == pytest.approx(2.0)
    assert at == pytest.approx(95.0)


def test_ramp_row_with_a_missed_row():
    row, misses = studies.ramp_row("startup_ramp_100us", "slow_cold", CASES / "ramps/spec/startup_ramp_100us/slow_cold",
                                   ROWS)
    assert row == ["100 us", "slow_cold", "100 ns", "1.110", "10 uA, 10 pF", "0.2000", "10 uA, 50 pF", "2.00", "95.0",
                   "1.200", "q13, 0 uA, 50 pF", "vref_overshoot_ramp_100us missed, npn_vce_ramp_100us met"]
    assert misses == ["vref_overshoot_ramp_100us (1.110 % against at most 0.5 % at the 100 us ramp at slow_cold)"]


def test_failed_ramp_run_keeps_its_reason():
    row, misses = studies.ramp_row("startup_ramp_1us", "fast_hot", CASES / "ramps/spec/startup_ramp_1us/fast_hot", ROWS)
    assert row[:4] == ["startup_ramp_1us", "fast_hot", "",
                       "no figures (startup bench failed: startup_load10_cap10: timestep too small)"]
    assert len(row) == len(studies.RAMP_HEADER)
    assert misses == ["startup_ramp_1us at fast_hot gave no figures "
                      "(startup bench failed: startup_load10_cap10: timestep too small)"]


def test_durations_and_load_cases():
    assert [studies.duration(time) for time in (1e-3, 100e-6, 1e-6, 1000e-9, 20e-9)] == \
        ["1 ms", "100 us", "1 us", "1 us", "20 ns"]
    assert studies.load_text("load10_cap50") == "10 uA, 50 pF"
    with pytest.raises(studies.StudyError):
        studies.load_text("load10")
    with pytest.raises(studies.StudyError):
        studies.duration(1e-10)


def test_ramp_data_missing_or_garbled_fails(tmp_path):
    with pytest.raises(studies.StudyError):
        studies.vbg_peak(tmp_path / "startup.data")
    (tmp_path / "startup.data").write_text("0 0 0 0 0 0\n1e-6 nan 1e-6 0 1e-6 0\n")
    with pytest.raises(studies.StudyError):
        studies.vbg_peak(tmp_path / "startup.data")
    (tmp_path / "startup.data").write_text("0 0 0 0\n1e-6 1 1e-6 0\n")
    with pytest.raises(studies.StudyError):
        studies.vbg_peak(tmp_path / "startup.data")


def test_drift_row_of_vbg_and_vref():
    group = studies.samples(studies.runs("drift-mismatch-slow_cold", "drift", "drift-mismatch"), "slow_cold")
    row = dict(zip(studies.DRIFT_HEADER, studies.drift_row("slow_cold", group, "drift-mismatch-slow_cold")))
    assert row["runs with figures"] == "2 of 3"
    assert (row["vbg least (ppm/C)"], row["vbg mean (ppm/C)"], row["vbg worst (ppm/C)"]) == ("6.50", "19.00", "31.50")
    assert (row["vref least (ppm/C)"], row["vref mean (ppm/C)"], row["vref worst (ppm/C)"]) == ("8.50", "20.50", "32.50")
    assert row["vbg seeds over 30 ppm/C"] == "1"
    assert row["vref seeds over 30 ppm/C"] == "2"
    assert row["vbg slope (uV/C)"] == "-12.5 to 4.1"
    assert row["seeds without figures"].startswith("3 (drift bench failed: drift_trimmed, read at 300 us")


def test_drift_table_keeps_a_corner_not_run_again():
    rows = studies.read_table(studies.drift_mismatch(OLD_DRIFT))
    assert [row["corner"] for row in rows] == ["typical", "slow_cold"]
    assert rows[0]["run"] == "before the buffered output was added"
    assert rows[0]["vbg worst (ppm/C)"] == "21.56"
    assert rows[0]["vref worst (ppm/C)"] == ""
    assert rows[1]["run"] == "drift-mismatch-slow_cold"
    assert rows[1]["vbg worst (ppm/C)"] == "31.50"


def test_garbled_or_missing_table_fails():
    with pytest.raises(studies.StudyError):
        studies.read_table("no table here\n")
    with pytest.raises(studies.StudyError):
        studies.read_table(OLD_DRIFT.replace("     - 21.56\n", ""))


def test_sections_not_named_are_kept(monkeypatch):
    old = f"Studies\n=======\n\nIntro.\n\nCorner split\n------------\n\nKept as it was.\n\nDrift under mismatch\n" \
          f"--------------------\n\n{OLD_DRIFT}"
    text = studies.write(["drift"], old)
    sections = studies.page_sections(text)
    assert list(sections) == ["Drift under mismatch", "Corner split"]
    assert sections["Corner split"] == "Kept as it was.\n"
    assert "drift-mismatch-slow_cold" in sections["Drift under mismatch"]
    assert "Old text." not in sections["Drift under mismatch"]
    monkeypatch.setattr(studies, "STUDIES", CASES / "missing")
    with pytest.raises(studies.StudyError):
        studies.write(["ramps"], old)
    assert studies.main(["nonsense"]) == 1


def test_step_changes_pair_each_ramp_with_its_finer_run(tmp_path):
    coarse = CASES / "ramps/spec/startup_ramp_100us/slow_cold"
    fine = tmp_path / "slow_cold"
    fine.mkdir()
    (fine / "startup.data").write_bytes((coarse / "startup.data").read_bytes())
    log = (coarse / "command.log").read_text()
    (fine / "command.log").write_text(log.replace("step limit 100 ns", "step limit 20 ns")
                                      .replace("vref_overshoot_pct = 1.11000", "vref_overshoot_pct = 1.25000"))
    text = studies.step_changes([("startup_ramp_100us", "slow_cold", coarse)],
                                [("startup_ramp_100us_fine", "slow_cold", fine)], ROWS)
    assert "at the 100 us ramp from 1.110 to 1.250 % of overshoot" in text
    assert "(100 ns against 20 ns)" in text
    assert studies.step_changes([("startup_ramp_100us", "slow_cold", coarse)], [], ROWS) == ""
