import os
import sys

import pya

# sizes from the schematic (um)
MAIN_W, MAIN_L, MAIN_FINGERS = 32.0, 12.0, 4  # mp5, mp7
CASCODE_W, CASCODE_L, CASCODE_FINGERS = 8.0, 1.0, 4  # mp43, mp44
BIAS_W, BIAS_L = 8.0, 12.0  # mp9
BIAS_CASCODE_W, BIAS_CASCODE_L = 2.0, 1.0  # mp45
CLAMP_W, CLAMP_L = 4.0, 1.0  # mn1c, mn2c
CLAMP_BIAS_W, CLAMP_BIAS_L = 1.0, 4.0  # mncl
FOLLOWER_W, FOLLOWER_L = 20.0, 1.0  # mnf
R1_W, R1_L, R1_SEGMENTS = 1.0, 255.0, 4
R2_W, R2_L, R2_SEGMENTS = 2.0, 105.0, 4  # r2a to r2d
CC_W, CC_L = 20.0, 20.0
Q1_UNITS, Q2_UNITS, DUMMY_UNITS = 16, 128, 112

# npn array: a square of active places inside two rings of dummies
SIDE, RINGS = 16, 2
PITCH_X, PITCH_Y = 7.2, 7.6
# q1 sits on the ring of active places 4.5 pitches from the centre, where its mean squared offset
# comes within 2 % of q2's, so a quadratic gradient nearly cancels as well as a linear one
Q1_PLACES = [(5, 1), (6, 1), (5, 10), (6, 10), (1, 5), (1, 6), (10, 5), (10, 6),
             (3, 1), (8, 1), (3, 10), (8, 10), (1, 3), (1, 8), (10, 3), (10, 8)]

OUTPUT = os.environ.get("CORE_GDS", "build/layout/hemcurve_core.gds")

GATPOLY, CONT, NWELL, TGO = (5, 0), (6, 0), (31, 0), (44, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("hemcurve_core")


def um(value):
    return f"{value:.6g}u"


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(metal, x1, x2, y, width=0.4):
    x1, x2 = min(x1, x2), max(x1, x2)
    rect(METALS[metal - 1], x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def vline(metal, x, y1, y2, width=0.4):
    y1, y2 = min(y1, y2), max(y1, y2)
    rect(METALS[metal - 1], x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


def pad(metal, x, y):
    half = 0.155 if metal == 1 else 0.2
    rect(METALS[metal - 1], x - half, y - half, x + half, y + half)


def stack(x, y, lower, upper):
    for metal in range(lower, upper):
        rect(VIAS[metal - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        pad(metal, x, y)
        pad(metal + 1, x, y)


def label(name, metal, x, y):
    top.shapes(layout.layer(METALS[metal - 1][0], 25)).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


# klayout exits 0 on SystemExit with a message, so print and exit 1
def fail(message):
    print(f"core.py: {message}", file=sys.stderr)
    sys.exit(1)


# create_cell gives None without SG13_dev (no KLAYOUT_PATH, or klayout -b) and the run goes on
def device(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        fail(f"the {name} pcell was not created; is KLAYOUT_PATH set?")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


# one finger, its gate pad contacted above or below
class Mos:
    def __init__(self, kind, x, y, w, l, gate="below"):
        cell = device(kind, x, y, w=um(w), l=um(l), ng="1")
        left, right = sorted(boxes(cell, METALS[0]), key=lambda box: box.left)
        poly = boxes(cell, GATPOLY)[0]
        self.x, self.y, self.w = x, y, w
        self.left, self.right = x + left.center().x, x + right.center().x
        self.gate_left, self.gate_right = x + poly.left, x + poly.right
        if gate == "below":
            rect(GATPOLY, self.gate_left, y - 0.9, self.gate_right, y + poly.bottom)
            self.gate_y = y - 0.64
        else:
            rect(GATPOLY, self.gate_left, y + poly.top, self.gate_right, y + w + 0.9)
            self.gate_y = y + w + 0.64
        count = max(1, int((l - 0.14 + 0.18) / 0.34))
        start = (self.gate_left + self.gate_right) / 2 - (count * 0.34 - 0.18) / 2
        for n in range(count):
            rect(CONT, start + n * 0.34, self.gate_y - 0.08, start + n * 0.34 + 0.16, self.gate_y + 0.08)
        rect(METALS[0], self.gate_left, self.gate_y - 0.16, self.gate_right, self.gate_y + 0.16)

    def strip(self, side):
        return self.left if side == "left" else self.right

    def tap(self, side, heights=(0.5,)):
        x = self.strip(side)
        for height in heights:
            stack(x, self.y + height * self.w, 1, 2)
        return x

    def tie_gate(self, side):
        x = self.strip(side)
        rect(METALS[0], x - 0.08, min(self.y, self.gate_y), x + 0.08, max(self.y + self.w, self.gate_y))
        rect(METALS[0], min(x - 0.08, self.gate_left), self.gate_y - 0.16, max(x + 0.08, self.gate_right), self.gate_y + 0.16)


# a horizontal wire that spans every point joined to it
class Line:
    def __init__(self, metal, y, width=0.4):
        self.metal, self.y, self.width, self.xs = metal, y, width, []

    def join(self, x):
        self.xs.append(x)

    def draw(self):
        hline(self.metal, min(self.xs), max(self.xs), self.y, self.width)


# npn array
ACTIVE = SIDE - 2 * RINGS
units = []
for row in range(SIDE):
    for column in range(SIDE):
        inner = (column - RINGS, row - RINGS)
        if not (0 <= inner[0] < ACTIVE and 0 <= inner[1] < ACTIVE):
            role = "dummy"
        else:
            role = "q1" if inner in Q1_PLACES else "q2"
        units.append((column, row, role))
counts = {role: sum(unit[2] == role for unit in units) for role in ("q1", "q2", "dummy")}
if counts != {"q1": Q1_UNITS, "q2": Q2_UNITS, "dummy": DUMMY_UNITS}:
    fail(f"the array holds {counts}, not the schematic's unit counts")
q1 = set(Q1_PLACES)
last = ACTIVE - 1
if len(q1) != Q1_UNITS or q1 != {(last - a, last - b) for a, b in q1}:
    fail("q1 is not point symmetric about the array's centre")
if q1 != {(last - a, b) for a, b in q1} or q1 != {(a, last - b) for a, b in q1}:
    fail("q1 is not mirror symmetric about both axes of the array")


def unit_x(column):
    return (column - (SIDE - 1) / 2) * PITCH_X


def unit_y(row):
    return row * PITCH_Y


TOP_Y = unit_y(SIDE - 1)

# tracks above each unit row, and emitter lines through its emitters
C1_TRACK, C2_TRACK, VSS_TRACK, BASE_TRACK = 1.7, 2.4, 3.1, 4.9
EMIT2_LINE, E2R_LINE = 0.35, -0.35
TRUNKS = {name: place * PITCH_X for name, place in
          {"base2": -3, "emit2": -2, "c1": -1, "c2": 0, "e2r": 1, "vss": 2}.items()}
trunk_ends = {name: [] for name in TRUNKS}

lines = {}


def array_line(row, name, offset, metal):
    if (row, name) not in lines:
        lines[row, name] = Line(metal, unit_y(row) + offset, 0.3)
    return lines[row, name]


for column, row, role in units:
    x, y = unit_x(column), unit_y(row)
    device("npn13G2", x, y, Nx=1)
    collector = "c2" if role == "q2" else "c1"
    track = array_line(row, collector, C2_TRACK if role == "q2" else C1_TRACK, 2)
    rect(METALS[0], x - 0.155, y + 1.1, x + 0.155, track.y + 0.155)
    stack(x, track.y, 1, 2)
    track.join(x)
    base = array_line(row - 1, "base2", BASE_TRACK, 2)
    rect(METALS[0], x - 0.155, base.y - 0.155, x + 0.155, y - 1.1)
    stack(x, base.y, 1, 2)
    base.join(x)
    # dummy emitter on its base
    if role == "dummy":
        rect(METALS[0], x - 0.35, y - 1.26, x + 0.35, y - 0.7)
        continue
    emitter = "emit2" if role == "q1" else "e2r"
    line = array_line(row, emitter, EMIT2_LINE if role == "q1" else E2R_LINE, 3)
    stack(x, line.y, 2, 3)
    line.join(x)

# the npn13G2 ring has no contacts: substrate ties above and below the dummies
top_vss = array_line(SIDE - 1, "vss", VSS_TRACK, 2)
bottom_vss = array_line(-1, "vss", VSS_TRACK + 0.9, 2)
for column in range(1, SIDE, 2):
    x = unit_x(column)
    device("ptap1", x - 0.39, TOP_Y + 4.5, w="0.78u", l="0.78u")
    rect(METALS[0], x - 0.155, top_vss.y, x + 0.155, TOP_Y + 4.9)
    device("ptap1", x - 0.39, unit_y(0) - 4.8, w="0.78u", l="0.78u")
    rect(METALS[0], x - 0.155, unit_y(0) - 4.4, x + 0.155, bottom_vss.y)
    for line in (top_vss, bottom_vss):
        stack(x, line.y, 1, 2)
        line.join(x)

# contacted ties down four column gaps keep the collectors of the middle rows near a substrate tie
# (LU.b), and each sits at the least Activ space from the npn rings on either side
GAP_TIE_W = 0.48
for column in (1, 5, 9, 13):
    x = (unit_x(column) + unit_x(column + 1)) / 2
    device("ptap1", x - GAP_TIE_W / 2, unit_y(0) - 3.0, w=um(GAP_TIE_W), l=um(TOP_Y + 6.5))
    rect(METALS[0], x - 0.1, bottom_vss.y, x + 0.1, top_vss.y)
    for line in (top_vss, bottom_vss):
        stack(x, line.y, 1, 2)
        line.join(x)

for (row, name), line in lines.items():
    line.join(TRUNKS[name])
    line.draw()
    stack(TRUNKS[name], line.y, line.metal, 4)
    trunk_ends[name].append(line.y)

# channel above the array: c1, c2, base2 and vss
LOWER_Y = TOP_Y + 6.5
lower = {name: Line(3, LOWER_Y + n * 1.0) for n, name in enumerate(("vss", "base2", "c2", "c1"))}
for name, line in lower.items():
    line.join(TRUNKS[name])
    stack(TRUNKS[name], line.y, 3, 4)
    trunk_ends[name].append(line.y)

# r2 beside the array, its ends at the bottom
R2_X = unit_x(SIDE) + 6.0
r2 = [R2_X + n * (R2_W + 2.0) for n in range(R2_SEGMENTS)]
for x in r2:
    device("rppd", x, 0.0, w=um(R2_W), l=um(R2_L), b="0")
for n, name in zip(range(R2_SEGMENTS - 1), ("r2x", "r2y", "r2z")):
    y = R2_L + 0.28 if n % 2 == 0 else -0.28
    rect(METALS[0], r2[n] + 0.02, y - 0.15, r2[n + 1] + R2_W - 0.02, y + 0.15)
    label(name, 1, (r2[n] + r2[n + 1] + R2_W) / 2, y)
below = {"e2r": (r2[0] + R2_W / 2, unit_y(0) - 6.0), "emit2": (r2[-1] + R2_W / 2, unit_y(0) - 7.0)}
for name, (x, y) in below.items():
    hline(3, TRUNKS[name], x, y)
    stack(TRUNKS[name], y, 3, 4)
    trunk_ends[name].append(y)
    vline(3, x, y, -0.28)
    stack(x, -0.28, 1, 3)
label("emit2", 4, TRUNKS["emit2"], unit_y(0) - 3.0)

for name, ends in trunk_ends.items():
    vline(4, TRUNKS[name], min(ends), max(ends), 0.6)

# pmos rows: dummy, mains and bias finger in common centroid, dummy
PATTERN = "DABBACABBAD"
SLOT = max(MAIN_L, BIAS_L) + 2.0
ROW_LEFT = -len(PATTERN) * SLOT / 2
NMOS_Y = LOWER_Y + 7.5
UPPER_Y = NMOS_Y + FOLLOWER_W + 4.6  # lowest line of the channel under the cascodes
CASCODE_Y = UPPER_Y + 5.5
CASCODE_TOP = CASCODE_Y + max(CASCODE_W / CASCODE_FINGERS, BIAS_CASCODE_W)
MAIN_Y = CASCODE_TOP + 4.0
RAIL_Y = MAIN_Y + max(MAIN_W / MAIN_FINGERS, BIAS_W) + 1.2
upper = {name: Line(3, UPPER_Y + n * 1.0) for n, name in enumerate(("vdda", "vclamp", "c1a", "pcasc", "pbias"))}
drains = {"A": upper["pbias"], "B": upper["c1a"], "C": upper["vclamp"]}
straps = {"A": Line(3, CASCODE_TOP + 1.4), "B": Line(3, CASCODE_TOP + 2.4)}
main_gates, cascode_gates = [], []
for slot, role in enumerate(PATTERN):
    x = ROW_LEFT + slot * SLOT
    main_w, main_l = (BIAS_W, BIAS_L) if role == "C" else (MAIN_W / MAIN_FINGERS, MAIN_L)
    cascode_w, cascode_l = (BIAS_CASCODE_W, BIAS_CASCODE_L) if role == "C" else (CASCODE_W / CASCODE_FINGERS, CASCODE_L)
    main = Mos("pmosHV", x, MAIN_Y, main_w, main_l)
    cascode = Mos("pmosHV", main.right - 0.15, CASCODE_TOP - cascode_w, cascode_w, cascode_l, gate="above")
    rail_sides = ("left", "right") if role == "D" else ("left",)
    for side in rail_sides:
        rect(METALS[0], main.strip(side) - 0.08, MAIN_Y + main_w, main.strip(side) + 0.08, RAIL_Y)
    main.tap("right", (0.25, 0.75))
    cascode.tap("left", (0.5,))
    vline(2, main.right, cascode.y + 0.5 * cascode_w, MAIN_Y + 0.75 * main_w)
    if role == "D":
        main.tie_gate("left")
        cascode.tie_gate("left")
        cascode.tie_gate("right")
        continue
    main_gates.append(main)
    cascode_gates.append(cascode)
    if role in straps:
        straps[role].join(main.right)
        stack(main.right, straps[role].y, 2, 3)
    else:
        label("x9", 2, main.right, straps["A"].y)
    x = cascode.tap("right", (0.5,))
    vline(2, x, drains[role].y, cascode.y + 0.5 * cascode_w)
    stack(x, drains[role].y, 2, 3)
    drains[role].join(x)
for name, line in zip(("x5", "x7"), straps.values()):
    line.draw()
    label(name, 3, min(line.xs), line.y)
rect(METALS[0], main_gates[0].gate_left, MAIN_Y - 0.8, main_gates[-1].gate_right, MAIN_Y - 0.48)
rect(METALS[0], cascode_gates[0].gate_left, cascode_gates[0].gate_y - 0.16, cascode_gates[-1].gate_right, cascode_gates[0].gate_y + 0.16)
middle = ROW_LEFT + len(PATTERN) // 2 * SLOT + SLOT / 2
for x, y, line in ((middle - 0.66, MAIN_Y - 0.64, upper["pbias"]), (middle + 0.5, cascode_gates[0].gate_y, upper["pcasc"])):
    stack(x, y, 1, 2)
    vline(2, x, line.y, y)
    stack(x, line.y, 2, 3)
    line.join(x)

# wells, thick oxide and the nwell tie under the vdda rail
row_right = ROW_LEFT + len(PATTERN) * SLOT
device("ntap1", ROW_LEFT, RAIL_Y + 0.1, w=um(row_right - ROW_LEFT - 1.0), l="1u")
rect(METALS[0], ROW_LEFT - 0.5, RAIL_Y, row_right + 4.0, RAIL_Y + 1.2)
label("vdda", 1, ROW_LEFT + 1.0, RAIL_Y + 0.6)
for layer in (NWELL, TGO):
    rect(layer, ROW_LEFT - 1.5, CASCODE_Y - 1.0, row_right + 1.5, RAIL_Y + 2.0)
VDDA_X = row_right + 3.5
stack(VDDA_X, RAIL_Y + 0.6, 1, 4)
vline(4, VDDA_X, upper["vdda"].y, RAIL_Y + 0.6, 0.6)
stack(VDDA_X, upper["vdda"].y, 3, 4)
upper["vdda"].join(VDDA_X)

# clamps, clamp bias, follower and their substrate tie
clamp2 = Mos("nmosHV", -6.0, NMOS_Y, CLAMP_W, CLAMP_L)
clamp1 = Mos("nmosHV", clamp2.x + CLAMP_L + 2.0, NMOS_Y, CLAMP_W, CLAMP_L)
clamp_bias = Mos("nmosHV", clamp1.x + CLAMP_L + 3.5, NMOS_Y, CLAMP_BIAS_W, CLAMP_BIAS_L)
tie_x = clamp_bias.x + CLAMP_BIAS_L + 2.5
follower = Mos("nmosHV", tie_x + 2.0, NMOS_Y, FOLLOWER_W, FOLLOWER_L)
device("ptap1", tie_x, NMOS_Y + 2.0, w="0.78u", l="4u")
rect(TGO, clamp2.x - 1.0, NMOS_Y - 1.5, follower.x + FOLLOWER_L + 1.5, NMOS_Y + max(FOLLOWER_W, CLAMP_W) + 1.0)
clamp_bias.tie_gate("left")
rect(METALS[0], clamp2.gate_left, clamp2.gate_y - 0.16, clamp_bias.gate_right, clamp2.gate_y + 0.16)
label("fgate", 1, (follower.gate_left + follower.gate_right) / 2, follower.gate_y)
links = [(clamp2, "left", upper["pcasc"]), (clamp1, "left", upper["c1a"]), (clamp_bias, "left", upper["vclamp"]),
          (follower, "left", upper["vdda"]), (clamp2, "right", lower["c2"]), (clamp1, "right", lower["c1"]),
          (clamp_bias, "right", lower["base2"]), (follower, "right", lower["base2"])]
for mos, side, line in links:
    x = mos.tap(side)
    vline(2, x, mos.y + 0.5 * mos.w, line.y)
    stack(x, line.y, 2, 3)
    line.join(x)
stack(tie_x + 0.39, NMOS_Y + 2.3, 1, 2)
vline(2, tie_x + 0.39, lower["vss"].y, NMOS_Y + 2.3)
stack(tie_x + 0.39, lower["vss"].y, 2, 3)
lower["vss"].join(tie_x + 0.39)

# r1 left of the array, both ends at the top
R1_LENGTH = R1_L / R1_SEGMENTS
R1_TOP = UPPER_Y - 2.6
r1 = [ROW_LEFT + 7.0 + n * (R1_W + 2.0) for n in range(R1_SEGMENTS)]
for x in r1:
    device("rhigh", x, R1_TOP - R1_LENGTH, w=um(R1_W), l=um(R1_LENGTH), b="0")
for n in range(R1_SEGMENTS - 1):
    y = R1_TOP - R1_LENGTH - 0.28 if n % 2 == 0 else R1_TOP + 0.28
    rect(METALS[0], r1[n] + 0.02, y - 0.13, r1[n + 1] + R1_W - 0.02, y + 0.13)
for x, line in ((r1[0] + R1_W / 2, upper["pbias"]), (r1[-1] + R1_W / 2, upper["pcasc"])):
    stack(x, R1_TOP + 0.28, 1, 2)
    vline(2, x, R1_TOP + 0.28, line.y)
    stack(x, line.y, 2, 3)
    line.join(x)

# loop capacitor, top plate to c1a, bottom plate to vss
CC_X, CC_Y = r2[-1] + R2_W + 4.0, NMOS_Y
device("cmim", CC_X, CC_Y, w=um(CC_W), l=um(CC_L))
tab_x = CC_X + CC_W / 2
rect(METALS[4], tab_x - 2.0, lower["vss"].y - 0.5, tab_x + 2.0, CC_Y)
for dx in (-1.0, 1.0):
    stack(tab_x + dx, lower["vss"].y + 1.2, 4, 5)
    vline(4, tab_x + dx, lower["vss"].y, lower["vss"].y + 1.2)
    stack(tab_x + dx, lower["vss"].y, 3, 4)
lower["vss"].join(tab_x + 1.0)
rect(TOPMETAL1, tab_x - 1.5, CC_Y + CC_L - 1.0, tab_x + 1.5, CC_Y + CC_L + 4.5)
rect(METALS[4], tab_x - 1.5, CC_Y + CC_L + 1.8, tab_x + 1.5, CC_Y + CC_L + 4.8)
rect(TOPVIA1, tab_x - 0.21, CC_Y + CC_L + 3.2, tab_x + 0.21, CC_Y + CC_L + 3.62)
stack(tab_x, CC_Y + CC_L + 2.3, 4, 5)
vline(4, tab_x, CC_Y + CC_L + 2.3, upper["c1a"].y)
stack(tab_x, upper["c1a"].y, 3, 4)
upper["c1a"].join(tab_x)

for line in [*lower.values(), *upper.values()]:
    line.draw()
for name in ("vss", "base2", "c1", "c2"):
    label(name, 3, TRUNKS[name], lower[name].y)
for name in ("pbias", "pcasc", "c1a", "vclamp"):
    label(name, 3, min(upper[name].xs), upper[name].y)
label("e2r", 4, TRUNKS["e2r"], unit_y(0) - 3.0)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
