import argparse
import math
import os
import sys

import klayout.db as db

ACTIV, GATPOLY, CONT, NWELL, PSD, NSD_BLOCK, TRANS = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (7, 21), (26, 0)

# wide-metal tiers: name, line wider than, parallel run above, least space (um)
METAL_TIERS = {
    "metal1": ((8, 0), [("wide", 0.3, 1.0, 0.22), ("very_wide", 10.0, 10.0, 0.6)]),
    "metal2": ((10, 0), [("wide", 0.39, 1.0, 0.24), ("very_wide", 10.0, 10.0, 0.6)]),
    "metal3": ((30, 0), [("wide", 0.39, 1.0, 0.24), ("very_wide", 10.0, 10.0, 0.6)]),
    "metal4": ((50, 0), [("wide", 0.39, 1.0, 0.24), ("very_wide", 10.0, 10.0, 0.6)]),
    "metal5": ((67, 0), [("wide", 0.39, 1.0, 0.24), ("very_wide", 10.0, 10.0, 0.6)]),
    "topmetal2": ((134, 0), [("wide", 5.0, 50.0, 5.0)]),
}

# spaces up to this many times the rule are searched for the least space
SEARCH = 4

# the ties are grown on a grid this much finer than the database unit, by polygons of these many sides
FINE = 10
COARSE_SIDES, SIDES = 64, 1024


class RulesError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise RulesError(f"{path} does not exist; run make layout first")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path} could not be read as a layout: {error}")
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise RulesError(f"{path} has no cell {top_name} (top cells: {names})")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# lu.b

def circle(radius, sides):
    outer = radius / math.cos(math.pi / sides)
    points = [db.Point(round(outer * math.cos(2 * math.pi * k / sides)), round(outer * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def smallest_covering(uncovered, low, high):
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    return high


# lu_b_max_um is the directed Hausdorff distance from the N+ area to the ties: over every point of N+ Activ
# outside NWell, the Euclidean distance to the nearest point of any substrate tie, and of that the largest.
# It is found by bisection with the ties grown by circumscribed polygons on a tenth of the database unit,
# which keeps it within one database unit of the true distance up to 150 um.
def farthest_nplus(nplus, ties):
    scale = db.ICplxTrans(float(FINE))
    nplus, ties = nplus.transformed(scale), ties.transformed(scale)

    def uncovered(radius, sides=SIDES):
        grown = ties if radius == 0 else ties.minkowski_sum(circle(radius, sides))
        return nplus - grown

    if uncovered(0).is_empty():
        return 0, None
    span = (nplus + ties).bbox()
    span = math.ceil(math.hypot(span.width(), span.height())) + 2

    # a coarse polygon brackets the distance, so the fine one needs few steps
    coarse = smallest_covering(lambda radius: uncovered(radius, COARSE_SIDES), 0, span)
    low = max(0, math.floor((coarse - 2) * math.cos(math.pi / SIDES)) - 2)
    high = math.ceil(coarse / math.cos(math.pi / COARSE_SIDES)) + 2
    if uncovered(low).is_empty():
        low = 0
    if not uncovered(high).is_empty():
        high = span
    high = smallest_covering(uncovered, low, high)
    return high / FINE, uncovered(high - 1).bbox().center() * (1.0 / FINE)


def lu_b(layout, top):
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise RulesError(f"{top.name} has no Activ ({ACTIV[0]}/{ACTIV[1]}), so there is nothing to check")
    psd, nwell = region(layout, top, PSD), region(layout, top, NWELL)
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - nwell

    # an npn's own p+ Activ under TRANS and a p+ gate are never ties
    pplus = (activ & psd) - nwell - region(layout, top, TRANS)
    ties = pplus.not_interacting(region(layout, top, GATPOLY)).covering(region(layout, top, CONT))

    if nplus.is_empty():
        return 0.0, None
    if ties.is_empty():
        where = nplus.bbox().to_dtype(layout.dbu)
        raise RulesError(f"N+ Activ outside NWell within {where} but no contacted substrate tie anywhere")
    distance, worst = farthest_nplus(nplus, ties)
    return distance * layout.dbu, worst and worst.to_dtype(layout.dbu)


# wide-metal spacing

def on_lines(edges):
    lines = {"horizontal": {}, "vertical": {}}
    for edge in edges.each():
        if edge.dy() == 0:
            lines["horizontal"].setdefault(edge.y1, []).append(sorted((edge.x1, edge.x2)))
        elif edge.dx() == 0:
            lines["vertical"].setdefault(edge.x1, []).append(sorted((edge.y1, edge.y2)))
    return lines


def axis_of(pair):
    if pair.first.dy() == 0 and pair.second.dy() == 0:
        return "horizontal"
    if pair.first.dx() == 0 and pair.second.dx() == 0:
        return "vertical"
    return "angled"


# parts of a space marker that lie beside the wide boundary, each with its distance
def beside_wide(pairs, boundary):
    lines, pieces = on_lines(boundary), []
    for pair in pairs:
        axis = axis_of(pair)
        if axis == "angled":
            if not (db.Edges([pair.first, pair.second]) & boundary).is_empty():
                pieces.append((axis, pair.distance(), pair.bbox(), max(pair.first.length(), pair.second.length())))
            continue
        box = pair.bbox()
        for edge in (pair.first, pair.second):
            key, low, high = (edge.y1, box.left, box.right) if axis == "horizontal" else (edge.x1, box.bottom, box.top)
            for start, stop in lines[axis].get(key, []):
                start, stop = max(start, low), min(stop, high)
                if stop <= start:
                    continue
                if axis == "horizontal":
                    piece = db.Box(start, box.bottom, stop, box.top)
                else:
                    piece = db.Box(box.left, start, box.right, stop)
                pieces.append((axis, pair.distance(), piece, None))
    return pieces


# the parallel run is the length of the merged space markers along the lines. This is exact on Manhattan
# lines, but an angled pair counts on its longer edge and a run that turns a corner counts per side.
def runs(pieces):
    found = []
    for axis in ("horizontal", "vertical"):
        markers = db.Region([piece for kind, _, piece, _ in pieces if kind == axis]).merged()
        for marker in markers.each():
            box = marker.bbox()
            found.append((box.width() if axis == "horizontal" else box.height(), box))
    found.extend((length, piece) for kind, _, piece, length in pieces if kind == "angled")
    return found


def to_dbu(value, layout):
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise RulesError(f"{value} um is not on the {layout.dbu} um grid of the layout")
    return round(units)


def wide_space(layout, metal, wider, run, space):
    half = to_dbu(wider / 2, layout)
    run, space = to_dbu(run, layout), to_dbu(space, layout)

    # an opening by half the width keeps only the parts strictly wider than it, and only their
    # edges on the metal's own boundary count, so an opening's cut through a neck is no line
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, []
    boundary = wide.edges() & metal.edges()
    pairs = metal.space_check(SEARCH * space, metrics=db.Region.Projection,
                              zero_distance_mode=db.Region.NeverIncludeZeroDistance)
    pieces = beside_wide(pairs.each(), boundary)

    violations = [box for length, box in runs([piece for piece in pieces if piece[1] < space]) if length > run]
    least = None
    for distance in sorted({piece[1] for piece in pieces}):
        if any(length > run for length, _ in runs([piece for piece in pieces if piece[1] <= distance])):
            least = distance
            break
    return least, violations


def wide_metal(layout, top):
    figures, count, messages = {}, 0, []
    for name, (layer, tiers) in METAL_TIERS.items():
        metal = region(layout, top, layer)
        for tier, wider, run, space in tiers:
            least, violations = wide_space(layout, metal, wider, run, space)
            if least is not None:
                figures[f"{name}_{tier}_space_um"] = least * layout.dbu
            count += len(violations)
            for box in violations:
                messages.append(f"{name} space under {space} um beside a line wider than {wider} um "
                                f"at {box.to_dtype(layout.dbu)}")
    return figures, count, messages


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a drawn layout")
    parser.add_argument("gds", nargs="?", default="build/layout/hemcurve_core.gds")
    parser.add_argument("top", nargs="?", default="hemcurve_core")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.top)
        distance, worst = lu_b(layout, top)
        figures, count, messages = wide_metal(layout, top)
    except RulesError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    if worst is not None:
        print(f"rules.py: the N+ point farthest from a substrate tie is near ({worst.x:.3f}, {worst.y:.3f})",
              file=sys.stderr)
    for message in messages:
        print(f"rules.py: {message}", file=sys.stderr)
    print(f"lu_b_max_um = {distance:.4f}")
    print(f"spacing_violations = {count}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
