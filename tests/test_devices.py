import pytest

from hemcurve import devices
from hemcurve.devices import DeviceError

TOP = """* top
.subckt hemcurve vdda vss vdd_logic trim0 trim1 trim2 trim3 trim4 sel0 sel1 vbg vref test
xa vdda vss bias vbg cell_a
.ends hemcurve
"""

CELL = """* cell_a
.subckt cell_a vdda vss pbias out
xmp1 mid pbias vdda vdda sg13_hv_pmos w=8u l=12u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long main
xmp2 out pbias mid vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw out gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xq1a out out e vss npn13G2 Nx=1 selft=0
xq1b out out e vss npn13G2 Nx=1 selft=0
xr1 e vss vss rppd w=2u l=10u b=0
.ends cell_a
"""

SATURATED = {"cell_a": ("xmp1", "xmp2")}
EXEMPT = {"cell_a": ((r"xsw", "switch"),)}
NPN = (("q1", "cell_a", r"xq1[a-z]"),)


def design(cell=CELL, saturated=SATURATED, exempt=EXEMPT, npn=NPN):
    subcircuits = devices.parse(TOP) | devices.parse(cell)
    return devices.Design(subcircuits, saturated, exempt, npn)


def test_nets_become_bench_nodes():
    found = design()
    main, cascode = found.mos
    assert (main.name, main.drain, main.gate, main.source, main.bulk) == ("xa.xmp1", "xdut.xa.mid", "xdut.bias", "vdda", "vdda")
    assert cascode.drain == "vbg"
    assert main.pmos and main.parameters == "w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u"
    [npn] = found.npn
    assert (npn.name, npn.units, npn.collector, npn.base, npn.emitter) == ("q1", 2, "vbg", "vbg", "xdut.xa.e")
    assert found.inner_nets() == {"cell_a": {"mid", "e"}}


def test_shadow_copy_follows_the_dut():
    main = design().mos[0]
    lines = devices.shadow_lines([main]).split("\n")
    assert lines[:4] == ["eshadow_xa_xmp1_d shadow_xa_xmp1_d 0 xdut.xa.mid 0 1", "eshadow_xa_xmp1_g shadow_xa_xmp1_g 0 xdut.bias 0 1",
                         "eshadow_xa_xmp1_s shadow_xa_xmp1_s 0 vdda 0 1", "eshadow_xa_xmp1_b shadow_xa_xmp1_b 0 vdda 0 1"]
    assert lines[4] == ("xshadow_xa_xmp1 shadow_xa_xmp1_d shadow_xa_xmp1_g shadow_xa_xmp1_s shadow_xa_xmp1_b sg13_hv_pmos "
                        "w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u")
    assert main.vdsat_probe == "@n.xshadow_xa_xmp1.nsg13_hv_pmos[vdss]"


def test_added_mos_must_be_listed():
    with pytest.raises(DeviceError, match="xmp3 is in no list"):
        design(CELL.replace(".ends cell_a", "xmp3 out pbias vdda vdda sg13_hv_pmos w=1u l=1u\n.ends cell_a"))


def test_mos_in_two_lists():
    with pytest.raises(DeviceError, match="xmp2 is in more than one list"):
        design(exempt={"cell_a": ((r"xsw|xmp2", "switch"),)})


def test_listed_mos_that_is_gone():
    with pytest.raises(DeviceError, match="no mos xmp9"):
        design(saturated={"cell_a": ("xmp1", "xmp2", "xmp9")})


def test_added_npn_must_be_grouped():
    with pytest.raises(DeviceError, match="xq4 is in no npn group"):
        design(CELL.replace(".ends cell_a", "xq4 out out vss vss npn13G2 Nx=1\n.ends cell_a"))


def test_npn_units_must_share_nets():
    with pytest.raises(DeviceError, match="differ"):
        design(CELL.replace("xq1b out out e", "xq1b out out vss"))


def test_renumbered_netlist_passes_and_a_lost_net_fails():
    found = design()
    extracted = (".subckt cell_a vdda vss pbias out\nX0 mid pbias vdda vdda sg13_hv_pmos w=8u l=12u\n"
                 "X1 out pbias mid vdda sg13_hv_pmos w=2u l=1u\nxq1a out out e vss npn13G2\nC0 e vss 1f\n.ends\n")
    found.check_netlist(extracted)
    with pytest.raises(DeviceError, match="cell_a has no net mid"):
        found.check_netlist(extracted.replace(" mid ", " a_1_2# "))
    with pytest.raises(DeviceError, match="no .subckt cell_a"):
        found.check_netlist(".subckt other a\n.ends\n")


@pytest.mark.parametrize("text, message", [
    ("+ w=1u\n", "continuation"),
    (".subckt a x\nxm1 x y sg13_hv_nmos\n", "no .ends"),
    (".ends a\n", "without .subckt"),
])
def test_garbled_netlists(text, message):
    with pytest.raises(DeviceError, match=message):
        devices.parse(text)


def test_missing_cell_file(tmp_path):
    with pytest.raises(DeviceError, match="cannot read"):
        devices.read_cells(tmp_path, ("hemcurve_core",))


def test_every_mos_and_npn_of_the_cells_is_classified():
    found = devices.design()
    names = {mos.name for mos in found.mos}
    assert {"xictat.xmp13", "xictat.xmp48", "xcore.xmp5", "xcore.xmnf"} <= names
    assert {npn.name for npn in found.npn} == {"q1", "q2", "dummies", "q13", "q14", "a1", "a2", "a3", "b1", "b2", "b3", "q3"}
    q2 = found.npn_named("q2")
    assert (q2.collector, q2.base, q2.emitter) == ("xdut.xcore.c2", "xdut.base2", "xdut.xcore.e2r")
