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


class _Done:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, "", returncode


def _corner(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return simulate.Corner({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
                            "SIGNOFF_VDD_LOGIC": "1.2"})


def test_timestep_too_small_has_its_own_error(tmp_path, monkeypatch):
    corner = _corner(tmp_path)
    monkeypatch.setattr(simulate.subprocess, "run", lambda *args, **kwargs: _Done(
        "doAnalyses: TRAN:  Timestep too small; time = 8.3e-06, timestep = 1.25e-18\n", 1))
    with pytest.raises(simulate.TimestepError, match="Timestep too small"):
        simulate.run(corner, "deck", "t\n.end\n")
    monkeypatch.setattr(simulate.subprocess, "run", lambda *args, **kwargs: _Done("Error: no such vector vbg\n", 1))
    with pytest.raises(simulate.SimulationError) as raised:
        simulate.run(corner, "deck", "t\n.end\n")
    assert not isinstance(raised.value, simulate.TimestepError)


SETTLED_LOG = """vbg_early = 1.000010e+00
vbg_late = 1.000016e+00
vref_early = 6.000100e-01
vref_late = 6.000020e-01
vbg_settled = 1.000016e+00
vref_settled = 6.000020e-01
extensions = 1
read_at = 9e-05
"""


def _fake_runs(monkeypatch, outcomes):
    decks = []

    def run(corner, name, text):
        decks.append(text)
        outcome = outcomes[len(decks) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(simulate, "run", run)
    return decks


def test_settled_power_up_reads_the_late_values(tmp_path, monkeypatch):
    decks = _fake_runs(monkeypatch, [SETTLED_LOG])
    found = simulate.settled_power_up(_corner(tmp_path), "probe", "* dut", {"vbg": "vbg", "vref": "vref"}, 10e-6,
                                      temperature=-40, trtol=7)
    assert found == {"values": {"vbg": 1.000016, "vref": 0.600002}, "extensions": 1, "read_at": 9e-05,
                     "settings": (1e-6, 7)}
    assert "tran 1e-06 0.00018" in decks[0] and "trtol=7" in decks[0] and "option temp=-40" in decks[0]
    assert "stop when time > $&late" in decks[0] and "save vbg vref" in decks[0]


def test_settled_power_up_steps_down_after_a_timestep_failure(tmp_path, monkeypatch):
    failure = simulate.TimestepError("probe: Timestep too small")
    decks = _fake_runs(monkeypatch, [failure, SETTLED_LOG])
    found = simulate.settled_power_up(_corner(tmp_path), "probe", "* dut", {"vbg": "vbg", "vref": "vref"}, 10e-6,
                                      trtol=7)
    assert found["settings"] == (100e-9, 7) and found["values"]["vbg"] == 1.000016
    assert "tran 1e-07 " in decks[1] and "trtol=7\n" in decks[1]

    decks = _fake_runs(monkeypatch, [failure, failure, SETTLED_LOG])
    found = simulate.settled_power_up(_corner(tmp_path), "probe", "* dut", {"vbg": "vbg", "vref": "vref"}, 10e-6,
                                      trtol=7)
    assert found["settings"] == (100e-9, 1) and "tran 1e-07 " in decks[2] and "trtol=1\n" in decks[2]

    _fake_runs(monkeypatch, [failure, failure, failure])
    with pytest.raises(simulate.TimestepError):
        simulate.settled_power_up(_corner(tmp_path), "probe", "* dut", {"vbg": "vbg"}, 10e-6, trtol=7)
    decks = _fake_runs(monkeypatch, [failure, failure])
    with pytest.raises(simulate.TimestepError):
        simulate.settled_power_up(_corner(tmp_path), "probe", "* dut", {"vbg": "vbg"}, 10e-6, trtol=1)
    assert len(decks) == 2


@pytest.mark.parametrize("log, message", [
    (SETTLED_LOG.replace("vref_late = 6.000020e-01", "vref_late = 6.000250e-01"), r"vref moved \+15.0 uV"),
    (SETTLED_LOG.replace("vbg_early = 1.000010e+00", "vbg_early = 1.000030e+00"), r"vbg moved -14.0 uV"),
    (SETTLED_LOG.replace("extensions = 1\n", ""), "no value printed for extensions"),
    (SETTLED_LOG.replace("vbg_settled = 1.000016e+00", "vbg_settled = nan"), "vbg_settled is not finite"),
])
def test_settled_power_up_refuses_unsettled_or_missing(tmp_path, monkeypatch, log, message):
    _fake_runs(monkeypatch, [log])
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.settled_power_up(_corner(tmp_path), "probe", "* dut", {"vbg": "vbg", "vref": "vref"}, 10e-6)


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


def test_run_stepped_falls_back_to_trtol_one_then_a_smaller_step(tmp_path, monkeypatch):
    failure = simulate.TimestepError("deck: Timestep too small")
    decks = _fake_runs(monkeypatch, [failure, failure, "done\n"])
    log, settings = simulate.run_stepped(_corner(tmp_path), "deck", "t", lambda step: f"tran {step:g} 1e-05", 1e-6, 7)
    assert log == "done\n" and settings == (100e-9, 1)
    assert "tran 1e-06 1e-05" in decks[0] and "trtol=7" in decks[0]
    assert "tran 1e-06 1e-05" in decks[1] and "trtol=1" in decks[1]
    assert "tran 1e-07 1e-05" in decks[2] and "trtol=1" in decks[2]

    decks = _fake_runs(monkeypatch, ["done\n"])
    assert simulate.run_stepped(_corner(tmp_path), "deck", "t", lambda step: f"tran {step:g} 1e-05")[1] == (1e-6, 1)

    _fake_runs(monkeypatch, [failure, failure, failure])
    with pytest.raises(simulate.TimestepError):
        simulate.run_stepped(_corner(tmp_path), "deck", "t", lambda step: f"tran {step:g} 1e-05", 1e-6, 7)
