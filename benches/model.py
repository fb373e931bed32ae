import json

import numpy as np

from hemcurve import blocks, devices, model, simulate, trim
from hemcurve.design import CODE_MAX

GRID = blocks.GRID


def parameters(corner):
    """The model card from the block runs at this corner, with each fit's largest error."""
    units = blocks.units(corner)
    collector = units["currents"] * units["beta"] / (1 + units["beta"])
    errors = {}
    card, errors["npn_mv"] = model.fit_npn(units["temperature"], collector, units["vbe"])
    found, errors["beta"] = model.fit_beta(units["temperature"], collector, units["beta"])
    card.update(found)
    resistance = {}
    for name in model.RESISTOR_PIECES:
        found, errors[name] = model.fit_resistor(units["temperature"], units["resistance"][name], name)
        card.update(found)
        resistance[name] = units["resistance"][name]

    codes, ratio = blocks.ladder(corner)
    found, ladder_error = model.fit_ladder(codes, ratio * card["r34"])
    errors["ladder_ohm"] = ladder_error
    card.update(found)
    card["divider_units"], card["tap_units"] = blocks.divider_units()

    sweep = blocks.circuit_sweep(corner, "circuit_code0", 0)
    found, errors["gain"] = model.fit_gain(sweep["temperature"], sweep["e2r"] - sweep["emit2"])
    card.update(found)

    # currents of the circuit, on the block runs' temperature grid
    ip = (sweep["e2r"] - sweep["emit2"]) / resistance["r2"]
    fitted_beta = model.unit_beta(card, ip / 128, sweep["temperature"])
    ic2 = ip * fitted_beta / (1 + fitted_beta)
    ic13 = sweep["feed13_ids"]
    ic = sweep["nb"] / resistance["r7"] + ic13 / model.unit_beta(card, ic13 / 2, sweep["temperature"])
    for name in model.RATIOS:
        reference = ic if name.endswith("c") else ic2
        found, errors[name] = model.fit_share(sweep["temperature"], sweep[f"{name}_ids"] / reference, name)
        card.update(found)
    for kind, device in model.GMID.items():
        found, errors[f"gmid_{kind}"] = model.fit_gmid(sweep["temperature"], sweep[f"{device}_gm"],
                                                       sweep[f"{device}_ids"], kind)
        card.update(found)
    return card, errors, sweep, blocks.sigma(corner)


def main():
    corner = simulate.Corner()
    compiled = model.COMPILED
    if not compiled.is_file():
        raise simulate.SimulationError(f"{compiled} is missing: make model compiles it")

    card, errors, sweep, sigma = parameters(corner)
    reading = float(sweep["vbg"][np.argmin(np.abs(sweep["temperature"] - blocks.TRIM_TEMPERATURE))])

    # the model must also agree at a code that no fit has seen: the trimmed one, or the top code
    # where the trim lands on code 0
    code = trim.trim_code(reading)
    second = code if code != 0 else CODE_MAX
    sweeps = {0: sweep, second: blocks.circuit_sweep(corner, "circuit_second_code", second)}

    # nominal model against the transistors
    curves, buffered = model.run_nominal(corner, card, list(sweeps), GRID)
    differences, buffered_differences = {}, {}
    for index, (key, circuit) in enumerate(sweeps.items()):
        differences[key] = curves[index] - np.interp(GRID, circuit["temperature"], circuit["vbg"])
        buffered_differences[key] = buffered[index] - np.interp(GRID, circuit["temperature"], circuit["vref"])
    worst = max(np.max(np.abs(difference)) for difference in differences.values())
    worst_buffered = max(np.max(np.abs(difference)) for difference in buffered_differences.values())

    # trim yield over the model's samples
    unit_areas = {kind: w * l for kind, (_, w, l, _) in blocks.MOS_UNITS.items()}
    areas = model.mirror_areas(devices.read_cells())
    samples = model.draw_samples(sigma, areas, unit_areas)

    # the card and sigmas as fitted, for the breakdown study outside CI
    record = {"card": card, "sigma": sigma, "areas": areas, "unit_areas": unit_areas}
    (corner.folder / "model_card.json").write_text(json.dumps(record, indent=1, default=float))
    result = model.trim_yield(corner, card, samples, GRID)

    for name, value in errors.items():
        print(f"fit_{name} = {value:.4g}")
    for name in ("npn", "pmos", "nmos"):
        print(f"sigma_{name} = {sigma[name]:.4g}")
    print(f"vbg_untrimmed_v = {reading:.6f}")
    print(f"second_code = {second}")
    for label, difference in zip(("code0", "second_code"), differences.values()):
        print(f"error_{label}_cold_mv = {abs(difference[0]) * 1e3:.4f}")
        print(f"error_{label}_mv = {np.max(np.abs(difference)) * 1e3:.4f}")
    print(f"error_mv = {worst * 1e3:.4f}")
    print(f"vref_ratio = {card['tap_units'] / card['divider_units']:.4f}")
    print(f"vref_error_mv = {worst_buffered * 1e3:.4f}")
    print(f"model_untrimmed_sigma_mv = {result['untrimmed_sigma'] * 1e3:.4f}")
    print(f"model_out_of_reach_pct = {result['out_of_reach_pct']:.4f}")
    print(f"model_worst_residual_pct = {result['worst_residual_pct']:.4f}")
    print(f"model_worst_drift_ppm = {result['worst_drift_ppm']:.3f}")
    print(f"trim_yield_pct = {result['yield_pct']:.3f}")


if __name__ == "__main__":
    simulate.command("model", main)
