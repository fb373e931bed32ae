import numpy as np

from hemcurve import measure, simulate, trim
from hemcurve.reading import read_wrdata

TRIM_TEMPERATURE = 27
COLD, HOT = -40, 125
GRID = np.arange(COLD, HOT + 1, 5)
SAMPLE_GRID = np.arange(COLD, HOT + 1, 15)
SETTLE = 60e-6

# a power-up is read twice, 10 us apart, and runs on in the same transient until vbg and vref
# each agree within 10 uV, well inside the 30 ppm/C box (4.95 mV on vbg, 2.97 mV on vref)
READING_GAP = 10e-6
SETTLED_READING_V = 10e-6
EXTENSION = 30e-6
EXTENSIONS = 8
# ngspice's default trtol, about a third faster, stops with a timestep too small between 95 and 125 C
FAST_BELOW_C = 95

# a dc step of 1 C moves vbg by well under 0.1 mV, so a larger step is a jump to another solution
JUMP_V = 1e-3
# the operating point at 27 C must be the settled power-up, not a neighbour of it
SETTLED_V = 20e-6


def power_up(corner, name, code, temperature, with_nodesets=False):
    """vbg and vref of a power-up at one temperature, read once settled, the extensions that took and any nodesets."""
    circuit = simulate.static_inputs(corner, code) + "\n" + simulate.DUT
    found = simulate.settled_power_up(corner, name, circuit, {"vbg": "vbg", "vref": "vref"}, SETTLED_READING_V,
                                      temperature=temperature, first=SETTLE, gap=READING_GAP, extension=EXTENSION,
                                      extensions=EXTENSIONS, with_nodesets=with_nodesets,
                                      trtol=7 if temperature < FAST_BELOW_C else 1)
    vbg, vref = found["values"]["vbg"], found["values"]["vref"]
    step, trtol = found["settings"]
    print(f"power-up at {temperature:g} C, code {code}: vbg {vbg:.6f} V, vref {vref:.6f} V, "
          f"read at {found['read_at'] * 1e6:g} us, step {step * 1e9:g} ns, trtol={trtol}")
    return (vbg, vref, found["extensions"]) + ((found["nodesets"],) if with_nodesets else ())


def settle(corner, name, code):
    """Power-up at 27 C with the code on the trim inputs: nodesets of the settled circuit, its vbg and the extensions."""
    vbg, _, extensions, nodesets = power_up(corner, name, code, TRIM_TEMPERATURE, with_nodesets=True)
    return nodesets, vbg, extensions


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


def powered_up(corner, name, code, temperatures):
    """vbg and vref settled from a fresh power-up at each temperature, and the extensions taken in all.

    Each power-up has a deck of its own: at ff and 3.6 V a few temperatures near 40 C take minutes
    each, and six of them in one deck ran past the runner's limit. Parsing costs 0.5 s."""
    found = [power_up(corner, f"{name}_{index}", code, temperature) for index, temperature in enumerate(temperatures)]
    vbg, vref, extensions = zip(*found)
    return np.array(vbg), np.array(vref), sum(extensions)


def curve(corner, code, nodesets, vbg_settled):
    """vbg and vref over temperature, the method that gave them and the power-up extensions taken.

    The dc walk is tried first, for mismatch samples too, now that the off npns start off and the
    operating point from nodesets converges. Where it fails a power-up grid stands in: 5 C without
    mismatch, which the walk matches within 1 uV, and 15 C for a mismatch sample."""
    walked = tracked(corner, "drift_sweep", code, nodesets, vbg_settled)
    if not isinstance(walked, str):
        return (*walked, 0, "dc walk, 1 C steps")
    grid, spacing = (SAMPLE_GRID, 15) if corner.seed else (GRID, 5)
    return (grid, *powered_up(corner, "drift_powered", code, grid),
            f"power-up, {spacing} C grid, because the dc walk found {walked}")


def main():
    corner = simulate.Corner()
    nodesets, reading, extensions = settle(corner, "drift_reading", 0)
    code = trim.trim_code(reading)
    vbg_settled = reading
    if code != 0:
        nodesets, vbg_settled, more = settle(corner, "drift_trimmed", code)
        extensions += more
    temperature, vbg, vref, more, method = curve(corner, code, nodesets, vbg_settled)
    extensions += more
    slope = np.polyfit(temperature, vbg, 1)[0]

    print(f"sweep: {method}")
    print(f"extensions = {extensions}")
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
