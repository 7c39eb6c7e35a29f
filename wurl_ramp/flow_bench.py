# ============================================================================
# flow_bench.py  -  slack and routing violations of the sequencer's flow
# ============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError

SCRIPT = Path("flow/run_flow.sh")
WORK = Path("build/flow")
PLACE = Path("ihp-sg13g2/wurl_ramp_seq/base")
CORNERS = ("slow", "fast")
AGREEMENT_NS = 0.005
TIME_LIMIT_S = 1800


def read_json(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def metric(table, name, path):
    if name not in table:
        raise MeasureError(f"{path} has no {name}")
    return float(table[name])


def corner_slack(report_path):
    """Setup and hold slack of each corner, from the finish report."""
    if not report_path.is_file():
        raise MeasureError(f"{report_path} is missing")
    text = report_path.read_text()
    slack = {}
    for corner in CORNERS:
        found = re.findall(rf"(?m)^corner {corner}\s+setup_slack_ns (\S+) hold_slack_ns (\S+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"{report_path} gives corner {corner} {len(found)} times, expected once")
        try:
            slack[corner] = tuple(float(value) for value in found[0])
        except ValueError:
            raise MeasureError(f"{report_path}: corner {corner} has no numbers: {found[0]}") from None
    return slack


def route_violations(logs, reports):
    """Violations after detailed routing, from its metrics and its own report."""
    path = logs / "5_2_route.json"
    counted = metric(read_json(path), "detailedroute__route__drc_errors", path)
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise MeasureError(f"{drc_report} is missing")
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report.read_text()))
    return max(int(counted), listed)


def main():
    began = os.times()
    try:
        run = subprocess.run(["bash", str(SCRIPT)], capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the flow ran past {TIME_LIMIT_S} s") from None
    if run.returncode != 0:
        raise MeasureError(f"the flow stopped with status {run.returncode}:\n{run.stdout[-3000:]}{run.stderr[-2000:]}")

    logs = WORK / "logs" / PLACE
    reports = WORK / "reports" / PLACE
    slack = corner_slack(reports / "6_finish.rpt")

    # the stock metrics must agree with the worst of the corners
    final_path = logs / "6_report.json"
    final = read_json(final_path)
    setup = min(value[0] for value in slack.values())
    hold = min(value[1] for value in slack.values())
    for name, ours in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        stock = metric(final, name, final_path)
        if abs(stock - ours) > AGREEMENT_NS:
            raise MeasureError(f"{name} is {stock} ns in {final_path}, but the corners give {ours} ns")

    violations = route_violations(logs, reports)

    for corner, (corner_setup, corner_hold) in slack.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"core_area_um2 = {metric(final, 'finish__design__core__area', final_path):.1f}")
    print(f"die_area_um2 = {metric(final, 'finish__design__die__area', final_path):.1f}")
    print(f"cell_count = {metric(final, 'finish__design__instance__count__stdcell', final_path):.0f}")
    print(f"cell_area_um2 = {metric(final, 'finish__design__instance__area__stdcell', final_path):.1f}")
    ended = os.times()
    cpu = ended.children_user - began.children_user + ended.children_system - began.children_system
    print(f"flow_cpu_min = {cpu / 60:.2f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"flow_bench: {error}")
