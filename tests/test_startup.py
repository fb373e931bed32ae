from types import SimpleNamespace

import pytest

from benches import startup
from hemcurve import margins, simulate

NPN = ("q1", "q13")


def run(vbg_low=0.9999, vref_final=0.6, vref_peak=0.6, vref_low=0.6, vce_q13=0.99, idd=-12.8e-6):
    return {"vbg_final": 1.0, "vbg_high": 1.0, "vbg_low": vbg_low, "vref_final": vref_final, "vref_high": vref_final,
            "vref_low": vref_low, "vref_peak": vref_peak, "vbg_ramp_end": 1.13, "pbias_ramp_end": 2.488,
            "pbias_final": 2.495, "idd_avg": idd, "vce_q1_peak": 0.68, "vce_q13_peak": vce_q13}


def cases(**changed):
    """A run for every load, with the named cases changed."""
    found = {simulate.load_case(*load): run() for load in startup.LOADS}
    for case, values in changed.items():
        found[case] = run(**values)
    return found


def figures(found):
    return simulate.values("\n".join(startup.summary(found, NPN)), [
        "error_pct", "vref_error_pct", "vref_overshoot_pct", "vce_max_v", "idd_ua", "vref_overshoot_pct_load10_cap10",
        "vref_error_pct_load0_cap10", "vbg_ramp_end_v", "pbias_ramp_end_mv"])


def test_known_figures_of_one_case():
    found = figures(cases(load10_cap10={"vref_final": 0.6, "vref_peak": 0.603, "vref_low": 0.594, "vbg_low": 0.998}))
    assert found["vref_overshoot_pct"] == pytest.approx(0.5)
    assert found["vref_overshoot_pct_load10_cap10"] == pytest.approx(0.5)
    assert found["vref_error_pct"] == pytest.approx(1.0)
    assert found["error_pct"] == pytest.approx(0.2)
    assert found["vref_error_pct_load0_cap10"] == pytest.approx(0.0)
    assert found["vbg_ramp_end_v"] == pytest.approx(1.13)
    assert found["pbias_ramp_end_mv"] == pytest.approx(-7.0)


@pytest.mark.parametrize("first, second", [("load0_cap10", "load10_cap50"), ("load10_cap50", "load0_cap10")])
def test_worst_case_in_either_order(first, second):
    found = cases(**{first: {"vref_peak": 0.6012, "vref_low": 0.597, "vce_q13": 1.2},
                     second: {"vref_peak": 0.6018, "vref_low": 0.598, "vce_q13": 1.1}})
    lines = startup.summary(found, NPN)
    values = figures(found)
    assert values["vref_overshoot_pct"] == pytest.approx(0.3)
    assert values["vref_error_pct"] == pytest.approx(0.5)
    assert values["vce_max_v"] == pytest.approx(1.2)
    assert f"worst overshoot case: {second}" in lines
    assert f"worst vref case: {first}" in lines
    assert f"highest vce: q13 at {first}" in lines


def test_supply_current_from_the_main_case_alone():
    found = cases(load10_cap50={"idd": -22.8e-6}, load10_cap10={"idd": -22.9e-6})
    assert figures(found)["idd_ua"] == pytest.approx(12.8)


def test_missing_case_or_value_fails():
    found = cases()
    del found["load10_cap10"]
    with pytest.raises(simulate.SimulationError, match="no run of load10_cap10"):
        startup.summary(found, NPN)
    found = cases()
    del found["load0_cap50"]["vref_peak"]
    with pytest.raises(KeyError):
        startup.summary(found, NPN)
    with pytest.raises(margins.MarginError, match="below the final value"):
        startup.summary(cases(load10_cap50={"vref_peak": 0.599}), NPN)


def test_loaded_top_level():
    text = simulate.loaded_dut(10, 10)
    assert "rvref vref 0 60000" in text.split("\n")
    assert "cvref vref 0 10p" in text.split("\n")
    assert "cvref vref 0 50p" not in text
    assert "rvref" not in simulate.loaded_dut(0, 50)
    assert simulate.load_case(10, 50) == "load10_cap50"
    with pytest.raises(simulate.SimulationError, match="no vref load"):
        simulate.loaded_dut(-10, 50)


def test_default_timing_is_the_ten_microsecond_ramp():
    timing = startup.chosen_timing([])
    assert (timing.ramp, timing.step) == (10e-6, 100e-9)
    assert timing.settled_from == pytest.approx(60e-6)
    assert timing.end == pytest.approx(150e-6)
    assert timing.current_from == pytest.approx(140e-6)


def test_ramp_and_step_from_the_command_line():
    timing = startup.chosen_timing(["--ramp", "1m", "--step", "1u"])
    assert timing.ramp == pytest.approx(1e-3)
    assert timing.step == pytest.approx(1e-6)
    assert timing.settled_from == pytest.approx(1.05e-3)
    assert timing.end == pytest.approx(1.14e-3)
    assert startup.chosen_timing(["--ramp", "100u"]).ramp == pytest.approx(100e-6)
    assert startup.chosen_timing(["--step", "2.5e-7", "--ramp", "1us"]) == startup.Timing(1e-6, 2.5e-7)


def test_deck_windows_follow_the_ramp():
    design = SimpleNamespace(npn=[SimpleNamespace(name="q1", collector="xdut.c1", emitter="0")])
    corner = SimpleNamespace(vdd=2.7, vdd_logic=1.08)
    body = startup.deck_body(corner, design, (10, 10), timing=startup.Timing(100e-6, 1e-6)).split("\n")
    assert "vdda vdda 0 pwl(0 0 0.0001 2.7)" in body
    assert "tran 1e-06 0.00024" in body
    assert "meas tran vref_high max v(vref) from=0.00015 to=0.00024" in body
    assert "meas tran vbg_ramp_end find v(vbg) at=0.0001" in body
    assert "meas tran idd_avg avg i(vdda) from=0.00023 to=0.00024" in body


@pytest.mark.parametrize("arguments", [["--ramp", "fast"], ["--ramp"], ["--ramp", "0"], ["--ramp", "20m"],
                                       ["--step", "100u"], ["--ramp", "100u", "--ramp", "1m"], ["--wait", "1u"],
                                       ["100u"], ["--ramp", "1meg"]])
def test_bad_timing_fails(arguments):
    with pytest.raises(ValueError):
        startup.chosen_timing(arguments)
