import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hemcurve import measure

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "hemcurve.spice"
PORTS = ("trim0", "trim1", "trim2", "trim3", "trim4", "sel0", "sel1")

# lines of an ngspice log that void a run
_FATAL = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to open|could not find|too (few|many) parameters|undefined parameter|"
    r"transient op started",
    re.I | re.M,
)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)

# largest time step of a power-up that is read once settled, where ngspice would take the print step
STEP_LIMIT = 1e-6
# the time step and trtol that a power-up falls back to where it stops with a timestep too small
SAFE_STEP = 100e-9
SAFE_TRTOL = 1


class SimulationError(RuntimeError):
    pass


class TimestepError(SimulationError):
    pass


class Corner:
    """The corner a command bench runs at, from signoff's environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                     "SIGNOFF_VDD_LOGIC")
                   if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing file {path}")
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.vdd_logic = float(environ["SIGNOFF_VDD_LOGIC"])
        self.seed = environ.get("SIGNOFF_SEED", "")


def deck(corner, title, body, trtol=1):
    """A deck on the corner's models and the cells under test, with the top level from the repository.

    trtol=1 keeps power-ups between 95 and 125 C from stopping with a timestep too small; runs at
    27 C alone can take ngspice's default of 7, which is about a third faster. A power-up at slow_cold
    with 10 uA on vref and a 100 ns step limit stopped at 7 as well."""
    return (f"{title}\n.include {corner.header}\n.include {corner.netlist}\n.include {TOP}\n"
            f".option method=gear reltol=1e-4 trtol={trtol:g}\n{body}\n.end\n")


def run(corner, name, text):
    """Runs one deck in the corner's folder and returns its log; any error in the log raises.

    A run is limited by ngspice's own counts, not by the clock: its iteration limits per operating
    point (itl1) and per time point (itl4), and its smallest time step, each of which ends the run
    with an error that this function raises."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice not found") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    fatal = [line.strip() for line in output.split("\n") if _FATAL.search(line)]
    if fatal or done.returncode:
        error = TimestepError if any("timestep too small" in line.lower() for line in fatal) else SimulationError
        raise error(f"{name}: {fatal[0] if fatal else f'exit code {done.returncode}'} (see {log})")
    return output


def values(text, names):
    """The last value printed under each name; a missing or garbled one raises."""
    found = {}
    for key, value in _VALUE.findall(text):
        found[key.lower()] = value
    result = {}
    for name in names:
        if name.lower() not in found:
            raise SimulationError(f"no value printed for {name}")
        try:
            result[name] = float(found[name.lower()])
        except ValueError:
            raise SimulationError(f"garbled value for {name}: {found[name.lower()]!r}") from None
        if not np.isfinite(result[name]):
            raise SimulationError(f"{name} is not finite")
    return result


def read_raw(path):
    """Names and data of a binary ngspice raw file, one row per point."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    try:
        count = int(re.search(r"No. Variables: (\d+)", header)[1])
        points = int(re.search(r"No. Points: (\d+)", header)[1])
    except TypeError:
        raise SimulationError(f"{path} has no variable or point count") from None
    names = re.findall(r"^\t\d+\t([^\t\n]+)\t\S+", header, re.M)
    complex_data = "Flags: complex" in header
    width = 16 if complex_data else 8
    if len(names) != count or len(data) - marker - 8 < count * points * width:
        raise SimulationError(f"{path} is cut short")
    table = np.frombuffer(data[marker + 8:marker + 8 + count * points * width], dtype=np.float64)
    table = table.reshape(points, count, 2)[..., 0] + 1j * table.reshape(points, count, 2)[..., 1] if complex_data \
        else table.reshape(points, count)
    return names, table


def nodesets(path):
    """.nodeset lines from the last point of a settled transient, circuit nodes only."""
    names, table = read_raw(path)
    lines = [f".nodeset {name}={table[-1, index]:.9g}" for index, name in enumerate(names)
             if name.startswith("v(") and "#" not in name and not re.match(r"v\([nqr]\.", name)]
    if not lines:
        raise SimulationError(f"{path} holds no node voltages")
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {level:.9g}" for time, level in points) + ")"


def inputs(corner, codes, sels, windows, edge=5e-9):
    """Sources for trim[4:0] and sel[1:0]: one code and select a window, at the vdd_logic level through 2 kohm."""
    from hemcurve.trim import code_to_bits

    bits = [code_to_bits(code) + [sel & 1, sel >> 1 & 1] for code, sel in zip(codes, sels)]
    lines = []
    for index, port in enumerate(PORTS):
        points, level = [(0, 0)], 0
        for (start, _), word in zip(windows, bits):
            new = word[index] * corner.vdd_logic
            if new != level:
                points += [(start, level), (start + edge, new)]
                level = new
        lines.append(f"v{port} {port}_drive 0 {pwl(points)}")
        lines.append(f"r{port} {port}_drive {port} 2k")
    return "\n".join(lines)


def supplies(corner, ramp=10e-6):
    return (f"vdda vdda 0 pwl(0 0 {ramp:g} {corner.vdd:g})\n"
            f"vlogic vdd_logic 0 pwl(0 0 {ramp:g} {corner.vdd_logic:g})")


DUT = ("xdut vdda 0 vdd_logic trim0 trim1 trim2 trim3 trim4 sel0 sel1 vbg vref test hemcurve\n"
       "cload vbg 0 0.1p\ncvref vref 0 50p\nrtester test 0 1g\nctester test 0 30p")
VREF_V = 0.6


def load_case(load_ua, capacitance_pf):
    return f"load{load_ua:g}_cap{capacitance_pf:g}"


def loaded_dut(load_ua, capacitance_pf):
    """The top level with vref's 50 pF replaced by the capacitance and a resistor that draws the load current at 0.6 V."""
    if load_ua < 0 or capacitance_pf <= 0:
        raise SimulationError(f"no vref load of {load_ua:g} uA and {capacitance_pf:g} pF")
    lines = [line for line in DUT.split("\n") if not line.startswith("cvref ")]
    lines.append(f"cvref vref 0 {capacitance_pf:g}p")
    if load_ua:
        lines.append(f"rvref vref 0 {VREF_V / (load_ua * 1e-6):.6g}")
    return "\n".join(lines)


def run_stepped(corner, name, title, body, step=STEP_LIMIT, trtol=1):
    """Runs a transient deck whose body is given for a step limit, at that step and trtol first.

    A run that stops with a timestep too small runs again with trtol=1, and then at 100 ns as well:
    with the trim bench's 1 us steps and trtol=7, six of CI's 30 mismatch samples stopped at 12 us
    on an off dummy npn of the core, at 100 ns and trtol=7 as well, and ran through at 1 us and
    trtol=1. Returns the log and the step and trtol that ran."""
    attempts = list(dict.fromkeys([(step, trtol), (step, SAFE_TRTOL), (SAFE_STEP, SAFE_TRTOL)]))
    for attempt, (step, trtol) in enumerate(attempts):
        try:
            return run(corner, name, deck(corner, title, body(step), trtol=trtol)), (step, trtol)
        except TimestepError:
            if attempt == len(attempts) - 1:
                raise


def settled(corner, name, circuit, settle=60e-6, temperature=None):
    """Settles the circuit from a supply ramp and returns nodesets of its last point and its vbg there.

    ngspice finds no operating point of the reference from scratch, and its transient fallback is
    switched off, so the small-signal benches start from a real power-up instead. A power-up that
    stops with a timestep too small at the 1 us step limit (at the sf, -40 C crossing) runs again at
    100 ns."""
    def body(step):
        return "\n".join([supplies(corner), circuit, ".control", *_temperature(temperature),
                          f"tran 100n {settle:g} 0 {step:g}", "remzerovec", f"write {name}.raw",
                          f"meas tran vbg_settled find v(vbg) at={settle:g}", ".endc"])

    log, _ = run_stepped(corner, name, f"hemcurve {name}, settled from power-up", body)
    return nodesets(corner.folder / f"{name}.raw"), values(log, ["vbg_settled"])["vbg_settled"]




def settled_power_up(corner, name, circuit, nodes, tolerance, temperature=None, first=60e-6, gap=10e-6,
                     extension=30e-6, extensions=4, with_nodesets=False, trtol=1, step=STEP_LIMIT):
    """Nodes of a power-up read once settled, with the extensions that took and the time of the reading.

    nodes maps a name to the node it reads. Each reading is taken twice, a gap apart, and the
    transient pauses there and resumes by one extension while any node moved by more than the
    tolerance, at most the given count of times. A node still moving after that raises. Returns
    a dict of values, extensions, read_at, the settings that ran (step and trtol) and, if asked
    for, nodesets of the last point.

    The largest time step is 1 us rather than 100 ns: at 27 C at typical, -40 C at slow_cold and
    40 and 125 C at fast_hot the readings agreed within 0.1 uV in 50 to 77 % of the time, and at
    2 us the two readings drifted apart and took more extensions. With trtol=7 the larger step
    stopped with a timestep too small during the ramp of one mismatch sample at -25 and -40 C,
    so a run that stops so is repeated at 100 ns, and then with trtol=1 as well."""
    readings = [f"meas tran {node}_{when} find v({probe}) at=$&{when}" for node, probe in nodes.items()
                for when in ("early", "late")]
    checks = [f"if abs({node}_late - {node}_early) le tolerance" for node in nodes]

    def text(step):
        body = [supplies(corner), circuit, ".control", *_temperature(temperature),
                *([] if with_nodesets else [f"save {' '.join(nodes.values())}"]),
                f"let tolerance = {tolerance:g}", f"let early = {first - gap:g}", f"let late = {first:g}",
                "let extensions = 0", "stop when time > $&late", f"tran {step:g} {first + extensions * extension:g}",
                "while 1", *readings, *checks, "break", *["end"] * len(checks),
                f"if extensions ge {extensions}", "break", "end",
                "let extensions = extensions + 1", f"let early = early + {extension:g}", f"let late = late + {extension:g}",
                "delete all", "stop when time > $&late", "resume", "end",
                *(f"meas tran {node}_settled find v({probe}) at=$&late" for node, probe in nodes.items()),
                'echo "extensions = $&extensions"', 'echo "read_at = $&late"',
                *([f"write {name}.raw"] if with_nodesets else []), ".endc"]
        return "\n".join(body)

    title = f"hemcurve {name}, read once settled from power-up"
    attempts = list(dict.fromkeys([(step, trtol), (SAFE_STEP, trtol), (SAFE_STEP, SAFE_TRTOL)]))
    for attempt, (step, trtol) in enumerate(attempts):
        try:
            log = run(corner, name, deck(corner, title, text(step), trtol=trtol))
            break
        except TimestepError:
            if attempt == len(attempts) - 1:
                raise
    found = values(log, [f"{node}_{when}" for node in nodes for when in ("early", "late", "settled")] +
                   ["extensions", "read_at"])
    try:
        measure.settled({node: found[f"{node}_early"] for node in nodes}, {node: found[f"{node}_late"] for node in nodes},
                        tolerance)
    except measure.MeasureError as error:
        raise SimulationError(f"{name}, read at {found['read_at'] * 1e6:g} us after {extensions} extensions, "
                              f"{error}") from None
    result = {"values": {node: found[f"{node}_settled"] for node in nodes}, "extensions": int(round(found["extensions"])),
              "read_at": found["read_at"], "settings": (step, trtol)}
    if with_nodesets:
        result["nodesets"] = nodesets(corner.folder / f"{name}.raw")
    return result


def _temperature(temperature):
    return [] if temperature is None else [f"option temp={temperature:g}"]


def dc_supplies(corner, ac_on_vdda=False):
    return (f"vdda vdda 0 dc {corner.vdd:g}" + (" ac 1" if ac_on_vdda else "") + "\n"
            f"vlogic vdd_logic 0 dc {corner.vdd_logic:g}")


# every npn13G2 whose base and emitter are one net is flagged off before an operating point,
# which sets only its starting point. ngspice starts each npn as if it conducted, and from
# there an off npn13G2 (the core's 112 dummies) swings between two states under plain Newton
# and never settles. Gmin stepping stays the fallback, with a factor of 3, because the default
# of 10 ended on a singular matrix in the trim ladder at 2.7 V.
OPERATING_POINT = ".option gminfactor=3"
NPN = "npn13g2"


def subcircuits(text):
    """Bodies of the subcircuits in a netlist, by lower-case name."""
    return {found[1].lower(): found[2] for found in
            re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", text, re.M | re.S | re.I)}


def off_npns(circuit, cells, path=""):
    """ngspice names of every npn13G2 under the circuit whose base and emitter are one net."""
    found = []
    for line in circuit.split("\n"):
        words = line.split(";")[0].split()
        if not words or words[0][0] not in "xX":
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word]
        name, cell = f"{path}{words[0].lower()}", nets.pop() if nets else ""
        if cell == NPN and len(nets) >= 3 and nets[1] == nets[2]:
            found.append(f"q.{name}.q{NPN}")
        elif cell in cells:
            found += off_npns(cells[cell], cells, name + ".")
    return found


def small_signal(corner, name, title, circuit, nodesets, analysis, temperature=None):
    """Runs an operating point from nodesets of a settled power-up, then the analysis around it.

    The transient operating point stays off: at the sf, 125 C crossing it returned a point whose
    vbg matched the settled one within 2 mV while its supply rejection was 50 dB wrong. With
    "ac_points": True every ac run keeps its own point for ac_operating_point, and the first op
    is left out, because each ac run solves its point again anyway."""
    cells = subcircuits(corner.netlist.read_text() + "\n" + TOP.read_text())
    off = [f"alter @{device}[off]=1" for device in off_npns(circuit, cells)]
    ac_points = analysis.get("ac_points", False)
    first = [] if ac_points else ["op", "let vbg_op = v(vbg)", "print vbg_op"]
    options = OPERATING_POINT + (" keepopinfo" if ac_points else "")
    body = [dc_supplies(corner, analysis.get("ac_on_vdda", False)), options, circuit, nodesets, ".control",
            *_temperature(temperature), *off, *first, *analysis["control"], ".endc"]
    return run(corner, name, deck(corner, title, "\n".join(body)))


def ac_operating_point(nodes, suffix):
    """Control lines that print the node voltages of the point the last ac run solved, as NODE_op_SUFFIX.

    With keepopinfo that point is the plot just before the ac plot."""
    names = [f"{node}_op_{suffix}" for node in nodes]
    return (["setplot previous"] + [f"let {name} = v({node})" for name, node in zip(names, nodes)]
            + [f"print {' '.join(names)}", "setplot next"])


def nodeset_voltage(nodesets, node):
    """The voltage that the nodesets give a node."""
    found = re.search(rf"^\.nodeset v\({re.escape(node)}\)=(\S+)$", nodesets, re.M | re.I)
    if not found:
        raise SimulationError(f"the settled circuit holds no {node}")
    try:
        return float(found[1])
    except ValueError:
        raise SimulationError(f"garbled nodeset of {node}: {found[1]!r}") from None


VREF_V = 0.6


def load_resistance(load_ua):
    """A dc load on vref as a resistor to vss, which draws the load current at 0.6 V and has a point at every level."""
    return "1t" if load_ua == 0 else f"{VREF_V / load_ua:g}meg"


def check_operating_point(voltage, settled, tolerance=2e-3, node="vbg"):
    if abs(voltage - settled) > tolerance:
        raise SimulationError(f"operating point {node} {voltage:.6f} V differs from the settled {settled:.6f} V")


def static_inputs(corner, code, sel=0):
    """DC sources for trim[4:0] and sel[1:0] at the vdd_logic level through 2 kohm, for benches that hold one code."""
    from hemcurve.trim import code_to_bits

    bits = code_to_bits(code) + [sel & 1, sel >> 1 & 1]
    return "\n".join(f"v{port} {port}_drive 0 dc {bit * corner.vdd_logic:g}\nr{port} {port}_drive {port} 2k"
                     for port, bit in zip(PORTS, bits))


CODE_ZERO = "\n".join(f"r{port} {port} 0 2k" for port in PORTS)


def command(name, main):
    """Runs a command bench's main; any failure is reported and ends it with exit code 1."""
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
