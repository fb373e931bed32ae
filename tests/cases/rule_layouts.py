# writes the LU.b and wide-metal test layouts for layout/rules.py into the folder given
import os
import sys

import klayout.db as db

TOP = "rules_case"
ACTIV, GATPOLY, CONT, NWELL, PSD, TRANS = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (26, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def tie(self, x1, y1, x2, y2, contact=True):
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        self.rect(ACTIV, x1, y1, x2, y2)
        self.rect(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        if contact:
            x, y = (x1 + x2) / 2, (y1 + y2) / 2
            self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def nplus(self, x1, y1, x2, y2):
        self.rect(ACTIV, x1, y1, x2, y2)

    # a line along x from x1 to x2, its lower edge at y
    def line(self, metal, x1, x2, y, width):
        self.rect(METALS[metal], x1, y, x2, y + width)

    # a wide line and a neighbour above it at the given space and parallel run
    def pair(self, metal, x, y, width, space, run, neighbour=0.3, length=None):
        length = length or run + 4.0
        self.line(metal, x, x + length, y, width)
        self.line(metal, x + 2.0, x + 2.0 + run, y + width + space, neighbour)

    def write(self, path):
        self.layout.write(path)


def clean_lu_b(drawing, x=-100.0, y=-100.0):
    drawing.tie(x, y, x + 1.0, y + 1.0)
    drawing.nplus(x + 2.0, y, x + 4.0, y + 1.0)


# lu.b

def lu_b_inside():
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.nplus(10.0, 14.0, 1 + 11.94, 1 + 15.92)
    return drawing, {"lu_b_max_um": 19.9, "spacing_violations": 0}


# an uncontacted p+ area, a contacted one in NWell, a p+ gate and an npn's own p+ ring lie
# next to the far N+ area and must not count as ties
def lu_b_beyond():
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.nplus(10.0, 15.0, 16.0, 21.0)
    drawing.tie(17.0, 20.0, 18.0, 21.0, contact=False)
    drawing.tie(17.0, 17.0, 18.0, 18.0)
    drawing.rect(NWELL, 16.5, 16.5, 18.5, 18.5)
    drawing.tie(10.0, 22.0, 12.0, 23.0)
    drawing.rect(GATPOLY, 10.8, 21.8, 11.2, 23.2)
    drawing.tie(13.0, 22.0, 14.0, 23.0)
    drawing.rect(TRANS, 12.8, 21.8, 14.2, 23.2)
    return drawing, {"lu_b_max_um": 25.0, "spacing_violations": 0}


# two N+ areas at 25 and 22 um from the near tie, a far tie beside; mirrored for the other order
def lu_b_two_areas(mirror):
    drawing = Drawing()
    sign = -1.0 if mirror else 1.0

    def flip(x1, y1, x2, y2):
        return sign * x1, y1, sign * x2, y2

    drawing.tie(*flip(0, 0, 1, 1))
    drawing.tie(*flip(60, 0, 61, 1))
    drawing.nplus(*flip(10.0, 15.0, 16.0, 21.0))
    drawing.nplus(*flip(-13.2, -17.6, -8.0, -12.0))
    return drawing, {"lu_b_max_um": 25.0, "spacing_violations": 0}


# wide metal, one broken rule a layout

def wide_break(metal, width, space, run):
    drawing = Drawing()
    clean_lu_b(drawing)
    drawing.pair(metal, 0, 0, width, space, run)
    return drawing, {"lu_b_max_um": 3.0, "spacing_violations": 1, f"{metal}_wide_space_um": space}


def very_wide_break(metal, space):
    drawing = Drawing()
    clean_lu_b(drawing)
    drawing.pair(metal, 0, 0, 12.0, space, 15.0)
    return drawing, {"lu_b_max_um": 3.0, "spacing_violations": 1, f"{metal}_wide_space_um": space,
                     f"{metal}_very_wide_space_um": space}


def topmetal2_break():
    drawing = Drawing()
    clean_lu_b(drawing)
    drawing.pair("topmetal2", 0, 0, 6.0, 4.0, 60.0, neighbour=2.0)
    return drawing, {"lu_b_max_um": 3.0, "spacing_violations": 1, "topmetal2_wide_space_um": 4.0}


# two breaks on one layer at 0.22 and 0.23 um, in either order
def two_breaks(reverse):
    drawing = Drawing()
    clean_lu_b(drawing)
    spaces = (0.23, 0.22) if reverse else (0.22, 0.23)
    for n, space in enumerate(spaces):
        drawing.pair("metal2", 20.0 * n, 0, 0.5, space, 3.0)
    return drawing, {"lu_b_max_um": 3.0, "spacing_violations": 2, "metal2_wide_space_um": 0.22}


# every space, width and run exactly at its limit
def inside_rules():
    drawing, expected = lu_b_inside()
    y = 0.0
    for metal, wider, space, below in (("metal1", 0.3, 0.22, 0.18), ("metal2", 0.39, 0.24, 0.21),
                                       ("metal3", 0.39, 0.24, 0.21), ("metal4", 0.39, 0.24, 0.21),
                                       ("metal5", 0.39, 0.24, 0.21)):
        drawing.pair(metal, 100.0, y, wider + 0.01, space, 3.0)
        drawing.pair(metal, 120.0, y, wider, below, 3.0)
        drawing.pair(metal, 140.0, y, wider + 0.01, below, 1.0)
        drawing.pair(metal, 160.0, y, 12.0, 0.6, 15.0)
        drawing.pair(metal, 200.0, y, 12.0, 0.3, 10.0)
        drawing.pair(metal, 240.0, y, 10.0, 0.3, 15.0)
        expected[f"{metal}_wide_space_um"] = space
        expected[f"{metal}_very_wide_space_um"] = 0.6
        y += 30.0
    # two wide blocks joined by a 0.2 um bridge: the opening's cut through it is no space
    for x1, x2, y1, y2 in ((300.0, 302.0, 0.0, 3.0), (302.0, 302.2, 0.5, 2.5), (302.2, 304.2, 0.0, 3.0)):
        drawing.rect(METALS["metal1"], x1, y1, x2, y2)
    drawing.pair("topmetal2", 100.0, y, 6.0, 5.0, 60.0, neighbour=2.0)
    drawing.pair("topmetal2", 200.0, y, 5.0, 3.0, 60.0, neighbour=2.0)
    drawing.pair("topmetal2", 300.0, y, 6.0, 3.0, 50.0, neighbour=2.0)
    expected["topmetal2_wide_space_um"] = 5.0
    return drawing, expected


# inputs that must be refused

def no_activ():
    drawing = Drawing()
    drawing.pair("metal1", 0, 0, 0.5, 0.2, 3.0)
    return drawing, None


def empty():
    return Drawing(), None


CASES = {
    "lu_b_inside": lu_b_inside,
    "lu_b_beyond": lu_b_beyond,
    "lu_b_two_areas": lambda: lu_b_two_areas(False),
    "lu_b_two_areas_mirrored": lambda: lu_b_two_areas(True),
    "metal1_wide": lambda: wide_break("metal1", 0.31, 0.21, 1.01),
    "metal2_wide": lambda: wide_break("metal2", 0.4, 0.23, 1.01),
    "metal3_wide": lambda: wide_break("metal3", 0.4, 0.23, 1.01),
    "metal4_wide": lambda: wide_break("metal4", 0.4, 0.23, 1.01),
    "metal5_wide": lambda: wide_break("metal5", 0.4, 0.23, 1.01),
    "metal1_very_wide": lambda: very_wide_break("metal1", 0.59),
    "metal4_very_wide": lambda: very_wide_break("metal4", 0.59),
    "topmetal2_wide": topmetal2_break,
    "two_breaks": lambda: two_breaks(False),
    "two_breaks_reversed": lambda: two_breaks(True),
    "inside_rules": inside_rules,
    "no_activ": no_activ,
    "empty": empty,
}


def write(folder):
    written = {}
    for name, case in CASES.items():
        drawing, expected = case()
        path = os.path.join(folder, f"{name}.gds")
        drawing.write(path)
        written[name] = (path, expected)
    return written


if __name__ == "__main__":
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        print("usage: rule_layouts.py FOLDER (an existing folder)", file=sys.stderr)
        sys.exit(1)
    for name, (path, _) in write(sys.argv[1]).items():
        print(path)
