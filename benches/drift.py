import numpy as np

from hemcurve import measure, simulate, trim
from hemcurve.reading import read_wrdata

TRIM_TEMPERATURE = 27
COLD, HOT = -40, 125
GRID = np.arange(COLD, HOT + 1, 5)
SAMPLE_GRID = np.arange(COLD, HOT + 1, 15)
SETTLE = 60e-6

# a dc step of 1 C moves vbg by well under 0.1 mV, so a larger step is a jump to another solution
JUMP_V = 1e-3
# the operating point at 27 C must be the settled power-up, not a neighbour of it
SETTLED_V = 20e-6


def settle(corner, name, code):
    """Power-up at 27 C with the code on the trim inputs: nodesets of the settled circuit and its vbg."""
    circuit = simulate.static_inputs(corner, code) + "\n" + simulate.DUT
    return simulate.settled(corner, name, circuit, settle=SETTLE, temperature=TRIM_TEMPERATURE)


def tracked(corner, name, code, nodesets, vbg_settled):
    """vbg from 27 C to each end of the range in 1 C dc steps, every point started from the one before.

    A dc sweep from scratch lands on false solutions, so each half starts from the nodesets of the
    settled power-up. Returns the reason instead where an operating point misses the settled one
    or the walk jumps."""
    circuit = simulate.static_inputs(corner, code) + "\n" + simulate.DUT
    control = [f"dc temp {TRIM_TEMPERATURE} {HOT} 1", "wrdata hot.data v(vbg) v(vref)",
               f"dc temp {TRIM_TEMPERATURE} {COLD} -1", "wrdata cold.data v(vbg) v(vref)"]
    try:
        log = simulate.small_signal(corner, name, f"hemcurve vbg over temperature at code {code}", circuit, nodesets,
                                    {"control": control}, temperature=TRIM_TEMPERATURE)
        simulate.check_operating_point(simulate.values(log, ["vbg_op"])["vbg_op"], vbg_settled, SETTLED_V)
    except simulate.SimulationError as error:
        return f"no operating point from the nodesets ({error})"

    halves = []
    for half, end in (("hot", HOT), ("cold", COLD)):
        [(temperature, vbg), (_, vref)] = read_wrdata(corner.folder / f"{half}.data", vectors=2)
        step = np.sign(end - TRIM_TEMPERATURE)
        expected = np.arange(TRIM_TEMPERATURE, end + step, step)
        if temperature.size != expected.size or np.max(np.abs(temperature - expected)) > 1e-6:
            raise simulate.SimulationError(f"{half}.data does not run from {TRIM_TEMPERATURE} to {end} C in 1 C steps")
        if abs(vbg[0] - vbg_settled) > SETTLED_V:
            return f"the {half} half starts at {vbg[0]:.6f} V, not at the settled {vbg_settled:.6f} V"
        jump = np.max(np.abs(np.diff(vbg)))
        if jump > JUMP_V:
            return f"vbg jumps by {jump * 1e3:.3f} mV between 1 C points of the {half} half"
        halves.append((temperature, vbg, vref))
    (hot_t, hot_v, hot_r), (cold_t, cold_v, cold_r) = halves
    return (np.concatenate([cold_t[::-1], hot_t[1:]]), np.concatenate([cold_v[::-1], hot_v[1:]]),
            np.concatenate([cold_r[::-1], hot_r[1:]]))


def powered_up(corner, name, code, temperatures, trtol=1):
    """vbg and vref settled from a fresh power-up at each temperature.

    Each power-up has a deck of its own: at ff and 3.6 V a few temperatures near 40 C take minutes
    each, and six of them in one deck ran past the runner's limit. Parsing costs 0.5 s."""
    found = []
    for index, temperature in enumerate(temperatures):
        body = [simulate.supplies(corner), simulate.static_inputs(corner, code), simulate.DUT, ".control",
                f"option temp={temperature:g}", f"tran 100n {SETTLE:g}", f"meas tran vbg_0 find v(vbg) at={SETTLE:g}",
                f"meas tran vref_0 find v(vref) at={SETTLE:g}", ".endc"]
        log = simulate.run(corner, f"{name}_{index}",
                           simulate.deck(corner, f"hemcurve vbg from power-up at code {code}", "\n".join(body), trtol=trtol))
        values = simulate.values(log, ["vbg_0", "vref_0"])
        found.append((values["vbg_0"], values["vref_0"]))
    return tuple(np.array(found).T)


def curve(corner, code, nodesets, vbg_settled):
    """vbg and vref over temperature and the method that gave it.

    A mismatch sample is swept by power-up on a 15 C grid, because the operating point from
    nodesets rarely converges under mismatch. Without mismatch the dc walk is tried first and
    the 5 C power-up grid, which it matches within 1 uV, stands in where the walk fails."""
    if corner.seed:
        return SAMPLE_GRID, *powered_up(corner, "drift_powered", code, SAMPLE_GRID), "power-up, 15 C grid"
    walked = tracked(corner, "drift_sweep", code, nodesets, vbg_settled)
    if not isinstance(walked, str):
        return (*walked, "dc walk, 1 C steps")
    return GRID, *powered_up(corner, "drift_powered", code, GRID), f"power-up, 5 C grid, because the dc walk found {walked}"


def main():
    corner = simulate.Corner()
    nodesets, reading = settle(corner, "drift_reading", 0)
    code = trim.trim_code(reading)
    vbg_settled = reading
    if code != 0:
        nodesets, vbg_settled = settle(corner, "drift_trimmed", code)
    temperature, vbg, vref, method = curve(corner, code, nodesets, vbg_settled)
    slope = np.polyfit(temperature, vbg, 1)[0]

    print(f"sweep: {method}")
    print(f"vbg_untrimmed_v = {reading:.6f}")
    print(f"trim_code = {code}")
    print(f"vbg_trimmed_27_v = {vbg_settled:.6f}")
    print(f"vbg_cold_v = {vbg[0]:.6f}")
    print(f"vbg_hot_v = {vbg[-1]:.6f}")
    print(f"slope_uv_per_c = {slope * 1e6:.3f}")
    print(f"box_mv = {(vbg.max() - vbg.min()) * 1e3:.4f}")
    print(f"drift_ppm = {measure.box_drift_ppm(temperature, vbg):.4f}")
    print(f"vref_27_v = {np.interp(TRIM_TEMPERATURE, temperature, vref):.6f}")
    print(f"vref_box_mv = {(vref.max() - vref.min()) * 1e3:.4f}")
    print(f"vref_drift_ppm = {measure.box_drift_ppm(temperature, vref):.4f}")


if __name__ == "__main__":
    simulate.command("drift", main)
