# ============================================================================
# test_soa_report.py  -  SOA warning summary
# ============================================================================

import pytest

from wurl_ramp.measure import MeasureError
from wurl_ramp.soa_report import read_warnings

LINE = "OSDI(debug) n.x1.xm1.nsg13_hv_pmos: PSP103VA: {q}={v} has exceeded {q}_max={l}"


def test_worst_value_of_each_limit_in_either_order():
    for values in ((-3.2, 3.4), (3.4, -3.2)):
        lines = [LINE.format(q="Vds", v=value, l=3.0) for value in values]
        assert read_warnings(lines) == {("n.x1.xm1.nsg13_hv_pmos", "Vds"): [3.4, 3.0, 2]}


def test_newton_iterates_beyond_the_supply_are_dropped():
    lines = [LINE.format(q="Vgd", v=5.7, l=3.0), LINE.format(q="Vgd", v=3.1, l=3.0)]
    assert read_warnings(lines)[("n.x1.xm1.nsg13_hv_pmos", "Vgd")][0] == 3.1


def test_garbled_warning_fails():
    with pytest.raises(MeasureError):
        read_warnings(["OSDI(debug) n.x1: Vds=abc has exceeded"])
