import numpy as np

from benches import mux
from hemcurve import devices, margins, simulate
from hemcurve.reading import read_wrdata

TESTERS_PF = (30, 100)
TESTER_LINE = "ctester test 0 30p"
VPTAT = 2


def run(corner, design, capacitance):
    body, nodes = mux.deck_body(corner, design)
    if TESTER_LINE not in body or "wrdata mux.data" not in body:
        raise simulate.SimulationError("the mux deck no longer holds the tester or its wrdata line")
    name = f"tester_{capacitance}p"
    body = body.replace(TESTER_LINE, f"ctester test 0 {capacitance}p").replace("wrdata mux.data", f"wrdata {name}.data")
    log = simulate.run(corner, name, simulate.deck(corner, f"hemcurve test mux into a {capacitance} pF tester", body))
    readings = [f"pin_{index}" for index in range(len(mux.reading_times(1)))]
    found = simulate.values(log, ["vbg_unloaded", "vbg_vptat", *readings])
    unloaded = found["vbg_unloaded"]

    time, vbg = read_wrdata(corner.folder / f"{name}.data", vectors=len(nodes) + 1)[0]
    [(start, end)] = [window for window, select in zip(mux.WINDOWS, mux.SELECTS) if select == VPTAT]
    inside = (time >= start) & (time <= end)
    _, peak = margins.peak_after(time[inside], {"above": vbg[inside] - unloaded, "below": unloaded - vbg[inside]},
                                 start)
    _, whole = margins.peak_after(time, {"above": vbg - unloaded, "below": unloaded - vbg}, mux.FIRST)

    print(f"read_error_{capacitance}p_mv = {max(abs(found[key] - unloaded) for key in readings) * 1e3:.4f}")
    print(f"shift_vptat_{capacitance}p_mv = {abs(found['vbg_vptat'] - unloaded) * 1e3:.4f}")
    print(f"peak_vptat_{capacitance}p_mv = {peak * 1e3:.3f}")
    print(f"peak_sequence_{capacitance}p_mv = {whole * 1e3:.3f}")


def main():
    corner = simulate.Corner()
    design = devices.checked(corner.netlist)
    for capacitance in TESTERS_PF:
        run(corner, design, capacitance)


if __name__ == "__main__":
    simulate.command("tester", main)
