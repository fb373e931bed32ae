from hemcurve import margins, measure, simulate
from hemcurve.reading import read_wrdata

LOW_V, HIGH_V = 2.7, 3.6
RAMP = 10e-6
EDGE = 1e-6
# the power-up goes straight to 2.7 V, where the first edge starts, so no third supply change needs its own settle
FIRST_EDGE = 100e-6
# vref takes about 40 us to settle within 0.1 % after an edge at slow_cold with 10 uA
LEVEL = 60e-6
READ_AFTER = 20e-6
CHECK = 10e-6
LEVELS = [(FIRST_EDGE, FIRST_EDGE + LEVEL), (FIRST_EDGE + LEVEL, FIRST_EDGE + 2 * LEVEL)]
EDGES = ("2.7 to 3.6 V", "3.6 to 2.7 V")
# vref loads as (uA into vss, pF)
LOADS = ((0, 50), (0, 10), (10, 10), (10, 50))


def supply(corner):
    points = [(0, 0), (RAMP, LOW_V)]
    for (start, _), (before, after) in zip(LEVELS, ((LOW_V, HIGH_V), (HIGH_V, LOW_V))):
        points += [(start, before), (start + EDGE, after)]
    return (f"vdda vdda 0 {simulate.pwl(points)}\n"
            f"vlogic vdd_logic 0 pwl(0 0 {RAMP:g} {corner.vdd_logic:g})")


def run_case(corner, load):
    name = f"line_{simulate.load_case(*load)}"
    body = [supply(corner), simulate.CODE_ZERO, simulate.loaded_dut(*load), ".control", "save vbg vref",
            f"tran 100n {LEVELS[-1][1]:g} 0 {simulate.STEP_LIMIT:g}", f"wrdata {name}.data v(vbg) v(vref)", ".endc"]
    simulate.run(corner, name, simulate.deck(corner, f"hemcurve supply steps between {LOW_V:g} and {HIGH_V:g} V, "
                                                     f"{load[0]} uA and {load[1]} pF on vref", "\n".join(body)))
    [(time, vbg), (_, vref)] = read_wrdata(corner.folder / f"{name}.data", vectors=2)
    return {node: measure.line_steps(time, voltage, LEVELS, READ_AFTER, CHECK)
            for node, voltage in (("vbg", vbg), ("vref", vref))}


def main():
    corner = simulate.Corner()
    found = {simulate.load_case(*load): run_case(corner, load) for load in LOADS}

    for name, nodes in found.items():
        for node, steps in nodes.items():
            print(f"{node}_step_peak_{name}_pct = {steps['peak_pct']:.4f}")
            print(f"{node}_step_error_{name}_pct = {steps['error_pct']:.4f}")
            print(f"{node}_level_change_{name}_pct = {steps['change_pct']:.4f}")

    # worst of the load cases and edges
    for node in ("vbg", "vref"):
        for figure, edge in (("peak", "peak_edge"), ("error", "error_edge")):
            name, value = margins.worst({name: nodes[node][f"{figure}_pct"] for name, nodes in found.items()},
                                        largest=True)
            print(f"{node} step {figure}: {name}, {EDGES[found[name][node][edge]]}")
            print(f"{node}_step_{figure}_pct = {value:.4f}")
        name, value = margins.worst({name: nodes[node]["change_pct"] for name, nodes in found.items()}, largest=True)
        print(f"{node} level change: {name}")
        print(f"{node}_level_change_pct = {value:.4f}")


if __name__ == "__main__":
    simulate.command("line", main)
