import pytest

from layout import selft

NETLIST = """* hemcurve_core, extracted by Magic
.subckt hemcurve_core vdda vss base2 emit2 c1
X0 vdda vdda vdda vdda sg13_hv_pmos w=8u l=12u
X35 c1 base2 emit2 vss npn13g2 nx=1
X36 c1 base2 emit2 vss npn13G2 nx=1
X1 r2x r2y vss rppd l=0.105m w=2u b=0
.ends
"""


def test_every_npn_gets_selft_zero():
    text, count = selft.without_self_heating(NETLIST)
    assert count == 2
    assert "X35 c1 base2 emit2 vss npn13g2 nx=1 selft=0" in text
    assert "X36 c1 base2 emit2 vss npn13G2 nx=1 selft=0" in text
    assert "X0 vdda vdda vdda vdda sg13_hv_pmos w=8u l=12u\n" in text
    assert "X1 r2x r2y vss rppd l=0.105m w=2u b=0\n" in text


def test_netlist_without_npn_is_an_error():
    with pytest.raises(selft.ExtractionError, match="no npn13G2"):
        selft.without_self_heating(".subckt a b\nX0 b b b b sg13_hv_pmos w=1u l=1u\n.ends\n")


def test_npn_with_selft_is_an_error():
    with pytest.raises(selft.ExtractionError, match="already carries selft"):
        selft.without_self_heating(NETLIST.replace("nx=1\nX36", "nx=1 selft=1\nX36"))


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(selft.ExtractionError, match="missing extracted netlist"):
        selft.main(tmp_path / "none.spice", tmp_path / "out.spice")
