# ============================================================================
# test_flow_bench.py  -  the flow bench refuses reports that it cannot read
# ============================================================================

import json

import pytest

from wurl_ramp import flow_bench
from wurl_ramp.measure import MeasureError

FINISH = """finish report_worst_slack
worst slack max 10.85
finish worst slack by corner
corner slow   setup_slack_ns 10.8513 hold_slack_ns 0.3874
corner fast   setup_slack_ns 11.7730 hold_slack_ns 0.0972
"""


def test_corner_slack_is_read(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text(FINISH)
    assert flow_bench.corner_slack(report) == {"slow": (10.8513, 0.3874), "fast": (11.7730, 0.0972)}


def test_missing_corner_is_refused(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text(FINISH.replace("corner fast", "corner typ"))
    with pytest.raises(MeasureError, match="fast"):
        flow_bench.corner_slack(report)


def test_missing_report_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        flow_bench.corner_slack(tmp_path / "6_finish.rpt")


def test_violations_take_the_larger_count(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    (tmp_path / "5_route_drc.rpt").write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Short\n")
    assert flow_bench.route_violations(tmp_path, tmp_path) == 2


def test_missing_drc_report_is_refused(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(MeasureError, match="missing"):
        flow_bench.route_violations(tmp_path, tmp_path)
