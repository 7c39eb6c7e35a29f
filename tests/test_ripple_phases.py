# ============================================================================
# test_ripple_phases.py  -  ripple shift over the phase of the ripple
# ============================================================================

import pytest

from wurl_ramp import ripple_phases
from wurl_ramp.measure import MeasureError


def write_run(run, name, phase=0.0, slope_run=0, ripple_mv=100.0, temp_c=-40.0, ramp_us=15.0, code=17, text=None):
    folder = run / "spec" / "ripple_run" / name
    folder.mkdir(parents=True)
    if text is None:
        text = (f"phase_deg = {phase}\nslope_run = {slope_run}\ncode = {code}\n"
                f"ripple_mv = {ripple_mv}\ntemp_c = {temp_c}\nramp_us = {ramp_us}\n")
    (folder / "run.log").write_text(text)


def write_corner(run, shifts_ns, ramp_us=15.0, us_per_k=0.1):
    write_run(run, "ss_cold_ripple_0.0", ripple_mv=0.0, ramp_us=ramp_us)
    write_run(run, "ss_cold_slope_run_1.0", slope_run=1, ripple_mv=0.0, ramp_us=ramp_us)
    write_run(run, "ss_cold_slope_run_2.0", slope_run=2, ripple_mv=0.0, temp_c=-36.0, ramp_us=ramp_us + 4 * us_per_k)
    for phase, shift in shifts_ns.items():
        write_run(run, f"ss_cold_phase_deg_{phase}", phase=phase, ramp_us=ramp_us + shift * 1e-3)


def test_known_answer(tmp_path):
    shifts = {phase: 2.0 for phase in ripple_phases.coarse_phases()}
    shifts[90.0] = -8.0
    write_corner(tmp_path, shifts)
    runs, failures = ripple_phases.read_runs(tmp_path, "ss_cold")
    result = ripple_phases.corner_result(runs, ripple_phases.coarse_phases())
    assert failures == []
    assert result["code"] == 17
    assert result["worst_phase"] == 90.0
    assert result["worst_ns"] == pytest.approx(-8.0)
    assert result["worst_k"] == pytest.approx(0.08)
    assert result["us_per_k"] == pytest.approx(0.1)


def test_largest_step_in_either_order():
    shifts = {0.0: 1.0, 22.5: 1.5, 45.0: 9.0, 67.5: 8.0}
    assert ripple_phases.largest_step(shifts) == (22.5, 45.0)
    shifts = {0.0: 9.0, 22.5: 1.5, 45.0: 1.0, 67.5: 2.0}
    assert ripple_phases.largest_step(shifts) == (0.0, 22.5)


def test_largest_step_wraps_around():
    shifts = {0.0: 5.0, 22.5: 4.0, 315.0: 4.5, 337.5: -6.0}
    assert ripple_phases.largest_step(shifts) == (337.5, 0.0)
    assert ripple_phases.fine_phases(337.5, 0.0) == [331.875, 343.125, 354.375, 5.625]


def test_worst_is_picked_in_either_order(tmp_path):
    for name, shifts in (("first", {0.0: -9.0, 180.0: 3.0}), ("second", {0.0: 3.0, 180.0: -9.0})):
        write_corner(tmp_path / name, shifts)
        runs, _ = ripple_phases.read_runs(tmp_path / name, "ss_cold")
        result = ripple_phases.corner_result(runs, [0.0, 180.0])
        assert result["worst_ns"] == pytest.approx(-9.0)


def test_garbled_run_fails(tmp_path):
    write_corner(tmp_path, {0.0: 1.0})
    write_run(tmp_path, "ss_cold_phase_deg_180.0", text="phase_deg = 180\nramp_us = 1.5e+01x\n")
    runs, failures = ripple_phases.read_runs(tmp_path, "ss_cold")
    assert len(failures) == 1 and "no" in failures[0]
    with pytest.raises(MeasureError, match="no figure at 180"):
        ripple_phases.corner_result(runs, [0.0, 180.0])


def test_truncated_and_failed_runs_fail(tmp_path):
    write_corner(tmp_path, {0.0: 1.0})
    write_run(tmp_path, "ss_cold_phase_deg_90.0", text="phase_deg = 90\nslope_run = 0\ncode = 17\nripple_mv = 1")
    write_run(tmp_path, "ss_cold_phase_deg_180.0", text="phase_deg = 180\nError: timestep too small\nramp_us = 15\n")
    write_run(tmp_path, "ss_cold_phase_deg_270.0", text="meas tran t_trip when cmp_local=0.6 rise=1 failed!\n")
    runs, failures = ripple_phases.read_runs(tmp_path, "ss_cold")
    assert len(failures) == 3
    with pytest.raises(MeasureError):
        ripple_phases.corner_result(runs, [0.0, 90.0])


def test_missing_quiet_run_fails(tmp_path):
    write_run(tmp_path, "ss_cold_phase_deg_0.0", ramp_us=15.0)
    runs, _ = ripple_phases.read_runs(tmp_path, "ss_cold")
    with pytest.raises(MeasureError, match="no quiet, cool, warm run"):
        ripple_phases.corner_result(runs, [0.0])


def test_table_command_fails_without_the_fine_phases(tmp_path):
    write_corner(tmp_path, {phase: 1.0 for phase in ripple_phases.coarse_phases()})
    output = tmp_path / "table.txt"
    assert ripple_phases.main(["table", str(output), "ss_cold", str(tmp_path)]) == 1
    assert "FAILED: 16 phases, 20 expected" in output.read_text()


def test_model_code(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("ota_offset_mv = 0.1\ncode = 15\n")
    assert ripple_phases.model_code(tmp_path, "tt") == 15
    (folder / "command.log").write_text("code = 15.5\n")
    with pytest.raises(MeasureError):
        ripple_phases.model_code(tmp_path, "tt")
    with pytest.raises(MeasureError, match="no model log"):
        ripple_phases.model_code(tmp_path, "ff_hot")
