import re

import numpy as np

from hemcurve import measure, simulate

CELL = "hemcurve_buffer"
OPEN_CELL = "hemcurve_buffer_open"
INPUT = "xmi1"
LOADS_UA = (0, 10)
VREF_V = 0.6
CAPACITANCES_PF = (10, 50)
# below the dominant pole, which the miller capacitor puts under 1 mhz
FIRST_STAGE_HZ = 1e-6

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


def load_resistance(load_ua):
    """The dc load as a resistor to vss, which draws the load current at 0.6 V and has a point at every level."""
    return "1t" if load_ua == 0 else f"{VREF_V / load_ua:g}meg"


def controls():
    """Load regulation from two closed-loop points, then the first stage near dc and the broken loop at every load."""
    lines = ["let vref_no_load = v(vref)", "let tap_no_load = v(xbuffer.tap)", "print vref_no_load tap_no_load", f"alter rload = {load_resistance(LOADS_UA[-1])}",
             "op", "let vref_full_load = v(vref)", "print vref_full_load"]
    for load in LOADS_UA:
        lines += [f"alter rload = {load_resistance(load)}", f"ac lin 1 {FIRST_STAGE_HZ:g} {FIRST_STAGE_HZ:g}",
                  "let first = v(xbuffer.out1) / v(sense)", f"let first_db_{load} = db(first)",
                  f"let first_deg_{load} = ph(first) * 180 / pi", f"print first_db_{load} first_deg_{load}"]
        for capacitance in CAPACITANCES_PF:
            name = case(load, capacitance)
            lines += [f"alter cvref = {capacitance}p", "ac dec 20 10 10meg",
                      f"let gain_{name} = -v(vref) / v(sense)", f"wrdata buffer_{name}.data gain_{name}"]
    return lines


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


def main():
    corner = simulate.Corner()
    nodesets, vbg_settled = simulate.settled(corner, "buffer_settle", simulate.CODE_ZERO + "\n" + simulate.DUT)

    # the loop alone, so every operating point is the buffer's own
    body = [f"vdda vdda 0 dc {corner.vdd:g}", open_cell(corner.netlist.read_text()), BUFFER, settled_bias(nodesets),
            ".control", "op", *controls(), ".endc"]
    log = simulate.run(corner, "buffer_ac", simulate.deck(corner, "hemcurve vref buffer, loop broken at its input",
                                                          "\n".join(body)))
    first = [f"first_{part}_{load}" for load in LOADS_UA for part in ("db", "deg")]
    found = simulate.values(log, ["vref_no_load", "tap_no_load", "vref_full_load", *first])

    for load in LOADS_UA:
        if abs(found[f"first_deg_{load}"]) > 5:
            raise simulate.SimulationError(f"first stage at {FIRST_STAGE_HZ:g} Hz is not yet flat at {load} uA")

    margins, crossings = {}, {}
    for load in LOADS_UA:
        for capacitance in CAPACITANCES_PF:
            name = case(load, capacitance)
            table = np.loadtxt(corner.folder / f"buffer_{name}.data")
            if table.ndim != 2 or table.shape[1] != 3:
                raise simulate.SimulationError(f"buffer_{name}.data is not one complex vector")
            frequency, gain = table[:, 0], table[:, 1] + 1j * table[:, 2]
            margins[name], crossings[name], _ = measure.phase_margin(frequency, gain)
            print(f"pm_{name}_deg = {margins[name]:.2f}")
            print(f"unity_{name}_khz = {crossings[name] / 1e3:.3f}")

    worst = min(margins, key=margins.get)
    print(f"vbg_op_v = {vbg_settled:.6f}")
    print(f"vref_op_v = {found['vref_no_load']:.6f}")
    print(f"worst load: {worst}")
    print(f"pm_deg = {margins[worst]:.2f}")
    print(f"unity_khz = {crossings[worst] / 1e3:.3f}")
    print(f"first_stage_db = {min(found[f'first_db_{load}'] for load in LOADS_UA):.2f}")
    print(f"load_regulation_mv = {(found['vref_no_load'] - found['vref_full_load']) * 1e3:.4f}")
    print(f"offset_mv = {(found['vref_no_load'] - found['tap_no_load']) * 1e3:.4f}")


if __name__ == "__main__":
    simulate.command("buffer", main)
