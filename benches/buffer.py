import re

import numpy as np

from hemcurve import measure, simulate

CELL = "hemcurve_buffer"
OPEN_CELL = "hemcurve_buffer_open"
INPUT = "xmi1"
LOADS_UA = (0, 1, 10)
CAPACITANCES_PF = (10, 50)
# below the dominant pole, which the compensation capacitor puts under 1 mhz
FIRST_STAGE_HZ = 1e-6
# the first stage is read flat when its phase lies this close to 0 or to 180 degrees
FLAT_DEG = 5
LOOP_SWEEP = "ac dec 20 10 1g"

# bias and input of the buffer, taken from the settled whole circuit
BIAS = {"pbias": "xdut.pbias", "pcasc": "xdut.pcasc", "vbg": "vbg"}

BUFFER = f"""xbuffer vdda 0 pbias pcasc vbg vref sense {OPEN_CELL}
vbreak sense vref dc 0 ac 1
cvref vref 0 {CAPACITANCES_PF[-1]}p
rload vref 0 1t"""


def open_cell(netlist):
    """The buffer's subcircuit with the gate of its inverting input on a new port, sense."""
    found = re.search(rf"^\.subckt {CELL} (.*?)$(.*?)^\.ends\b.*?$", netlist, re.M | re.S | re.I)
    if not found:
        raise simulate.SimulationError(f"no subcircuit {CELL} in the netlist")
    ports, body = found[1].split(), found[2]
    device = re.compile(rf"^({INPUT}\s+\S+\s+)vref(\s)", re.M | re.I)
    if len(device.findall(body)) != 1:
        raise simulate.SimulationError(f"{CELL} has no single {INPUT} with its gate on vref")
    return "\n".join([f".subckt {OPEN_CELL} {' '.join(ports)} sense", device.sub(r"\1sense\2", body).strip(),
                      f".ends {OPEN_CELL}"])


def case(load_ua, capacitance_pf):
    return f"load{load_ua}_cap{capacitance_pf}"


def cases():
    return [(load, capacitance, case(load, capacitance)) for load in LOADS_UA for capacitance in CAPACITANCES_PF]


def controls():
    """Load regulation from two closed-loop points, then the first stage near dc and the broken loop at every load."""
    lines = ["let vref_no_load = v(vref)", "let tap_no_load = v(xbuffer.tap)", "print vref_no_load tap_no_load",
             f"alter rload = {simulate.load_resistance(LOADS_UA[-1])}", "op", "let vref_full_load = v(vref)",
             "print vref_full_load"]
    for load in LOADS_UA:
        lines += [f"alter rload = {simulate.load_resistance(load)}", f"ac lin 1 {FIRST_STAGE_HZ:g} {FIRST_STAGE_HZ:g}",
                  "let first = v(xbuffer.out1) / v(sense)", f"let first_db_{load} = db(first)",
                  f"let first_deg_{load} = ph(first) * 180 / pi", f"print first_db_{load} first_deg_{load}"]
        for _, capacitance, name in (entry for entry in cases() if entry[0] == load):
            lines += [f"alter cvref = {capacitance}p", LOOP_SWEEP,
                      f"let gain_{name} = -v(vref) / v(sense)", f"wrdata buffer_{name}.data gain_{name}"]
    return lines


def flat(phase_deg):
    """Whether the first stage is below its dominant pole, whichever its sign."""
    offset = abs(phase_deg) % 180
    return min(offset, 180 - offset) <= FLAT_DEG


def settled_bias(nodesets):
    """Sources that hold pbias, pcasc and vbg where the settled circuit left them, and nodesets of the buffer."""
    voltages = dict(re.findall(r"^\.nodeset v\(([^)]+)\)=(\S+)$", nodesets, re.M))
    missing = [node for node in (*BIAS.values(), "vref") if node not in voltages]
    if missing:
        raise simulate.SimulationError(f"the settled circuit holds no {', '.join(missing)}")
    sources = [f"v{port} {port} 0 dc {voltages[node]}" for port, node in BIAS.items()]
    inner = [f".nodeset v({node[len('xdut.'):]})={value}" for node, value in voltages.items()
             if node.startswith("xdut.xbuffer.")]
    return "\n".join(sources + inner + [f".nodeset v(vref)={voltages['vref']}"])


def loop_gain(path):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 3:
        raise simulate.SimulationError(f"{path.name} is not one complex vector")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def main():
    corner = simulate.Corner()
    # settled at 10 uA and 10 pF, its best-damped load, so that a loop that rings at 50 pF and no load
    # still leaves nodesets at its operating point
    nodesets, vbg_settled = simulate.settled(corner, "buffer_settle",
                                             simulate.CODE_ZERO + "\n" + simulate.loaded_dut(10, 10))

    # the loop alone, so every operating point is the buffer's own
    body = [f"vdda vdda 0 dc {corner.vdd:g}", open_cell(corner.netlist.read_text()), BUFFER, settled_bias(nodesets),
            ".control", "op", *controls(), ".endc"]
    log = simulate.run(corner, "buffer_ac", simulate.deck(corner, "hemcurve vref buffer, loop broken at its input",
                                                          "\n".join(body)))
    first = [f"first_{part}_{load}" for load in LOADS_UA for part in ("db", "deg")]
    found = simulate.values(log, ["vref_no_load", "tap_no_load", "vref_full_load", *first])

    for load in LOADS_UA:
        if not flat(found[f"first_deg_{load}"]):
            raise simulate.SimulationError(f"first stage at {FIRST_STAGE_HZ:g} Hz is not yet flat at {load} uA")

    margins, crossings, gains, bounds = {}, {}, {}, set()
    for _, _, name in cases():
        frequency, gain = loop_gain(corner.folder / f"buffer_{name}.data")
        margins[name], crossings[name], _ = measure.phase_margin(frequency, gain)
        gains[name], phase_crossing, crossed = measure.gain_margin(frequency, gain)
        print(f"pm_{name}_deg = {margins[name]:.2f}")
        print(f"unity_{name}_khz = {crossings[name] / 1e3:.3f}")
        print(f"gm_{name}_db = {gains[name]:.2f}")
        if crossed:
            print(f"gm_{name}_khz = {phase_crossing / 1e3:.4g}")
        else:
            bounds.add(name)
            print(f"gain margin of {name}: the phase stays above -180 deg up to {phase_crossing:.3g} Hz, "
                  f"so gm_{name}_db is the loop gain's distance below 0 dB there, a lower bound")

    worst, margin = measure.worst_case(margins)
    worst_gain, gain_margin = measure.worst_case(gains)
    print(f"vbg_op_v = {vbg_settled:.6f}")
    print(f"vref_op_v = {found['vref_no_load']:.6f}")
    print(f"worst load for pm_deg: {worst}")
    print(f"pm_deg = {margin:.2f}")
    print(f"unity_khz = {crossings[worst] / 1e3:.3f}")
    print(f"worst load for gm_db: {worst_gain}" + (", a lower bound" if worst_gain in bounds else ""))
    print(f"gm_db = {gain_margin:.2f}")
    print(f"first_stage_db = {min(found[f'first_db_{load}'] for load in LOADS_UA):.2f}")
    print(f"load_regulation_mv = {(found['vref_no_load'] - found['vref_full_load']) * 1e3:.4f}")
    print(f"offset_mv = {(found['vref_no_load'] - found['tap_no_load']) * 1e3:.4f}")


if __name__ == "__main__":
    simulate.command("buffer", main)
