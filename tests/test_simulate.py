import numpy as np
import pytest

from hemcurve import simulate


def test_values_reads_last_printed():
    text = "vbg_op = 1.0000e+00\nnoise line\nvbg_op = 1.0006e+00\ngain_dc = -9.4e+01 at= 1.0e+01\n"
    assert simulate.values(text, ["vbg_op", "gain_dc"]) == {"vbg_op": 1.0006, "gain_dc": -94.0}


@pytest.mark.parametrize("text, message", [
    ("other = 1\n", "no value printed"),
    ("vbg_op = 1.0.2\n", "garbled"),
    ("vbg_op = nan\n", "not finite"),
])
def test_values_refuses_missing_or_garbled(text, message):
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.values(text, ["vbg_op"])


def raw(path, names, rows):
    header = "Title: t\nPlotname: Transient Analysis\nFlags: real\n"
    header += f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    path.write_bytes(header.encode() + b"Binary:\n" + np.array(rows, dtype=np.float64).tobytes())


def test_nodesets_from_last_point(tmp_path):
    path = tmp_path / "settle.raw"
    raw(path, ["time", "v(vbg)", "v(xcore.c1a)", "v(n.xcore.xmp5.nsg13_hv_pmos#bi)", "i(vdda)"],
        [[0, 0, 0, 0, 0], [1e-6, 1.0006, 1.87, 0.1, -1e-5]])
    lines = simulate.nodesets(path).split("\n")
    assert lines == [".nodeset v(vbg)=1.0006", ".nodeset v(xcore.c1a)=1.87"]


def test_raw_cut_short(tmp_path):
    path = tmp_path / "cut.raw"
    raw(path, ["time", "v(vbg)"], [[0, 0], [1e-6, 1.0]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(simulate.SimulationError, match="cut short"):
        simulate.read_raw(path)


def test_raw_missing_or_not_binary(tmp_path):
    with pytest.raises(simulate.SimulationError, match="missing"):
        simulate.read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: t\nValues:\n0 0\n")
    with pytest.raises(simulate.SimulationError, match="not a binary"):
        simulate.read_raw(tmp_path / "text.raw")


def test_corner_needs_signoff_environment(tmp_path):
    with pytest.raises(simulate.SimulationError, match="SIGNOFF_VDD_LOGIC"):
        simulate.Corner({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                         "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"})


def test_raw_names_with_spaces(tmp_path):
    path = tmp_path / "noise.raw"
    raw(path, ["frequency", "onoise_n.x.nr1_body thermal noise", "onoise_spectrum"], [[10, 1e-8, 2e-8]])
    names, table = simulate.read_raw(path)
    assert names == ["frequency", "onoise_n.x.nr1_body thermal noise", "onoise_spectrum"]
    assert table[0, 2] == 2e-8


def test_point_of_each_ac_run_read_from_the_plot_before():
    lines = simulate.ac_operating_point(("vbg", "vref"), "load10_cap10")
    assert lines == ["setplot previous", "let vbg_op_load10_cap10 = v(vbg)", "let vref_op_load10_cap10 = v(vref)",
                     "print vbg_op_load10_cap10 vref_op_load10_cap10", "setplot next"]


def test_nodeset_voltage():
    nodesets = ".nodeset v(vbg)=0.9975\n.nodeset v(vref)=0.59853\n.nodeset v(xdut.xbuffer.vref2)=1"
    assert simulate.nodeset_voltage(nodesets, "vref") == 0.59853
    with pytest.raises(simulate.SimulationError, match="holds no tap"):
        simulate.nodeset_voltage(nodesets, "tap")
    with pytest.raises(simulate.SimulationError, match="garbled"):
        simulate.nodeset_voltage(".nodeset v(vref)=0.5.9", "vref")


def test_operating_point_check_names_its_node():
    simulate.check_operating_point(0.5995, 0.5985, node="vref")
    with pytest.raises(simulate.SimulationError, match="operating point vref 0.602500 V"):
        simulate.check_operating_point(0.6025, 0.5985, node="vref")


NETLIST = """.subckt hemcurve_core vdda vss base2 c1
X35 c1 base2 base2 vss npn13g2 nx=1
X286 c1 base2 emit2 vss npn13g2 nx=1
.ends hemcurve_core
.subckt hemcurve vdda vss vbg
xcore vdda vss base2 c1 hemcurve_core
xq7 a b b vss npn13G2 Nx=1 selft=0 ; dummy, its base on its emitter
xq8 a b c vss npn13G2 Nx=1 selft=0 ; conducts
.ends hemcurve
"""


def test_off_npns_found_through_the_hierarchy():
    cells = simulate.subcircuits(NETLIST)
    assert sorted(cells) == ["hemcurve", "hemcurve_core"]
    found = simulate.off_npns("vdda vdda 0 dc 3.3\nxdut vdda 0 vbg hemcurve\ncload vbg 0 0.1p", cells)
    assert found == ["q.xdut.xcore.x35.qnpn13g2", "q.xdut.xq7.qnpn13g2"]
    assert simulate.off_npns("xcore vdda 0 base2 c1a hemcurve_core", cells) == ["q.xcore.x35.qnpn13g2"]
    assert simulate.off_npns("xdut vdda 0 vbg unknown_cell", cells) == []
