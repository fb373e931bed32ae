import pytest

from benches import buffer
from hemcurve import simulate
from hemcurve.simulate import SimulationError

CELL = """* hemcurve_buffer
.subckt hemcurve_buffer vdda vss pbias pcasc vbg vref
xmi1 fold1 vref tail tail sg13_hv_pmos w=20u l=10u ng=1 ; input
xmi2 fold2 tap tail tail sg13_hv_pmos w=20u l=10u ng=1 ; input
xmpo vref out1 vdda vdda sg13_hv_pmos w=40u l=2u ng=2
.ends hemcurve_buffer
"""


def test_input_gate_moves_to_sense():
    opened = buffer.open_cell(CELL)
    assert opened.splitlines()[0] == ".subckt hemcurve_buffer_open vdda vss pbias pcasc vbg vref sense"
    assert "xmi1 fold1 sense tail tail" in opened
    assert "xmpo vref out1 vdda vdda" in opened
    assert opened.splitlines()[-1] == ".ends hemcurve_buffer_open"


def test_missing_cell_is_an_error():
    with pytest.raises(SimulationError, match="no subcircuit hemcurve_buffer"):
        buffer.open_cell("* empty\n")


def test_input_not_on_vref_is_an_error():
    with pytest.raises(SimulationError, match="no single xmi1"):
        buffer.open_cell(CELL.replace("xmi1 fold1 vref", "xmi1 fold1 tap"))


def test_bias_read_from_the_settled_circuit():
    nodesets = "\n".join([".nodeset v(xdut.pbias)=2.495", ".nodeset v(xdut.pcasc)=2.115", ".nodeset v(vbg)=0.9975",
                          ".nodeset v(vref)=0.5985", ".nodeset v(xdut.xbuffer.out1)=2.66", ".nodeset v(xdut.xcore.x5)=1"])
    lines = buffer.settled_bias(nodesets).splitlines()
    assert lines[:3] == ["vpbias pbias 0 dc 2.495", "vpcasc pcasc 0 dc 2.115", "vvbg vbg 0 dc 0.9975"]
    assert ".nodeset v(xbuffer.out1)=2.66" in lines
    assert not any("xcore" in line for line in lines)


def test_missing_bias_is_an_error():
    with pytest.raises(SimulationError, match="holds no xdut.pcasc"):
        buffer.settled_bias(".nodeset v(xdut.pbias)=2.495\n.nodeset v(vbg)=1\n.nodeset v(vref)=0.6")


def test_load_resistor_draws_the_load_at_vref():
    assert simulate.load_resistance(0) == "1t"
    assert simulate.load_resistance(1) == "0.6meg"
    assert simulate.load_resistance(10) == "0.06meg"


def test_six_loads_each_with_its_loop_run():
    names = [name for _, _, name in buffer.cases()]
    assert names == ["load0_cap10", "load0_cap50", "load1_cap10", "load1_cap50", "load10_cap10", "load10_cap50"]
    lines = buffer.controls()
    assert [line for line in lines if line.startswith("wrdata")] == [f"wrdata buffer_{name}.data gain_{name}"
                                                                     for name in names]
    start = lines.index("alter rload = 0.6meg")
    assert lines[start + 1].startswith("ac lin 1 1e-06")
    assert lines[start + 6:start + 8] == ["alter cvref = 10p", buffer.LOOP_SWEEP]
    assert "let gain_load1_cap10 = -v(vref) / v(sense)" in lines


@pytest.mark.parametrize("phase, expected", [(0.4, True), (-3, True), (178, True), (-176.5, True), (360, True),
                                             (90, False), (-20, False), (160, False)])
def test_first_stage_flat_at_either_sign(phase, expected):
    assert buffer.flat(phase) is expected
