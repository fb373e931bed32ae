import json

import pytest

from benches import logic
from flow import run
from hemcurve.simulate import SimulationError

BENCH_LOG = """\
  103551 ns second of two loads: code 0011010, expected 1001101
  104251 ns sdo: shifted out 0110101, expected 1001101
  104251 ns after shifting out: code 0011010, expected 1001101
failures = 3
unknown_outputs = 0
tb/hemcurve_tap_tb.sv:118: $finish called at 104751000 (1ps)
"""


def test_counts_of_a_known_log():
    assert logic.counts(BENCH_LOG) == {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("log, message", [
    (BENCH_LOG.replace("failures = 3\n", ""), "no failures line"),
    (BENCH_LOG.replace("unknown_outputs = 0\n", ""), "no unknown_outputs line"),
    (BENCH_LOG.replace("failures = 3", "failures = 3x"), "garbled failures"),
    (BENCH_LOG.replace("failures = 3", "failures ="), "garbled failures"),
    (BENCH_LOG.replace("failures = 3", "failures = -1"), "garbled failures"),
    (BENCH_LOG.replace("unknown_outputs = 0", "unknown_outputs = x"), "garbled unknown_outputs"),
    (BENCH_LOG + "failures = 0\n", "printed 2 times"),
    ("", "no failures line"),
])
def test_counts_refuse_missing_or_garbled(log, message):
    with pytest.raises(SimulationError, match=message):
        logic.counts(log)


def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="iverilog not found"):
        logic.simulate("bench", logic.BENCHES["bench"], tmp_path)


SLACKS = """\
slack slow setup 7.926518e-08
slack slow hold 4.761e-10
slack fast setup 7.969792e-08
slack fast hold 1.956908e-10
"""


def test_slacks_of_known_output():
    slacks = run.slacks_from("[INFO ODB-0227] LEF file\n" + SLACKS)
    assert slacks["slow", "setup"] == pytest.approx(79.26518)
    assert slacks["fast", "hold"] == pytest.approx(0.1956908)


@pytest.mark.parametrize("output, message", [
    (SLACKS.replace("slack fast hold 1.956908e-10\n", ""), "no slack printed for hold at fast"),
    (SLACKS.replace("7.926518e-08", "7.9e-08ns"), "garbled setup slack at slow"),
    (SLACKS.replace("4.761e-10", "1e+30"), "no constrained path"),
    (SLACKS + "slack slow hold 4.761e-10\n", "printed twice"),
])
def test_slacks_refuse_missing_or_garbled(output, message):
    with pytest.raises(run.FlowError, match=message):
        run.slacks_from(output)


def test_route_report(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    assert run.metric(path, "detailedroute__route__drc_errors") == 2
    path.write_text(json.dumps({"detailedroute__route__drc_errors": "2"}))
    with pytest.raises(run.FlowError, match="is '2'"):
        run.metric(path, "detailedroute__route__drc_errors")
    path.write_text(json.dumps({"other": 0}))
    with pytest.raises(run.FlowError, match="has no"):
        run.metric(path, "detailedroute__route__drc_errors")
    path.write_text("{")
    with pytest.raises(run.FlowError, match="not JSON"):
        run.metric(path, "detailedroute__route__drc_errors")
    with pytest.raises(run.FlowError, match="missing"):
        run.metric(tmp_path / "absent.json", "detailedroute__route__drc_errors")


def test_simulator_exit_code_fails(tmp_path):
    with pytest.raises(SimulationError, match="exit code 3"):
        logic.run(["sh", "-c", "echo 'failures = 0'; exit 3"], tmp_path)
