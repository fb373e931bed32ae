from hemcurve import margins, measure, simulate
from hemcurve.reading import read_wrdata

LOW_V, HIGH_V = 2.7, 3.6
RAMP = 10e-6
EDGE = 1e-6
# the power-up goes straight to 2.7 V, where the first edge starts, so no third supply change needs its own settle
FIRST_EDGE = 100e-6
LEVEL = 40e-6
READ_AFTER = 20e-6
CHECK = 10e-6
LEVELS = [(FIRST_EDGE, FIRST_EDGE + LEVEL), (FIRST_EDGE + LEVEL, FIRST_EDGE + 2 * LEVEL)]
EDGES = ("2.7 to 3.6 V", "3.6 to 2.7 V")
LOADS_UA = (0, 10)
VREF_V = 0.6


def supply(corner):
    points = [(0, 0), (RAMP, LOW_V)]
    for (start, _), (before, after) in zip(LEVELS, ((LOW_V, HIGH_V), (HIGH_V, LOW_V))):
        points += [(start, before), (start + EDGE, after)]
    return (f"vdda vdda 0 {simulate.pwl(points)}\n"
            f"vlogic vdd_logic 0 pwl(0 0 {RAMP:g} {corner.vdd_logic:g})")


def case(load_ua):
    return f"load{load_ua}"


def load(load_ua):
    """The dc load on vref as a resistor to vss, which draws the load current at 0.6 V."""
    return "" if load_ua == 0 else f"\nrload vref 0 {VREF_V / (load_ua * 1e-6):g}"


def run_case(corner, load_ua):
    name = f"line_{case(load_ua)}"
    body = [supply(corner), simulate.CODE_ZERO, simulate.DUT + load(load_ua), ".control", "save vbg vref",
            f"tran 100n {LEVELS[-1][1]:g}", f"wrdata {name}.data v(vbg) v(vref)", ".endc"]
    simulate.run(corner, name, simulate.deck(corner, f"hemcurve supply steps between {LOW_V:g} and {HIGH_V:g} V, "
                                                     f"{load_ua} uA on vref", "\n".join(body)))
    [(time, vbg), (_, vref)] = read_wrdata(corner.folder / f"{name}.data", vectors=2)
    return {node: measure.line_steps(time, voltage, LEVELS, READ_AFTER, CHECK)
            for node, voltage in (("vbg", vbg), ("vref", vref))}


def main():
    corner = simulate.Corner()
    found = {load_ua: run_case(corner, load_ua) for load_ua in LOADS_UA}

    for load_ua, nodes in found.items():
        for node, steps in nodes.items():
            print(f"{node}_step_peak_{case(load_ua)}_pct = {steps['peak_pct']:.4f}")
            print(f"{node}_step_error_{case(load_ua)}_pct = {steps['error_pct']:.4f}")
            print(f"{node}_level_change_{case(load_ua)}_pct = {steps['change_pct']:.4f}")

    # worst of the load cases and edges
    for node in ("vbg", "vref"):
        for figure, edge in (("peak", "peak_edge"), ("error", "error_edge")):
            load_ua, value = margins.worst({load_ua: nodes[node][f"{figure}_pct"] for load_ua, nodes in found.items()},
                                           largest=True)
            print(f"{node} step {figure}: {load_ua} uA, {EDGES[found[load_ua][node][edge]]}")
            print(f"{node}_step_{figure}_pct = {value:.4f}")
        load_ua, value = margins.worst({load_ua: nodes[node]["change_pct"] for load_ua, nodes in found.items()},
                                       largest=True)
        print(f"{node} level change: {load_ua} uA")
        print(f"{node}_level_change_pct = {value:.4f}")


if __name__ == "__main__":
    simulate.command("line", main)
