import numpy as np

from benches import drift
from hemcurve import measure, simulate, trim


def main():
    corner = simulate.Corner()
    nodesets, reading = drift.settle(corner, "methods_reading", 0)
    code = trim.trim_code(reading)
    vbg_settled = reading
    if code != 0:
        nodesets, vbg_settled = drift.settle(corner, "methods_trimmed", code)
    fresh = drift.powered_up(corner, "methods_powered", code, drift.GRID)
    coarse = np.isin(drift.GRID, drift.SAMPLE_GRID)
    fine_ppm = measure.box_drift_ppm(drift.GRID, fresh)
    print(f"trim_code = {code}")
    print(f"drift_powered_ppm = {fine_ppm:.4f}")
    print(f"coarse_change_ppm = {fine_ppm - measure.box_drift_ppm(drift.GRID[coarse], fresh[coarse]):.4f}")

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
