import sys

import numpy as np

from hemcurve import measure, simulate

# the seven blocks as in the top level, with a series source between each loop's gain node and its follower gate
BLOCKS = """xcore vdda 0 pbias pcasc base2 emit2 c1a fgate hemcurve_core
xictat vdda 0 pbias pcasc pbias_c pcasc_c g13 igate hemcurve_ictat
xstack vdda 0 pbias pcasc pbias_c pcasc_c base2 vptat hemcurve_stack
xoutput vdda 0 pbias pcasc base2 ptap vptat vbg kick hemcurve_output
xstartup vdda 0 pbias pbias_c base2 kick hemcurve_startup
xtrim vdda 0 vdd_logic trim0 trim1 trim2 trim3 trim4 sel0 sel1 pbias pcasc emit2 ptap vptat vbg test hemcurve_trim
xbuffer vdda 0 pbias pcasc vbg vref hemcurve_buffer
vbreak fgate c1a dc 0 ac 1
vbreakic igate g13 dc 0 ac 1
cload vbg 0 0.1p
cvref vref 0 50p
rtester test 0 1g
ctester test 0 30p"""

# ngspice finds no operating point from nodesets of the power-up at some corners (sf and fs, 3.6 V,
# 125 C), and at others none after a walk from 100 C (ff, 3.6 V), so each route is tried in turn: the
# direct point, then points walked in 1 C steps from power-ups 25 and 50 C nearer to room temperature
WALKS_C = (0, 25, 50)
ROOM_C = 27
NO_POINT = "operating point could not be simulated"

LOOPS = [("clamp", "", "vbreak", "-v(c1a) / v(fgate)"), ("ictat", "ictat_", "vbreakic", "-v(g13) / v(igate)")]


def walk_start(temperature, distance):
    return temperature - distance if temperature >= ROOM_C else temperature + distance


def walk(start, end):
    """Control lines that carry the operating point from start to end in 1 C steps and solve it there."""
    step = 1 if end >= start else -1
    return [f"dc temp {start:g} {end:g} {step}", f"option temp={end:g}", "op", "let vbg_walked = v(vbg)",
            "print vbg_walked"]


def loop_gains(name):
    """Control lines for one ac run a loop, the other loop's source silent, then the point solved again."""
    lines = []
    for loop, _, source, gain in LOOPS:
        for other in (entry[2] for entry in LOOPS):
            lines.append(f"alter @{other}[acmag] = {1 if other == source else 0}")
        lines += ["ac dec 40 1 1g", f"let {loop}_gain = {gain}", f"wrdata {name}_{loop}.data {loop}_gain"]
    return lines + ["op", "let vbg_after = v(vbg)", "print vbg_after"]


def route(distance):
    return "loop_ac" if distance == 0 else f"loop_walk{distance}"


def operating_point(corner, circuit, nodesets, distance):
    """Runs both loops' ac around the point reached by one route; returns its log and the point's vbg."""
    title = "hemcurve clamp and ictat loops, broken at their follower gates"
    name = route(distance)
    if distance == 0:
        log = simulate.small_signal(corner, name, title, circuit, nodesets, {"control": loop_gains(name)})
        return log, simulate.values(log, ["vbg_op"])["vbg_op"]
    start = walk_start(corner.temp, distance)
    start_nodesets, _ = simulate.settled(corner, f"{name}_start", circuit, temperature=start)
    log = simulate.small_signal(corner, name, title, circuit, start_nodesets,
                                {"control": walk(start, corner.temp) + loop_gains(name)}, temperature=start)
    return log, simulate.values(log, ["vbg_walked"])["vbg_walked"]


def converged(corner, circuit, nodesets, walks):
    """The first route whose runs all converge; a failure other than a missing point ends the bench."""
    for distance in walks:
        try:
            return distance, *operating_point(corner, circuit, nodesets, distance)
        except simulate.SimulationError:
            log = corner.folder / f"{route(distance)}.log"
            if not log.is_file() or NO_POINT not in log.read_text():
                raise
            print(f"no operating point by the route walked {distance} C, see {log.name}")
    raise simulate.SimulationError(f"no operating point by any route, walked {', '.join(map(str, walks))} C")


def main(walks=WALKS_C):
    corner = simulate.Corner()
    circuit = simulate.CODE_ZERO + "\n" + BLOCKS
    nodesets, vbg_settled = simulate.settled(corner, "loop_settle", circuit)

    distance, log, vbg_op = converged(corner, circuit, nodesets, walks)
    name = route(distance)
    simulate.check_operating_point(vbg_op, vbg_settled)
    simulate.check_operating_point(simulate.values(log, ["vbg_after"])["vbg_after"], vbg_settled)
    print(f"walk_c = {distance}")
    print(f"vbg_op_v = {vbg_op:.6f}")

    for loop, prefix, _, _ in LOOPS:
        table = np.loadtxt(corner.folder / f"{name}_{loop}.data")
        if table.ndim != 2 or table.shape[1] != 3:
            raise simulate.SimulationError(f"{name}_{loop}.data is not one complex vector")
        margin, crossing, dc_gain = measure.phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2])
        print(f"{prefix}pm_deg = {margin:.2f}")
        print(f"{prefix}unity_khz = {crossing / 1e3:.3f}")
        print(f"{prefix}loop_dc_db = {dc_gain:.2f}")


def chosen_walks(arguments):
    """--walk N forces one route, 0 being the direct point, to compare the routes at one corner."""
    if "--walk" not in arguments:
        return WALKS_C
    index = arguments.index("--walk") + 1
    if index >= len(arguments) or not arguments[index].isdigit():
        raise ValueError("--walk needs a distance in C")
    return (int(arguments[index]),)


if __name__ == "__main__":
    simulate.command("loop", lambda: main(chosen_walks(sys.argv[1:])))
