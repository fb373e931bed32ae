import re
from dataclasses import dataclass
from pathlib import Path

from hemcurve import simulate

ROOT = Path(__file__).resolve().parent.parent
CELL_FOLDER = ROOT / "cells"
TOP_CELL = "hemcurve"
CELLS = ("hemcurve_startup", "hemcurve_core", "hemcurve_ictat", "hemcurve_stack", "hemcurve_output", "hemcurve_trim", "hemcurve_buffer")
MOS_MODEL = r"sg13_(lv|hv)_[np]mos"
NPN_MODEL = r"npn13g2[lv]?"

# the benches' instance of the top level and the nodes it connects
DUT_NAME, *DUT_NODES = simulate.DUT.split("\n")[0].split()[:-1]

# mos that must stay saturated
SATURATED = {
    "hemcurve_core": (
        "xmp5", "xmp43", "xmp7", "xmp44", "xmp9", "xmp45",
        "xmn2c", "xmn1c", "xmncl",
        "xmnf",
    ),
    "hemcurve_ictat": (
        "xmp11", "xmp46", "xmp13", "xmp48", "xmp12", "xmp47",
        "xmn13c", "xmn13d",
        "xmnic",
    ),
    "hemcurve_stack": (
        "xmpa1", "xmpca1", "xmpa2", "xmpca2", "xmpa3", "xmpca3", "xmpp", "xmpcp",
        "xmpr", "xmpcr", "xmpq", "xmpcq", "xmnrp", "xmnrc",
        "xmns1p", "xmns1c", "xmns2p", "xmns2c", "xmns3p", "xmns3c",
    ),
    "hemcurve_output": ("xmpo", "xmpco", "xmnro", "xmnso"),
    "hemcurve_buffer": (
        "xmpt1", "xmpct1", "xmpt2", "xmpct2", "xmi1", "xmi2",
        "xmns1a", "xmns1b", "xmns2a", "xmns2b", "xmnc1", "xmnc2",
        "xmpl1", "xmpl2", "xmpcl1", "xmpcl2",
        "xmnf", "xmnoa", "xmnob", "xmnoc",
        "xmpb", "xmpcb", "xmncb", "xmnb",
    ),
}

# mos left out, each pattern with its reason
EXEMPT = {
    "hemcurve_startup": (
        (r"xmp[123]", "weak pull-up, in triode once started"),
        (r"xmn3", "sense, holds su low in triode once base2 is up"),
        (r"xmn[12]", "pull-downs on the mirror gates, off once started"),
        (r"xmn[45]", "kick followers, off once started"),
    ),
    "hemcurve_trim": (
        (r"xsw\d", "ladder shorts, on in triode or off"),
        (r"xpull|xdetect|xkeep_[ab]|xrelease_[pn]|xclear_[pn]", "power-on clear, a logic detector"),
        (r"x(trim\d|sel\d)_inv_[pn]", "level-shifter input inverters"),
        (r"x[bs]\d_(pull_[ab]|enable|clear|load_[ab]|out_[pn]|out_b_[pn])", "level-shifter latches and outputs"),
        (r"xshort\d_drive_[pn]", "ladder short gate drivers"),
        (r"x(vbg|vptat|iptat)_(nand_[pn][ab]|on_[pn])", "select decode"),
        (r"x(vbg|vptat|iptat)_pass_[pn]", "test mux pass devices"),
        (r"xcopy_(main|cascode|gate_[np]|off)", "iptat copy, off unless the mux selects it"),
    ),
    "hemcurve_buffer": (
        (r"xm(ph|nh|phi|nhi|nd|pk|nk|nu)", "start-up hold, off or in triode once the sinks are up"),
        (r"xm(tc|td|bt|bs|ha|hb|nsd|nsz|nbd|nbm)", "slew boost and its timer, off once vref is up"),
    ),
}

# npn, each a group of parallel units
NPN = (
    ("q1", "hemcurve_core", r"xq1[a-z]+"),
    ("q2", "hemcurve_core", r"xq2[a-z]+"),
    ("dummies", "hemcurve_core", r"xdummy[a-z]+"),
    ("q13", "hemcurve_ictat", r"xq13[a-z]"),
    ("q14", "hemcurve_ictat", r"xq14"),
    ("a1", "hemcurve_stack", r"xqa1[a-z]"),
    ("a2", "hemcurve_stack", r"xqa2[a-z]"),
    ("a3", "hemcurve_stack", r"xqa3[a-z]"),
    ("b1", "hemcurve_stack", r"xqb1[a-z]"),
    ("b2", "hemcurve_stack", r"xqb2[a-z]"),
    ("b3", "hemcurve_stack", r"xqb3[a-z]"),
    ("q3", "hemcurve_output", r"xq3[a-z]"),
)


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple
    model: str
    parameters: str


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    elements: tuple

    def nets(self):
        return set(self.ports).union(*(element.nets for element in self.elements))


@dataclass(frozen=True)
class Mos:
    name: str
    cell: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    parameters: str

    @property
    def pmos(self):
        return self.model.endswith("pmos")

    @property
    def shadow(self):
        return "xshadow_" + self.name.replace(".", "_")

    @property
    def vdsat_probe(self):
        return f"@n.{self.shadow}.n{self.model}[vdss]"

    @property
    def probes(self):
        """The device's own kit probes, which exist on the schematic only."""
        path = f"n.{DUT_NAME}.{self.name}.n{self.model}"
        return f"@{path}[vds]", f"@{path}[vdss]"

    def terminals(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.bulk}


@dataclass(frozen=True)
class Npn:
    name: str
    cell: str
    units: int
    collector: str
    base: str
    emitter: str


def _lines(text):
    joined = []
    for raw in text.lower().splitlines():
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise DeviceError(f"continuation line with nothing to continue: {raw.strip()!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse(text, source="netlist"):
    """Subcircuits of a SPICE text by name; an element's nets are the tokens before its model."""
    found, current, elements = {}, None, []
    for line in _lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise DeviceError(f"{source}: .subckt {tokens[1]} opens inside {current[0]}")
            ports = tuple(token for token in tokens[2:] if "=" not in token)
            current, elements = (tokens[1], ports), []
        elif tokens[0] == ".ends":
            if current is None:
                raise DeviceError(f"{source}: .ends without .subckt")
            found[current[0]] = Subcircuit(current[0], current[1], tuple(elements))
            current = None
        elif current is not None and not tokens[0].startswith("."):
            plain = [token for token in tokens if "=" not in token]
            parameters = " ".join(token for token in tokens if "=" in token)
            if tokens[0].startswith("x"):
                if len(plain) < 3:
                    raise DeviceError(f"{source}: {tokens[0]} has no nets or no model")
                elements.append(Element(plain[0], tuple(plain[1:-1]), plain[-1], parameters))
            else:
                elements.append(Element(plain[0], tuple(plain[1:]), "", parameters))
    if current is not None:
        raise DeviceError(f"{source}: .subckt {current[0]} has no .ends")
    return found


def read_cells(folder=CELL_FOLDER, cells=CELLS + (TOP_CELL,)):
    found = {}
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise DeviceError(f"cannot read {path}: {error}") from None
        subcircuits = parse(text, str(path))
        if cell not in subcircuits:
            raise DeviceError(f"{path} holds no .subckt {cell}")
        found[cell] = subcircuits[cell]
    return found


class Design:
    """The device lists placed in the top level, with every net as a node name of the bench."""

    def __init__(self, subcircuits, saturated=None, exempt=None, npn=None):
        self.saturated = SATURATED if saturated is None else saturated
        self.exempt = EXEMPT if exempt is None else exempt
        self.groups = NPN if npn is None else npn
        top = subcircuits.get(TOP_CELL)
        if top is None:
            raise DeviceError(f"no top level {TOP_CELL}")
        if len(top.ports) != len(DUT_NODES):
            raise DeviceError(f"{TOP_CELL} has {len(top.ports)} ports, the bench connects {len(DUT_NODES)}")
        self.top = top
        self.instances = {}
        for element in top.elements:
            if element.model in subcircuits:
                cell = subcircuits[element.model]
                if len(cell.ports) != len(element.nets):
                    raise DeviceError(f"{element.name} connects {len(element.nets)} nets to the "
                                      f"{len(cell.ports)} ports of {cell.name}")
                self.instances[element.name] = cell
        placed = {cell.name for cell in self.instances.values()}
        listed = self.saturated.keys() | self.exempt.keys() | {group[1] for group in self.groups}
        if missing := sorted(listed - placed):
            raise DeviceError(f"{', '.join(missing)} not placed in {TOP_CELL}")
        self.mos = tuple(self._mos())
        self.npn = tuple(self._npn())

    def node(self, instance, net):
        cell = self.instances[instance]
        if net in cell.ports:
            upper = next(element for element in self.top.elements if element.name == instance)
            return self._top_node(upper.nets[cell.ports.index(net)])
        return f"{DUT_NAME}.{instance}.{net}"

    def _top_node(self, net):
        if net in self.top.ports:
            return DUT_NODES[self.top.ports.index(net)]
        return f"{DUT_NAME}.{net}"

    def _mos(self):
        for instance, cell in self.instances.items():
            saturated = self.saturated.get(cell.name, ())
            exempt = self.exempt.get(cell.name, ())
            seen = set()
            for element in cell.elements:
                if not re.fullmatch(MOS_MODEL, element.model):
                    continue
                listed = element.name in saturated
                patterns = [pattern for pattern, _ in exempt if re.fullmatch(pattern, element.name)]
                if listed + len(patterns) != 1:
                    where = "in no list" if not listed and not patterns else "in more than one list"
                    raise DeviceError(f"{cell.name} {element.name} is {where}; add it to SATURATED or EXEMPT")
                if not listed:
                    continue
                if len(element.nets) != 4:
                    raise DeviceError(f"{cell.name} {element.name} has {len(element.nets)} nets, not 4")
                seen.add(element.name)
                drain, gate, source, bulk = (self.node(instance, net) for net in element.nets)
                yield Mos(f"{instance}.{element.name}", cell.name, element.model, drain, gate, source, bulk,
                          element.parameters)
            if missing := [name for name in saturated if name not in seen]:
                raise DeviceError(f"{cell.name} has no mos {', '.join(missing)}")

    def _npn(self):
        units = {}
        for instance, cell in self.instances.items():
            groups = [(name, pattern) for name, owner, pattern in self.groups if owner == cell.name]
            for element in cell.elements:
                if not re.fullmatch(NPN_MODEL, element.model):
                    continue
                matched = [name for name, pattern in groups if re.fullmatch(pattern, element.name)]
                if len(matched) != 1:
                    where = "in no npn group" if not matched else "in more than one npn group"
                    raise DeviceError(f"{cell.name} {element.name} is {where}; add it to NPN")
                units.setdefault((instance, matched[0]), []).append(element)
            for name, _ in groups:
                if (instance, name) not in units:
                    raise DeviceError(f"{cell.name} has no unit of npn {name}")
        for (instance, name), elements in units.items():
            nets = {element.nets[:3] for element in elements}
            if len(nets) != 1:
                raise DeviceError(f"units of npn {name} in {instance} differ in collector, base or emitter")
            collector, base, emitter = (self.node(instance, net) for net in nets.pop())
            yield Npn(name, self.instances[instance].name, len(elements), collector, base, emitter)

    def npn_named(self, name):
        for npn in self.npn:
            if npn.name == name:
                return npn
        raise DeviceError(f"no npn {name}")

    def inner_nets(self):
        """Nets below the top level that the lists use, by cell."""
        used = {}
        nodes = [node for mos in self.mos for node in mos.terminals().values()]
        nodes += [node for npn in self.npn for node in (npn.collector, npn.base, npn.emitter)]
        for node in nodes:
            parts = node.split(".")
            if len(parts) == 3:
                used.setdefault(self.instances[parts[1]].name, set()).add(parts[2])
        return used

    def check_netlist(self, text, source="netlist"):
        """Refuses a simulated netlist that lacks a net the lists use, which a probe would read as a new, empty node."""
        simulated = parse(text, source)
        for cell, nets in sorted(self.inner_nets().items()):
            if cell not in simulated:
                raise DeviceError(f"{source} holds no .subckt {cell}")
            if missing := sorted(nets - simulated[cell].nets()):
                raise DeviceError(f"{source}: {cell} has no net {', '.join(missing)}")


def design(folder=CELL_FOLDER):
    return Design(read_cells(folder))


def shadow_lines(devices):
    """A copy of each mos outside the dut, its terminals driven from the dut's nets, for a vdsat that
    holds on an extracted netlist where the dut's own devices are renumbered."""
    lines = []
    for mos in devices:
        nodes = []
        for terminal, node in mos.terminals().items():
            copy = f"{mos.shadow[1:]}_{terminal}"
            lines.append(f"e{copy} {copy} 0 {node} 0 1")
            nodes.append(copy)
        lines.append(f"{mos.shadow} {' '.join(nodes)} {mos.model} {mos.parameters}")
    return "\n".join(lines)


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def checked(netlist):
    """The design's lists, refused unless the simulated netlist holds every net that they use."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise DeviceError(f"cannot read {netlist}: {error}") from None
    found = design()
    found.check_netlist(text, str(netlist))
    return found


def node_names(nodes):
    """A vector name for each node voltage other than ground."""
    return {node: f"node_{index}" for index, node in enumerate(sorted(set(nodes) - {"0"}))}
