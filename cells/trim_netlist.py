#!/usr/bin/env python3
"""Types out cells/hemcurve_trim.spice: python3 cells/trim_netlist.py > cells/hemcurve_trim.spice"""
import sys

Z1, Z2 = 0.34, 0.38  # end and shared diffusion lengths in um


def fmt(v):
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    return s


def geometry(w, ng):
    wf = w / ng
    if ng % 2:
        regions = (ng + 1) // 2
        area_s = area_d = wf * (Z1 + (regions - 1) * Z2) if ng > 1 else wf * Z1
        if ng == 1:
            per_s = per_d = 2 * (wf + Z1)
        else:
            per_s = per_d = 2 * (wf + Z1) + (regions - 1) * 2 * Z2
    else:
        area_d = (ng // 2) * wf * Z2
        per_d = (ng // 2) * 2 * Z2
        area_s = wf * (2 * Z1 + (ng // 2 - 1) * Z2)
        per_s = 4 * (wf + Z1) - 2 * wf + (ng // 2 - 1) * 2 * Z2
    return (f"as={fmt(area_s)}p ad={fmt(area_d)}p "
            f"ps={fmt(per_s)}u pd={fmt(per_d)}u")


def mos(name, kind, d, g, s, b, w, l, ng=1, note=""):
    geo = geometry(w, ng)
    line = (f"x{name} {d} {g} {s} {b} sg13_hv_{kind} "
            f"w={fmt(w)}u l={fmt(l)}u ng={ng} {geo}")
    if note:
        line += f" ; {note}"
    return line


def inverter(name, inp, out, supply, wp, lp, wn, ln, note_p="", note_n=""):
    return [
        mos(f"{name}_p", "pmos", out, inp, supply, supply, wp, lp, 1, note_p),
        mos(f"{name}_n", "nmos", out, inp, "vss", "vss", wn, ln, 1, note_n),
    ]


P = dict(
    r_unit_l=6.3, sw_w=140, sw_ng=14, sw_l=0.45,
    load_l=387, load_count=5, det_w=0.3, det_l=10, pull_w=2, pull_l=10, det_stack=0,
)
for arg in sys.argv[1:]:
    k, v = arg.split("=")
    P[k] = float(v) if "." in v or v.isdigit() else v
P["sw_ng"] = int(P["sw_ng"]); P["load_count"] = int(P["load_count"])

out = []
o = out.append
o("* written by cells/trim_netlist.py, edit that script and run it again")
o("")
o(".subckt hemcurve_trim vdda vss vdd_logic trim0 trim1 trim2 trim3 trim4 "
  "sel0 sel1 pbias pcasc emit2 ptap vptat vbg test")
o("")

# ladder
o("* trim ladder")
bounds = ["emit2", "ladder1", "ladder2", "ladder3", "ladder4", "ptap"]
for bit in range(5):
    units = 1 << bit
    top, bottom = bounds[bit], bounds[bit + 1]
    nodes = [top] + [f"seg{bit}_{k}" for k in range(1, units)] + [bottom]
    for k in range(units):
        note = "unit lsb, about 850 ohm with heads" if (bit == 0) else "unit lsb"
        o(f"xr{bit}_{k} {nodes[k]} {nodes[k+1]} vss rppd w=2u "
          f"l={fmt(P['r_unit_l'])}u b=0 ; {note}")
    o("")

o("* segment shorts")
o("* the msb short is closed when b4 is high, the others when their bit is low, so code 0")
o("* leaves 16 units in and code -16 leaves only the five switch resistances.")
for bit in range(5):
    gate = "b4" if bit == 4 else f"short{bit}"
    note = "ron under 14 ohm at ss, -40 c, 0.7 v" if bit == 0 else "same as short0"
    o(mos(f"sw{bit}", "nmos", bounds[bit], gate, bounds[bit + 1], "vss",
          P["sw_w"], P["sw_l"], P["sw_ng"], note))
    o(f"xslow{bit} {gate} vss cap_cmim w=18u l=18u ; 0.5 pf, edges of a few us")
o("")

# power-on clear
o("* power-on clear")
o("* the pull-up copies pbias, so clear needs the core bias. xhold keeps sense high while vdda")
o("* ramps before the bias has started. once released, the keep pair holds sense low while")
o("* vdd_logic is up, against a pull-up that a start-up kick drives far above its 0.1 ua.")
o(mos("pull", "pmos", "sense", "pbias", "vdda", "vdda", P["pull_w"], P["pull_l"], 1,
      "about 0.1 ua from pbias"))
if P.get("det_stack", 0):
    o(mos("detect1", "nmos", "sense", "vdd_logic", "detect_mid", "vss", P["det_w"], 10, 1,
          "weak, trips near 0.9 v"))
    o(mos("detect2", "nmos", "detect_mid", "vdd_logic", "vss", "vss", P["det_w"], 10, 1,
          "stacked to raise the trip point"))
else:
    o(mos("detect", "nmos", "sense", "vdd_logic", "vss", "vss", P["det_w"], P["det_l"], 1,
          "weak, trips near 0.9 v"))
o("xhold sense vdda cap_cmim w=3u l=3u ; holds sense up during a vdda ramp")
o(mos("keep_a", "nmos", "sense", "vdd_logic", "keep", "vss", 10, 1, 1, "beats a kicked pull-up at 1.08 v"))
o(mos("keep_b", "nmos", "keep", "release", "vss", "vss", 1, 4, 1, "on once released, long for a soft edge"))
out += inverter("release", "sense", "release", "vdda", 0.3, 10, 0.3, 10,
                "long, limits crowbar on slow sense", "long, limits crowbar on slow sense")
out += inverter("clear", "release", "clear", "vdda", 1, 0.45, 0.5, 0.45,
                "drives seven clear gates", "light load")
o("")

# level shifters
channels = [("trim0", "b0"), ("trim1", "b1"), ("trim2", "b2"), ("trim3", "b3"),
            ("trim4", "b4"), ("sel0", "s0"), ("sel1", "s1")]
o("* level shifters")
o("* while clear is high the enable device opens the set side, so each latch is held at bit 0")
o("* without a fight as vdd_logic comes up.")
o("")
for pin, bit in channels:
    o(f"* {pin} shifter")
    out += inverter(f"{pin}_inv", pin, f"{pin}_b", "vdd_logic", 2, 0.45, 1, 0.45,
                    "vdd_logic domain, balanced", "minimum length")
    o(mos(f"{bit}_pull_a", "nmos", f"{bit}_latch_b", pin, f"{bit}_foot", "vss",
          4, 0.45, 1, "beats latch pmos at 1.08 v"))
    o(mos(f"{bit}_enable", "nmos", f"{bit}_foot", "release", "vss", "vss",
          4, 0.45, 1, "vdda gate, small series drop"))
    o(mos(f"{bit}_pull_b", "nmos", f"{bit}_latch", f"{pin}_b", "vss", "vss",
          4, 0.45, 1, "beats latch pmos at 1.08 v"))
    o(mos(f"{bit}_clear", "nmos", f"{bit}_latch", "clear", "vss", "vss",
          1, 0.45, 1, "only fights a weak pmos"))
    o(mos(f"{bit}_load_a", "pmos", f"{bit}_latch_b", f"{bit}_latch", "vdda", "vdda",
          0.5, 2, 1, "weak, so the nmos wins"))
    o(mos(f"{bit}_load_b", "pmos", f"{bit}_latch", f"{bit}_latch_b", "vdda", "vdda",
          0.5, 2, 1, "weak, so the nmos wins"))
    if bit in ("b0", "b1", "b2", "b3"):
        out += inverter(f"{bit}_out", f"{bit}_latch_b", bit, "vdda", 1, 0.45, 0.5, 0.45,
                        "light load", "light load")
        idx = bit[1]
        out += inverter(f"short{idx}_drive", f"{bit}_latch", f"short{idx}", "vdda",
                        0.3, 40, 0.3, 160, "slow gate edge, spreads the switch charge",
                        "slower opening edge, less ladder charge")
    elif bit == "b4":
        out += inverter("b4_out", "b4_latch_b", "b4", "vdda", 0.3, 40, 0.3, 160,
                        "slow gate edge, spreads the switch charge",
                        "slower opening edge, less ladder charge")
    else:
        out += inverter(f"{bit}_out", f"{bit}_latch_b", bit, "vdda", 1, 0.45, 0.5, 0.45,
                        "light load", "light load")
        out += inverter(f"{bit}_out_b", f"{bit}_latch", f"{bit}_b", "vdda", 1, 0.45, 0.5, 0.45,
                        "light load", "light load")
    o("")

# mux decode
o("* select decode")
for name, a, b in [("vbg", "s0", "s1_b"), ("vptat", "s0_b", "s1"), ("iptat", "s0", "s1")]:
    o(mos(f"{name}_nand_pa", "pmos", f"{name}_off", a, "vdda", "vdda", 1, 0.45, 1, "light load"))
    o(mos(f"{name}_nand_pb", "pmos", f"{name}_off", b, "vdda", "vdda", 1, 0.45, 1, "light load"))
    o(mos(f"{name}_nand_na", "nmos", f"{name}_off", a, f"{name}_nand_mid", "vss", 1, 0.45, 1, "series pair"))
    o(mos(f"{name}_nand_nb", "nmos", f"{name}_nand_mid", b, "vss", "vss", 1, 0.45, 1, "series pair"))
    out += inverter(f"{name}_on", f"{name}_off", f"{name}_on", "vdda", 1, 0.45, 0.5, 0.45,
                    "light load", "light load")
o("")

o("* test mux")
for name in ("vbg", "vptat", "iptat"):
    o(mos(f"{name}_pass_n", "nmos", "test", f"{name}_on", name, "vss", 0.3, 2, 1,
          "1 gohm load, sized for leakage"))
    o(mos(f"{name}_pass_p", "pmos", "test", f"{name}_off", name, "vdda", 0.3, 2, 1,
          "1 gohm load, sized for leakage"))
o("")

o("* iptat copy")
o("* the copy is turned off at its cascode gate rather than by a series switch, so no drain")
o("* node is left floating when the test mux is elsewhere.")
o("xcopy_main copy_mid pbias vdda vdda sg13_hv_pmos w=32u l=12u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u ; core i_p leg, four unit fingers")
o("xcopy_cascode iptat copy_gate copy_mid vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; core cascode")
o(mos("copy_gate_n", "nmos", "copy_gate", "iptat_on", "pcasc", "vss", 0.3, 2, 1, "static gate, leakage only"))
o(mos("copy_gate_p", "pmos", "copy_gate", "iptat_off", "pcasc", "vdda", 0.3, 2, 1, "static gate, leakage only"))
o(mos("copy_off", "pmos", "copy_gate", "iptat_on", "vdda", "vdda", 0.3, 2, 1, "holds the cascode off"))
nodes = ["iptat"] + [f"load{k}" for k in range(1, P["load_count"])] + ["vss"]
for k in range(P["load_count"]):
    o(f"xload{k} {nodes[k]} {nodes[k+1]} vss rppd w=1u l={fmt(P['load_l'])}u b=0 ; "
      f"{'100 kohm, five make 0.5 v at i_p' if k == 0 else '100 kohm'}")
o("")
o(".ends hemcurve_trim")
print("\n".join(out))
