import math
import os

import numpy as np

from hemcurve import devices

RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


def spot(frequency, density, at, tolerance=1e-3):
    """The density at a frequency of the grid; a frequency off the grid raises."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > tolerance * at:
        raise NoiseError(f"no point at {at:g} Hz, nearest {frequency[index]:g} Hz")
    return float(density[index])


def band_power(frequency, density, low, high):
    """Integral of the squared density from low to high, both on the grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size != density.size or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must rise and match the densities")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a density is negative or not finite")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2 or not math.isclose(frequency[inside][0], low, rel_tol=1e-3) \
            or not math.isclose(frequency[inside][-1], high, rel_tol=1e-3):
        raise NoiseError(f"the grid does not run from {low:g} to {high:g} Hz")
    return float(np.trapezoid(density[inside] ** 2, frequency[inside]))


def device_totals(names):
    """Names of the per-device spectra: every onoise_ name that does not extend another by _SOURCE."""
    spectra = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = []
    for name in spectra:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len("onoise")]
        if not any(name[:index] in spectra for index in cuts):
            totals.append(name)
    if not totals:
        raise NoiseError("no per-device noise spectra; run .noise with a summary count")
    return sorted(totals)


def instance_of(name):
    """(cell instance, element) of a device spectrum name, or ("", element) for the bench's own parts."""
    path = name.removeprefix("onoise_").lower().split(".")
    if len(path) == 1:
        return "", path[0]
    if len(path) >= 4 and path[1] == devices.DUT_NAME:
        return path[2], path[3]
    if len(path) == 3 and path[1] == devices.DUT_NAME:
        return "", path[2]
    return "", ".".join(path[1:])


def _signature(element):
    model = element.model
    if model in RESISTOR_MODELS or model.startswith("cap_"):
        return model, frozenset(element.nets[:2])
    if len(element.nets) == 4 and model.startswith("sg13_"):
        drain, gate, source, bulk = element.nets
        return model, gate, bulk, frozenset((drain, source))
    if len(element.nets) >= 3 and model.startswith("npn"):
        return (model, *element.nets[:3])
    return model, element.nets


def groups(subcircuit):
    """Elements of a cell joined into devices: parallel copies, and resistors in series through a net
    that nothing else touches. Returns (signature, names) for each device."""
    elements = [element for element in subcircuit.elements if element.model]
    parent = list(range(len(elements)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    first = {}
    for index, element in enumerate(elements):
        key = _signature(element)
        if key in first:
            parent[root(index)] = root(first[key])
        else:
            first[key] = index

    # parasitic elements of an extraction carry no model and are left out
    users = {}
    for index, element in enumerate(elements):
        for net in element.nets[:2] if element.model in RESISTOR_MODELS else element.nets:
            users.setdefault(net, []).append(index)
    for net, touching in users.items():
        pair = [elements[index] for index in touching]
        if net in subcircuit.ports or len(pair) != 2 or pair[0].model != pair[1].model \
                or pair[0].model not in RESISTOR_MODELS or touching[0] == touching[1]:
            continue
        if not any(net in element.nets[2:] for element in elements):
            parent[root(touching[0])] = root(touching[1])

    members = {}
    for index in range(len(elements)):
        members.setdefault(root(index), []).append(elements[index])
    found = []
    for group in members.values():
        model = group[0].model
        if model in RESISTOR_MODELS:
            inside = {id(element) for element in group}
            outside = set(subcircuit.ports)
            for element in elements:
                if id(element) not in inside:
                    outside.update(element.nets)
            ends = {net for element in group for net in element.nets[:2] if net in outside}
            signature = (model, frozenset(ends))
        else:
            signature = _signature(group[0])
        found.append((signature, sorted(element.name for element in group)))
    return found


def label(names):
    """Units named by a common stem and a letter read as the stem (xq2* (128)); other devices in a
    group are listed (xr3+xr4)."""
    if len(names) == 1:
        return names[0]
    stem = os.path.commonprefix(names)
    if len(stem) > 1 and all(name[len(stem):].isalpha() for name in names):
        return f"{stem}* ({len(names)})"
    return "+".join(names)


def device_names(schematic, simulated):
    """Each element of a simulated cell by the schematic device it belongs to. An extracted netlist
    renumbers its elements, so they are matched by model and nets; an element with no match keeps
    its own group's label."""
    known = {}
    for signature, names in groups(schematic):
        known.setdefault(signature, []).append(label(names))
    named = {}
    for signature, names in groups(simulated):
        text = "/".join(sorted(known[signature])) if signature in known else label(names)
        for name in names:
            named[name] = text
    return named


def contributions(names, frequency, spectra, low, high, labels=None):
    """Each device's share of the output noise power from low to high, largest first, with the sum of
    the shares as a check against the total spectrum."""
    labels = labels or {}
    if "onoise_spectrum" not in names:
        raise NoiseError("no onoise_spectrum")
    total = band_power(frequency, spectra[:, names.index("onoise_spectrum")], low, high)
    if total <= 0:
        raise NoiseError("the output noise is zero")
    shares = {}
    for name in device_totals(names):
        instance, element = instance_of(name)
        device = labels.get((instance, element), element)
        key = f"{instance}.{device}" if instance else f"bench {device}"
        shares[key] = shares.get(key, 0.0) + band_power(frequency, spectra[:, names.index(name)], low, high) / total
    ranked = sorted(shares.items(), key=lambda item: (-item[1], item[0]))
    return ranked, sum(shares.values())


def thermal_density(resistance, celsius):
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * resistance)
