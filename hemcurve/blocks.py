import re

import numpy as np

from hemcurve import devices, simulate
from hemcurve.reading import WrdataError, read_wrdata

COLD, HOT, STEP = -40, 125, 5
GRID = np.arange(COLD, HOT + 1, STEP)
TRIM_TEMPERATURE = 27

# unit npn currents, from a stack sparse unit at cold to a stack dense unit
UNIT_CURRENTS = (5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 500e-9)

# each resistor of the circuit, its cell and its pieces in series, all of one geometry
RESISTORS = {
    "r2": ("hemcurve_core", ("xr2a", "xr2b", "xr2c", "xr2d")),
    "r34": ("hemcurve_output", ("xr3", "xr4")),
    "r8": ("hemcurve_stack", ("xr8a", "xr8b", "xr8c", "xr8d")),
    "r5": ("hemcurve_output", ("xr5",)),
    "r6": ("hemcurve_output", ("xr6",)),
    "r7": ("hemcurve_ictat", ("xr7",)),
    "rd": ("hemcurve_buffer", ("xrda", "xrdb", "xrdc", "xrdd", "xrde")),
    "segment": ("hemcurve_trim", ("xr0_0",)),
}
RESISTOR_VOLTS = 0.1
_SIZE = re.compile(r"\b([wl])=([0-9.]+)u\b")

# mismatch sample run: instances of each kind, mos at a quarter of i_p
MISMATCH_COUNT = 400
MOS_UNITS = {
    "pmos": ("sg13_hv_pmos", 8, 12, 0.25e-6),
    "nmos": ("sg13_hv_nmos", 40, 4, 0.125e-6),
}
UNIT_MISMATCH_CURRENT = 100e-9

# nodes of the whole circuit that the model's terms are read from
NODES = {
    "vbg": "vbg",
    "base2": "xdut.base2",
    "emit2": "xdut.emit2",
    "e2r": "xdut.xcore.e2r",
    "ptap": "xdut.ptap",
    "vptat": "xdut.vptat",
    "n0": "xdut.xstack.n0",
    "n1": "xdut.xstack.n1",
    "n2": "xdut.xstack.n2",
    "e3": "xdut.xoutput.e3",
    "nb": "xdut.xictat.nb",
    "vref": "vref",
}

# mirror devices of the schematic blocks whose currents set the stack's ratios
DEVICES = {
    "feed1": ("xstack.xmpa1", "pmos"),
    "feed2": ("xstack.xmpa2", "pmos"),
    "feed3": ("xstack.xmpa3", "pmos"),
    "pedestal": ("xstack.xmpp", "pmos"),
    "sink1p": ("xstack.xmns1p", "nmos"),
    "sink1c": ("xstack.xmns1c", "nmos"),
    "sink2p": ("xstack.xmns2p", "nmos"),
    "sink2c": ("xstack.xmns2c", "nmos"),
    "sink3p": ("xstack.xmns3p", "nmos"),
    "sink3c": ("xstack.xmns3c", "nmos"),
    "sink_e3": ("xoutput.xmnso", "nmos"),
    "feed13": ("xictat.xmp11", "pmos"),
    "reference_c": ("xictat.xmp12", "pmos"),
}


def probe(device, quantity):
    path, kind = DEVICES[device]
    return f"@n.xdut.{path}.nsg13_hv_{kind}[{quantity}]"


class BlockError(simulate.SimulationError):
    pass


def _geometry(w, l):
    return f"w={w:g}u l={l:g}u"


def resistor_geometries(subcircuits=None):
    """Model, width and length in um of one piece of each resistor, and its pieces, from the cells' netlists."""
    subcircuits = devices.read_cells() if subcircuits is None else subcircuits
    found = {}
    for name, (cell, pieces) in RESISTORS.items():
        if cell not in subcircuits:
            raise BlockError(f"no cell {cell} for {name}")
        elements = {element.name: element for element in subcircuits[cell].elements}
        shapes = set()
        for piece in pieces:
            if piece not in elements:
                raise BlockError(f"{cell} has no {piece}")
            sizes = dict(_SIZE.findall(elements[piece].parameters))
            if set(sizes) != {"w", "l"}:
                raise BlockError(f"{cell} {piece} gives no w and l in um: {elements[piece].parameters!r}")
            shapes.add((elements[piece].model, float(sizes["w"]), float(sizes["l"])))
        if len(shapes) != 1:
            raise BlockError(f"the pieces of {name} in {cell} differ: {sorted(shapes)}")
        found[name] = (*shapes.pop(), len(pieces))
    return found


def divider_units(subcircuits=None):
    """The units of the buffer's divider, and those below its tap, walked from vbg to vss."""
    subcircuits = devices.read_cells() if subcircuits is None else subcircuits
    cell, pieces = RESISTORS["rd"]
    if cell not in subcircuits:
        raise BlockError(f"no cell {cell} for the divider")
    left = [element for element in subcircuits[cell].elements if element.name in pieces]
    net, walked, above = "vbg", 0, None
    while net != "vss":
        piece = next((element for element in left if element.nets[0] == net), None)
        if piece is None:
            raise BlockError(f"{cell}: the divider breaks at {net}")
        left.remove(piece)
        walked += 1
        net = piece.nets[1]
        if net == "tap":
            above = walked
    if left or above is None:
        raise BlockError(f"{cell}: the divider is not one chain from vbg through tap to vss")
    return walked, walked - above


def units_deck(corner, resistors):
    """A unit npn at each current and one resistor of each geometry, swept over temperature."""
    lines = []
    for index, current in enumerate(UNIT_CURRENTS):
        lines += [f"iu{index} 0 bu{index} dc {current:g}",
                  f"vcu{index} bu{index} cu{index} dc 0",
                  f"xqu{index} cu{index} bu{index} 0 0 npn13G2 Nx=1 selft=0"]
    for name, (model, w, l, _) in resistors.items():
        lines += [f"v{name} t{name} 0 dc {RESISTOR_VOLTS:g}",
                  f"x{name} t{name} 0 0 {model} {_geometry(w, l)} b=0"]
    vectors = [f"v(bu{index})" for index in range(len(UNIT_CURRENTS))]
    vectors += [f"i(vcu{index})" for index in range(len(UNIT_CURRENTS))]
    vectors += [f"i(v{name})" for name in resistors]
    lines += [".control", f"dc temp {COLD} {HOT} {STEP}", "set numdgt=12",
              f"wrdata units.data {' '.join(vectors)}", ".endc"]
    text = (f"hemcurve model, unit npn and resistors over temperature\n.include {corner.header}\n"
            ".option method=gear reltol=1e-6\n" + "\n".join(lines) + "\n.end\n")
    return text, vectors


def units(corner):
    resistors = resistor_geometries()
    text, vectors = units_deck(corner, resistors)
    simulate.run(corner, "model_units", text)
    table = _table(corner.folder / "units.data", len(vectors) + 1)
    temperature = table[:, 0]
    _grid(temperature, "units.data")
    count = len(UNIT_CURRENTS)
    vbe = table[:, 1:1 + count]
    collector = table[:, 1 + count:1 + 2 * count]
    resistance = {name: RESISTOR_VOLTS / -table[:, 1 + 2 * count + index] * series
                  for index, (name, (*_, series)) in enumerate(resistors.items())}
    return {"temperature": temperature, "currents": np.array(UNIT_CURRENTS), "vbe": vbe,
            "beta": collector / (np.array(UNIT_CURRENTS) - collector), "resistance": resistance}


def _table(path, columns):
    """A wrdata file as one table: the shared scale, then each vector."""
    try:
        pairs = read_wrdata(path, vectors=columns - 1)
    except WrdataError as error:
        raise BlockError(str(error)) from None
    scale = pairs[0][0]
    if any(not np.array_equal(x, scale) for x, _ in pairs):
        raise BlockError(f"{path}: the vectors do not share one scale")
    return np.column_stack([scale] + [y for _, y in pairs])


def _grid(temperature, name, grid=GRID):
    if temperature.size != grid.size or np.max(np.abs(temperature - grid)) > 1e-6:
        raise BlockError(f"{name} does not run from {grid[0]} to {grid[-1]} C in {STEP} C steps")


def circuit_sweep(corner, name, code):
    """The whole circuit from a power-up at 27 C, then dc steps of 1 C to each end, every node of NODES saved.

    A dc sweep from scratch lands on false solutions, so each half starts from the settled power-up."""
    circuit = simulate.static_inputs(corner, code) + "\n" + simulate.DUT
    nodesets, vbg_settled = simulate.settled(corner, f"{name}_settle", circuit, temperature=TRIM_TEMPERATURE)
    vectors = " ".join([f"v({node})" for node in NODES.values()] + [probe(device, "ids") for device in DEVICES]
                       + [probe(device, "gm") for device in DEVICES])
    control = ["save all " + " ".join(probe(device, quantity) for device in DEVICES for quantity in ("ids", "gm")),
               "set numdgt=12",
               f"dc temp {TRIM_TEMPERATURE} {HOT} 1", f"wrdata {name}_hot.data {vectors}",
               f"dc temp {TRIM_TEMPERATURE} {COLD} -1", f"wrdata {name}_cold.data {vectors}"]
    log = simulate.small_signal(corner, f"{name}_sweep", f"hemcurve model, whole circuit at code {code}", circuit,
                                nodesets, {"control": control}, temperature=TRIM_TEMPERATURE)
    simulate.check_operating_point(simulate.values(log, ["vbg_op"])["vbg_op"], vbg_settled, 20e-6)

    return read_sweep(corner.folder, name)


def read_sweep(folder, name):
    """The saved sweep of circuit_sweep from its two data files, on the block runs' 5 C grid."""
    columns = len(NODES) + 2 * len(DEVICES) + 1
    hot = _table(folder / f"{name}_hot.data", columns)
    cold = _table(folder / f"{name}_cold.data", columns)
    table = np.concatenate([cold[::-1], hot[1:]])
    _grid(table[:, 0], f"{name} sweep", np.arange(COLD, HOT + 1, 1))
    jump = np.max(np.abs(np.diff(table[:, 1])))
    if jump > 1e-3:
        raise BlockError(f"{name}: vbg jumps by {jump * 1e3:.3f} mV between 1 C points, another solution")
    table = table[::STEP]
    keys = list(NODES) + [f"{device}_ids" for device in DEVICES] + [f"{device}_gm" for device in DEVICES]
    return {"temperature": table[:, 0], **{key: table[:, 1 + index] for index, key in enumerate(keys)}}


MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|HBT)\.lib\s+)(\w+)\s*$", re.M)
PMOS_UNIT = "w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u"
NMOS_UNIT = "w=40u l=4u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u"
SIGMA_VBE = 0.65
SIGMA_CURRENT = 1e-6


def mismatch_header(corner):
    """The corner's header with the kit's mismatch sections of the mos, resistor and npn models."""
    text = corner.header.read_text()
    sections = MISMATCH_SECTIONS.findall(text)
    if len(sections) != 4 or any(section.endswith("_mismatch") for _, section in sections):
        raise BlockError(f"{corner.header} does not hold the four corner sections of a run without mismatch")
    path = corner.folder / "mismatch_header.spice"
    path.write_text(MISMATCH_SECTIONS.sub(lambda match: f"{match[1]}{match[2]}_mismatch", text))
    return path


def sigma(corner):
    """The kit's sigma of one unit npn's area, one mirror finger's threshold and each resistor piece,
    from MISMATCH_COUNT instances of each, every one its own draw."""
    resistors = resistor_geometries()
    lines = [f"vbase base 0 dc {SIGMA_VBE:g}", f"vsupply supply 0 dc {corner.vdd:g}"]
    for index in range(MISMATCH_COUNT):
        lines += [f"vc{index} base c{index} dc 0", f"xq{index} c{index} base 0 0 npn13G2 Nx=1 selft=0",
                  f"ip{index} p{index} 0 dc {MOS_UNITS['pmos'][3]:g}",
                  f"xp{index} p{index} p{index} supply supply sg13_hv_pmos {PMOS_UNIT}",
                  f"in{index} supply n{index} dc {MOS_UNITS['nmos'][3]:g}",
                  f"xn{index} n{index} n{index} 0 0 sg13_hv_nmos {NMOS_UNIT}"]
        for name, (model, w, l, _) in resistors.items():
            lines += [f"i{name}{index} 0 {name}{index} dc {SIGMA_CURRENT:g}",
                      f"x{name}{index} {name}{index} 0 0 {model} {_geometry(w, l)} b=0"]
    lines += [".control", "option temp=27", "op", "write sigma.raw", ".endc"]
    text = (f"hemcurve model, kit mismatch of unit devices\n.include {mismatch_header(corner)}\n"
            ".option method=gear reltol=1e-6\n" + "\n".join(lines) + "\n.end\n")
    simulate.run(corner, "model_sigma", text)
    names, table = simulate.read_raw(corner.folder / "sigma.raw")
    found = {name.lower(): table[0, index] for index, name in enumerate(names)}

    def column(template):
        try:
            return np.array([found[template.format(index)] for index in range(MISMATCH_COUNT)])
        except KeyError as missing:
            raise BlockError(f"sigma.raw has no {missing}") from None

    collector = column("i(vc{})")
    result = {"npn": np.std(collector, ddof=1) / np.mean(collector),
              "pmos": np.std(corner.vdd - column("v(p{})"), ddof=1),
              "nmos": np.std(column("v(n{})"), ddof=1)}
    for name in resistors:
        volts = column(f"v({name}{{}})")
        result[name] = np.std(volts, ddof=1) / np.mean(volts)
    if not all(np.isfinite(value) and value > 0 for value in result.values()):
        raise BlockError(f"a kit sigma is zero or not finite: {result}; the mismatch sections may be missing")
    return result


LADDER_SETTLE = 60e-6
LADDER_WINDOW = 20e-6


def ladder(corner):
    """The ladder's resistance over r3 and r4 at every code, at 27 C in the whole circuit."""
    codes = list(range(-16, 16))
    windows = [(LADDER_SETTLE + LADDER_WINDOW * (index - 1) if index else 0.0, LADDER_SETTLE + LADDER_WINDOW * index)
               for index in range(len(codes))]
    readings = []
    for index, (_, end) in enumerate(windows):
        readings += [f"meas tran ladder_{index} find ladder at={end - 0.2e-6:.9g}",
                     f"meas tran fixed_{index} find fixed at={end - 0.2e-6:.9g}"]

    def code_steps(step):
        return "\n".join([simulate.supplies(corner), simulate.inputs(corner, codes, [0] * len(codes), windows),
                          simulate.DUT, ".control", f"option temp={TRIM_TEMPERATURE}",
                          f"tran {step:g} {windows[-1][1]:.9g}", "let ladder = v(xdut.emit2) - v(xdut.ptap)",
                          "let fixed = v(xdut.ptap) - v(xdut.vptat)", *readings, ".endc"])

    # the trim bench's code steps take the same step limits
    log, _ = simulate.run_stepped(corner, "model_ladder", "hemcurve model, trim ladder at every code", code_steps,
                                  simulate.STEP_LIMIT, 7)
    found = simulate.values(log, [f"{kind}_{index}" for kind in ("ladder", "fixed") for index in range(len(codes))])
    ratio = np.array([found[f"ladder_{index}"] / found[f"fixed_{index}"] for index in range(len(codes))])
    if np.any(ratio <= 0):
        raise BlockError("the ladder reads a resistance that is not positive")
    return codes, ratio
