import numpy as np

from hemcurve import measure, simulate, trim

TEMPERATURES = np.arange(-40, 126, 5)
SETTLE = 60e-6


def sweep(corner, name, code, temperatures):
    """vbg settled from power-up at each temperature, with the code on the trim inputs."""
    window = [(0.0, SETTLE)]
    body = [simulate.supplies(corner), simulate.inputs(corner, [code], [0], window), simulate.DUT, ".control"]
    for index, temperature in enumerate(temperatures):
        body += [f"option temp={temperature:g}", f"tran 100n {SETTLE:g}", f"meas tran vbg_{index} find v(vbg) at={SETTLE:g}"]
    body.append(".endc")
    log = simulate.run(corner, name, simulate.deck(corner, f"hemcurve vbg over temperature at code {code}", "\n".join(body)))
    found = simulate.values(log, [f"vbg_{index}" for index in range(len(temperatures))])
    return np.array([found[f"vbg_{index}"] for index in range(len(temperatures))])


def main():
    corner = simulate.Corner()
    reading = sweep(corner, "drift_reading", 0, [27])[0]
    code = trim.trim_code(reading)
    vbg = sweep(corner, "drift_sweep", code, TEMPERATURES)

    print(f"vbg_untrimmed_v = {reading:.6f}")
    print(f"trim_code = {code}")
    print(f"vbg_trimmed_27_v = {np.interp(27, TEMPERATURES, vbg):.6f}")
    print(f"box_mv = {(vbg.max() - vbg.min()) * 1e3:.4f}")
    print(f"drift_ppm = {measure.box_drift_ppm(TEMPERATURES, vbg):.4f}")


if __name__ == "__main__":
    simulate.command("drift", main)
