import numpy as np

from hemcurve import devices, margins, measure, simulate
from hemcurve.reading import read_wrdata

# sel 00 until 60 us with the pin at 0 v, then 01 11 01 10 01 00 01, 100 us each
WINDOW = 100e-6
FIRST = 60e-6
SELECTS = [0, 1, 3, 1, 2, 1, 0, 1]
WINDOWS = [(0.0, FIRST)] + [(FIRST + WINDOW * index, FIRST + WINDOW * (index + 1)) for index in range(len(SELECTS) - 1)]
CHANGES = [start for start, _ in WINDOWS[1:]]
END = WINDOWS[-1][1]
TOLERANCE = 1e-3
# a reading is taken 1 us before the end of its window
BEFORE = 1e-6
# a 500 ns step limit gave the same readings and a recovery 0.5 us shorter than 50 ns, in a third of the time
STEP = 500e-9


def reading_times(select):
    return [end - BEFORE for (_, end), sel in zip(WINDOWS, SELECTS) if sel == select]


def deck_body(corner, design):
    nodes = devices.node_names([node for npn in design.npn for node in (npn.base, npn.emitter)])
    lines = [simulate.supplies(corner), simulate.inputs(corner, [0] * len(SELECTS), SELECTS, WINDOWS), simulate.DUT,
             ".control", f"tran 50n {END:g} 0 {STEP:g}", f"meas tran vbg_unloaded find v(vbg) at={FIRST - BEFORE:g}"]
    for index, time in enumerate(reading_times(1)):
        lines.append(f"meas tran pin_{index} find v(test) at={time:g}")
    [iptat_time], [vptat_time] = reading_times(3), reading_times(2)
    lines += [f"meas tran vbg_iptat find v(vbg) at={iptat_time:g}", f"meas tran vbg_vptat find v(vbg) at={vptat_time:g}",
              "print vbg_unloaded vbg_iptat vbg_vptat " + " ".join(f"pin_{index}" for index in range(len(reading_times(1))))]

    # waveforms for recovery and reverse vbe
    lines.append("wrdata mux.data v(vbg) " + " ".join(f"v({node})" for node in nodes))
    lines.append(".endc")
    return "\n".join(lines), nodes


def main():
    corner = simulate.Corner()
    design = devices.checked(corner.netlist)
    body, nodes = deck_body(corner, design)
    log = simulate.run(corner, "mux", simulate.deck(corner, "hemcurve test mux into the tester, select sequence from a discharged pin", body))
    readings = [f"pin_{index}" for index in range(len(reading_times(1)))]
    found = simulate.values(log, ["vbg_unloaded", "vbg_iptat", "vbg_vptat", *readings])
    unloaded = found["vbg_unloaded"]

    _, read_error = margins.worst({name: abs(found[name] - unloaded) for name in readings}, largest=True)
    print(f"read_error_mv = {read_error * 1e3:.4f}")
    print(f"shift_iptat_mv = {abs(found['vbg_iptat'] - unloaded) * 1e3:.4f}")
    print(f"shift_vptat_mv = {abs(found['vbg_vptat'] - unloaded) * 1e3:.4f}")

    columns = read_wrdata(corner.folder / "mux.data", vectors=len(nodes) + 1)
    time, vbg = columns[0]
    voltage = {node: values for node, (_, values) in zip(nodes, columns[1:])} | {"0": np.zeros_like(time)}

    # emitter above base, every npn
    reverse = {npn.name: voltage[npn.emitter] - voltage[npn.base] for npn in design.npn}
    worst_npn, reverse_max = margins.peak_after(time, reverse, CHANGES[0] - BEFORE)
    recovery, worst_change = measure.recovery_us(time, vbg, CHANGES, WINDOW, unloaded, TOLERANCE)

    print(f"reverse_vbe_max_v = {reverse_max:.4f}")
    print(f"largest reverse vbe: {worst_npn}")
    print(f"recovery_us = {recovery:.3f}")
    print(f"worst_change_us = {worst_change * 1e6:g}")


if __name__ == "__main__":
    simulate.command("mux", main)
