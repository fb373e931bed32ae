import math
import re

import numpy as np
import pytest

from hemcurve import blocks, devices, model

CELSIUS = np.arange(-40, 126, 5.0)
CURRENTS = np.array([5e-9, 20e-9, 100e-9, 500e-9])
KNOWN_NPN = {"ln_is": -38.95, "ea": 1.066, "xis": 2.21, "nf": 1.0234, "tnf": 1.78e-4}


def npn_curve(parameters):
    collector = np.broadcast_to(CURRENTS, (CELSIUS.size, CURRENTS.size))
    return collector, model.unit_vbe(parameters, CELSIUS[:, None] + model.KELVIN, collector)


def close(found, known, tolerance):
    return all(math.isclose(found[key], known[key], rel_tol=tolerance, abs_tol=1e-12) for key in known)


# npn
def test_npn_fit_recovers_known_parameters():
    collector, vbe = npn_curve(KNOWN_NPN)
    found, error = model.fit_npn(CELSIUS, collector, vbe)
    assert error < 1e-6
    assert close(found, KNOWN_NPN, 1e-4)


@pytest.mark.parametrize("key, change", [("tnf", lambda value: 2 * value), ("xis", lambda value: -value),
                                         ("nf", lambda value: 2 * value)])
def test_npn_fit_of_a_wrong_curve_misses_the_known_parameters(key, change):
    wrong = dict(KNOWN_NPN, **{key: change(KNOWN_NPN[key])})
    collector, vbe = npn_curve(wrong)
    found, _ = model.fit_npn(CELSIUS, collector, vbe)
    assert not close(found, KNOWN_NPN, 1e-4)
    assert math.isclose(found[key], wrong[key], rel_tol=1e-3)


def test_npn_fit_refuses_garbled_input():
    collector, vbe = npn_curve(KNOWN_NPN)
    vbe = vbe.copy()
    vbe[3, 1] = np.nan
    with pytest.raises(model.ModelError, match="not finite"):
        model.fit_npn(CELSIUS, collector, vbe)
    with pytest.raises(model.ModelError, match="matching"):
        model.fit_npn(CELSIUS[:-1], *npn_curve(KNOWN_NPN))


def test_beta_fit_recovers_a_known_surface():
    known = {"beta_0": 6.9, "beta_current": 0.11, "beta_current2": -0.004, "beta_temperature": 1.2,
             "beta_cross": -0.05}
    collector = np.broadcast_to(CURRENTS, (CELSIUS.size, CURRENTS.size))
    x = np.log(collector / 100e-9)
    y = model.NOMINAL_K / (CELSIUS[:, None] + model.KELVIN) - 1
    beta = np.exp(known["beta_0"] + known["beta_current"] * x + known["beta_current2"] * x * x
                  + known["beta_temperature"] * y + known["beta_cross"] * x * y)
    found, error = model.fit_beta(CELSIUS, collector, beta)
    assert error < 1e-9
    assert close(found, known, 1e-6)
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_beta(CELSIUS, collector, -beta)


# resistors, core and ratios
def test_resistor_fit_gives_value_and_both_coefficients():
    delta = CELSIUS - 27
    resistance = 54.6e3 * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2)
    found, error = model.fit_resistor(CELSIUS, resistance, "r2")
    assert error < 1e-12
    assert close(found, {"r2": 54.6e3, "r2_tc1": 170e-6, "r2_tc2": 0.4e-6}, 1e-6)

    # rhigh falls with temperature, and the sign must survive the fit
    found, _ = model.fit_resistor(CELSIUS, 1.44e6 * (1 - 2300e-6 * delta), "r7")
    assert math.isclose(found["r7_tc1"], -2300e-6, rel_tol=1e-6)
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_resistor(CELSIUS, -resistance, "r2")


def test_gain_fit_from_a_known_delta_vbe():
    kelvin = CELSIUS + model.KELVIN
    gain = 1.0232 + 1.75e-4 * (kelvin - model.NOMINAL_K)
    delta_vbe = gain * model.thermal_voltage(kelvin) * math.log(8)
    found, error = model.fit_gain(CELSIUS, delta_vbe)
    assert error < 1e-12
    assert close(found, {"gain": 1.0232, "gain_tc": 1.75e-4}, 1e-6)

    # twice the delta vbe is not a core
    with pytest.raises(model.ModelError, match="not a core run"):
        model.fit_gain(CELSIUS, 2 * delta_vbe)


def test_share_fit_separates_the_leakage_term():
    kelvin = CELSIUS + model.KELVIN
    delta = kelvin - model.NOMINAL_K
    ratio = 0.5 - 2e-6 * delta + 1e-9 * delta ** 2 + 0.0044 * np.exp((kelvin - model.HOT_KELVIN)
                                                                       / model.LEAKAGE_KELVIN)
    found, error = model.fit_share(CELSIUS, ratio, "feed1")
    assert error < 1e-10
    assert close(found, {"feed1_0": 0.5, "feed1_1": -2e-6, "feed1_2": 1e-9, "feed1_3": 0.0, "feed1_hot": 0.0044},
                 1e-5)
    with pytest.raises(model.ModelError, match="too few"):
        model.fit_share(CELSIUS[:4], ratio[:4], "feed1")


def test_gmid_fit_of_weak_inversion():
    kelvin = CELSIUS + model.KELVIN
    current = np.full(CELSIUS.size, 250e-9)
    gm = current / (1.4 * model.thermal_voltage(kelvin))
    found, error = model.fit_gmid(CELSIUS, gm, current, "p")
    assert error < 1e-9
    assert math.isclose(found["gmid_p_a"], 1 / (1.4 * model.thermal_voltage(model.NOMINAL_K)), rel_tol=1e-6)
    assert abs(found["gmid_p_b"]) < 1e-6


# ladder
def test_code_segments_follow_the_ladder_netlist():
    assert model.code_segments(0) == [0, 0, 0, 0, 1]
    assert model.code_segments(-16) == [0, 0, 0, 0, 0]
    assert model.code_segments(15) == [1, 1, 1, 1, 1]
    assert model.code_segments(-1) == [1, 1, 1, 1, 0]


def test_ladder_fit_recovers_segments_and_switches():
    segments = [850.0, 1702.0, 3398.0, 6810.0, 13590.0]
    switches = [11.0, 12.0, 10.0, 13.0, 9.0]
    codes = list(range(-16, 16))
    resistance = [sum(segment if used else switch for used, segment, switch in
                      zip(model.code_segments(code), segments, switches)) for code in codes]
    found, error = model.fit_ladder(codes, resistance)
    assert error < 1e-6
    assert close(found, {"shorted": sum(switches),
                         **{f"segment{bit}": segments[bit] - switches[bit] for bit in range(5)}}, 1e-6)

    # an msb segment at half its value is seen
    half = [value - (segments[4] / 2 if model.code_segments(code)[4] else 0) for code, value in zip(codes, resistance)]
    found, _ = model.fit_ladder(codes, half)
    assert math.isclose(found["segment4"], segments[4] / 2 - switches[4], rel_tol=1e-6)

    with pytest.raises(model.ModelError, match="every code"):
        model.fit_ladder(codes[1:], resistance[1:])


# samples and yield
SIGMA = {"npn": 0.1, "pmos": 0.00047, "nmos": 0.00055, "segment": 0.0045, "r2": 0.0011, "r34": 0.005,
         "r8": 0.0005, "r5": 0.0017, "r6": 0.0003, "r7": 0.0017, "rd": 0.0004}


UNIT_AREAS = {"pmos": 96.0, "nmos": 160.0}


def test_mirror_areas_come_from_the_cells():
    areas = model.mirror_areas(devices.read_cells())
    assert set(areas) == set(model.MIRRORS)
    assert areas["mp5"] == 32 * 12
    with pytest.raises(model.ModelError, match="no cell"):
        model.mirror_areas({})


def test_samples_are_fixed_by_their_seed_and_carry_the_sigmas():
    areas = {device: 4 * 96.0 if kind == "pmos" else 19 * 160.0 for device, (_, _, kind) in model.MIRRORS.items()}
    first = model.draw_samples(SIGMA, areas, UNIT_AREAS, count=4000)
    second = model.draw_samples(SIGMA, areas, UNIT_AREAS, count=4000)
    assert all(np.array_equal(first[key], second[key]) for key in first)
    assert math.isclose(np.std(first["area_q2"]), 0.1 / math.sqrt(128), rel_tol=0.05)
    assert math.isclose(np.std(first["vt_sink3p"]), 0.00055 / math.sqrt(19), rel_tol=0.05)
    assert math.isclose(np.std(first["vt_mp5"]), 0.00047 / 2, rel_tol=0.05)
    assert math.isclose(np.std(first["error_segment4"]), 0.0045 / 4, rel_tol=0.05)
    with pytest.raises(model.ModelError, match="sigma for pmos"):
        model.draw_samples({key: value for key, value in SIGMA.items() if key != "pmos"}, areas, UNIT_AREAS, count=10)
    with pytest.raises(model.ModelError, match="no gate area"):
        model.draw_samples(SIGMA, {}, UNIT_AREAS, count=10)


def test_judge_counts_residual_drift_and_reach():
    temperature = np.arange(-40, 126, 5.0)
    flat = np.full(temperature.size, 1.0)
    tilted = 1.0 + 40e-6 * (temperature - 27)  # 40 ppm/C
    reading = [1.0, 1.0, 1.0, 1.02]
    vbg_27 = [1.0, 1.003, 1.0, 1.0]  # the second misses 0.25 %
    curves = [flat, flat, tilted, flat]
    codes = [0, 0, 0, None]  # the fourth was out of reach
    yield_pct, worst_residual, worst_drift = model.judge(reading, vbg_27, temperature, curves, codes)
    assert yield_pct == 25.0
    assert math.isclose(worst_residual, 0.3, rel_tol=1e-9)
    assert math.isclose(worst_drift, 40.0 / tilted.mean(), rel_tol=1e-9)

    # the same samples in the other order give the same figures
    order = [3, 2, 1, 0]
    again = model.judge([reading[i] for i in order], [vbg_27[i] for i in order], temperature,
                        [curves[i] for i in order], [codes[i] for i in order])
    assert again == (yield_pct, worst_residual, worst_drift)
    with pytest.raises(model.ModelError, match="one reading"):
        model.judge(reading[:3], vbg_27, temperature, curves, codes)


# block runs
def test_resistor_geometries_come_from_the_cells():
    geometries = blocks.resistor_geometries(devices.read_cells())
    assert set(geometries) == set(model.RESISTOR_PIECES) | {"segment"}
    assert all(geometries[name][3] == pieces for name, (_, pieces) in model.RESISTOR_PIECES.items())
    assert geometries["rd"][0] == "rppd" and geometries["r7"][0] == "rhigh"


def test_unequal_resistor_pieces_are_refused():
    cells = devices.read_cells()
    text = re.sub(r"^(xrdc .*\bl=)[0-9.]+u", r"\g<1>1u", (devices.CELL_FOLDER / "hemcurve_buffer.spice").read_text(),
                  flags=re.M)
    cells["hemcurve_buffer"] = devices.parse(text)["hemcurve_buffer"]
    with pytest.raises(blocks.BlockError, match="differ"):
        blocks.resistor_geometries(cells)


def test_divider_units_follow_the_tap():
    assert blocks.divider_units(devices.read_cells()) == (5, 3)

    # the tap moved up one unit, and a broken chain
    text = (devices.CELL_FOLDER / "hemcurve_buffer.spice").read_text()
    moved = text.replace("xrda vbg da ", "xrda vbg tap ").replace("xrdb da tap ", "xrdb tap da ").replace(
        "xrdc tap db ", "xrdc da db ")
    assert blocks.divider_units({"hemcurve_buffer": devices.parse(moved)["hemcurve_buffer"]}) == (5, 4)
    broken = text.replace("xrdd db dc ", "xrdd dz dc ")
    with pytest.raises(blocks.BlockError, match="breaks at db"):
        blocks.divider_units({"hemcurve_buffer": devices.parse(broken)["hemcurve_buffer"]})


def test_a_missing_or_garbled_block_run_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="not found"):
        blocks._table(tmp_path / "units.data", 3)
    (tmp_path / "empty.data").write_text("")
    with pytest.raises(blocks.BlockError, match="no data"):
        blocks._table(tmp_path / "empty.data", 3)
    (tmp_path / "garbled.data").write_text("-40 0.6 -40 1e-7\n-35 0.5x -35 1e-7\n")
    with pytest.raises(blocks.BlockError, match="unreadable"):
        blocks._table(tmp_path / "garbled.data", 3)
    (tmp_path / "short.data").write_text("-40 0.6\n-35 0.5\n")
    with pytest.raises(blocks.BlockError, match="expected 2"):
        blocks._table(tmp_path / "short.data", 3)
    (tmp_path / "nan.data").write_text("-40 0.6 -40 nan\n")
    with pytest.raises(blocks.BlockError, match="unreadable"):
        blocks._table(tmp_path / "nan.data", 3)
    (tmp_path / "scales.data").write_text("-40 0.6 -35 1e-7\n")
    with pytest.raises(blocks.BlockError, match="one scale"):
        blocks._table(tmp_path / "scales.data", 3)
    (tmp_path / "good.data").write_text("-40 0.6 -40 1e-7\n-35 0.5 -35 2e-7\n")
    assert blocks._table(tmp_path / "good.data", 3).tolist() == [[-40, 0.6, 1e-7], [-35, 0.5, 2e-7]]


def test_a_block_run_off_its_grid_fails():
    with pytest.raises(blocks.BlockError, match="does not run"):
        blocks._grid(np.arange(-40, 121, 5.0), "units.data")


def test_mismatch_header_refuses_a_header_with_mismatch(tmp_path):
    class Corner:
        folder = tmp_path
        header = tmp_path / "header.spice"

    lines = [f".lib /kit/models/corner{kind}.lib {section}" for kind, section in
             (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("HBT", "hbt_typ"))]
    Corner.header.write_text("* typical\n" + "\n".join(lines) + "\n.temp 27\n")
    text = blocks.mismatch_header(Corner).read_text()
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "hbt_typ_mismatch" in text
    Corner.header.write_text(text)
    with pytest.raises(blocks.BlockError, match="without mismatch"):
        blocks.mismatch_header(Corner)
