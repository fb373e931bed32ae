import numpy as np

from benches import drift
from hemcurve import measure, simulate, trim


def coarse_change(temperature, vbg):
    """Drift on the given points less drift on the 15 C grid of the mismatch samples among them."""
    coarse = np.any(np.abs(np.subtract.outer(temperature, drift.SAMPLE_GRID)) < 1e-6, axis=1)
    if coarse.sum() != drift.SAMPLE_GRID.size:
        raise simulate.SimulationError("the sweep does not hold every point of the 15 C grid")
    return measure.box_drift_ppm(temperature, vbg) - measure.box_drift_ppm(temperature[coarse], vbg[coarse])


def main():
    corner = simulate.Corner()
    nodesets, reading = drift.settle(corner, "methods_reading", 0)
    code = trim.trim_code(reading)
    vbg_settled = reading
    if code != 0:
        nodesets, vbg_settled = drift.settle(corner, "methods_trimmed", code)
    print(f"trim_code = {code}")

    # mismatch samples: the grid's effect alone, on the 1 c walk
    if corner.seed:
        walked = drift.tracked(corner, "methods_sweep", code, nodesets, vbg_settled)
        if isinstance(walked, str):
            raise simulate.SimulationError(f"dc walk: {walked}")
        temperature, vbg = walked
        print(f"drift_tracked_ppm = {measure.box_drift_ppm(temperature, vbg):.4f}")
        print(f"coarse_change_ppm = {coarse_change(temperature, vbg):.4f}")
        return

    fresh = drift.powered_up(corner, "methods_powered", code, drift.GRID)
    print(f"drift_powered_ppm = {measure.box_drift_ppm(drift.GRID, fresh):.4f}")
    print(f"coarse_change_ppm = {coarse_change(drift.GRID, fresh):.4f}")

    walked = drift.tracked(corner, "methods_sweep", code, nodesets, vbg_settled)
    if isinstance(walked, str):
        print(f"dc walk: {walked}")
        return
    temperature, vbg = walked
    difference = np.abs(np.interp(drift.GRID, temperature, vbg) - fresh)
    print(f"sweep_difference_uv = {difference.max() * 1e6:.3f}")
    print(f"worst_temperature_c = {drift.GRID[np.argmax(difference)]:g}")
    print(f"drift_tracked_ppm = {measure.box_drift_ppm(temperature, vbg):.4f}")


if __name__ == "__main__":
    simulate.command("drift_methods", main)
