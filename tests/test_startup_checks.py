# ============================================================================
# test_startup_checks.py  -  tables of the start-up runs
# ============================================================================

import pytest

from wurl_ramp import startup_checks
from wurl_ramp.measure import MeasureError

STARTUP = ("i_ref_ua = 1.0097\nref_model_pct = 0.6\nref_balance_mv = -0.006\nfinal_error_pct = -0.05\n"
           "start_branch_pct = 3.9e-06\nown_end_settle_us = 2.3\nstartup_us = {value}\nTotal analysis time (seconds) = 5.25\n")


def run(tmp_path, folder, bench, name, text, post=None):
    path = tmp_path / folder / "spec" / bench / name
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)
    if post is not None:
        (path / "post.log").write_text(post)


def sampled(tmp_path, values):
    for index, value in enumerate(values):
        name = "ss_cold" if index == 0 else f"ss_cold_sample_{index}"
        run(tmp_path, "mc", "startup", name, STARTUP.format(value=value))
    return startup_checks.samples(None, [("ss_cold", tmp_path / "mc")], len(values) - 1, 5.0)


def test_limit_from_the_locked_rows():
    assert startup_checks.row_max("startup") == 5
    assert startup_checks.row_max("conversion") == 1


def test_unknown_row_fails():
    with pytest.raises(MeasureError):
        startup_checks.row_max("no_such_row")


@pytest.mark.parametrize("values", [(3.03, 2.9, 1000), (3.03, 1000, 2.9)])
def test_failing_sample_listed_in_either_order(tmp_path, values):
    lines, failed = sampled(tmp_path, values)
    assert len(failed) == 1 and "1000" in failed[0]
    assert "startup_us from 2.900 to 1000.000 us over 3 runs." in lines
    assert any("| 5.2 |" in line for line in lines)


def test_all_samples_met(tmp_path):
    _, failed = sampled(tmp_path, (3.03, 2.9, 3.3))
    assert failed == []


def test_missing_sample_fails(tmp_path):
    run(tmp_path, "mc", "startup", "ss_cold", STARTUP.format(value=3.0))
    run(tmp_path, "mc", "startup", "ss_cold_sample_1", STARTUP.format(value=3.0))
    _, failed = startup_checks.samples(None, [("ss_cold", tmp_path / "mc")], 2, 5.0)
    assert len(failed) == 1 and "ss_cold_sample_2" in failed[0]


def test_garbled_figure_fails(tmp_path):
    _, failed = sampled(tmp_path, (3.0, "3.x"))
    assert len(failed) == 1 and "no figure" in failed[0]


def test_held_core_must_miss_the_row(tmp_path):
    run(tmp_path, "released", "startup", "tt_hold_10u", STARTUP.format(value=3.28))
    run(tmp_path, "held", "startup", "tt_hold_10u_released_0.0", STARTUP.format(value=1000))
    _, failed = startup_checks.half_on(None, tmp_path / "released", tmp_path / "held", ["tt"], 5.0)
    assert failed == []

    run(tmp_path, "held2", "startup", "tt_hold_10u_released_0.0", STARTUP.format(value=3.28))
    _, failed = startup_checks.half_on(None, tmp_path / "released", tmp_path / "held2", ["tt"], 5.0)
    assert len(failed) == 1 and "miss" in failed[0]


def test_held_run_without_figure_fails(tmp_path):
    run(tmp_path, "released", "startup", "tt_hold_10u", STARTUP.format(value=3.28))
    (tmp_path / "held" / "spec" / "startup").mkdir(parents=True)
    _, failed = startup_checks.half_on(None, tmp_path / "released", tmp_path / "held", ["tt"], 5.0)
    assert len(failed) == 1 and "no figure" in failed[0]


POWER_UP = ("conversion 1: release 107.1 us, trip 126.1 us, count {first}, expected {first}, flags none\n"
            "rstn_after_supplies_us = 5.0\nconversions = 2\nstill_running = 0\nbad_conversions = {bad}\n"
            "count_error_lsb = 0\nfirst_release_us = 107.1\nfirst_count = {first}\nlast_count = 1215\n")
DECK = "rstn_at_us = 105\nTotal analysis time (seconds) = 1800.5\n"


@pytest.mark.parametrize("first, bad, failures", [(1215, 0, 0), (1216, 0, 0), (1217, 0, 1), (1214, 0, 0),
                                                   (1213, 0, 1), (1215, 1, 1)])
def test_first_reading_against_the_steady_count(tmp_path, first, bad, failures):
    run(tmp_path, "steady", "conversion", "ss_cold", "count = 1215\ncount_error_lsb = 0\n")
    run(tmp_path, "up", "power_up", "ss_cold_vddd_delay_0.0", DECK, POWER_UP.format(first=first, bad=bad))
    lines, failed = startup_checks.power_up(None, tmp_path / "up", [("VDDD first", "vddd_delay_0.0")],
                                            tmp_path / "steady", ["ss_cold"], 1.0)
    assert len(failed) == failures
    assert any(line.startswith("- ss_cold, conversion 1:") for line in lines)
    assert any("| 1800.5 |" in line for line in lines)


def test_power_up_without_its_script_output_fails(tmp_path):
    run(tmp_path, "steady", "conversion", "ss_cold", "count = 1215\ncount_error_lsb = 0\n")
    run(tmp_path, "up", "power_up", "ss_cold_vddd_delay_0.0", DECK)
    _, failed = startup_checks.power_up(None, tmp_path / "up", [("VDDD first", "vddd_delay_0.0")],
                                        tmp_path / "steady", ["ss_cold"], 1.0)
    assert len(failed) == 1 and "no figure" in failed[0]


def test_power_up_without_steady_run_fails(tmp_path):
    run(tmp_path, "up", "power_up", "ss_cold_vddd_delay_0.0", DECK, POWER_UP.format(first=1215, bad=0))
    (tmp_path / "steady").mkdir()
    _, failed = startup_checks.power_up(None, tmp_path / "up", [("VDDD first", "vddd_delay_0.0")],
                                        tmp_path / "steady", ["ss_cold"], 1.0)
    assert len(failed) == 2


def test_missing_supply_order_fails(tmp_path):
    run(tmp_path, "steady", "conversion", "ss_cold", "count = 1215\ncount_error_lsb = 0\n")
    run(tmp_path, "up", "power_up", "ss_cold_vddd_delay_0.0", DECK, POWER_UP.format(first=1215, bad=0))
    _, failed = startup_checks.power_up(None, tmp_path / "up",
                                        [("VDDD first", "vddd_delay_0.0"), ("VDDD late", "vddd_delay_100u")],
                                        tmp_path / "steady", ["ss_cold"], 1.0)
    assert len(failed) == 1 and "ss_cold_vddd_delay_100u" in failed[0]


def test_bad_pair_fails():
    with pytest.raises(MeasureError):
        startup_checks.pairs(["ss_cold"])
