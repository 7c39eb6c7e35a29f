# ============================================================================
# test_logic_bench.py  -  the logic bench refuses what it cannot read
# ============================================================================

import pytest

from wurl_ramp import logic_bench
from wurl_ramp.measure import MeasureError

NAMES = ("checks", "mismatches")


def test_figures_are_read():
    text = "note\nchecks = 120\nmismatches = 0\n"
    assert logic_bench.figures(text, NAMES, "seq_tb") == {"checks": 120, "mismatches": 0}


def test_missing_line_is_refused():
    with pytest.raises(MeasureError, match="mismatches"):
        logic_bench.figures("checks = 120\n", NAMES, "seq_tb")


def test_repeated_line_is_refused():
    with pytest.raises(MeasureError, match="2 times"):
        logic_bench.figures("checks = 1\nmismatches = 0\nmismatches = 0\n", NAMES, "seq_tb")


def test_unknown_figure_is_refused():
    with pytest.raises(MeasureError, match="not a count"):
        logic_bench.figures("checks = 1\nmismatches = x\n", NAMES, "seq_tb")


def test_compile_error_is_refused(tmp_path):
    (tmp_path / "benches" / "logic").mkdir(parents=True)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "benches" / "logic" / "broken_tb.sv").write_text("module broken_tb; initial begin endmodule\n")
    (tmp_path / "rtl" / "wurl_ramp_seq.sv").write_text("module wurl_ramp_seq; endmodule\n")
    with pytest.raises(MeasureError, match="does not compile"):
        logic_bench.compile_bench("broken_tb", ["broken_tb.sv"], tmp_path, root=tmp_path)
