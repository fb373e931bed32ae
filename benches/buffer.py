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

# the top level with the buffer's amplifier input taken out to a port, driven from vref through a series source
BLOCKS = f"""xcore vdda 0 pbias pcasc base2 emit2 clamp clamp hemcurve_core
xictat vdda 0 pbias pcasc pbias_c pcasc_c ictat ictat hemcurve_ictat
xstack vdda 0 pbias pcasc pbias_c pcasc_c base2 vptat hemcurve_stack
xoutput vdda 0 pbias pcasc base2 ptap vptat vbg kick hemcurve_output
xstartup vdda 0 pbias pbias_c base2 kick hemcurve_startup
xtrim vdda 0 vdd_logic trim0 trim1 trim2 trim3 trim4 sel0 sel1 pbias pcasc emit2 ptap vptat vbg test hemcurve_trim
xbuffer vdda 0 pbias pcasc vbg vref sense {OPEN_CELL}
vbreak sense vref dc 0 ac 1
cload vbg 0 0.1p
cvref vref 0 {CAPACITANCES_PF[-1]}p
rload vref 0 1t
rtester test 0 1g
ctester test 0 30p"""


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
    lines = ["let vref_no_load = v(vref)", "print vref_no_load", f"alter rload = {load_resistance(LOADS_UA[-1])}",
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


def main():
    corner = simulate.Corner()
    circuit = "\n".join([open_cell(corner.netlist.read_text()), simulate.CODE_ZERO, BLOCKS])
    nodesets, vbg_settled = simulate.settled(corner, "buffer_settle", circuit)
    log = simulate.small_signal(corner, "buffer_ac", "hemcurve vref buffer, loop broken at its input", circuit,
                                nodesets, {"control": controls()})
    first = [f"first_{part}_{load}" for load in LOADS_UA for part in ("db", "deg")]
    found = simulate.values(log, ["vbg_op", "vref_no_load", "vref_full_load", *first])
    simulate.check_operating_point(found["vbg_op"], vbg_settled)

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
    print(f"vbg_op_v = {found['vbg_op']:.6f}")
    print(f"vref_op_v = {found['vref_no_load']:.6f}")
    print(f"worst load: {worst}")
    print(f"pm_deg = {margins[worst]:.2f}")
    print(f"unity_khz = {crossings[worst] / 1e3:.3f}")
    print(f"first_stage_db = {min(found[f'first_db_{load}'] for load in LOADS_UA):.2f}")
    print(f"load_regulation_mv = {(found['vref_no_load'] - found['vref_full_load']) * 1e3:.4f}")


if __name__ == "__main__":
    simulate.command("buffer", main)
