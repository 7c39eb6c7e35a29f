# ============================================================================
# test_trim_samples.py  -  first-insertion code spread over mismatch
# ============================================================================

import pytest

from wurl_ramp import trim_samples
from wurl_ramp.measure import MeasureError


def write_sample(run, corner, number, text):
    folder = run / "spec" / "model" / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def sample_text(code):
    return f"code = {code}\ncodes_below = {code}\ncodes_above = {31 - code}\ncode_spare = {min(code, 31 - code)}\n"


def test_coverage_by_hand():
    # mean 10, sample sigma 2, so 3 sigma spans 4 to 16
    found = trim_samples.coverage([8, 10, 12])
    assert found.mean == pytest.approx(10)
    assert found.sigma == pytest.approx(2)
    assert found.low_3sigma == pytest.approx(4)
    assert found.high_3sigma == pytest.approx(16)
    assert (found.lowest, found.highest, found.spare) == (8, 12, 8)
    assert found.spare_ok and found.spread_ok


def test_fewest_spare_is_picked_in_either_order():
    assert trim_samples.coverage([1, 15, 27]).spare == 1
    assert trim_samples.coverage([27, 15, 1]).spare == 1
    assert trim_samples.coverage([15, 30, 4]).spare == 1
    assert not trim_samples.coverage([30, 15]).spare_ok


def test_spread_past_the_last_code_fails():
    found = trim_samples.coverage([20, 24, 28])
    assert found.spare_ok
    assert found.high_3sigma == pytest.approx(36)
    assert not found.spread_ok


@pytest.mark.parametrize("codes", [[12], [12, 32], [12, -1], [12, 7.5], [12, float("nan")]])
def test_garbled_codes_are_refused(codes):
    with pytest.raises(MeasureError):
        trim_samples.coverage(codes)


def test_report_passes_a_covered_corner(tmp_path):
    for number, code in enumerate([6, 8, 10], 1):
        write_sample(tmp_path, "ss_cold", number, sample_text(code))
    lines, good = trim_samples.report([("ss_cold", tmp_path)])
    assert good
    assert "| ss_cold | 3 of 3 | 6 to 10 | 8.00 | 2.00 | 2.00 | 14.00 | 6 | yes | yes |" in lines


def test_sample_without_a_code_fails_the_report(tmp_path):
    write_sample(tmp_path, "tt", 1, sample_text(14))
    write_sample(tmp_path, "tt", 2, "model_bench: ngspice exited with 1\n")
    write_sample(tmp_path, "tt", 3, sample_text(15))
    lines, good = trim_samples.report([("tt", tmp_path)])
    assert not good
    assert any(line.startswith("| 2 | FAILED: no code") for line in lines)


def test_sides_that_disagree_with_the_code_fail(tmp_path):
    write_sample(tmp_path, "tt", 1, sample_text(14))
    write_sample(tmp_path, "tt", 2, "code = 15\ncodes_below = 14\ncodes_above = 16\n")
    lines, good = trim_samples.report([("tt", tmp_path)])
    assert not good


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        trim_samples.report([("ff_hot", tmp_path)])
