import pytest

from benches import headroom
from hemcurve import margins


@pytest.mark.parametrize("order", [("load0_cap50", "load10_cap50"), ("load10_cap50", "load0_cap50")])
def test_headroom_least_margin_in_either_order(order):
    margin = {"load0_cap50": {"xmp5": 0.16, "q2": 0.2}, "load10_cap50": {"xmp5": 0.17, "xmpo": 0.12}}
    assert headroom.thinnest({case: margin[case] for case in order}) == ("load10_cap50", "xmpo", 0.12)


def test_headroom_refuses_no_case_or_a_garbled_margin():
    with pytest.raises(margins.MarginError, match="no case"):
        headroom.thinnest({})
    with pytest.raises(margins.MarginError, match="not a number"):
        headroom.thinnest({"load0_cap50": {"xmp5": "0.1.6"}})
