from pathlib import Path

import pytest

from crossings import report

CASES = Path(__file__).parent / "cases" / "crossings"
OVERSHOOT = {"name": "vref_overshoot", "figure": "startup.vref_overshoot_pct", "max": 0.5, "unit": "%"}
MARGIN = {"name": "buffer_phase_margin", "figure": "buffer.pm_deg", "min": 45, "unit": "deg"}
FUNCTION = {"name": "function_vref_corners", "figure": "system.vref_v", "min": 0.582, "max": 0.618, "unit": "V"}
CODE_LOAD = {"name": "vref_code_load", "figure": "system.vref_code_error_pct", "max": 1, "unit": "%",
             "at": {"vref_load": ["1t", "60k"], "vref_cap": ["10p", "50p"]}}
CLEAR = {"name": "clear_ok", "figure": "system.clear_ok", "min": 1}
CODE_AT_POWER_UP = {"name": "startup_code_load", "figure": "power_up_code.error_pct", "max": 1, "unit": "%",
                    "at": {"vdd": 3.6, "tap_word": [15, 31]}}


def test_labels_and_folders_as_signoff_names_them():
    assert report.points(FUNCTION, "sf_cold") == ["sf_cold"]
    assert report.points(CODE_LOAD, "sf_cold") == [
        "sf_cold vref_cap=10p vref_load=1t", "sf_cold vref_cap=10p vref_load=60k",
        "sf_cold vref_cap=50p vref_load=1t", "sf_cold vref_cap=50p vref_load=60k"]
    assert report.folder(Path("out"), "system", "sf_cold vref_cap=10p vref_load=1t") == \
        Path("out/spec/system/sf_cold_vref_cap_10p_vref_load_1t")


def test_figures_of_a_deck_log_and_a_command_log():
    found = report.figures_of((CASES / "system_plain" / "run.log").read_text())
    assert found["vref_v"] == ["5.982000e-01"]
    assert found["held_high"] == ["1.4901e-06", "5.8295e-03"]
    assert "doing" not in found and "temp" not in found
    found = report.figures_of("worst vref case: load10_cap50\nvref_overshoot_pct = 0.31000\nvce_max_v = 1.1292\n")
    assert found == {"vref_overshoot_pct": ["0.31000"], "vce_max_v": ["1.1292"]}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_of_the_runs_in_either_order(order):
    values = {"a": {"vref_overshoot_pct": ["0.2"], "pm_deg": ["61.5"], "vref_v": ["0.6100"]},
              "b": {"vref_overshoot_pct": ["0.45"], "pm_deg": ["58.0"], "vref_v": ["0.5850"]}}
    runs = {label: values[label] for label in order}
    assert report.judge(OVERSHOOT, runs) == (0.45, "b", "")
    assert report.judge(MARGIN, runs) == (58.0, "b", "")
    assert report.judge(FUNCTION, runs) == (0.585, "b", "")
    assert report.margin(FUNCTION, 0.585) == pytest.approx(0.003)
    assert report.margin(OVERSHOOT, 0.6) == pytest.approx(-0.1)


def test_missing_or_garbled_figure_is_not_measured():
    assert report.judge(OVERSHOOT, {"a": {"vref_overshoot_pct": ["0.1"]}, "b": None}) == (None, "b", "the run failed")
    assert report.judge(OVERSHOOT, {"a": {"vce_max_v": ["1.1"]}}) == (None, "a", "vref_overshoot_pct not printed")
    assert report.judge(OVERSHOOT, {"a": {"vref_overshoot_pct": ["nan"]}}) == (None, "a", "vref_overshoot_pct = nan")
    assert report.judge(OVERSHOOT, {"a": {"vref_overshoot_pct": ["0.1", "x1"]}}) == (None, "a", "vref_overshoot_pct = x1")
    with pytest.raises(report.ReportError):
        report.judge(OVERSHOOT, {})


def test_system_bench_at_one_corner(tmp_path):
    out = tmp_path / "crossings"
    system = out / "spec" / "system"
    plain = (CASES / "system_plain" / "run.log").read_text()
    (system / "fs_hot").mkdir(parents=True)
    (system / "fs_hot" / "run.log").write_text(plain)
    for label, error in (("vref_cap=10p vref_load=1t", "0.21"), ("vref_cap=10p vref_load=60k", "1.37"),
                         ("vref_cap=50p vref_load=1t", "0.05")):
        path = report.folder(out, "system", f"fs_hot {label}")
        path.mkdir()
        (path / "run.log").write_text(plain.replace("2.000000e-01", error))
    summaries = report.summaries_of("system fs_hot vref_cap=50p vref_load=60k: ngspice: timestep too small; see run.log\n"
                                "system fs_hot: vbg_v=0.99689\nrow clear_ok, met: 1\n", ["system"], ["fs_hot"])
    assert summaries[("system", "fs_hot vref_cap=50p vref_load=60k")].startswith("ngspice: timestep too small")

    cells, misses, broken = report.corner_results("fs_hot", "system", [FUNCTION, CLEAR, CODE_LOAD], out, summaries)
    assert cells[3] == "function_vref_corners, clear_ok"
    assert cells[4] == "vref_code_load (the run failed at vref_cap=50p, vref_load=60k)"
    assert broken == ["fs_hot vref_cap=50p vref_load=60k failed: ngspice: timestep too small; see run.log"]
    assert "vref_code_error_pct = 1.37 (vref_cap=10p, vref_load=60k)" in cells[2]
    assert "held_high = 1.4901e-06..0.0058295" in cells[2]
    assert misses == ["fs_hot, system: vref_code_load not measured, because the run failed at vref_cap=50p, vref_load=60k"]

    # a log with figures of a run that signoff calls failed
    path = report.folder(out, "system", "fs_hot vref_cap=50p vref_load=60k")
    path.mkdir()
    (path / "run.log").write_text(plain)
    cells, misses, broken = report.corner_results("fs_hot", "system", [FUNCTION, CODE_LOAD], out, summaries)
    assert cells[4] == "vref_code_load (the run failed at vref_cap=50p, vref_load=60k)"
    assert len(broken) == 1

    del summaries[("system", "fs_hot vref_cap=50p vref_load=60k")]
    cells, misses, broken = report.corner_results("fs_hot", "system", [FUNCTION, CODE_LOAD], out, summaries)
    assert cells[4] == "vref_code_load (1.37 % at vref_cap=10p, vref_load=60k)"
    assert misses == ["fs_hot, system: vref_code_load missed, 1.37 against at most 1 % at vref_cap=10p, vref_load=60k"]
    assert broken == []


def test_bench_whose_rows_all_set_conditions_has_no_run_of_its_own(tmp_path):
    out = tmp_path / "crossings"
    for word, error in ((15, "0.03"), (31, "1.5")):
        path = report.folder(out, "power_up_code", f"ss_cold_high tap_word={word} vdd=3.6")
        path.mkdir(parents=True)
        (path / "run.log").write_text(f"error_pct = {error}\n")
    cells, misses, broken = report.corner_results("ss_cold_high", "power_up_code", [CODE_AT_POWER_UP], out, {})
    assert broken == []
    assert cells[2] == "error_pct = 0.03 (tap_word=15, vdd=3.6); error_pct = 1.5 (tap_word=31, vdd=3.6)"
    assert misses == ["ss_cold_high, power_up_code: startup_code_load missed, 1.5 against at most 1 % at tap_word=31, vdd=3.6"]


def test_load_cases_left_out_of_the_figures():
    text = report.shown({"vref_error_pct_load10_cap50": ["0.9"], "vref_error_pct": ["0.9"], "pm_load0_cap10_deg": ["95.2"],
                         "pm_deg": ["61.5"], "vce_q2_v": ["0.72"]})
    assert text == "vref_error_pct = 0.9, pm_deg = 61.5, vce_q2_v = 0.72"


def test_arguments():
    assert report.arguments(["--jobs", "2", "/opt/bin/signoff"]) == ("/opt/bin/signoff", 2, True)
    assert report.arguments(["--written", "--jobs", "1"]) == ("signoff", 1, False)
    signoff, jobs, again = report.arguments([])
    assert signoff == "signoff" and 1 <= jobs <= 3 and again
    for words in (["--jobs"], ["--jobs", "0"], ["--jobs", "two"], ["--fast"], ["a", "b"]):
        with pytest.raises(report.ReportError):
            report.arguments(words)


def test_page_written_again_from_the_kept_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "OUT", tmp_path)
    with pytest.raises(report.ReportError, match="run make crossings first"):
        report.kept()
    (tmp_path / "spec").mkdir()
    (tmp_path / "sim.log").write_text("system fs_hot: vbg_v=0.99689\n")
    with pytest.raises(report.ReportError, match="does not begin with the command"):
        report.kept()
    (tmp_path / "sim.log").write_text("command: signoff sim crossings/hemcurve.toml system\nsystem fs_hot: vbg_v=0.99689\n")
    assert report.kept() == ("signoff sim crossings/hemcurve.toml system", "system fs_hot: vbg_v=0.99689\n")
